"""CLI: simulate one PAL chain and report bits per stage, margins and energy as JSON.

  $PYTHON_EXE -m signoff.sim.chain --freq 10e6 --corner tt [--stages 8 | --design NAME]
      [--netlist CELL.cdl ...] [--p0 FORM --p1 FORM]  (default: the chain cell's hand CDL and forms)
      [--steps 400] [--cload 0] [--temp C] [--repeats 2] [--seed N]
      [--margin-offset-mv 0] [--out FILE.json]
Exit 0 when the point passes (every stage carries the pattern and the worst margin over
half rise -> peak is at least sampler.MARGIN_BOUND_V), 1 when not, 2 on bad input.
--margin-offset-mv is subtracted from every interval margin (a test knob: a point with
margin M run with offset M - 99 must fail)."""
import argparse
import json
import pathlib
import resource
import sys
import time

from acorn import designs, library

from . import bench, corners, designplan, netlist, ngspice, sampler

DEFAULT_NETLIST = library.cell(designs.CHAIN_CELL).cdl


def run(spec: bench.ChainSpec, files, p0=bench.Cells.p0, p1=bench.Cells.p1, tag=None,
        group="chain", margin_offset_v: float = 0.0) -> dict:
    """One chain run in build/sim/<group>/<tag>_<key>/: callers that may run the same spec at
    the same time (the sign-off run and the grid) use different groups."""
    cells = bench.Cells([pathlib.Path(f) for f in files], p0, p1).resolve()
    plan = spec.plan()
    size = f"n{spec.stages}" if spec.design is None else spec.design
    tag = tag or (f"{spec.corner}" + ("" if spec.temp_c is None else f"_{spec.temp_c:g}C")
                  + f"_{spec.freq/1e6:g}MHz_{size}_s{spec.steps_per_period}"
                  + ("" if spec.seed is None else f"_seed{spec.seed}")
                  + ("" if spec.terminate else "_open") + (f"_{spec.chain_cell}" if spec.chain_cell else ""))
    # one run folder per distinct run: the netlists are part of the name
    import hashlib
    key = hashlib.sha1(("\n".join(str(pathlib.Path(f).resolve()) for f in files)
                        + spec.key() + p0 + p1).encode()).hexdigest()[:8]
    folder = ngspice.run_folder(group, f"{tag}_{key}")
    bench.chain(spec, cells, folder)
    t0, c0 = time.time(), _child_cpu()
    ngspice.run(folder)
    cpu = _child_cpu() - c0
    w = ngspice.read_wrdata(folder / "waves.txt")
    r = sampler.sample_plan(w, spec.freq, plan, spec.warm_periods, margin_offset_v)
    r.update(freq_hz=spec.freq, corner=spec.corner,
             temp_c=corners.get(spec.corner, spec.temp_c).temp_c, stages=len(plan.stages),
             design=plan.design.name, pattern=spec.pattern,
             inputs={i.net: {"phase": f"p{i.phase}", "pattern": i.pattern} for i in plan.inputs},
             steps_per_period=spec.steps_per_period,
             warm_periods=spec.warm_periods, periods=spec.n_periods(), seed=spec.seed,
             cload_f=spec.cload_f, terminated=spec.terminate,
             netlists=[str(f) for f in files], run_folder=str(folder),
             seconds=round(time.time() - t0, 2), cpu_seconds=round(cpu, 2))
    (folder / "result.json").write_text(json.dumps(r, indent=1) + "\n")
    return r


def _child_cpu() -> float:
    """CPU seconds (user + system) of this process's finished children: ngspice's."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def add_common(ap):
    ap.add_argument("--netlist", action="append", help="netlist file(s) with the cells")
    ap.add_argument("--p0", default=bench.Cells.p0)
    ap.add_argument("--p1", default=bench.Cells.p1)
    ap.add_argument("--stages", type=int, default=None,
                    help="the N-stage chain (default 8; with --design only its own count)")
    ap.add_argument("--design", default=None,
                    help="a design of acorn/designs.py (e.g. pal_muxchain) in place of the "
                         "N-stage chain; --pattern is its first input's pattern")
    ap.add_argument("--pattern", default=bench.PATTERN,
                    help="input bit pattern (with --design: its first input's)")
    ap.add_argument("--steps", type=int, default=400, help="fixed steps per PC period")
    ap.add_argument("--cload", type=float, default=0.0, help="load on each F/FB, farad")
    ap.add_argument("--no-terminate", action="store_true",
                    help="leave the last stage unloaded (no dummy stage N)")
    ap.add_argument("--temp", type=float, default=None, help="override corner temperature, C")
    ap.add_argument("--warm", type=float, default=bench.ChainSpec.warm_periods,
                    help="periods dropped before sampling (start-up)")
    ap.add_argument("--chain-cell", default=None,
                    help="simulate this whole (extracted) chain subckt; p0/p1 only terminate it")
    ap.add_argument("--repeats", type=int, default=bench.ChainSpec.repeats,
                    help="whole pattern repeats sampled and integrated after the warm-up")
    ap.add_argument("--seed", type=int, default=None,
                    help="local mismatch (<corner section>_mismatch) with .options seed=N")


def spec_from(a, freq, corner) -> bench.ChainSpec:
    """The spec of the parsed arguments; with --design, the design's stage count."""
    stages = designplan.stage_count(a.design, a.stages)
    return bench.ChainSpec(freq=freq, corner=corner, temp_c=a.temp, stages=stages,
                           pattern=a.pattern, steps_per_period=a.steps, cload_f=a.cload,
                           terminate=not a.no_terminate, chain_cell=a.chain_cell,
                           warm_periods=a.warm, repeats=a.repeats, seed=a.seed,
                           design=a.design)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--freq", type=float, default=10e6)
    ap.add_argument("--corner", default="tt",
                    help="a process corner (tt, ss, ...) or a Liberty corner (tt_1p20V_27C: "
                         "its process at its temperature)")
    ap.add_argument("--out")
    ap.add_argument("--group", default="chain", help="run folders under build/sim/GROUP/")
    ap.add_argument("--margin-offset-mv", type=float, default=0.0,
                    help="subtracted from every interval margin (test knob)")
    add_common(ap)
    a = ap.parse_args(argv)
    if a.corner in corners.LIB_CORNERS:
        lc = corners.LIB_CORNERS[a.corner]
        a.corner, a.temp = lc.process, lc.temp_c if a.temp is None else a.temp
    try:
        r = run(spec_from(a, a.freq, a.corner), a.netlist or [DEFAULT_NETLIST], a.p0, a.p1,
                group=a.group, margin_offset_v=a.margin_offset_mv * 1e-3)
    except (netlist.NetlistError, designplan.DesignError) as e:
        print(f"chain: {e}", file=sys.stderr)
        return 2
    txt = json.dumps(r, indent=1)
    if a.out:
        pathlib.Path(a.out).write_text(txt + "\n")
    print(txt)
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
