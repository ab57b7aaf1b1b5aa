"""Write a design's CDL (the LVS schematic of a chain or block layout assembled by script):
the cells' hand CDLs included, one subcircuit of X calls in the cells' port order.

    $PYTHON_EXE -m acorn.design_cdl DESIGN OUT.cdl
"""
import pathlib
import sys

from acorn import designs, library


def ports(design: designs.Design) -> list:
    """Top ports: every primary input pair, every stage's outputs, the clocks and rails."""
    out = [n for t, c, _, _ in design.inputs for n in (t, c)]
    out += [n for _, t, c in design.outputs() for n in (t, c)]
    return out + list(library.CLOCKS) + list(library.SUPPLIES)


def text(design: designs.Design) -> str:
    cells = []
    for s in design.stages:
        c, _ = s.form
        if c not in cells:
            cells.append(c)
    L = [f"* {design.name}: generated from acorn/designs.py by acorn/design_cdl.py; do not edit.",
         *(f".INCLUDE {c.cdl}" for c in cells), "",
         f".SUBCKT {design.name} {' '.join(ports(design))}"]
    for s in design.stages:
        c, _ = s.form
        conn = {**s.conn, **{p: p for p in library.CLOCKS + library.SUPPLIES}}
        L.append(f"X{s.inst} {' '.join(conn[p] for p in c.ports)} {s.cell}")
    L += [f".ENDS {design.name}", ""]
    return "\n".join(L)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    try:
        d = designs.get(argv[1])
    except (ValueError, library.CellError) as e:
        sys.exit(f"design_cdl: {e}")
    out = pathlib.Path(argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text(d))
    tmp.replace(out)


if __name__ == "__main__":
    main(sys.argv)
