# Pockets of bsdrv_4 in flipped rows

from collections import namedtuple
from pathlib import Path

import klayout.db as db
import pytest

from pokick import row

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "bsdrv_4.gds"
BUILD = "make build/gds/bsdrv_4.gds"
UM = 1000

# Farthest clearance measured, past NBL.c's 3.2 um
REACH = 4 * UM

# Size NWell as the kit's DRC deck does to generate nBuLay, in nm. Its -1.495 um leaves
# nBuLay in NWell exactly 3.0 um wide, where the maximal deck's -1.5 um leaves none.
GENERATED_SHRINK = 1495
GENERATED_GROW = 495

Cell = namedtuple("Cell", "name width height nwell nbulay")
Pocket = namedtuple("Pocket", "kind box nwell")


def um(value):
    return int(round(value * UM))


def read_cell(path):
    try:
        layout, top, outline = row.read_gds(str(path))
    except row.RowError as error:
        raise row.RowError(f"{error}, build it with {BUILD}") from None
    nwell = row.layer_region(layout, top, "nwell")
    nbulay = row.layer_region(layout, top, "nbulay")
    return Cell(top.name, outline.width(), outline.height(), nwell, nbulay)


# Change one layer of a cell by boxes given in um
def altered(cell, layer, add=None, cut=None):
    region = getattr(cell, layer).dup()
    if add:
        region += db.Region(db.DBox(*add).to_itype(1 / UM))
    if cut:
        region -= db.Region(db.DBox(*cut).to_itype(1 / UM))
    return cell._replace(**{layer: region.merged()})


# Pockets from the drawn layers

def holes(polygon):
    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return hull - db.Region(polygon)


def find_pockets(cell, numbers):
    n_pockets, p_pockets = [], []
    band_bottom = um(numbers["NWELL_BOTTOM"])
    for polygon in cell.nwell.each():
        box = polygon.bbox()
        isolated = holes(polygon)
        if not isolated.is_empty() and (isolated - cell.nbulay).is_empty():
            # Take the ring's extent from its part below the NWell band, where no other NWell lies
            lower = (db.Region(polygon) & db.Region(db.Box(0, 0, cell.width, band_bottom))).bbox()
            if lower.empty():
                where = isolated.bbox().to_dtype(1 / UM)
                raise row.RowError(f"{cell.name}: the isolated p-well at {where} has no ring below the band")
            extent = (db.Region(polygon) & db.Region(db.Box(lower.left, 0, lower.right, cell.height))).bbox()
            p_pockets.append(Pocket("P", extent, db.Region(polygon) & db.Region(extent)))
        elif box.left > 0 and box.right < cell.width and box.top < cell.height:
            n_pockets.append(Pocket("N", box, db.Region(polygon)))

    # Expect one pocket of each kind
    for kind, found in (("N", n_pockets), ("P", p_pockets)):
        if len(found) != 1:
            raise row.RowError(f"{cell.name}: expected one {kind} pocket, found {len(found)}")
    return n_pockets[0], p_pockets[0]


def describe(pocket, cell):
    box = pocket.box.to_dtype(1 / UM)
    return (f"{pocket.kind} pocket {box.width():g} x {box.height():g} um at ({box.left:g}, {box.bottom:g}), "
            f"{box.bottom:g} um from VSS, {(cell.height - pocket.box.top) / UM:g} um from VDD")


def inset_faults(cell, numbers, pockets):
    faults = []
    for pocket in pockets:
        if pocket.box.bottom < um(numbers["POCKET_VSS_INSET"]):
            faults.append(f"{pocket.kind} pocket {pocket.box.bottom / UM:g} um from VSS, "
                          f"the template wants {numbers['POCKET_VSS_INSET']:g}")
    n_pocket = pockets[0]
    if cell.height - n_pocket.box.top < um(numbers["N_POCKET_VDD_INSET"]):
        faults.append(f"N pocket {(cell.height - n_pocket.box.top) / UM:g} um from VDD, "
                      f"the template wants {numbers['N_POCKET_VDD_INSET']:g}")
    return faults


def strip_gaps(cell, numbers):
    strip = db.Region(db.Box(0, cell.height - um(numbers["VDD_STRIP"]), cell.width, cell.height))
    return [layer for layer in ("nwell", "nbulay") if not (strip - getattr(cell, layer)).is_empty()]


# Distances

def nearest(region, other):
    if region.is_empty() or other.is_empty():
        return None
    if not (region.sized(1) & other).is_empty():
        return 0.0
    distances = [pair.distance() for pair in region.separation_check(other, REACH).each()]
    return min(distances) / UM if distances else None


def least(*values):
    known = [value for value in values if value is not None]
    return min(known) if known else None


def generated_nbulay(nwell):
    return nwell.merged().sized(-GENERATED_SHRINK).sized(GENERATED_GROW)


# Three flipped rows

def placements(cell, offset, mirrored):
    shift = um(offset)
    if mirrored:
        below = db.Trans(db.Trans.R180, db.Vector(cell.width + shift, 0))
        above = db.Trans(db.Trans.R180, db.Vector(cell.width + shift, 2 * cell.height))
    else:
        below = db.Trans(db.Trans.M0, db.Vector(shift, 0))
        above = db.Trans(db.Trans.M0, db.Vector(shift, 2 * cell.height))
    return below, above


def band(numbers, left, right):
    return db.Region(db.Box(left, um(numbers["NWELL_BOTTOM"]), right, um(numbers["ROW_HEIGHT"])))


# NWell and nBuLay by net over three rows, where a row without a copy is a full band
def assemble(cell, numbers, n_pocket, below=None, above=None):
    wells, buried = {}, {}

    # Reach past the farthest copy, so that no pocket sees the open end of a row
    left, right = -cell.width - REACH, 2 * cell.width + REACH

    def add(net, nwell, nbulay=None):
        wells[net] = wells.get(net, db.Region()) + nwell
        if nbulay is not None:
            buried[net] = buried.get(net, db.Region()) + nbulay

    # Place each row, filled out with full bands beside its copy
    rows = (("below", below, db.Trans(db.Trans.M0)),
            ("cell", db.Trans(), db.Trans()),
            ("above", above, db.Trans(db.Trans.M0, db.Vector(0, 2 * cell.height))))
    for name, place, flip in rows:
        if place is None:
            add("VDD", band(numbers, left, right).transformed(flip))
            continue
        span = db.Box(0, 0, cell.width, cell.height).transformed(place)
        filler = band(numbers, left, span.left) + band(numbers, span.right, right)
        add("VDD", filler.transformed(flip))
        add(f"N {name}", n_pocket.nwell.transformed(place))
        add("VDD", (cell.nwell - n_pocket.nwell).transformed(place), cell.nbulay.transformed(place))

    # Generate nBuLay in each net's NWell
    for net in wells:
        wells[net] = wells[net].merged()
        buried[net] = (buried.get(net, db.Region()) + generated_nbulay(wells[net])).merged()
    return wells, buried


def clearances(wells, buried, net, nwell, nbulay):
    other_wells = db.Region()
    other_buried = db.Region()
    for other in wells:
        if other != net:
            other_wells += wells[other]
            other_buried += buried[other]
    return {
        "NW.b1": nearest(nwell, other_wells),
        "NBL.d": least(nearest(nwell, other_buried), nearest(nbulay, other_wells)),
        "NBL.c": nearest(nbulay, other_buried),
    }


def pocket_clearances(cell, numbers, pockets, below=None, above=None):
    n_pocket, p_pocket = pockets
    wells, buried = assemble(cell, numbers, n_pocket, below, above)
    return {
        "N": clearances(wells, buried, "N cell", n_pocket.nwell, buried["N cell"]),
        "P": clearances(wells, buried, "VDD", p_pocket.nwell, buried["VDD"] & db.Region(p_pocket.box)),
    }


# Least clearance of each pocket and rule over every site offset, plain and mirrored
def sweep(cell, numbers, pockets):
    site = numbers["SITE_WIDTH"]
    sites = int(round(cell.width / um(site)))
    worst = {}
    for mirrored in (False, True):
        for step in range(-sites, sites + 1):
            offset = round(step * site, 3)
            below, above = placements(cell, offset, mirrored)
            found = pocket_clearances(cell, numbers, pockets, below, above)
            for kind, rules in found.items():
                for rule, value in rules.items():
                    worst[kind, rule] = pick_worst(worst.get((kind, rule)), (value, offset, mirrored))
    return worst


def pick_worst(held, candidate):
    if candidate[0] is None:
        return held
    if held is None or candidate[0] < held[0]:
        return candidate
    return held


def broken(worst):
    lines = []
    for (kind, rule), (value, offset, mirrored) in sorted(worst.items()):
        if value < row.RULES[rule]:
            placed = f"copies {'mirrored and ' if mirrored else ''}moved {offset:g} um"
            lines.append(f"{kind} pocket {rule}: {value:g} um with the {placed}, the rule wants {row.RULES[rule]:g}")
    return lines


def report(worst):
    for (kind, rule), (value, offset, mirrored) in sorted(worst.items()):
        placed = f"{offset:g} um, mirrored" if mirrored else f"{offset:g} um"
        print(f"  {kind} pocket {rule}: least {value:g} um, first at offset {placed}")


# The built cell

@pytest.fixture(scope="module")
def numbers():
    return row.read_template()


@pytest.fixture(scope="module")
def cell():
    try:
        return read_cell(GDS)
    except row.RowError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def pockets(cell, numbers):
    return find_pockets(cell, numbers)


def test_pockets_found(cell, pockets):
    for pocket in pockets:
        print(describe(pocket, cell))
    assert [pocket.kind for pocket in pockets] == ["N", "P"]


def test_pockets_keep_the_insets(cell, numbers, pockets):
    faults = inset_faults(cell, numbers, pockets)
    print(f"{cell.name}: insets {faults or 'as the template wants'}")
    assert faults == []


def test_strips_cover_the_vdd_edge(cell, numbers):
    gaps = strip_gaps(cell, numbers)
    print(f"{cell.name}: strips {numbers['VDD_STRIP']:g} um high, not covered on {gaps or 'no layer'}")
    assert gaps == []


def test_flipped_copies_keep_the_rules(cell, numbers, pockets):
    worst = sweep(cell, numbers, pockets)
    print(f"{cell.name}: copies below and above at every site offset, plain and mirrored")
    report(worst)
    assert len(worst) == 6
    assert broken(worst) == []


def test_full_bands_keep_the_rules(cell, numbers, pockets):
    found = pocket_clearances(cell, numbers, pockets)
    print(f"{cell.name}: full bands below and above")
    worst = {(kind, rule): (value, 0.0, False) for kind, rules in found.items() for rule, value in rules.items()
             if value is not None}
    report(worst)
    assert broken(worst) == []


# Pockets moved just past each limit, in um

PAST = [
    ("N pocket 0.895 um from VSS", "nwell", (8.97, 0.895, 24.22, 0.9), None, "NW.b1"),
    ("P pocket 0.895 um from VSS", "nwell", (26.02, 0.895, 40.31, 0.9), None, "NW.b1"),
    ("N pocket 3.195 um from VDD", "nwell", (8.97, 4.36, 24.22, 4.365), None, "NBL.d"),
    ("N pocket 2.795 um from VDD", "nwell", (8.97, 4.36, 24.22, 4.765), None, "NW.b1"),
    ("isolbox nBuLay 1.295 um from VSS", "nbulay", (26.42, 1.295, 39.91, 1.3), None, "NBL.c"),
    ("isolbox nBuLay 1.295 um from VSS", "nbulay", (26.42, 1.295, 39.91, 1.3), None, "NBL.d"),
]


@pytest.mark.parametrize("name, layer, add, cut, rule", PAST, ids=[f"{entry[0]}-{entry[4]}" for entry in PAST])
def test_just_past_a_limit_fails(cell, numbers, name, layer, add, cut, rule):
    changed = altered(cell, layer, add, cut)
    worst = sweep(changed, numbers, find_pockets(changed, numbers))
    lines = broken(worst)
    print(f"{name}: {lines}")
    assert any(f" {rule}: " in line for line in lines)


def test_pockets_on_the_vss_edge_touch_the_row_below(cell, numbers):
    changed = altered(cell, "nwell", (8.97, 0.0, 24.22, 0.9))
    changed = altered(changed, "nwell", (26.02, 0.0, 40.31, 0.9))
    worst = sweep(changed, numbers, find_pockets(changed, numbers))
    print("pockets on the VSS edge:")
    report(worst)
    assert worst["N", "NW.b1"][0] == 0.0
    assert worst["P", "NW.b1"][0] == 0.0


@pytest.mark.parametrize("layer", ["nwell", "nbulay"])
def test_strip_just_short_fails(cell, numbers, layer):
    changed = altered(cell, layer, cut=(8.97, 6.56, 24.22, 6.565))
    gaps = strip_gaps(changed, numbers)
    print(f"{layer} strip 0.995 um high over the N pocket: gaps on {gaps}")
    assert gaps == [layer]


# Grow one pocket just past its inset, in um
SHORT_INSETS = [
    ("N pocket", (8.97, 0.895, 24.22, 0.9), "N pocket 0.895 um from VSS"),
    ("P pocket", (26.02, 0.895, 40.31, 0.9), "P pocket 0.895 um from VSS"),
    ("N pocket top", (8.97, 4.36, 24.22, 4.365), "N pocket 3.195 um from VDD"),
]


@pytest.mark.parametrize("name, add, fault", SHORT_INSETS, ids=[name for name, _, _ in SHORT_INSETS])
def test_inset_just_short_fails(cell, numbers, name, add, fault):
    changed = altered(cell, "nwell", add)
    faults = inset_faults(changed, numbers, find_pockets(changed, numbers))
    print(f"{name} grown: {faults}")
    assert len(faults) == 1 and faults[0].startswith(fault)


# Picking the least

@pytest.mark.parametrize("order", ["near first", "far first"])
def test_nearest_takes_the_closer_well(order):
    pocket = db.Region(db.Box(0, 0, 1000, 1000))
    wells = [db.Box(2900, 0, 3900, 1000), db.Box(0, 2800, 1000, 3800)]
    if order == "far first":
        wells.reverse()
    other = db.Region()
    for box in wells:
        other.insert(box)
    distance = nearest(pocket, other)
    print(f"{order}: {distance} um")
    assert distance == 1.8


@pytest.mark.parametrize("values", [(2.2, 2.1), (2.1, 2.2), (None, 2.1), (2.1, None)])
def test_least_takes_the_smaller(values):
    assert least(*values) == 2.1


@pytest.mark.parametrize("values", [(2.2, 2.1), (2.1, 2.2)])
def test_worst_placement_kept(values):
    held = None
    for number, value in enumerate(values):
        held = pick_worst(held, (value, number * 0.48, False))
    print(f"{values}: worst {held}")
    assert held[0] == 2.1


def test_nothing_in_reach():
    far = db.Region(db.Box(REACH + 1000, 0, REACH + 2000, 1000))
    assert nearest(db.Region(db.Box(0, 0, 1000, 1000)), far) is None
    assert least(None, None) is None


# Inputs that must fail

def test_missing_gds(tmp_path):
    with pytest.raises(row.RowError, match=f"no such GDS file, build it with {BUILD}"):
        read_cell(tmp_path / "bsdrv_4.gds")


def test_garbled_gds(tmp_path):
    path = tmp_path / "bsdrv_4.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 3)
    with pytest.raises(row.RowError, match="unreadable GDS"):
        read_cell(path)


def test_cell_without_pockets(numbers):
    plain = read_cell(ROOT / "build" / "gds" / "inv_1.gds")
    with pytest.raises(row.RowError, match="expected one N pocket, found 0"):
        find_pockets(plain, numbers)


def test_hole_without_nbulay(cell, numbers):
    changed = altered(cell, "nbulay", cut=(24.33, 1.95, 36.52, 6.51))
    with pytest.raises(row.RowError, match="expected one P pocket, found 0"):
        find_pockets(changed, numbers)


def test_isolated_well_in_the_band(numbers):
    width, height = um(1.92), um(numbers["ROW_HEIGHT"])
    nwell = band(numbers, 0, width) - db.Region(db.Box(500, 4000, 1400, 6000))
    probe = Cell("probe", width, height, nwell, db.Region(db.Box(0, 3000, width, 7000)))
    with pytest.raises(row.RowError, match="has no ring below the band"):
        find_pockets(probe, numbers)


def test_two_n_pockets(cell, numbers):
    changed = altered(cell, "nwell", cut=(14.0, 0.9, 15.0, 4.36))
    with pytest.raises(row.RowError, match="expected one N pocket, found 2"):
        find_pockets(changed, numbers)
