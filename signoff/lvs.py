"""KLayout LVS of one cell against its hand CDL with the kit's deck.

    $PYTHON_EXE -m signoff.lvs GDS CDL CELL RUN_DIR

run_lvs.py exits 0 even on a mismatch, so its exit code is only logged.  The verdict
comes from the .lvsdb (klayout.db.LayoutVsSchematic cross-reference): the top circuit
pair and every circuit/net/device/pin pair in it must have status Match (MatchWithWarning
counts as a miss), and no schematic port may be unpaired. Ports that touch no device in
the CDL (a strap or rail passing through) are purged by the deck on both sides: for those
a layout label must exist, and no layout net may carry two labels (a short).  The log's
'Congratulations! Netlists match' must agree; if it does not, that is a miss too.
Writes RUN_DIR/summary.txt; exits 1 on any miss.  The runner works in RUN_DIR/_work and
its files are moved up only when a .lvsdb came out.
"""
import argparse
import dataclasses
import pathlib
import sys

from acorn import kit
from signoff import runutil

CONGRATS = "Congratulations! Netlists match"


@dataclasses.dataclass
class LvsResult:
    cell: str
    run_dir: pathlib.Path
    match: bool
    problems: list          # short lines: what did not match
    seconds: float
    log_says_match: bool = False
    error: str = ""

    @property
    def ok(self):
        return self.match and not self.error

    def text(self):
        if self.error:
            return f"LVS {self.cell}: ERROR {self.error}"
        head = f"LVS {self.cell}: {'match' if self.ok else 'MISMATCH'} ({self.seconds:.1f} s)"
        return "\n".join([head] + ["  " + p for p in self.problems[:30]] +
                         ([f"  ... {len(self.problems) - 30} more"] if len(self.problems) > 30 else []))


def _name(obj, attr="name"):
    if obj is None:
        return "-"
    v = getattr(obj, attr)
    return v() if callable(v) else v


def layout_labels(gds, cell):
    """Text strings on the top cell's metal text layers (x/25)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise runutil.RunError(f"{gds}: no cell {cell}")
    found = set()
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype != 25:
            continue
        for sh in top.shapes(li).each():
            if sh.is_text():
                found.add(sh.text_string.upper())
    return found


def check_feedthroughs(lvsdb_path, gds, cell, feed):
    """Ports that touch no device in the CDL (straps and rails passing through) are purged by
    the deck on both sides, so check them here: a label of that name must be in the layout,
    and no extracted layout net may carry two labels (a short merges them as 'A|B')."""
    import klayout.db as db
    problems = []
    labels = layout_labels(gds, cell)
    for p in feed:
        if p.upper() not in labels:
            problems.append(f"pin {p}: pass-through port has no label in the layout")
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb_path))
    for c in lvs.netlist().each_circuit():
        for n in c.each_net():
            if "|" in n.name:
                problems.append(f"net {n.name}: labels of different nets shorted in the layout")
    return problems


def read_lvsdb(path, cell, ports=()):
    """(match, problems) from the .lvsdb cross-reference; the top pair is CELL's.

    ports: the CDL's port names; each must be a matched layout/schematic pin pair (the
    kit deck purges a floating schematic port and then reports a match)."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    NCR = db.NetlistCrossReference
    problems = []
    top = None
    pairs = list(xref.each_circuit_pair())
    for cp in pairs:
        names = {(_name(cp.first()) or "").upper(), (_name(cp.second()) or "").upper()}
        if cell.upper() in names:
            top = cp
    if top is None:
        return False, [f"no circuit pair for {cell} in {path.name} "
                       f"(pairs: {[(_name(c.first()), _name(c.second())) for c in pairs]})"]
    if top.first() is None or top.second() is None:
        problems.append(f"circuit {cell}: layout {_name(top.first())} / schematic {_name(top.second())} unpaired")
    for cp in pairs:
        cname = _name(cp.first()) if cp.first() else _name(cp.second())
        if cp.status() != NCR.Match:
            problems.append(f"circuit {cname}: {cp.status()}")
        for np in xref.each_net_pair(cp):
            if np.status() != NCR.Match:
                problems.append(f"net {_name(np.first())} / {_name(np.second())}: {np.status()}")
        for dp in xref.each_device_pair(cp):
            if dp.status() != NCR.Match:
                a, b = dp.first(), dp.second()
                desc = lambda d: "-" if d is None else f"{d.expanded_name()}({d.device_class().name} " + " ".join(
                    f"{p.name}={d.parameter(p.name):.4g}" for p in d.device_class().parameter_definitions()
                    if p.name in ("W", "L", "w", "l")) + ")"
                problems.append(f"device {desc(a)} / {desc(b)}: {dp.status()}")
        for pp in xref.each_pin_pair(cp):
            if pp.status() != NCR.Match or pp.first() is None or pp.second() is None:
                problems.append(f"pin {_name(pp.first())} / {_name(pp.second())}: {pp.status()}")
        for sp in xref.each_subcircuit_pair(cp):
            if sp.status() != NCR.Match:
                problems.append(f"subcircuit {_name(sp.first(), 'expanded_name')} / "
                                f"{_name(sp.second(), 'expanded_name')}: {sp.status()}")
    # every port of the CDL (and of the schematic circuit) must be paired with a layout pin
    # of the same name
    paired = {pp.second().name().upper() for pp in xref.each_pin_pair(top)
              if pp.first() is not None and pp.second() is not None
              and pp.status() == NCR.Match and pp.first().name().upper() == pp.second().name().upper()}
    want = [p.upper() for p in ports]
    if top.second() is not None:
        want += [p.name().upper() for p in top.second().each_pin()]
    for p in dict.fromkeys(want):
        if p not in paired:
            problems.append(f"pin {p}: CDL port without a matched layout pin of that name")
    problems = list(dict.fromkeys(problems))
    return not problems, problems


def run(gds, cdl, cell, run_dir):
    run_dir = pathlib.Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    seconds = 0.0
    try:
        gds = runutil.need_file(gds, "GDS")
        cdl = runutil.need_file(cdl, "CDL")
        feed = runutil.floating_ports(cdl, cell)
        ports = [p for p in runutil.subckt_ports(cdl, cell) if p not in feed]
        work = runutil.fresh_dir(run_dir / "_work")
        cmd = [sys.executable, kit.path(kit.LVS_RUNNER), f"--layout={gds}", f"--netlist={cdl}",
               f"--topcell={cell}", "--run_mode=deep", f"--run_dir={work}"]
        rc, seconds = runutil.run(cmd, work / "run_lvs.out", env=kit.env(), cwd=work)
        lvsdb, log = work / f"{gds.stem}.lvsdb", work / f"{gds.stem}.log"
        if not lvsdb.is_file():
            raise runutil.RunError(f"no {lvsdb.name} (runner exit {rc}; log {work / 'run_lvs.out'})")
        match, problems = read_lvsdb(lvsdb, cell, ports)
        log_says = log.is_file() and CONGRATS in log.read_text(errors="replace")
        if log_says != match:
            problems.append(f"lvsdb says {'match' if match else 'mismatch'} but {log.name} "
                            f"{'has' if log_says else 'lacks'} '{CONGRATS}'")
            match = False
        extra = check_feedthroughs(lvsdb, gds, cell, feed)
        if extra:
            problems += extra
            match = False
        runutil.promote(work, run_dir)
        res = LvsResult(cell, run_dir, match, problems, seconds, log_says)
    except (runutil.RunError, kit.NoKit) as e:
        res = LvsResult(cell, run_dir, False, [], seconds, error=str(e))
    except RuntimeError as e:          # klayout failed to read the lvsdb
        res = LvsResult(cell, run_dir, False, [], seconds, error=f"reading lvsdb: {e}")
    runutil.write_verdict(run_dir, res)
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m signoff.lvs", description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("cdl")
    ap.add_argument("cell")
    ap.add_argument("run_dir")
    a = ap.parse_args(argv)
    r = run(a.gds, a.cdl, a.cell, a.run_dir)
    print(r.text())
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
