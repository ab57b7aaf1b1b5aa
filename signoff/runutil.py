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
        mask = os.umask(0)                 # mkstemp makes 0600: give the file the usual mode
        os.umask(mask)
        os.chmod(tmp, 0o666 & ~mask)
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


def write_verdict(run_dir, res):
    """RUN_DIR/summary.txt of a comparison (LVS, netgen): match, MISMATCH or ERROR, then
    the problems, one a line."""
    head = ("match" if res.ok else "MISMATCH") if not res.error else f"ERROR {res.error}"
    atomic_write(pathlib.Path(run_dir) / "summary.txt", "\n".join([head] + res.problems) + "\n")


def print_findings(tag, name, found):
    """Print each finding, then 'TAG NAME: clean' or 'TAG NAME: N finding(s)'; return the exit code."""
    for line in found:
        print(line)
    print(f"{tag} {name}: {'clean' if not found else f'{len(found)} finding(s)'}")
    return 1 if found else 0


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


def subckts(path, _seen=None):
    """{NAME: (ports, [(element line tokens)])} for every .SUBCKT in a SPICE/CDL file and
    the files it .INCLUDEs (paths relative to the including file)."""
    path = pathlib.Path(path)
    _seen = set() if _seen is None else _seen
    if path.resolve() in _seen:
        return {}
    _seen.add(path.resolve())
    out, cur = {}, None
    for ln in spice_lines(path):
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].upper()
        if head == ".INCLUDE":
            inc = path.parent / tok[1].strip("'\"")
            if not inc.is_file():
                raise RunError(f"{path}: .INCLUDE {tok[1]} not found")
            out.update(subckts(inc, _seen))
        elif head == ".SUBCKT":
            cur = tok[1].upper()
            out[cur] = ([t for t in tok[2:] if "=" not in t and t.upper() != "PARAMS:"], [])
        elif head.startswith(".ENDS"):
            cur = None
        elif cur and not head.startswith("."):
            out[cur][1].append([t for t in tok if "=" not in t])
    return out


def floating_ports(path, cell):
    """Ports of CELL that reach no device, through any depth of subcircuits: straps and rails
    that only pass through. A device is an element whose model is not a subckt of the file."""
    subs = subckts(path)
    memo = {}

    def live(name):
        name = name.upper()
        if name in memo:
            return memo[name]
        memo[name] = set()
        ports, elems = subs[name]
        nets = set()
        for tok in elems:
            model = tok[-1].upper()
            pins = tok[1:-1]
            if model in subs:
                sub_ports = subs[model][0]
                sub_live = live(model)
                nets.update(p.upper() for p, sp in zip(pins, sub_ports) if sp.upper() in sub_live)
            else:
                nets.update(p.upper() for p in pins)
        memo[name] = {p.upper() for p in ports if p.upper() in nets}
        return memo[name]

    if cell.upper() not in subs:
        raise RunError(f"{path}: no .SUBCKT {cell}")
    alive = live(cell)
    return [p for p in subs[cell.upper()][0] if p.upper() not in alive]
