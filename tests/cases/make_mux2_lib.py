"""Writes tests/cases/acorn_pal_mux2_made_up_tt.lib: a MADE-UP test input, not a
characterization. It is liberty/acorn_pal_tt_1p20V_27C.lib with, after each pal_buf_<ph>
cell, a pal_mux2_<ph> cell copied from it: pins B and S copies of A, BB and SB copies of
AB, next_state the mux's function (cells/pal_mux2/cell.json). It lets the Verilog flow run
pal_mux2 before its real Liberty exists (tests/test_verilog_mux.py).

    $PYTHON_EXE tests/cases/make_mux2_lib.py
"""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[2]
SRC = ROOT / "liberty" / "acorn_pal_tt_1p20V_27C.lib"
OUT = pathlib.Path(__file__).with_name("acorn_pal_mux2_made_up_tt.lib")
HEADER = """/* MADE-UP TEST INPUT, NOT A CHARACTERIZATION (tests/cases/make_mux2_lib.py wrote it).
   liberty/acorn_pal_tt_1p20V_27C.lib with hand-made pal_mux2_p0/p1 cells: pal_buf's groups
   copied with renamed pins (B, S as A; BB, SB as AB; next_state the mux's function). Its
   pal_mux2 numbers are pal_buf's, not pal_mux2's: use it only to exercise the Verilog flow. */
"""


def group(text, start):
    """(start, end) of the brace group whose header begins at start."""
    i = text.index("{", start) + 1
    depth = 1
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return start, i


def mux_of(buf, ph):
    cell = buf.replace(f"cell (pal_buf_{ph})", f"cell (pal_mux2_{ph})", 1)
    cell = cell.replace('next_state : "A";', 'next_state : "(A & S) | (B & !S)";')
    for src, copies in (("A", ("B", "S")), ("AB", ("BB", "SB"))):
        m = re.search(rf"\n(\s*)pin \({src}\) \{{", cell)
        s, e = group(cell, m.start() + 1)
        pin = cell[s - 1:e]
        extra = "".join(pin.replace(f"pin ({src})", f"pin ({c})", 1) for c in copies)
        cell = cell[:e] + extra + cell[e:]
    return cell


def main():
    text = SRC.read_text()
    body = text[text.index("*/") + 2:].lstrip("\n")
    for ph in ("p1", "p0"):            # from the end, so offsets stay valid
        m = re.search(rf"\n\s*cell \(pal_buf_{ph}\) \{{", body)
        s, e = group(body, m.start() + 1)
        body = body[:e] + "\n" + mux_of(body[m.start() + 1:e], ph) + body[e:]
    OUT.write_text(HEADER + body)
    print(OUT)


if __name__ == "__main__":
    main()
