"""Magic extraction of one cell to an ngspice netlist with parasitic capacitances.

    $PYTHON_EXE -m signoff.pex GDS CELL RUN_DIR (--cdl CDL | --ports A,AB,F,...)

Writes RUN_DIR/CELL.pex.spice (.subckt CELL with named ports, X-prefixed sg13_lv_* calls
and C lines for every coupling/ground cap: ext2spice cthresh 0).  With --cdl the port
list and order are the CDL's .SUBCKT line; with --ports they are given.  The ports are
numbered in that order in Magic before extraction and the .subckt line must come out
exactly so; without a list, any port Magic had to name itself (a_..#) is a miss.
Magic makes a port only from a label with a pin box (<metal>/2 under <metal>/25 text).
Exits 1 on a miss; the previous netlist is replaced only on success.
"""
import argparse
import dataclasses
import pathlib
import re
import sys

from acorn import kit
from signoff import runutil

AUTO_NAME = re.compile(r"#|^a_n?\d+_n?\d+")


@dataclasses.dataclass
class PexResult:
    cell: str
    netlist: pathlib.Path
    ports: list
    devices: int
    caps: int
    total_cap_fF: float
    seconds: float
    error: str = ""

    @property
    def ok(self):
        return not self.error

    def text(self):
        if self.error:
            return f"PEX {self.cell}: ERROR {self.error}"
        return (f"PEX {self.cell}: {self.devices} devices, {self.caps} caps "
                f"({self.total_cap_fF:.3f} fF), ports {' '.join(self.ports)} ({self.seconds:.1f} s) -> {self.netlist}")


def _tcl_word(s):
    if not re.fullmatch(r"[A-Za-z0-9_./+\-\[\]<>]+", str(s)) or any(c in str(s) for c in "[]"):
        return "{" + str(s) + "}"
    return str(s)


def _script(gds, cell, ports, out_name, hier=False):
    lines = [f"gds read {_tcl_word(gds)}",
             f"load {_tcl_word(cell)}",
             "select top cell"]
    for i, p in enumerate(ports, 1):
        lines.append(f"if {{[catch {{port {_tcl_word(p)} index {i}}}]}} {{puts \"PEX_NOPORT {p}\"}}")
    lines += ["extract all",
              "ext2spice format ngspice",
              "ext2spice subcircuit top on",
              f"ext2spice hierarchy {'on' if hier else 'off'}",
              "ext2spice cthresh 0",
              f"ext2spice -o {_tcl_word(out_name)}",
              "puts PEX_DONE",
              "quit -noprompt"]
    return "\n".join(lines) + "\n"


def parse_value(v):
    """SPICE number with suffix -> float (1.5f -> 1.5e-15)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", v.strip().lower())
    if not m:
        raise ValueError(v)
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9, "t": 1e12, None: 1.0}[m.group(2)]
    return float(m.group(1)) * mult


def _own_subcells(lines, top):
    """With hierarchy on, a subcell exports the nets that couple to its parent's wires (its
    clamp nodes, say), so its port list is not the library cell's: name every subcell
    <top>__<name> so that the netlist never clashes with the cell's own extraction.
    lines: the netlist's logical lines (runutil.spice_lines); returns the new text."""
    subs = {t[1] for t in (ln.split() for ln in lines)
            if len(t) > 1 and t[0].lower() == ".subckt" and t[1] != top}
    out = []
    for ln in lines:
        tok = ln.split()
        if tok and tok[0].lower() in (".subckt", ".ends") and len(tok) > 1 and tok[1] in subs:
            tok[1] = f"{top}__{tok[1]}"
            ln = " ".join(tok)
        elif tok and tok[0][:1] in "xX" and tok[-1] in subs:
            tok[-1] = f"{top}__{tok[-1]}"
            ln = " ".join(tok)
        out.append(ln)
    return "\n".join(out) + "\n"


def canonical_caps(text: str) -> str:
    """Magic writes the parasitic capacitors of a subckt in an order (and with the two nodes
    of each in an order) that changes from run to run; ngspice's round-off follows the
    order, and a simulation right at a cliff (a window's edge) moved by 49 mV between two
    builds. So: in every subckt the C lines sorted by their two nodes (each line's nodes
    in order), renumbered in that order. Values and everything else are untouched."""
    out, caps, at = [], [], None
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0][0] in "cC" and len(tok) >= 4 and not tok[0].startswith("*"):
            a, b = sorted(tok[1:3])
            caps.append((a, b, " ".join(tok[3:])))
            if at is None:
                at = len(out)
                out.append(None)
            continue
        if tok and tok[0].lower() == ".ends" and caps:
            out[at:at + 1] = [f"C{i} {a} {b} {v}" for i, (a, b, v) in enumerate(sorted(caps))]
            caps, at = [], None
        out.append(ln)
    if caps:
        raise ValueError("capacitors after the last .ends")
    return "\n".join(out) + "\n"


def run(gds, cell, run_dir, ports=None, cdl=None, hier=False):
    run_dir = pathlib.Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{cell}.pex.spice"
    seconds = 0.0
    try:
        gds = runutil.need_file(gds, "GDS")
        if cdl:
            ports = runutil.subckt_ports(runutil.need_file(cdl, "CDL"), cell)
        ports = list(ports or [])
        work = runutil.fresh_dir(run_dir / "_work")
        tmp_name = f"{cell}.pex.spice"
        (work / "extract.tcl").write_text(_script(gds, cell, ports, tmp_name, hier))
        cmd = ["magic", "-dnull", "-noconsole", "-rcfile", kit.path(kit.MAGICRC), "extract.tcl"]
        rc, seconds = runutil.run(cmd, work / "magic.log", env=kit.env(), cwd=work, timeout=600)
        log = (work / "magic.log").read_text(errors="replace")
        produced = work / tmp_name
        if rc != 0 or "PEX_DONE" not in log or not produced.is_file():
            raise runutil.RunError(f"magic exit {rc}, netlist {'written' if produced.is_file() else 'missing'} "
                                   f"(log {work / 'magic.log'})")
        noport = re.findall(r"^PEX_NOPORT (\S+)", log, re.M)
        if noport:
            raise runutil.RunError(f"no port (label + pin box) in the layout for {' '.join(noport)} "
                                   f"(log {work / 'magic.log'})")
        # ext2spice marks caps of nets without a port '$ **FLOATING': an inline comment
        # that ngspice skips but netgen reads as a device; drop it
        text = produced.read_text()
        produced.write_text(re.sub(r"(?m)^([^*\n][^$\n]*?)\s+\$.*$", r"\1", text))
        if hier:
            produced.write_text(_own_subcells(runutil.spice_lines(produced), cell))
        produced.write_text(canonical_caps(produced.read_text()))
        got, devices, caps, ctot = None, 0, 0, 0.0
        for ln in runutil.spice_lines(produced):
            tok = ln.split()
            if tok[0].lower() == ".subckt":
                if tok[1] == cell:
                    got = tok[2:]
            elif tok[0][0] in "xXmM":
                devices += 1
            elif tok[0][0] in "cC":
                caps += 1
                ctot += parse_value(tok[3])
        if got is None:
            raise runutil.RunError(f"{tmp_name}: no .subckt {cell}")
        if ports and got != ports:
            raise runutil.RunError(f".subckt {cell} ports came out as '{' '.join(got)}', wanted '{' '.join(ports)}'")
        auto = [p for p in got if AUTO_NAME.search(p)]
        if auto or not got:
            raise runutil.RunError(f".subckt {cell} has unnamed ports {auto or '(none at all)'}: "
                                   f"label each pin with <metal>/25 text over a <metal>/2 box")
        if devices == 0:
            raise runutil.RunError(f"{tmp_name}: no devices extracted")
        runutil.promote(work, run_dir)       # moves the netlist into place by rename
        res = PexResult(cell, out, got, devices, caps, ctot * 1e15, seconds)
    except (runutil.RunError, kit.NoKit, ValueError) as e:
        res = PexResult(cell, out, [], 0, 0, 0.0, seconds, error=str(e))
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m signoff.pex", description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("run_dir")
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--cdl", help="take port names and order from .SUBCKT CELL of this CDL")
    g.add_argument("--ports", help="comma-separated port names in order, e.g. A,AB,F,FB,PC,PCB,VDD,VSS")
    ap.add_argument("--hier", action="store_true",
                    help="keep subcells as subcircuits (each with its own device areas and caps); "
                         "flattening lumps junction areas of a merged node onto one device")
    a = ap.parse_args(argv)
    r = run(a.gds, a.cell, a.run_dir, ports=a.ports.split(",") if a.ports else None, cdl=a.cdl,
            hier=a.hier)
    print(r.text())
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
