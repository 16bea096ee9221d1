# Row deck probe cells

import json
import math

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "psd": (14, 0), "nwell": (31, 0), "nbulay": (32, 0),
    "thickgateox": (44, 0), "boundary": (189, 4),
}

# Row template, in um
SITE_WIDTH = 0.48
ROW_HEIGHT = 7.56
NWELL_BOTTOM = 2.64
NMOS_BOTTOM = 0.34
POCKET_VSS_INSET = 0.9
N_POCKET_VDD_INSET = 1.8

# Devices and wells, in um
DIFFUSION = 0.34
POLY_END = 0.18
RING = 1.05
BURIED_INSET = 0.40
ENCLOSURE = 0.62
WELL_SPACE = 1.80
BAND_PIECE = 1.0
HOLE_MARGIN = 0.25
PSD_MARGIN = 0.30
TIE = 0.50
PSD_TIE_MARGIN = 0.03


class Probe:
    def __init__(self, sites, name="probe"):
        self.name = name
        self.width = round(sites * SITE_WIDTH, 3)
        self.regions = {key: db.Region() for key in LAYERS}
        self.add("boundary", 0, 0, self.width, ROW_HEIGHT)

    def box(self, left, bottom, right, top):
        return db.Region(db.DBox(left, bottom, right, top).to_itype(0.001))

    def add(self, layer, left, bottom, right, top):
        self.regions[layer] += self.box(left, bottom, right, top)

    def cut(self, layer, left, bottom, right, top):
        self.regions[layer] -= self.box(left, bottom, right, top)

    def clear(self, layer):
        self.regions[layer] = db.Region()

    # Draw ThickGateOx over the outline and the NWell and pSD bands
    def template(self):
        self.add("thickgateox", 0, 0, self.width, ROW_HEIGHT)
        for layer in ("nwell", "psd"):
            self.add(layer, 0, NWELL_BOTTOM, self.width, ROW_HEIGHT)

    # Leave the bands only at both sides, for a pocket between them
    def split_bands(self):
        for layer in ("nwell", "psd"):
            self.cut(layer, BAND_PIECE, NWELL_BOTTOM, self.width - BAND_PIECE, ROW_HEIGHT)

    def transistor(self, x, y, width, length, fingers=1):
        """Activ with its lower-left corner at (x, y) and its gates as boxes, left to right."""
        right = x + DIFFUSION + fingers * (length + DIFFUSION)
        self.add("activ", x, y, right, y + width)
        gates = []
        for finger in range(fingers):
            left = x + DIFFUSION + finger * (length + DIFFUSION)
            self.add("gatpoly", left, y - POLY_END, left + length, y + width + POLY_END)
            gates.append((left, y, left + length, y + width))
        return (x, y, right, y + width), gates

    def isolbox(self, hole):
        left, bottom, right, top = hole
        self.add("nwell", left - RING, bottom - RING, right + RING, top + RING)
        self.cut("nwell", left, bottom, right, top)
        inset = RING - BURIED_INSET
        self.add("nbulay", left - inset, bottom - inset, right + inset, top + inset)

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        for key, region in self.regions.items():
            cell.shapes(layout.layer(*LAYERS[key])).insert(region.merged())
        layout.write(str(path))
        return path


def sites_for(width):
    return math.ceil(round(width / SITE_WIDTH, 6))


# ThickGateOx against a gate and a tie

def nmos_cell():
    probe = Probe(4)
    probe.template()
    activ, gates = probe.transistor(0.32, NMOS_BOTTOM, 1.0, 0.6)
    return probe, activ, gates[0]


def oxide_from_below(shift):
    """ThickGateOx starting at the gate's lower edge, moved up by shift."""
    probe, activ, gate = nmos_cell()
    probe.cut("thickgateox", 0, 0, probe.width, gate[1] + shift)
    return probe


def oxide_to_gate_side(shift):
    """ThickGateOx ending at the gate's right edge, moved left by shift."""
    probe, activ, gate = nmos_cell()
    probe.cut("thickgateox", gate[2] - shift, 0, probe.width, ROW_HEIGHT)
    return probe


def gate_hole():
    probe, activ, gate = nmos_cell()
    probe.cut("thickgateox", *gate)
    return probe


def tie_oxide_from_below(shift):
    """Substrate tie with ThickGateOx starting at its lower edge, moved up by shift."""
    probe = Probe(4)
    probe.template()
    probe.add("activ", 0.46, NMOS_BOTTOM, 1.46, NMOS_BOTTOM + 1.0)
    probe.add("psd", 0.43, NMOS_BOTTOM - 0.03, 1.49, NMOS_BOTTOM + 1.03)
    probe.cut("thickgateox", 0, 0, probe.width, NMOS_BOTTOM + shift)
    return probe


def tie_outside():
    probe = tie_oxide_from_below(0.0)
    probe.cut("thickgateox", 0.26, 0.14, 1.66, 1.54)
    return probe


def bare_tie(probe, x, y):
    """Substrate tie at (x, y) with ThickGateOx cut away around it."""
    probe.add("activ", x, y, x + TIE, y + TIE)
    probe.add("psd", x - PSD_TIE_MARGIN, y - PSD_TIE_MARGIN, x + TIE + PSD_TIE_MARGIN, y + TIE + PSD_TIE_MARGIN)
    probe.cut("thickgateox", x - 0.2, y - 0.2, x + TIE + 0.2, y + TIE + 0.2)


def bare_fingers(fingers):
    """NMOS with every finger bare of ThickGateOx, on one Activ piece."""
    probe = Probe(8)
    probe.template()
    activ, gates = probe.transistor(0.32, NMOS_BOTTOM, 1.0, 0.6, fingers)
    probe.cut("thickgateox", activ[0] - 0.2, 0, activ[2] + 0.2, activ[3] + 0.2)
    return probe


# Boost capacitors in their pockets

def nmos_capacitor(width=3.6, length=6.0, fingers=1, clearance=HOLE_MARGIN, ring_gap=False, buried_short=None,
                   butted_tie=False):
    """NMOS capacitor in an isolbox, its Activ clearance from the hole's left edge (negative: into the ring).

    With buried_short, nBuLay ends that far inside the hole's right edge instead of reaching past it."""
    hole_left = WELL_SPACE + BAND_PIECE + RING
    hole_bottom = POCKET_VSS_INSET + RING
    x = hole_left + clearance
    y = hole_bottom + HOLE_MARGIN
    activ_right = x + DIFFUSION + fingers * (length + DIFFUSION) + butted_tie * TIE
    hole = (hole_left, hole_bottom, activ_right + HOLE_MARGIN, y + width + HOLE_MARGIN)
    probe = Probe(sites_for(hole[2] + RING + WELL_SPACE + BAND_PIECE))
    probe.template()
    probe.split_bands()
    probe.isolbox(hole)
    probe.transistor(x, y, width, length, fingers)

    # Butt a p-well tie to the capacitor's right end, with pSD over the tie alone
    if butted_tie:
        probe.add("activ", activ_right - TIE, y, activ_right, y + width)
        probe.add("psd", activ_right - TIE, y - PSD_TIE_MARGIN, activ_right + PSD_TIE_MARGIN, y + width + PSD_TIE_MARGIN)

    # Open the ring's upper side, or pull nBuLay back to the hole's right edge or into it
    if ring_gap:
        middle = (hole[0] + hole[2]) / 2
        probe.cut("nwell", middle - 0.25, hole[3], middle + 0.25, hole[3] + RING)
    if buried_short is not None:
        probe.cut("nbulay", hole[2] - buried_short, 0, probe.width, ROW_HEIGHT)
    return probe


def pmos_capacitor(width=3.4, length=5.0, fingers=1, enclosure=ENCLOSURE, band_gap=WELL_SPACE, to_side=False,
                   side_gap=0.0, buried=False, n_type=False):
    """PMOS capacitor in an NWell island, enclosure from the island's left edge to its Activ.

    With n_type, the device is an NMOS one whose only pSD is on a tie butted to its right end."""
    island_left = BAND_PIECE + band_gap
    x = island_left + enclosure
    y = POCKET_VSS_INSET + ENCLOSURE
    activ_right = x + DIFFUSION + fingers * (length + DIFFUSION) + n_type * TIE
    island = (island_left, POCKET_VSS_INSET, activ_right + ENCLOSURE, ROW_HEIGHT - N_POCKET_VDD_INSET)
    probe = Probe(sites_for(island[2] + WELL_SPACE + BAND_PIECE))
    probe.template()
    probe.split_bands()
    probe.add("nwell", *island)
    activ, gates = probe.transistor(x, y, width, length, fingers)
    if n_type:
        probe.add("activ", activ_right - TIE, y, activ_right, y + width)
        probe.add("psd", activ_right - TIE, y - PSD_TIE_MARGIN, activ_right + PSD_TIE_MARGIN, y + width + PSD_TIE_MARGIN)
    else:
        probe.add("psd", activ[0] - PSD_MARGIN, activ[1] - PSD_MARGIN, activ[2] + PSD_MARGIN, activ[3] + PSD_MARGIN)

    # Run a strip of NWell towards the left cell side below the band, or draw nBuLay in the island
    if to_side:
        probe.add("nwell", side_gap, POCKET_VSS_INSET, island_left, POCKET_VSS_INSET + 1.0)
    if buried:
        probe.add("nbulay", activ[0], activ[1], activ[2], activ[3])
    return probe


def schematic(name="probe", nmos=0, pmos=0, logic=False):
    """CDL of a probe cell with its boost capacitors, drain, source and body on one net."""
    lines = [f"* {name} schematic", "", f".SUBCKT {name} A Y VDD VSS"]
    if logic:
        lines.append("MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1 m=1")
    for index in range(nmos):
        lines.append(f"MCP{index} P{index} A P{index} P{index} sg13_hv_nmos w=3.6u l=6.0u ng=1 m=1")
    for index in range(pmos):
        lines.append(f"MCN{index} N{index} A N{index} N{index} sg13_hv_pmos w=3.4u l=5.0u ng=1 m=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


# Probe projects for the driver

def write_project(folder, cells, outside=(), config="probe"):
    """Configuration, GDS and CDL of a project whose row cells are the given probes.

    cells maps each cell's name to its probe and its schematic text, and outside names
    cells that the configuration lists with row = false, with neither GDS nor CDL."""
    names = [*cells, *outside]
    lines = ["[library]", f"cells = {json.dumps(names)}",
             'layout = "build/gds/{cell}.gds"', 'schematic = "cells/{cell}/{cell}.cdl"']
    for name in outside:
        lines += ["", "[[cell]]", f'name = "{name}"', "row = false"]
    path = folder / "signoff" / f"{config}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    for name, (probe, text) in cells.items():
        probe.name = name
        (folder / "build" / "gds").mkdir(parents=True, exist_ok=True)
        probe.write(folder / "build" / "gds" / f"{name}.gds")
        (folder / "cells" / name).mkdir(parents=True, exist_ok=True)
        (folder / "cells" / name / f"{name}.cdl").write_text(text)
    return path
