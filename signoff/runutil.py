"""Shared helpers for the sign-off wrappers: run a tool with a log file, write outputs atomically."""
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import time


class RunError(RuntimeError):
    """A tool could not be run or produced no usable output."""


def run(cmd, log, env=None, cwd=None, timeout=None):
    """Run cmd (a list), stdout+stderr to the file `log`. Returns (exit code, seconds).

    The command line is written as the log's first line. The exit code is returned, never
    judged here: several kit runners exit 0 on a failed check."""
    log = pathlib.Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    with open(log, "w") as fh:
        fh.write("# " + " ".join(str(c) for c in cmd) + "\n")
        fh.flush()
        try:
            p = subprocess.run([str(c) for c in cmd], stdout=fh, stderr=subprocess.STDOUT,
                               env=env, cwd=cwd, timeout=timeout)
        except FileNotFoundError as e:
            raise RunError(f"{cmd[0]}: cannot run ({e})") from e
        except subprocess.TimeoutExpired as e:
            raise RunError(f"{cmd[0]}: timed out after {timeout} s (log {log})") from e
    return p.returncode, time.monotonic() - t0


def atomic_write(path, text):
    """Write text to path via a temp file in the same folder and a rename."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def fresh_dir(path):
    """Empty folder at path (removed first if present)."""
    path = pathlib.Path(path)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def promote(work, run_dir):
    """Move every file of work/ up into run_dir (replacing), then remove work/."""
    work, run_dir = pathlib.Path(work), pathlib.Path(run_dir)
    for f in work.iterdir():
        dest = run_dir / f.name
        if dest.is_dir() and not dest.is_symlink():
            shutil.rmtree(dest)
        os.replace(f, dest)
    work.rmdir()


def need_file(path, what):
    """The resolved path, or RunError naming the file if it does not exist."""
    p = pathlib.Path(path)
    if not p.is_file():
        raise RunError(f"{p}: {what} not found")
    return p.resolve()


def main_exit(ok, text):
    """Print text and exit 0 if ok, else 1."""
    print(text)
    sys.exit(0 if ok else 1)


def spice_lines(path):
    """Logical lines of a SPICE/CDL file: '+' continuations joined, blank lines dropped."""
    lines, cur = [], ""
    for raw in pathlib.Path(path).read_text(errors="replace").splitlines():
        if raw.startswith("+"):
            cur += " " + raw[1:]
            continue
        if cur.strip():
            lines.append(cur)
        cur = raw
    if cur.strip():
        lines.append(cur)
    return lines


def subckt_ports(path, cell):
    """Port names of .SUBCKT CELL (case-insensitive) in a SPICE/CDL file, or RunError."""
    for ln in spice_lines(path):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].upper() == ".SUBCKT" and tok[1].upper() == cell.upper():
            return [t for t in tok[2:] if "=" not in t and t.upper() != "PARAMS:"]
    raise RunError(f"{path}: no .SUBCKT {cell}")


def subckt_body_nets(path, cell):
    """Every net named on an element line inside .SUBCKT CELL (params dropped)."""
    nets, inside = set(), False
    for ln in spice_lines(path):
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].upper()
        if head == ".SUBCKT":
            inside = len(tok) > 1 and tok[1].upper() == cell.upper()
            continue
        if head.startswith(".ENDS"):
            inside = False
            continue
        if inside and not head.startswith("."):
            # element: name, nets..., model/subckt name, params (x=y)
            plain = [t for t in tok[1:] if "=" not in t]
            nets.update(t.upper() for t in plain[:-1])
    return nets


def floating_ports(path, cell):
    """Ports of CELL that no element inside it touches: straps and rails that only pass through."""
    body = subckt_body_nets(path, cell)
    return [p for p in subckt_ports(path, cell) if p.upper() not in body]
