# Driver tables and datasheet

import json
from pathlib import Path

import pytest

from pokick import datasheet, driver_table, liberty, peak_supply
from pokick.peak_supply import PeakSupplyError
from pokick.driver_table import TableError

ROOT = Path(__file__).resolve().parent.parent
FIGURES = {
    "rise_ns": 1.2, "fall_ns": 1.1, "first_rise_ns": 1.4, "first_fall_ns": 1.3, "power_uw": 26.8, "energy_pj": 2.68, "pdp_fj": 32.2,
    "boost_neg_mv": 678.0, "boost_pos_mv": 838.0, "droop_mv_per_us": 0.1,
    "nn_peak_v": 2.5, "pp_peak_v": 2.35, "forward_bias_v": 0.29,
    "p_cb_ff": 90.0, "p_cpar_ff": 59.0, "p_cpre_ff": 24.0, "p_k": 0.57, "p_step_ratio": 0.97, "p_level_ratio": 1.02,
    "n_cb_ff": 73.0, "n_cpar_ff": 32.0, "n_cpre_ff": 15.0, "n_k": 0.61, "n_step_ratio": 0.92, "n_level_ratio": 1.01,
    "cap_rise_ns": 2.3, "cap_fall_ns": 2.2, "held_p_mv": 700.0, "held_n_mv": 900.0,
}
# Figures of the bench that only one label prints
SPARE = {"bsdrv_4_held_p_ratio": 1.7, "bsdrv_4_held_n_ratio": 2.3}
UNCLAMPED = {f"{side}_{key}": value for side in ("p", "n") for key, value in
             (("cb_ff", 100.0), ("cpar_ff", 60.0), ("cpre_ff", 20.0), ("step_ratio", 0.99), ("level_ratio", 0.95))}
ALL_CELLS = ("bsdrv_4", "bsconv_4", "bsee_4", "buf_4", "buf_16")


def write_log(folder, name, figures, extra="", labels=("bsdrv_4", "buf_4")):
    run = folder / name
    run.mkdir(parents=True)
    lines = ["drivers: bsdrv_4 at 1.5 V"]
    for cell in labels:
        lines += [f"{cell}_{key} = {value}" for key, value in figures.items()]
    (run / "post.log").write_text("\n".join(lines) + "\n" + extra)


def write_lef(folder, cell, width, height=7.56):
    folder.mkdir(exist_ok=True)
    path = folder / f"{cell}.lef"
    path.write_text(f"MACRO {cell}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\nEND {cell}\n")
    return path


def buffer(name, input_pf):
    flat = [[1.0, 1.0], [1.0, 1.0]]
    return {
        "name": name, "area": 36.3, "footprint": "buf",
        "input": {"name": "A", "rise_pf": input_pf, "fall_pf": input_pf * 0.9,
                  "rise_range": (input_pf, input_pf), "fall_range": (input_pf, input_pf)},
        "output": {"name": "Y", "function": "A", "sense": "positive_unate"},
        "slews": [0.02, 0.5], "loads": [0.05, 1.2],
        "tables": {key: flat for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                         "rise_power", "fall_power")},
        "leakage": [("!A", 1.0), ("A", 1.0)],
    }


def write_libraries(folder, cells=None):
    folder.mkdir(exist_ok=True)
    cells = cells or [buffer("bsdrv_4", 0.0383), buffer("buf_4", 0.0191)]
    for corner in ("tt", "ss", "ff"):
        corner_values = {"name": corner, "process": corner, "vdd": 1.5, "temp": 25}
        (folder / f"boot15_{corner}.lib").write_text(liberty.write(f"boot15_{corner}", corner_values, cells, "test"))


def write_runs(folder):
    extra = "".join(f"{name} = {value}\n" for name, value in SPARE.items())
    extra += "".join(f"bsconv_4_unclamped_{name} = {value}\n" for name, value in UNCLAMPED.items())
    for run in ("extracted", "schematic"):
        for corner in ("tt", "ss", "ff"):
            write_log(folder / run, corner, FIGURES, extra=extra, labels=ALL_CELLS)
    write_libraries(folder / "lib")
    return write_baselines(folder / "baselines.json")


def write_baselines(path, drop=None):
    figures = {key: FIGURES[key] * 0.5 for key in driver_table.BENCH_FIGURES}
    data = {
        "run": "make baselines", "simulation": "second simulation of a test",
        "cells": {cell: {"area_um2": 326.6 if cell.startswith("bs") else 36.3,
                         "area_from": "drawn" if cell in ("bsdrv_4", "buf_4") else "a test rule",
                         "input_gate_um2": 5.4} for cell in ALL_CELLS},
        "baselines": {"area_bsdrv_4": {"area_um2": 326.6, "input_gate_um2": 24.89, "rule": "equal area",
                                       "area_from": "a test rule", "figures": {"tt": figures, "ss": dict(figures)}}},
    }
    if drop:
        del data["baselines"]["area_bsdrv_4"]["figures"]["ss"][drop]
    path.write_text(json.dumps(data))
    return path


def test_post_log_figures(tmp_path):
    write_log(tmp_path, "tt", {"rise_ns": 1.25})
    figures = driver_table.read_post_log(tmp_path / "tt/post.log")
    assert figures == {"bsdrv_4_rise_ns": 1.25, "buf_4_rise_ns": 1.25}


def test_garbled_post_log(tmp_path):
    write_log(tmp_path, "tt", {"rise_ns": 1.25}, extra="bsdrv_4_fall_ns = fast\n")
    with pytest.raises(TableError, match="not a number"):
        driver_table.read_post_log(tmp_path / "tt/post.log")


def test_missing_post_log(tmp_path):
    with pytest.raises(TableError, match="No such file"):
        driver_table.read_post_log(tmp_path / "tt/post.log")


def test_missing_figure(tmp_path):
    for corner in ("tt", "ss", "ff"):
        write_log(tmp_path, corner, {key: value for key, value in FIGURES.items() if key != "p_k"})
    with pytest.raises(TableError, match="no figure bsdrv_4_p_k"):
        driver_table.hold_rows(tmp_path)


def test_table_holds_both_corners_and_the_kit_cell(tmp_path):
    baselines = write_runs(tmp_path)
    text = driver_table.render(tmp_path / "extracted", "a test run", tmp_path / "schematic", "a schematic run",
                               baselines, tmp_path / "lib")
    print(text)
    assert text.count("sg13g2_buf_16 (kit, context)") == 2
    assert text.count("area_bsdrv_4 (second simulation)") == 2
    assert text.count("-678 / +838") == 6
    assert "Made by ``a test run``" in text and "``make baselines``" in text
    assert "``a schematic run``" in text
    assert text.count("38.3") == 2 and text.count("19.1") == 2
    assert "- bsconv_4: a test rule." in text and "- area_bsdrv_4: equal area; a test rule." in text
    assert "bsee_4    tt      0.10           700          900          2.500               2.350" in text
    assert "tt      1.70                      2.30" in text


def between(square, across, down):
    """A value inside four table points, across the slews and down the loads."""
    (first, second), (third, fourth) = square
    low = first + down * (second - first)
    high = third + down * (fourth - third)
    return low + across * (high - low)


# sg13g2_buf_16, pin X, internal_power of the kit's typical 1.5 V Liberty, at the index_1 rows
# 0.0966 and 0.174 ns and the index_2 columns 0.624 and 1.0368 pF
KIT_RISE_POWER = ((0.127248, 0.126022), (0.129315, 0.129819))
KIT_FALL_POWER = ((0.125011, 0.129302), (0.131952, 0.130494))


def test_kit_power_is_its_liberty_energy_and_the_load_at_the_bench_frequency(tmp_path):
    kit = driver_table.kit_figures("tt")

    # Place the kit's 0.1 ns edge and the 1 pF load between the table points
    across, down = (0.1 - 0.0966) / (0.174 - 0.0966), (1.0 - 0.624) / (1.0368 - 0.624)
    internal_pj = between(KIT_RISE_POWER, across, down) + between(KIT_FALL_POWER, across, down)

    # Add the load's C V^2 at 1.5 V, and take one rise and one fall each 100 ns
    expected_uw = (internal_pj + 1.0 * 1.5 ** 2) * 10.0
    print(f"sg13g2_buf_16 at tt: table {kit['power_uw']:.4f} uW, hand calculation {expected_uw:.4f} uW")
    assert kit["power_uw"] == pytest.approx(expected_uw, rel=1e-4)


# Input capacitance and the hold table

def test_input_capacitance_takes_the_larger_edge(tmp_path):
    write_libraries(tmp_path)
    cell = driver_table.library_cell(tmp_path / "boot15_tt.lib", "bsdrv_4")
    assert driver_table.input_capacitance(cell) == pytest.approx(38.3)


def test_library_without_the_cell(tmp_path):
    write_libraries(tmp_path, [buffer("buf_4", 0.0191)])
    with pytest.raises(TableError, match="0 cells named bsdrv_4"):
        driver_table.library_cell(tmp_path / "boot15_tt.lib", "bsdrv_4")


def test_missing_library(tmp_path):
    with pytest.raises(liberty.LibertyError):
        driver_table.library_cell(tmp_path / "boot15_tt.lib", "bsdrv_4")


def test_hold_rows_need_the_forward_bias(tmp_path):
    for corner in ("tt", "ss", "ff"):
        write_log(tmp_path, corner, {key: value for key, value in FIGURES.items() if key != "forward_bias_v"})
    with pytest.raises(TableError, match="no figure bsdrv_4_forward_bias_v"):
        driver_table.hold_rows(tmp_path)


# Baselines and the held ratios

def test_comparison_rows_of_a_drawn_and_a_schematic_cell(tmp_path):
    baselines = driver_table.read_baselines(write_runs(tmp_path))
    table = driver_table.comparison_rows(tmp_path / "extracted", baselines, tmp_path / "lib")
    found = {(row[0], row[1]): row for row in table}
    print(found[("bsconv_4", "tt")])
    assert found[("bsdrv_4", "tt")][-1] == "38.3" and found[("bsconv_4", "tt")][-1] == ""
    assert found[("area_bsdrv_4 (second simulation)", "ss")][2:4] == ["0.600", "0.550"]
    assert found[("buf_16", "tt")][9] == ""


@pytest.mark.parametrize("change, message", [
    (lambda path: path.write_text("{"), "not JSON"),
    (lambda path: path.unlink(), "No such file"),
    (lambda path: write_baselines(path, drop="cap_fall_ns"), "area_bsdrv_4 has no cap_fall_ns at ss"),
    (lambda path: path.write_text(path.read_text().replace('"bsee_4"', '"other"')), "no area and input gate of bsee_4"),
])
def test_garbled_baselines(tmp_path, change, message):
    path = write_runs(tmp_path)
    change(path)
    with pytest.raises(TableError, match=message):
        driver_table.read_baselines(path)


def test_held_ratio_rows_need_the_ratio(tmp_path):
    for corner in ("tt", "ss"):
        write_log(tmp_path, corner, FIGURES, extra="bsdrv_4_held_p_ratio = 1.7\n")
    with pytest.raises(TableError, match="no figure bsdrv_4_held_n_ratio"):
        driver_table.held_ratio_rows(tmp_path)


# Boost on each netlist

def test_boost_rows_keep_each_netlist_apart(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "schematic/tt/post.log").write_text("\n".join(
        f"bsdrv_4_{key} = {value}" for key, value in dict(FIGURES, p_k=0.75).items()) + "\n")
    rows = driver_table.boost_rows(tmp_path / "extracted", tmp_path / "schematic")
    print(rows)
    assert [row[:2] for row in rows] == [[corner, name] for corner in ("tt", "ss") for name, _ in driver_table.NETLISTS]
    assert rows[1][4] == "0.750" and rows[0][4] == "0.570"


def test_boost_rows_need_the_schematic_run(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "schematic/ss/post.log").write_text("bsdrv_4_p_k = 0.6\n")
    with pytest.raises(TableError, match="no figure bsdrv_4_boost_neg_mv"):
        driver_table.boost_rows(tmp_path / "extracted", tmp_path / "schematic")


# Datasheet margins

def test_margins_against_the_rating(tmp_path):
    write_log(tmp_path, "ff_temp_125", dict(FIGURES, nn_peak_v=2.778, pp_peak_v=2.6))
    rows = datasheet.peak_rows("bsdrv_4", datasheet.runs(tmp_path))
    print(rows)
    assert rows == ["| ff | 1.65 | 125 | 2.778 | 0.522 | 2.600 | 0.700 |"]


def test_rows_run_from_cold_to_hot(tmp_path):
    write_log(tmp_path, "tt_temp_125", FIGURES)
    write_log(tmp_path, "tt_temp_-40", FIGURES)
    write_log(tmp_path, "tt", FIGURES)
    temperatures = [row.split("|")[3].strip() for row in datasheet.peak_rows("bsdrv_4", datasheet.runs(tmp_path))]
    assert temperatures == ["-40", "25", "125"]


def test_unknown_run_folder(tmp_path):
    write_log(tmp_path, "typical", FIGURES)
    with pytest.raises(TableError, match="not a corner's run folder"):
        datasheet.runs(tmp_path)


def test_no_run_folder(tmp_path):
    with pytest.raises(TableError, match="no run folder"):
        datasheet.runs(tmp_path)


def write_study(path, line="The lowest crossing is 2.010 V, on the high side at ff and 125 C."):
    path.write_text(f".. Written by a test.\n\n{line}\n")
    return path


def test_datasheet_needs_both_nominal_corners(tmp_path):
    write_log(tmp_path, "tt", FIGURES)
    with pytest.raises(TableError, match="no run at ss"):
        datasheet.render("bsdrv_4", tmp_path, "a test run", "", write_study(tmp_path / "study.rst"), "a study")


def test_datasheet_gives_the_lowest_crossing(tmp_path):
    for corner in ("tt", "ss"):
        write_log(tmp_path / "runs", corner, FIGURES)
    write_libraries(tmp_path / "lib")
    text = datasheet.render("bsdrv_4", tmp_path / "runs", "a test run", "", write_study(tmp_path / "study.rst"),
                            "a study", tmp_path / "lib")
    print(text)
    assert "a supply of 2.010 V, on the high side at ff and 125 C, from `a study`" in text
    assert "| ff | 38.3 | 1.000 | 1.000 | 1 |" in text


def test_datasheet_gives_the_droop_with_junction_leakage(tmp_path):
    for corner in ("tt", "ss"):
        write_log(tmp_path / "runs", corner, FIGURES, labels=("bsdrv_4", "bsee_4"))
    write_libraries(tmp_path / "lib")
    study = write_study(tmp_path / "study.rst")
    drawn = datasheet.render("bsdrv_4", tmp_path / "runs", "a test run", "", study, "a study", tmp_path / "lib")
    print(drawn)
    assert "The droop is taken without junction leakage" in drawn
    assert "it is 1.61 mV/us at ss, from `python3 -m pokick.own_netlist compare`" in drawn

    # Expect no such sentence on a schematic, where the bench's junction elements leak
    schematic = datasheet.render("bsee_4", tmp_path / "runs", "a test run", "", study, "a study", tmp_path / "lib")
    assert "junction leakage" not in schematic


def test_drawn_datasheet_needs_its_droop_with_junction_leakage(tmp_path, monkeypatch):
    for corner in ("tt", "ss"):
        write_log(tmp_path / "runs", corner, FIGURES)
    write_libraries(tmp_path / "lib")
    monkeypatch.setattr(datasheet, "JUNCTION_DROOP", {})
    with pytest.raises(TableError, match="no droop of bsdrv_4 with the kit's junction elements"):
        datasheet.render("bsdrv_4", tmp_path / "runs", "a test run", "", write_study(tmp_path / "study.rst"),
                         "a study", tmp_path / "lib")


def test_datasheet_needs_every_corner_in_liberty(tmp_path):
    for corner in ("tt", "ss"):
        write_log(tmp_path / "runs", corner, FIGURES)
    write_libraries(tmp_path / "lib")
    (tmp_path / "lib/boot15_ff.lib").unlink()
    with pytest.raises(liberty.LibertyError):
        datasheet.render("bsdrv_4", tmp_path / "runs", "a test run", "", write_study(tmp_path / "study.rst"),
                         "a study", tmp_path / "lib")


@pytest.mark.parametrize("line", ["The lowest crossing is near 2 V.", ""])
def test_study_without_its_crossing(tmp_path, line):
    with pytest.raises(PeakSupplyError, match="no line giving the lowest crossing"):
        peak_supply.read_lowest(write_study(tmp_path / "study.rst", line))


def test_missing_study(tmp_path):
    with pytest.raises(PeakSupplyError, match="No such file"):
        peak_supply.read_lowest(tmp_path / "study.rst")


def test_lowest_crossing_reads_back_as_written(tmp_path):
    line = peak_supply.LOWEST.format(supply=2.0104, side="low side", corner="ss", temperature=-40.0)
    assert peak_supply.read_lowest(write_study(tmp_path / "study.rst", line)) == (2.010, "the low side at ss and -40 C")


@pytest.mark.parametrize("direction", ["input", "output"])
def test_output_pin_needs_exactly_one(direction):
    text = liberty.write("boot15_tt", {"name": "tt", "process": "tt", "vdd": 1.5, "temp": 25},
                         [buffer("bsdrv_4", 0.0383)], "test")
    text = text.replace("direction : output;", f"direction : {direction};")
    if direction == "output":
        text = text.replace("direction : input;", "direction : output;")
    cell = liberty.parse(text).one("cell", "bsdrv_4")
    with pytest.raises(TableError, match=f"has {0 if direction == 'input' else 2} outputs, not one"):
        driver_table.output_pin(cell, "a test library")


# First and settled edges beside Liberty

def test_edge_rows_set_first_settled_and_liberty_side_by_side(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "extracted/ss/post.log").write_text("\n".join(
        [f"bsdrv_4_{key} = {value}" for key, value in dict(FIGURES, first_rise_ns=1.45, rise_ns=1.25).items()]
        + [f"buf_4_{key} = {value}" for key, value in FIGURES.items() if not key.startswith("first")]) + "\n")
    rows = driver_table.liberty_rows(tmp_path / "extracted", tmp_path / "lib")
    print(rows)
    assert [row[:2] for row in rows[2:4]] == [["bsdrv_4", "ss"], ["buf_4", "ss"]]
    assert rows[2][2:] == ["1.450", "1.250", "1.000", "1.300", "1.100", "1.000"]
    assert rows[0][2:] == ["1.400", "1.200", "1.000", "1.300", "1.100", "1.000"]
    assert rows[3][2] == "" and rows[3][5] == "" and rows[3][3] == "1.200"
    assert [row[1] for row in rows] == ["tt"] * 2 + ["ss"] * 2 + ["ff"] * 2


# bsdrv_4, pin Y, cell_rise of the committed boot15_tt Liberty, at the index_1 rows 0.05 and 0.12 ns
# and the index_2 columns 0.5 and 1.2 pF. Retype them whenever make lib renews that file.
BSDRV_4_RISE_TT = ((1.54778, 2.56251), (1.56839, 2.57983))


def test_liberty_rise_at_the_bench_edge_and_load(tmp_path):
    write_runs(tmp_path)
    rows = driver_table.liberty_rows(tmp_path / "extracted", ROOT / "lib")

    # Place the bench's 0.06 ns edge and rcload's 1 pF between the table points
    expected = between(BSDRV_4_RISE_TT, (0.06 - 0.05) / (0.12 - 0.05), (1.0 - 0.5) / (1.2 - 0.5))
    print(f"bsdrv_4 Liberty rise at tt: table {rows[0][4]} ns, hand calculation {expected:.4f} ns")
    assert rows[0][:2] == ["bsdrv_4", "tt"]
    assert float(rows[0][4]) == pytest.approx(expected, abs=6e-4)


def test_edge_rows_need_the_first_edges(tmp_path):
    write_runs(tmp_path)
    figures = {key: value for key, value in FIGURES.items() if key != "first_fall_ns"}
    (tmp_path / "extracted/ff/post.log").write_text("\n".join(
        f"{label}_{key} = {value}" for label in ("bsdrv_4", "buf_4") for key, value in figures.items()))
    with pytest.raises(TableError, match="no figure bsdrv_4_first_fall_ns"):
        driver_table.liberty_rows(tmp_path / "extracted", tmp_path / "lib")


def test_datasheet_sets_each_first_edge_beside_its_settled_one(tmp_path):
    write_log(tmp_path, "tt", FIGURES)
    write_log(tmp_path, "ss", dict(FIGURES, first_rise_ns=2.9, first_fall_ns=2.7))
    rows = datasheet.figure_rows("bsdrv_4", datasheet.runs(tmp_path))
    print(rows)
    assert rows[0].startswith("| tt | 1.2 | 1.4 | 1.1 | 1.3 | 26.8 |")
    assert rows[1].startswith("| ss | 1.2 | 2.9 | 1.1 | 2.7 | 26.8 |")
