"""Designs made of library cells: a chain or a small block as a netlist of stages, read by
every bench, the Verilog testbench, the layout script and the expected-bit model.

A Design has primary dual-rail inputs, each driven as a PAL pulse train of one phase (a
"p1" input is a PCB-phase pulse, as a p1 stage would drive it, so it feeds p0 stages) with
a repeating bit pattern, and stages: (instance, phase-form cell, {pin: net}). A stage's
inputs must all be pulses of the other phase. Expected bits follow from the cells'
functions (cells/<cell>/cell.json): a p0 stage's output at the PC peak (m + 1/2) T is its
function of its inputs at the PCB peak m T before it; a p1 stage's output at m T of its
inputs at (m - 1/2) T. A primary input of phase q carries bit k of its pattern at its k-th
clock peak: k T (p1) or (k + 1/2) T (p0).

    chain(8)        pal_chain8: s0..s7 = pal_buf_p0, p1, ...; DIN/DINB -> F0/FB0 ... F7/FB7
    mux_chain()     pal_muxchain: a pal_mux2 stage selects between two delayed copies of
                    the pattern (DIN through three stages, and DB), its select from DS
"""
import functools
from dataclasses import dataclass, field

from acorn import library

PATTERN = "11101000"
CHAIN_CELL = "pal_buf"      # the cell a pal_chain<N> is made of (its forms alternate p0, p1)


def chain_forms() -> tuple:
    """The chain cell's (p0 form, p1 form): the subcircuit names every chain bench calls."""
    c = library.cell(CHAIN_CELL)
    return tuple(f for f in c.forms)


@dataclass(frozen=True)
class Stage:
    inst: str
    cell: str                  # a phase form, e.g. pal_buf_p1
    pins: tuple                # ((pin, net), ...) in the cell's port order, clocks/supplies left out

    @property
    def conn(self) -> dict:
        return dict(self.pins)

    @property
    def form(self):
        return library.form(self.cell)      # (Cell, phase)

    @property
    def phase(self) -> int:
        return int(self.form[1][1:])


@dataclass(frozen=True)
class Design:
    name: str
    inputs: tuple              # ((true net, complement net, phase 'p0'/'p1', pattern), ...)
    stages: tuple              # (Stage, ...) in signal order
    meta: dict = field(default_factory=dict, compare=False, hash=False)

    def outputs(self) -> list:
        """Every stage's output pair: [(stage, true net, complement net)]."""
        out = []
        for s in self.stages:
            cell, _ = s.form
            for t, c in cell.outputs:
                out.append((s, s.conn[t], s.conn[c]))
        return out

    def check(self):
        drivers = {}
        for t, c, ph, pat in self.inputs:
            if ph not in ("p0", "p1") or not pat or set(pat) - {"0", "1"}:
                raise ValueError(f"design {self.name}: input {t}: phase {ph!r}, pattern {pat!r}")
            drivers[t] = drivers[c] = ("input", int(ph[1]))
        for s in self.stages:
            cell, ph = s.form
            ports = [p for p in cell.ports if p not in library.CLOCKS + library.SUPPLIES]
            if sorted(s.conn) != sorted(ports):
                raise ValueError(f"design {self.name}: {s.inst} ({s.cell}) connects {sorted(s.conn)}, "
                                 f"its pins are {sorted(ports)}")
            for t, c in cell.outputs:
                for p in (t, c):
                    if s.conn[p] in drivers:
                        raise ValueError(f"design {self.name}: net {s.conn[p]} driven twice")
                    drivers[s.conn[p]] = (s.inst, s.phase)
        for s in self.stages:
            cell, _ = s.form
            for p in cell.input_pins:
                net = s.conn[p]
                if net not in drivers:
                    raise ValueError(f"design {self.name}: {s.inst}.{p} on {net}: no driver")
                if drivers[net][1] == s.phase:
                    raise ValueError(f"design {self.name}: {s.inst}.{p} on {net}: a pulse of its "
                                     f"own phase (p{s.phase}); a stage reads the other phase")
        return self

    # --- the expected-bit model --------------------------------------------------------
    def value(self, net: str, half_periods: int):
        """The bit a net carries at its clock peak at time half_periods * T/2 (None before
        the pattern reaches it)."""
        return _value(self, net, half_periods)

    def latency(self, net: str) -> int:
        """Half periods from a primary input's bit 0 to this net's bit."""
        return _latency(self, net)


@functools.lru_cache(maxsize=None)
def _driver(design: Design, net: str):
    for t, c, ph, pat in design.inputs:
        if net in (t, c):
            return ("input", (t, c, ph, pat))
    for s in design.stages:
        cell, _ = s.form
        for t, c in cell.outputs:
            if net in (s.conn[t], s.conn[c]):
                return ("stage", (s, s.conn[t] == net))
    raise KeyError(f"design {design.name}: no net {net}")


@functools.lru_cache(maxsize=None)
def _value(design: Design, net: str, h: int):
    kind, d = _driver(design, net)
    if kind == "input":
        t, c, ph, pat = d
        if (h % 2) != (1 if ph == "p0" else 0):
            raise ValueError(f"{net}: phase {ph} has no peak at {h} half periods")
        k = (h - (1 if ph == "p0" else 0)) // 2
        if k < 0:
            return None
        bit = int(pat[k % len(pat)])
        return bit if net == t else 1 - bit
    s, true = d
    cell, _ = s.form
    vals = {}
    for p, _c in cell.inputs:
        v = _value(design, s.conn[p], h - 1)
        if v is None:
            return None
        vals[p] = v
    out = cell.evaluate(vals)
    return out if true else 1 - out


@functools.lru_cache(maxsize=None)
def _latency(design: Design, net: str) -> int:
    kind, d = _driver(design, net)
    if kind == "input":
        return 1 if d[2] == "p0" else 0
    s, _ = d
    cell, _ = s.form
    return 1 + max(_latency(design, s.conn[p]) for p, _c in cell.inputs)


def chain(n: int = 8, pattern: str = PATTERN) -> Design:
    if n < 1:
        raise ValueError(f"chain: {n} stages, need at least 1")
    stages, a, ab = [], "DIN", "DINB"
    for i in range(n):
        f, fb = f"F{i}", f"FB{i}"
        stages.append(Stage(f"s{i}", chain_forms()[i % 2], (("A", a), ("AB", ab), ("F", f), ("FB", fb))))
        a, ab = f, fb
    return Design(f"pal_chain{n}", (("DIN", "DINB", "p1", pattern),), tuple(stages)).check()


def mux_chain(pattern: str = PATTERN, select: str = "1100") -> Design:
    """s0 (buf p0) -> s1 (p1) -> s2 (p0) -> m3 (mux p1: A = F2, B = DB, S = DS) -> s4 .. s7.
    DB/DBB and DS/DSB are p0-phase inputs (as p0 stages would drive them), so the mux reads
    them directly. DB carries the pattern one bit later than A does (a second, delayed copy),
    so the mux, S toggling, selects between two copies of the pattern one bit apart; the
    output differs from either copy."""
    # DB's bit k comes at half period 2k + 1, where A (F2, three half periods after DIN)
    # carries DIN's bit k - 1: DB carries bit k - 2, the one before it
    delayed = pattern[-2:] + pattern[:-2]
    st = [Stage("s0", "pal_buf_p0", (("A", "DIN"), ("AB", "DINB"), ("F", "F0"), ("FB", "FB0"))),
          Stage("s1", "pal_buf_p1", (("A", "F0"), ("AB", "FB0"), ("F", "F1"), ("FB", "FB1"))),
          Stage("s2", "pal_buf_p0", (("A", "F1"), ("AB", "FB1"), ("F", "F2"), ("FB", "FB2"))),
          Stage("m3", "pal_mux2_p1", (("A", "F2"), ("AB", "FB2"), ("B", "DB"), ("BB", "DBB"),
                                      ("S", "DS"), ("SB", "DSB"), ("F", "F3"), ("FB", "FB3")))]
    a, ab = "F3", "FB3"
    for i in range(4, 8):
        st.append(Stage(f"s{i}", f"pal_buf_p{i % 2}", (("A", a), ("AB", ab), ("F", f"F{i}"), ("FB", f"FB{i}"))))
        a, ab = f"F{i}", f"FB{i}"
    return Design("pal_muxchain", (("DIN", "DINB", "p1", pattern), ("DB", "DBB", "p0", delayed),
                                   ("DS", "DSB", "p0", select)), tuple(st)).check()


DESIGNS = {"pal_chain8": lambda: chain(8), "pal_muxchain": mux_chain}


def get(name: str) -> Design:
    if name not in DESIGNS:
        raise ValueError(f"design {name!r}: not one of {', '.join(DESIGNS)}")
    return DESIGNS[name]()
