"""KLayout DRC of one cell with the kit's deck; result = {category: count} of violated categories.

    $PYTHON_EXE -m signoff.drc GDS CELL RUN_DIR [GDS CELL RUN_DIR ...] [-j N]

Runs run_drc.py --no_density --run_mode=flat (the kit runner's exit code is only logged),
counts the items of each category of the .lyrdb, writes RUN_DIR/summary.txt and exits 1
if any cell has a violation or its .lyrdb is missing.  The runner works in RUN_DIR/_work;
its files are moved into RUN_DIR only when a .lyrdb came out, so a crash leaves the previous
report in place (summary.txt always tells about the latest run).
"""
import argparse
import concurrent.futures
import dataclasses
import pathlib
import sys

from acorn import kit
from signoff import runutil


@dataclasses.dataclass
class DrcResult:
    cell: str
    run_dir: pathlib.Path
    counts: dict            # violated categories only: {name: count}
    seconds: float
    error: str = ""         # non-empty: no usable report

    @property
    def ok(self):
        return not self.error and not self.counts

    @property
    def total(self):
        return sum(self.counts.values())

    def text(self):
        if self.error:
            return f"DRC {self.cell}: ERROR {self.error}"
        if not self.counts:
            return f"DRC {self.cell}: clean ({self.seconds:.1f} s)"
        return f"DRC {self.cell}: {self.total} violation(s) in {len(self.counts)} categories ({self.seconds:.1f} s): " + \
            ", ".join(f"{k}={v}" for k, v in sorted(self.counts.items()))


def read_lyrdb(path):
    """{category name: item count} for every category with items (sub-categories as a.b)."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(path))
    counts = {}

    def walk(cats, prefix):
        for c in cats:
            name = prefix + c.name()
            # num_items() of a parent includes its sub-categories: count leaves only
            subs = list(c.each_sub_category())
            if subs:
                walk(subs, name + ".")
            elif c.num_items():
                counts[name] = c.num_items()
    walk(db.each_category(), "")
    # items directly under a parent category (not in a sub-category) would be missed above
    if sum(counts.values()) != db.num_items():
        counts["(uncategorised)"] = db.num_items() - sum(counts.values())
    return counts


def run(gds, cell, run_dir):
    """DRC of CELL in GDS into RUN_DIR. Returns a DrcResult; writes RUN_DIR/summary.txt."""
    run_dir = pathlib.Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    seconds = 0.0
    try:
        gds = runutil.need_file(gds, "GDS")
        work = runutil.fresh_dir(run_dir / "_work")
        cmd = [sys.executable, kit.path(kit.DRC_RUNNER), f"--path={gds}", f"--topcell={cell}",
               "--no_density", "--run_mode=flat", f"--run_dir={work}"]
        rc, seconds = runutil.run(cmd, work / "run_drc.out", env=kit.env(), cwd=work)
        lyrdb = work / f"{gds.stem}_{cell}_full.lyrdb"
        if not lyrdb.is_file():
            found = sorted(work.glob("*.lyrdb"))
            raise runutil.RunError(f"no report {lyrdb.name} (runner exit {rc}; found {[f.name for f in found]}; "
                                   f"log {work / 'run_drc.out'})")
        counts = read_lyrdb(lyrdb)
        if rc not in (0, 1) or (rc == 0) != (not counts):
            # the runner exits 1 on violations, 0 when clean; anything else is suspicious
            raise runutil.RunError(f"runner exit {rc} disagrees with report ({sum(counts.values())} items); "
                                   f"log {work / 'run_drc.out'}")
        runutil.promote(work, run_dir)
        res = DrcResult(cell, run_dir, counts, seconds)
    except (runutil.RunError, kit.NoKit) as e:
        res = DrcResult(cell, run_dir, {}, seconds, error=str(e))
    lines = [f"{k} {v}" for k, v in sorted(res.counts.items())]
    if res.error:
        lines.append(f"ERROR {res.error}")
    lines.append(f"total {res.total if not res.error else 'unknown'}")
    runutil.atomic_write(run_dir / "summary.txt", "\n".join(lines) + "\n")
    return res


def run_many(jobs, workers=4):
    """jobs: iterable of (gds, cell, run_dir), each run dir its own. Results in job order."""
    jobs = list(jobs)
    dirs = [pathlib.Path(j[2]).resolve() for j in jobs]
    if len(set(dirs)) != len(dirs):
        raise ValueError("run_many: every job needs its own run dir")
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        return list(ex.map(lambda j: run(*j), jobs))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m signoff.drc", description=__doc__.split("\n")[0])
    ap.add_argument("triples", nargs="+", metavar="GDS CELL RUN_DIR")
    ap.add_argument("-j", "--jobs", type=int, default=4, help="cells run in parallel (default 4)")
    a = ap.parse_args(argv)
    if len(a.triples) % 3:
        ap.error("arguments come in threes: GDS CELL RUN_DIR")
    jobs = [tuple(a.triples[i:i + 3]) for i in range(0, len(a.triples), 3)]
    results = run_many(jobs, a.jobs) if len(jobs) > 1 else [run(*jobs[0])]
    for r in results:
        print(r.text())
    return 0 if all(r.ok for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
