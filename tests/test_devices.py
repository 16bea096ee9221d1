# Device count tests

from pathlib import Path

import pytest

from pokick import devices
from pokick.devices import DevicesError

ROOT = Path(__file__).resolve().parent.parent

DRIVER = """* bsdrv_4 schematic

.SUBCKT bsdrv_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 INB A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1 m=1
MP0 INB A VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1 m=1
XMN1 Y NN VSS VSS sg13_hv_nmos w=3.99u l=0.6u ng=3
XMP1 Y PP VDD VDD
+ sg13_hv_pmos w=8.79u l=0.5u ng=3
MCP P INB P P sg13_hv_nmos w=3.0u l=3.0u ng=1 m=1
XISO P VDD VSS isolbox l=6.6u w=6.6u
RLEAK P VSS 1G
.ENDS
"""


def write(folder, text, cell="bsdrv_4"):
    path = folder / "cells" / cell / f"{cell}.cdl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# Counting

def test_isolbox_and_resistor_are_not_counted(tmp_path):
    path = write(tmp_path, DRIVER)
    assert devices.count(path, "bsdrv_4") == 5


def test_project_driver_holds_twelve_devices():
    counted = devices.count(ROOT / "cells/bsdrv_4/bsdrv_4.cdl", "bsdrv_4")
    print(f"bsdrv_4: {counted} transistors and boost capacitors")
    assert counted == 12


def test_other_subcircuits_are_left_out(tmp_path):
    other = ".SUBCKT spare A Y\nMN0 Y A 0 0 sg13_hv_nmos w=1u l=0.6u\n.ENDS\n"
    path = write(tmp_path, other + DRIVER)
    assert devices.count(path, "bsdrv_4") == 5


# Refused schematics

@pytest.mark.parametrize("line, message", [
    ("MN9 INB A VSS sg13_hv_nmos w=1u l=0.6u", "four nets"),
    ("MN9 INB A VSS VSS sg13_lv_nmos w=1u l=0.13u", "not a thick-oxide"),
    ("MN9 INB A VSS VSS sg13_hv_nmos w=1u l=0.6u m=2", "multiplier"),
    ("KCOUPLE L1 L2 0.5", "unknown element"),
    ("XINV A INB VDD VSS spare", "does not descend"),
])
def test_garbled_statement(tmp_path, line, message):
    spare = ".SUBCKT spare A Y VDD VSS\n.ENDS\n"
    path = write(tmp_path, spare + DRIVER.replace("RLEAK", f"{line}\nRLEAK"))
    print(f"refusing {line!r}")
    with pytest.raises(DevicesError, match=message):
        devices.count(path, "bsdrv_4")


# Read m=1 in both spellings as one device, and refuse any other multiplier
@pytest.mark.parametrize("multiplier, read", [("m=1", True), ("m=1.0", True), ("M=1.0", True), ("m=2", False),
                                              ("m=1.5", False)])
def test_multiplier(tmp_path, multiplier, read):
    path = write(tmp_path, DRIVER.replace("RLEAK", f"MN9 INB A VSS VSS sg13_hv_nmos w=1u l=0.6u {multiplier}\nRLEAK"))
    print(f"reading {multiplier}")
    if read:
        assert devices.count(path, "bsdrv_4") == 6
    else:
        with pytest.raises(DevicesError, match="multiplier other than 1"):
            devices.count(path, "bsdrv_4")


@pytest.mark.parametrize("text, message", [
    (DRIVER.replace(".ENDS\n", ""), "no .ENDS"),
    (DRIVER.replace("bsdrv_4 A Y", "bsconv_4 A Y"), "no subcircuit"),
    ("+ MN0 INB A VSS VSS sg13_hv_nmos\n" + DRIVER, "continuation"),
    ("MN0 INB A VSS VSS sg13_hv_nmos\n" + DRIVER, "outside a subcircuit"),
    (".SUBCKT bsdrv_4 A Y VDD VSS\nXISO P VDD VSS isolbox\n.ENDS\n", "no transistor"),
    ("", "no subcircuit"),
])
def test_garbled_schematic(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(DevicesError, match=message):
        devices.count(path, "bsdrv_4")


def test_subcircuit_without_ports_is_read(tmp_path):
    path = write(tmp_path, ".SUBCKT spare\n.ENDS\n" + DRIVER)
    assert set(devices.subcircuits(path)) == {"spare", "bsdrv_4"}
    assert devices.count(path, "bsdrv_4") == 5


def test_subckt_without_a_name_fails(tmp_path):
    path = write(tmp_path, ".SUBCKT\n.ENDS\n" + DRIVER)
    with pytest.raises(DevicesError, match="unexpected .SUBCKT"):
        devices.count(path, "bsdrv_4")


def test_missing_schematic(tmp_path):
    with pytest.raises(DevicesError, match="No such file"):
        devices.count(tmp_path / "absent.cdl", "bsdrv_4")


# Bench command

def test_command_prints_each_present_driver(tmp_path, capsys):
    write(tmp_path, DRIVER)
    write(tmp_path, DRIVER.replace("bsdrv_4", "bsee_4"), cell="bsee_4")
    assert devices.main(["--root", str(tmp_path), "--netlist", ""]) == 0
    output = capsys.readouterr().out
    printed = [line for line in output.splitlines() if " = " in line]
    assert printed == ["bsdrv_4 = 5", "bsee_4 = 5"]
    assert "not checked against a simulated netlist" in output


def test_command_fails_on_a_driver_without_schematic(tmp_path, capsys):
    write(tmp_path, DRIVER)
    (tmp_path / "cells" / "bsconv_4").mkdir()
    assert devices.main(["--root", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert "bsconv_4.cdl" in output.err
    assert " = " not in output.out


def test_command_fails_without_any_driver(tmp_path, capsys):
    (tmp_path / "cells").mkdir()
    assert devices.main(["--root", str(tmp_path)]) == 1
    assert "none of" in capsys.readouterr().err


# Signoff's netlist

EXTRACTED = """* bsdrv_4 as extracted, with fingers split
.subckt bsdrv_4 A Y VDD VSS
X0 INB A VSS VSS sg13_hv_nmos w=1.0u l=0.6u
X1 VDD A INB VDD sg13_hv_pmos w=2.0u l=0.5u
X2 Y NN VSS VSS sg13_hv_nmos w=1.33u l=0.6u
X3 VSS NN Y VSS sg13_hv_nmos w=1.33u l=0.6u
X4 Y NN VSS VSS sg13_hv_nmos w=1.33u l=0.6u
X5 Y PP VDD VDD sg13_hv_pmos w=2.93u l=0.5u
X6 VDD PP Y VDD sg13_hv_pmos w=2.93u l=0.5u
X7 P INB P P sg13_hv_nmos w=3.0u l=3.0u
X8 P VDD VSS isolbox l=6.6u w=6.6u
C0 Y VSS 1.2f
.ends
"""


def test_netlist_with_split_fingers_agrees(tmp_path, capsys):
    write(tmp_path, DRIVER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    assert devices.count(netlist, "bsdrv_4") == 8
    assert devices.places(netlist, "bsdrv_4") == 5
    assert devices.main(["--root", str(tmp_path), "--netlist", str(netlist)]) == 0
    assert "bsdrv_4 = 5" in capsys.readouterr().out


def test_netlist_is_followed_through_an_include(tmp_path, capsys):
    write(tmp_path, DRIVER)
    (tmp_path / "extracted.spice").write_text(EXTRACTED)
    netlist = tmp_path / "cells.spice"
    netlist.write_text('* The cells\n.include "extracted.spice"\n')
    assert devices.main(["--root", str(tmp_path), "--netlist", str(netlist)]) == 0


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("X7 P INB P P sg13_hv_nmos w=3.0u l=3.0u\n", ""), "4 distinct devices"),
    (EXTRACTED.replace("X6 VDD PP Y VDD", "X6 VDD PP PP VDD"), "6 distinct devices"),
    (EXTRACTED.replace("bsdrv_4", "buf_4"), "no subcircuit bsdrv_4"),
])
def test_netlist_that_disagrees(tmp_path, capsys, text, message):
    write(tmp_path, DRIVER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    assert devices.main(["--root", str(tmp_path), "--netlist", str(netlist)]) == 1
    output = capsys.readouterr()
    assert message in output.err
    assert " = " not in output.out


def test_missing_netlist(tmp_path, capsys):
    write(tmp_path, DRIVER)
    assert devices.main(["--root", str(tmp_path), "--netlist", str(tmp_path / "absent.spice")]) == 1
    assert "No such file" in capsys.readouterr().err
