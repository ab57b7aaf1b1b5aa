"""CLI: render a cell's one-page datasheet from its hand-written template.

  $PYTHON_EXE -m signoff.datasheet --cell pal_buf --out build/datasheet/pal_buf.md
      --tt-json TT.json --ss-json SS.json --waves build/sim/chain/<tag>/waves.txt
      --grid build/sim/grid.json
      [--lef cells/pal_buf/pal_buf_p0.lef] [--gds build/gds/pal_buf_p0.gds]
      [--lib-tt liberty/acorn_pal_tt.lib] [--lib-ss liberty/acorn_pal_ss.lib]
      [--stages 4] [--periods 4] [--width 600]

Template: cells/<cell>/datasheet.md with {{name}} placeholders. Writes next to --out:
<cell>_layout.png (klayout.lay picture of the GDS with the kit's .lyp) and <cell>_waves.svg
(PC, PCB and the first --stages stages' F/FB over the last --periods power-clock periods of
the wrdata file). Everything is written to temp names and renamed only when all parts
succeeded, so a failed run leaves the earlier datasheet in place. No timestamps.
Exit 0 on success, 2 on bad or missing input (the message names the file)."""
import argparse
import json
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from acorn import kit  # noqa: E402
from signoff.sim import grid, libparse, ngspice, waves  # noqa: E402

CHAIN_KEYS = ("pass", "bits", "expected", "worst_margin_peak_v", "worst_margin_half_v",
              "energy_fj_per_stage_cycle", "freq_hz", "corner")
SINE_1090 = math.asin(0.8) / math.pi      # 10-90 % transition of a sine, in periods (0.29517)


class DatasheetError(Exception):
    pass


def need_file(p, what: str) -> pathlib.Path:
    p = pathlib.Path(p)
    if not p.is_file():
        raise DatasheetError(f"{p}: {what} not found")
    return p


# ---------------------------------------------------------------- figures

def lef_size(path) -> tuple[float, float]:
    path = need_file(path, "LEF")
    m = re.search(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", path.read_text(errors="replace"),
                  re.M)
    if not m:
        raise DatasheetError(f"{path}: no 'SIZE w BY h ;' statement")
    try:
        w, h = float(m.group(1)), float(m.group(2))
    except ValueError:
        raise DatasheetError(f"{path}: malformed SIZE {m.group(0).strip()!r}") from None
    if w <= 0 or h <= 0:
        raise DatasheetError(f"{path}: SIZE {w} BY {h} is not positive")
    return w, h


def lib_figures(path, cell: str, pin: str = "F") -> dict:
    """cell_rise of cell/pin at the first index point, plus the clock pin's figures."""
    path = need_file(path, "Liberty file")
    try:
        lib = libparse.parse(path)
    except SystemExit as e:          # libparse.LibertyError: message names the file
        raise DatasheetError(str(e)) from None
    except (IndexError, ValueError) as e:
        raise DatasheetError(f"{path}: malformed Liberty ({e})") from None
    c = lib.one("cell", cell)
    if c is None:
        raise DatasheetError(f"{path}: no cell {cell}")
    p = c.one("pin", pin)
    if p is None:
        raise DatasheetError(f"{path}: cell {cell} has no pin {pin}")
    tmpl = libparse.templates(lib)
    for t in p.find("timing"):
        g = t.one("cell_rise")
        if g is None:
            continue
        try:
            tab = libparse.table(g, tmpl)
            d = tab["values"][0][0]
            tr, load = tab["index_1"][0], tab["index_2"][0]
        except (IndexError, ValueError) as e:
            raise DatasheetError(f"{path}: {cell}/{pin} cell_rise table malformed ({e})") from None
        related = t.attrs.get("related_pin", "?")
        break
    else:
        raise DatasheetError(f"{path}: {cell}/{pin} has no cell_rise table")
    out = {"delay_ns": d, "tr_ns": tr, "load_ff": load, "related": related,
           "lib_name": lib.args[0] if lib.args else path.stem}
    for name in ("PC", "A"):
        q = c.one("pin", name)
        try:
            out[f"cap_{name}"] = float(q.attrs["capacitance"]) if q else None
        except (KeyError, ValueError):
            out[f"cap_{name}"] = None
    q = c.one("pin", related)
    try:
        out["min_period"] = float(q.attrs["min_period"]) if q else None
    except (KeyError, ValueError):
        out["min_period"] = None
    return out


def chain_json(path, corner: str) -> dict:
    path = need_file(path, f"{corner} chain result JSON")
    try:
        r = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise DatasheetError(f"{path}: not valid JSON ({e})") from None
    if not isinstance(r, dict):
        raise DatasheetError(f"{path}: expected a JSON object")
    missing = [k for k in CHAIN_KEYS if k not in r]
    if missing:
        raise DatasheetError(f"{path}: missing key(s) {', '.join(missing)}")
    if r["corner"] != corner:
        raise DatasheetError(f"{path}: corner is {r['corner']!r}, expected {corner!r}")
    try:
        for k in ("worst_margin_peak_v", "worst_margin_half_v", "energy_fj_per_stage_cycle", "freq_hz"):
            r[k] = float(r[k])
        bits, exp = dict(r["bits"]), dict(r["expected"])
    except (TypeError, ValueError) as e:
        raise DatasheetError(f"{path}: malformed value ({e})") from None
    if r["freq_hz"] <= 0:
        raise DatasheetError(f"{path}: freq_hz {r['freq_hz']} is not positive")
    stages = sorted(exp, key=lambda s: int(s) if str(s).isdigit() else s)
    ok = sum(1 for s in stages if bits.get(s) == exp[s])
    nbits = sum(len(str(exp[s])) for s in stages)
    r["_summary"] = (("pass" if r["pass"] is True else "**FAIL**")
                     + f", {ok}/{len(stages)} stages, {nbits} bits checked")
    return r


# ---------------------------------------------------------------- pictures

def layout_png(gds, dest: pathlib.Path, width: int) -> None:
    import klayout.db as kdb
    import klayout.lay as klay
    gds = need_file(gds, "GDS")
    lyp = kit.path("libs.tech/klayout/tech/sg13g2.lyp")
    try:
        ly = kdb.Layout()
        ly.read(str(gds))
    except RuntimeError as e:
        raise DatasheetError(f"{gds}: cannot read GDS ({e})") from None
    tops = ly.top_cells()
    if len(tops) != 1:
        raise DatasheetError(f"{gds}: expected one top cell, found {len(tops)}")
    bb = tops[0].dbbox()
    if bb.empty() or bb.width() <= 0:
        raise DatasheetError(f"{gds}: top cell {tops[0].name} is empty")
    lv = klay.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.set_config("text-visible", "true")
    lv.load_layout(str(gds), True)
    lv.load_layer_props(str(lyp))
    lv.max_hier()
    margin = 0.04 * max(bb.width(), bb.height())
    box = bb.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))
    lv.zoom_box(box)
    lv.save_image_with_options(str(dest), width, height, 0, 2, 0, box, False)
    if not dest.is_file() or dest.stat().st_size == 0:
        raise DatasheetError(f"{gds}: klayout wrote no picture to {dest}")


def wave_svg(path, dest: pathlib.Path, stages: int, periods: int) -> str:
    path = need_file(path, "waveform (wrdata) file")
    try:
        w = ngspice.read_wrdata(path)
    except (RuntimeError, ValueError) as e:
        raise DatasheetError(f"{path}: malformed wrdata ({e})") from None
    names = ["time", "v(pc)", "v(pcb)"] + [f"v(s{i}_{r})" for i in range(stages) for r in ("f", "fb")]
    missing = [n for n in names if n not in w]
    if missing:
        raise DatasheetError(f"{path}: missing vector(s) {', '.join(missing)}")
    t, pc = w["time"], w["v(pc)"]
    if len(t) < 10 or np.any(np.diff(t) < 0):
        raise DatasheetError(f"{path}: time column too short or not increasing")
    vmax = float(max(pc.max(), w["v(pcb)"].max()))
    up = waves.crossings(t, pc, 0.5 * (pc.max() + pc.min()), rising=True)
    if len(up) < periods + 2:
        raise DatasheetError(f"{path}: only {len(up)} PC periods, need {periods + 2}")
    T = float(np.median(np.diff(up)))
    t1 = float(up[-1]) - T / 4           # a PC minimum
    t0 = t1 - periods * T

    W, left, right, top, lane, gap = 600, 58, 12, 26, 34, 6
    lanes = [("PC", [("v(pc)", "#c0392b", "")]), ("PCB", [("v(pcb)", "#2471a3", "")])]
    lanes += [(f"s{i} ({'p0' if i % 2 == 0 else 'p1'})",
               [(f"v(s{i}_f)", "#1e8449", ""), (f"v(s{i}_fb)", "#7d3c98", "4 3")]) for i in range(stages)]
    H = top + len(lanes) * (lane + gap) + 30
    pw = W - left - right
    ts = np.linspace(t0, t1, 2 * pw + 1)     # two samples per pixel column: small, renders anywhere
    tx = (ts - t0) / (t1 - t0) * pw + left

    def f1(x):
        return f"{x:.1f}"

    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" viewBox="0 0 {W} {H}" '
           'font-family="DejaVu Sans, Arial, sans-serif" font-size="11">',
           f'<rect width="{W}" height="{H}" fill="#ffffff"/>',
           f'<text x="{left}" y="14">{periods} power-clock periods, {1e-6 / T:.3g} MHz; '
           f'F solid, FB dashed; each lane 0 to {vmax:.2f} V</text>']
    for k in range(periods * 2 + 1):          # half-period grid
        x = left + pw * k / (2 * periods)
        out.append(f'<line x1="{f1(x)}" y1="{top}" x2="{f1(x)}" y2="{H - 30}" stroke="#dddddd"/>')
        if k % 2 == 0:
            out.append(f'<text x="{f1(x)}" y="{H - 16}" text-anchor="middle">{k * T / 2 * 1e9:.0f}</text>')
    out.append(f'<text x="{left + pw / 2:.1f}" y="{H - 3}" text-anchor="middle">time (ns)</text>')
    for j, (label, traces) in enumerate(lanes):
        y0 = top + j * (lane + gap) + lane           # 0 V line of the lane
        out.append(f'<line x1="{left}" y1="{y0}" x2="{W - right}" y2="{y0}" stroke="#999999"/>')
        out.append(f'<text x="{left - 6}" y="{y0 - lane / 2 + 4:.1f}" text-anchor="end">{label}</text>')
        for name, colour, dash in traces:
            ty = y0 - np.clip(np.interp(ts, t, w[name]) / vmax, -0.05, 1.05) * lane
            pts = " ".join(f"{x:.1f},{y:.1f}" for x, y in zip(tx, ty))
            d = f' stroke-dasharray="{dash}"' if dash else ""
            out.append(f'<polyline fill="none" stroke="{colour}" stroke-width="1.2"{d} points="{pts}"/>')
    out.append("</svg>")
    dest.write_text("\n".join(out) + "\n")
    return (f"PC, PCB and stages 0–{stages - 1} F (solid) / FB (dashed), last {periods} periods of "
            f"chain run {path.parent.name} ({1e-6 / T:.3g} MHz).")


# ---------------------------------------------------------------- page

def at_text(f: dict) -> str:
    mhz = SINE_1090 / f["tr_ns"] * 1e3
    return (f"{f['delay_ns']:.3g} ns at clock transition {f['tr_ns']:.3g} ns "
            f"(f = {mhz:.3g} MHz), load {f['load_ff']:.3g} fF ({f['lib_name']})")


def chain_desc(j: dict) -> str:
    n = j.get("stages", len(j["expected"]))
    nets = [str(x) for x in j.get("netlists", [])]
    kind = "extracted" if nets and all("pex" in x for x in nets) else "schematic"
    return f"{n}-stage {kind} chain"


def device_text(cdl: pathlib.Path, cell: str, model: str) -> str:
    """'W=.. L=..' of the first device of `model` in cell's hand-written CDL subckt."""
    text = need_file(cdl, "CDL").read_text(errors="replace")
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b(.*?)^\.ENDS", text, re.M | re.S | re.I)
    if not m:
        raise DatasheetError(f"{cdl}: no .SUBCKT {cell}")
    for line in m.group(1).splitlines():
        if re.search(rf"\s{re.escape(model)}\s", line):
            wl = re.search(r"W=(\S+)\s+L=(\S+)", line)
            if wl:
                return f"{model} W={wl.group(1)} L={wl.group(2)}"
    raise DatasheetError(f"{cdl}: {cell} has no {model} device with W= L=")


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
    template = cdir / "datasheet.md"
    need_file(template, "datasheet template")
    p0 = f"{cell}_p0"
    lef = pathlib.Path(a.lef or cdir / f"{p0}.lef")
    gds = pathlib.Path(a.gds or ROOT / "build" / "gds" / f"{p0}.gds")
    w_um, h_um = lef_size(lef)
    tt = lib_figures(a.lib_tt, p0)
    ss = lib_figures(a.lib_ss, p0)
    grid = grid_values(a.grid)
    jt = chain_json(a.tt_json, "tt")
    js = chain_json(a.ss_json, "ss")
    cdl = cdir / f"{cell}.cdl"

    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    png_name, svg_name = f"{cell}_layout.png", f"{cell}_waves.svg"
    tmp = {out: out.with_name(f".{out.name}.tmp"),
           out.with_name(png_name): out.with_name(f".{cell}_layout.tmp.png"),
           out.with_name(svg_name): out.with_name(f".{cell}_waves.tmp.svg")}
    try:
        layout_png(gds, tmp[out.with_name(png_name)], a.width)
        caption = wave_svg(a.waves, tmp[out.with_name(svg_name)], a.stages, a.periods)

        def num(x, fmt):
            return "n/a" if x is None else format(x, fmt)

        values = {
            "cell": cell,
            "width_um": f"{w_um:.3f}", "height_um": f"{h_um:.3f}", "area_um2": f"{w_um * h_um:.2f}",
            "nmos": device_text(cdl, p0, "sg13_lv_nmos"), "pmos": device_text(cdl, p0, "sg13_lv_pmos"),
            "delay_tt_ns": f"{tt['delay_ns']:.3g}", "delay_ss_ns": f"{ss['delay_ns']:.3g}",
            "delay_tt_at": at_text(tt), "delay_ss_at": at_text(ss),
            "min_period_tt_ns": num(tt["min_period"], ".4g"), "min_period_ss_ns": num(ss["min_period"], ".4g"),
            "a_cap_ff": num(tt["cap_A"], ".3g"), "pc_cap_ff": num(tt["cap_PC"], ".3g"),
            "pattern_tt": str(jt.get("pattern", "n/a")),
            "chain_desc_tt": chain_desc(jt),
            "half_period_ns": f"{0.5e9 / jt['freq_hz']:.4g}",
            "layout_png": png_name, "wave_svg": svg_name, "wave_caption": caption,
            **grid,
        }
        for c, j in (("tt", jt), ("ss", js)):
            values.update({
                f"freq_{c}_mhz": f"{j['freq_hz'] / 1e6:.4g}",
                f"result_{c}": j["_summary"],
                f"margin_peak_{c}_v": f"{j['worst_margin_peak_v']:.3f}",
                f"margin_half_{c}_v": f"{j['worst_margin_half_v']:.3f}",
                f"energy_{c}_fj": f"{j['energy_fj_per_stage_cycle']:.3g}",
            })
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
    ap.add_argument("--tt-json", required=True, help="chain result JSON, corner tt")
    ap.add_argument("--ss-json", required=True, help="chain result JSON, corner ss")
    ap.add_argument("--waves", required=True, help="wrdata file of a chain run (waves.txt)")
    ap.add_argument("--grid", required=True, help="the sign-off grid's JSON (build/sim/grid.json)")
    ap.add_argument("--lef", help="default cells/<cell>/<cell>_p0.lef")
    ap.add_argument("--gds", help="default build/gds/<cell>_p0.gds")
    ap.add_argument("--lib-tt", default=str(ROOT / "liberty/acorn_pal_tt.lib"))
    ap.add_argument("--lib-ss", default=str(ROOT / "liberty/acorn_pal_ss.lib"))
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
