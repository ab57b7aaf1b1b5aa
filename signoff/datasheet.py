"""CLI: render a cell's one-page datasheet from its hand-written template.

  $PYTHON_EXE -m signoff.datasheet --cell pal_buf --out build/datasheet/pal_buf.md
      [--build build] [--lib-dir liberty] [--corner NAME ...]
      [--waves W] [--grid G] [--lef L] [--gds G] [--stages 4] [--periods 4] [--width 600]

Per Liberty corner (signoff/sim/corners.py LIB_CORNERS, or the --corner ones; the first is
the nominal one the page's headline quotes): <lib-dir>/acorn_pal_<corner>.lib, read as a
timer reads it at the chain's frequency and fanout 1 (signoff/figures.py liberty_row), and
<build>/sim/chain_<corner>.json, the extracted chain. Defaults from --build: the grid
<build>/sim/grid.json, the GDS <build>/gds/<cell>_p0.gds, the waveforms the nominal chain
run's <run_folder>/waves.txt; the LEF cells/<cell>/<cell>_p0.lef.

Template: cells/<cell>/datasheet.md with {{name}} placeholders; the per-corner tables are
whole placeholders ({{liberty_table}}, {{chain_table}}) so their columns live here. Writes next
to --out: <cell>_layout.png and <cell>_waves.svg (signoff/pictures.py). Everything is written
to temp names and renamed only when all parts succeeded, so a failed run leaves the earlier
datasheet in place. No timestamps. Exit 0 on success, 2 on bad or missing input (the message
names the file). Readers: signoff/figures.py; pictures: signoff/pictures.py."""
import argparse
import json
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from acorn import kit  # noqa: E402
from signoff import figures, pictures  # noqa: E402
from signoff.figures import InputError as DatasheetError  # noqa: E402,F401  (the name tests use)
from signoff.figures import need_file  # noqa: E402
from signoff.sim import charbench, grid  # noqa: E402


# ---------------------------------------------------------------- per-corner tables

def md_table(head: list[str], rows: list[list[str]], text_cols: int = 1) -> str:
    """A markdown table; the first text_cols columns left-aligned, the rest (numbers) right."""
    out = ["| " + " | ".join(head) + " |",
           "|" + "---|" * text_cols + "---:|" * (len(head) - text_cols)]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(out)


def liberty_table(rows: list[dict]) -> str:
    own = rows[0]["own"]
    head = ["Corner", "cell_rise (ns)", "cell_fall (ns)", "setup / hold (ns)", "slack setup / hold (ns)",
            "min_period (ns)", "max_cap (fF)", f"leakage {own} high / low (pW)"]
    body = [[f"`{r['corner']}`", f"{r['cell_rise']:.3f}", f"{r['cell_fall']:.2f}",
             f"{r['setup']:.2f} / {r['hold']:.2f}", f"{r['setup_slack']:.2f} / {r['hold_slack']:.2f}",
             f"{r['min_period_ns']:.2f}", f"{r['max_cap_ff']:.1f}",
             f"{figures.sig(r['leak_on_pw'])} / {figures.sig(r['leak_off_pw'])}"] for r in rows]
    return md_table(head, body)


def chain_table(rows: list[dict], chains: dict) -> str:
    head = ["Corner", "Result", "Worst margin peak / half rise to peak (V)",
            "Energy, chain (fJ/stage/cycle)", "Energy, Liberty (fJ/cycle, fanout 1)"]
    body = []
    for r in rows:
        j = chains[r["corner"]]
        body.append([f"`{r['corner']}`", j["_summary"],
                     f"{j['worst_margin_peak_v']:.3f} / {j['worst_margin_v']:.3f}",
                     f"{j['energy_fj_per_stage_cycle']:.2f}", f"{r['energy_fj']:.2f}"])
    return md_table(head, body, text_cols=2)


def chain_desc(j: dict) -> str:
    n = j.get("stages", len(j["expected"]))
    nets = [str(x) for x in j.get("netlists", [])]
    kind = "extracted" if nets and all("pex" in x for x in nets) else "schematic"
    return f"{n}-stage {kind} chain"


def grid_values(path) -> dict:
    """The sign-off grid's figures for the page: gated points passing, the worst margin and
    where, the highest frequency passing everywhere, one line a mismatch set."""
    try:
        g = json.loads(need_file(path, "grid JSON").read_text())
        gs = grid.gated_summary(g)
        worst = gs["worst"]
        mc = "; ".join(f"{m['corner']} {m['temp_c']:g} C {m['mhz']:g} MHz: {m['passes']}/{m['n']}, "
                       f"min {m['min_mv']:g} mV" for m in g["mismatch"].values())
        return {"grid_pass": str(gs["passes"]), "grid_total": str(gs["total"]),
                "grid_bound_mv": f"{g['margin_bound_mv']:g}", "grid_worst_mv": f"{worst['margin_mv']:.0f}",
                "grid_worst_at": worst["id"], "grid_fmax_mhz": f"{g['fmax_mhz']:g}", "grid_mismatch": mc}
    except (KeyError, TypeError, ValueError) as e:
        raise DatasheetError(f"{path}: not a grid result ({e})")


def corner_values(lib_dir, build, names: list[str]) -> tuple[dict, dict]:
    """The per-corner placeholders, and the nominal chain run (for the waveform plot)."""
    chains, f, rows = figures.corner_rows(lib_dir, build, names)
    nom, jn = rows[0], chains[names[0]]
    return {
        "nom_corner": nom["corner"], "corner_list": ", ".join(f"`{c}`" for c in names),
        "freq_mhz": f"{f / 1e6:g}", "half_period_ns": f"{0.5e9 / f:.4g}", "tr_ns": f"{nom['tr_ns']:.4g}",
        "sine_1090": f"{charbench.sine_transition(1.0):.3f}",
        "th_clock_pct": f"{nom['th_clock_pct']:g}", "th_fall_pct": f"{nom['th_fall_pct']:g}",
        "lib_cell": nom["cell"], "lib_next": nom["next"],
        "setup_type": nom["setup_type"], "hold_type": nom["hold_type"],
        "energy_nom_fj": f"{jn['energy_fj_per_stage_cycle']:.3g}",
        "a_cap_ff": f"{nom['cap_a_ff']:.3g}", "pc_cap_ff": f"{nom['cap_clock_ff']:.3g}",
        "pattern": str(jn["pattern"]), "chain_desc": chain_desc(jn),
        "liberty_table": liberty_table(rows), "chain_table": chain_table(rows, chains),
    }, jn


# ---------------------------------------------------------------- page

def render(template: pathlib.Path, values: dict) -> str:
    text = need_file(template, "datasheet template").read_text()
    used = set(re.findall(r"\{\{(\w+)\}\}", text))
    unknown = sorted(used - values.keys())
    if unknown:
        raise DatasheetError(f"{template}: unknown placeholder(s) {', '.join(unknown)}")
    text = re.sub(r"\{\{(\w+)\}\}", lambda mm: str(values[mm.group(1)]), text)
    if "{{" in text or "}}" in text:
        raise DatasheetError(f"{template}: malformed placeholder left after filling")
    return text


def build(a) -> list[pathlib.Path]:
    cell = a.cell
    cdir = ROOT / "cells" / cell
    template = need_file(cdir / "datasheet.md", "datasheet template")
    bdir = pathlib.Path(a.build)
    p0 = f"{cell}_p0"
    lef = pathlib.Path(a.lef or cdir / f"{p0}.lef")
    gds = pathlib.Path(a.gds or bdir / "gds" / f"{p0}.gds")
    w_um, h_um = figures.lef_size(lef)
    names = figures.lib_corners(a.corner)
    cv, jn = corner_values(pathlib.Path(a.lib_dir), bdir, names)
    gv = grid_values(a.grid or bdir / "sim" / "grid.json")
    if a.waves:
        wav = pathlib.Path(a.waves)
    elif "run_folder" in jn:
        wav = pathlib.Path(jn["run_folder"]) / "waves.txt"
    else:
        raise DatasheetError(f"{bdir / 'sim' / f'chain_{names[0]}.json'}: no run_folder (give --waves)")
    cdl = cdir / f"{cell}.cdl"

    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    png_name, svg_name = f"{cell}_layout.png", f"{cell}_waves.svg"
    tmp = {out: out.with_name(f".{out.name}.tmp"),
           out.with_name(png_name): out.with_name(f".{cell}_layout.tmp.png"),
           out.with_name(svg_name): out.with_name(f".{cell}_waves.tmp.svg")}
    try:
        pictures.layout_png(gds, tmp[out.with_name(png_name)], a.width)
        caption = pictures.wave_svg(wav, tmp[out.with_name(svg_name)], a.stages, a.periods)
        values = {
            "cell": cell,
            "width_um": f"{w_um:.3f}", "height_um": f"{h_um:.3f}", "area_um2": f"{w_um * h_um:.2f}",
            "nmos": figures.device_text(cdl, p0, "sg13_lv_nmos"),
            "pmos": figures.device_text(cdl, p0, "sg13_lv_pmos"),
            "layout_png": png_name, "wave_svg": svg_name, "wave_caption": caption,
            **cv, **gv,
        }
        tmp[out].write_text(render(template, values))
        for final, t in tmp.items():
            os.replace(t, final)
    finally:
        for t in tmp.values():
            if t.exists():
                t.unlink()
    return list(tmp)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="signoff.datasheet", description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True, help="output .md; pictures are written beside it")
    ap.add_argument("--build", default="build", help="the build folder: sim/chain_<corner>.json, sim/grid.json, gds/")
    ap.add_argument("--lib-dir", default=str(ROOT / "liberty"), help="the Liberty files, acorn_pal_<corner>.lib")
    ap.add_argument("--corner", action="append",
                    help="a Liberty corner (repeatable; default every one, the first the nominal)")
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
