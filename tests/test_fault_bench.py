# Fault bench netlist and boost row

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pokick import config as configuration
from pokick import drivers, fault_bench, fault_netlist, pockets
from pokick.fault_bench import FaultBenchError
from pokick.fault_netlist import FaultNetlistError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/fault_bench"
CONFIG = CASES / "config.toml"
SCHEMATIC = ["A", "Y", "VDD", "VSS"]
MAGIC = ["VSS", "VDD", "A", "Y"]
VALUES = {"p": 40e-15, "n": 15e-15}
LIMIT = {"min": 0.5}
SAYS = "fault_bench: [[spec]] drv_n_boost_ratio is broken"

# The drawn driver, which make test builds first
GDS = ROOT / "build/gds/bsdrv_4.gds"
CDL = ROOT / "cells/bsdrv_4/bsdrv_4.cdl"


def subckt_line(text):
    return next(line for line in text.splitlines() if line.lower().startswith(".subckt"))


# Port order

def test_ports_from_magic_order_to_the_schematic():
    assert fault_netlist.reorder(MAGIC, SCHEMATIC) == SCHEMATIC


def test_ports_from_the_schematic_to_magic_order():
    assert fault_netlist.reorder(SCHEMATIC, MAGIC) == MAGIC


def test_ports_keep_their_spelling():
    assert fault_netlist.reorder(["vss", "vdd", "a", "y"], SCHEMATIC) == ["a", "y", "vdd", "vss"]


@pytest.mark.parametrize("ports", [["VSS", "VDD", "A"], ["VSS", "VDD", "A", "Y", "B"], ["VSS", "VDD", "A", "Z"],
                                   ["VSS", "VDD", "A", "A"]])
def test_ports_that_are_not_the_schematic(ports):
    with pytest.raises(FaultNetlistError, match="are not the schematic's A Y VDD VSS"):
        fault_netlist.reorder(ports, SCHEMATIC)


def test_schematic_ports_from_the_cdl():
    assert fault_netlist.schematic_ports(CASES / "drv.cdl", "drv") == SCHEMATIC
    assert fault_netlist.schematic_ports(CDL, "bsdrv_4") == SCHEMATIC


@pytest.mark.parametrize("path, message", [(CASES / "missing.cdl", "No such file"),
                                           (CASES / "magic_truncated.spice", "no complete subcircuit drv")])
def test_schematic_that_cannot_be_read(path, message):
    with pytest.raises(FaultNetlistError, match=message):
        fault_netlist.schematic_ports(path, "drv")


# Netlist from Magic's

@pytest.mark.parametrize("name", ["magic.spice", "magic_schematic_order.spice", "magic_continued.spice"])
def test_netlist_takes_the_schematic_order_and_both_junctions(name):
    text = fault_netlist.fault_text(CASES / name, "drv", SCHEMATIC, VALUES, "own.json")
    print(text)
    assert subckt_line(text) == ".subckt drv A Y VDD VSS"
    assert "\n+" not in text
    assert "CJP P VDD 4e-14" in text and "CJN N VSS 1.5e-14" in text
    assert text.index("CJN N VSS") < text.index(".ends")
    assert "X3 N INB N N sg13_hv_pmos" in text and "C3 N VSS 0.66108f" in text
    assert text.startswith("* drv, Magic's flat extraction with its pocket junctions, written by")


def test_netlist_sets_pre_layout_on_every_kit_device():
    text = fault_netlist.fault_text(CASES / "magic.spice", "drv", SCHEMATIC, VALUES, "own.json")
    devices = [line for line in text.splitlines() if line.startswith("X")]
    print("\n".join(devices))
    assert len(devices) == 6 and all(line.endswith(" pre_layout=0") for line in devices)


@pytest.mark.parametrize("line, expected", [
    ("X0 A B C D sg13_hv_nmos w=1u l=0.6u", "X0 A B C D sg13_hv_nmos w=1u l=0.6u pre_layout=0"),
    ("X0 A B C D sg13_hv_nmos w=1u pre_layout=1", "X0 A B C D sg13_hv_nmos w=1u pre_layout=1"),
    ("X0 A B other w=1u", "X0 A B other w=1u"),
    ("C0 A B 1f", "C0 A B 1f"),
])
def test_extracted_device_keeps_what_is_given(line, expected):
    assert fault_netlist.extracted_device(line) == expected


def test_netlist_in_magic_order_for_a_schematic_in_magic_order():
    text = fault_netlist.fault_text(CASES / "magic_schematic_order.spice", "drv", MAGIC, VALUES, "own.json")
    assert subckt_line(text) == ".subckt drv VSS VDD A Y"


@pytest.mark.parametrize("name, message", [
    ("missing.spice", "No such file"),
    ("magic_truncated.spice", "no complete subcircuit drv"),
    ("magic_unlabelled.spice", "no net N for CJN; is it labelled"),
    ("magic_three_ports.spice", "ports VSS VDD A are not the schematic's"),
    ("magic_resistor.spice", "R1 is neither a device"),
    ("magic_taken.spice", "already has CJP"),
])
def test_magic_netlists_that_are_refused(name, message):
    print(f"reading {name}, expecting {message!r}")
    with pytest.raises(FaultNetlistError, match=message):
        fault_netlist.fault_text(CASES / name, "drv", SCHEMATIC, VALUES, "own.json")


def test_magic_netlist_of_another_cell():
    with pytest.raises(FaultNetlistError, match="no complete subcircuit bsdrv_4"):
        fault_netlist.fault_text(CASES / "magic.spice", "bsdrv_4", SCHEMATIC, VALUES, "own.json")


# Own netlist's figures

def test_own_figures():
    sizes, values = fault_netlist.read_own(CASES / "own.json", "drv")
    assert sizes == {"p": (14.29, 6.66), "n": (12.51, 3.46)}
    assert values == pytest.approx(VALUES)


@pytest.mark.parametrize("name, message", [
    ("missing.json", "No such file"),
    ("garbled.json", "not JSON"),
    ("no_pocket.json", "no pocket size or capacitance of side n"),
    ("negative.json", "capacitance of side n is -15.0"),
    ("other_cell.json", "figures of 'bsdrv_4', not drv"),
    ("sizes_text.json", "are not 'l=Lu w=Wu'"),
])
def test_own_figures_that_are_refused(name, message):
    print(f"reading {name}, expecting {message!r}")
    with pytest.raises(FaultNetlistError, match=message):
        fault_netlist.read_own(CASES / name, "drv")


DRAWN = {"p": pockets.Pocket(14.29, 6.66), "n": pockets.Pocket(12.51, 3.46)}


@pytest.mark.parametrize("side, index, offset", [("p", 0, 0.0004), ("p", 1, -0.0004), ("n", 0, -0.0004),
                                                 ("n", 1, 0.0004)])
def test_pockets_within_rounding(side, index, offset):
    own = {"p": [14.29, 6.66], "n": [12.51, 3.46]}
    own[side][index] += offset
    fault_netlist.check_pockets(own, DRAWN, "own.json", "drv.gds")


@pytest.mark.parametrize("side, index, offset", [("p", 0, 0.0006), ("p", 1, -0.0006), ("n", 0, -0.0006),
                                                 ("n", 1, 0.0006)])
def test_pockets_that_differ_from_the_drawn_ones(side, index, offset):
    own = {"p": [14.29, 6.66], "n": [12.51, 3.46]}
    own[side][index] += offset
    with pytest.raises(FaultNetlistError, match=f"the {side.upper()} pocket at .* but drv.gds draws it"):
        fault_netlist.check_pockets(own, DRAWN, "own.json", "drv.gds")


# Magic on the drawn driver

def require_layout():
    if not GDS.is_file():
        pytest.fail(f"{GDS.relative_to(ROOT)} is missing: run 'make cells' first")
    if shutil.which("magic") is None:
        pytest.fail("magic is not on the PATH")


def own_figures(folder, offset=0.0):
    """Figures of an own netlist at the drawn pocket sizes, the P pocket's length moved by offset."""
    drawn = pockets.drawn(GDS, "bsdrv_4")
    report = {"cell": "bsdrv_4",
              "pockets": {side: pocket.element() for side, pocket in drawn.items()},
              "capacitance_ff": {"p": 43.6, "n": 15.1}}
    report["pockets"]["p"] = f"l={drawn['p'].length + offset:.3f}u w={drawn['p'].width:.3f}u"
    path = folder / "bsdrv_4.json"
    path.write_text(json.dumps(report))
    return path


def test_magic_names_the_labelled_nets_of_the_drawn_driver(tmp_path):
    require_layout()
    out = tmp_path / "bsdrv_4.spice"
    fault_netlist.build("bsdrv_4", GDS, CDL, own_figures(tmp_path), tmp_path / "magic", out)
    text = out.read_text()
    print(text)
    assert subckt_line(text) == ".subckt bsdrv_4 A Y VDD VSS"
    assert "CJP P VDD 4.36e-14" in text and "CJN N VSS 1.51e-14" in text
    found = fault_bench.read_netlist(out, "bsdrv_4", SCHEMATIC)
    assert found == pytest.approx({"p": 43.6e-15, "n": 15.1e-15})
    for net in ("INB", "PP", "NN"):
        assert f" {net} " in text


def test_drawn_driver_with_other_pockets_in_the_figures(tmp_path):
    require_layout()
    with pytest.raises(FaultNetlistError, match="has the P pocket at .* rebuild the own netlist"):
        fault_netlist.build("bsdrv_4", GDS, CDL, own_figures(tmp_path, 0.001), tmp_path / "magic",
                            tmp_path / "bsdrv_4.spice")
    assert not (tmp_path / "bsdrv_4.spice").exists()


def test_missing_layout(tmp_path):
    with pytest.raises(FaultNetlistError, match="no such file"):
        fault_netlist.build("drv", CASES / "missing.gds", CASES / "drv.cdl", CASES / "own.json", tmp_path,
                            tmp_path / "drv.spice")


def test_garbled_layout_in_magic(tmp_path):
    require_layout()
    garbled = tmp_path / "bsdrv_4.gds"
    garbled.write_bytes(GDS.read_bytes()[:3000])
    with pytest.raises(FaultNetlistError, match="magic failed .*Error while reading"):
        fault_netlist.run_magic(garbled, "bsdrv_4", tmp_path / "magic")


def test_layout_without_the_cell_in_magic(tmp_path):
    require_layout()
    with pytest.raises(FaultNetlistError, match="holds no cell nokit"):
        fault_netlist.run_magic(GDS, "nokit", tmp_path / "magic")


def test_command_leaves_no_netlist_on_an_error(tmp_path, capsys):
    out = tmp_path / "drv.spice"
    status = fault_netlist.main(["drv", "--gds", str(CASES / "missing.gds"), "--schematic", str(CASES / "drv.cdl"),
                                 "--own", str(CASES / "garbled.json"), "--work", str(tmp_path), "--out", str(out)])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 1 and "not JSON" in output.err and not out.exists()


# Netlist that the check reads

def test_clean_netlist_junctions():
    assert fault_bench.read_netlist(CASES / "clean.spice", "drv", SCHEMATIC) == pytest.approx(VALUES)


@pytest.mark.parametrize("name, message", [
    ("no_cjp.spice", "0 capacitors CJP, not one"),
    ("no_cjn.spice", "0 capacitors CJN, not one"),
    ("two_cjp.spice", "2 capacitors CJP, not one"),
    ("two_cjn.spice", "2 capacitors CJN, not one"),
    ("cjp_to_vss.spice", "CJP does not join P and VDD"),
    ("cjn_text.spice", "not a number"),
    ("magic_ports.spice", "ports VSS VDD A Y where the schematic has A Y VDD VSS"),
    ("truncated.spice", "no complete subcircuit drv"),
    ("missing.spice", "No such file"),
])
def test_netlists_that_the_check_refuses(name, message):
    print(f"reading {name}, expecting {message!r}")
    with pytest.raises(FaultBenchError, match=message):
        fault_bench.read_netlist(CASES / name, "drv", SCHEMATIC)


def test_junctions_equal_to_the_own_figures():
    fault_bench.check_junctions({"p": 40e-15, "n": 15.00014e-15}, VALUES, "clean.spice", "own.json")


@pytest.mark.parametrize("found", [{"p": 40e-15, "n": 15.00016e-15}, {"p": 39.9995e-15, "n": 15e-15}])
def test_junctions_past_the_own_figures(found):
    with pytest.raises(FaultBenchError, match="where own.json gives"):
        fault_bench.check_junctions(found, VALUES, "clean.spice", "own.json")


# Spec row

def test_row_of_boot15_is_judged_at_every_corner():
    limit, corners = fault_bench.read_row(ROOT / "signoff/boot15.toml", "bsdrv_4_n_boost_ratio", "bsdrv_4", "n_k")
    print(f"bsdrv_4_n_boost_ratio: {limit} at {list(corners)}")
    assert limit == LIMIT and list(corners) == ["tt", "ss", "ff"]


def test_row_with_its_own_corners():
    limit, corners = fault_bench.read_row(CONFIG, "drv_n_boost_ratio", "drv", "n_k")
    assert limit == LIMIT and list(corners) == ["tt"] and corners["tt"]["vdd"] == 1.5


def test_row_without_corners():
    _, corners = fault_bench.read_row(CONFIG, "drv_n_boost_everywhere", "drv", "n_k")
    assert list(corners) == ["tt", "ss"]


def test_row_with_a_window():
    limit, _ = fault_bench.read_row(CONFIG, "drv_n_step_sharing", "drv", "n_step_ratio")
    assert limit == {"min": 0.8, "max": 1.25}


@pytest.mark.parametrize("config, spec, figure, message", [
    (CONFIG, "drv_n_boost_ratio", "p_k", "judges drivers.drv_n_k, not drivers.drv_p_k"),
    (CONFIG, "drv_p_boost_ratio", "p_k", "0 \\[\\[spec\\]\\] rows named drv_p_boost_ratio"),
    (CONFIG, "drv_devices", "n_k", "judges devices.drv"),
    (CONFIG, "drv_n_boost_unlimited", "n_k", "has no numeric min or max"),
    (CONFIG, "drv_n_boost_text", "n_k", "has no numeric min or max"),
    (CONFIG, "drv_n_boost_swept", "n_k", "sets at, which the fault bench does not run"),
    (CONFIG, "drv_n_boost_fast", "n_k", "names corners ff, which are not defined"),
    (CASES / "missing.toml", "drv_n_boost_ratio", "n_k", "No such file"),
    (CASES / "garbled.toml", "drv_n_boost_ratio", "n_k", "garbled.toml"),
])
def test_rows_that_cannot_be_read(config, spec, figure, message):
    print(f"reading {spec} from {config.name}, expecting {message!r}")
    with pytest.raises(FaultBenchError, match=message):
        fault_bench.read_row(config, spec, "drv", figure)


def test_fault_says_the_broken_line_of_its_row():
    fault = configuration.named(ROOT / "signoff/boot15.toml", "fault", "cn_contact_cut_boost")
    assert fault["command"] == "make fault-bench"
    assert fault["says"] == fault_bench.broken_line("bsdrv_4_n_boost_ratio")
    assert "fails" not in fault


# Verdict

@pytest.mark.parametrize("value, broken", [(0.5, False), (0.4999, True), (0.5001, False), (-0.18, True)])
def test_minimum(value, broken):
    assert fault_bench.breaks(value, LIMIT) is broken


@pytest.mark.parametrize("value, broken", [(0.8, False), (0.7999, True), (1.25, False), (1.2501, True)])
def test_window(value, broken):
    assert fault_bench.breaks(value, {"min": 0.8, "max": 1.25}) is broken


@pytest.mark.parametrize("results, broken", [
    ({"tt": 0.55, "ss": 0.54}, []),
    ({"tt": 0.49, "ss": 0.54}, ["tt"]),
    ({"tt": 0.54, "ss": 0.49}, ["ss"]),
    ({"tt": 0.5, "ss": 0.5}, []),
])
def test_broken_corners_in_either_order(results, broken):
    assert fault_bench.broken_corners(results, LIMIT) == broken


# Command on the test driver

# Measure the test driver drv as a bootstrapped one, because pokick.drivers measures every
# label but the three drivers as a plain buffer
@pytest.fixture(autouse=True)
def bootstrapped_drv(monkeypatch):
    monkeypatch.setattr(drivers, "BOOTSTRAPPED", drivers.BOOTSTRAPPED + ("drv",))


def flags(tmp_path, own="own.json", cells=("load.spice",), spec="drv_n_boost_ratio", config=CONFIG):
    return {"--cell": ["drv"], "--schematic": [str(CASES / "drv.cdl")], "--own": [str(CASES / own)],
            "--cells": [str(CASES / name) for name in cells], "--bench": [str(CASES / "bench.sp")],
            "--config": [str(config)], "--spec": [spec], "--figure": ["n_k"], "--out": [str(tmp_path)]}


def command(netlist, given):
    return [str(CASES / netlist)] + [word for flag, values in given.items() for word in (flag, *values)]


def check(tmp_path, netlist, capsys, own="own.json", cells=("load.spice",), spec="drv_n_boost_ratio",
          config=CONFIG):
    status = fault_bench.main(command(netlist, flags(tmp_path, own, cells, spec, config)))
    output = capsys.readouterr()
    with capsys.disabled():
        print(output.out + output.err)
    return status, output.out, output.err


def test_clean_driver_meets_the_row(tmp_path, capsys):
    status, out, err = check(tmp_path, "clean.spice", capsys)
    assert status == 0
    assert "fault_bench: tt: drv_n_k = 0.68" in out
    assert "fault_bench: [[spec]] drv_n_boost_ratio holds at tt" in out
    assert SAYS not in out + err


def test_faulty_driver_breaks_the_row(tmp_path, capsys):
    status, out, err = check(tmp_path, "faulty.spice", capsys)
    assert status == 1
    assert out.splitlines()[-1] == SAYS
    assert out.count(SAYS) == 1 and "error" not in err


@pytest.mark.parametrize("netlist, own, cells, spec, message", [
    ("missing.spice", "own.json", ("load.spice",), "drv_n_boost_ratio", "No such file"),
    ("truncated.spice", "own.json", ("load.spice",), "drv_n_boost_ratio", "no complete subcircuit drv"),
    ("no_cjn.spice", "own.json", ("load.spice",), "drv_n_boost_ratio", "0 capacitors CJN"),
    ("two_cjp.spice", "own.json", ("load.spice",), "drv_n_boost_ratio", "2 capacitors CJP"),
    ("cjn_other_value.spice", "own.json", ("load.spice",), "drv_n_boost_ratio", "rebuild the netlist"),
    ("faulty.spice", "missing.json", ("load.spice",), "drv_n_boost_ratio", "No such file"),
    ("faulty.spice", "garbled.json", ("load.spice",), "drv_n_boost_ratio", "not JSON"),
    ("faulty.spice", "own.json", ("load.spice",), "drv_p_boost_ratio", "0 \\[\\[spec\\]\\] rows"),
    ("faulty.spice", "own.json", ("missing.spice",), "drv_n_boost_ratio", "No such file"),
])
def test_errors_before_the_runs_never_say_the_line(tmp_path, capsys, netlist, own, cells, spec, message):
    status, out, err = check(tmp_path, netlist, capsys, own=own, cells=cells, spec=spec)
    assert status == 1
    assert SAYS not in out + err and "is broken" not in out + err
    assert re.search(message, err)


@pytest.mark.parametrize("flag", ["--cell", "--schematic", "--own", "--cells", "--bench", "--config", "--spec",
                                  "--figure", "--out"])
def test_each_flag_is_required(tmp_path, capsys, flag):
    given = {name: values for name, values in flags(tmp_path).items() if name != flag}
    with pytest.raises(SystemExit) as stop:
        fault_bench.main(command("clean.spice", given))
    err = capsys.readouterr().err
    print(err)
    assert stop.value.code == 2
    assert f"the following arguments are required: {flag}" in err


def test_garbled_spec_row_never_says_the_line(tmp_path, capsys):
    status, out, err = check(tmp_path, "faulty.spice", capsys, config=CASES / "garbled.toml")
    assert status == 1 and "garbled.toml" in err
    assert SAYS not in out + err


def test_run_that_fails_never_says_the_line(tmp_path, capsys):
    status, out, err = check(tmp_path, "faulty.spice", capsys, cells=("bad_load.spice",))
    assert status == 1
    assert "ngspice failed" in err and "no drv_n_k at tt" in err
    assert SAYS not in out + err


# The drawn driver, clean and with C_N's contact cut

PATCH = ROOT / "tests/faults/cn_contact_cut.patch"
OTHER_CELLS = [ROOT / "build/extracted/buf_4.spice", ROOT / "build/extracted/rcload.spice"]


def draw_faulty_layout(folder):
    """bsdrv_4's layout with the C_N contact fault, drawn as the fault's copy draws it."""
    for name in ("cells/bsdrv_4/bsdrv_4.rb", "layout/row.rb"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, folder / name)
    if shutil.which("patch") is None or shutil.which("klayout") is None:
        pytest.fail("patch or klayout is not on the PATH")
    result = subprocess.run(["patch", "-p1", "--batch", "-i", str(PATCH)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # Give KLayout a temporary folder of its own, as the Makefile does
    (folder / "tmp").mkdir()
    environment = dict(os.environ, TMPDIR=str(folder / "tmp"),
                       KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/nonexistent')}/ihp-sg13g2/libs.tech/klayout")
    gds = folder / "bsdrv_4.gds"
    print(f"drawing {gds} with the fault")
    result = subprocess.run(["klayout", "-zz", "-r", "cells/bsdrv_4/bsdrv_4.rb", "-rd", f"out={gds}"], cwd=folder,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0 and gds.is_file(), result.stdout + result.stderr
    return gds


def bench_without_junction_elements(folder):
    """The driver bench without its isolbox and ddnwpsub elements, which would count each
    junction a second time beside CJP and CJN (the design review's finding K2)."""
    lines = (ROOT / "benches/drivers.sp").read_text().splitlines()
    kept = [line for line in lines if not re.match(r"x\S+\s.*\s(isolbox|ddnwpsub)\s", line, re.I)]
    print(f"left out {len(lines) - len(kept)} junction elements of the driver bench")
    path = folder / "drivers.sp"
    path.write_text("\n".join(kept) + "\n")
    return path


def check_drawn(folder, gds, bench, capsys):
    own = own_figures(folder)
    netlist = folder / "bsdrv_4.spice"
    fault_netlist.build("bsdrv_4", gds, CDL, own, folder / "magic", netlist)
    status = fault_bench.main([str(netlist), "--cell", "bsdrv_4", "--schematic", str(CDL), "--own", str(own),
                               "--cells", *map(str, OTHER_CELLS), "--bench", str(bench),
                               "--config", str(ROOT / "signoff/boot15.toml"), "--spec", "bsdrv_4_n_boost_ratio",
                               "--figure", "n_k", "--out", str(folder / "drivers")])
    output = capsys.readouterr()
    with capsys.disabled():
        print(output.out + output.err)
    return status, output.out + output.err


def require_drawn_cells():
    require_layout()
    missing = [str(path.relative_to(ROOT)) for path in OTHER_CELLS if not path.is_file()]
    if missing:
        pytest.fail(f"missing {', '.join(missing)}: run 'make build/extracted/stamp' first")


def test_drawn_driver_meets_the_row(tmp_path, capsys):
    require_drawn_cells()
    status, output = check_drawn(tmp_path, GDS, bench_without_junction_elements(tmp_path), capsys)
    assert status == 0
    assert "holds at tt, ss, ff" in output and "is broken" not in output


def test_drawn_driver_with_the_contact_cut_breaks_the_row(tmp_path, capsys):
    require_drawn_cells()
    gds = draw_faulty_layout(tmp_path)
    status, output = check_drawn(tmp_path, gds, bench_without_junction_elements(tmp_path), capsys)
    assert status == 1
    assert output.splitlines()[-1] == fault_bench.broken_line("bsdrv_4_n_boost_ratio")
    assert "error" not in output
