# Liberty and Verilog writer tests

import pytest

from pokick import compare, liberty, verilog
from pokick.liberty import LibertyError

CORNER = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 25}
SLEWS = [0.02, 0.05, 0.1, 0.2, 0.4]
LOADS = [0.001, 0.005, 0.01, 0.02, 0.04]


def grid(offset):
    return [[offset + row + column / 10 for column in range(len(LOADS))] for row in range(len(SLEWS))]


def inverter(rise_pf=0.0075, fall_pf=0.0073):
    return {
        "name": "inv_1", "area": 14.5152, "footprint": "inv",
        "input": {"name": "A", "rise_pf": rise_pf, "fall_pf": fall_pf,
                  "rise_range": (rise_pf, rise_pf), "fall_range": (fall_pf, fall_pf)},
        "output": {"name": "Y", "function": "!A", "sense": "negative_unate"},
        "slews": SLEWS, "loads": LOADS,
        "tables": {"cell_rise": grid(1), "cell_fall": grid(2), "rise_transition": grid(3),
                   "fall_transition": grid(4), "rise_power": grid(5), "fall_power": grid(6)},
        "leakage": [("!A", 1.0), ("A", 3.0)],
    }


def library(*cells):
    return liberty.parse(liberty.write("hv33_tt", CORNER, list(cells), "make lib"))


# Writing

def test_round_trip():
    top = library(inverter(), {"name": "tap", "area": 14.5152, "physical": "tap"})
    assert top.names == ["hv33_tt"]
    assert top.attribute("nom_voltage") == "3.3"
    cell = top.one("cell", "inv_1")
    assert cell.attribute("cell_leakage_power") == "2"
    timing = cell.one("pin", "Y").one("timing")
    slews, loads, values = liberty.read_table(timing.one("cell_fall"))
    assert slews == SLEWS and loads == LOADS and values == grid(2)
    assert [pin.names for pin in top.one("cell", "tap").find("pg_pin")] == [["VDD"], ["VSS"]]
    assert not top.one("cell", "tap").find("pin")


@pytest.mark.parametrize("rise, fall", [(0.0075, 0.0073), (0.0073, 0.0075)])
def test_pin_capacitance_is_the_larger_edge(rise, fall):
    pin = library(inverter(rise, fall)).one("cell", "inv_1").one("pin", "A")
    print(f"rise {rise} pF, fall {fall} pF, capacitance {pin.attribute('capacitance')} pF")
    assert float(pin.attribute("capacitance")) == 0.0075
    assert float(pin.attribute("rise_capacitance")) == rise
    assert float(pin.attribute("fall_capacitance")) == fall


def test_only_fill_cells_are_fillers():
    cells = [{"name": name, "area": 3.6288, "physical": "fill"} for name in ("fill_1", "fill_2")]
    top = library(inverter(), {"name": "tap", "area": 14.5152, "physical": "tap"}, *cells)
    flags = {cell.names[0]: cell.attributes.get("is_filler_cell") for cell in top.find("cell")}
    print(flags)
    assert flags == {"inv_1": None, "tap": None, "fill_1": "true", "fill_2": "true"}


# Reading

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("library (x) {\n  a : 1;\n", "end of file"),
    ("library (x) {\n  a : ;\n}\n", "expected word or string"),
    ("library (x) {\n  a 1;\n}\n", "expected"),
    ("library (x) {\n}\n}\n", "text after"),
    ('library (x) {\n  s : "open;\n}\n', "cannot read"),
])
def test_garbled_liberty(text, message):
    with pytest.raises(LibertyError, match=message):
        liberty.parse(text)


def test_table_of_the_wrong_size():
    top = liberty.parse('library (x) {\n  cell_rise (t) {\n    index_1 ("1, 2");\n    index_2 ("1");\n'
                        '    values ("1", "2", "3");\n  }\n}\n')
    with pytest.raises(LibertyError, match="not 2 by 1"):
        liberty.read_table(top.one("cell_rise"))


def test_table_with_a_word_for_a_number():
    top = liberty.parse('library (x) {\n  cell_rise (t) {\n    index_1 ("1");\n    index_2 ("1");\n'
                        '    values ("fast");\n  }\n}\n')
    with pytest.raises(LibertyError, match="not a list of numbers"):
        liberty.read_table(top.one("cell_rise"))


def test_missing_liberty(tmp_path):
    with pytest.raises(LibertyError):
        liberty.read(tmp_path / "absent.lib")


# Verilog

def test_verilog_takes_the_middle_entries():
    lines = verilog.module(library(inverter()).one("cell", "inv_1"), "hv33_tt")
    text = "\n".join(lines)
    print(text)
    assert "assign Y = ~A;" in text
    assert "(A => Y) = (3.200, 4.200);" in text
    assert "0.1 ns input slew, 0.01 pF load" in text


def test_verilog_of_a_physical_cell_has_no_ports():
    lines = verilog.module(library({"name": "fill_1", "area": 3.6288, "physical": "fill"}).one("cell"), "hv33_tt")
    assert "module fill_1 ();" in lines
    assert not any("specify" in line for line in lines)


@pytest.mark.parametrize("function", ["A + B", "A'"])
def test_verilog_of_an_unknown_function(function):
    cell = inverter()
    cell["output"]["function"] = function
    with pytest.raises(LibertyError, match="no Verilog form"):
        verilog.module(library(cell).one("cell", "inv_1"), "hv33_tt")


def test_verilog_of_a_bidirectional_pin():
    text = liberty.write("hv33_tt", CORNER, [inverter()], "make lib").replace("direction : input;",
                                                                               "direction : inout;")
    with pytest.raises(LibertyError, match="neither input nor output"):
        verilog.module(liberty.parse(text).one("cell", "inv_1"), "hv33_tt")


def test_verilog_of_named_cells_only(tmp_path):
    path = tmp_path / "boot15_tt.lib"
    buffer = dict(inverter(), name="bsdrv_4")
    path.write_text(liberty.write("boot15_tt", CORNER, [inverter(), buffer], "make lib"))
    written = verilog.write(path, tmp_path / "out", ["bsdrv_4"])
    assert [item.name for item in written] == ["bsdrv_4.v"]
    assert not (tmp_path / "out/inv_1").exists()
    with pytest.raises(LibertyError, match="no cell buf_16"):
        verilog.write(path, tmp_path / "out", ["bsdrv_4", "buf_16"])


def test_verilog_written_twice_into_one_folder(tmp_path):
    path = tmp_path / "hv33_tt.lib"
    path.write_text(liberty.write("hv33_tt", CORNER, [inverter()], "make lib"))
    first = verilog.write(path, tmp_path / "out")
    text = first[0].read_text()
    print(f"writing {first[0]} a second time")
    assert verilog.write(path, tmp_path / "out") == first
    assert first[0].read_text() == text


def test_verilog_of_an_empty_library(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (empty) {\n}\n")
    with pytest.raises(LibertyError, match="no cell"):
        verilog.write(path, tmp_path / "out")


# Comparison with the kit

def test_interpolate_on_and_between_points():
    table = ([0.1, 0.2], [0.01, 0.03], [[1.0, 3.0], [2.0, 6.0]])
    assert compare.interpolate(table, 0.1, 0.01) == 1.0
    assert compare.interpolate(table, 0.2, 0.03) == 6.0
    assert compare.interpolate(table, 0.15, 0.02) == pytest.approx(3.0)
    assert compare.interpolate(table, 0.1, 0.02) == pytest.approx(2.0)


@pytest.mark.parametrize("slew, load", [(0.09, 0.02), (0.21, 0.02), (0.15, 0.009), (0.15, 0.031)])
def test_interpolate_outside_fails(slew, load):
    table = ([0.1, 0.2], [0.01, 0.03], [[1.0, 3.0], [2.0, 6.0]])
    with pytest.raises(LibertyError, match="outside"):
        compare.interpolate(table, slew, load)


# Read at 0.1 ns, the third slew, and at four times 7.5 fF, halfway from 0.02 pF to
# 0.04 pF, where grid() climbs by 1 a row and by 0.1 a column
def test_kit_figures_are_read_from_the_one_output():
    figures = compare.figures(library(inverter()).one("cell", "inv_1"))
    print(figures)
    assert figures["load_ff"] == pytest.approx(30.0)
    assert figures["rise_ps"] == pytest.approx((1 + 2 + 0.35) * 1e3)
    assert figures["fall_ps"] == pytest.approx((2 + 2 + 0.35) * 1e3)
    assert figures["energy_fj"] == pytest.approx((5 + 2 + 0.35 + 6 + 2 + 0.35) * 1e3)


def test_kit_cell_with_two_outputs_fails():
    text = liberty.write("hv33_tt", CORNER, [inverter()], "make lib")
    second = "    pin (Z) {\n      direction : output;\n    }\n    pin (Y) {"
    top = liberty.parse(text.replace("    pin (Y) {", second))
    with pytest.raises(LibertyError, match="expected one input and one output"):
        compare.figures(top.one("cell", "inv_1"))


def test_compare_without_the_kit_library(tmp_path, capsys):
    path = tmp_path / "hv33_tt.lib"
    path.write_text(liberty.write("hv33_tt", CORNER, [inverter()], "make lib"))
    assert compare.main([str(path), "--kit", str(tmp_path / "absent.lib")]) == 1
    assert "compare: error" in capsys.readouterr().err


def test_table_with_an_empty_index():
    top = liberty.parse('library (x) {\n  cell_rise (t) {\n    index_1 ("");\n    index_2 ("");\n'
                        '    values ();\n  }\n}\n')
    with pytest.raises(LibertyError, match="index is empty"):
        liberty.read_table(top.one("cell_rise"))


@pytest.mark.parametrize("index_1, index_2, values", [('"1"', '""', '""'), ('""', '"1"', "")],
                         ids=["loads empty", "slews empty"])
def test_table_with_one_index_empty(index_1, index_2, values):
    top = liberty.parse(f"library (x) {{\n  cell_rise (t) {{\n    index_1 ({index_1});\n    index_2 ({index_2});\n"
                        f"    values ({values});\n  }}\n}}\n")
    with pytest.raises(LibertyError, match="index is empty"):
        liberty.read_table(top.one("cell_rise"))


def test_interpolate_needs_two_points():
    with pytest.raises(LibertyError, match="two points"):
        compare.interpolate(([0.1], [0.01, 0.03], [[1.0, 3.0]]), 0.1, 0.02)
