"""CLI: render a cell's one-page datasheet from its hand-written template, for any
registered cell (acorn/library.py).

  $PYTHON_EXE -m signoff.datasheet --cell pal_buf --out build/datasheet/pal_buf.md
      [--build build] [--lib-dir liberty] [--corner NAME ...] [--runs PATTERN]
      [--waves W] [--grid G] [--lef L] [--gds G] [--stages 4] [--periods 4] [--width 600]

Inputs (signoff/dsinputs.py): per Liberty corner (signoff/sim/corners.py LIB_CORNERS, or
the --corner ones; the first is the nominal one the page's headline quotes)
<lib-dir>/acorn_pal_<corner>.lib, read as a timer reads it at the chain's frequency and
fanout 1 (signoff/figures.py liberty_row), and the corner's chain run (pal_buf:
<build>/sim/chain_<corner>.json, the extracted chain; another cell: the run of the first
design that uses it, <build>/sim/<design>_<corner>.json, or --runs). The grid
<build>/sim/grid.json (only if the template quotes it), the GDS <build>/gds/<cell>_p0.gds,
the waveforms the nominal run's <run_folder>/waves.txt; the LEF cells/<cell>/<cell>_p0.lef.
A cell whose own inputs (template, LEF, CDL, its cells in every Liberty file, its runs)
are not all there is refused with one message naming every missing one.

Template: cells/<cell>/datasheet.md with {{name}} placeholders (values: signoff/dsvalues.py;
the per-corner tables are whole placeholders, {{liberty_table}} and {{chain_table}}, whose
columns live in signoff/dstables.py). Writes next to --out: <cell>_layout.png and
<cell>_waves.svg (signoff/pictures.py). Everything is written to temp names and renamed
only when all parts succeeded, so a failed run leaves the earlier datasheet in place. No
timestamps. Exit 0 on success, 2 on bad or missing input (the message names the file)."""
import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from acorn import kit  # noqa: E402
from signoff import dsinputs, dsvalues, pictures  # noqa: E402
from signoff.dstables import chain_desc, chain_table, liberty_table, md_table  # noqa: E402,F401
from signoff.dsvalues import grid_values  # noqa: E402,F401  (the names tests use)
from signoff.figures import InputError as DatasheetError  # noqa: E402
from signoff.figures import need_file  # noqa: E402


def placeholders(text: str) -> set:
    return set(re.findall(r"\{\{(\w+)\}\}", text))


def render(template: pathlib.Path, values: dict) -> str:
    text = need_file(template, "datasheet template").read_text()
    unknown = sorted(placeholders(text) - values.keys())
    if unknown:
        raise DatasheetError(f"{template}: unknown placeholder(s) {', '.join(unknown)}")
    text = re.sub(r"\{\{(\w+)\}\}", lambda mm: str(values[mm.group(1)]), text)
    if "{{" in text or "}}" in text:
        raise DatasheetError(f"{template}: malformed placeholder left after filling")
    return text


def build(a) -> list[pathlib.Path]:
    inp = dsinputs.resolve(a)
    miss = dsinputs.missing(inp)
    if miss:
        raise DatasheetError(f"{inp.cell.name}: missing input(s):\n  " + "\n  ".join(miss))
    used = placeholders(inp.template.read_text())
    cell = inp.cell.name
    cv = dsvalues.cell_values(inp)
    vv, jn = dsvalues.corner_values(inp)
    gv = dsvalues.grid_values(inp.grid) if used & set(dsvalues.GRID_KEYS) else {}
    if inp.waves:
        wav = inp.waves
    elif "run_folder" in jn:
        wav = pathlib.Path(jn["run_folder"]) / "waves.txt"
    else:
        raise DatasheetError(f"{inp.run(inp.corners[0])}: no run_folder (give --waves)")

    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    png_name, svg_name = f"{cell}_layout.png", f"{cell}_waves.svg"
    tmp = {out: out.with_name(f".{out.name}.tmp"),
           out.with_name(png_name): out.with_name(f".{cell}_layout.tmp.png"),
           out.with_name(svg_name): out.with_name(f".{cell}_waves.tmp.svg")}
    try:
        pictures.layout_png(inp.gds, tmp[out.with_name(png_name)], a.width)
        caption = pictures.wave_svg(wav, tmp[out.with_name(svg_name)], dsvalues.wave_stages(inp, a.stages),
                                    a.periods)
        values = {**cv, "layout_png": png_name, "wave_svg": svg_name, "wave_caption": caption, **vv, **gv}
        tmp[out].write_text(render(inp.template, values))
        for final, t in tmp.items():
            os.replace(t, final)
    finally:
        for t in tmp.values():
            if t.exists():
                t.unlink()
    return list(tmp)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="signoff.datasheet", description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True, help="a registered cell (acorn/library.py REGISTRY)")
    ap.add_argument("--out", required=True, help="output .md; pictures are written beside it")
    ap.add_argument("--build", default="build", help="the build folder: sim/chain_<corner>.json, sim/grid.json, gds/")
    ap.add_argument("--lib-dir", default=str(ROOT / "liberty"), help="the Liberty files, acorn_pal_<corner>.lib")
    ap.add_argument("--corner", action="append",
                    help="a Liberty corner (repeatable; default every one, the first the nominal)")
    ap.add_argument("--runs", help="the per-corner run JSONs relative to --build, with {corner} "
                                   "(default: the cell's design's, see signoff/dsinputs.py)")
    ap.add_argument("--waves", help="wrdata file of a chain run (default: the nominal chain run's waves.txt)")
    ap.add_argument("--grid", help="the sign-off grid's JSON (default <build>/sim/grid.json)")
    ap.add_argument("--lef", help="default cells/<cell>/<cell>_p0.lef")
    ap.add_argument("--gds", help="default <build>/gds/<cell>_p0.gds")
    ap.add_argument("--stages", type=int, default=4, help="stages shown in the waveform plot")
    ap.add_argument("--periods", type=int, default=4, help="power-clock periods shown")
    ap.add_argument("--width", type=int, default=600, help="layout picture width (px)")
    a = ap.parse_args(argv)
    if a.stages < 1 or a.periods < 1 or a.width < 50:
        ap.error("--stages and --periods must be >= 1, --width >= 50")
    try:
        files = build(a)
    except (DatasheetError, kit.NoKit) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 2
    for f in files:
        print(f)
    return 0


if __name__ == "__main__":
    sys.exit(main())
