# Planted fault patches

import shutil
import subprocess
from pathlib import Path

import pytest

from pokick import devices

ROOT = Path(__file__).resolve().parent.parent
MN4_PATCH = ROOT / "tests/faults/mn4_gate_on_inb.patch"
SCHEMATIC = "cells/bsdrv_4/bsdrv_4.cdl"
LAYOUT = "cells/bsdrv_4/bsdrv_4.rb"


def copy_cell(folder):
    for name in (SCHEMATIC, LAYOUT):
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, target)


def apply(folder, patch):
    """Apply a patch as signoff does, and return patch's exit status and output."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on the PATH")
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    return result.returncode


def mn4_gate(folder):
    found = [device for device in devices.mos_devices(folder / SCHEMATIC, "bsdrv_4") if device.name.upper() == "MN4"]
    assert len(found) == 1, f"{len(found)} devices named MN4 in {SCHEMATIC}"
    return found[0].gate


def test_patch_says_it_is_a_deliberate_test_bug():
    first = MN4_PATCH.read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


def test_unpatched_mn4_gate_is_pp(tmp_path):
    copy_cell(tmp_path)
    gate = mn4_gate(tmp_path)
    print(f"MN4's gate: {gate}")
    assert gate == "pp"


def test_patch_moves_mn4_gate_to_inb(tmp_path):
    copy_cell(tmp_path)
    assert apply(tmp_path, MN4_PATCH) == 0
    gate = mn4_gate(tmp_path)
    print(f"MN4's gate with the fault: {gate}")
    assert gate == "inb"


# Change the MN4 line, so that the schematic's hunk no longer applies
def test_patch_that_no_longer_applies_fails(tmp_path):
    copy_cell(tmp_path)
    schematic = tmp_path / SCHEMATIC
    schematic.write_text(schematic.read_text().replace("MN4 P PP VSS P sg13_hv_nmos w=2.0u", "MN4 P PP VSS P sg13_hv_nmos w=2.5u"))
    assert apply(tmp_path, MN4_PATCH) != 0


def test_patch_on_a_missing_layout_fails(tmp_path):
    copy_cell(tmp_path)
    (tmp_path / LAYOUT).unlink()
    assert apply(tmp_path, MN4_PATCH) != 0


def test_garbled_patch_fails(tmp_path):
    copy_cell(tmp_path)
    garbled = tmp_path / "garbled.patch"
    text = MN4_PATCH.read_text()
    garbled.write_text(text.replace("@@ -8,7 +8,8 @@", "@@ -8,7 +8,x @@"))
    assert garbled.read_text() != text
    assert apply(tmp_path, garbled) != 0
