"""OpenSTA's SDF -> the SDF Icarus reads, and the SDF's timing checks as a table.

write_sdf (OpenSTA 3.1) writes, per instance of a PAL cell (pal_buf shown; a cell with more
input pins has a SETUP and a HOLD line for each):
  (IOPATH PC F () (fall))     the falling_edge arc (cell_fall, negative for a PAL stage)
  (IOPATH PC F (rise))        the rising_edge arc
  (SETUP (posedge A) (posedge PC) (v))    from setup_rising (rise_constraint)
  (HOLD (posedge A) (negedge PC) (v))     from hold_falling (rise_constraint)
  (PERIOD PC (v))                         from min_period
with PCB for a _p1 cell and the same for AB/FB.

Icarus gets a copy (to_icarus):
  - values in ns under (TIMESCALE 1ns) (Icarus ignores TIMESCALE);
  - the clock edge put back on each IOPATH ((posedge PC) / (negedge PC)): write_sdf drops
    it, so both IOPATHs PC->F would annotate both specify paths alike. The k-th IOPATH of
    a pin pair is matched to the k-th arc set OpenSTA reports (arcs.txt) and its values
    checked against it;
  - a negative delay clamped to 0 (Icarus cannot schedule one): the falling_edge arcs,
    whose output is timed at 70 % of the peak and the clock at 50 %. Each clamp is listed;
  - left out: zero INTERCONNECTs, VOLTAGE/PROCESS/TEMPERATURE (empty typ values, which
    Icarus rejects), and TIMINGCHECK, which Icarus does not implement ("TIMINGCHECK not
    supported"): its SETUP/HOLD/PERIOD entries are returned as a table instead, for the
    models' own checks (signoff/verilog/tchecks.py).
"""
import os
import re

_TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
_IOPATH = re.compile(r"^(\s*)\(IOPATH (\S+) (\S+) (.*)\)\s*$")
_TRIPLE = re.compile(r"\(([^()]*)\)")
_CHECK = re.compile(r"^\s*\((SETUP|HOLD) \((posedge|negedge) (\S+)\) \((posedge|negedge) (\S+)\) "
                    r"(\([^()]*\))\)\s*$")
_PERIOD = re.compile(r"^\s*\(PERIOD (?:\((posedge|negedge) )?(\S+?)\)? (\([^()]*\))\)\s*$")


class SdfError(Exception):
    pass


def unit_seconds(text, what):
    m = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([munpf]?s)\s*", text)
    if not m:
        raise SdfError(f"{what}: cannot read time unit {text!r}")
    return float(m.group(1)) * _TIME_UNITS[m.group(2)]


def _pick(triple, scale):
    """typ (else max) value of one '(min:typ:max)' body in ns, None for '()'."""
    if not triple.strip():
        return None
    parts = triple.split(":")
    pick = parts[1] if len(parts) == 3 and parts[1].strip() else parts[-1]
    return float(pick) * scale


def _triples(text, scale):
    return [_pick(t, scale) for t in _TRIPLE.findall(text)]


def _clamped(body, scale):
    """'(a:b:c)' body scaled to ns, negatives raised to 0. Returns (text, clamped?)."""
    if not body.strip():
        return "()", False
    vals = [float(p) * scale if p.strip() else None for p in body.split(":")]
    neg = any(v is not None and v < 0 for v in vals)
    return "(" + ":".join("" if v is None else f"{max(v, 0.0):.6f}" for v in vals) + ")", neg


def to_icarus(raw_sdf, arcs, out_sdf):
    """Write the Icarus copy of raw_sdf. arcs: run.read_arcs() of the same OpenSTA run.

    Returns (table, clamps, checks, dropped):
      table   {(inst, edge, from, to): {'rise': ns, 'fall': ns}} as OpenSTA computed them
      clamps  [{'instance', 'path', 'edge', 'transition', 'sdf', 'used'}] negative -> 0
      checks  {inst: {'celltype', 'SETUP': {pin: (clock_edge, clock, ns)}, 'HOLD': ...,
                      'PERIOD': {clock: ns}}}
      dropped number of zero INTERCONNECTs left out
    """
    text = open(raw_sdf).read()
    m = re.search(r"\(TIMESCALE\s+([^)]+)\)", text)
    scale = unit_seconds(m.group(1), raw_sdf) / 1e-9 if m else 1.0
    seen, table, clamps, checks = {}, {}, [], {}
    dropped = 0
    inst = celltype = None
    in_check = False
    lines = []
    for line in text.splitlines():
        mt = re.match(r'\s*\(CELLTYPE\s*"?([^")]*)"?\)', line)
        if mt:
            celltype = mt.group(1)
        mi = re.match(r"\s*\(INSTANCE\s*(\S*)\)", line)
        if mi:
            inst = mi.group(1)
        if re.match(r"\s*\((VOLTAGE|PROCESS|TEMPERATURE)\b", line):
            continue
        if "TIMESCALE" in line:
            line = re.sub(r"\(TIMESCALE[^)]*\)", "(TIMESCALE 1ns)", line)
        if re.match(r"\s*\(TIMINGCHECK\s*$", line):
            in_check = True
            continue
        if in_check:
            if re.match(r"\s*\)\s*$", line):
                in_check = False
                continue
            _read_check(line, inst, celltype, scale, checks, raw_sdf)
            continue
        mc = re.match(r"\s*\(INTERCONNECT \S+ \S+ (.*)\)\s*$", line)
        if mc and all(float(v) == 0.0 for t in _TRIPLE.findall(mc.group(1))
                      for v in t.split(":") if v.strip()):
            dropped += 1  # zero-delay wire (no parasitics): nothing to annotate
            continue
        mp = _IOPATH.match(line)
        if mp:
            line = _iopath(mp, inst, scale, arcs, seen, table, clamps, raw_sdf)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    # a CELL whose DELAY block lost all its lines is a syntax error for Icarus
    text = re.sub(r"\s*\(CELL\s*\(CELLTYPE [^)]*\)\s*\(INSTANCE[^)]*\)\s*"
                  r"\(DELAY\s*\(ABSOLUTE\s*\)\s*\)\s*\)", "", text)
    if "TIMINGCHECK" in text:
        raise SdfError(f"{raw_sdf}: a TIMINGCHECK block not in the expected layout")
    tmp = out_sdf + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, out_sdf)
    return table, clamps, checks, dropped


def _iopath(mp, inst, scale, arcs, seen, table, clamps, raw_sdf):
    ind, frm, to, rest = mp.groups()
    key = (inst, frm, to)
    k = seen.get(key, 0)
    seen[key] = k + 1
    sets = arcs.get(key, [])
    if k >= len(sets):
        raise SdfError(f"{raw_sdf}: IOPATH {inst}/{frm} -> {to} #{k + 1} has no OpenSTA arc")
    arcset = sets[k]
    vals = _triples(rest, scale)
    rise = vals[0] if vals else None
    fall = vals[1] if len(vals) > 1 else rise
    for name, v in (("rise", rise), ("fall", fall)):
        want = arcset["delay"].get(name)
        if v is not None and want is not None and abs(v - want * 1e9) > 1e-5:
            raise SdfError(f"{raw_sdf}: IOPATH {inst}/{frm} -> {to} {name} {v} ns does not "
                           f"match OpenSTA's arc ({want * 1e9} ns)")
    edge = {frozenset({"rise"}): "posedge", frozenset({"fall"}): "negedge"}.get(
        frozenset(arcset["edges"]))
    bodies = _TRIPLE.findall(rest)
    out = []
    for n, body in enumerate(bodies):
        txt, neg = _clamped(body, scale)
        if neg:
            transition = ("rise", "fall")[n] if n < 2 else f"#{n + 1}"
            if len(bodies) == 1:
                transition = "rise+fall"
            clamps.append({"instance": inst, "path": f"{frm}->{to}", "edge": edge,
                           "transition": transition, "sdf": _pick(body, scale), "used": 0.0})
        out.append(txt)
    src = f"({edge} {frm})" if edge else frm
    entry = table.setdefault((inst, edge, frm, to), {})
    if rise is not None:
        entry["rise"] = rise
    if fall is not None:
        entry["fall"] = fall
    return f"{ind}(IOPATH {src} {to} {' '.join(out)})"


def _read_check(line, inst, celltype, scale, checks, raw_sdf):
    entry = checks.setdefault(inst, {"celltype": celltype, "SETUP": {}, "HOLD": {}, "PERIOD": {}})
    mc = _CHECK.match(line)
    if mc:
        kind, dedge, data, cedge, clock, val = mc.groups()
        if dedge != "posedge":
            raise SdfError(f"{raw_sdf}: {inst}: {kind} on the {dedge} of {data}: the models "
                           f"check input rises only")
        if data in entry[kind]:
            raise SdfError(f"{raw_sdf}: {inst}: two {kind} entries for {data}")
        entry[kind][data] = (cedge, clock, _pick(val[1:-1], scale))
        return
    mp = _PERIOD.match(line)
    if mp:
        entry["PERIOD"][mp.group(2)] = _pick(mp.group(3)[1:-1], scale)
        return
    raise SdfError(f"{raw_sdf}: {inst}: timing check not understood: {line.strip()}")
