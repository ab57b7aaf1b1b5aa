"""Write acorn/rules_kit.py from the kit's tech JSON: rule names and values, never retyped.

Usage: python scripts/make_rules.py [OUT]   (default acorn/rules_kit.py)
Only the rule families that our generators draw with are taken.
"""
import json
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from acorn import kit  # noqa: E402

# Families we draw: Activ, GatPoly, pSD, NWell, Cont, Metal1..Metal3 (M1, Mn), Via1..Via2 (V1, Vn).
LAYERS = ("Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell", "Metal1", "Via1", "Metal2",
          "Via2", "Metal3", "TEXT", "prBoundary", "ThickGateOx", "Substrate")
LYP = "libs.tech/klayout/tech/sg13g2.lyp"
FAMILIES = ("grid", "NW", "Act", "Gat", "pSD", "Cnt", "M1", "V1", "Mn", "Vn", "LU")


TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
ROW_CELL = "sg13g2_fill_1"  # the kit's simplest cell: its rails, taps and wells define a row


def kit_row_facts() -> list:
    """Site size from the kit's tech LEF; rail, tap strip and NWell band from the kit's filler GDS."""
    import klayout.db as db
    lef = kit.path(TECH_LEF)
    m = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S)
    if not m:
        sys.exit(f"{lef}: no SITE CoreSite SIZE found")
    ly = db.Layout()
    gds = kit.path(kit.STDCELL_GDS)
    ly.read(str(gds))
    cell = ly.cell(ROW_CELL)
    if cell is None:
        sys.exit(f"{gds}: no cell {ROW_CELL}")

    def box(layer, pick):
        boxes = [s.bbox() for s in cell.shapes(ly.layer(*layer)).each() if not s.is_text()]
        if not boxes:
            sys.exit(f"{gds}: {ROW_CELL} has no shape on {layer}")
        return pick(boxes)

    dbu = ly.dbu
    lowest = lambda bs: min(bs, key=lambda b: b.bottom)  # noqa: E731
    rail = box((8, 0), lowest)
    nw = box((31, 0), lowest)
    tap = box((1, 0), lowest)
    psd = box((14, 0), lowest)
    # the most any kit cell pushes a layer past its boundary into a neighbour
    over = {}
    bnd_li = ly.layer(189, 4)
    for c in ly.each_cell():
        bnd = c.bbox_per_layer(bnd_li)
        if bnd.empty():
            continue
        for key, layer in (("psd", (14, 0)), ("nwell", (31, 0))):
            b = c.bbox_per_layer(ly.layer(*layer))
            if not b.empty():
                over[key] = max(over.get(key, 0), bnd.left - b.left, b.right - bnd.right)
    return [
        "",
        f"# Row facts: SITE CoreSite from $PDK_ROOT/{kit.KIT_NAME}/{TECH_LEF};",
        f"# rails, taps and NWell from {ROW_CELL} in $PDK_ROOT/{kit.KIT_NAME}/{kit.STDCELL_GDS}.",
        f"ROW_site_w = {float(m.group(1))!r}",
        f"ROW_h = {float(m.group(2))!r}",
        f"ROW_rail_w = {round(rail.height() * dbu, 4)!r}",
        f"ROW_tap_h = {round(tap.height() * dbu, 4)!r}",
        f"ROW_tap_psd_h = {round(psd.height() * dbu, 4)!r}",
        f"ROW_tap_psd_overhang = {round(-psd.left * dbu, 4)!r}",
        f"ROW_nwell_y0 = {round(nw.bottom * dbu, 4)!r}",
        f"ROW_nwell_overhang = {round(-nw.left * dbu, 4)!r}",
        "# the largest side overhang of any kit cell: what a kit neighbour may put in our cell",
        f"ROW_max_psd_overhang = {round(over['psd'] * dbu, 4)!r}",
        f"ROW_max_nwell_overhang = {round(over['nwell'] * dbu, 4)!r}",
    ]


def main(out: str) -> None:
    src = kit.path(kit.TECH_JSON)
    try:
        rules = json.loads(src.read_text())["drc_rules"]
    except (ValueError, KeyError) as e:
        sys.exit(f"{src}: not a tech JSON with drc_rules ({e})")
    keep = {k: v for k, v in rules.items()
            if re.match(r"^(%s)(_|$)" % "|".join(FAMILIES), k) and isinstance(v, (int, float))}
    lines = [
        '"""Kit rule values (um, um2), written by scripts/make_rules.py from',
        f"   $PDK_ROOT/{kit.KIT_NAME}/{kit.TECH_JSON}. Do not edit: regenerate.",
        '   Names are the kit\'s, with "." written "_" (Act.b -> Act_b)."""',
        "",
    ]
    lines += [f"{k} = {v!r}" for k, v in sorted(keep.items())]
    lyp = kit.path(LYP)
    pairs = re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)", lyp.read_text())
    if not pairs:
        sys.exit(f"{lyp}: no <name>/<source> layer entries found")
    lines += ["", f"# Layers (layer, datatype) from $PDK_ROOT/{kit.KIT_NAME}/{LYP}, as NAME_PURPOSE."]
    for name, layer, dt in pairs:
        base, _, purpose = name.partition(".")
        if base in LAYERS:
            lines.append(f"{base}_{purpose} = ({layer}, {dt})")
    lines += kit_row_facts()
    pathlib.Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "acorn/rules_kit.py")
