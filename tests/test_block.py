# Routed block tests

import json
import os
import re
import shutil
from collections import Counter
from pathlib import Path

import pytest

from pokick import block, block_netlist
from pokick.block import BlockError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/block"
BLOCK = ROOT / "block/hv33"


@pytest.fixture
def case(tmp_path):
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path / path.name)
    return tmp_path


def run_check(folder, capsys):
    status = block.main(["check", "--source", str(folder / "source.v"), "--routed", str(folder / "routed.def"),
                         "--route-metrics", str(folder / "route.json")])
    output = capsys.readouterr().out
    print(output)
    return status, output


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old} not in {path.name}"
    path.write_text(text.replace(old, new))


# Passing case

def test_case_passes(case, capsys):
    status, output = run_check(case, capsys)
    assert status == 0
    assert "inv_1             2        2" in output
    assert "largest tap gap 38.00 um in ROW_0" in output
    assert output.rstrip().endswith("block: PASS")


# Instances and counts

def test_source_cell_missing_from_routed_fails(case, capsys):
    edit(case / "routed.def", "COMPONENTS 10 ;", "COMPONENTS 9 ;")
    edit(case / "routed.def", "    - second buf_4 + PLACED ( 6000 0 ) N ;\n", "")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "buf_4: 1 in the source, 0 routed" in output


def test_count_that_differs_fails(case, capsys):
    edit(case / "routed.def", "COMPONENTS 10 ;", "COMPONENTS 11 ;")
    edit(case / "routed.def", "END COMPONENTS", "    - extra inv_1 + PLACED ( 30000 7560 ) FS ;\nEND COMPONENTS")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "inv_1: 2 in the source, 3 routed" in output


def test_swapped_cells_with_equal_counts_fail(case, capsys):
    edit(case / "routed.def", "- first inv_1", "- first buf_4")
    edit(case / "routed.def", "- second buf_4", "- second inv_1")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "first is buf_4 in the routed block, inv_1 in the source" in output


def test_renamed_instance_fails(case, capsys):
    edit(case / "routed.def", "- third inv_1", "- other inv_1")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "third (inv_1) is not in the routed block" in output


def test_cell_that_is_no_source_or_physical_cell_fails(case, capsys):
    edit(case / "routed.def", "COMPONENTS 10 ;", "COMPONENTS 11 ;")
    edit(case / "routed.def", "END COMPONENTS", "    - spare clkbuf_8 + PLACED ( 30000 7560 ) FS ;\nEND COMPONENTS")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "clkbuf_8: 1 routed, none in the source" in output


# Rows

def test_tap_gap_just_past_the_limit_fails(case, capsys):
    edit(case / "routed.def", "TAP_TAPCELL_ROW_0_5 tap + SOURCE DIST + FIXED ( 38960 0 )",
         "TAP_TAPCELL_ROW_0_5 tap + SOURCE DIST + FIXED ( 38970 0 )")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "ROW_0: taps 38.01 um apart" in output


@pytest.mark.parametrize("first, second", [(30000, 40000), (40000, 30000)])
def test_largest_tap_gap_is_the_worst_row(case, capsys, first, second):
    edit(case / "routed.def", "( 38960 0 )", f"( {960 + first} 0 )")
    edit(case / "routed.def", "COMPONENTS 10 ;", "COMPONENTS 11 ;")
    edit(case / "routed.def", "END COMPONENTS",
         f"    - TAP_TAPCELL_ROW_1_7 tap + SOURCE DIST + FIXED ( {10080 + second} 7560 ) FS ;\nEND COMPONENTS")
    status, output = run_check(case, capsys)
    worst, row = max((first, "ROW_0"), (second, "ROW_1"))
    assert f"largest tap gap {worst / 1000:.2f} um in {row}" in output
    assert status == 1


def test_row_without_end_cell_fails(case, capsys):
    edit(case / "routed.def", "PHY_EDGE_ROW_1_Right_1 fill_2", "PHY_EDGE_ROW_1_Right_1 fill_1")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "ROW_1: ends with fill_1, not an end cell" in output


def test_row_without_tap_fails(case, capsys):
    edit(case / "routed.def", "TAP_TAPCELL_ROW_1_6 tap", "TAP_TAPCELL_ROW_1_6 fill_4")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "ROW_1: no tap" in output


def test_component_outside_every_row_fails(case, capsys):
    edit(case / "routed.def", "- third inv_1 + PLACED ( 20160 7560 )", "- third inv_1 + PLACED ( 20160 9000 )")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "third lies in no row" in output


# Routing

def test_routing_violation_fails(case, capsys):
    edit(case / "route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 1')
    status, output = run_check(case, capsys)
    assert status == 1
    assert "detailed routing ends with 1 violations" in output


def test_metrics_without_violation_count_fail(case, capsys):
    (case / "route.json").write_text('{"detailedroute__route__wirelength": 120}')
    status, output = run_check(case, capsys)
    assert status == 1
    assert "no detailedroute__route__drc_errors" in output


def test_garbled_metrics_fail(case, capsys):
    (case / "route.json").write_text('{"detailedroute__route__drc_errors": ')
    status, output = run_check(case, capsys)
    assert status == 1
    assert "not JSON" in output


# Missing and garbled netlists

@pytest.mark.parametrize("name", ["source.v", "routed.def", "route.json"])
def test_missing_input_fails(case, capsys, name):
    (case / name).unlink()
    status, output = run_check(case, capsys)
    assert status == 1
    assert "no such file" in output


@pytest.mark.parametrize("old, new, message", [
    ("  buf_4 second (.A(first_y), .Y(second_y));", "  buf_4 second .A(first_y);", "can't read the statement"),
    ("endmodule", "", "no complete module"),
    ("  inv_1 third (.A(second_y), .Y(y));", "  inv_1 first (.A(second_y), .Y(y));", "instantiated twice"),
])
def test_garbled_source_fails(case, capsys, old, new, message):
    edit(case / "source.v", old, new)
    status, output = run_check(case, capsys)
    assert status == 1
    assert message in output


def test_source_without_instances_fails(case, capsys):
    (case / "source.v").write_text("module empty (a);\n  input a;\nendmodule\n")
    status, output = run_check(case, capsys)
    assert status == 1
    assert "no cell instance" in output


@pytest.mark.parametrize("old, new, message", [
    ("COMPONENTS 10 ;", "COMPONENTS 12 ;", "COMPONENTS says 12, but 10 are listed"),
    ("- first inv_1 + PLACED ( 3000 0 ) N ;", "- first inv_1 + PLACED 3000 0 N ;", "can't read the component"),
    ("END COMPONENTS", "", "no COMPONENTS section"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "no UNITS or DIEAREA"),
])
def test_garbled_routed_netlist_fails(case, capsys, old, new, message):
    edit(case / "routed.def", old, new)
    status, output = run_check(case, capsys)
    assert status == 1
    assert message in output


# Timing figures

def test_timing_figures_are_read():
    figures = block.read_timing(CASES / "timing_tt.txt")
    assert figures["worst_arrival_ns"] == "4.209"
    assert figures["worst_endpoint"] == "y"


def test_timing_report_without_a_figure_fails(tmp_path):
    text = (CASES / "timing_tt.txt").read_text().replace("figure worst_hold_slack_ns 4.917\n", "")
    (tmp_path / "timing.txt").write_text(text)
    with pytest.raises(BlockError, match="no worst_hold_slack_ns"):
        block.read_timing(tmp_path / "timing.txt")


def test_garbled_timing_line_fails(tmp_path):
    text = (CASES / "timing_tt.txt").read_text().replace("figure worst_arrival_ns 4.209", "figure worst_arrival_ns")
    (tmp_path / "timing.txt").write_text(text)
    with pytest.raises(BlockError, match="can't read"):
        block.read_timing(tmp_path / "timing.txt")


@pytest.mark.parametrize("value, status", [("0.000", 0), ("-0.001", 1)])
@pytest.mark.parametrize("name", block.SLACKS)
def test_negative_slack_fails(tmp_path, capsys, name, value, status):
    text = re.sub(rf"^figure {name} \S+$", f"figure {name} {value}", (CASES / "timing_tt.txt").read_text(), flags=re.M)
    (tmp_path / "timing.txt").write_text(text)
    assert block.main(["timing", str(tmp_path / "timing.txt"), "--corner", "tt"]) == status
    assert (f"block: FAIL tt {name} is {value}" in capsys.readouterr().out) == bool(status)


def test_slack_that_is_no_number_fails(tmp_path, capsys):
    text = (CASES / "timing_tt.txt").read_text().replace("max_slew_slack_ns 1.379", "max_slew_slack_ns nan-ish")
    (tmp_path / "timing.txt").write_text(text)
    assert block.main(["timing", str(tmp_path / "timing.txt"), "--corner", "tt"]) == 1
    assert "max_slew_slack_ns is not a number" in capsys.readouterr().out


def test_tables_hold_every_figure(case, capsys):
    out = case / "figures.rst"
    status = block.main(["tables", "--source", str(case / "source.v"), "--routed", str(case / "routed.def"),
                         "--route-metrics", str(case / "route.json"), "--final-metrics", str(case / "final.json"),
                         "--timing", f"tt={case / 'timing_tt.txt'}", "--run", "a test", "--out", str(out)])
    assert status == 0
    text = out.read_text()
    print(text)
    assert "100.00 um x 20.00 um" in text
    assert "2 HvSite rows of 200 sites, 96.00 um long" in text
    assert "25.0%" in text
    assert re.search(r"^inv_1 +2 +2$", text, flags=re.M)
    assert re.search(r"^tt +4.209 ns +3.791 ns +4.917 ns +1.379 ns +0.1247 pF +a to y$", text, flags=re.M)


def test_tables_without_a_metric_fail(case, capsys):
    (case / "final.json").write_text('{"finish__design__core__area": 756.0}')
    status = block.main(["tables", "--source", str(case / "source.v"), "--routed", str(case / "routed.def"),
                         "--route-metrics", str(case / "route.json"), "--final-metrics", str(case / "final.json"),
                         "--timing", f"tt={case / 'timing_tt.txt'}", "--run", "a test",
                         "--out", str(case / "figures.rst")])
    assert status == 1
    assert "no finish__design__instance__utilization" in capsys.readouterr().out


# The block's netlist

def test_committed_netlist_is_the_generator_output(tmp_path):
    committed = (BLOCK / "hv33_block.v").read_text()
    command = committed.splitlines()[0].removeprefix("// Generated by python3 -m pokick.block_netlist ")
    arguments = command.split(";")[0].split()
    assert arguments[arguments.index("--out") + 1] == "block/hv33/hv33_block.v"
    arguments[arguments.index("--out") + 1] = str(tmp_path / "hv33_block.v")
    block_netlist.main(arguments)
    fresh = (tmp_path / "hv33_block.v").read_text()
    assert fresh.splitlines()[1:] == committed.splitlines()[1:]


def test_netlist_drives_every_net_once_with_fanouts_of_one_to_four():
    text = (BLOCK / "hv33_block.v").read_text()
    stages = re.findall(r"^\s+(\w+) (\w+) \(\.A\(([^)]+)\), \.Y\(([^)]+)\)\);", text, flags=re.M)
    assert len(stages) == len(block.verilog_instances(BLOCK / "hv33_block.v")) == 320
    drivers = Counter(output for _, _, _, output in stages)
    assert max(drivers.values()) == 1
    loads = Counter(source for _, _, source, _ in stages)
    outputs = {output for _, _, _, output in stages}
    assert all(source in outputs or source.startswith("a[") for source in loads)
    cell_of = {output: cell for cell, _, _, output in stages}
    seen = {(cell_of[net], count) for net, count in loads.items() if net in cell_of}
    print(f"hv33 block: (cell, fanout) pairs {sorted(seen)}")
    for cell in ("inv_1", "buf_4"):
        for fanout in (1, 2, 3, 4):
            assert (cell, fanout) in seen
    ports = [output for output in outputs if output.startswith("y[")]
    assert len(ports) == 56
    assert not [output for output in outputs if output not in loads and not output.startswith("y[")]


# The block's flow settings

def test_tracks_follow_the_technology_lef():
    lef = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lef/sg13g2_tech.lef"
    pitches = {}
    for layer in re.split(r"^LAYER ", lef.read_text(), flags=re.M)[1:]:
        pitch = re.search(r"^\s+PITCH\s+([\d.]+)", layer, flags=re.M)
        if pitch:
            pitches[layer.split()[0]] = pitch.group(1)
    tracks = re.findall(r"^make_tracks (\w+) -x_offset \S+ -x_pitch (\S+) -y_offset \S+ -y_pitch (\S+)",
                        (BLOCK / "make_tracks.tcl").read_text(), flags=re.M)
    assert len(tracks) == 7
    for layer, x_pitch, y_pitch in tracks:
        assert float(x_pitch) == float(y_pitch) == float(pitches[layer]), layer
    assert dict((layer, float(x)) for layer, x, _ in tracks)["Metal1"] == 0.42


def test_follow_pins_are_as_wide_as_the_rails():
    rail = re.search(r"PIN VSS.*?RECT 0.000 (-?[\d.]+) 1.920 ([\d.]+) ;", (ROOT / "lef/inv_1.lef").read_text(), flags=re.S)
    width = float(rail.group(2)) - float(rail.group(1))
    followpins = re.search(r"-layer \{Metal1\} -width \{([\d.]+)\} -followpins", (BLOCK / "pdn.tcl").read_text())
    assert float(followpins.group(1)) == pytest.approx(width) == pytest.approx(0.28)


def test_tap_distance_keeps_ties_within_38_um():
    distance = float(re.search(r"tapcell -distance ([\d.]+)", (BLOCK / "tapcell.tcl").read_text()).group(1))
    assert distance < 19.2
    assert "-endcap_master fill_2" in (BLOCK / "tapcell.tcl").read_text()


def test_flow_settings_keep_instances_and_name_buf_4():
    config = (BLOCK / "config.mk").read_text()
    assert re.search(r"^override export MIN_BUF_CELL_AND_PORTS = buf_4 A Y$", config, flags=re.M)
    assert re.search(r"^override export ABC_DRIVER_CELL = buf_4$", config, flags=re.M)
    assert re.search(r"^export PRE_FLOORPLAN_TCL = \$\(BLOCK_HOME\)/dont_touch.tcl$", config, flags=re.M)
    skip = re.search(r"((?:^#.*\n)+)^export SKIP_REPAIR_TIE_FANOUT = 1$", config, flags=re.M)
    assert skip and "tiehi" in skip.group(1)
    hook = (BLOCK / "dont_touch.tcl").read_text()
    assert hook.index("global_connect") < hook.index("set_dont_touch [get_cells *]")


# Liberty limits

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_limits_are_the_top_of_each_table(corner):
    text = (ROOT / f"lib/hv33_{corner}.lib").read_text()
    for cell in re.split(r"\n  cell \(", text)[1:]:
        name = cell.split(")")[0]
        tables = re.findall(r'index_1 \("([^"]+)"\);\s+index_2 \("([^"]+)"\);', cell)
        if not tables:
            continue
        slews = {float(index_1.split(",")[-1]) for index_1, _ in tables}
        loads = {float(index_2.split(",")[-1]) for _, index_2 in tables}
        assert len(slews) == len(loads) == 1, name
        assert [float(value) for value in re.findall(r"max_transition : ([\d.]+);", cell)] == [slews.pop()], name
        assert [float(value) for value in re.findall(r"max_capacitance : ([\d.]+);", cell)] == [loads.pop()], name


# Figures of the last block run against hand calculations

RUN = ROOT / "build/block/hv33"
RESULTS = RUN / "results/ihp-sg13g2/hv33/base"
LOGS = RUN / "logs/ihp-sg13g2/hv33/base"


def built(path):
    assert path.is_file(), f"{path} is missing; run make block first"
    return path


def path_stages(report):
    """Return (cell, edge, input slew, load, delay) of each stage of the first max path."""
    text = built(report).read_text()
    path = text[text.index("Path Type: max"):text.index("data arrival time")]
    stages = []
    slew = None
    for line in path.splitlines():
        pin = re.match(r"^\s+([\d.]+)\s+[\d.]+\s+[\d.]+ [v^] \S+/A \((\w+)\)$", line)
        if pin:
            slew = float(pin.group(1))
        out = re.match(r"^\s+\d+\s+([\d.]+)\s+[\d.]+\s+([\d.]+)\s+[\d.]+ ([v^]) \S+/Y \((\w+)\)$", line)
        if out:
            stages.append((out.group(4), out.group(3), slew, float(out.group(1)), float(out.group(2))))
    return stages


# Catch a factor of 2 on each stage. A swap of rise and fall would move no stage by more
# than 13%, because the rise and fall delays of inv_1 and buf_4 lie that close together.
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_worst_path_matches_liberty_lookups(corner):
    from pokick import compare, liberty

    library = liberty.read(ROOT / f"lib/hv33_{corner}.lib")
    stages = path_stages(RUN / f"timing_{corner}.txt")
    assert len(stages) >= 16
    reported = expected = 0.0
    for cell, edge, slew, load, delay in stages:
        timing = library.one("cell", cell).one("pin", "Y").one("timing")
        table = liberty.read_table(timing.one("cell_rise" if edge == "^" else "cell_fall"))
        looked_up = compare.interpolate(table, slew, load)
        reported += delay
        expected += looked_up
        assert delay == pytest.approx(looked_up, rel=0.05, abs=0.002), (cell, edge, slew, load)
    print(f"{corner}: {len(stages)} stages, {reported:.3f} ns reported, {expected:.3f} ns from the tables")
    assert reported == pytest.approx(expected, rel=0.02)


def test_utilisation_matches_cell_areas():
    from pokick import liberty

    library = liberty.read(ROOT / "lib/hv33_tt.lib")
    layout = block.read_def(built(RESULTS / "6_final.def"))
    row_area = sum(row.sites * row.step / layout.units * 7.56 for row in layout.rows)
    counted = Counter(component.cell for component in layout.components
                      if not component.name.startswith("PHY_EDGE") and not component.cell.startswith("fill"))
    cells = sum(count * float(library.one("cell", cell).attribute("area")) for cell, count in counted.items())
    metrics = json.loads(built(LOGS / "6_report.json").read_text())
    print(f"utilisation: {cells:.0f} um2 of cells in {row_area:.0f} um2 of rows")
    assert row_area == pytest.approx(metrics["finish__design__core__area"], rel=0.001)
    assert cells / row_area == pytest.approx(metrics["finish__design__instance__utilization"], rel=0.001)


def test_wire_length_matches_the_routed_segments():
    text = built(RESULTS / "6_final.def").read_text()
    nets = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, flags=re.S | re.M).group(1)
    total = 0
    for statement in nets.split(";"):
        for segment in re.split(r"\+ ROUTED|\bNEW\b", statement)[1:]:
            previous = None
            for x, y in re.findall(r"\( (\S+) (\S+)(?: \S+)? \)", segment):
                point = (previous[0] if x == "*" else int(x), previous[1] if y == "*" else int(y)) if previous \
                    else (int(x), int(y))
                if previous:
                    total += abs(point[0] - previous[0]) + abs(point[1] - previous[1])
                previous = point
    metrics = json.loads(built(LOGS / "5_2_route.json").read_text())
    print(f"wire length: {total / 1000:.0f} um from the DEF, {metrics['detailedroute__route__wirelength']} um reported")
    assert total / 1000 == pytest.approx(metrics["detailedroute__route__wirelength"], rel=0.01)
