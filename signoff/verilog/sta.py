"""Driving OpenSTA for the Verilog flow: the Liberty and the structural netlist in, the SDF
(write_sdf, exactly as OpenSTA wrote it) and its arc delays per timing arc out.

The clocks: PC rises at T/4 and falls at 3T/4, PCB half a period later, both with the
sine's slew between the Liberty's rise slew thresholds (so the tables are not
extrapolated). An output net no stage reads (a design output) carries one more stage's
input: the first true input pin of the driving cell's other phase form."""
import os
import re
import subprocess

from signoff.verilog import netlist


class StaError(Exception):
    pass


def loads(design):
    """[(net, '<lib cell>/<pin>')]: the pin whose capacitance each unread output net carries."""
    out = []
    for s, net in netlist.unread_nets(design):
        cell, ph = s.form
        other = [f for f in cell.forms if f != s.cell] or [s.cell]
        out.append((net, f"{other[0]}/{cell.inputs[0][0]}"))
    return out


def script(lib, netlist_path, top, period, slew, raw_sdf, arcs, load_pins):
    """Times in Liberty units."""
    tcl = [f"read_liberty {{{lib}}}",
           f"read_verilog {{{netlist_path}}}",
           f"link_design {top}",
           f"create_clock -name pc -period {period:.6g} -waveform {{{period / 4:.6g} {3 * period / 4:.6g}}} [get_ports PC]",
           f"create_clock -name pcb -period {period:.6g} -waveform {{{3 * period / 4:.6g} {5 * period / 4:.6g}}} [get_ports PCB]",
           f"set_clock_transition {slew:.6g} [all_clocks]"]
    by_pin = {}
    for net, pin in load_pins:
        by_pin.setdefault(pin, []).append(net)
    for pin, nets in by_pin.items():
        tcl.append(f"set_load [get_property [lindex [get_lib_pins */{pin}] 0] capacitance] "
                   f"[get_ports {{{' '.join(nets)}}}]")
    tcl.append(f"write_sdf -include_typ -digits 6 -no_timestamp -no_version {{{raw_sdf}}}")
    return "\n".join(tcl) + "\n" + f"""\
set f [open {{{arcs}}} w]
foreach inst [get_cells *] {{
  foreach pin [get_pins -of_objects $inst -filter "direction == input"] {{
    foreach v [$pin vertices] {{
      set it [$v out_edge_iterator]
      while {{[$it has_next]}} {{
        set e [$it next]
        set r [$e role]
        if {{$r == "wire"}} continue
        set line "[get_full_name [$e from_pin]] [get_full_name [$e to_pin]] {{$r}}"
        foreach arc [$e timing_arcs] {{
          append line " [$arc from_edge_name]/[$arc to_edge_name]=[lindex [$e arc_delays $arc] end]"
        }}
        puts $f $line
      }}
      $it finish
    }}
  }}
}}
close $f
"""


def read_arcs(path):
    """{(inst, from, to): [ {'role', 'edges': set(from_edge), 'delay': {to_edge: seconds}} ... ]}"""
    out = {}
    for line in open(path):
        m = re.match(r"(\S+) (\S+) \{([^}]*)\}(.*)", line.strip())
        if not m:
            continue
        fp, tp, role, rest = m.groups()
        inst, frm = fp.rsplit("/", 1)
        tinst, to = tp.rsplit("/", 1)
        if tinst != inst:
            raise StaError(f"{path}: arc across instances: {line.strip()}")
        arcset = {"role": role, "edges": set(), "delay": {}}
        for fe, te, d in re.findall(r"(\w+)/(\w+)=(\S+)", rest):
            arcset["edges"].add(fe)
            arcset["delay"][te] = float(d)
        out.setdefault((inst, frm, to), []).append(arcset)
    return out


def run(lib, netlist_path, design, period, slew, rundir):
    """OpenSTA in rundir: sta.tcl, sta.log, sta_raw.sdf, arcs.txt. Returns (raw SDF path,
    arcs, the log's Warning/Error lines); an Error or no SDF raises StaError."""
    raw = os.path.join(rundir, "sta_raw.sdf")
    arcs = os.path.join(rundir, "arcs.txt")
    tcl = os.path.join(rundir, "sta.tcl")
    with open(tcl, "w") as f:
        f.write(script(lib, netlist_path, design.name, period, slew, raw, arcs, loads(design)))
    for p in (raw, arcs):
        if os.path.exists(p):
            os.remove(p)
    log_path = os.path.join(rundir, "sta.log")
    with open(log_path, "w") as f:
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", tcl], cwd=rundir,
                           stdout=f, stderr=subprocess.STDOUT)
    log = open(log_path).read()
    if p.returncode != 0:
        raise StaError(f"sta failed (exit {p.returncode}), see {log_path}:\n{log[-2000:]}")
    errs = [ln for ln in log.splitlines() if re.match(r"\s*(Error|Warning)\b", ln)]
    if any(ln.strip().startswith("Error") for ln in errs) or not os.path.exists(raw):
        raise StaError(f"sta: {lib}: " + "; ".join(errs or ["no SDF written"]))
    return raw, read_arcs(arcs), errs
