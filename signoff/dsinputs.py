"""Which files a cell's datasheet reads, for any registered cell (acorn/library.py), and
which of them are missing.

  template   cells/<cell>/datasheet.md         LEF   cells/<cell>/<cell>_p0.lef (--lef)
  CDL        cells/<cell>/<cell>.cdl           GDS   <build>/gds/<cell>_p0.gds (--gds)
  Liberty    <lib-dir>/acorn_pal_<corner>.lib, each with both phase forms of the cell
  runs       the per-corner runs of the first design of acorn/designs.py DESIGNS that uses
             the cell: <build>/sim/chain_<corner>.json for the first design (the chain
             pal_buf is signed off in), <build>/sim/<design>_<corner>.json for another
             (--runs PATTERN, with {corner}, relative to the build, overrides it)
  grid       the grid of the cell's design (design_files: <build>/sim/grid.json for the first,
             <build>/sim/grid_<design>.json for another; --grid), read only when the template
             quotes it
  waves      the nominal run's <run_folder>/waves.txt (--waves)
missing() lists, before anything is read, every one of the cell's own inputs (template,
LEF, CDL, Liberty files and their cells, runs) that is not there, so that a cell not yet
characterized or simulated is refused with one message naming all of it."""
import pathlib
import re
from dataclasses import dataclass

from acorn import designs, library
from signoff import figures


@dataclass
class Inputs:
    cell: library.Cell
    form: str                 # the phase form read (its layout, LEF, Liberty row)
    nxt: str                  # the form on the other clock
    template: pathlib.Path
    lef: pathlib.Path
    gds: pathlib.Path
    cdl: pathlib.Path
    lib_dir: pathlib.Path
    corners: list
    build: pathlib.Path
    runs: str                 # per-corner run JSON, relative to build, with {corner}
    design: designs.Design | None
    grid: pathlib.Path
    waves: pathlib.Path | None

    def run(self, corner) -> pathlib.Path:
        return self.build / self.runs.format(corner=corner)

    @property
    def chain_runs(self) -> bool:
        """The runs are the default chain's (figures.RUNS)."""
        return self.runs == figures.RUNS


def design_of(cell: library.Cell):
    """(the first design using the cell, its runs pattern), (None, None) when none does."""
    for i, name in enumerate(designs.DESIGNS):
        try:
            d = designs.get(name)
        except (library.CellError, ValueError):
            continue                      # a design of a cell not registered yet
        if any(s.form[0].name == cell.name for s in d.stages):
            return d, (figures.RUNS if i == 0 else f"sim/{name}_{{corner}}.json")
    return None, None


def resolve(a) -> Inputs:
    c, form, nxt, _i, _o = figures.cell_forms(a.cell)
    build = pathlib.Path(a.build)
    design, runs = design_of(c)
    if a.runs:
        if "{corner}" not in a.runs:
            raise figures.InputError(f"--runs {a.runs!r}: needs {{corner}}")
        runs = a.runs
    if runs is None:
        raise figures.InputError(f"{c.name}: no design of acorn/designs.py uses it, so there are no "
                                 "chain runs to quote (give --runs)")
    return Inputs(cell=c, form=form, nxt=nxt, template=c.prose,
                  lef=pathlib.Path(a.lef or c.lef(form)),
                  gds=pathlib.Path(a.gds or build / "gds" / f"{form}.gds"), cdl=c.cdl,
                  lib_dir=pathlib.Path(a.lib_dir), corners=figures.lib_corners(a.corner), build=build,
                  runs=runs, design=design,
                  grid=pathlib.Path(a.grid or build / design_files(design.name)["grid"] if design else
                                    a.grid or build / "sim" / "grid.json"),
                  waves=pathlib.Path(a.waves) if a.waves else None)


def missing(inp: Inputs) -> list[str]:
    out = []
    for p, what in ((inp.template, "datasheet template"), (inp.lef, "LEF"), (inp.cdl, "hand CDL")):
        if not p.is_file():
            out.append(f"{p}: {what} not found")
    for corner in inp.corners:
        lib = figures.lib_path(inp.lib_dir, corner)
        if not lib.is_file():
            out.append(f"{lib}: {corner} Liberty file not found")
        else:
            text = lib.read_text(errors="replace")
            lacking = [f for f in (inp.form, inp.nxt)
                       if not re.search(rf"\bcell\s*\(\s*\"?{re.escape(f)}\"?\s*\)", text)]
            if lacking:
                out.append(f"{lib}: no cell {', '.join(lacking)} (not characterized yet)")
        run = inp.run(corner)
        if not run.is_file():
            out.append(f"{run}: {corner} chain result JSON not found")
    return out


def design_files(name: str) -> dict:
    """A design's sign-off files, relative to the build, with {corner} where per corner. The
    first design of acorn/designs.py DESIGNS (the chain pal_buf is signed off in) keeps the
    names it always had; another design's carry its name (runs as design_of has them):
      runs      sim/chain_{corner}.json     sim/<design>_{corner}.json
      rtl       sim/compare_{corner}.txt    sim/compare_<design>_{corner}.txt   (compare_rtl)
      grid      sim/grid.json               sim/grid_<design>.json   (grid.json's shape)
      gridtext  reports/grid.txt            reports/grid_<design>.txt (gridreport)
      xcheck    sim/xcheck.json             sim/xcheck_<design>.json
      tiecheck  sim/tiecheck.json           sim/tiecheck_<design>.json"""
    if name not in designs.DESIGNS:
        raise figures.InputError(f"design {name!r}: not one of acorn/designs.py DESIGNS ({', '.join(designs.DESIGNS)})")
    first = name == next(iter(designs.DESIGNS))
    sfx = "" if first else f"_{name}"
    return {"runs": figures.RUNS if first else f"sim/{name}_{{corner}}.json",
            "rtl": f"sim/compare{sfx}_{{corner}}.txt",
            "grid": f"sim/grid{sfx}.json", "gridtext": f"reports/grid{sfx}.txt",
            "xcheck": f"sim/xcheck{sfx}.json", "tiecheck": f"sim/tiecheck{sfx}.json"}


def liberty_lacking(lib: pathlib.Path, forms) -> list[str]:
    """The phase forms that have no cell group in the Liberty file `lib` (which exists)."""
    text = pathlib.Path(lib).read_text(errors="replace")
    return [f for f in forms if not re.search(rf"\bcell\s*\(\s*\"?{re.escape(f)}\"?\s*\)", text)]
