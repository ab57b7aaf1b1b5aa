"""CLI: OpenSTA must read our Liberty files cleanly and time a small PAL chain with them.

  $PYTHON_EXE -m signoff.sim.stacheck [LIB ...]   (default: liberty/acorn_pal_tt.lib, _ss.lib)

Per file: read_liberty, link a 4-stage p0/p1 chain, clocks on pc/pcb (180 deg apart, the
period the file's min_period allows), report one path. Fails (exit 1) on any line with
'Warning' or 'Error' in sta's output, on no path, or if sta is missing (exit 2)."""
import pathlib
import shutil
import subprocess
import sys
import tempfile

from . import libparse, ngspice

VERILOG = """module top (input a, input ab, input pc, input pcb, output f, output fb);
  wire f0, fb0, f1, fb1, f2, fb2;
  pal_buf_p0 s0 (.A(a), .AB(ab), .F(f0), .FB(fb0), .PC(pc), .PCB(pcb));
  pal_buf_p1 s1 (.A(f0), .AB(fb0), .F(f1), .FB(fb1), .PC(pc), .PCB(pcb));
  pal_buf_p0 s2 (.A(f1), .AB(fb1), .F(f2), .FB(fb2), .PC(pc), .PCB(pcb));
  pal_buf_p1 s3 (.A(f2), .AB(fb2), .F(f), .FB(fb), .PC(pc), .PCB(pcb));
endmodule
"""


def check(lib: pathlib.Path) -> tuple[bool, str]:
    L = libparse.parse(lib)
    cell = L.one("cell", "pal_buf_p0")
    pc = cell.one("pin", "PC") if cell else None
    period = float(pc.attrs.get("min_period", 100)) if pc else 100.0
    tr = float(pc.attrs.get("max_transition", 1)) if pc else 1.0
    with tempfile.TemporaryDirectory() as d:
        d = pathlib.Path(d)
        (d / "top.v").write_text(VERILOG)
        (d / "t.tcl").write_text(f"""read_liberty {lib}
read_verilog top.v
link_design top
create_clock -name pc -period {period} -waveform {{0 {period/2}}} [get_ports pc]
create_clock -name pcb -period {period} -waveform {{{period/2} {period}}} [get_ports pcb]
set_propagated_clock [all_clocks]
set_input_transition {tr} [get_ports {{pc pcb}}]
set_output_delay 0 -clock pc [get_ports {{f fb}}]
report_checks -path_delay max -digits 3
""")
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "t.tcl"], cwd=d,
                           capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    bad = [ln for ln in out.splitlines() if "warning" in ln.lower() or "error" in ln.lower()]
    ok = r.returncode == 0 and not bad and "slack" in out
    return ok, out


def main(argv=None):
    libs = [pathlib.Path(p) for p in (argv if argv is not None else sys.argv[1:])] or \
        [ngspice.ROOT / "liberty/acorn_pal_tt.lib", ngspice.ROOT / "liberty/acorn_pal_ss.lib"]
    if not shutil.which("sta"):
        print("stacheck: sta (OpenSTA) not on PATH", file=sys.stderr)
        return 2
    fails = 0
    for lib in libs:
        ok, out = check(lib)
        print(f"stacheck: {lib}: {'PASS' if ok else 'FAIL'}")
        if not ok:
            print(out)
            fails += 1
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
