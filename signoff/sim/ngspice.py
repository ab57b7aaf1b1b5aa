"""ngspice runs: one run folder per run (kit .spiceinit copied, one thread), batch mode,
wrdata output reader, and a small process pool for parallel runs."""
import concurrent.futures as cf
import os
import pathlib
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from acorn import kit  # noqa: E402


def run_folder(*parts: str) -> pathlib.Path:
    """build/sim/<parts...>, emptied, with the kit's .spiceinit plus 'set num_threads=1'."""
    d = ROOT.joinpath("build", "sim", *parts)
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    init = kit.path(kit.SPICEINIT).read_text()
    (d / ".spiceinit").write_text(init + "\n* added by signoff.sim: one thread\nset num_threads=1\n")
    return d


def env() -> dict:
    e = kit.env()
    e["OMP_NUM_THREADS"] = "1"
    return e


def lib_line(section: str) -> str:
    return f".lib cornerMOSlv.lib {section}"


class TimestepError(RuntimeError):
    """ngspice aborted a transient (timestep too small) and wrote a truncated result."""


def run(folder: pathlib.Path, deck: str = "bench.cir", timeout: float = 900) -> float:
    """Run ngspice -b on folder/deck; raise naming the log on failure. Returns wall seconds."""
    t0 = time.time()
    log = folder / "ngspice.log"
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env(), stdout=fh,
                           stderr=subprocess.STDOUT, timeout=timeout)
    txt = log.read_text(errors="replace")
    if "simulation(s) aborted" in txt or "Timestep too small" in txt:
        # ngspice stops the transient, writes what it has and exits 0
        line = next((ln for ln in txt.splitlines() if "Timestep too small" in ln), "aborted")
        raise TimestepError(f"{folder / deck}: ngspice gave up: {line.strip()[:200]} (see {log})")
    if r.returncode != 0 or "could not find" in txt.lower():
        tail = "\n".join(txt.splitlines()[-15:])
        raise RuntimeError(f"{folder / deck}: ngspice failed (rc {r.returncode}), see {log}\n{tail}")
    return time.time() - t0


def control(vectors: list[str], tran: str, out: str = "waves.txt") -> str:
    """.control block: run the transient, write the vectors with one time column."""
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save " + " ".join(vectors),
        tran,
        "wrdata " + out + " " + " ".join(vectors),
        "quit",
        ".endc",
    ])


def read_wrdata(path: pathlib.Path) -> dict[str, np.ndarray]:
    """wrdata file (wr_singlescale, wr_vecnames) -> {name lowercased: array}, key 'time'."""
    path = pathlib.Path(path)
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise RuntimeError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def pool_map(fn, jobs: list, workers: int):
    """Map fn over jobs with `workers` processes (each job runs one single-thread ngspice)."""
    if workers <= 1:
        return [fn(j) for j in jobs]
    with cf.ProcessPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(fn, jobs))
