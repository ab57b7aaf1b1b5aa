"""PAL chain testbench generator.

Power clocks: PC = V/2 - V/2 cos(wt) (SIN with -90 deg phase), PCB 180 deg from it
(SIN with +90 deg). PC is 0 at t = 0 and peaks at T/2; PCB peaks at t = kT.
Stage i is pal_buf_p(i mod 2): stage 0 is powered by PC, so its input must look like a
PCB-phase stage output: a B-source v(PCB) * bit(t), with bit k held over
[(k-1/2)T, (k+1/2)T] (switching where PCB = 0). Stage i then carries bit k at the
peak of its own clock, at t = kT + (i+1)T/2.
Devices come from any netlist file(s); cells are connected by pin NAME."""
import pathlib
from dataclasses import dataclass, field

from . import corners, netlist, ngspice

PINS = ("A", "AB", "F", "FB", "PC", "PCB", "VDD", "VSS")
PATTERN = "11101000"


@dataclass
class Cells:
    """Where the two phase forms come from: files and subckt names, with their port lists."""
    files: list
    p0: str = "pal_buf_p0"
    p1: str = "pal_buf_p1"
    ports: dict = field(default_factory=dict)

    def resolve(self):
        for name in (self.p0, self.p1):
            _, exact, pins = netlist.find_subckt(self.files, name)
            missing = [p for p in PINS if p.lower() not in {q.lower() for q in pins}]
            if missing:
                raise netlist.NetlistError(f"subckt {exact}: lacks pin(s) {', '.join(missing)}")
            self.ports[name] = (exact, pins)
        return self

    def includes(self, folder: pathlib.Path) -> list[str]:
        """ngspice copies of the netlist files in the run folder; .include lines."""
        lines = []
        for i, f in enumerate(self.files):
            dst = folder / f"cells{i}_{pathlib.Path(f).stem}.spice"
            netlist.ngspice_copy(f, dst)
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


def header(corner: corners.Corner, title: str) -> list[str]:
    return [f"* {title}", ngspice.lib_line(corner.section), f".temp {corner.temp_c:g}",
            ".options savecurrents=0"]


@dataclass
class ChainSpec:
    freq: float = 10e6
    corner: str = "tt"
    temp_c: float | None = None
    stages: int = 8
    pattern: str = PATTERN
    steps_per_period: int = 400
    warm_periods: float = 1.5
    periods: float | None = None    # default: warm-up + fill + two pattern repeats
    cload_f: float = 0.0            # extra load on every F/FB, farad
    terminate: bool = True          # a dummy stage N loads the last stage (not sampled);
                                    # an unloaded last stage fails at tt 10 MHz (measured)
    chain_cell: str | None = None   # a whole extracted chain subckt (ports DIN DINB F<i>
                                    # FB<i> PC PCB VDD VSS) in place of N stage calls

    def n_periods(self) -> float:
        if self.periods is not None:
            return self.periods
        return self.warm_periods + (self.stages + 1) / 2 + 2 * len(self.pattern)


def chain(spec: ChainSpec, cells: Cells, folder: pathlib.Path) -> list[str]:
    """Write folder/bench.cir for an N-stage chain; returns the saved vector names."""
    if spec.stages < 4:
        raise SystemExit(f"stages {spec.stages}: need at least 4")
    if not spec.pattern or set(spec.pattern) - {"0", "1"}:
        raise SystemExit(f"pattern {spec.pattern!r}: need a string of 0/1")
    c = corners.get(spec.corner, spec.temp_c)
    T = 1.0 / spec.freq
    n = spec.n_periods()
    L = [*header(c, f"PAL chain {spec.stages} stages, {spec.freq/1e6:g} MHz, {c.name}"),
         *cells.includes(folder), *clock_sources(spec.freq, c.vpeak),
         bit_pwl("BIT", "bit", spec.pattern, T, n),
         "BINA in_a 0 V = v(pcb) * v(bit)",
         "BINAB in_ab 0 V = v(pcb) * (1 - v(bit))"]
    vecs = ["v(pc)", "v(pcb)", "i(vpc)", "i(vpcb)", "v(in_a)", "v(in_ab)"]
    a, ab = "in_a", "in_ab"
    first = 0
    if spec.chain_cell:
        _, exact, pins = netlist.find_subckt(cells.files, spec.chain_cell)
        conn = dict(DIN=a, DINB=ab, PC="pc", PCB="pcb", VDD="vdd", VSS="vss")
        for i in range(spec.stages):
            conn[f"F{i}"], conn[f"FB{i}"] = f"s{i}_f", f"s{i}_fb"
            vecs += [f"v(s{i}_f)", f"v(s{i}_fb)"]
        L.append(netlist.call("XCHAIN", exact, pins, conn))
        first = spec.stages
        a, ab = f"s{first - 1}_f", f"s{first - 1}_fb"
    for i in range(first, spec.stages + (1 if spec.terminate else 0)):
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
