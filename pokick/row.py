# Row template numbers

import argparse
import ast
import operator
import re
import sys
from pathlib import Path

import klayout.db as db

from pokick import lef

TEMPLATE = Path(__file__).resolve().parent.parent / "layout" / "row.rb"

# SG13G2 Layout Rules values, in um
RULES = {
    "M1.a": 0.16, "M1.b": 0.18, "M1.e width": 0.30, "Act.b": 0.21,
    "TGO.a": 0.27, "TGO.c": 0.34, "NW.c1": 0.62, "NW.d1": 0.62, "NW.e1": 0.62, "NW.f1": 0.62,
    "NW.b1": 1.80, "pSD.a": 0.31, "pSD.i1": 0.40, "pSD.j1": 0.40, "pSD.d1": 0.03,
    "NBL.a": 1.00, "NBL.c": 3.20, "NBL.d": 2.20, "LU.a": 20.0, "LU.b": 20.0,
}

# Inset of the nBuLay that the kit generates inside NWell, SG13G2 Layout Rules, Section 4.2
GENERATED_NBULAY_INSET = 1.00

# Thick-oxide rating of the SG13G2 Process Specification, Sections 2.4 and 2.5
RATED_LENGTH = {"NMOS": 0.60, "PMOS": 0.50}

KIT_ROW_HEIGHT = 3.78
TRACK_WIRE = 0.16
LAYERS = {"metal1": (8, 0), "nwell": (31, 0), "psd": (14, 0), "nbulay": (32, 0), "thickgateox": (44, 0)}
TAP = "tap"
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class RowError(Exception):
    pass


def evaluate(node, numbers, where):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id in numbers:
        return numbers[node.id]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](evaluate(node.left, numbers, where), evaluate(node.right, numbers, where))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -evaluate(node.operand, numbers, where)
    raise RowError(f"{where}: cannot read the value")


def read_template(path=TEMPLATE):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeError) as error:
        raise RowError(f"{path}: cannot read the row template ({error.__class__.__name__})") from None

    # Read every upper-case numeric constant
    numbers = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.fullmatch(r"\s*([A-Z][A-Z_]*)\s*=\s*([^#{\[\"]+?)\s*", line)
        if not match:
            continue
        where = f"{path}:{number}"
        try:
            tree = ast.parse(match[2], mode="eval")
        except SyntaxError:
            raise RowError(f"{where}: cannot read the value") from None
        numbers[match[1]] = round(evaluate(tree.body, numbers, where), 6)

    missing = sorted(set(NAMES) - set(numbers))
    if missing:
        raise RowError(f"{path}: no value for {', '.join(missing)}")
    return numbers


NAMES = [
    "SITE_WIDTH", "ROW_HEIGHT", "TRACK_PITCH", "RAIL_WIDTH", "NMOS_BOTTOM", "NWELL_BOTTOM",
    "NMOS_TOP_LIMIT", "PMOS_BOTTOM_LIMIT", "PMOS_TOP", "PSD_BOTTOM", "ACTIV_SIDE_MARGIN",
    "TAP_SITES", "PTAP_X", "PTAP_Y", "PTAP_WIDTH", "PTAP_LENGTH",
    "NTAP_X", "NTAP_Y", "NTAP_WIDTH", "NTAP_LENGTH", "TAP_SPACING", "NMOS_LENGTH", "PMOS_LENGTH",
    "POCKET_VSS_INSET", "VDD_STRIP", "N_POCKET_VDD_INSET",
]


def conditions(n):
    tap_width = n["TAP_SITES"] * n["SITE_WIDTH"]
    track_one_space = n["TRACK_PITCH"] - TRACK_WIRE / 2 - n["RAIL_WIDTH"] / 2
    hole_left = n["NTAP_X"] - RULES["pSD.d1"]
    hole_right = n["NTAP_X"] + n["NTAP_WIDTH"] + RULES["pSD.d1"]

    # Each entry: rule, what is held, value, limit, sense
    return [
        ("row", "height in Metal1 tracks", n["ROW_HEIGHT"] / n["TRACK_PITCH"], 18, "=="),
        ("row", "height in kit rows", n["ROW_HEIGHT"] / KIT_ROW_HEIGHT, 2, "=="),
        ("M1.a", "rail width", n["RAIL_WIDTH"], RULES["M1.a"], ">="),
        ("M1.e", "rail width, below the wide-line threshold", n["RAIL_WIDTH"], RULES["M1.e width"], "<="),
        ("M1.b", "space from a rail to a wire on track 1", track_one_space, RULES["M1.b"], ">="),
        ("TGO.c", "NMOS Activ above the ThickGateOx edge", n["NMOS_BOTTOM"], RULES["TGO.c"], ">="),
        ("NW.d1", "NWell above the highest NMOS Activ", n["NWELL_BOTTOM"] - n["NMOS_TOP_LIMIT"], RULES["NW.d1"], ">="),
        ("NW.c1", "lowest PMOS Activ inside the NWell", n["PMOS_BOTTOM_LIMIT"] - n["NWELL_BOTTOM"], RULES["NW.c1"], ">="),
        ("NW.c1", "highest PMOS Activ inside the NWell", n["ROW_HEIGHT"] - n["PMOS_TOP"], RULES["NW.c1"], ">="),
        ("pSD.i1", "pSD below the lowest PMOS gate", n["PMOS_BOTTOM_LIMIT"] - n["PSD_BOTTOM"], RULES["pSD.i1"], ">="),
        ("pSD.i1", "pSD above the highest PMOS gate", n["ROW_HEIGHT"] - n["PMOS_TOP"], RULES["pSD.i1"], ">="),
        ("pSD.j1", "pSD above the highest NMOS gate", n["PSD_BOTTOM"] - n["NMOS_TOP_LIMIT"], RULES["pSD.j1"], ">="),
        ("Act.b", "Activ space across a cell edge", 2 * n["ACTIV_SIDE_MARGIN"], RULES["Act.b"], ">="),
        ("rating", "NMOS gate length", n["NMOS_LENGTH"], RATED_LENGTH["NMOS"], ">="),
        ("rating", "PMOS gate length", n["PMOS_LENGTH"], RATED_LENGTH["PMOS"], ">="),
        ("TGO.a", "substrate tie above the ThickGateOx edge", n["PTAP_Y"], RULES["TGO.a"], ">="),
        ("NW.f1", "substrate tie below the NWell", n["NWELL_BOTTOM"] - n["PTAP_Y"] - n["PTAP_LENGTH"], RULES["NW.f1"], ">="),
        ("Act.b", "substrate tie inside the tap's sides",
         min(n["PTAP_X"], tap_width - n["PTAP_X"] - n["PTAP_WIDTH"]), n["ACTIV_SIDE_MARGIN"], ">="),
        ("NW.e1", "NWell tie above the NWell edge", n["NTAP_Y"] - n["NWELL_BOTTOM"], RULES["NW.e1"], ">="),
        ("NW.e1", "NWell tie below the NWell edge", n["ROW_HEIGHT"] - n["NTAP_Y"] - n["NTAP_LENGTH"], RULES["NW.e1"], ">="),
        ("NW.e1", "NWell tie inside the tap's sides",
         min(n["NTAP_X"], tap_width - n["NTAP_X"] - n["NTAP_WIDTH"]), RULES["NW.e1"], ">="),
        ("pSD.a", "pSD beside the NWell tie's opening", min(hole_left, tap_width - hole_right), RULES["pSD.a"], ">="),
        ("LU.a", "farthest P+ Activ from an NWell tie", (n["TAP_SPACING"] - n["NTAP_WIDTH"]) / 2, RULES["LU.a"], "<="),
        ("LU.b", "farthest N+ Activ from a substrate tie", (n["TAP_SPACING"] - n["PTAP_WIDTH"]) / 2, RULES["LU.b"], "<="),
        ("NW.b1", "pocket to a flipped neighbour's pocket across VSS", 2 * n["POCKET_VSS_INSET"], RULES["NW.b1"], ">="),
        ("NW.b1", "N pocket to the next row's NWell across VDD", n["N_POCKET_VDD_INSET"], RULES["NW.b1"], ">="),
        ("NBL.a", "nBuLay strip along the VDD edge", n["VDD_STRIP"], RULES["NBL.a"], ">="),
        ("generated nBuLay", "NWell strip, so that a flipped band's nBuLay reaches the VDD edge",
         n["VDD_STRIP"], GENERATED_NBULAY_INSET, ">="),
        ("NBL.d", "N pocket to the nBuLay strip", n["N_POCKET_VDD_INSET"] - n["VDD_STRIP"], RULES["NBL.d"], ">="),
        ("NW.b1", "N pocket to the NWell strip", n["N_POCKET_VDD_INSET"] - n["VDD_STRIP"], RULES["NW.b1"], ">="),
    ]


def violations(numbers):
    failed = []
    for rule, held, value, limit, sense in conditions(numbers):
        value = round(value, 6)
        met = {">=": value >= limit, "<=": value <= limit, "==": abs(value - limit) < 1e-6}[sense]
        if not met:
            failed.append(f"{rule}: {held} is {value:g} um, the rule wants {sense} {limit:g}")
    return failed


# Built cells against the template

def read_gds(path):
    try:
        layout, top = lef.read_cell(str(path))
        outline = lef.outline(lef.shown_path(str(path)), layout, top)
    except lef.LefError as error:
        raise RowError(str(error)) from None
    return layout, top, outline


def layer_region(layout, cell, key):
    return lef.region(layout, cell, LAYERS[key]).merged()


def cell_violations(path, numbers):
    layout, cell, outline = read_gds(path)
    dbu = layout.dbu
    scale = lambda value: int(round(value / dbu))
    width, height = outline.width(), outline.height()
    failed = []

    # Compare rails, wells, pSD and ThickGateOx with the template
    half = scale(numbers["RAIL_WIDTH"] / 2)
    expected = {
        "rail VSS": db.Box(0, -half, width, half),
        "rail VDD": db.Box(0, height - half, width, height + half),
    }
    bands = {
        "nwell": db.Box(0, scale(numbers["NWELL_BOTTOM"]), width, height),
        "psd": db.Box(0, scale(numbers["PSD_BOTTOM"]), width, height),
        "thickgateox": db.Box(0, 0, width, height),
    }
    metal1 = layer_region(layout, cell, "metal1")
    for name, box in expected.items():
        if not (db.Region(box) - metal1).is_empty():
            failed.append(f"{name} does not cover {box.to_dtype(dbu)}")

    # Hold each band to its edges along both cell sides
    for key, box in bands.items():
        region = layer_region(layout, cell, key)
        for x in (0, width - 1):
            strip = db.Region(db.Box(x, outline.bottom - scale(1), x + 1, outline.top + scale(1)))
            if not ((strip & region) ^ (strip & db.Region(box))).is_empty():
                failed.append(f"{key} at the side x = {x * dbu:g} um leaves the band {box.to_dtype(dbu)}")
        if not (region - db.Region(outline)).is_empty():
            failed.append(f"{key} crosses the outline")

    # Refuse any nBuLay in the tap. Taps abut, and the 1.92 um tap leaves two nBuLay of the
    # 1.00 um NBL.a width at most 0.92 um apart, where NBL.b asks for 1.5 um.
    if cell.name == TAP:
        nbulay = layer_region(layout, cell, "nbulay")
        if not nbulay.is_empty():
            failed.append(f"nbulay in the tap at {nbulay.bbox().to_dtype(dbu)}, two abutted taps break NBL.b")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pokick.row")
    parser.add_argument("gds", nargs="*", help="built cells to hold to the template")
    arguments = parser.parse_args(argv)
    try:
        numbers = read_template()
        failed = violations(numbers)
        print(f"row: template: {len(conditions(numbers))} rules, {len(failed)} broken")
        for line in failed:
            print(f"row: template: {line}")
        for path in arguments.gds:
            broken = cell_violations(path, numbers)
            print(f"row: {path}: {'follows the template' if not broken else 'breaks it'}")
            for line in broken:
                print(f"row: {path}: {line}")
            failed += broken
    except RowError as error:
        print(f"row: ERROR: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
