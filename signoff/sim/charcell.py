"""What characterization needs from a cell's description (acorn/library.py, cells/<cell>/cell.json):
its input pairs, output pair, ports, the form on each power clock, and the sensitizing
configurations of each input pair, chosen by evaluating the description's function.

An arc through input pair X is sensitized when the other pairs hold values that make the
output depend on X: evaluate(X=1) != evaluate(X=0). `sensitizing` lists every such
configuration, those where the output follows X (positive) first, then the inverting ones,
each group in the binary order of the other pairs' bits (description order). pal_buf: A
alone. pal_mux2 (F = A.S + B.SB): A with S=1 (B=0, B=1), B with S=0 (A=0, A=1), S with A != B
(A=1 B=0: F = S; A=0 B=1: F = not S)."""
import itertools
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from acorn import designs, library  # noqa: E402

CLOCK_OF_PHASE = ("PC", "PCB")       # a bench phase: 0 = the form on PC, 1 = the form on PCB
STAGE_CELL = designs.CHAIN_CELL      # the library stage of every source / PRE / DRV / fanout


class CharError(SystemExit):
    """A description or a request the characterization cannot use; names the file."""


def describe(name: str) -> library.Cell:
    """The registered cell `name` (a cell, not a phase form)."""
    try:
        return library.cell(name)
    except library.CellError as e:
        raise CharError(str(e)) from None


def of_form(form: str):
    """(Cell, bench phase 0/1) of a phase form name, e.g. pal_mux2_p1 -> (pal_mux2, 1)."""
    try:
        c, ph = library.form(form)
    except library.CellError as e:
        raise CharError(str(e)) from None
    return c, CLOCK_OF_PHASE.index(c.phases[ph])


def form_for(c: library.Cell, phase: int) -> str:
    """The phase form of cell c that taps the bench phase's clock."""
    clk = CLOCK_OF_PHASE[phase]
    for f in c.forms:
        if c.clock(f) == clk:
            return f
    raise CharError(f"{c.folder / 'cell.json'}: no phase form on {clk} ({', '.join(c.forms)})")


def check(c: library.Cell) -> library.Cell:
    """The description is one the bench can drive: one output pair, every port a known pin."""
    where = c.folder / "cell.json"
    if len(c.outputs) != 1:
        raise CharError(f"{where}: {len(c.outputs)} output pairs; the bench drives one")
    for p in c.ports:
        c.direction(p)                       # an unknown pin raises, naming the file
    for t, _ in c.inputs:
        sensitizing(c, t)
    return c


def pair_index(c: library.Cell, pin: str) -> int:
    for i, pair in enumerate(c.inputs):
        if pin in pair:
            return i
    raise CharError(f"{c.folder / 'cell.json'}: {pin!r} is not an input pin of {c.name} "
                    f"({' '.join(c.input_pins)})")


def output_of(c: library.Cell, bits: dict) -> int:
    """The true output for {true input pin: bit} (every pair given)."""
    missing = [t for t, _ in c.inputs if t not in bits]
    unknown = sorted(set(bits) - {t for t, _ in c.inputs})
    if missing or unknown:
        raise CharError(f"{c.folder / 'cell.json'}: bits {bits}: "
                        + (f"no value for {missing}" if missing else f"unknown pin(s) {unknown}"))
    return c.evaluate(bits)


def sensitizing(c: library.Cell, pin: str) -> list:
    """[(held {true pin: bit} of the other pairs, polarity +1 / -1)]: every configuration
    that sensitizes the pair of `pin`, positive ones first (see the module text)."""
    i = pair_index(c, pin)
    x = c.inputs[i][0]
    others = [t for j, (t, _) in enumerate(c.inputs) if j != i]
    pos, neg = [], []
    for vals in itertools.product((0, 1), repeat=len(others)):
        held = dict(zip(others, vals))
        hi, lo = output_of(c, {**held, x: 1}), output_of(c, {**held, x: 0})
        if hi != lo:
            (pos if hi == 1 else neg).append((held, 1 if hi == 1 else -1))
    if not pos and not neg:
        raise CharError(f"{c.folder / 'cell.json'}: function {c.function!r}: the output never "
                        f"depends on {x}; no arc through {x}/{c.inputs[i][1]} can be sensitized")
    return pos + neg


def drive(c: library.Cell, pin: str, held: dict | None = None) -> tuple:
    """A bench drive: per input pair 'P' (carries the pattern) or '0'/'1' (held). The pair of
    `pin` carries the pattern, the others the given held values (default: the first
    sensitizing configuration)."""
    i = pair_index(c, pin)
    if held is None:
        held = sensitizing(c, pin)[0][0]
    out = []
    for j, (t, _) in enumerate(c.inputs):
        if j == i:
            out.append("P")
        elif t not in held:
            raise CharError(f"{c.folder / 'cell.json'}: no held value for {t}")
        else:
            out.append(str(int(held[t])))
    return tuple(out)


def config_label(c: library.Cell, drv: tuple) -> str:
    """'A (S=1 B=0)' for a drive."""
    moving = [t for (t, _), d in zip(c.inputs, drv) if d == "P"]
    held = [f"{t}={d}" for (t, _), d in zip(c.inputs, drv) if d != "P"]
    return " ".join(moving) + (f" ({' '.join(held)})" if held else "")


def segments(c: library.Cell, seg: str) -> tuple:
    """(pattern, drive, labels) of one run that takes every input pair's arc in turn: for each
    pair X in description order a segment in which X carries `seg` and the other pairs hold
    X's first sensitizing configuration. A one-pair cell: (seg, (), [label])."""
    if len(c.inputs) == 1:
        return seg, (), [config_label(c, ("P",))]
    rails = {t: "" for t, _ in c.inputs}
    labels = []
    for x, _ in c.inputs:
        d = drive(c, x)
        labels.append(config_label(c, d))
        for (t, _), v in zip(c.inputs, d):
            rails[t] += seg if v == "P" else v * len(seg)
    first = c.inputs[0][0]
    return rails[first], tuple("P" if t == first else rails[t] for t, _ in c.inputs), labels
