"""The library's cells: one entry a generator. Every build and check walks this list."""
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]

# generator folder -> the cells (phase forms) it makes
GENERATORS = {
    "pal_buf": ["pal_buf_p0", "pal_buf_p1"],
}


def generator(name):
    """Import cells/<name>/<name>.py as a module."""
    path = ROOT / "cells" / name / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"acorn_cell_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def cells():
    """[(generator name, cell name, phase)] in a fixed order."""
    out = []
    for gen, names in GENERATORS.items():
        for n in names:
            out.append((gen, n, n.rsplit("_", 1)[1]))
    return out


def cdl(gen):
    return ROOT / "cells" / gen / f"{gen}.cdl"
