# Driver bench on a faulty extraction

import shutil
from pathlib import Path

import pytest

from pokick import fault_bench
from pokick.fault_bench import FaultBenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/fault_bench"
CONFIG = CASES / "config.toml"
LIMIT = {"min": 0.5}

# Artefacts of signoff run signoff/boot15.toml
BOOT15 = ROOT / "build/signoff/boot15"
GOOD = BOOT15 / "netlists/bsdrv_4.spice"
FAULTY = BOOT15 / "faults/cn_contact_cut_boost/run/netlists/bsdrv_4.spice"
RUNS = BOOT15 / "spec/drivers"
REAL_OUT = ROOT / "build/fault_bench/test_real"


def naming(name):
    good = fault_bench.read_netlist(CASES / "good.spice", "drv")
    faulty = fault_bench.read_netlist(CASES / name, "drv")
    found = fault_bench.name_nets(good, faulty)
    print(f"{name}: {found.names}, splits {found.splits}")
    return found


def case_arguments(faulty, runs, out, corners=("tt",), spec="drv_n_boost_ratio", fault="cn_contact_cut_boost"):
    return [str(CASES / "good.spice"), str(faulty), "--cell", "drv", "--runs", str(runs), "--corners", *corners,
            "--config", str(CONFIG), "--spec", spec, "--fault", fault, "--figure", "n_k", "--out", str(out)]


# Net naming

def test_split_gives_the_name_to_the_piece_seen_first_when_it_has_more_terminals():
    found = naming("split.spice")
    assert found.names["net_2_02"] == "inb"
    assert found.names["net_12_29"] == "inb_split1"
    assert found.names["well_8_97"] == "n"
    assert found.splits == [("inb", [("net_2_02", "inb", 2), ("net_12_29", "inb_split1", 1)])]


def test_split_gives_the_name_to_the_piece_seen_later_when_it_has_more_terminals():
    found = naming("split_late.spice")
    assert found.names["net_2_02"] == "inb"
    assert found.names["net_1_10"] == "inb_split1"


def test_split_into_equal_pieces_keeps_device_order():
    found = naming("split_tie.spice")
    assert [found.names[net] for net in ("net_1_10", "net_2_02", "net_12_29")] == ["inb", "inb_split1", "inb_split2"]


def test_split_port_keeps_its_name_on_the_smaller_piece():
    found = naming("split_port.spice")
    assert found.names["vss"] == "VSS"
    assert found.names["net_0_3"] == "VSS_split1"


def test_wiring_capacitors_follow_the_names():
    good = fault_bench.read_netlist(CASES / "good.spice", "drv")
    faulty = fault_bench.read_netlist(CASES / "split.spice", "drv")
    text = fault_bench.named_subckt("drv", faulty, fault_bench.name_nets(good, faulty))
    print(text)
    assert "X2 n inb_split1 n n sg13_hv_pmos" in text
    assert "Cw2 inb inb_split1 3.091e-17" in text
    assert text.splitlines()[1] == ".subckt drv A Y VDD VSS"
    assert "net_" not in text and "well_" not in text


def test_net_on_wiring_capacitors_only_keeps_its_extracted_name():
    found = naming("loose.spice")
    assert found.loose == ["net_9_99"]
    assert found.names["net_9_99"] == "net_9_99"


def test_the_good_netlist_names_itself():
    found = naming("good.spice")
    assert found.splits == [] and found.loose == []
    assert all(name.lower() == net for net, name in found.names.items())


@pytest.mark.parametrize("name, message", [
    ("short.spice", "joins nets inb, n"),
    ("count.spice", "has 5 devices where"),
    ("model.spice", "model sg13_hv_nmos where the good netlist has sg13_hv_pmos"),
    ("sizes.spice", "device 5 \\(X4 in .*sizes"),
    ("ports.spice", "has ports A Y VSS VDD"),
])
def test_netlists_that_cannot_be_named(name, message):
    print(f"naming {name}, expecting {message!r}")
    with pytest.raises(FaultBenchError, match=message):
        naming(name)


@pytest.mark.parametrize("name, message", [
    ("missing.spice", "No such file"),
    ("truncated.spice", "no complete subcircuit drv"),
    ("garbled.spice", "without two nets and a model"),
    ("size_text.spice", "not a number"),
])
def test_netlists_that_cannot_be_read(name, message):
    print(f"reading {name}, expecting {message!r}")
    with pytest.raises(FaultBenchError, match=message):
        fault_bench.read_netlist(CASES / name, "drv")


def test_netlist_of_another_cell():
    with pytest.raises(FaultBenchError, match="no complete subcircuit bsdrv_4"):
        fault_bench.read_netlist(CASES / "good.spice", "bsdrv_4")


@pytest.mark.parametrize("text, value", [("2.22u", 2.22e-6), ("1e-15", 1e-15), ("1.2meg", 1.2e6), ("1.5", 1.5),
                                         ("3.7804p", 3.7804e-12)])
def test_numbers(text, value):
    assert fault_bench.spice_number(text) == pytest.approx(value)


# Bench folder of one corner

def test_corner_folder_keeps_the_deck_and_takes_the_faulty_cell(tmp_path):
    folder = tmp_path / "tt"
    print(f"preparing {folder}")
    fault_bench.prepare_corner(CASES / "run/tt", folder, "drv", ".subckt drv A Y VDD VSS\nX0 a b c d m\n.ends drv", 1.5)
    assert (folder / "run.sp").read_text() == (CASES / "run/tt/run.sp").read_text()
    cells = (folder / "cells.spice").read_text()
    assert "X0 a b c d m" in cells and "inb A VSS" not in cells and ".subckt rcload" in cells
    assert not (folder / "drivers_drv.txt").exists()


def test_corner_folder_with_another_supply(tmp_path):
    with pytest.raises(FaultBenchError, match="runs at 1.5 V where the corner's vdd is 1.35 V"):
        fault_bench.prepare_corner(CASES / "run/tt", tmp_path / "ss", "drv", ".subckt drv A\n.ends drv", 1.35)


def test_corner_folder_that_is_missing(tmp_path):
    with pytest.raises(FaultBenchError, match="no such file"):
        fault_bench.prepare_corner(CASES / "run/ss", tmp_path / "ss", "drv", ".subckt drv A\n.ends drv", 1.35)


@pytest.mark.parametrize("text, count", [(".subckt buf A\n.ends\n", 0),
                                         (".subckt drv A\n.ends\n.subckt drv A\n.ends\n", 2)])
def test_cells_without_exactly_one_subcircuit(text, count):
    with pytest.raises(FaultBenchError, match=f"holds {count} subcircuits drv"):
        fault_bench.replace_subckt(text, "drv", ".subckt drv A\n.ends")


@pytest.mark.parametrize("text, message", [("* deck\n.end\n", "sets no vdd"),
                                           (".param vdd=1.5\n.param vdd=1.65\n", "sets vdd to 1.5 and 1.65")])
def test_deck_supply_that_is_not_one_value(text, message):
    with pytest.raises(FaultBenchError, match=message):
        fault_bench.deck_supply(text)


def test_floating_net_and_its_start_from_the_log():
    nets = fault_bench.floating_nets((CASES / "ngspice_singular.txt").read_text())
    assert nets == {"xbsdrv_4.inb_split1": pytest.approx(1.2747)}


# Limit and verdict

def test_limit_from_the_boot15_spec_row():
    limit, corners = fault_bench.read_limit(ROOT / "signoff/boot15.toml", "bsdrv_4_n_boost_ratio",
                                            "cn_contact_cut_boost", "bsdrv_4", "n_k")
    print(f"bsdrv_4_n_boost_ratio: {limit}, corners {corners}")
    assert limit == LIMIT and corners is None


@pytest.mark.parametrize("config, spec, fault, figure, message", [
    (CONFIG, "drv_n_boost_ratio", "cn_contact_cut_boost", "p_k", "judges drivers.drv_n_k, not drivers.drv_p_k"),
    (CONFIG, "drv_p_boost_ratio", "cn_contact_cut_boost", "p_k", "0 \\[\\[spec\\]\\] rows named drv_p_boost_ratio"),
    (CONFIG, "drv_n_boost_ratio", "cn_contact_cut", "n_k", "fails 'lvs', not 'spec:drv_n_boost_ratio'"),
    (CONFIG, "drv_n_boost_ratio", "no_such_fault", "n_k", "0 \\[\\[fault\\]\\] rows named no_such_fault"),
    (CONFIG, "drv_devices", "devices_fault", "n_k", "judges devices.drv"),
    (CASES / "missing.toml", "drv_n_boost_ratio", "cn_contact_cut_boost", "n_k", "No such file"),
    (CASES / "garbled.toml", "drv_n_boost_ratio", "cn_contact_cut_boost", "n_k", "garbled.toml"),
])
def test_limits_that_cannot_be_read(config, spec, fault, figure, message):
    print(f"reading {spec} and {fault} from {config.name}, expecting {message!r}")
    with pytest.raises(FaultBenchError, match=message):
        fault_bench.read_limit(config, spec, fault, "drv", figure)


def test_limit_without_min_or_max(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "drv_n_boost_ratio"\nfigure = "drivers.drv_n_k"\n\n'
                      '[[fault]]\nname = "cn_contact_cut_boost"\nfails = "spec:drv_n_boost_ratio"\n')
    with pytest.raises(FaultBenchError, match="has no numeric min or max"):
        fault_bench.read_limit(config, "drv_n_boost_ratio", "cn_contact_cut_boost", "drv", "n_k")


@pytest.mark.parametrize("value, caught", [(0.4999, True), (0.5, False), (0.5001, False), (-0.18, True)])
def test_minimum(value, caught):
    assert fault_bench.breaks(value, LIMIT) is caught


@pytest.mark.parametrize("value, caught", [(0.7999, True), (0.8001, False), (1.2499, False), (1.2501, True)])
def test_window(value, caught):
    assert fault_bench.breaks(value, {"min": 0.8, "max": 1.25}) is caught


@pytest.mark.parametrize("results, caught", [
    ({"tt": True, "ss": True}, True),
    ({"tt": True, "ss": False}, False),
    ({"tt": False, "ss": True}, False),
    ({"tt": True, "ss": "ngspice failed"}, False),
    ({"tt": "ngspice failed", "ss": True}, False),
    ({}, False),
])
def test_caught_only_at_every_corner(results, caught):
    assert fault_bench.caught_everywhere(results) is caught


# Command, up to the first simulation

def test_command_with_a_missing_netlist(tmp_path, capsys):
    status = fault_bench.main(case_arguments(CASES / "missing.spice", CASES / "run", tmp_path))
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 1 and "No such file" in output.err


def test_command_with_a_short(tmp_path, capsys):
    status = fault_bench.main(case_arguments(CASES / "short.spice", CASES / "run", tmp_path))
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 1 and "a short that the bench can't name" in output.err


def test_command_with_a_missing_corner_run(tmp_path, capsys):
    status = fault_bench.main(case_arguments(CASES / "split.spice", tmp_path / "nothing", tmp_path / "out"))
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 1
    assert "not caught at tt: the run could not be made" in output.out
    assert "caught at 0 of 1 corners" in output.out


def test_command_at_a_corner_the_row_does_not_judge(tmp_path, capsys):
    arguments = case_arguments(CASES / "split.spice", CASES / "run", tmp_path, corners=("tt", "ss"),
                               spec="drv_droop", fault="droop_fault")
    arguments[arguments.index("n_k")] = "droop_mv_per_us"
    status = fault_bench.main(arguments)
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 1 and "is not judged at ss" in output.err


# The stand-in on signoff's artefacts

def require_artefacts():
    needed = [GOOD, FAULTY] + [RUNS / corner / name for corner in ("tt", "ss")
                               for name in ("run.sp", "cells.spice", "post.log")]
    missing = [str(path.relative_to(ROOT)) for path in needed if not path.exists()]
    if missing:
        pytest.fail(f"missing {', '.join(missing)}: run 'make signoff-boot15' (signoff run signoff/boot15.toml) "
                    f"first, and note that a run with --only faults empties the good extraction's folders")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")


def stand_in(faulty, out, capsys):
    print(f"running the stand-in on {faulty.relative_to(ROOT)} into {out}")
    status = fault_bench.main([
        str(GOOD), str(faulty), "--cell", "bsdrv_4", "--runs", str(RUNS), "--corners", "tt", "ss",
        "--config", str(ROOT / "signoff/boot15.toml"), "--spec", "bsdrv_4_n_boost_ratio",
        "--fault", "cn_contact_cut_boost", "--figure", "n_k", "--out", str(out)])
    output = capsys.readouterr()
    with capsys.disabled():
        print(output.out + output.err)
    return status, output.out


def printed(text, name):
    """Values of one figure as printed, in the order of the corners."""
    return [line.split("=")[1].strip() for line in text.splitlines() if line.startswith(f"{name} = ")]


def test_good_extraction_gives_the_signoff_figures(capsys):
    require_artefacts()
    status, output = stand_in(GOOD, REAL_OUT / "good", capsys)
    signoff = [printed((RUNS / corner / "post.log").read_text(), "bsdrv_4_n_k")[0] for corner in ("tt", "ss")]
    print(f"bsdrv_4_n_k at tt and ss: stand-in {printed(output, 'bsdrv_4_n_k')}, signoff {signoff}")
    assert printed(output, "bsdrv_4_n_k") == signoff
    assert "not caught at tt" in output and "not caught at ss" in output
    assert status == 1


def test_contact_cut_is_caught_at_tt_and_ss(capsys):
    require_artefacts()
    status, output = stand_in(FAULTY, REAL_OUT / "faulty", capsys)
    assert "the fault splits inb into inb (net_2_02_4_94, 3 device terminals), inb_split1" in output
    assert "fault_bench: cn_contact_cut_boost caught at tt" in output
    assert "fault_bench: cn_contact_cut_boost caught at ss" in output
    assert status == 0
