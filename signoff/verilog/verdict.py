"""The run's verdicts on what Icarus gave: the measured clock -> output delays against the
SDF copy (is the annotation in effect?), and the sampled bits against the design's
expected-bit model (acorn/designs.py Design.value)."""


class VerdictError(Exception):
    pass


def check_delays(design, table, measured, period_ns, tol=0.0015):
    """Compare measured clock->output delays (ns) with the SDF copy. Returns (ok, rows).

    A negative SDF delay is clamped to 0 in the copy and is checked at 0 (row 'used'),
    within half a ps, so that the model's 1 ps default would not pass for it.
    A delay of half a period or more cannot be seen (the clock turns before the
    output would move, and the path delay swallows the pulse): such rows are not
    checked (ok None) and show up as wrong bits instead.
    """
    rows, ok = [], True
    for i, s in enumerate(design.stages):
        cell, _ph = s.form
        clk = cell.clock(s.cell)
        inst = s.inst
        m = measured.get(inst, {})
        slow = any(v >= period_ns / 2 - tol for (ins, _e, _f, _t), d in table.items()
                   if ins == inst for v in d.values())
        for kind, edge in (("rise", "posedge"), ("fall", "negedge")):
            want = [table[(inst, edge, clk, o)][kind] for o in cell.output_pins
                    if kind in table.get((inst, edge, clk, o), {})]
            used = [max(w, 0.0) for w in want]
            got = m.get(kind, -1.0)
            row = {"stage": i, "instance": inst, "edge": kind, "sdf": want, "used": used, "sim": got}
            if any(w < 0 for w in want):
                row["note"] = "negative SDF delay, clamped to 0 for Icarus"
            if not want:
                row.update(sdf=None, used=None, ok=None)
            elif slow:
                row.update(ok=None, note="delay >= half period, not checkable")
            else:
                # Icarus times are whole ps: a clamped 0 is told from the 1 ps default
                tl = min(tol, 0.0005) if all(u == 0.0 for u in used) else tol
                row["ok"] = got >= 0 and any(abs(got - u) <= tl for u in used)
                ok = ok and row["ok"]
            rows.append(row)
    return ok, rows


def expected(design, nets):
    """{net: expected bits} for the sampled nets ({net: {'bits', 'first_h'}}); a sample
    before the pattern reaches its net (no expected bit) is an error: drop more."""
    out = {}
    for net, r in nets.items():
        exp = []
        for j in range(len(r["bits"])):
            h = r["first_h"] + 2 * j
            v = design.value(net, h)
            if v is None:
                raise VerdictError(f"{design.name}: {net} has no expected bit at half period {h} "
                                   f"(latency {design.latency(net)}): drop more warm-up samples")
            exp.append(str(v))
        out[net] = "".join(exp)
    return out


def min_drop(design):
    """The fewest warm-up samples after which every net has an expected bit."""
    from signoff.verilog import testbench
    worst = 0
    for s, t, _c in design.outputs():
        h0 = testbench.first_sample_h(s.phase)
        need = design.latency(t)
        worst = max(worst, max(0, -(-(need - h0) // 2)))
    return worst
