# SPICE module

from pathlib import Path

import pytest

from pokick import spice
from pokick.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/drivers.sp"
TYPICAL = {"process": "tt", "vdd": 3.3, "temp": 27}


# Numbers

@pytest.mark.parametrize("text, value", [("2.22u", 2.22e-6), ("1e-15", 1e-15), ("1.2meg", 1.2e6), ("1.5", 1.5),
                                         ("3.7804p", 3.7804e-12), ("0.66108f", 0.66108e-15), ("-4m", -4e-3),
                                         ("10pF", 10e-12), (".5n", 0.5e-9)])
def test_numbers(text, value):
    assert spice.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1.2.3", "e5", "nokit", "{w}", "1 2"])
def test_garbled_numbers_fail(text):
    with pytest.raises(SpiceError, match="not a number"):
        spice.spice_number(text)


# Netlist reading

def test_subcircuit_with_continuation_lines():
    text = ".subckt cell A Y VDD VSS\nX1 P INB\n+ P P sg13_hv_nmos w=1u l=1u\n* note\n.ends\n"
    ports, body = spice.read_subckt(text, "cell")
    assert ports == ["A", "Y", "VDD", "VSS"]
    assert body == ["X1 P INB P P sg13_hv_nmos w=1u l=1u"]


@pytest.mark.parametrize("text", ["", ".subckt other A\n.ends\n", ".subckt cell A\nX1 a b c d m\n"])
def test_missing_or_open_subcircuit(text):
    with pytest.raises(SpiceError, match="no complete subcircuit"):
        spice.read_subckt(text, "cell")


def test_cell_file_names_its_path(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt other A\n.ends\n")
    with pytest.raises(SpiceError, match=f"{path}: no complete subcircuit cell"):
        spice.read_cell(path, "cell")
    with pytest.raises(SpiceError, match="No such file"):
        spice.read_cell(tmp_path / "absent.spice", "cell")
    path.write_bytes(b"\xff\xfe\x00")
    with pytest.raises(SpiceError, match="not a text netlist"):
        spice.read_cell(path, "cell")


@pytest.mark.parametrize("line, nets", [
    ("XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.6u", ["y", "a", "vss", "vss"]),
    ("M1 Y A VDD VDD sg13_hv_pmos w=1u", ["y", "a", "vdd", "vdd"]),
    ("Cw1 INB P 1e-16", ["inb", "p"]),
    ("R1 A B 1k", None),
])
def test_element_nets(line, nets):
    assert spice.element_nets(line) == nets


def test_renamed_plates_keep_the_parameters():
    line = spice.rename_nets("XMCP P INB P P sg13_hv_nmos w=3.6u l=6.0u", {"inb": "gate", "p": "plate"})
    assert line == "XMCP plate gate plate plate sg13_hv_nmos w=3.6u l=6.0u"


# Decks

def test_kit_header_of_a_corner():
    header = spice.kit_header("tt", TYPICAL)
    assert header[0] == "* run at tt, 3.3 V, 27 C"
    assert any(line.endswith("cornerMOShv.lib mos_tt") for line in header)
    assert ".temp 27" in header and ".param vdd=3.3" in header


@pytest.mark.parametrize("key", ["process", "vdd", "temp"])
def test_kit_header_without_a_setting_fails(key):
    corner = {name: value for name, value in TYPICAL.items() if name != key}
    with pytest.raises(SpiceError, match=f"corner tt has no {key}"):
        spice.kit_header("tt", corner)


def test_kit_header_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="no such folder"):
        spice.kit_header("tt", TYPICAL)


def test_bench_deck_places_elements_before_the_control_block():
    deck = spice.bench_deck(["* header"], ["cells.spice"], BENCH, ["xextra a 0 nokit"]).splitlines()
    assert deck[:2] == ["* header", ".include cells.spice"]
    assert deck.index("xextra a 0 nokit") == deck.index(".control") - 1


@pytest.mark.parametrize("text, message", [
    ("", "empty deck"),
    ("* bench\nv1 a 0 1\n", "no .end line"),
    ("* bench\nv1 a 0 1\n.end\n", "0 .control lines, not one"),
    ("* bench\n.control\n.endc\n.control\n.endc\n.end\n", "2 .control lines, not one"),
])
def test_benches_that_the_deck_refuses(tmp_path, text, message):
    bench = tmp_path / "bench.sp"
    bench.write_text(text)
    with pytest.raises(SpiceError, match=message):
        spice.bench_deck(["* header"], [], bench, ["xextra a 0 nokit"])


def test_missing_bench_fails(tmp_path):
    with pytest.raises(SpiceError, match="No such file"):
        spice.bench_deck(["* header"], [], tmp_path / "absent.sp")


def test_nodeset_shares_of_the_supply():
    assert spice.nodeset_line(3, {"pp": 1.0, "n": 0.5}, 1.5) == [".nodeset v(x3.n)=0.75 v(x3.pp)=1.5"]
    assert spice.nodeset_line(3, {}, 1.5) == []


# Runs

def test_run_reads_the_waves(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.tran 1p 10p\n" + "\n".join(spice.control_lines(["v(b)"]))
    waves = spice.run_ngspice(tmp_path, deck)
    print(f"v(b) = {waves['v(b)'][-1]:.4f} V")
    assert waves["v(b)"][-1] == pytest.approx(0.75, rel=1e-6)


def test_ngspice_error_fails(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 nokit_model\n.tran 1p 10p\n.control\nrun\nwrdata waves.txt v(a)\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="ngspice failed"):
        spice.run_ngspice(tmp_path, deck)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="cannot start ngspice"):
        spice.run_ngspice(tmp_path, "* empty\n.end\n")


def test_ngspice_without_waves_fails(tmp_path):
    with pytest.raises(SpiceError, match="ngspice failed .*wrote no waves.txt"):
        spice.run_ngspice(tmp_path, "* no output\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n")


@pytest.mark.parametrize("script, message", [
    ("echo all went well\nexit 3", "ngspice ended with status 3"),
    ("echo 'Error: no such vector v(x1.p)'\nexit 0", "ngspice reported 'Error: no such vector v\\(x1.p\\)'"),
    ("echo 'doAnalyses: TRAN:  Timestep too small; fatal'\nexit 0", "ngspice reported .*fatal"),
])
def test_status_or_log_of_ngspice_fails_the_run(tmp_path, script, message):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "ngspice").chmod(0o755)
    (tmp_path / "run.sp").write_text("* any\n.end\n")
    print(f"fake ngspice: {script!r}")
    with pytest.raises(SpiceError, match=message):
        spice.run_deck(tmp_path, "run.sp", "run.log", {"PATH": str(tools)})
