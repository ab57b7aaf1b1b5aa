"""PAL chain testbench generator.

Power clocks: PC = V/2 - V/2 cos(wt) (SIN with -90 deg phase), PCB 180 deg from it
(SIN with +90 deg). PC is 0 at t = 0 and peaks at T/2; PCB peaks at t = kT.
Stage i is pal_buf_p(i mod 2): stage 0 is powered by PC, so its input must look like a
PCB-phase stage output: a B-source v(PCB) * bit(t), with bit k held over
[(k-1/2)T, (k+1/2)T] (switching where PCB = 0). Stage i then carries bit k at the
peak of its own clock, at t = kT + (i+1)T/2.
Devices come from any netlist file(s); cells are connected by pin NAME.

Every chain ends in TERM_STAGES (two) terminating stages that are simulated but neither
sampled nor counted in the energy: a single terminating stage whose own outputs are
unloaded fails and sticks, and biases the last real stage (KIT.md).
Every bench carries OPTIONS (a tight charge tolerance: with ngspice's default chgtol the
energy integral wandered by several % with the step, KIT.md)."""
import math
import pathlib
from dataclasses import dataclass, field

from . import corners, netlist, ngspice

PINS = ("A", "AB", "F", "FB", "PC", "PCB", "VDD", "VSS")
PATTERN = "11101000"
TERM_STAGES = 2
OPTIONS = ".options chgtol=1e-17 trtol=1"


@dataclass
class Cells:
    """Where the two phase forms come from: files and subckt names, with their port lists.
    A subckt name defined again in a later file is renamed in that file's copy (ngspice
    would keep the first and ignore the rest): a hierarchical chain extraction and the
    per-cell extractions may each define pal_buf_p0, with other ports. The phase forms are
    the first definitions, in file order, whose ports are exactly PINS (a chain
    extraction's internal view with extra ports is passed over)."""
    files: list
    p0: str = "pal_buf_p0"
    p1: str = "pal_buf_p1"
    ports: dict = field(default_factory=dict)
    renames: list = field(default_factory=list)

    def resolve(self):
        self.renames = netlist.renames(self.files)
        for name in (self.p0, self.p1):
            self.ports[name] = self.find(name, PINS)
        return self

    def find(self, name: str, pins=None) -> tuple[str, list[str]]:
        """(name in the deck, ports) of the first definition of `name` (with exactly
        `pins`, in any order, when given)."""
        others = []
        for i, f in enumerate(self.files):
            for sub, ports in netlist.subckt_ports(f).items():
                if sub.lower() != name.lower():
                    continue
                if pins is None or sorted(q.lower() for q in ports) == sorted(q.lower() for q in pins):
                    return self.renames[i].get(sub.lower(), sub), ports
                others.append(f"{f}: {' '.join(ports)}")
        if others:
            raise netlist.NetlistError(f"subckt {name}: no definition with exactly the pins "
                                       f"{' '.join(pins)} ({'; '.join(others)})")
        raise netlist.NetlistError(f"subckt {name!r} not found in "
                                   f"{', '.join(str(f) for f in self.files)}")

    def includes(self, folder: pathlib.Path) -> list[str]:
        """ngspice copies of the netlist files in the run folder; .include lines."""
        lines = []
        for i, f in enumerate(self.files):
            dst = folder / f"cells{i}_{pathlib.Path(f).stem}.spice"
            netlist.ngspice_copy(f, dst, rename=self.renames[i])
            lines.append(f".include {dst.name}")
        return lines

    def call(self, inst: str, phase: int, conn: dict) -> str:
        exact, pins = self.ports[self.p0 if phase == 0 else self.p1]
        return netlist.call(inst, exact, pins, conn)


def clock_sources(freq: float, vpeak: float) -> list[str]:
    h = vpeak / 2
    return [
        f"VPC pc 0 SIN({h} {h} {freq:.9g} 0 0 -90)",
        f"VPCB pcb 0 SIN({h} {h} {freq:.9g} 0 0 90)",
        f"VVDD vdd 0 {vpeak}",
        "VVSS vss 0 0",
    ]


def bit_pwl(name: str, node: str, bits: str, period: float, n_periods: float,
            offset: float = 0.0) -> str:
    """PWL 0/1 source: bit k (bits repeating) over [(k-1/2)T, (k+1/2)T] + offset, edges
    T/100 wide centred on the window ends (where the driving clock is at 0)."""
    T = period
    e = T / 200
    pts = [(0.0, int(bits[0]))]
    k = 0
    while True:
        tb = (k + 0.5) * T + offset
        if tb > n_periods * T + T:
            break
        a, b = int(bits[k % len(bits)]), int(bits[(k + 1) % len(bits)])
        if tb - e > 0:
            pts.append((tb - e, a))
            pts.append((tb + e, b))
        k += 1
    body = " ".join(f"{t:.6e} {v}" for t, v in pts)
    return f"V{name} {node} 0 PWL({body})"


def header(corner: corners.Corner, title: str, seed: int | None = None,
           options: str = OPTIONS) -> list[str]:
    """Title, model section, temperature, options. With a seed: the corner's local-mismatch
    section (<section>_mismatch, every device draws its own) and `.options seed=N`, the
    one way the draws repeat (KIT.md: `set rndseed` in .spiceinit does not)."""
    if seed is None:
        lib = [ngspice.lib_line(corner.section)]
    else:
        if int(seed) != seed or seed < 1:
            raise SystemExit(f"seed {seed!r}: need a positive whole number")
        lib = [ngspice.lib_line(corner.section + "_mismatch"), f".options seed={int(seed)}"]
    return [f"* {title}", *lib, f".temp {corner.temp_c:g}",
            ".options savecurrents=0", options]


@dataclass
class ChainSpec:
    freq: float = 10e6
    corner: str = "tt"
    temp_c: float | None = None
    stages: int = 8
    pattern: str = PATTERN
    steps_per_period: int = 400
    warm_periods: float = 1.5
    repeats: int = 2                # whole pattern repeats sampled and integrated
    periods: float | None = None    # default: see n_periods
    cload_f: float = 0.0            # extra load on every F/FB, farad
    terminate: bool = True          # TERM_STAGES dummy stages load the last stage (not
                                    # sampled, not counted in the energy)
    chain_cell: str | None = None   # a whole extracted chain subckt (ports DIN DINB F<i>
                                    # FB<i> PC PCB VDD VSS) in place of N stage calls
    seed: int | None = None         # local mismatch with this seed (None: nominal corner)

    def n_periods(self) -> float:
        """Start (the warm-up, at least until the first terminating stage carries bit 0,
        rounded up to a whole period) + whole pattern repeats: every stage is sampled on
        at least `repeats` pattern lengths and the energy integral spans exactly them."""
        if self.periods is not None:
            return self.periods
        if self.repeats < 1:
            raise SystemExit(f"repeats {self.repeats}: need at least 1")
        start = math.ceil(max(self.warm_periods, (self.stages + 1) / 2) - 1e-9)
        return start + self.repeats * len(self.pattern)


def chain(spec: ChainSpec, cells: Cells, folder: pathlib.Path) -> list[str]:
    """Write folder/bench.cir for an N-stage chain; returns the saved vector names."""
    if spec.stages < 4:
        raise SystemExit(f"stages {spec.stages}: need at least 4")
    if not spec.pattern or set(spec.pattern) - {"0", "1"}:
        raise SystemExit(f"pattern {spec.pattern!r}: need a string of 0/1")
    c = corners.get(spec.corner, spec.temp_c)
    T = 1.0 / spec.freq
    n = spec.n_periods()
    L = [*header(c, f"PAL chain {spec.stages} stages, {spec.freq/1e6:g} MHz, {c.name}", spec.seed),
         *cells.includes(folder), *clock_sources(spec.freq, c.vpeak),
         bit_pwl("BIT", "bit", spec.pattern, T, n),
         "BINA in_a 0 V = v(pcb) * v(bit)",
         "BINAB in_ab 0 V = v(pcb) * (1 - v(bit))"]
    vecs = ["v(pc)", "v(pcb)", "i(vpc)", "i(vpcb)", "v(in_a)", "v(in_ab)"]
    a, ab = "in_a", "in_ab"
    first = 0
    if spec.chain_cell:
        exact, pins = cells.find(spec.chain_cell)
        conn = dict(DIN=a, DINB=ab, PC="pc", PCB="pcb", VDD="vdd", VSS="vss")
        for i in range(spec.stages):
            conn[f"F{i}"], conn[f"FB{i}"] = f"s{i}_f", f"s{i}_fb"
            vecs += [f"v(s{i}_f)", f"v(s{i}_fb)"]
        L.append(netlist.call("XCHAIN", exact, pins, conn))
        first = spec.stages
        a, ab = f"s{first - 1}_f", f"s{first - 1}_fb"
    for i in range(first, spec.stages + (TERM_STAGES if spec.terminate else 0)):
        f, fb = f"s{i}_f", f"s{i}_fb"
        # 0 V meters on each stage's two clock pins: per-stage clock energy
        L += [f"VIPC{i} pc s{i}_pc 0", f"VIPCB{i} pcb s{i}_pcb 0"]
        L.append(cells.call(f"XS{i}", i % 2, dict(A=a, AB=ab, F=f, FB=fb, PC=f"s{i}_pc",
                                                   PCB=f"s{i}_pcb", VDD="vdd", VSS="vss")))
        if spec.cload_f > 0:
            L += [f"CLF{i} {f} 0 {spec.cload_f:.6e}", f"CLFB{i} {fb} 0 {spec.cload_f:.6e}"]
        if i < spec.stages:
            vecs += [f"v({f})", f"v({fb})", f"i(vipc{i})", f"i(vipcb{i})"]
        else:
            vecs += [f"i(vipc{i})", f"i(vipcb{i})"]
        a, ab = f, fb
    step = T / spec.steps_per_period
    L.append(ngspice.control(vecs, f"tran {step:.6e} {n * T:.6e} 0 {step:.6e}"))
    L.append(".end")
    (folder / "bench.cir").write_text("\n".join(L) + "\n")
    return vecs
