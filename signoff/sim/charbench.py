"""Single-cell characterization bench: the cell among real library stages, and its figures.

  B-source (pattern x the source's clock) -> PRE (phase p) -> DRV (1-p) -> DUT (p)
  -> FANOUT stages FO0..FOn-1 (1-p), plus an extra grounded C on the DUT's F and FB.
     FO0, whose margin is judged, drives one stage T (p) whose outputs carry C_TERM
     grounded (about one stage input: T is loaded and does not stick); the other fanout
     stages are loads, their outputs carry C_TERM.
A DUT with several input pairs (any registered cell: Point.cell, its form on the point's
clock) gets one source -> PRE -> DRV chain per pair; Point.drive says what each pair carries
(the pattern, a held bit, or its own bit string: segments, see charcell.segments) and SHIFT
moves only the pairs in Point.moved. The expected output of each cycle is the description's
function of the bits; margins are keyed by the winning output rail. Its first fanout
stage's inputs are metered (cap_ff load_in: the load a library stage presents); pal_buf's
deck is as it always was.
Every stage is driven by a real opposite-phase stage and every output is loaded by real
next stages whose own outputs are loaded: the DUT sees what it sees in a chain with
fanout n (1, 2, 4) plus wire C. SHIFT moves the clocks of the source, PRE and DRV (and so
the DUT's input waveform) by a time (+: later); the arrival window (setup/hold) is found by
shifting until the margin drops below the bound (charsearch).

Meters (0 V sources): both DUT inputs, the DUT's PC, PCB and VDD pins, the FO1 stages'
A pins are not metered. The DUT's own clock is PC for p0, PCB for p1.

Time bookkeeping (T = 1/f): the source sits at pipeline position 0 with phase 1-p, so
o = 0 (p = 0) or T/2 (p = 1); source bit k is held over [(k-1/2)T, (k+1/2)T] + o; the DUT
(position 3) carries bit k at its clock peak kT + o + 3T/2.

Figures per run (the conventions the Liberty header states):
  delay       rise: own clock 50 % (rising) -> winning output 50 % (rising);
              fall: own clock 50 % (falling) -> winning output 70 % (falling). A falling
              output follows its clock down to about half the peak and then hangs there
              (the PMOS pair lets go; 0.60-0.62 V at tt 27 C and ss -40 C) until the clamp
              empties it, so its 50 % crossing lies on that plateau and is ill-defined; the
              70 % crossing is on the clean part at every corner
  transition  10-90 % equivalent of a signal that follows the sine: rise 2 x (50 -> 90 %),
              fall FALL_SLEW x (90 -> 70 %), the factors of a raised cosine (exact for the
              clock itself)
  margin      winner - loser, smallest over [own clock half rise, peak] of every sampled
              evaluation (sampler.interval_min); per stage (DUT, each FO1) and per bit value
  energy      net energy into the DUT through its own-clock pin over whole pattern repeats,
              per cycle (also through the other clock pin and VDD)
  pin caps    charge into the winning input while its driver's clock rises / peak; charge
              into the own-clock pin while it rises (rise) and out of it while it falls
              (fall) / peak; other clock likewise
Per delay/transition the worst (largest) over the sampled cycles is kept."""
import hashlib
import math
import pathlib
from dataclasses import dataclass, replace

import numpy as np

from . import bench, charcell, corners, netlist, ngspice, sampler, waves

PATTERN = "1100"       # every history a bit can have: 1->1, 1->0, 0->0, 0->1, on both rails
SLEW_LO, SLEW_HI = 0.1, 0.9
FALL_AT = 0.7          # a falling PAL signal is timed where it crosses 70 % of the peak
STEPS_PER_PERIOD = 200
WARM_PERIODS = 2.5     # dropped before sampling (against 3.5 and 4.5: the same figures)
C_TERM = 4.0e-15       # on each output of every T1 stage
POSITION = 3           # the DUT's place after the source (source, PRE, DRV, DUT)
# ngspice options: the grid's tight charge tolerance, the default truncation tolerance
# (trtol 7, not the grid's 1): a third faster, and `make charcheck` shows it converged
# (against trtol 1 on a few points of every kind).
OPTIONS = ".options chgtol=1e-17"


def sine_transition(freq: float, lo: float = SLEW_LO, hi: float = SLEW_HI) -> float:
    """lo -> hi fraction time of V/2 - V/2 cos(wt), s."""
    return (math.acos(1 - 2 * hi) - math.acos(1 - 2 * lo)) / (2 * math.pi * freq)


def freq_for_transition(tr: float) -> float:
    return sine_transition(1.0) / tr


# 10-90 % time of a raised cosine over its 90 -> 70 % time
FALL_SLEW = sine_transition(1.0) / sine_transition(1.0, FALL_AT, SLEW_HI)


@dataclass(frozen=True)
class Point:
    phase: int            # DUT phase form: 0 (PC) or 1 (PCB)
    freq: float
    fanout: int = 1       # FO1 stages on the DUT's outputs
    cload: float = 0.0    # extra grounded farad on each of F and FB
    corner: str = "tt"
    temp_c: float | None = None
    shift: float = 0.0    # s, the DUT's input (source, PRE, DRV clocks) moved later by this
    steps_per_period: int = STEPS_PER_PERIOD
    warm_periods: float = WARM_PERIODS
    pattern: str = PATTERN
    options: str = OPTIONS
    cell: str = charcell.STAGE_CELL   # the DUT's registered cell (its form on the phase's clock)
    drive: tuple = ()     # per input pair: 'P' carries the pattern, '0'/'1' held, or its own
                          # bit string as long as the pattern (segments); (): every pair 'P'
    moved: tuple = ()     # true pins of the pairs whose drivers `shift` moves; (): every pair
    segment: int = 0      # cycles a segment (one configuration) of the pattern: the energy is
                          # the largest over the segments; 0: the whole pattern is one

    @property
    def cycles(self) -> int:
        return len(self.pattern)

    def tag(self) -> str:
        t = "" if self.temp_c is None else f"_{self.temp_c:g}C"
        return (f"{self.corner}{t}_p{self.phase}_f{self.freq/1e6:g}MHz_n{self.fanout}"
                f"_c{self.cload*1e15:g}fF_s{self.shift*1e12:.1f}ps_{self.steps_per_period}_{self.pattern}"
                f"_w{self.warm_periods:g}" + ("" if self.options == OPTIONS else "_tight")
                + ("" if self.cell == charcell.STAGE_CELL else f"_{self.cell}")
                + ("" if not self.drive else "_d" + _short("_".join(self.drive)))
                + ("" if not self.moved else "_m" + "".join(self.moved))
                + ("" if not self.segment else f"_g{self.segment}"))

    def desc(self):
        return charcell.describe(self.cell)

    def drives(self) -> tuple:
        """Per input pair 'P' / '0' / '1' (checked against the description)."""
        c = self.desc()
        d = self.drive or ("P",) * len(c.inputs)
        if len(d) != len(c.inputs) or any(
                x != "P" and not (x and set(x) <= {"0", "1"} and len(x) in (1, len(self.pattern))) for x in d):
            raise charcell.CharError(f"{c.folder / 'cell.json'}: drive {d!r}: need P, 0, 1 or a bit string "
                                     f"of the pattern's length for each of the {len(c.inputs)} input pairs")
        for t in self.moved:
            charcell.pair_index(c, t)
        return d

    def bits(self, k: int) -> dict:
        """{true input pin: bit} the DUT evaluates in cycle k."""
        out = {}
        for (t, _), d in zip(self.desc().inputs, self.drives()):
            s = self.pattern if d == "P" else d
            out[t] = int(s[k % len(s)])
        return out

    def is_moved(self, i: int) -> bool:
        return not self.moved or self.desc().inputs[i][0] in self.moved

    def first_cycle(self) -> int:
        """First sampled bit: the DUT's evaluation starts (own clock minimum) after the warm-up."""
        o = self.offset()
        return math.ceil((self.warm_periods * (1 / self.freq) - o - 1.0 / self.freq)
                         * self.freq - 1e-9)

    def offset(self) -> float:
        return 0.0 if self.phase == 0 else 0.5 / self.freq

    def periods(self) -> float:
        """Simulated length: the last sampled cycle's next clock minimum plus T/2."""
        T = 1 / self.freq
        last = self.first_cycle() + self.cycles - 1
        return (last * T + self.offset() + POSITION * T / 2 + T / 2 + T / 2) / T


def _short(s: str) -> str:
    return s if len(s) <= 24 else hashlib.sha1(s.encode()).hexdigest()[:10]


def shifted_clocks(freq: float, vpeak: float, shift: float) -> list[str]:
    """PC/PCB copies moved later by `shift` (SIN phase: any sign)."""
    h = vpeak / 2
    d = 360.0 * freq * shift
    return [f"VPCS pcs 0 SIN({h} {h} {freq:.9g} 0 0 {-90 - d:.9g})",
            f"VPCBS pcbs 0 SIN({h} {h} {freq:.9g} 0 0 {90 - d:.9g})"]


def dut_call(pt: Point, cells: bench.Cells, conn: dict) -> str:
    """The X call of the DUT: the description's form on the point's clock, found in the
    netlists with exactly the description's ports."""
    c = pt.desc()
    form = charcell.form_for(c, pt.phase)
    exact, pins = cells.find(form, list(c.ports))
    return netlist.call("XDUT", exact, pins, conn)


def write(pt: Point, cells: bench.Cells, folder: pathlib.Path) -> list[str]:
    c = corners.get(pt.corner, pt.temp_c)
    cd = pt.desc()
    drv = pt.drives()
    T = 1.0 / pt.freq
    p, q = pt.phase, 1 - pt.phase
    n = pt.periods()
    L = [*bench.header(c, f"PAL characterization p{p} {pt.freq/1e6:g} MHz fanout {pt.fanout} "
                          f"+{pt.cload*1e15:g} fF shift {pt.shift*1e12:g} ps {c.name} {c.temp_c:g} C"
                          + ("" if pt.cell == charcell.STAGE_CELL else
                             f" {pt.cell} {charcell.config_label(cd, drv)}"),
                       options=pt.options),
         *cells.includes(folder), *bench.clock_sources(pt.freq, c.vpeak),
         *shifted_clocks(pt.freq, c.vpeak, pt.shift)]
    # every input pair: its own source -> PRE -> DRV chain of library stages; the moved
    # pairs' chains run on the shifted clocks
    single = len(cd.inputs) == 1
    for i, ((a, ab), d) in enumerate(zip(cd.inputs, drv)):
        sfx = "" if single else f"_{a.lower()}"
        pc, pcb = ("pcs", "pcbs") if pt.is_moved(i) else ("pc", "pcb")
        src = pcb if q == 1 else pc
        if d == "P" or len(d) > 1:
            L += [bench.bit_pwl(f"BIT{sfx}", f"bit{sfx}", pt.pattern if d == "P" else d, T, n,
                                offset=pt.offset() + (pt.shift if pt.is_moved(i) else 0.0)),
                  f"BIN{a} in_{a.lower()} 0 V = v({src}) * v(bit{sfx})",
                  f"BIN{ab} in_{ab.lower()} 0 V = v({src}) * (1 - v(bit{sfx}))"]
        else:
            L += [f"BIN{a} in_{a.lower()} 0 V = v({src}) * {int(d)}",
                  f"BIN{ab} in_{ab.lower()} 0 V = v({src}) * {1 - int(d)}"]
        L += [cells.call(f"XPRE{sfx}", p, dict(A=f"in_{a.lower()}", AB=f"in_{ab.lower()}", F=f"pre{sfx}_f",
                                               FB=f"pre{sfx}_fb", PC=pc, PCB=pcb, VDD="vdd", VSS="vss")),
              cells.call(f"XDRV{sfx}", q, dict(A=f"pre{sfx}_f", AB=f"pre{sfx}_fb", F=f"d{sfx}_f", FB=f"d{sfx}_fb",
                                               PC=pc, PCB=pcb, VDD="vdd", VSS="vss")),
              f"VM{a} d{sfx}_f dut_{a.lower()} 0", f"VM{ab} d{sfx}_fb dut_{ab.lower()} 0"]
    (of, ofb), = cd.outputs
    of, ofb = of.lower(), ofb.lower()
    conn = {x: f"dut_{x.lower()}" for x in cd.input_pins}
    conn.update({of.upper(): of, ofb.upper(): ofb, "PC": "dut_pc", "PCB": "dut_pcb", "VDD": "dut_vdd",
                 "VSS": "vss"})
    L += ["VMPC pc dut_pc 0", "VMPCB pcb dut_pcb 0", "VMVDD vdd dut_vdd 0", dut_call(pt, cells, conn)]
    # the DUT is not the library stage: meter the first fanout stage's inputs (the load a
    # fanout stage presents: index_2 of the tables)
    lin = {} if pt.cell == charcell.STAGE_CELL else {"f": "fo0_a", "fb": "fo0_ab"}
    if lin:
        L += [f"VMLF {of} {lin['f']} 0", f"VMLFB {ofb} {lin['fb']} 0"]
    for k in range(pt.fanout):
        ia, iab = (lin["f"], lin["fb"]) if k == 0 and lin else (of, ofb)
        L.append(cells.call(f"XFO{k}", q, dict(A=ia, AB=iab, F=f"o{k}_f", FB=f"o{k}_fb",
                                               PC="pc", PCB="pcb", VDD="vdd", VSS="vss")))
        if k == 0:      # the fanout stage whose margin is judged reads into one more stage
            L.append(cells.call(f"XT{k}", p, dict(A=f"o{k}_f", AB=f"o{k}_fb", F=f"t{k}_f",
                                                  FB=f"t{k}_fb", PC="pc", PCB="pcb", VDD="vdd",
                                                  VSS="vss")))
            L += [f"CT{k}F t{k}_f 0 {C_TERM:.6e}", f"CT{k}FB t{k}_fb 0 {C_TERM:.6e}"]
        else:           # the others are loads: their own outputs carry C_TERM
            L += [f"CT{k}F o{k}_f 0 {C_TERM:.6e}", f"CT{k}FB o{k}_fb 0 {C_TERM:.6e}"]
    if pt.cload > 0:
        L += [f"CLF {of} 0 {pt.cload:.6e}", f"CLFB {ofb} 0 {pt.cload:.6e}"]
    vecs = ["v(pc)", "v(pcb)", *[f"v(dut_{x.lower()})" for x in cd.input_pins], f"v({of})", f"v({ofb})",
            *[f"i(vm{x.lower()})" for x in cd.input_pins], "i(vmpc)", "i(vmpcb)", "i(vmvdd)"]
    vecs += [f"v(o0_{s})" for s in ("f", "fb")]
    if lin:
        vecs += ["i(vmlf)", "i(vmlfb)"]
    step = T / pt.steps_per_period
    L.append(ngspice.control(vecs, f"tran {step:.6e} {n * T:.6e} 0 {step:.6e}"))
    L.append(".end")
    (folder / "bench.cir").write_text("\n".join(L) + "\n")
    return vecs


def _first(x, t0, t1):
    x = x[(x >= t0) & (x <= t1)]
    return float(x[0]) if len(x) else math.nan


def _last(x, t0, t1):
    x = x[(x >= t0) & (x <= t1)]
    return float(x[-1]) if len(x) else math.nan


def measure(w: dict, pt: Point, vpeak: float) -> dict:
    t = w["time"]
    T = 1.0 / pt.freq
    cd = pt.desc()
    (of, ofb), = cd.outputs
    own, other = ("pc", "pcb") if pt.phase == 0 else ("pcb", "pc")
    vclk = w[f"v({own})"]
    h, hi, fa = 0.5 * vpeak, SLEW_HI * vpeak, FALL_AT * vpeak
    arcs = {pin: {k: [] for k in ("rise_d", "rise_t", "fall_d", "fall_t")} for pin in (of, ofb)}
    # per winning output rail: the DUT's and the FO1 stages' margins; input edge times
    margin = {of: [], ofb: []}
    margin_fo = {of: [], ofb: []}
    edges = {x: {"rise": [], "fall": [], "clock": []} for x in cd.input_pins}
    errors = []
    bits_ok = True
    q_in = {x: [] for x in cd.input_pins}
    q_clk_r, q_clk_f, q_oth, q_load = [], [], [], []
    k0 = pt.first_cycle()
    cr = waves.crossings(t, vclk, h, True)
    cf = waves.crossings(t, vclk, h, False)
    for k in range(k0, k0 + pt.cycles):
        tpk = k * T + pt.offset() + POSITION * T / 2
        tmin, tend = tpk - T / 2, tpk + T / 2
        if tend + T / 4 > t[-1] + 1e-15:
            raise RuntimeError(f"{pt.tag()}: simulation too short for cycle {k}")
        bits = pt.bits(k)
        win, lose = (of, ofb) if charcell.output_of(cd, bits) == 1 else (ofb, of)
        vw, vl = w[f"v({win.lower()})"], w[f"v({lose.lower()})"]
        if not np.interp(tpk, t, vw) > np.interp(tpk, t, vl):
            bits_ok = False
            errors.append(f"cycle {k}: {lose} won, expected {win}")
        margin[win].append(sampler.interval_min(t, vw - vl, tpk - T / 4, tpk))
        # the first fanout stage carries this bit half a period later, at its own peak
        sw, sl = ("f", "fb") if win == of else ("fb", "f")
        fw, fl = w[f"v(o0_{sw})"], w[f"v(o0_{sl})"]
        margin_fo[win].append(sampler.interval_min(t, fw - fl, tpk + T / 4, tpk + T / 2))
        tc_r, tc_f = _first(cr, tmin, tpk), _first(cf, tpk, tend)
        dmin = tmin - T / 2                      # the driver's clock minimum
        for i, (a, ab) in enumerate(cd.inputs):
            pin_in = a if bits[a] == 1 else ab
            vin = w[f"v(dut_{pin_in.lower()})"]
            # the input pulse peaks with its driver's clock, at tmin (+ shift when its driver
            # moves): its rise (50 %) is the last rising crossing in the half period before,
            # its fall (70 %) the first falling one in the half period after (a falling PAL
            # signal's plateau near 50 % may cross again later)
            tin = tmin + (pt.shift if pt.is_moved(i) else 0.0)
            edges[pin_in]["rise"].append(_last(waves.crossings(t, vin, h, True), tin - T / 2, tin))
            edges[pin_in]["fall"].append(_first(waves.crossings(t, vin, fa, False), tin, tin + T / 2))
            edges[pin_in]["clock"].append(tc_r)
            q_in[pin_in].append(waves.integral(t, w[f"i(vm{pin_in.lower()})"], dmin, dmin + T / 2))
        to_r = _first(waves.crossings(t, vw, h, True), tmin, tend)
        to_f = _first(waves.crossings(t, vw, fa, False), tpk, tend + T / 4)
        t90 = _first(waves.crossings(t, vw, hi, True), to_r, tend)
        f90 = _last(waves.crossings(t, vw, hi, False), tpk, to_f)
        a_ = arcs[win]
        a_["rise_d"].append(to_r - tc_r)
        a_["rise_t"].append(2 * (t90 - to_r))
        a_["fall_d"].append(to_f - tc_f)
        a_["fall_t"].append(FALL_SLEW * (to_f - f90))
        if "i(vmlf)" in w:      # into the first fanout stage's winning input, while the DUT's clock rises
            q_load.append(waves.integral(t, w["i(vmlf)" if win == of else "i(vmlfb)"], tmin, tpk))
        q_clk_r.append(waves.integral(t, w[f"i(vm{own})"], tmin, tpk))
        q_clk_f.append(-waves.integral(t, w[f"i(vm{own})"], tpk, tend))
        q_oth.append(abs(waves.integral(t, w[f"i(vm{other})"], tmin, tpk)))
    out = {"bits_ok": bits_ok, "errors": errors, "arcs": {}}
    for pin, r in arcs.items():
        out["arcs"][pin] = {}
        for key, vals in r.items():
            if not vals or any(math.isnan(v) for v in vals):
                errors.append(f"{pin} {key}: no measurement ({vals})")
                out["arcs"][pin][key] = math.nan
            else:
                out["arcs"][pin][key] = max(vals)
    # margins per winning output rail: DUT and its fanout stages
    out["margin_v"] = {r: min(v) for r, v in margin.items() if v}
    out["margin_fo_v"] = {r: min(v) for r, v in margin_fo.items() if v}
    out["margin_min_v"] = {r: min(out["margin_v"][r], out["margin_fo_v"][r]) for r in out["margin_v"]}
    # input edges relative to the DUT clock's 50 % rise of the same evaluation: the input's
    # 50 % rise before it (setup side: the smallest lead) and its 70 % fall (hold side); per
    # input pin that carried a pulse
    out["edges_ns"] = {}
    for pin, e in edges.items():
        if e["rise"]:
            rise = [c - x for c, x in zip(e["clock"], e["rise"])]
            fall = [x - c for c, x in zip(e["clock"], e["fall"])]
            out["edges_ns"][pin] = {"rise_before_clock": min(rise) * 1e9, "fall_after_clock": min(fall) * 1e9}
    # energy: whole pattern repeat(s) from the first sampled cycle's clock minimum
    t0 = k0 * T + pt.offset() + POSITION * T / 2 - T / 2
    t1 = t0 + pt.cycles * T
    pw = {s: waves.integral(t, w[f"v({s})"] * w[f"i(vm{s})"], t0, t1) / pt.cycles for s in ("pc", "pcb")}
    pw["vdd"] = waves.integral(t, vpeak * w["i(vmvdd)"], t0, t1) / pt.cycles
    if pt.segment:      # a segmented pattern: each figure the largest over the segments
        g = pt.segment
        if pt.cycles % g:
            raise ValueError(f"{pt.tag()}: pattern of {pt.cycles} cycles is no whole number of {g}-cycle segments")
        seg = [(t0 + i * g * T, t0 + (i + 1) * g * T) for i in range(pt.cycles // g)]
        pw = {s: max(waves.integral(t, w[f"v({s})"] * w[f"i(vm{s})"], a, b) / g for a, b in seg) for s in ("pc", "pcb")}
        pw["vdd"] = max(waves.integral(t, vpeak * w["i(vmvdd)"], a, b) / g for a, b in seg)
        out["energy_segments_fj"] = [waves.integral(t, w[f"v({own})"] * w[f"i(vm{own})"], a, b) / g * 1e15
                                     for a, b in seg]
    out["energy_own_fj"] = pw[own] * 1e15
    out["energy_other_fj"] = pw[other] * 1e15
    out["energy_vdd_fj"] = pw["vdd"] * 1e15
    out["cap_ff"] = {x: max(q) / vpeak * 1e15 for x, q in q_in.items() if q}
    out["cap_ff"].update({"own_rise": max(q_clk_r) / vpeak * 1e15, "own_fall": max(q_clk_f) / vpeak * 1e15,
                          "other": max(q_oth) / vpeak * 1e15})
    if q_load:
        out["cap_ff"]["load_in"] = max(q_load) / vpeak * 1e15
    return out


def run_key(cells: bench.Cells) -> str:
    return hashlib.sha1("\n".join(str(pathlib.Path(f).resolve()) for f in cells.files).encode()).hexdigest()[:8]


def simulate(pt: Point, cells: bench.Cells, folder_parts=("char",)) -> dict:
    """Write, run and measure one point; returns the measurement dict."""
    folder = ngspice.run_folder(*folder_parts, run_key(cells), pt.tag())
    write(pt, cells, folder)
    try:
        secs = ngspice.run(folder)
    except ngspice.TimestepError:
        if pt.options == bench.OPTIONS:
            raise
        # the bench's looser truncation tolerance lost its way: the same point once more with
        # the grid's tight options (charcheck shows the two agree where both converge)
        return {**simulate(replace(pt, options=bench.OPTIONS), cells, folder_parts), "retried_tight": True}
    w = ngspice.read_wrdata(folder / "waves.txt")
    m = measure(w, pt, corners.get(pt.corner, pt.temp_c).vpeak)
    m["seconds"] = round(secs, 2)
    m["run_folder"] = str(folder)
    return m


def write_parked(pt: Point, cells: bench.Cells, folder: pathlib.Path, own_high: bool) -> None:
    """The same bench with the power clocks stopped: the DUT's own clock at the peak and the
    other at 0 (own_high), or the reverse; a DC operating point. .nodeset puts the latched
    stages where operation leaves them (the DUT's F and its driver's F high, the rest low)."""
    c = corners.get(pt.corner, pt.temp_c)
    write(pt, cells, folder)
    lines = (folder / "bench.cir").read_text().splitlines()
    own, other = ("VPC", "VPCB") if pt.phase == 0 else ("VPCB", "VPC")
    v_own, v_oth = (c.vpeak, 0.0) if own_high else (0.0, c.vpeak)
    dc = {own: v_own, other: v_oth, own + "S": v_own, other + "S": v_oth}
    out = []
    for ln in lines:
        tok = ln.split()
        if tok and tok[0] in dc:
            out.append(f"{tok[0]} {tok[1]} 0 {dc[tok[0]]}")
        elif tok and tok[0].upper().startswith("VBIT"):    # every pattern bit at 1
            out.append(f"{tok[0]} {tok[1]} 0 1")
        elif ln == ".control":
            break
        else:
            out.append(ln)
    hi = c.vpeak
    cd = pt.desc()
    bits = {t: (1 if d == "P" or len(d) > 1 else int(d)) for (t, _), d in zip(cd.inputs, pt.drives())}
    (of, ofb), = cd.outputs
    out_bit = charcell.output_of(cd, bits)
    ns = {of.lower(): hi if own_high and out_bit == 1 else 0.0, ofb.lower(): hi if own_high and out_bit == 0 else 0.0}
    for a, _ in cd.inputs:
        sfx = "" if len(cd.inputs) == 1 else f"_{a.lower()}"
        ns[f"d{sfx}_f"] = 0.0 if own_high or bits[a] == 0 else hi
        ns[f"d{sfx}_fb"] = 0.0 if own_high or bits[a] == 1 else hi
    out.append(".nodeset " + " ".join(f"v({k})={v}" for k, v in ns.items()))
    out += [".control", "set num_threads=1", "op",
            f"print i(vmpc) i(vmpcb) i(vmvdd) v({of.lower()}) v({ofb.lower()}) > op.txt", "quit", ".endc", ".end"]
    (folder / "bench.cir").write_text("\n".join(out) + "\n")


def leakage(pt: Point, cells: bench.Cells, folder_parts=("char",)) -> dict:
    """Static power (nW) into the DUT through PC, PCB and VDD with the clocks stopped, for
    own clock high and low."""
    c = corners.get(pt.corner, pt.temp_c)
    out = {}
    for own_high in (True, False):
        folder = ngspice.run_folder(*folder_parts, run_key(cells),
                                    pt.tag() + ("_park_high" if own_high else "_park_low"))
        write_parked(pt, cells, folder, own_high)
        ngspice.run(folder)
        vals = {}
        for ln in (folder / "op.txt").read_text().splitlines():
            p = ln.split("=")
            if len(p) == 2:
                vals[p[0].strip().lower()] = float(p[1])
        need = ("i(vmpc)", "i(vmpcb)", "i(vmvdd)")
        if any(k not in vals for k in need):
            raise RuntimeError(f"{folder}/op.txt: no {', '.join(k for k in need if k not in vals)}")
        own_v, oth_v = (c.vpeak, 0.0) if own_high else (0.0, c.vpeak)
        v = {"pc": own_v if pt.phase == 0 else oth_v, "pcb": oth_v if pt.phase == 0 else own_v}
        p = v["pc"] * vals["i(vmpc)"] + v["pcb"] * vals["i(vmpcb)"] + c.vpeak * vals["i(vmvdd)"]
        out["own_high" if own_high else "own_low"] = {
            "nw": p * 1e9, "vdd_nw": c.vpeak * vals["i(vmvdd)"] * 1e9,
            "v_f": vals.get("v(f)"), "v_fb": vals.get("v(fb)"), "run_folder": str(folder)}
    return out
