# Characteriser tests

from pathlib import Path

import pytest

from pokick import characterise, measure
from pokick.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 25}


# Configuration

def test_corners_of_hv33_carry_their_liberty():
    corners = characterise.read_corners(ROOT / "signoff/hv33.toml")
    assert set(corners) == {"tt", "ss"}
    assert corners["ss"]["vdd"] == 3.0 and corners["ss"]["temp"] == 125
    assert corners["tt"]["lib"] == ["lib/hv33_tt.lib"]


def test_corner_without_supply(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(CharacteriseError, match="no vdd"):
        characterise.read_corners(path)


def test_configuration_without_corners(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(CharacteriseError, match="no \\[\\[corner\\]\\]"):
        characterise.read_corners(path)


def test_missing_configuration(tmp_path):
    with pytest.raises(CharacteriseError):
        characterise.read_corners(tmp_path / "absent.toml")


def test_hv33_cells_read():
    grid, cells = characterise.read_cells(ROOT / "cells/hv33.toml")
    assert len(grid["slews_ns"]) >= 5
    for name, cell in cells.items():
        assert "physical" in cell or len(cell["loads_pf"]) >= 5, name


@pytest.mark.parametrize("text, message", [
    ('[cell.inv_1]\nfunction = {Y = "!A"}\nloads_pf = [0.01, 0.02]\nfootprint = "inv"\n', "no slews_ns"),
    ('[grid]\nslews_ns = [0.2, 0.1]\nsettle_ns = 30\n', "rising"),
    ('[grid]\nslews_ns = [0.1, 0.2]\nsettle_ns = 30\n[cell.inv_1]\nloads_pf = [0.01]\nfootprint = "inv"\n',
     "no function"),
    ('[grid]\nslews_ns = [0.1, 0.2]\nsettle_ns = 30\n[cell.inv_1]\nfunction = {Y = "!A"}\n'
     'loads_pf = [0.02, 0.01]\nfootprint = "inv"\n', "rising"),
    ('[grid]\nslews_ns = [0.1, 0.2]\nsettle_ns = 30\n[cell.tap]\nphysical = "endcap"\n', "tap or fill"),
    ('[grid\n', "cells.toml"),
])
def test_garbled_cells(tmp_path, text, message):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_cells(path)


@pytest.mark.parametrize("first, accepted", [(0, False), (0.001, True)])
def test_first_slew_of_the_grid(tmp_path, first, accepted):
    path = tmp_path / "cells.toml"
    path.write_text(f"[grid]\nslews_ns = [{first}, 0.1]\nsettle_ns = 30\n")
    if accepted:
        grid, _ = characterise.read_cells(path)
        assert grid["slews_ns"] == [first, 0.1]
    else:
        with pytest.raises(CharacteriseError, match="positive and rising"):
            characterise.read_cells(path)


def test_boot15_carries_three_corners_and_the_driver():
    corners = characterise.read_corners(ROOT / "signoff/boot15.toml")
    assert set(corners) == {"tt", "ss", "ff"}
    assert corners["ff"]["vdd"] == 1.65 and corners["ff"]["temp"] == -40
    _, cells = characterise.read_cells(ROOT / "cells/boot15.toml")
    assert {"inv_1", "buf_4", "bsdrv_4"} <= set(cells)
    assert cells["bsdrv_4"]["nodeset"]["high"] == {"p": 0, "pp": 0, "n": 1, "nn": 0}


NODESET_CELL = ('[grid]\nslews_ns = [0.1, 0.2]\nsettle_ns = 30\n[cell.bsdrv_4]\nfunction = {Y = "A"}\n'
                'loads_pf = [0.01, 0.02]\nfootprint = "buf"\n')


@pytest.mark.parametrize("nodeset, message", [
    ("[cell.bsdrv_4.nodeset]\nlow = {p = 0}\n", "needs a low and a high table"),
    ("[cell.bsdrv_4.nodeset]\nlow = {p = 0}\nhigh = {p = 0}\nmiddle = {p = 0}\n", "needs a low and a high table"),
    ("[cell.bsdrv_4.nodeset]\nlow = {p = 0}\nhigh = {p = 1.01}\n", "share of VDD"),
    ("[cell.bsdrv_4.nodeset]\nlow = {p = -0.01}\nhigh = {p = 0}\n", "share of VDD"),
    ("[cell.bsdrv_4.nodeset]\nlow = {p = true}\nhigh = {p = 0}\n", "share of VDD"),
    ("[cell.bsdrv_4.nodeset]\nlow = {p = \"vdd\"}\nhigh = {p = 0}\n", "share of VDD"),
    ("[cell.bsdrv_4.nodeset]\nlow = {P = 0}\nhigh = {p = 0}\n", "no inner net name"),
])
def test_garbled_nodeset(tmp_path, nodeset, message):
    path = tmp_path / "cells.toml"
    path.write_text(NODESET_CELL + nodeset)
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_cells(path)


def test_nodeset_at_both_ends_of_the_range(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(NODESET_CELL + "[cell.bsdrv_4.nodeset]\nlow = {p = 0}\nhigh = {p = 1}\n")
    _, cells = characterise.read_cells(path)
    assert cells["bsdrv_4"]["nodeset"] == {"low": {"p": 0}, "high": {"p": 1}}


# Decks

NODESET = {"low": {"p": 0, "pp": 1}, "high": {"p": 0, "pp": 0}}
BOOT15 = {"name": "tt", "process": "tt", "vdd": 1.5, "temp": 25}


def test_timing_deck_starts_high_with_the_high_nodeset():
    deck = characterise.timing_deck("bsdrv_4", BOOT15, "/x/bsdrv_4.spice", ["A", "Y", "VDD", "VSS"], "A", "Y",
                                    0.1, [0.01, 0.02], 60, NODESET)
    assert ".nodeset v(x0.p)=0 v(x0.pp)=0" in deck
    assert ".nodeset v(x1.p)=0 v(x1.pp)=0" in deck
    assert "vin0 a0 0 pwl(0 1.5 " in deck


def test_leakage_deck_takes_each_level_its_nodeset():
    deck = characterise.leakage_deck("bsdrv_4", BOOT15, "/x/bsdrv_4.spice", ["A", "Y", "VDD", "VSS"], "A", "Y",
                                     NODESET)
    lines = deck.splitlines()
    assert "vin0 a0 0 0" in lines and ".nodeset v(x0.p)=0 v(x0.pp)=1.5" in lines
    assert "vin1 a1 0 1.5" in lines and ".nodeset v(x1.p)=0 v(x1.pp)=0" in lines


def applied_input(deck, index=0):
    """Times in s and levels of an input source's PWL in a timing deck."""
    line = next(line for line in deck.splitlines() if line.startswith(f"vin{index} "))
    fields = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times = [float(field.removesuffix("n")) * 1e-9 for field in fields[0::2]]
    return times, [float(field) for field in fields[1::2]]


# The Liberty index is the input's 20% to 80% time, on every edge of the deck
def test_applied_input_slew_is_the_table_index():
    grid, _ = characterise.read_cells(ROOT / "cells/hv33.toml")
    for slew in grid["slews_ns"]:
        deck = characterise.timing_deck("inv_1", TYPICAL, "/x/inv_1.spice", ["A", "Y", "VDD", "VSS"], "A", "Y",
                                        slew, [0.01], grid["settle_ns"])
        times, levels = applied_input(deck)
        first = measure.transition(times, levels, TYPICAL["vdd"], "fall", 0.0)
        rise = measure.transition(times, levels, TYPICAL["vdd"], "rise", 0.0)
        fall = measure.transition(times, levels, TYPICAL["vdd"], "fall", times[levels.index(TYPICAL["vdd"], 3)])
        print(f"slew {slew} ns: applied {first * 1e9:.4g}, {rise * 1e9:.4g} and {fall * 1e9:.4g} ns")
        for applied in (first, rise, fall):
            assert applied * 1e9 == pytest.approx(slew, rel=0.01)


def test_decks_without_a_nodeset_have_none():
    deck = characterise.timing_deck("inv_1", TYPICAL, "/x/inv_1.spice", ["A", "Y", "VDD", "VSS"], "A", "Y",
                                    0.1, [0.01], 30)
    deck += characterise.leakage_deck("inv_1", TYPICAL, "/x/inv_1.spice", ["A", "Y", "VDD", "VSS"], "A", "Y")
    assert ".nodeset" not in deck


# Functions and senses

@pytest.mark.parametrize("function, sense", [("!A", "negative_unate"), ("A", "positive_unate"),
                                             ("!(!A)", "positive_unate"), ("(A)", "positive_unate")])
def test_sense(function, sense):
    assert characterise.sense(function, "A") == sense


@pytest.mark.parametrize("function, message", [("B", "unknown term"), ("A + 1", "unknown term"),
                                               ("A &", "not well formed"), ("A | !A", "does not depend")])
def test_bad_function(function, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.sense(function, "A")


# Netlists

def test_ports_and_devices(tmp_path):
    path = tmp_path / "inv_1.spice"
    path.write_text(".subckt inv_1 A Y VDD VSS\nX0 Y A VDD VDD sg13_hv_pmos\nCw0 A Y 1f\n.ends\n")
    assert characterise.subckt_ports(path, "inv_1") == (["A", "Y", "VDD", "VSS"], 1)
    with pytest.raises(CharacteriseError, match="no .subckt buf_4"):
        characterise.subckt_ports(path, "buf_4")


# Input pin of a cell

ONE_CELL = {"inv_1": {"function": {"Y": "!A"}, "loads_pf": [0.01, 0.02], "footprint": "inv"}}
GRID = {"slews_ns": [0.1, 0.2], "settle_ns": 30}


def test_plan_takes_the_one_port_that_is_no_supply_or_output(tmp_path):
    (tmp_path / "inv_1.spice").write_text(".subckt inv_1 VDD Y A VSS\nX0 Y A VDD VDD sg13_hv_pmos\n.ends\n")
    jobs = characterise.plan(ONE_CELL, GRID, {"tt": TYPICAL}, tmp_path, tmp_path / "work")
    print(f"{len(jobs)} jobs, pins {sorted({job['pin'] for job in jobs})}")
    assert len(jobs) == 3
    assert {(job["pin"], job["output"]) for job in jobs} == {("A", "Y")}


def test_plan_refuses_a_cell_with_two_inputs(tmp_path):
    (tmp_path / "inv_1.spice").write_text(".subckt inv_1 A B Y VDD VSS\nX0 Y A VDD VDD sg13_hv_pmos\n.ends\n")
    with pytest.raises(CharacteriseError, match="one input and one output"):
        characterise.plan(ONE_CELL, GRID, {"tt": TYPICAL}, tmp_path, tmp_path / "work")


# Measurement of one load

def inverter_waves(slew_ns, settle_ns, output_delay_ns, final_fraction=1.0, input_peaks_ua=(0.0, 0.0)):
    """An ideal inverter's waveforms: the output switches in 0.1 ns, a fixed delay after the input's midpoint.

    The input source's current peaks at the end of the measured rise and fall ramps,
    at the given values in ngspice's sign, and is zero at every other sample.
    """
    vdd = TYPICAL["vdd"]
    ramp, first, rise, fall, stop = characterise.edges(slew_ns, settle_ns)
    falling_output = vdd * (1 - final_fraction)
    points, source, target, current = [0.0], [vdd], [0.0], [0.0]
    peaks = {first: 0.0, rise: input_peaks_ua[0] * 1e-6, fall: input_peaks_ua[1] * 1e-6}
    for start, level, output in ((first, 0.0, vdd), (rise, vdd, falling_output), (fall, 0.0, vdd)):
        switch = start + ramp / 2 + output_delay_ns
        points += [start, start + ramp, switch - 0.05, switch + 0.05]
        source += [source[-1], level, level, level]
        target += [target[-1], target[-1], target[-1], output]
        current += [0.0, peaks[start], 0.0, 0.0]
    points.append(stop + 0.5)
    source.append(source[-1])
    target.append(target[-1])
    current.append(0.0)
    return {"time": [t * 1e-9 for t in points], "v(a0)": source, "v(y0)": target,
            "i(vin0)": current, "i(vdd0)": [0.0] * len(points)}


def test_measure_timing_of_an_ideal_inverter():
    results = characterise.measure_timing(inverter_waves(0.1, 5, 0.3), TYPICAL, 0.1, [0.01], 5, "negative_unate")
    point = results[0]
    assert point["fall"]["delay_ns"] == pytest.approx(0.3, abs=1e-6)
    assert point["rise"]["delay_ns"] == pytest.approx(0.3, abs=1e-6)
    assert point["fall"]["slew_ns"] == pytest.approx(0.06, abs=1e-6)

    # Charge the load's C V^2 to the rising output only, so that no supply current gives minus C V^2
    assert point["rise"]["energy_pj"] == pytest.approx(-0.01 * 3.3 ** 2, rel=1e-9)
    assert point["fall"]["energy_pj"] == 0.0


# Draw a triangle of charge into the input on its rise and out of it on its fall, each
# over the 1/3 ns from the ramp's start to the sample before the output switches
# (1/12 ns of half ramp and 0.3 ns of delay, less 0.05 ns). ngspice gives the current
# through the source, so the rise's charge reads negative and the fall's positive.
def test_input_charge_takes_the_sign_of_each_edge():
    waves = inverter_waves(0.1, 5, 0.3, input_peaks_ua=(-66.0, 33.0))
    point = characterise.measure_timing(waves, TYPICAL, 0.1, [0.01], 5, "negative_unate")[0]
    print(f"input rise {point['input_rise_pf'] * 1e3:.4g} fF, fall {point['input_fall_pf'] * 1e3:.4g} fF")
    assert point["input_rise_pf"] == pytest.approx(0.5 * 66e-6 * (1e-9 / 3) / 3.3 * 1e12, rel=1e-6)
    assert point["input_fall_pf"] == pytest.approx(0.5 * 33e-6 * (1e-9 / 3) / 3.3 * 1e12, rel=1e-6)


def test_unsettled_output_fails():
    waves = inverter_waves(0.1, 5, 0.3, final_fraction=0.98)
    with pytest.raises(measure.MeasureError, match="not within"):
        characterise.measure_timing(waves, TYPICAL, 0.1, [0.01], 5, "negative_unate")


def test_wrong_sense_fails():
    with pytest.raises(measure.MeasureError):
        characterise.measure_timing(inverter_waves(0.1, 5, 0.3), TYPICAL, 0.1, [0.01], 5, "positive_unate")


def test_leakage_output_at_no_rail():
    waves = {"time": [0.0, 1e-11], "v(y0)": [3.3, 3.3], "v(y1)": [1.2, 1.2],
             "i(vdd0)": [-1e-12, -1e-12], "i(vdd1)": [-1e-12, -1e-12]}
    with pytest.raises(measure.MeasureError, match="neither rail"):
        characterise.measure_leakage(waves, TYPICAL)


def test_leakage_in_picowatts():
    waves = {"time": [0.0, 1e-11], "v(y0)": [3.3, 3.3], "v(y1)": [0.0, 0.0],
             "i(vdd0)": [-1e-12, -1e-12], "i(vdd1)": [-2e-12, -2e-12]}
    assert characterise.measure_leakage(waves, TYPICAL) == pytest.approx([3.3, 6.6])


# Assembly of one cell

def fake_point(rise_pf, fall_pf):
    edge = {"delay_ns": 0.1, "slew_ns": 0.05, "energy_pj": 0.02, "window_ns": 10.0}
    return {"rise": dict(edge, input_after="fall"), "fall": dict(edge, input_after="rise"),
            "input_rise_pf": rise_pf, "input_fall_pf": fall_pf}


@pytest.mark.parametrize("low_leakage_state", [0, 1])
def test_assemble_ranges_and_leakage(low_leakage_state):
    cell = {"function": {"Y": "!A"}, "loads_pf": [0.01, 0.02, 0.04], "footprint": "inv"}
    grid = {"slews_ns": [0.1, 0.2, 0.4], "settle_ns": 10}
    leakage = [100.0, 100.0]
    leakage[1 - low_leakage_state] = 1e6
    results = [({"kind": "leakage", "cell": "inv_1", "corner": TYPICAL, "pin": "A"}, leakage)]
    capacitances = [[(0.0071, 0.0069), (0.0072, 0.0068), (0.0070, 0.0070)],
                    [(0.0075, 0.0060), (0.0073, 0.0067), (0.0069, 0.0074)],
                    [(0.0074, 0.0066), (0.0068, 0.0073), (0.0070, 0.0071)]]
    for index in (2, 0, 1):
        row = [fake_point(*pair) for pair in capacitances[index]]
        results.append(({"kind": "timing", "cell": "inv_1", "corner": TYPICAL, "pin": "A", "slew_index": index}, row))

    entry = characterise.assemble({"inv_1": cell}, grid, TYPICAL, ROOT / "build/gds", ROOT / "build/extracted",
                                  results)[0]
    print(entry["input"], entry["leakage"])
    assert entry["area"] == pytest.approx(1.92 * 7.56)
    assert entry["input"]["rise_pf"] == 0.0073 and entry["input"]["fall_pf"] == 0.0067
    assert entry["input"]["rise_range"] == (0.0068, 0.0075)
    assert entry["input"]["fall_range"] == (0.0060, 0.0074)

    # The output rises when the input falls and leaves state 0, and falls into state 1
    drop = 1e6 * 10e-9
    rise_power = entry["tables"]["rise_power"][0][0]
    fall_power = entry["tables"]["fall_power"][0][0]
    expected = {0: (0.02 - 100e-8, 0.02 - drop), 1: (0.02 - drop, 0.02 - 100e-8)}[low_leakage_state]
    assert (rise_power, fall_power) == pytest.approx(expected)
    assert entry["leakage"][low_leakage_state][1] == 100.0
