"""The independent bench of the Liberty check (libcheck): a plain chain, not the
characterizer's bench, and its own measuring code.

  B-source (pattern x PCB) -> S0 (p0) -> S1 (p1) -> ... -> S<stages-1>
Stage i is pal_buf_p(i mod 2) on the shared clocks, or a cell under check (`duts`: its main
input pair on the chain, each other pair on a side chain of two stages from a held source,
which the shift never moves); on chosen stages extra grounded C on F
and FB, and extra fanout: n - 1 more stages on F/FB, each ending in two more (as a chain
ends); the B-source and the stages before a chosen one may run on clocks shifted by a time
(the skew of a real clock tree). 0 V meters on every stage's PC, PCB and A/AB pins. Two
stages after the last measured one end the chain. VDD reaches each stage through a meter
too (the clamp PMOS wells: leakage).

measure() reads, per measured stage k, with the thresholds it is given (those the Liberty
file states), the worst over the cycles and also per winning output (`rails`): own clock
50 % rise -> winner rise crossing; own clock 50 % fall -> winner
fall crossing; transitions scaled to the 10-90 % equivalent of a raised cosine; the worst
of winner-minus-loser over [half rise, peak] of stage k and of stage k+1; energy per cycle
into stage k through each clock pin; input charge and clock-pin charges. Everything by
numpy on the ngspice dump; the characterizer's measure() is not used."""
import math
import pathlib
from dataclasses import dataclass

import numpy as np

from . import bench, charcell, corners, netlist, ngspice, waves

PATTERN = "11101000"
STEPS = 200
WARM = 4.5


@dataclass(frozen=True)
class Run:
    freq: float
    corner: str
    temp_c: float
    loads: tuple = ()          # ((stage, farad), ...)
    fanout: tuple = ()         # ((stage, n), ...), n >= 1
    shift: float = 0.0         # s: the source and stages < shift_before run this much later
    shift_before: int = 0
    stages: int = 8
    steps: int = STEPS
    duts: tuple = ()           # ((stage, phase form, main true pin, ((pin, bit), ...)), ...):
                               # that stage is the form; its main pair reads the chain, every
                               # other pair its own side chain holding the bit (see dut_plan)

    def tag(self) -> str:
        ld = "_".join(f"s{k}c{c * 1e15:.3f}" for k, c in self.loads) or "c0"
        fo = "_".join(f"s{k}n{n}" for k, n in self.fanout) or "n1"
        du = "" if not self.duts else "_" + "_".join(
            f"s{k}{form}{main}" + "".join(f"{p}{b}" for p, b in held) for k, form, main, held in self.duts)
        return (f"{self.corner}_{self.temp_c:g}C_f{self.freq / 1e6:.6g}MHz_{ld}_{fo}"
                f"_sh{self.shift * 1e12:.1f}ps_b{self.shift_before}_{self.stages}s_{self.steps}{du}")

    def dut(self, k: int):
        for d in self.duts:
            if d[0] == k:
                return d
        return None


def dut_plan(form: str, stage: int, main: str, held: dict | None = None) -> tuple:
    """A `duts` entry: the phase form at `stage` (its clock must be the stage's: even stages on
    PC), the pair of `main` on the chain, the others held at `held` (default: main's first
    sensitizing configuration, which must make the output follow main: the chain after the
    stage carries the pattern as it is)."""
    c, phase = charcell.of_form(form)
    if phase != stage % 2:
        raise charcell.CharError(f"{form}: taps {charcell.CLOCK_OF_PHASE[phase]}, stage {stage} is on "
                                 f"{charcell.CLOCK_OF_PHASE[stage % 2]}")
    if held is None:
        held = charcell.sensitizing(c, main)[0][0]
    x = c.inputs[charcell.pair_index(c, main)][0]
    for v in (0, 1):
        if charcell.output_of(c, {**held, x: v}) != v:
            raise charcell.CharError(f"{c.folder / 'cell.json'}: with {held} the output does not follow {x}")
    return (stage, form, x, tuple(sorted((p, int(b)) for p, b in held.items())))


def _clock(name, node, freq, h, phase_deg):
    return f"{name} {node} 0 SIN({h} {h} {freq:.9g} 0 0 {phase_deg:.9g})"


def deck(r: Run, cells: bench.Cells, folder: pathlib.Path, park=None) -> None:
    """folder/lc.cir. park: None (transient) or 'pc' / 'pcb' (that clock held at the peak,
    the other at 0; a DC operating point)."""
    c = corners.get(r.corner, r.temp_c)
    T, h = 1 / r.freq, c.vpeak / 2
    d = 360.0 * r.freq * r.shift
    STAGES = r.stages
    n = WARM + max(0.0, r.shift * r.freq) + len(PATTERN) + 1.5 + STAGES / 2
    L = [f"* libcheck chain {r.tag()}", *bench.header(c, "libcheck")[1:], *cells.includes(folder)]
    if park is None:
        L += [_clock("VPC", "pc", r.freq, h, -90), _clock("VPCB", "pcb", r.freq, h, 90),
              _clock("VPCS", "pcs", r.freq, h, -90 - d), _clock("VPCBS", "pcbs", r.freq, h, 90 - d)]
        L.append(bench.bit_pwl("BIT", "bit", PATTERN, T, n, offset=r.shift))
        src = "pcbs" if r.shift_before > 0 else "pcb"
    else:
        hi = {"pc": c.vpeak if park == "pc" else 0.0, "pcb": c.vpeak if park == "pcb" else 0.0}
        L += [f"VPC pc 0 {hi['pc']}", f"VPCB pcb 0 {hi['pcb']}",
              f"VPCS pcs 0 {hi['pc']}", f"VPCBS pcbs 0 {hi['pcb']}", "VBIT bit 0 1"]
        src = "pcb"
    L += [f"VVDD vdd 0 {c.vpeak}", "VVSS vss 0 0",
          f"BSA sa 0 V = v({src}) * v(bit)", f"BSAB sab 0 V = v({src}) * (1 - v(bit))"]
    a, ab = "sa", "sab"
    loads = dict(r.loads)
    for i in range(STAGES):
        sh = i < r.shift_before
        pc, pcb = ("pcs", "pcbs") if sh else ("pc", "pcb")
        L += [f"VA{i} {a} x{i}a 0", f"VAB{i} {ab} x{i}ab 0",
              f"VC{i} {pc} x{i}pc 0", f"VCB{i} {pcb} x{i}pcb 0", f"VD{i} vdd x{i}vdd 0"]
        conn = dict(A=f"x{i}a", AB=f"x{i}ab", F=f"f{i}", FB=f"fb{i}",
                    PC=f"x{i}pc", PCB=f"x{i}pcb", VDD=f"x{i}vdd", VSS="vss")
        du = r.dut(i)
        if du is None:
            L.append(cells.call(f"XS{i}", i % 2, conn))
        else:
            L += _dut(du, conn, cells, park, c.vpeak)
        if loads.get(i, 0) > 0:
            L += [f"CL{i} f{i} 0 {loads[i]:.6e}", f"CLB{i} fb{i} 0 {loads[i]:.6e}"]
        for j in range(dict(r.fanout).get(i, 1) - 1):
            prev = (f"f{i}", f"fb{i}")
            for d in range(3):            # the extra fanout stage and the two that end it
                nm = f"e{i}_{j}_{d}"
                L.append(cells.call(f"XE{i}_{j}_{d}", (i + 1 + d) % 2,
                                    dict(A=prev[0], AB=prev[1], F=f"{nm}f", FB=f"{nm}fb",
                                         PC="pc", PCB="pcb", VDD="vdd", VSS="vss")))
                prev = (f"{nm}f", f"{nm}fb")
        a, ab = f"f{i}", f"fb{i}"
    if park is None:
        vecs = ["v(pc)", "v(pcb)"]
        for i in range(STAGES):
            vecs += [f"v(f{i})", f"v(fb{i})", f"i(va{i})", f"i(vab{i})", f"i(vc{i})", f"i(vcb{i})"]
        L.append(ngspice.control(vecs, f"tran {T / r.steps:.6e} {n * T:.6e} 0 {T / r.steps:.6e}"))
    else:
        ns = []
        for i in range(STAGES):   # a stage on the held-high clock keeps its bit; the rest are 0
            own_high = (i % 2 == 0) == (park == "pc")
            ns += [f"v(f{i})={c.vpeak if own_high and PATTERN[0] == '1' else 0}",
                   f"v(fb{i})={c.vpeak if own_high and PATTERN[0] == '0' else 0}"]
        for du in r.duts:        # the side chains: a stage on the held-high clock keeps its bit
            for y, b in du[3]:
                for j, ph in ((0, (du[0] - 2) % 2), (1, (du[0] - 1) % 2)):
                    own_high = (ph == 0) == (park == "pc")
                    ns += [f"v(y{du[0]}{y.lower()}{j}f)={c.vpeak if own_high and b == 1 else 0}",
                           f"v(y{du[0]}{y.lower()}{j}fb)={c.vpeak if own_high and b == 0 else 0}"]
        L.append(".nodeset " + " ".join(ns))
        prints = " ".join(f"i(vc{i}) i(vcb{i}) i(vd{i})" for i in range(STAGES))
        L += [".control", "set num_threads=1", "op", f"print {prints} i(vvdd) > op.txt", "quit", ".endc"]
    L.append(".end")
    (folder / "lc.cir").write_text("\n".join(L) + "\n")


def _dut(du, conn: dict, cells: bench.Cells, park, vpeak: float) -> list:
    """The DUT's call with its main pair on the chain (conn A/AB) and every other pair on a
    side chain of two library stages (phases stage-2, stage-1) from a held B-source on the
    clock before them; the side chains never move with the chain's shift."""
    k, form, main, held = du
    c, _ = charcell.of_form(form)
    clk = ("pc", "pcb")
    out = []
    dc = {"F": conn.pop("F"), "FB": conn.pop("FB"), "A": conn.pop("A"), "AB": conn.pop("AB")}
    (of, ofb), = c.outputs
    m = c.inputs[charcell.pair_index(c, main)]
    pins = {m[0]: dc["A"], m[1]: dc["AB"], of: dc["F"], ofb: dc["FB"]}
    for y, b in held:
        yb = c.complement(y)
        n = f"y{k}{y.lower()}"
        src = clk[(k - 1) % 2]
        out += [f"B{n}s {n}sa 0 V = v({src}) * {b}", f"B{n}sb {n}sab 0 V = v({src}) * {1 - b}"]
        prev = (f"{n}sa", f"{n}sab")
        for j, ph in ((0, (k - 2) % 2), (1, (k - 1) % 2)):
            out.append(cells.call(f"X{n}{j}", ph, dict(A=prev[0], AB=prev[1], F=f"{n}{j}f", FB=f"{n}{j}fb",
                                                       PC="pc", PCB="pcb", VDD="vdd", VSS="vss")))
            prev = (f"{n}{j}f", f"{n}{j}fb")
        pins[y], pins[yb] = prev
    pins.update(conn)
    exact, ports = cells.find(form, list(c.ports))
    out.append(netlist.call(f"XS{k}", exact, ports, pins))
    return out


def simulate(r: Run, cells: bench.Cells, key: str) -> dict:
    """Run (or reuse: the same deck text already run to the end in the same folder) one run.
    A damaged Liberty copy asks for mostly the same runs as the good file."""
    folder = ngspice.ROOT / "build" / "sim" / "libcheck" / key / r.tag()
    done = folder / "done"
    if done.is_file():
        probe = folder.with_name(folder.name + ".probe")
        probe.mkdir(parents=True, exist_ok=True)
        deck(r, cells, probe)
        same = (probe / "lc.cir").read_text() == (folder / "lc.cir").read_text()
        for f in probe.iterdir():
            f.unlink()
        probe.rmdir()
        if same:
            return {"waves": ngspice.read_wrdata(folder / "waves.txt"), "folder": str(folder), "reused": True}
    folder = ngspice.run_folder("libcheck", key, r.tag())
    deck(r, cells, folder)
    ngspice.run(folder, "lc.cir")
    done.write_text("ok\n")
    return {"waves": ngspice.read_wrdata(folder / "waves.txt"), "folder": str(folder)}


def park(r: Run, cells: bench.Cells, key: str, clock: str) -> dict:
    """Per stage, static power (W) into its PC, PCB and VDD pins with `clock` held high."""
    c = corners.get(r.corner, r.temp_c)
    folder = ngspice.run_folder("libcheck", key, r.tag() + f"_park_{clock}")
    deck(r, cells, folder, park=clock)
    ngspice.run(folder, "lc.cir")
    vals = {}
    for ln in (folder / "op.txt").read_text().splitlines():
        p = ln.split("=")
        if len(p) == 2:
            vals[p[0].strip().lower()] = float(p[1])
    vpc = c.vpeak if clock == "pc" else 0.0
    vpcb = c.vpeak if clock == "pcb" else 0.0
    return {i: vpc * vals[f"i(vc{i})"] + vpcb * vals[f"i(vcb{i})"] + c.vpeak * vals[f"i(vd{i})"]
            for i in range(r.stages)}


@dataclass
class Thresholds:
    rise: float = 0.5          # output_threshold_pct_rise / 100
    fall: float = 0.5          # output_threshold_pct_fall / 100
    clock: float = 0.5         # input_threshold_pct_rise/fall / 100
    slew_hi: float = 0.9


def _cos_time(lo, hi):
    """lo -> hi fraction time of a raised cosine, in periods."""
    return (math.acos(1 - 2 * hi) - math.acos(1 - 2 * lo)) / (2 * math.pi)


def measure(w: dict, r: Run, k: int, th: Thresholds, vpeak: float) -> dict:
    """Figures of stage k (see the module text)."""
    t = w["time"]
    T = 1 / r.freq
    own = "pc" if k % 2 == 0 else "pcb"
    oth = "pcb" if own == "pc" else "pc"
    clk = w[f"v({own})"]
    rise_x = waves.crossings(t, clk, th.clock * vpeak, True)
    fall_x = waves.crossings(t, clk, th.clock * vpeak, False)
    full = _cos_time(0.1, 0.9)
    out = {"rise_d": [], "fall_d": [], "rise_t": [], "fall_t": [], "margin": [], "margin_next": [],
           "q_in": {"A": [], "AB": []}, "q_rise": [], "q_fall": [], "q_oth": [], "measurable": True,
           "bits_ok": True}
    rails = {}          # per winning rail (bit 1: the true output, 0: its complement)
    j = 0
    peaks = []
    while True:
        p = (j + (k + 1) / 2) * T
        if p + T > t[-1]:
            break
        if p - T / 2 >= (WARM + max(0, r.shift) * r.freq) * T:
            peaks.append((j, p))
        j += 1
    peaks = peaks[:len(PATTERN)]
    if len(peaks) < len(PATTERN):
        raise RuntimeError(f"{r.tag()}: too short to sample stage {k}")
    for j, p in peaks:
        b = PATTERN[j % len(PATTERN)]
        wn, ls = (f"f{k}", f"fb{k}") if b == "1" else (f"fb{k}", f"f{k}")
        vw, vl = w[f"v({wn})"], w[f"v({ls})"]
        m = (vw - vl)[(t >= p - T / 4) & (t <= p)]
        ends = np.interp([p - T / 4, p], t, vw - vl)
        out["margin"].append(float(min(m.min() if len(m) else np.inf, ends.min())))
        nw, nl = (f"f{k + 1}", f"fb{k + 1}") if b == "1" else (f"fb{k + 1}", f"f{k + 1}")
        dn = w[f"v({nw})"] - w[f"v({nl})"]
        sel = (t >= p + T / 4) & (t <= p + T / 2)
        e2 = np.interp([p + T / 4, p + T / 2], t, dn)
        out["margin_next"].append(float(min(dn[sel].min() if sel.any() else np.inf, e2.min())))
        if not np.interp(p, t, vw) > np.interp(p, t, vl):
            out["bits_ok"] = False
        cr = rise_x[(rise_x > p - T / 2) & (rise_x <= p)]
        cf = fall_x[(fall_x >= p) & (fall_x < p + T / 2)]
        orr = waves.crossings(t, vw, th.rise * vpeak, True)
        orr = orr[(orr > p - T / 2) & (orr <= p + T / 4)]
        o90 = waves.crossings(t, vw, th.slew_hi * vpeak, True)
        o90 = o90[(o90 > p - T / 2) & (o90 <= p + T / 4)]
        off = waves.crossings(t, vw, th.fall * vpeak, False)
        off = off[(off >= p - T / 8) & (off < p + T / 2)]
        f90 = waves.crossings(t, vw, th.slew_hi * vpeak, False)
        f90 = f90[(f90 >= p - T / 8) & (f90 < p + T / 2)]
        if not (len(cr) and len(cf) and len(orr) and len(o90) and len(off) and len(f90)):
            out["measurable"] = False
            continue
        before = f90[f90 < off[0]]
        if not len(before):
            out["measurable"] = False
            continue
        fig = {"rise_d": orr[0] - cr[0], "rise_t": (o90[0] - orr[0]) / _cos_time(th.rise, th.slew_hi) * full,
               "fall_d": off[0] - cf[0], "fall_t": (off[0] - before[-1]) / _cos_time(th.fall, th.slew_hi) * full}
        for key, v in fig.items():
            out[key].append(v)
            rails.setdefault(b, {}).setdefault(key, []).append(v)
        lo = p - T                                   # the driver's clock minimum before this one
        qin = waves.integral(t, w[f"i(va{k})" if b == "1" else f"i(vab{k})"], lo, lo + T / 2)
        out["q_in"]["A" if b == "1" else "AB"].append(qin)
        out["q_rise"].append(waves.integral(t, w[f"i(vc{k})" if own == "pc" else f"i(vcb{k})"], p - T / 2, p))
        out["q_fall"].append(-waves.integral(t, w[f"i(vc{k})" if own == "pc" else f"i(vcb{k})"], p, p + T / 2))
        out["q_oth"].append(abs(waves.integral(t, w[f"i(vc{k})" if oth == "pc" else f"i(vcb{k})"], p - T / 2, p)))
    t0 = peaks[0][1] - T / 2
    t1 = t0 + len(PATTERN) * T
    pw = w["v(pc)"] * w[f"i(vc{k})"] + w["v(pcb)"] * w[f"i(vcb{k})"]
    e = waves.integral(t, pw, t0, t1) / len(PATTERN)
    res = {"bits_ok": out["bits_ok"], "measurable": out["measurable"],
           "margin_v": min(out["margin"]), "margin_next_v": min(out["margin_next"]),
           "energy_fj": e * 1e15}
    if out["measurable"]:
        for key in ("rise_d", "fall_d", "rise_t", "fall_t"):
            res[key + "_ns"] = max(out[key]) * 1e9
        du = r.dut(k)       # the stage's input pair: the DUT's main pair, or the stage's A/AB
        a, ab = ("A", "AB") if du is None else (du[2], charcell.of_form(du[1])[0].complement(du[2]))
        of, ofb = ("F", "FB") if du is None else charcell.of_form(du[1])[0].outputs[0]
        # per output pin (the rail that won): a cell's two outputs need not be images
        res["rails"] = {pin: {key + "_ns": max(v) * 1e9 for key, v in rails.get(b, {}).items()}
                        for pin, b in ((of, "1"), (ofb, "0"))}
        res["cap_ff"] = {a: max(out["q_in"]["A"]) / vpeak * 1e15, ab: max(out["q_in"]["AB"]) / vpeak * 1e15,
                         "own_rise": max(out["q_rise"]) / vpeak * 1e15,
                         "own_fall": max(out["q_fall"]) / vpeak * 1e15,
                         "other": max(out["q_oth"]) / vpeak * 1e15}
    return res


def input_lead(w: dict, r: Run, k: int, vpeak: float) -> float:
    """Smallest lead (s) of the input's 50 % rise before stage k's own clock 50 % rise."""
    t = w["time"]
    T = 1 / r.freq
    own = "pc" if k % 2 == 0 else "pcb"
    rise_x = waves.crossings(t, w[f"v({own})"], 0.5 * vpeak, True)
    a = f"f{k - 1}", f"fb{k - 1}"
    leads = []
    j = 0
    while (p := (j + (k + 1) / 2) * T) + T <= t[-1]:
        if p - T / 2 >= (WARM + max(0, r.shift) * r.freq) * T:
            b = PATTERN[j % len(PATTERN)]
            v = w[f"v({a[0] if b == '1' else a[1]})"]
            tin = p - T / 2 + r.shift                # the driver's peak
            x = waves.crossings(t, v, 0.5 * vpeak, True)
            x = x[(x > tin - T / 2) & (x <= tin)]
            cr = rise_x[(rise_x > p - T / 2) & (rise_x <= p)]
            if len(x) and len(cr):
                leads.append(cr[0] - x[-1])
        j += 1
    return min(leads)
