# Baseline areas, sizes and the second simulation against hand values and ngspice's own

import re
import shutil
from pathlib import Path

import pytest

from pokick import baselines, driver_sizing
from pokick.baselines import Area, BaselineError
from pokick.characterise import read_corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/baselines"
SITE = (480, 7560)
SITE_UM2 = 0.48 * 7.56


def case(name):
    return baselines.parse_cdl((CASES / f"{name}.cdl").read_text(), name, name)


@pytest.fixture(scope="module")
def areas():
    return baselines.cell_areas(baselines.CELLS, baselines.read_site(), baselines.schematic_only())


@pytest.fixture(scope="module")
def sized(areas):
    template = baselines.read_template(*baselines.read_cdl("buf_4"), "buf_4")
    return {buffer.label: (buffer, area, gate) for buffer, area, gate in baselines.size_baselines(areas, template, SITE)}


# Area rules

# 2 and 5 fingers: NMOS 7 x 0.98 = 6.86 um against PMOS 7 x 0.88 = 6.16 um, so 6.86 + 0.30 + 0.58 = 7.74 um,
# 16.1 sites, 17. With 1 + 2 NMOS and 2 + 4 PMOS fingers, PMOS 6 x 0.88 = 5.28 um against 2.94 um, so
# 6.16 um, 12.8 sites, 13, where the NMOS columns would give 8.
@pytest.mark.parametrize("name, sites", [("buffer_2_5", 17), ("pmos_fingers", 13)])
def test_plain_buffer_rule_against_hand(name, sites):
    _, devices = case(name)
    area = baselines.buffer_area(devices, SITE, name)
    print(f"{name}: {area.sites} sites, {area.um2:.3f} um2; {area.source}")
    assert area.sites == sites
    assert area.um2 == pytest.approx(sites * SITE_UM2, rel=1e-9)


@pytest.mark.parametrize("cell, sites", [("inv_1", 4), ("buf_4", 10)])
def test_plain_buffer_rule_gives_the_drawn_row_cells(cell, sites):
    _, devices = baselines.read_cdl(cell)
    estimate = baselines.buffer_area(devices, SITE, cell)
    drawn = baselines.drawn_area(cell, baselines.read_site())
    print(f"{cell}: rule {estimate.sites} sites, drawn {drawn.sites}")
    assert estimate.sites == drawn.sites == sites


# buf_16 has 3 + 12 fingers: 0.88 + 15 x 0.98 = 15.58 um, 32.5 sites, 33. bsee_4 is bsdrv_4's 43.20 um with
# 0.98 um for MN5, 0.88 um for MP5 and 0.98 um for MP6 over MN6, 46.04 um, 95.9 sites, 96. The gates on A are
# 0.6 + 1.0 + 1.0 + 1.2 + 0.6 + 1.0 = 5.4 um2 in bsdrv_4, with MN5 0.18, MP6 0.15, MP5 0.15 and MN6 0.18 more
# in bsee_4, and 3.99 x 0.6 + 8.79 x 0.5 in buf_16.
@pytest.mark.parametrize("cell, sites, gate, source", [
    ("buf_4", 10, 1.33 * 0.6 + 2.93 * 0.5, "drawn"),
    ("buf_16", 33, 3.99 * 0.6 + 8.79 * 0.5, "plain-buffer rule"),
    ("bsdrv_4", 90, 5.4, "drawn"),
    ("bsconv_4", 90, 5.4, "bsdrv_4's drawn area"),
    ("bsee_4", 96, 6.06, "bsdrv_4's drawn 90 sites plus"),
])
def test_cell_areas_against_hand(areas, cell, sites, gate, source):
    area, gate_area = areas[cell]
    print(f"{cell}: {area.sites} sites, {area.um2:.2f} um2, {gate_area:.3f} um2 on A; {area.source}")
    assert area.sites == sites
    assert area.um2 == pytest.approx(sites * SITE_UM2, rel=1e-9)
    assert gate_area == pytest.approx(gate, rel=1e-9)
    assert area.source.startswith(source)


@pytest.mark.parametrize("name, message", [("resized_mn4", "MN4 is not sized"), ("lacks_mp4", "lacks MP4")])
def test_driver_rule_refuses_a_changed_base(name, message):
    _, base = baselines.read_cdl("bsdrv_4")
    _, devices = case(name)
    with pytest.raises(BaselineError, match=message):
        baselines.driver_area(name, devices, "bsdrv_4", base, Area(90, SITE, "drawn"), name)


def test_undrawn_cells_come_from_the_configuration():
    assert baselines.schematic_only() == {"bsconv_4", "bsee_4", "buf_16"}


# Sizing

# bsdrv_4's 90 sites take 43 fingers (0.88 + 43 x 0.98 = 43.02 um, 89.6 sites), 11 of them in the first
# stage. Its 5.4 um2 on A give 5.4 / (0.6 + 2.203 x 0.5) = 3.174 um of NMOS, three 1.06 um fingers with
# 2.335 um PMOS ones, 5.41 um2; the output stage's 9.54 um makes eight 1.195 um fingers with 2.635 um
# PMOS ones. bsee_4's 96 sites take 46 fingers, 12 first. Its 6.06 um2 give 3.562 um, three 1.185 um
# fingers with 2.61 um PMOS ones, 6.048 um2, and 10.665 um of output in nine 1.185 um and 2.61 um fingers.
@pytest.mark.parametrize("label, first, output, sites, gate", [
    ("area_bsdrv_4", (11, 1330, 2930), (32, 1330, 2930), 90, 11 * 2.263),
    ("area_bsconv_4", (11, 1330, 2930), (32, 1330, 2930), 90, 11 * 2.263),
    ("area_bsee_4", (12, 1330, 2930), (34, 1330, 2930), 96, 12 * 2.263),
    ("input_bsdrv_4", (3, 1060, 2335), (8, 1195, 2635), 25, 3 * (1.06 * 0.6 + 2.335 * 0.5)),
    ("input_bsconv_4", (3, 1060, 2335), (8, 1195, 2635), 25, 3 * (1.06 * 0.6 + 2.335 * 0.5)),
    ("input_bsee_4", (3, 1185, 2610), (9, 1185, 2610), 27, 3 * (1.185 * 0.6 + 2.61 * 0.5)),
])
def test_sizing_against_hand(sized, label, first, output, sites, gate):
    buffer, area, gate_area = sized[label]
    print(f"{label}: {buffer.first}, {buffer.output}, {area.sites} sites, {gate_area:.4f} um2 on A")
    assert (buffer.first.fingers, buffer.first.nmos_finger_nm, buffer.first.pmos_finger_nm) == first
    assert (buffer.output.fingers, buffer.output.nmos_finger_nm, buffer.output.pmos_finger_nm) == output
    assert area.sites == sites
    assert gate_area == pytest.approx(gate, rel=1e-9)


# 91 sites lie between 43 fingers (90 sites) and 44 (92), each 1.1% off
def test_equal_area_off_by_over_one_percent_fails(areas):
    template = baselines.read_template(*baselines.read_cdl("buf_4"), "buf_4")
    moved = dict(areas, bsdrv_4=(Area(91, SITE, "drawn"), areas["bsdrv_4"][1]))
    with pytest.raises(BaselineError, match=r"area_bsdrv_4's area in um2 .* 1\.1% off"):
        baselines.size_baselines(moved, template, SITE)


@pytest.mark.parametrize("factor, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_match_limit(factor, passes):
    if passes:
        baselines.check_match(factor * 5.4, 5.4, "gate")
    else:
        with pytest.raises(BaselineError, match="over 1%"):
            baselines.check_match(factor * 5.4, 5.4, "gate")


# 28 fingers give 59 sites and 29 give 62, so 60 sites lie nearer the first and 61 nearer the second
@pytest.mark.parametrize("target, fingers", [(60, 28), (61, 29)])
def test_equal_area_takes_the_nearest_count(target, fingers):
    template = baselines.read_template(*baselines.read_cdl("buf_4"), "buf_4")
    buffer = baselines.equal_area("bsdrv_4", Area(target, SITE, "drawn"), template, SITE)
    assert buffer.first.fingers + buffer.output.fingers == fingers


# Missing and garbled inputs

def test_missing_lef_fails(tmp_path):
    with pytest.raises(BaselineError, match="No such file"):
        baselines.drawn_area("buf_4", SITE, tmp_path)
    with pytest.raises(BaselineError, match="No such file"):
        baselines.cell_areas(baselines.CELLS, SITE, baselines.schematic_only(), lefs=tmp_path)


@pytest.mark.parametrize("folder, message", [
    ("lef_garbled", "not a number"),
    ("lef_offgrid", "not whole sites"),
    ("lef_unended", "0 complete MACRO or SITE blocks"),
])
def test_garbled_lef_fails(folder, message):
    with pytest.raises(BaselineError, match=message):
        baselines.drawn_area("buf_4", SITE, CASES / folder)


@pytest.mark.parametrize("name, message", [
    ("garbled_length", "MN0 l: not a number"),
    ("garbled_nets", "MN0 has 3 nets"),
    ("garbled_fingers", "ng=1.5, not a whole count"),
    ("garbled_width", "MN0 has no w="),
    ("garbled_element", "not a MOS device line"),
    ("garbled_model", "not a thick-oxide MOS device"),
    ("garbled_unended", "no complete subcircuit"),
])
def test_garbled_cdl_fails(name, message):
    with pytest.raises(BaselineError, match=message):
        case(name)


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(BaselineError, match="No such file"):
        baselines.read_cdl("buf_4", tmp_path)


def test_driver_with_no_gate_on_a_fails():
    ports, devices = case("no_gate_on_a")
    with pytest.raises(BaselineError, match="no gate on A"):
        baselines.input_gate_area(ports, devices, "no_gate_on_a")


# Second simulation

def test_deck_renames_the_template():
    text = baselines.deck("input_bsdrv_4", ["* run at tt", ".param vdd=1.5"])
    print(text)
    others = text.replace("input_bsdrv_4", "")
    assert not [cell for cell in baselines.CELLS if cell in others]
    assert re.search(r"^xinput_bsdrv_4 a y_input_bsdrv_4 vdd_input_bsdrv_4 0 input_bsdrv_4$", text, re.M)
    assert re.search(r"^wrdata drivers_input_bsdrv_4\.txt v\(a\) v\(y_input_bsdrv_4\) i\(vdd_input_bsdrv_4\)", text, re.M)


def measured(folder, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", (folder / "ngspice.log").read_text(), re.M)
    assert match, f"ngspice printed no {name}"
    return float(match[1])


# Hold the last periodic edges of one baseline to ngspice's own measure of them, and keep
# rise and fall apart, so that a swapped edge fails as well as a factor of 2
def test_delay_against_ngspice(sized, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    buffer = sized["input_bsdrv_4"][0]
    corner = read_corners(baselines.CONFIG)["tt"]
    half = corner["vdd"] / 2
    checks = [f"meas tran check_{edge} trig v(a) val={half} {edge}=4 targ v(y_{buffer.label}) val={half} {edge}=4"
              for edge in ("rise", "fall")]
    load = tmp_path / "rcload.spice"
    load.write_text(driver_sizing.STATED_LOAD)
    print(f"running {buffer.label} at tt in {tmp_path}")
    figures = baselines.simulate(buffer, "tt", corner, tmp_path / "run", load, measures=checks)
    for edge in ("rise", "fall"):
        ours, theirs = figures[f"{edge}_ns"], measured(tmp_path / "run", f"check_{edge}") * 1e9
        print(f"{buffer.label} {edge}: baselines {ours:.4f} ns, ngspice {theirs:.4f} ns")
        assert ours == pytest.approx(theirs, rel=0.01)
    assert abs(figures["rise_ns"] - figures["fall_ns"]) > 0.05 * max(figures["rise_ns"], figures["fall_ns"])
