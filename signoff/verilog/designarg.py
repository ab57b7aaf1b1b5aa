"""The --design / --stages options every Verilog-side CLI shares: --design NAME is one of
acorn/designs.py's DESIGNS (default pal_chain8); --stages N with the default design makes
the N-stage chain pal_chain<N> (as `--stages 8` always did); with another design it must
equal its stage count."""
from acorn import designs, library

DEFAULT = "pal_chain8"


def add(ap):
    ap.add_argument("--design", default=DEFAULT,
                    help=f"a design of acorn/designs.py ({', '.join(designs.DESIGNS)}; default {DEFAULT})")
    ap.add_argument("--stages", type=int,
                    help=f"with the default design: an N-stage chain pal_chain<N>")


def get(a):
    return design(a.design, a.stages)


def design(name=DEFAULT, stages=None):
    if name == DEFAULT and stages is not None:
        if stages < 1:
            raise ValueError(f"--stages must be >= 1, got {stages}")
        return designs.chain(stages)
    try:
        d = designs.get(name)
    except library.CellError as e:
        raise ValueError(f"design {name}: {e}") from None
    if stages is not None and stages != len(d.stages):
        raise ValueError(f"--stages {stages}: design {name} has {len(d.stages)} stages")
    return d
