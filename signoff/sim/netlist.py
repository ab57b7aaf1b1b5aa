"""Read .subckt port lists from any SPICE netlist (hand CDL or Magic ext2spice) and write
an ngspice-ready copy: M-prefixed device lines become X-prefixed subcircuit calls (the
kit's MOS models are subcircuits), .end lines are dropped. Pins are matched by NAME."""
import pathlib
import re


class NetlistError(SystemExit):
    pass


def _logical_lines(text: str) -> list[str]:
    """Join '+' continuation lines; keep comments as they are."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line)
    return out


def subckt_ports(path: pathlib.Path) -> dict[str, list[str]]:
    """{subckt name (as written): [port names in order]} for every .subckt in the file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    ports: dict[str, list[str]] = {}
    for line in _logical_lines(path.read_text(errors="replace")):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            if len(tok) < 2:
                raise NetlistError(f"{path}: .subckt line without a name: {line!r}")
            # parameters (name=value, PARAMS:) are not ports
            pins = []
            for t in tok[2:]:
                if "=" in t or t.lower() in ("params:", "param:"):
                    break
                pins.append(t)
            ports[tok[1]] = pins
    return ports


def find_subckt(paths, name: str) -> tuple[pathlib.Path, str, list[str]]:
    """Locate subckt `name` (case-insensitive) in the given files: (file, exact name, ports)."""
    for p in paths:
        for sub, pins in subckt_ports(p).items():
            if sub.lower() == name.lower():
                return pathlib.Path(p), sub, pins
    raise NetlistError(f"subckt {name!r} not found in {', '.join(str(p) for p in paths)}")


_MLINE = re.compile(r"^\s*[mM]")


def ngspice_copy(src: pathlib.Path, dst: pathlib.Path) -> int:
    """Write an ngspice-ready copy of src to dst. Returns how many M lines became X calls."""
    src = pathlib.Path(src)
    n = 0
    out = [f"* ngspice copy of {src} (M device lines -> X subcircuit calls)"]
    for line in _logical_lines(src.read_text(errors="replace")):
        s = line.strip()
        if s.lower() in (".end",):
            continue
        if _MLINE.match(line):
            i = line.index(line.lstrip()[0])
            line = line[:i] + "X" + line[i:]
            n += 1
        out.append(line)
    pathlib.Path(dst).write_text("\n".join(out) + "\n")
    return n


def call(inst: str, sub: str, ports: list[str], conn: dict[str, str]) -> str:
    """An X call of `sub` with nets given by pin NAME (case-insensitive); every port must be given."""
    low = {k.lower(): v for k, v in conn.items()}
    missing = [p for p in ports if p.lower() not in low]
    if missing:
        raise NetlistError(f"subckt {sub}: no connection for port(s) {', '.join(missing)} "
                           f"(ports: {' '.join(ports)})")
    extra = set(low) - {p.lower() for p in ports}
    if extra:
        raise NetlistError(f"subckt {sub}: has no port(s) {', '.join(sorted(extra))} "
                           f"(ports: {' '.join(ports)})")
    return f"{inst} " + " ".join(low[p.lower()] for p in ports) + f" {sub}"
