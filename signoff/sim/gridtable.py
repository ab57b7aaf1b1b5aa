"""The sign-off grid's points table (signoff/sim/grid_points.txt): read, check, expand.

A row is a set: `set kind corners temps_c mhz pattern seeds`, lists comma-separated,
seeds `a-b` or a comma list ('-' for none; needed for and only for kind mismatch). Every
error names the file and line."""
import pathlib
from dataclasses import dataclass

from . import corners

KINDS = ("gate", "measure", "mismatch")
GATED = ("gate", "mismatch")
COLUMNS = ("set", "kind", "corners", "temps_c", "mhz", "pattern", "seeds")
DEFAULT = pathlib.Path(__file__).with_name("grid_points.txt")


class TableError(SystemExit):
    pass


@dataclass(frozen=True)
class Point:
    set: str
    kind: str
    corner: str
    temp_c: float
    mhz: float
    pattern: str
    seed: int | None = None

    @property
    def id(self) -> str:
        if self.seed is not None:
            return f"{self.set}_seed{self.seed}"
        return f"{self.corner}_{self.temp_c:g}C_{self.mhz:g}MHz_{self.pattern}"

    @property
    def gated(self) -> bool:
        return self.kind in GATED


def _numbers(where, col, text, conv=float):
    try:
        vals = [conv(x) for x in text.split(",")]
    except ValueError:
        raise TableError(f"{where}: column {col}: {text!r} is not a comma list of numbers")
    if len(set(vals)) != len(vals):
        raise TableError(f"{where}: column {col}: {text!r} repeats a value")
    return vals


def _seeds(where, text):
    if text == "-":
        return []
    if "-" in text:
        a, _, b = text.partition("-")
        try:
            lo, hi = int(a), int(b)
        except ValueError:
            raise TableError(f"{where}: seeds {text!r}: need a-b with whole numbers")
        if not 1 <= lo <= hi:
            raise TableError(f"{where}: seeds {text!r}: need 1 <= a <= b")
        return list(range(lo, hi + 1))
    seeds = _numbers(where, "seeds", text, int)
    if min(seeds) < 1:
        raise TableError(f"{where}: seeds {text!r}: need positive whole numbers")
    return seeds


def read(path=DEFAULT) -> list[Point]:
    """Every point of the table, in table order; TableError naming file:line on bad input."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: points table not found")
    points, sets = [], set()
    for n, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{path}:{n}"
        tok = line.split()
        if len(tok) != len(COLUMNS):
            raise TableError(f"{where}: {len(tok)} columns, need {len(COLUMNS)} "
                             f"({' '.join(COLUMNS)})")
        name, kind, cs, temps, mhz, pattern, seeds = tok
        if name in sets:
            raise TableError(f"{where}: set {name!r} defined twice")
        sets.add(name)
        if kind not in KINDS:
            raise TableError(f"{where}: kind {kind!r}: need one of {', '.join(KINDS)}")
        cl = cs.split(",")
        bad = [c for c in cl if c not in corners.CORNERS]
        if bad or len(set(cl)) != len(cl):
            raise TableError(f"{where}: corners {cs!r}: unknown or repeated (known: "
                             f"{', '.join(corners.CORNERS)})")
        tl = _numbers(where, "temps_c", temps)
        fl = _numbers(where, "mhz", mhz)
        if min(fl) <= 0:
            raise TableError(f"{where}: mhz {mhz!r}: need positive frequencies")
        if set(pattern) - {"0", "1"} or not {"0", "1"} <= set(pattern):
            raise TableError(f"{where}: pattern {pattern!r}: need 0s and 1s, both")
        sl = _seeds(where, seeds)
        if (kind == "mismatch") != bool(sl):
            raise TableError(f"{where}: seeds {seeds!r}: a mismatch set needs seeds, "
                             f"other kinds '-'")
        for c in cl:
            for t in tl:
                for f in fl:
                    for s in (sl or [None]):
                        points.append(Point(name, kind, c, t, f, pattern, s))
    if not points:
        raise TableError(f"{path}: no points")
    ids = [p.id for p in points]
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise TableError(f"{path}: point(s) listed twice: {', '.join(dup)}")
    return points
