# rcload against its hand calculation

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Kit numbers at the best, typical and worst corner, from the minimum, target and maximum
# of the SG13G2 Process Specification, which the kit's corner models and Magic's corner rules follow
CORNERS = ("bcs", "typ", "wcs")
METAL2_SHEET_OHM = (0.073, 0.088, 0.103)            # RSMET2, Section 2.13
VIA_OHM = {
    "Via2": (5.0, 9.0, 20.0),                       # RVIA2, Section 2.14
    "Via3": (5.0, 9.0, 20.0),                       # RVIA3, Section 2.14
    "Via4": (5.0, 9.0, 20.0),                       # RVIA4, Section 2.14
    "TopVia1": (1.0, 2.2, 4.0),                     # RTV1, Section 2.14
}
MIM_AREA_FF_PER_UM2 = (1.35, 1.5, 1.65)             # CMIMA, Section 2.12
MIM_PERIMETER_FF_PER_UM = 0.040                     # CMIMP, Section 2.12, a target only

# Typical wire capacitance of Metal2 to the substrate, from libs.tech/magic/ihp-sg13g2-extract.tech
METAL2_AREA_FF_PER_UM2 = 0.018180                   # metal2 defaultareacap
METAL2_FRINGE_FF_PER_UM = 0.034798                  # metal2 defaultperimeter

# The corner square of a right-angle bend counts as 0.56 squares
CORNER_SQUARES = 0.56

# Re(Z) and Im(Z) give R and C of a wire and its load to 0.3% while omega R C stays under 0.05
MAX_OMEGA_RC = 0.05

LAYERS = {
    "Metal2": (10, 0), "Metal2 label": (10, 25), "MIM": (36, 0),
    "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
}
INPUT = "A"
CELL = "rcload"


class RcloadError(Exception):
    pass


@dataclass(frozen=True)
class Wire:
    width_um: float
    squares: float
    bends: int
    footprint_area_um2: float
    footprint_perimeter_um: float


@dataclass(frozen=True)
class Geometry:
    wire: Wire
    mim_width_um: float
    mim_length_um: float
    cuts: dict


# Impedance

def read_impedance(path):
    """Frequency and input impedance from wrdata's columns of v(a) and i(vin), each as real and imaginary."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RcloadError(f"{path}: {error.strerror}") from None
    if len(lines) != 2:
        raise RcloadError(f"{path}: {len(lines)} lines where a header and one frequency are expected")
    names = lines[0].split()
    if names != ["frequency", "v(a)", "v(a)", "i(vin)", "i(vin)"]:
        raise RcloadError(f"{path}: header is not frequency, v(a) and i(vin) as complex columns: {lines[0]!r}")
    fields = lines[1].split()
    if len(fields) != len(names):
        raise RcloadError(f"{path}:2: {len(fields)} fields where {len(names)} are expected")
    try:
        frequency, v_real, v_imaginary, i_real, i_imaginary = (float(field) for field in fields)
    except ValueError:
        raise RcloadError(f"{path}:2: not a number: {lines[1]!r}") from None

    # Take the current into the load, which is opposite to ngspice's current through the source
    current = -complex(i_real, i_imaginary)
    if current == 0:
        raise RcloadError(f"{path}: no current flows into the load")
    return frequency, complex(v_real, v_imaginary) / current


def resistance_capacitance(frequency, impedance):
    """Series R and C of a load from its impedance at one low frequency."""
    values = (frequency, impedance.real, impedance.imag)
    if not all(math.isfinite(value) for value in values):
        raise RcloadError(f"impedance {impedance} at {frequency} Hz is not finite")
    if frequency <= 0:
        raise RcloadError(f"frequency {frequency} Hz is not positive")
    if impedance.imag >= 0:
        raise RcloadError(f"impedance {impedance:.6g} ohm is not capacitive")
    if impedance.real <= 0:
        raise RcloadError(f"impedance {impedance:.6g} ohm has no positive resistance")
    omega = 2 * math.pi * frequency
    resistance = impedance.real
    capacitance = -1 / (omega * impedance.imag)
    if omega * resistance * capacitance > MAX_OMEGA_RC:
        raise RcloadError(f"omega R C is {omega * resistance * capacitance:.3g} at {frequency:.4g} Hz, "
                          f"above {MAX_OMEGA_RC}; measure at a lower frequency")
    return resistance, capacitance


# Drawn geometry

def bends(polygon):
    """Inner corners of a polygon with right angles only, one for each bend of a wire."""
    points = list(polygon.each_point_hull())
    turns = []
    for index, point in enumerate(points):
        before, after = points[index - 1], points[(index + 1) % len(points)]
        incoming = (point.x - before.x, point.y - before.y)
        outgoing = (after.x - point.x, after.y - point.y)
        if incoming[0] and incoming[1] or outgoing[0] and outgoing[1]:
            raise RcloadError(f"the wire has an edge that is not horizontal or vertical near ({point.x}, {point.y})")
        turns.append(incoming[0] * outgoing[1] - incoming[1] * outgoing[0])
    signed_area = sum(a.x * b.y - b.x * a.y for a, b in zip(points, points[1:] + points[:1]))
    return sum(1 for turn in turns if turn * signed_area < 0)


def wire_of(polygon, dbu):
    """Width and squares of a wire of one width, from its area and perimeter."""
    if polygon.holes():
        raise RcloadError("the wire encloses a hole")
    area = polygon.area() * dbu * dbu
    half_perimeter = polygon.perimeter() * dbu / 2

    # Solve area = L W and perimeter = 2 L + 2 W, which hold for a wire of any number of right-angle bends
    discriminant = half_perimeter ** 2 - 4 * area
    if area <= 0 or discriminant < 0:
        raise RcloadError(f"a wire of area {area:.4g} um2 and perimeter {2 * half_perimeter:.4g} um has no width")
    width = (half_perimeter - math.sqrt(discriminant)) / 2
    corners = bends(polygon)
    squares = area / width ** 2 - corners * (1 - CORNER_SQUARES)
    box = polygon.bbox()
    return Wire(width_um=width, squares=squares, bends=corners,
                footprint_area_um2=box.width() * box.height() * dbu * dbu,
                footprint_perimeter_um=2 * (box.width() + box.height()) * dbu)


def read_geometry(path):
    if not Path(path).is_file():
        raise RcloadError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RcloadError(f"{path}: {error}") from None
    cell = layout.cell(CELL)
    if cell is None:
        raise RcloadError(f"{path}: no cell {CELL}")
    dbu = layout.dbu

    def region(name):
        layer = layout.find_layer(*LAYERS[name])
        return db.Region() if layer is None else db.Region(cell.begin_shapes_rec(layer)).merged()

    # Find the wire under the input label
    labels = []
    label_layer = layout.find_layer(*LAYERS["Metal2 label"])
    if label_layer is not None:
        shapes = cell.begin_shapes_rec(label_layer)
        while not shapes.at_end():
            if shapes.shape().is_text() and shapes.shape().text_string == INPUT:
                labels.append(shapes.trans() * db.Point(shapes.shape().text_pos))
            shapes.next()
    if len(labels) != 1:
        raise RcloadError(f"{path}: {len(labels)} Metal2 labels {INPUT} where one is expected")
    wires = [polygon for polygon in region("Metal2").each() if polygon.inside(labels[0])]
    if len(wires) != 1:
        raise RcloadError(f"{path}: no Metal2 wire under the label {INPUT}")
    wire = wire_of(wires[0], dbu)

    # Take the capacitor as one MIM rectangle
    plates = list(region("MIM").each())
    if len(plates) != 1 or not plates[0].is_box():
        raise RcloadError(f"{path}: {len(plates)} MIM shapes where one rectangle is expected")
    plate = plates[0].bbox()

    cuts = {name: region(name).count() for name in VIA_OHM}
    return Geometry(wire=wire, mim_width_um=plate.width() * dbu, mim_length_um=plate.height() * dbu, cuts=cuts)


# Hand calculation

def corner_index(kind, corner):
    if corner not in CORNERS:
        raise RcloadError(f"{kind} corner {corner!r} is none of {', '.join(CORNERS)}")
    return CORNERS.index(corner)


def hand(geometry, res="typ", cap="typ"):
    res_index, cap_index = corner_index("res", res), corner_index("cap", cap)
    missing = [name for name, count in geometry.cuts.items() if count == 0]
    if missing:
        raise RcloadError(f"no {', '.join(missing)} cut joins the wire to the capacitor")
    wire = geometry.wire
    serpentine_ohm = METAL2_SHEET_OHM[res_index] * wire.squares
    stack_ohm = sum(VIA_OHM[name][res_index] / count for name, count in geometry.cuts.items())

    width, length = geometry.mim_width_um, geometry.mim_length_um
    mim_ff = (MIM_AREA_FF_PER_UM2[cap_index] * width * length
              + MIM_PERIMETER_FF_PER_UM * 2 * (width + length))

    # Take the serpentine as one plate of its outline, because runs one width apart shield
    # each other's fringe and the gaps between them add area capacitance in its place
    wire_ff = (METAL2_AREA_FF_PER_UM2 * wire.footprint_area_um2
               + METAL2_FRINGE_FF_PER_UM * wire.footprint_perimeter_um)

    # Give the resistance seen at low frequency with the wire's capacitance spread along it,
    # where the extraction puts all of it at the far end
    total_ff = mim_ff + wire_ff
    spread = (mim_ff ** 2 + mim_ff * wire_ff + wire_ff ** 2 / 3) / total_ff ** 2
    return {
        "resistance_ohm": serpentine_ohm + stack_ohm,
        "serpentine_ohm": serpentine_ohm,
        "stack_ohm": stack_ohm,
        "spread_resistance_ohm": serpentine_ohm * spread + stack_ohm * (mim_ff / total_ff) ** 2,
        "capacitance_pf": total_ff / 1000,
        "mim_pf": mim_ff / 1000,
        "wire_pf": wire_ff / 1000,
    }


# Bench post script

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pokick.rcload")
    parser.add_argument("--data", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "rcload_ac.txt",
                        help="the deck's wrdata file, default $SIGNOFF_DIR/rcload_ac.txt")
    parser.add_argument("--gds", default="build/gds/rcload.gds")
    parser.add_argument("--res", default=os.environ.get("SIGNOFF_RES", "typ"),
                        help="resistance corner, bcs, typ or wcs, default $SIGNOFF_RES or typ")
    parser.add_argument("--cap", default=os.environ.get("SIGNOFF_CAP", "typ"),
                        help="capacitance corner, bcs, typ or wcs, default $SIGNOFF_CAP or typ")
    arguments = parser.parse_args(argv)
    try:
        geometry = read_geometry(arguments.gds)
        wire = geometry.wire
        print(f"rcload: {arguments.gds} holds a Metal2 wire {wire.width_um:.3f} um wide of {wire.squares:.1f} squares "
              f"with {wire.bends} bends, a MIM of {geometry.mim_width_um:.3f} um by {geometry.mim_length_um:.3f} um, "
              f"and {', '.join(f'{count} {name}' for name, count in geometry.cuts.items())} cuts")
        values = hand(geometry, arguments.res, arguments.cap)
        print(f"rcload: hand values with res {arguments.res} and cap {arguments.cap}")
        frequency, impedance = read_impedance(arguments.data)
        resistance, capacitance = resistance_capacitance(frequency, impedance)
        print(f"rcload: impedance {impedance.real:.6g} {impedance.imag:+.6g}j ohm at {frequency:.4g} Hz")
    except RcloadError as error:
        print(f"rcload: error: {error}", file=sys.stderr)
        return 1

    print(f"rcload_r_ohm = {resistance:.6g}")
    print(f"rcload_c_pf = {capacitance * 1e12:.6g}")
    print(f"rcload_r_hand_ohm = {values['resistance_ohm']:.6g}")
    print(f"rcload_c_hand_pf = {values['capacitance_pf']:.6g}")
    print(f"rcload_r_ratio = {resistance / values['resistance_ohm']:.6g}")
    print(f"rcload_c_ratio = {capacitance * 1e12 / values['capacitance_pf']:.6g}")
    print(f"rcload_r_serpentine_hand_ohm = {values['serpentine_ohm']:.6g}")
    print(f"rcload_r_stack_hand_ohm = {values['stack_ohm']:.6g}")
    print(f"rcload_r_spread_hand_ohm = {values['spread_resistance_ohm']:.6g}")
    print(f"rcload_c_mim_hand_pf = {values['mim_pf']:.6g}")
    print(f"rcload_c_wire_hand_pf = {values['wire_pf']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
