"""A Design (acorn/designs.py) as the chain bench and the sampler see it: the node name of
every net, each primary input's drive, each stage's index and phase, the output pairs to
sample and the terminating stages. One place, so the deck and its reader agree.

Names (chosen so that chain(N) gives exactly the deck the N-stage bench always wrote):
  stage output   <inst>_<pin>, lowercased (s3_f, s3_fb; m3_f)
  primary input  in_<pin> after the pin of the first stage that reads it (in_a, in_ab;
                 in_s, in_sb); in_<net> for every input if two inputs would share a name
  bit sources    VBIT/bit for the first input, VBIT<k>/bit<k> for input k > 0; the pulse
                 source B<node upper without in_> (BINA, BINAB)
  meters         VIPC<i>/VIPCB<i> (nodes <inst>_pc, <inst>_pcb) on stage i's clock pins
  terminators    TERM_STAGES buffer stages after every output pair no stage reads,
                 indices from the number of stages on: XS<j>, nodes s<j>_f, s<j>_fb
A primary input of phase p carries bit k of its pattern at its k-th clock peak: kT for
p1 (PCB), (k + 1/2)T for p0 (PC), as designs.py's model has it."""
import inspect
import math
from dataclasses import dataclass, replace

from acorn import designs, library

TERM_STAGES = 2
FIRST_PEAK = {0: 0.5, 1: 0.0}        # a phase's first clock peak, in periods


class DesignError(SystemExit):
    """A design the bench cannot simulate; the message names the design and the problem."""


@dataclass(frozen=True)
class Input:
    net: str
    comp: str
    phase: int
    pattern: str
    node: str
    cnode: str
    clock: str             # the node of the clock whose pulses it is (pc / pcb)
    bit: str               # the 0/1 PWL node

    def offset(self, period: float) -> float:
        """Shift of the bit PWL: bit k held over the half periods around its k-th peak."""
        return FIRST_PEAK[self.phase] * period


@dataclass(frozen=True)
class StagePlan:
    index: int
    inst: str
    form: str              # phase-form cell name
    phase: int
    conn: dict             # {pin: node} for the cell's dual-rail pins


@dataclass(frozen=True)
class Output:
    index: int             # the stage's index
    inst: str
    net: str               # true rail
    comp: str
    node: str
    cnode: str
    phase: int


@dataclass(frozen=True)
class Term:
    index: int
    phase: int
    a: str                 # the nodes it reads
    ab: str
    f: str
    fb: str


@dataclass
class Plan:
    design: designs.Design
    nodes: dict
    inputs: list
    stages: list
    outputs: list
    terms: list

    @property
    def period_bits(self) -> int:
        """Length of the joint input pattern: every input returns to its start after it."""
        return math.lcm(*(len(i.pattern) for i in self.inputs))

    @property
    def max_latency(self) -> int:
        return max(self.design.latency(o.net) for o in self.outputs)


def plan(design: designs.Design) -> Plan:
    """Check the design (designs.Design.check: pins, one driver a net, every stage reading
    the other phase) and name everything; DesignError naming the design on a problem."""
    try:
        design.check()
    except (ValueError, library.CellError) as e:
        raise DesignError(f"design {design.name}: {e}") from None
    if not design.stages:
        raise DesignError(f"design {design.name}: no stages")
    nodes, stages = {}, []
    for s in design.stages:
        cell, _ = s.form
        for p in cell.output_pins:
            nodes[s.conn[p]] = f"{s.inst}_{p}".lower()
    # a primary input takes the name of the pin of its first reader
    readers = {}
    for s in design.stages:
        cell, _ = s.form
        for p in cell.input_pins:
            readers.setdefault(s.conn[p], p)
    first = design.stages[0].form[0]
    ins, names = [], []
    for k, (t, c, ph, pat) in enumerate(design.inputs):
        if t not in readers or c not in readers:
            raise DesignError(f"design {design.name}: input {t}/{c} is read by no stage")
        names.append((f"in_{readers[t]}".lower(), f"in_{readers[c]}".lower()))
    flat = [n for pair in names for n in pair]
    if len(set(flat)) != len(flat) or set(flat) & set(nodes.values()):
        names = [(f"in_{t}".lower(), f"in_{c}".lower()) for t, c, _, _ in design.inputs]
    for k, ((t, c, ph, pat), (nt, nc)) in enumerate(zip(design.inputs, names)):
        nodes[t], nodes[c] = nt, nc
        clock = first.phases.get(ph)
        if clock is None:
            raise DesignError(f"design {design.name}: input {t}: phase {ph!r} is not one of "
                              f"{first.name}'s ({', '.join(first.phases)})")
        ins.append(Input(t, c, int(ph[1:]), pat, nt, nc, clock.lower(),
                         "bit" if k == 0 else f"bit{k}"))
    outs, read = [], set(readers)
    for i, s in enumerate(design.stages):
        cell, ph = s.form
        stages.append(StagePlan(i, s.inst, s.cell, int(ph[1:]),
                                {p: nodes[s.conn[p]] for p in cell.input_pins + cell.output_pins}))
        for t, c in cell.outputs:
            outs.append(Output(i, s.inst, s.conn[t], s.conn[c], nodes[s.conn[t]],
                               nodes[s.conn[c]], int(ph[1:])))
    terms, j = [], len(stages)
    for o in outs:
        if o.net in read or o.comp in read:
            continue
        a, ab, ph = o.node, o.cnode, o.phase
        for _ in range(TERM_STAGES):
            ph = 1 - ph
            f, fb = f"s{j}_f", f"s{j}_fb"
            terms.append(Term(j, ph, a, ab, f, fb))
            a, ab, j = f, fb, j + 1
    used = set(nodes.values())
    clash = [n for t in terms for n in (t.f, t.fb) if n in used]
    clash += [f"{s.inst}_pc" for s in stages if f"{s.inst}_pc" in used]
    if clash or len(used) != len(nodes):
        raise DesignError(f"design {design.name}: node names clash ({', '.join(clash) or 'nets'}); "
                          f"rename the instances")
    return Plan(design, nodes, ins, stages, outs, terms)


def stage_count(design_name: str | None, stages: int | None, default: int = 8) -> int:
    """--stages against --design: the chain's N (default `default`), or the design's own
    count; a --stages that contradicts the design is an error."""
    if design_name is None:
        return default if stages is None else stages
    n = len(for_spec(design_name, default, None).stages)
    if stages is not None and stages != n:
        raise DesignError(f"--stages {stages}: design {design_name} has {n} stages")
    return n


def for_spec(design_name: str | None, stages: int, pattern: str | None) -> designs.Design:
    """The design a bench spec simulates: without a name, today's N-stage chain of
    `pattern`; with one, the named design built for `pattern` (its factory's `pattern`
    argument, so inputs derived from it follow, e.g. pal_muxchain's DB), or, when the
    factory takes none, with its first (data) input's pattern set to it."""
    if design_name is None:
        return designs.chain(stages, pattern)
    try:
        d = designs.get(design_name)
        t, c, ph, pat = d.inputs[0]
        if pattern and pattern != pat:
            make = designs.DESIGNS[design_name]
            if "pattern" in inspect.signature(make).parameters:
                d = make(pattern=pattern)
            else:
                d = replace(d, inputs=((t, c, ph, pattern),) + tuple(d.inputs[1:])).check()
    except (ValueError, library.CellError) as e:
        raise DesignError(str(e)) from None
    return d
