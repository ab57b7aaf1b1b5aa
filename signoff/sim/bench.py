"""PAL chain testbench generator.

Power clocks: PC = V/2 - V/2 cos(wt) (SIN with -90 deg phase), PCB 180 deg from it
(SIN with +90 deg). PC is 0 at t = 0 and peaks at T/2; PCB peaks at t = kT.
Stage i of a chain is the chain cell's p(i mod 2) form: stage 0 is powered by PC, so its input must look like a
PCB-phase stage output: a B-source v(PCB) * bit(t), with bit k held over
[(k-1/2)T, (k+1/2)T] (switching where PCB = 0). Stage i then carries bit k at the
peak of its own clock, at t = kT + (i+1)T/2.
Devices come from any netlist file(s); cells are connected by pin NAME.

Any design of acorn/designs.py (ChainSpec.design; the N-stage chain is designs.chain(N)):
every primary input pair is a B-source pulse of its phase's clock times its pattern bit
(a p1 input v(pcb) * bit as above, a p0 input v(pc) * bit with bit k held over
[kT, (k+1)T], between PC's zeros), every stage a call of its registered phase form (ports
from cells/<cell>/cell.json, found by name in the netlists) behind its own clock meters;
node names and terminators: designplan.py. The N-stage chain's deck is the same text
with or without the design (tests/test_designsim.py holds it).

Every chain ends in TERM_STAGES (two) terminating stages that are simulated but neither
sampled nor counted in the energy: a single terminating stage whose own outputs are
unloaded fails and sticks, and biases the last real stage (KIT.md).
Every bench carries OPTIONS (a tight charge tolerance: with ngspice's default chgtol the
energy integral wandered by several % with the step, KIT.md)."""
import math
import pathlib
from dataclasses import dataclass, field

from acorn import designs, library

from . import corners, designplan, netlist, ngspice

PINS = ("A", "AB", "F", "FB", "PC", "PCB", "VDD", "VSS")
PATTERN = "11101000"
TERM_STAGES = designplan.TERM_STAGES
OPTIONS = ".options chgtol=1e-17 trtol=1"


@dataclass
class Cells:
    """Where the two phase forms come from: files and subckt names, with their port lists.
    A subckt name defined again in a later file is renamed in that file's copy (ngspice
    would keep the first and ignore the rest): a hierarchical chain extraction and the
    per-cell extractions may each define the chain cell's p0 form, with other ports. The
    phase forms (by default the chain cell's, acorn/designs.py chain_forms()) are the first
    definitions, in file order, whose ports are exactly PINS (a chain extraction's internal
    view with extra ports is passed over)."""
    files: list
    p0: str = designs.chain_forms()[0]
    p1: str = designs.chain_forms()[1]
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

    def form(self, form: str) -> tuple[str, list[str]]:
        """(name in the deck, ports) of a registered phase form: the definition with
        exactly the registry's ports (cells/<cell>/cell.json). The buffer forms named by
        this object's defaults (the chain cell's forms) are p0/p1, so --p0/--p1 rename them."""
        for ph, default in ((0, Cells.p0), (1, Cells.p1)):
            if form == default:
                return self.ports[self.p0 if ph == 0 else self.p1]
        if form not in self.ports:
            try:
                cell, _ = library.form(form)
            except library.CellError as e:
                raise netlist.NetlistError(str(e)) from None
            self.ports[form] = self.find(form, cell.ports)
        return self.ports[form]

    def call_form(self, inst: str, form: str, conn: dict) -> str:
        exact, pins = self.form(form)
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
    stages: int = 8                 # the N-stage chain (without a design; with one, its count)
    pattern: str = PATTERN          # with a design: its first (data) input's pattern
    steps_per_period: int = 400
    warm_periods: float = 1.5
    repeats: int = 2                # whole pattern repeats sampled and integrated
    periods: float | None = None    # default: see n_periods
    cload_f: float = 0.0            # extra load on every F/FB, farad
    terminate: bool = True          # TERM_STAGES dummy stages load the last stage (not
                                    # sampled, not counted in the energy)
    chain_cell: str | None = None   # a whole extracted chain subckt (ports: the design's
                                    # nets, e.g. DIN DINB F<i> FB<i>, and PC PCB VDD VSS) in
                                    # place of the stage calls
    seed: int | None = None         # local mismatch with this seed (None: nominal corner)
    design: str | None = None       # a design of acorn/designs.py (None: the N-stage chain)

    def key(self) -> str:
        """repr without design=None: the chain's run folders keep their names."""
        r = repr(self)
        return r.replace(", design=None", "") if self.design is None else r

    def get_design(self):
        return designplan.for_spec(self.design, self.stages, self.pattern)

    def plan(self) -> designplan.Plan:
        return designplan.plan(self.get_design())

    def n_periods(self) -> float:
        """Start (the warm-up, at least until the first terminating stage carries bit 0,
        rounded up to a whole period) + whole pattern repeats: every stage is sampled on
        at least `repeats` pattern lengths and the energy integral spans exactly them.
        For a design: its longest latency and its joint pattern length (the lcm of its
        inputs' patterns); for the N-stage chain these are N and the pattern."""
        if self.periods is not None:
            return self.periods
        if self.repeats < 1:
            raise SystemExit(f"repeats {self.repeats}: need at least 1")
        if self.design is None:
            lat, plen = self.stages, len(self.pattern)
        else:
            p = self.plan()
            lat, plen = p.max_latency, p.period_bits
        start = math.ceil(max(self.warm_periods, (lat + 1) / 2) - 1e-9)
        return start + self.repeats * plen


def chain(spec: ChainSpec, cells: Cells, folder: pathlib.Path) -> list[str]:
    """Write folder/bench.cir for the spec's design (or N-stage chain); returns the saved
    vector names."""
    if spec.design is None and spec.stages < 4:
        raise SystemExit(f"stages {spec.stages}: need at least 4")
    if not spec.pattern or set(spec.pattern) - {"0", "1"}:
        raise SystemExit(f"pattern {spec.pattern!r}: need a string of 0/1")
    return design_deck(spec, spec.plan(), cells, folder)


def design_deck(spec: ChainSpec, plan: designplan.Plan, cells: Cells,
                folder: pathlib.Path) -> list[str]:
    """Write folder/bench.cir for a design: every primary input pair a pulse of its phase's
    clock times its pattern bit (B-sources on a 0/1 PWL), every stage a call of its cell
    (ports by name from the netlists) behind 0 V meters on its clock pins, or the whole
    design as one chain_cell, then the terminating stages. Returns the saved vectors."""
    d = plan.design
    c = corners.get(spec.corner, spec.temp_c)
    T = 1.0 / spec.freq
    n = spec.n_periods()
    n_st = len(plan.stages)
    # the N-stage chain keeps its title; other designs are named
    what = "chain" if d == designs.chain(n_st, plan.inputs[0].pattern) else d.name
    L = [*header(c, f"PAL {what} {n_st} stages, {spec.freq/1e6:g} MHz, {c.name}", spec.seed),
         *cells.includes(folder), *clock_sources(spec.freq, c.vpeak)]
    vecs = ["v(pc)", "v(pcb)", "i(vpc)", "i(vpcb)"]
    for inp in plan.inputs:
        L += [bit_pwl(inp.bit.upper(), inp.bit, inp.pattern, T, n, offset=inp.offset(T)),
              _pulse(inp.node, inp.clock, inp.bit, False), _pulse(inp.cnode, inp.clock, inp.bit, True)]
        vecs += [f"v({inp.node})", f"v({inp.cnode})"]
    rails = dict(PC="pc", PCB="pcb", VDD="vdd", VSS="vss")
    if spec.chain_cell:
        exact, pins = cells.find(spec.chain_cell)
        conn = {net: node for net, node in plan.nodes.items()}
        conn.update(rails)
        for o in plan.outputs:
            vecs += [f"v({o.node})", f"v({o.cnode})"]
        L.append(netlist.call("XCHAIN", exact, pins, conn))
    else:
        for s in plan.stages:
            # 0 V meters on each stage's two clock pins: per-stage clock energy
            pc, pcb = f"{s.inst}_pc".lower(), f"{s.inst}_pcb".lower()
            L += [f"VIPC{s.index} pc {pc} 0", f"VIPCB{s.index} pcb {pcb} 0"]
            L.append(cells.call_form(f"X{s.inst.upper()}", s.form,
                                     dict(s.conn, PC=pc, PCB=pcb, VDD="vdd", VSS="vss")))
            cell, _ = library.form(s.form)
            for t, cp in cell.outputs:
                L += _loads(spec, s.index, t, s.conn[t], cp, s.conn[cp])
            for t, cp in cell.outputs:
                vecs += [f"v({s.conn[t]})", f"v({s.conn[cp]})"]
            vecs += [f"i(vipc{s.index})", f"i(vipcb{s.index})"]
    for t in (plan.terms if spec.terminate else []):
        L += [f"VIPC{t.index} pc s{t.index}_pc 0", f"VIPCB{t.index} pcb s{t.index}_pcb 0"]
        L.append(cells.call(f"XS{t.index}", t.phase, dict(A=t.a, AB=t.ab, F=t.f, FB=t.fb,
                                                          PC=f"s{t.index}_pc", PCB=f"s{t.index}_pcb",
                                                          VDD="vdd", VSS="vss")))
        L += _loads(spec, t.index, "F", t.f, "FB", t.fb)
        vecs += [f"i(vipc{t.index})", f"i(vipcb{t.index})"]
    step = T / spec.steps_per_period
    L.append(ngspice.control(vecs, f"tran {step:.6e} {n * T:.6e} 0 {step:.6e}"))
    L.append(".end")
    (folder / "bench.cir").write_text("\n".join(L) + "\n")
    return vecs


def _pulse(node: str, clock: str, bit: str, complement: bool) -> str:
    """B-source: the clock times the bit (or 1 - bit), named after its node (BINA: in_a)."""
    name = "BIN" + node[3:].upper() if node.startswith("in_") else "B" + node.upper()
    return f"{name} {node} 0 V = v({clock}) * " + (f"(1 - v({bit}))" if complement else f"v({bit})")


def _loads(spec: ChainSpec, i: int, tpin: str, tnode: str, cpin: str, cnode: str) -> list[str]:
    if spec.cload_f <= 0:
        return []
    return [f"CL{tpin.upper()}{i} {tnode} 0 {spec.cload_f:.6e}",
            f"CL{cpin.upper()}{i} {cnode} 0 {spec.cload_f:.6e}"]
