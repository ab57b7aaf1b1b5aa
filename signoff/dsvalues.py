"""The datasheet's placeholder values, read through signoff/figures.py: the per-corner
Liberty rows and chain runs (corner_values), the sign-off grid (grid_values), the cell's
own files (cell_values). Bad input raises figures.InputError naming the file."""
import json

from signoff import dstables, figures
from signoff.figures import InputError, need_file
from signoff.sim import charbench, grid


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
        raise InputError(f"{path}: not a grid result ({e})")


GRID_KEYS = ("grid_pass", "grid_total", "grid_bound_mv", "grid_worst_mv", "grid_worst_at",
             "grid_fmax_mhz", "grid_mismatch")


def corner_values(inp) -> tuple[dict, dict]:
    """The per-corner placeholders, and the nominal chain run (for the waveform plot).
    inp: signoff/dsinputs.py Inputs."""
    names = inp.corners
    chains, f, rows = figures.corner_rows(inp.lib_dir, inp.build, names, inp.cell.name, inp.runs)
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
        "pattern": str(jn["pattern"]), "chain_desc": dstables.chain_desc(jn),
        "liberty_table": dstables.liberty_table(rows), "chain_table": dstables.chain_table(rows, chains),
    }, jn


def cell_values(inp) -> dict:
    """Size from the LEF, the first NMOS and PMOS of the hand CDL."""
    w_um, h_um = figures.lef_size(inp.lef)
    return {"cell": inp.cell.name,
            "width_um": f"{w_um:.3f}", "height_um": f"{h_um:.3f}", "area_um2": f"{w_um * h_um:.2f}",
            "nmos": figures.device_text(inp.cdl, inp.form, "sg13_lv_nmos"),
            "pmos": figures.device_text(inp.cdl, inp.form, "sg13_lv_pmos")}


def wave_stages(inp, n: int):
    """The stages the waveform plot shows: n of a chain run (wave_svg's number), or the
    first n stages of the cell's design as (instance, phase, (true, complement) output)."""
    if inp.chain_runs or inp.design is None:
        return n
    out = []
    for s in inp.design.stages[:n]:
        t, c = s.form[0].outputs[0]
        out.append((s.inst, f"p{s.phase}", (t.lower(), c.lower())))
    return out
