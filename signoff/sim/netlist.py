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


_MLINE = re.compile(r"^\s*[mM]")


MAGIC_HEADER = "* NGSPICE file created from"     # first line of Magic's ext2spice output

# pre_layout of every lv MOS call in an EXTRACTED netlist (one place; hand CDL keeps the
# model default, 1). The kit's lv models add, with pre_layout=1, about 9 nm of gate overlap
# (lov) and a longer charge length (dlq): what the model expects a layout extractor to add
# otherwise. Measured (ngspice AC, tt, W=2.5u L=0.13u nmos): Cgd 1.51 fF (1) vs 1.20 fF (0)
# off, 2.48 vs 1.84 fF on; Cgg 3.26 vs 2.56 fF off, 4.99 vs 3.69 fF on. Magic's IHP deck
# extracts no gate-poly-to-diffusion coupling (the gate is the device): the same 2.5 um
# device's extracted gate-to-S/D coupling was 0.018 + 0.025 fF, so with 0 about 0.7-1.3 fF
# of real gate capacitance per device would be counted by nothing. On the extracted
# 8-stage chain (old 4-device cell, 200 steps a period, two terminating stages, warm-up
# 9.5, two pattern repeats) pre_layout=0 read 18-22 % less energy and 3-8 mV lower margins
# (energy fJ per stage per cycle 1 vs 0: tt 27 C 10 MHz 1.285 vs 1.051, ss 27 C 10 MHz 2.282
# vs 1.928, tt 1 MHz 1.170 vs 0.967; worst margin half rise -> peak: tt 180 vs 176 mV, ss 51
# vs 43 mV). We keep 1 and write it on every extracted call, so the choice is visible in
# every run folder and changes here only.
EXTRACTED_PRE_LAYOUT = 1
_LVMOS = re.compile(r"\s(sg13_lv_[np]mos)(\s|$)", re.I)


def extracted(lines: list[str]) -> bool:
    """A layout-extracted netlist (Magic ext2spice): its first non-blank line is Magic's."""
    first = next((ln.strip() for ln in lines if ln.strip()), "")
    return first.lower().startswith(MAGIC_HEADER.lower())


def ngspice_copy(src: pathlib.Path, dst: pathlib.Path, pre_layout: int | None = None,
                 rename: dict | None = None) -> int:
    """Write an ngspice-ready copy of src to dst. Returns how many M lines became X calls.
    In an extracted netlist every lv MOS call gets pre_layout=EXTRACTED_PRE_LAYOUT (unless
    the argument or the line says otherwise); a hand CDL is left at the model default.
    rename: {subckt name lowercased: new name} for definitions and calls (see renames)."""
    src = pathlib.Path(src)
    lines = _logical_lines(src.read_text(errors="replace"))
    if pre_layout is None and extracted(lines):
        pre_layout = EXTRACTED_PRE_LAYOUT
    n = 0
    out = [f"* ngspice copy of {src} (M device lines -> X subcircuit calls"
           + ("" if pre_layout is None else f"; lv MOS pre_layout={pre_layout}") + ")"]
    for line in lines:
        s = line.strip()
        if s.lower() in (".end",):
            continue
        if _MLINE.match(line):
            i = line.index(line.lstrip()[0])
            line = line[:i] + "X" + line[i:]
            n += 1
        if rename:
            line = _renamed(line, rename)
        if (pre_layout is not None and not s.startswith("*") and _LVMOS.search(line)
                and "pre_layout" not in line.lower()):
            line += f" pre_layout={int(pre_layout)}"
        out.append(line)
    pathlib.Path(dst).write_text("\n".join(out) + "\n")
    return n


def renames(paths) -> list[dict]:
    """Per file, {subckt name lowercased: new name} for every subckt an EARLIER file already
    defines (ngspice keeps the first definition of a name and ignores the rest)."""
    seen, out = set(), []
    for i, p in enumerate(paths):
        names = list(subckt_ports(p))
        out.append({n.lower(): f"{n}__f{i}" for n in names if n.lower() in seen})
        seen |= {n.lower() for n in names}
    return out


def _renamed(line: str, rename: dict) -> str:
    """.subckt/.ends names and X-call subckt names (the last token before the parameters)."""
    tok = line.split()
    if not tok:
        return line
    head = tok[0].lower()
    if head in (".subckt", ".ends") and len(tok) > 1:
        at = 1
    elif head.startswith("x"):
        at = next((j for j, t in enumerate(tok) if "=" in t), len(tok)) - 1
        if at < 1:
            return line
    else:
        return line
    new = rename.get(tok[at].lower())
    if new is None:
        return line
    tok[at] = new
    return " ".join(tok)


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
