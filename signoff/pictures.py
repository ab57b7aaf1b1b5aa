"""The datasheet's pictures: a klayout.lay picture of a cell's GDS with the kit's layer
properties, and a plain-SVG waveform plot of a chain run's wrdata file (no matplotlib).
Both write to the destination given (the datasheet gives temp names and renames them only
when every part succeeded); bad input raises figures.InputError naming the file."""
import pathlib

import numpy as np

from acorn import kit
from signoff.figures import InputError, need_file
from signoff.sim import ngspice, waves


def layout_png(gds, dest: pathlib.Path, width: int) -> None:
    import klayout.db as kdb
    import klayout.lay as klay
    gds = need_file(gds, "GDS")
    lyp = kit.path("libs.tech/klayout/tech/sg13g2.lyp")
    try:
        ly = kdb.Layout()
        ly.read(str(gds))
    except RuntimeError as e:
        raise InputError(f"{gds}: cannot read GDS ({e})") from None
    tops = ly.top_cells()
    if len(tops) != 1:
        raise InputError(f"{gds}: expected one top cell, found {len(tops)}")
    bb = tops[0].dbbox()
    if bb.empty() or bb.width() <= 0:
        raise InputError(f"{gds}: top cell {tops[0].name} is empty")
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
        raise InputError(f"{gds}: klayout wrote no picture to {dest}")


def chain_stages(n: int) -> list:
    """The first n stages of a chain run (s0 p0, s1 p1, ...) as wave_svg's stages."""
    return [(f"s{i}", f"p{i % 2}", ("f", "fb")) for i in range(n)]


def wave_svg(path, dest: pathlib.Path, stages, periods: int) -> str:
    """stages: a number n (a chain run's stages s0 .. s<n-1>) or a list of (instance, phase,
    (true output, complement) in lower case) whose vectors are v(<instance>_<output>)."""
    path = need_file(path, "waveform (wrdata) file")
    try:
        w = ngspice.read_wrdata(path)
    except (RuntimeError, ValueError) as e:
        raise InputError(f"{path}: malformed wrdata ({e})") from None
    lanes_of = chain_stages(stages) if isinstance(stages, int) else list(stages)
    names = ["time", "v(pc)", "v(pcb)"] + [f"v({i}_{r})" for i, _ph, rails in lanes_of for r in rails]
    missing = [n for n in names if n not in w]
    if missing:
        raise InputError(f"{path}: missing vector(s) {', '.join(missing)}")
    t, pc = w["time"], w["v(pc)"]
    if len(t) < 10 or np.any(np.diff(t) < 0):
        raise InputError(f"{path}: time column too short or not increasing")
    vmax = float(max(pc.max(), w["v(pcb)"].max()))
    up = waves.crossings(t, pc, 0.5 * (pc.max() + pc.min()), rising=True)
    if len(up) < periods + 2:
        raise InputError(f"{path}: only {len(up)} PC periods, need {periods + 2}")
    T = float(np.median(np.diff(up)))
    t1 = float(up[-1]) - T / 4           # a PC minimum
    t0 = t1 - periods * T

    W, left, right, top, lane, gap = 600, 58, 12, 26, 34, 6
    lanes = [("PC", [("v(pc)", "#c0392b", "")]), ("PCB", [("v(pcb)", "#2471a3", "")])]
    lanes += [(f"{i} ({ph})", [(f"v({i}_{t})", "#1e8449", ""), (f"v({i}_{c})", "#7d3c98", "4 3")])
              for i, ph, (t, c) in lanes_of]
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
    which = (f"stages 0–{stages - 1}" if isinstance(stages, int)
             else "stages " + ", ".join(i for i, _ph, _r in lanes_of))
    return (f"PC, PCB and {which} F (solid) / FB (dashed), last {periods} periods of "
            f"chain run {path.parent.name} ({1e-6 / T:.3g} MHz).")
