"""The datasheet's markdown: the per-corner tables (their columns live here, the template
holds them as whole placeholders {{liberty_table}} and {{chain_table}}) and the phrase
naming the simulated chain."""
from signoff import figures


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
