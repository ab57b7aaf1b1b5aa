"""The library's cells. A cell is one folder, cells/<cell>/, with one description,
cells/<cell>/cell.json; REGISTRY below lists the folders. Every build step, check, report
and test walks this list: adding a cell is its folder and one line here.

cell.json (every key required):
  cell      the folder's name (the generator is <cell>.py, the hand CDL <cell>.cdl, the
            Verilog model <cell>.v, the datasheet prose datasheet.md, LEFs <form>.lef)
  summary   one line
  function  the true output as a Python/Verilog expression of the inputs' true rails
            (&, |, ~, ^, parentheses), e.g. "(A & S) | (B & ~S)"
  inputs    dual-rail input pairs [[true, complement], ...]
  outputs   dual-rail output pairs
  ports     the subcircuit's port order (CDL, LEF, Verilog, extracted netlists)
  phases    {form suffix: the power clock it taps}, e.g. {"p0": "PC", "p1": "PCB"}; a
            phase form is named <cell>_<suffix>
"""
import functools
import importlib.util
import json
import pathlib
import re
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[1]

# the registry: one line a cell folder, in build order
REGISTRY = [
    "pal_buf",
    "pal_mux2",
]

CLOCKS = ("PC", "PCB")
SUPPLIES = ("VDD", "VSS")
KEYS = ("cell", "summary", "function", "inputs", "outputs", "ports", "phases")
_EXPR = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class CellError(ValueError):
    """A description that is missing or wrong; the message names the file."""


@dataclass(frozen=True)
class Cell:
    name: str
    summary: str
    function: str
    inputs: tuple          # ((true, complement), ...)
    outputs: tuple
    ports: tuple
    phases: dict           # {"p0": "PC", ...}

    @property
    def folder(self) -> pathlib.Path:
        return ROOT / "cells" / self.name

    @property
    def cdl(self) -> pathlib.Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def script(self) -> pathlib.Path:
        return self.folder / f"{self.name}.py"

    @property
    def verilog(self) -> pathlib.Path:
        return self.folder / f"{self.name}.v"

    @property
    def prose(self) -> pathlib.Path:
        return self.folder / "datasheet.md"

    @property
    def forms(self) -> list:
        """Phase-form cell names, in the description's order: ['pal_buf_p0', 'pal_buf_p1']."""
        return [f"{self.name}_{ph}" for ph in self.phases]

    def lef(self, form: str) -> pathlib.Path:
        return self.folder / f"{form}.lef"

    def lef_size(self, form: str) -> tuple:
        """(width, height) um from the committed LEF's SIZE."""
        lef = self.lef(form)
        if not lef.is_file():
            raise CellError(f"{lef}: missing (make lef-update)")
        m = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef.read_text())
        if not m:
            raise CellError(f"{lef}: no SIZE statement")
        return float(m.group(1)), float(m.group(2))

    def phase(self, form: str) -> str:
        ph = form[len(self.name) + 1:]
        if not form.startswith(self.name + "_") or ph not in self.phases:
            raise CellError(f"{form}: not a phase form of {self.name} ({', '.join(self.forms)})")
        return ph

    def clock(self, form: str) -> str:
        """The power clock a phase form taps."""
        return self.phases[self.phase(form)]

    @property
    def input_pins(self) -> list:
        return [p for pair in self.inputs for p in pair]

    @property
    def output_pins(self) -> list:
        return [p for pair in self.outputs for p in pair]

    def complement(self, pin: str) -> str:
        for t, c in self.inputs + self.outputs:
            if pin == t:
                return c
            if pin == c:
                return t
        raise CellError(f"{self.name}: {pin} is not a dual-rail pin")

    def direction(self, pin: str) -> str:
        """LEF/Liberty direction: every port has one; an unknown pin is an error."""
        if pin in self.input_pins or pin in CLOCKS:
            return "INPUT"
        if pin in self.output_pins:
            return "OUTPUT"
        if pin in SUPPLIES:
            return "INOUT"
        raise CellError(f"{self.folder / 'cell.json'}: pin {pin!r} is not a port of {self.name}")

    def use(self, pin: str):
        return {"PC": "CLOCK", "PCB": "CLOCK", "VDD": "POWER", "VSS": "GROUND"}.get(pin)

    def evaluate(self, values: dict) -> int:
        """The true output for {true input pin: 0/1}."""
        env = {t: int(values[t]) for t, _ in self.inputs}
        return int(eval(self.function, {"__builtins__": {}}, env)) & 1  # noqa: S307 (checked in load)

    def generator(self):
        return generator(self.name)


def _load(name: str) -> Cell:
    path = ROOT / "cells" / name / "cell.json"
    if not path.is_file():
        raise CellError(f"{path}: missing (every registered cell needs its description)")
    try:
        d = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise CellError(f"{path}: not JSON: {e}") from None
    missing = [k for k in KEYS if k not in d]
    if missing:
        raise CellError(f"{path}: missing key(s) {', '.join(missing)}")
    unknown = sorted(set(d) - set(KEYS))
    if unknown:
        raise CellError(f"{path}: unknown key(s) {', '.join(unknown)}")
    if d["cell"] != name:
        raise CellError(f"{path}: cell {d['cell']!r} but the folder is {name!r}")
    for k in ("inputs", "outputs"):
        if not d[k] or any(len(p) != 2 or not all(_EXPR.match(x) for x in p) for p in d[k]):
            raise CellError(f"{path}: {k} must be a non-empty list of [true, complement] pin pairs")
    pins = [p for pair in d["inputs"] + d["outputs"] for p in pair]
    want = sorted(pins + list(CLOCKS) + list(SUPPLIES))
    if sorted(d["ports"]) != want:
        raise CellError(f"{path}: ports {d['ports']} must be the dual-rail pins, PC PCB VDD VSS, once each")
    if not d["phases"] or any(v not in CLOCKS for v in d["phases"].values()):
        raise CellError(f"{path}: phases must map form suffixes to PC or PCB")
    names = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", d["function"]))
    trues = {t for t, _ in d["inputs"]}
    if not names <= trues:
        raise CellError(f"{path}: function {d['function']!r} names {sorted(names - trues)}, "
                        f"not true input rails {sorted(trues)}")
    if not re.fullmatch(r"[A-Za-z0-9_&|~^() ]+", d["function"]):
        raise CellError(f"{path}: function {d['function']!r}: only pins, & | ~ ^ and parentheses")
    return Cell(name, d["summary"], d["function"], tuple(tuple(p) for p in d["inputs"]),
                tuple(tuple(p) for p in d["outputs"]), tuple(d["ports"]), dict(d["phases"]))


@functools.lru_cache(maxsize=None)
def cell(name: str) -> Cell:
    if name not in REGISTRY:
        raise CellError(f"cell {name!r}: not in the registry (acorn/library.py REGISTRY)")
    return _load(name)


def all_cells() -> list:
    return [cell(n) for n in REGISTRY]


def form(name: str) -> tuple:
    """A phase form's (Cell, phase suffix): 'pal_buf_p1' -> (pal_buf, 'p1')."""
    for c in all_cells():
        if name in c.forms:
            return c, c.phase(name)
    raise CellError(f"cell {name!r}: not a phase form of any registered cell "
                    f"({', '.join(f for c in all_cells() for f in c.forms)})")


def forms() -> list:
    return [f for c in all_cells() for f in c.forms]


def generator(name):
    """Import cells/<name>/<name>.py as a module."""
    path = ROOT / "cells" / name / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"acorn_cell_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def cells():
    """[(generator name, cell name, phase)] in a fixed order."""
    return [(c.name, f, c.phase(f)) for c in all_cells() for f in c.forms]


def cdl(gen):
    return cell(gen).cdl
