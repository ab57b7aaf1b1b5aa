"""Liberty text for one corner from its characterization jobs (charjob JSON, one a cell).

What each group holds (the header of every file says the same):
  cell_rise/fall, rise/fall_transition  rising_edge / falling_edge arcs from the own clock,
        index_1 the own clock's 10-90 % transition (the sine: 0.29517 / f), index_2 the total
        output load = fanout x the A pin capacitance + grounded C
  setup_rising  (A, AB: rise_constraint) the input's 50 % rise must lead the own clock's
        50 % rise by this much; hold_falling (rise_constraint) the next input pulse's 50 %
        rise must not come earlier than this after the own clock's 50 % fall. Both from the
        arrival window (charsearch.window): the edges at the latest and earliest input that
        still passes the margin bound. index_1: the own clock's transition
  internal_power  on the own clock pin: net energy per cycle drawn from the own clock with
        one fanout stage as load (rise_power; fall_power 0: OpenSTA adds the two once a
        period); on F and FB (related_pin the own clock): half the extra energy a cycle
        costs with the larger load, per output transition (a winning output rises and
        falls once a cycle)
  leakage_power  static power with the clocks stopped, own clock high / low (when)
  pin capacitances  A/AB: input charge / peak, largest over the table; own clock: charge
        while it rises (rise) / falls (fall), largest over the table, with the ranges
  max_capacitance  fanout 1 + the largest grounded C that passes at the fastest table
        frequency; min_period: the highest passing frequency at that load"""
from . import charbench, charcell, charsearch

TIME_DIGITS = 5


def _f(v, nd=TIME_DIGITS) -> str:
    return f"{v:.{nd}f}"


def _row(vals, nd=TIME_DIGITS) -> str:
    return '"' + ", ".join(_f(v, nd) for v in vals) + '"'


def _table(L, ind, kind, tmpl, idx1, idx2, vals, nd=TIME_DIGITS):
    L.append(f"{ind}{kind} ({tmpl}) {{")
    L.append(f"{ind}  index_1 ({_row(idx1)});")
    if idx2 is not None:
        L.append(f"{ind}  index_2 ({_row(idx2)});")
        L.append(f"{ind}  values ( \\")
        for i, r in enumerate(vals):
            L.append(f"{ind}    {_row(r, nd)}" + (", \\" if i < len(vals) - 1 else " \\"))
        L.append(f"{ind}  );")
    else:
        L.append(f"{ind}  values ({_row(vals, nd)});")
    L.append(f"{ind}}}")


def pins_of(job: dict) -> dict:
    """Input pairs, output pair and function of a job's cell: the description the job carries,
    else the registry's (acorn/library.py)."""
    d = job.get("description")
    if d is None:
        c, _ = charcell.of_form(job["cell"])
        d = {"inputs": c.inputs, "outputs": c.outputs, "function": c.function}
    return {"inputs": [list(p) for p in d["inputs"]], "outputs": [list(p) for p in d["outputs"]],
            "function": d["function"]}


def liberty_function(expr: str) -> str:
    """A description's function (& | ~ ^) in Liberty's syntax (& | ! ^)."""
    return expr.replace("~", "!")


def windows_of(job: dict) -> dict:
    """{true input pin: (pins, {mhz: window})}: every pair's windows (a single-pair job: its
    `window` for its one pair)."""
    if "windows" in job:
        return {x: (w["pins"], w["by_mhz"]) for x, w in job["windows"].items()}
    (x, xb), = pins_of(job)["inputs"]
    return {x: ([x, xb], job["window"])}


def cell_data(job: dict) -> dict:
    """The numbers of one cell's Liberty group, from its job."""
    pts = job["points"]
    io = pins_of(job)
    ins = [p for pair in io["inputs"] for p in pair]
    freqs = sorted({p["mhz"] for p in pts}, reverse=True)             # ascending transition
    # a fanout stage's input (a library stage, pal_buf): metered where the DUT is another
    # cell ("load_in"), else the DUT's own input (the DUT is that stage)
    if all("load_in" in p["cap_ff"] for p in pts):
        c_in = max(p["cap_ff"]["load_in"] for p in pts)
    else:
        c_in = max(max(p["cap_ff"][x] for x in ins[:2]) for p in pts)
    loads = sorted({(p["fanout"], p["cload_ff"]) for p in pts}, key=lambda x: x[0] * c_in + x[1])
    by = {(p["mhz"], p["fanout"], p["cload_ff"]): p for p in pts}
    grid = [[by[(f, n, c)] for n, c in loads] for f in freqs]
    idx1 = [charbench.sine_transition(f * 1e6) * 1e9 for f in freqs]
    idx2 = [n * c_in + c for n, c in loads]
    d = {"idx1": idx1, "idx2": idx2, "freqs": freqs, "c_in": c_in, "arcs": {}, "energy": {},
         "inputs": ins, "outputs": io["outputs"][0], "function": io["function"]}
    for pin in io["outputs"][0]:
        for key in ("rise_d", "rise_t", "fall_d", "fall_t"):
            d["arcs"][(pin, key)] = [[q["arcs"][pin][key] * 1e9 for q in r] for r in grid]
    base = [r[0]["energy_own_fj"] for r in grid]                          # fanout 1, no C
    d["energy"]["clock"] = base
    d["energy"]["output"] = [[(q["energy_own_fj"] - b) / 2 for q in r] for r, b in zip(grid, base)]
    caps = {k: [p["cap_ff"][k] for p in pts if k in p["cap_ff"]] for k in ins + ["own_rise", "own_fall", "other"]}
    missing = [k for k, v in caps.items() if not v]
    if missing:
        raise SystemExit(f"{job['cell']}: no table point measured the pin(s) {', '.join(missing)}")
    d["caps"] = caps
    d["w_idx1"], d["setup"], d["hold"] = {}, {}, {}
    for _, (pins, win) in windows_of(job).items():
        # a row is "MHz" (both sides) or "MHz:late" / "MHz:early" (one side, an added row)
        mhz = lambda k: float(k.split(":")[0])  # noqa: E731
        for side, key in (("setup", "late"), ("hold", "early")):
            wf = sorted((k for k in win if f"{key}_lead_ns" in win[k]), key=mhz, reverse=True)
            for p in pins:
                d["w_idx1"][(p, side)] = [charbench.sine_transition(mhz(f) * 1e6) * 1e9 for f in wf]
                d[side][p] = [win[f]["late_lead_ns"][p] if side == "setup" else
                              win[f]["period_ns"] / 2 - win[f]["early_lead_ns"][p] for f in wf]
    missing = [p for p in ins if p not in d["setup"]]
    if missing:
        raise SystemExit(f"{job['cell']}: no arrival window for the pin(s) {', '.join(missing)}")
    d["max_cap"] = c_in + job["max_load"]["cload_ff"]
    d["min_period"] = 1e3 / job["max_freq"]["freq_mhz"]
    d["max_tr_out"] = max(max(max(r) for r in d["arcs"][(p, k)]) for p in io["outputs"][0]
                          for k in ("rise_t", "fall_t"))
    d["leak_pw"] = {k: v["nw"] * 1e3 for k, v in job["leakage"].items()}
    return d


def text(corner, jobs: dict, areas: dict, netlist_names) -> str:
    """corner: corners.LibCorner; jobs: {cell: job dict}; areas: {cell: um2}."""
    c = corner.corner()
    data = {cell: cell_data(j) for cell, j in jobs.items()}
    max_tr = max(max(max(d["idx1"]), d["max_tr_out"]) for d in data.values())
    any_job = next(iter(jobs.values()))
    multi = [cell for cell, d in data.items() if len(d["inputs"]) > 2]
    L = []
    a = L.append
    a(f"/* acorn-chain PAL cells, corner {corner.name}: written by signoff/sim/liberty.py from our own")
    a(f"   ngspice runs ({c.section}, {c.temp_c:g} C, 1.2 V sine power clocks, the extracted cells).")
    a("   Do not edit: regenerate (make liberty).")
    a(f"   netlists: {', '.join(netlist_names)}")
    a("   bench (signoff/sim/charbench.py): source -> PRE -> DRV -> the cell -> fanout stages (the")
    a("   first drives one more stage); every stage a real library stage. Loads (index_2, fF):")
    a("   fanout 1, 2, 4 x the A pin capacitance, and fanout 1 + grounded C up to max_capacitance.")
    a(f"   {any_job['steps_per_period']} steps a period, {any_job['warm_periods']} periods dropped, pattern "
      f"{any_job['pattern']}; searches at {charsearch.SEARCH_STEPS} steps on {charsearch.SEARCH_PATTERN}.")
    a(f"   Rows: delays and power at {', '.join(f'{f:g}' for f in sorted(any_job['table_mhz']))} MHz, setup/hold at "
      f"{', '.join(f'{float(f):g}' for f in sorted(any_job['window'], key=float))} MHz;")
    a("   below the slowest row a timer extrapolates (a slow clock's rise delay is ill-defined).")
    a("   Clocks: a PAL power clock is a 1.2 V sine; in STA it is a square clock of the same period")
    a("   whose edges are the sine's 50 % crossings (PCB half a period after PC), with the sine's")
    a("   10-90 % time as its transition (set_clock_transition 0.29517 / f): the tables need it.")
    a("   Thresholds: rising edges at 50 %; a falling PAL output is timed at 70 % of the peak")
    a("   (output_threshold_pct_fall): below about half the peak it hangs on a plateau until the")
    a("   clamp empties it, so its 50 % crossing is ill-defined. Falling-clock delays are from the")
    a("   clock's 50 % crossing, so cell_fall is negative: the output passes 70 % before its clock")
    a("   passes 50 % (about -0.066 periods).")
    a("   Transitions: 10-90 % equivalents of a waveform that follows the sine: rise 2 x (50->90 %),")
    a(f"   fall {charbench.FALL_SLEW:.4f} x (90->70 %) (exact for the clock itself).")
    a("   Setup (setup_rising) and hold (hold_falling) come from the arrival window: the input")
    a("   shifted later / earlier until the cell or its fanout drops below the margin bound")
    a(f"   ({any_job['margin_bound_mv']:g} mV winner - loser from half rise to peak): STA slack = that shift.")
    a("   Power: internal_power on the own clock pin is the net energy a cycle from the own clock")
    a("   at fanout 1 (fJ); F/FB carry the extra energy of a larger load per output transition;")
    a("   leakage_power is the static power with the clocks stopped. The internal power already")
    a("   holds the leakage of a running cell. OpenSTA's switching power (C V^2 / 2 per output")
    a("   transition) is not spent by a PAL output: its clock takes the charge back.")
    a("   Pin capacitances: input charge / peak, the largest over the table (slow and hot, mostly")
    a("   leakage); the own clock's fall capacitance is the charge it gets back (0 where none).")
    a("   Supplies: PC and PCB are the real supplies (clock pins here); VDD ties only the clamp")
    a("   PMOS wells (junction leakage), VSS the NMOS bulks and clamps.")
    if multi:
        a("   Cells with several input pairs (" + ", ".join(multi) + "): every pair is driven by its own")
        a("   source -> PRE -> DRV chain of library stages. Tables: one run a point whose pattern takes")
        a("   each pair in turn (4 cycles ...1100... on it, the others holding its first sensitizing")
        a("   configuration, chosen from the cell's function); delays, transitions, pin capacitances")
        a("   the worst over all cycles, energies the largest over the segments. The loads (index_2)")
        a("   are fanout x the fanout stage's input capacitance (a library stage), + grounded C.")
        a("   setup_rising / hold_falling on every input pin, each from the arrival window of its own")
        a("   pair (only that pair's drivers moved, the others held as above), with rows also halfway")
        a("   (in transition) between the setup/hold rows above: such a cell's windows bend between")
        a("   them. max_capacitance and min_period hold for every pair's arc (one search run takes")
        a("   each in turn); leakage_power the largest over the pairs' configurations. The ff's")
        a("   next_state is the cell's function. */")
    else:
        L[-1] += " */"
    a(f"library (acorn_pal_{corner.name}) {{")
    a('  comment : "acorn-chain PAL cells (pass-transistor adiabatic logic), power-clocked by PC/PCB";')
    a("  delay_model : table_lookup;")
    a('  time_unit : "1ns";')
    a('  voltage_unit : "1V";')
    a('  current_unit : "1uA";')
    a('  pulling_resistance_unit : "1kohm";')
    a('  leakage_power_unit : "1pW";')
    a("  capacitive_load_unit (1, ff);")
    a(f"  nom_process : {c.process:g};")
    a(f"  nom_temperature : {c.temp_c:g};")
    a(f"  nom_voltage : {c.vpeak:g};")
    for k, v in (("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
                 ("output_threshold_pct_rise", 50),
                 ("output_threshold_pct_fall", round(charbench.FALL_AT * 100)),
                 ("slew_lower_threshold_pct_rise", 10), ("slew_lower_threshold_pct_fall", 10),
                 ("slew_upper_threshold_pct_rise", 90), ("slew_upper_threshold_pct_fall", 90)):
        a(f"  {k} : {v};")
    a("  slew_derate_from_library : 1;")
    a("  default_fanout_load : 1;")
    a(f"  default_max_transition : {_f(max_tr)};")
    a(f"  voltage_map (VDD, {c.vpeak:g});")
    a("  voltage_map (VSS, 0);")
    oc = corner.name
    a(f"  operating_conditions ({oc}) {{")
    a(f"    process : {c.process:g};")
    a(f"    temperature : {c.temp_c:g};")
    a(f"    voltage : {c.vpeak:g};")
    a("  }")
    a(f"  default_operating_conditions : {oc};")
    a("  lu_table_template (pal_delay) {")
    a("    variable_1 : input_net_transition;")
    a("    variable_2 : total_output_net_capacitance;")
    d0 = next(iter(data.values()))
    a(f"    index_1 ({_row(d0['idx1'])});")
    a(f"    index_2 ({_row(d0['idx2'])});")
    a("  }")
    a("  lu_table_template (pal_window) {")
    a("    variable_1 : related_pin_transition;")
    a(f"    index_1 ({_row(d0['w_idx1'][(d0['inputs'][0], 'setup')])});")
    a("  }")
    a("  power_lut_template (pal_energy_clock) {")
    a("    variable_1 : input_transition_time;")
    a(f"    index_1 ({_row(d0['idx1'])});")
    a("  }")
    a("  power_lut_template (pal_energy_load) {")
    a("    variable_1 : input_transition_time;")
    a("    variable_2 : total_output_net_capacitance;")
    a(f"    index_1 ({_row(d0['idx1'])});")
    a(f"    index_2 ({_row(d0['idx2'])});")
    a("  }")
    for cell, d in data.items():
        ph = jobs[cell]["phase"]
        own, other = ("PC", "PCB") if ph == 0 else ("PCB", "PC")
        cp = d["caps"]
        a(f"  cell ({cell}) {{")
        a(f"    area : {areas[cell]:.4f};")
        a("    pg_pin (VDD) {")
        a("      voltage_name : VDD;")
        a("      pg_type : primary_power;")
        a("    }")
        a("    pg_pin (VSS) {")
        a("      voltage_name : VSS;")
        a("      pg_type : primary_ground;")
        a("    }")
        for state, when in (("own_high", own), ("own_low", "!" + own)):
            a("    leakage_power () {")
            a(f'      when : "{when}";')
            a(f"      value : {d['leak_pw'][state]:.6f};")
            a("    }")
        a("    ff (IQ, IQN) {")
        a(f'      clocked_on : "{own}";')
        a(f'      next_state : "{liberty_function(d["function"])}";')
        a("    }")
        for pin in d["inputs"]:
            a(f"    pin ({pin}) {{")
            a("      direction : input;")
            a(f"      capacitance : {max(cp[pin]):.4f};")
            a(f"      max_transition : {_f(d['max_tr_out'])};")
            a("      related_power_pin : VDD;")
            a("      related_ground_pin : VSS;")
            for ttype, side in (("setup_rising", "setup"), ("hold_falling", "hold")):
                a("      timing () {")
                a(f'        related_pin : "{own}";')
                a(f"        timing_type : {ttype};")
                _table(L, "        ", "rise_constraint", "pal_window", d["w_idx1"][(pin, side)], None,
                       d[side][pin])
                a("      }")
            a("    }")
        a(f"    pin ({own}) {{")
        a("      direction : input;")
        a("      clock : true;")
        cr, cf = cp["own_rise"], cp["own_fall"]
        a(f"      capacitance : {max(max(cr), max(cf)):.4f};")
        a(f"      rise_capacitance : {max(cr):.4f};")
        a(f"      fall_capacitance : {max(cf):.4f};")
        # at slow, hot points the clock gets less charge back on its fall than leaks: a
        # fall capacitance below 0 is written as 0 (the header says so)
        a(f"      rise_capacitance_range ({max(0.0, min(cr)):.4f}, {max(cr):.4f});")
        a(f"      fall_capacitance_range ({max(0.0, min(cf)):.4f}, {max(cf):.4f});")
        a(f"      min_period : {d['min_period']:.4f};")
        a(f"      max_transition : {_f(max(d['idx1']))};")
        a("      related_power_pin : VDD;")
        a("      related_ground_pin : VSS;")
        a("      internal_power () {")
        _table(L, "        ", "rise_power", "pal_energy_clock", d["idx1"], None, d["energy"]["clock"])
        _table(L, "        ", "fall_power", "pal_energy_clock", d["idx1"], None, [0.0] * len(d["idx1"]))
        a("      }")
        a("    }")
        a(f"    pin ({other}) {{")
        a("      direction : input;")
        a("      clock : true;")
        a(f"      capacitance : {max(cp['other']):.4f};")
        a("      related_power_pin : VDD;")
        a("      related_ground_pin : VSS;")
        a("    }")
        for pin in d["outputs"]:
            a(f"    pin ({pin}) {{")
            a("      direction : output;")
            a(f'      function : "{"IQ" if pin == d["outputs"][0] else "IQN"}";')
            a(f"      max_capacitance : {d['max_cap']:.4f};")
            a("      related_power_pin : VDD;")
            a("      related_ground_pin : VSS;")
            for ttype, dk, tk, dn, tn in (("rising_edge", "rise_d", "rise_t", "cell_rise", "rise_transition"),
                                          ("falling_edge", "fall_d", "fall_t", "cell_fall", "fall_transition")):
                a("      timing () {")
                a(f'        related_pin : "{own}";')
                a(f"        timing_type : {ttype};")
                _table(L, "        ", dn, "pal_delay", d["idx1"], d["idx2"], d["arcs"][(pin, dk)])
                _table(L, "        ", tn, "pal_delay", d["idx1"], d["idx2"], d["arcs"][(pin, tk)])
                a("      }")
            a("      internal_power () {")
            a(f'        related_pin : "{own}";')
            for kind in ("rise_power", "fall_power"):
                _table(L, "        ", kind, "pal_energy_load", d["idx1"], d["idx2"], d["energy"]["output"])
            a("      }")
            a("    }")
        a("  }")
    a("}")
    return "\n".join(L) + "\n"
