"""Driving Icarus: compile the testbench, the design's netlist and its cells' models
(iverilog -gspecify), run it (vvp) with the SDF; logs iverilog.log and sim.log in the run
folder. A tool that fails raises IcarusError with the log's tail."""
import os
import shutil
import subprocess


class IcarusError(Exception):
    pass


def need(*tools):
    for tool in tools:
        if not shutil.which(tool):
            raise IcarusError(f"{tool} not found on PATH")


def _run(cmd, log, cwd):
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT)
    text = open(log).read()
    if p.returncode != 0:
        raise IcarusError(f"{cmd[0]} failed (exit {p.returncode}), see {log}:\n{text[-2000:]}")
    return text


def compile(rundir, sources, checks=False):
    """sources: testbench, netlist, models. checks: include sdf_checks.vh from rundir."""
    vvp = os.path.join(rundir, "tb.vvp")
    flags = ["-DSDF_CHECKS", f"-I{rundir}"] if checks else []
    _run(["iverilog", "-g2005", "-gspecify", "-ginterconnect", *flags, "-o", vvp, *sources],
         os.path.join(rundir, "iverilog.log"), rundir)
    return vvp


def simulate(rundir, vvp, bits_json, delays_json, sdf_path=None):
    """Run the compiled bench; returns the simulation log's text."""
    args = ["vvp", "-n", vvp, f"+json={bits_json}", f"+delays={delays_json}"]
    if sdf_path:
        args.append(f"+sdf={sdf_path}")
    return _run(args, os.path.join(rundir, "sim.log"), rundir)
