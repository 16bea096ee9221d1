# N pockets in flipped rows

import klayout.db as db
import pytest

from pokick import row

UM = 1000


def pocket_rows(numbers, vss_inset, vdd_inset):
    height = int(round(numbers["ROW_HEIGHT"] * UM))
    band_bottom = int(round(numbers["NWELL_BOTTOM"] * UM))
    width = int(round(7.68 * UM))
    pocket = db.Box(2900, int(round(vss_inset * UM)), 4780, height - int(round(vdd_inset * UM)))

    # Place the driver flipped below, the driver, and a row of ordinary cells flipped above
    wells = []
    for number, flip in ((-1, True), (0, False)):
        place = db.Trans(db.Trans.M0, db.Vector(0, (number + 1) * height)) if flip else db.Trans(0, number * height)
        wells.append((f"N{number}", db.Region(pocket.transformed(place))))
        wells.append(("VDD", db.Region(db.Box(0, band_bottom, 500, height).transformed(place))))
        wells.append(("VDD", db.Region(db.Box(width, band_bottom, 2 * width, height).transformed(place))))
    above = db.Trans(db.Trans.M0, db.Vector(0, 2 * height))
    wells.append(("VDD", db.Region(db.Box(0, band_bottom, 2 * width, height).transformed(above))))
    return wells


def nearest_other_net(wells):
    nearest = None
    for index, (net, region) in enumerate(wells):
        if not net.startswith("N"):
            continue
        for other_net, other in wells[:index] + wells[index + 1:]:
            if other_net == net:
                continue
            if not (region.sized(1) & other).is_empty():
                return 0.0
            pairs = region.separation_check(other, 3 * UM)
            for pair in pairs.each():
                distance = pair.distance() / UM
                nearest = distance if nearest is None else min(nearest, distance)
    return nearest


@pytest.fixture(scope="module")
def numbers():
    return row.read_template()


def test_full_height_pockets_touch_the_next_rows(numbers):
    distance = nearest_other_net(pocket_rows(numbers, 0.0, 0.0))
    print(f"full-height pocket: {distance} um to the nearest NWell of another net")
    assert distance == 0.0


def test_inset_pockets_keep_nw_b1(numbers):
    wells = pocket_rows(numbers, numbers["POCKET_VSS_INSET"], numbers["N_POCKET_VDD_INSET"])
    distance = nearest_other_net(wells)
    print(f"inset pocket: {distance} um to the nearest NWell of another net")
    assert distance is not None and distance >= row.RULES["NW.b1"]


@pytest.mark.parametrize("vss_inset, vdd_inset", [(0.895, 1.8), (0.9, 1.795)])
def test_inset_just_short_breaks_nw_b1(numbers, vss_inset, vdd_inset):
    distance = nearest_other_net(pocket_rows(numbers, vss_inset, vdd_inset))
    assert distance is not None and distance < row.RULES["NW.b1"]
