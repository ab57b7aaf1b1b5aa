"""Single-cell characterization bench and its measurements.

  B-source (bit pattern x the driver's opposite clock) -> driver stage (other phase form)
  -> DUT (phase p) -> load: one fanout stage (other phase form) that drives one more
     stage (as in a chain), plus an extra grounded C on F and on FB.
A grounded C alone is not a PAL load: the next stage's gate couples the tri-stated loser
node down while the next clock falls, and without it the charge left from the previous
cycle wins the race (measured: tt, 1-2 fF fails at 10 MHz, every C fails from 25 MHz,
while the chain passes to 100 MHz). So the Liberty load index is C_fanout + C_extra,
C_fanout being the corner's largest A/AB pin capacitance.
0 V meters sit between the driver outputs and the DUT inputs (input charge) and on both
DUT clock pins (clock-pin charge). The DUT's own clock is PC for p0, PCB for p1.

Time bookkeeping (T = 1/f): o = T/2 for a p0 DUT, 0 for p1. Input bit k is held over the
window centred on kT + o; the driver carries it at its peak kT + o + T/2, the DUT at
kT + o + T. The DUT clock crosses 50 % rising at kT + o + 3T/4 and falling at kT + o + 5T/4.
Delay = own-clock 50 % crossing -> winning output 50 % crossing (of the 1.2 V peak).
Transition = 10 -> 90 % equivalent, taken as twice the 50 -> 90 % (rise) or 90 -> 50 %
(fall) time: the lower half of a PAL output is not a full swing (a tri-stated node keeps
0.3-0.4 V from the cycle before, so it may never cross 10 %), and for the sine-like output
the two halves are symmetric (exact for the clock itself). Per arc the worst (largest) value over the measured cycles is kept."""
import math
import pathlib
from dataclasses import dataclass

import numpy as np

from . import bench, corners, ngspice, waves

PATTERN = "11101000"   # every history: 1->1, 1->0, 0->0, 0->1, on both rails
SLEW_LO, SLEW_HI = 0.1, 0.9
FANOUT_LOAD = 0.0      # on each output of the second fanout stage


def sine_transition(freq: float, lo: float = SLEW_LO, hi: float = SLEW_HI) -> float:
    """lo -> hi fraction time of V/2 - V/2 cos(wt): (acos(1-2lo) - acos(1-2hi)) ... in s."""
    th_lo = math.acos(1 - 2 * lo)
    th_hi = math.acos(1 - 2 * hi)
    return (th_hi - th_lo) / (2 * math.pi * freq)


def freq_for_transition(tr: float) -> float:
    return sine_transition(1.0) / tr


@dataclass
class Point:
    cell: str          # subckt name of the DUT
    phase: int         # 0 (PC) or 1 (PCB)
    freq: float
    cload: float       # extra grounded farad on each of F and FB (besides the fanout stage)
    corner: str = "tt"
    temp_c: float | None = None
    steps_per_period: int = 400
    warm_periods: int = 2 + len(PATTERN)   # start-up: a chain needs one pattern to flush

    def tag(self) -> str:
        return (f"{self.corner}/{self.cell}/f{self.freq/1e6:g}MHz_c{self.cload*1e15:g}fF"
                f"_s{self.steps_per_period}")


def write(pt: Point, cells: bench.Cells, folder: pathlib.Path) -> None:
    c = corners.get(pt.corner, pt.temp_c)
    T = 1.0 / pt.freq
    o = T / 2 if pt.phase == 0 else 0.0
    n = pt.warm_periods + len(PATTERN) + 2.0
    drv_clk = "pcb" if pt.phase == 0 else "pc"        # driver's clock
    src_clk = "pc" if pt.phase == 0 else "pcb"        # the source looks like a stage on this
    dut_own = "PC" if pt.phase == 0 else "PCB"
    L = [*bench.header(c, f"PAL characterization {pt.cell} {pt.freq/1e6:g} MHz "
                          f"{pt.cload*1e15:g} fF {c.name}"),
         *cells.includes(folder), *bench.clock_sources(pt.freq, c.vpeak),
         bench.bit_pwl("BIT", "bit", PATTERN, T, n, offset=o),
         f"BINA in_a 0 V = v({src_clk}) * v(bit)",
         f"BINAB in_ab 0 V = v({src_clk}) * (1 - v(bit))",
         cells.call("XDRV", 1 - pt.phase, dict(A="in_a", AB="in_ab", F="d_f", FB="d_fb",
                                                PC="pc", PCB="pcb", VDD="vdd", VSS="vss")),
         "VMA d_f dut_a 0", "VMAB d_fb dut_ab 0",
         "VMPC pc dut_pc 0", "VMPCB pcb dut_pcb 0",
         cells.call("XDUT", pt.phase, dict(A="dut_a", AB="dut_ab", F="f", FB="fb",
                                            PC="dut_pc", PCB="dut_pcb", VDD="vdd", VSS="vss"))]
    L += [cells.call("XFO", 1 - pt.phase, dict(A="f", AB="fb", F="o_f", FB="o_fb", PC="pc",
                                               PCB="pcb", VDD="vdd", VSS="vss")),
          cells.call("XFO2", pt.phase, dict(A="o_f", AB="o_fb", F="o2_f", FB="o2_fb", PC="pc",
                                            PCB="pcb", VDD="vdd", VSS="vss"))]
    if FANOUT_LOAD > 0:
        L += [f"CLOF o2_f 0 {FANOUT_LOAD:.6e}", f"CLOFB o2_fb 0 {FANOUT_LOAD:.6e}"]
    if pt.cload > 0:
        L += [f"CLF f 0 {pt.cload:.6e}", f"CLFB fb 0 {pt.cload:.6e}"]
    vecs = ["v(pc)", "v(pcb)", "v(dut_a)", "v(dut_ab)", "v(f)", "v(fb)",
            "i(vma)", "i(vmab)", "i(vmpc)", "i(vmpcb)"]
    step = T / pt.steps_per_period
    L.append(ngspice.control(vecs, f"tran {step:.6e} {n * T:.6e} 0 {step:.6e}"))
    L.append(".end")
    (folder / "bench.cir").write_text("\n".join(L) + "\n")
    (folder / "dut_clock.txt").write_text(dut_own + "\n")


def _first_cross(t, v, level, rising, t0, t1):
    x = waves.crossings(t, v, level, rising)
    x = x[(x >= t0) & (x <= t1)]
    return float(x[0]) if len(x) else math.nan


def _last_cross(t, v, level, rising, t0, t1):
    x = waves.crossings(t, v, level, rising)
    x = x[(x >= t0) & (x <= t1)]
    return float(x[-1]) if len(x) else math.nan


def measure(w: dict, pt: Point, vpeak: float) -> dict:
    """Per output pin (F, FB): worst delay/transition for the rising and falling edges of the
    DUT clock over the measured cycles, plus input and clock-pin charges (as capacitances)."""
    t = w["time"]
    T = 1.0 / pt.freq
    o = T / 2 if pt.phase == 0 else 0.0
    clk = w["v(pc)"] if pt.phase == 0 else w["v(pcb)"]
    own_i = w["i(vmpc)"] if pt.phase == 0 else w["i(vmpcb)"]
    other_i = w["i(vmpcb)"] if pt.phase == 0 else w["i(vmpc)"]
    h, hi = 0.5 * vpeak, SLEW_HI * vpeak
    res = {"F": {k: [] for k in ("rise_d", "rise_t", "fall_d", "fall_t")},
           "FB": {k: [] for k in ("rise_d", "rise_t", "fall_d", "fall_t")}}
    errors = []
    bits_ok = True
    qa, qab, qclk, qoth = [], [], [], []
    # exactly one pattern repeat after the warm-up, the same cycles for p0 and p1
    for k in range(pt.warm_periods, pt.warm_periods + len(PATTERN)):
        tmin = k * T + o + T / 2          # DUT clock minimum before its peak
        tpk = tmin + T / 2
        tend = tpk + T / 2
        if tend + T / 4 > t[-1] + 1e-15:
            raise RuntimeError(f"{pt.tag()}: simulation too short for cycle {k}")
        bit = PATTERN[k % len(PATTERN)]
        win, lose = ("F", "FB") if bit == "1" else ("FB", "F")
        vw, vl = w[f"v({win.lower()})"], w[f"v({lose.lower()})"]
        if not np.interp(tpk, t, vw) > np.interp(tpk, t, vl):
            bits_ok = False
            errors.append(f"cycle {k}: {lose} won, expected {win}")
            continue
        tc_r = _first_cross(t, clk, h, True, tmin, tpk)
        tc_f = _first_cross(t, clk, h, False, tpk, tend)
        to_r = _first_cross(t, vw, h, True, tmin, tend)
        to_f = _first_cross(t, vw, h, False, tpk, tend + T / 4)
        t90 = _first_cross(t, vw, hi, True, to_r, tend)
        f90 = _last_cross(t, vw, hi, False, tpk, to_f)
        r = res[win]
        r["rise_d"].append(to_r - tc_r)
        r["rise_t"].append(2 * (t90 - to_r))
        r["fall_d"].append(to_f - tc_f)
        r["fall_t"].append(2 * (to_f - f90))
        # input charge: into the winning input while the driver clock rises
        dmin = tmin - T / 2
        qin = waves.integral(t, w["i(vma)"] if bit == "1" else w["i(vmab)"], dmin, dmin + T / 2)
        (qa if bit == "1" else qab).append(qin)
        qclk.append(waves.integral(t, own_i, tmin, tpk))
        qoth.append(abs(waves.integral(t, other_i, tmin, tpk)))
    out = {"bits_ok": bits_ok, "errors": errors, "arcs": {}}
    for pin, r in res.items():
        a = {}
        for key, vals in r.items():
            if not vals or any(math.isnan(v) for v in vals):
                errors.append(f"{pin} {key}: no measurement ({vals})")
                a[key] = math.nan
            else:
                a[key] = max(vals)
        out["arcs"][pin] = a
    out["cap_A"] = max(qa) / vpeak if qa else math.nan
    out["cap_AB"] = max(qab) / vpeak if qab else math.nan
    out["cap_own_clock"] = max(qclk) / vpeak if qclk else math.nan
    out["cap_other_clock"] = max(qoth) / vpeak if qoth else math.nan
    return out


def simulate(pt: Point, cells: bench.Cells, folder_parts=("char",)) -> dict:
    """Write, run and measure one point; returns the measurement dict (seconds included)."""
    import hashlib
    key = hashlib.sha1("\n".join(str(pathlib.Path(f).resolve()) for f in cells.files).encode()).hexdigest()[:8]
    folder = ngspice.run_folder(*folder_parts, key, pt.tag())
    write(pt, cells, folder)
    secs = ngspice.run(folder)
    w = ngspice.read_wrdata(folder / "waves.txt")
    m = measure(w, pt, corners.get(pt.corner, pt.temp_c).vpeak)
    m["seconds"] = round(secs, 2)
    m["run_folder"] = str(folder)
    return m
