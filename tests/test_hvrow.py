# Row deck tests

import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from pokick import hvrow
from pokick.hvrow import RowDeckError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests/cases/hvrow"))
import probes  # noqa: E402

DECK = ROOT / "decks/hvrow.drc"
KLAYOUT = os.environ.get("KLAYOUT") or "klayout"

# Probe cells of each rule, just inside and just past its edge
PROBES = {
    "gate_oxide_at_lower_edge": lambda: probes.oxide_from_below(0.0),
    "gate_oxide_into_lower_edge": lambda: probes.oxide_from_below(0.005),
    "gate_oxide_at_side": lambda: probes.oxide_to_gate_side(0.0),
    "gate_oxide_into_side": lambda: probes.oxide_to_gate_side(0.005),
    "gate_hole": probes.gate_hole,
    "tie_oxide_at_lower_edge": lambda: probes.tie_oxide_from_below(0.0),
    "tie_oxide_into_lower_edge": lambda: probes.tie_oxide_from_below(0.005),
    "tie_outside": probes.tie_outside,
    "nmos_capacitor": probes.nmos_capacitor,
    "nmos_capacitor_on_hole_edge": lambda: probes.nmos_capacitor(clearance=0.0),
    "nmos_capacitor_into_ring": lambda: probes.nmos_capacitor(clearance=-0.005),
    "nmos_capacitor_open_ring": lambda: probes.nmos_capacitor(ring_gap=True),
    "nmos_capacitor_nbulay_at_hole": lambda: probes.nmos_capacitor(buried_short=0.0),
    "nmos_capacitor_nbulay_short_of_hole": lambda: probes.nmos_capacitor(buried_short=0.005),
    "nmos_capacitor_two_fingers": lambda: probes.nmos_capacitor(fingers=2),
    "nmos_capacitor_butted_tie": lambda: probes.nmos_capacitor(butted_tie=True),
    "pmos_capacitor": probes.pmos_capacitor,
    "pmos_capacitor_on_island_edge": lambda: probes.pmos_capacitor(enclosure=0.0),
    "pmos_capacitor_past_island": lambda: probes.pmos_capacitor(enclosure=-0.005),
    "pmos_capacitor_to_side": lambda: probes.pmos_capacitor(to_side=True),
    "pmos_capacitor_near_side": lambda: probes.pmos_capacitor(to_side=True, side_gap=0.005),
    "nmos_capacitor_in_island": lambda: probes.pmos_capacitor(n_type=True),
    "pmos_capacitor_on_band": lambda: probes.pmos_capacitor(band_gap=0.0),
    "pmos_capacitor_with_nbulay": lambda: probes.pmos_capacitor(buried=True),
    "gate_one_um_wide": lambda: probes.pmos_capacitor(width=1.0),
    "gate_under_one_um_wide": lambda: probes.pmos_capacitor(width=0.995),
    "gate_one_um_long": lambda: probes.pmos_capacitor(length=1.0),
    "gate_under_one_um_long": lambda: probes.pmos_capacitor(length=0.995),
    "bare_fingers": lambda: probes.bare_fingers(2),
}


def klayout_or_fail():
    if shutil.which(KLAYOUT) is None:
        pytest.fail(f"klayout is not found as {KLAYOUT!r}")
    return KLAYOUT


@pytest.fixture(scope="module")
def probe_results(tmp_path_factory):
    """One deck run on each probe cell, several at a time."""
    klayout = klayout_or_fail()
    folder = tmp_path_factory.mktemp("probes")

    def run(name):
        gds = PROBES[name]().write(folder / f"{name}.gds")
        try:
            return name, hvrow.run_deck(klayout, DECK, gds, "probe", folder / name)
        except RowDeckError as error:
            return name, error

    print(f"running the row deck on {len(PROBES)} probe cells in {folder}")
    with ThreadPoolExecutor(os.cpu_count()) as pool:
        return dict(pool.map(run, PROBES))


def counts(probe_results, name):
    result = probe_results[name]
    if isinstance(result, Exception):
        pytest.fail(f"{name}: {result}")
    found = {rule: result.counts[rule] for rule in hvrow.COUNTED}
    print(f"{name}: {found}")
    return found


# Rules, just inside and just past each edge

@pytest.mark.parametrize("name, expected", [
    ("gate_oxide_at_lower_edge", 0),
    ("gate_oxide_into_lower_edge", 1),
    ("gate_oxide_at_side", 0),
    ("gate_oxide_into_side", 1),
    ("gate_hole", 1),
    ("bare_fingers", 2),
])
def test_thickgateox(probe_results, name, expected):
    assert counts(probe_results, name)["thickgateox"] == expected


@pytest.mark.parametrize("name, expected", [
    ("tie_oxide_at_lower_edge", 0),
    ("tie_oxide_into_lower_edge", 1),
    ("tie_outside", 1),
    ("gate_oxide_at_lower_edge", 0),
    ("gate_oxide_at_side", 1),
    ("bare_fingers", 1),
])
def test_thin_oxide(probe_results, name, expected):
    assert counts(probe_results, name)["thin_oxide"] == expected


@pytest.mark.parametrize("name, expected", [
    ("nmos_capacitor", 0),
    ("nmos_capacitor_on_hole_edge", 0),
    ("nmos_capacitor_into_ring", 1),
    ("nmos_capacitor_open_ring", 1),
    ("nmos_capacitor_nbulay_at_hole", 0),
    ("nmos_capacitor_nbulay_short_of_hole", 1),
    ("nmos_capacitor_two_fingers", 0),
    ("nmos_capacitor_butted_tie", 0),
    ("pmos_capacitor", 0),
    ("pmos_capacitor_on_island_edge", 0),
    ("pmos_capacitor_past_island", 1),
    ("pmos_capacitor_to_side", 1),
    ("pmos_capacitor_near_side", 0),
    ("nmos_capacitor_in_island", 1),
    ("pmos_capacitor_on_band", 1),
    ("pmos_capacitor_with_nbulay", 1),
])
def test_pocket(probe_results, name, expected):
    found = counts(probe_results, name)
    assert found["pocket"] == expected
    assert found["capacitors"] == 1
    assert found["thickgateox"] == found["thin_oxide"] == 0


@pytest.mark.parametrize("name, expected", [
    ("gate_one_um_wide", 1),
    ("gate_under_one_um_wide", 0),
    ("gate_one_um_long", 1),
    ("gate_under_one_um_long", 0),
    ("nmos_capacitor_two_fingers", 1),
    ("gate_oxide_at_lower_edge", 0),
])
def test_capacitor_count(probe_results, name, expected):
    assert counts(probe_results, name)["capacitors"] == expected


def test_markers_locate_the_gate(probe_results):
    result = probe_results["gate_hole"]
    gate = probes.nmos_cell()[2]
    print(f"gate_hole: markers {result.markers['thickgateox']}, gate {gate}")
    assert result.markers["thickgateox"] == [pytest.approx(gate)]


# Deck runs that can't finish

def test_missing_gds_fails(tmp_path):
    with pytest.raises(RowDeckError, match="no GDS"):
        hvrow.run_deck(klayout_or_fail(), DECK, tmp_path / "absent.gds", "probe", tmp_path)


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02garbled" * 40, b"not a stream at all\n"])
def test_unreadable_gds_fails(tmp_path, content):
    gds = tmp_path / "probe.gds"
    gds.write_bytes(content)
    print(f"reading {len(content)} bytes of garbage")
    with pytest.raises(RowDeckError, match="klayout exited"):
        hvrow.run_deck(klayout_or_fail(), DECK, gds, "probe", tmp_path)
    assert not (tmp_path / "probe.result").exists()


def test_truncated_gds_fails(tmp_path):
    whole = probes.nmos_capacitor().write(tmp_path / "whole.gds").read_bytes()
    gds = tmp_path / "probe.gds"
    gds.write_bytes(whole[:len(whole) * 3 // 4])
    with pytest.raises(RowDeckError, match="end-of-file"):
        hvrow.run_deck(klayout_or_fail(), DECK, gds, "probe", tmp_path)


def test_missing_cell_fails(tmp_path):
    gds = probes.gate_hole().write(tmp_path / "probe.gds")
    with pytest.raises(RowDeckError, match="holds no cell inv_1"):
        hvrow.run_deck(klayout_or_fail(), DECK, gds, "inv_1", tmp_path)


def test_missing_outline_fails(tmp_path):
    probe = probes.gate_hole()
    probe.clear("boundary")
    gds = probe.write(tmp_path / "probe.gds")
    with pytest.raises(RowDeckError, match="189/4"):
        hvrow.run_deck(klayout_or_fail(), DECK, gds, "probe", tmp_path)


def fake_klayout(folder, body):
    path = folder / "fake_klayout"
    path.write_text("#!/bin/bash\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


RESULT_ARGUMENT = 'result=$(printf "%s\\n" "$@" | sed -n "s/^result=//p")'


@pytest.mark.parametrize("body, message", [
    ("kill -SEGV $$", "killed by SIGSEGV"),
    ("exit 3", "exited with 3"),
    ("exit 0", "wrote no result"),
    (RESULT_ARGUMENT + '\nprintf "cell probe\\nthickgateox 0\\n" > "$result"', "not 'end'"),
])
def test_broken_klayout_fails(tmp_path, body, message):
    gds = probes.gate_hole().write(tmp_path / "probe.gds")
    print(f"klayout that runs {body.splitlines()[-1]!r}")
    with pytest.raises(RowDeckError, match=message):
        hvrow.run_deck(fake_klayout(tmp_path, body), DECK, gds, "probe", tmp_path / "run")


def test_stale_result_is_not_read(tmp_path):
    gds = probes.gate_hole().write(tmp_path / "probe.gds")
    (tmp_path / "run").mkdir()
    (tmp_path / "run/probe.result").write_text(
        "cell probe\nthickgateox 0\nthin_oxide 0\npocket 0\ncapacitors 0\nend\n")
    with pytest.raises(RowDeckError, match="wrote no result"):
        hvrow.run_deck(fake_klayout(tmp_path, "exit 0"), DECK, gds, "probe", tmp_path / "run")


def test_each_run_has_its_own_tmpdir(tmp_path):
    gds = probes.gate_hole().write(tmp_path / "probe.gds")
    body = RESULT_ARGUMENT + '\necho "$TMPDIR" > "$result.tmpdir"\nexit 1'
    with pytest.raises(RowDeckError):
        hvrow.run_deck(fake_klayout(tmp_path, body), DECK, gds, "probe", tmp_path / "run")
    told = Path((tmp_path / "run/probe.result.tmpdir").read_text().strip())
    assert told == (tmp_path / "run/tmp/probe").resolve() and told.is_dir()


# Result files

GOOD_RESULT = """cell probe
thickgateox 1
thin_oxide 1
pocket 0
capacitors 0
marker thickgateox 0.660 0.340 1.260 1.340
marker thin_oxide 0.320 0.340 1.600 1.340
end
"""


def test_result_is_read(tmp_path):
    path = tmp_path / "probe.result"
    path.write_text(GOOD_RESULT)
    result = hvrow.read_result(path, "probe")
    assert result.counts == {"thickgateox": 1, "thin_oxide": 1, "pocket": 0, "capacitors": 0}
    assert result.markers["thin_oxide"] == [(0.32, 0.34, 1.6, 1.34)]


@pytest.mark.parametrize("change, message", [
    (("pocket 0\n", ""), "no line for pocket"),
    (("capacitors 0\n", ""), "no line for capacitors"),
    (("pocket 0\n", "pocket zero\n"), "unparsed line"),
    (("pocket 0\n", "pocket -1\n"), "unparsed line"),
    (("pocket 0\n", "pocket 0\npocket 0\n"), "unparsed line"),
    (("pocket 0\n", "pocket 0\nwells 2\n"), "unparsed line"),
    (("marker thin_oxide 0.320", "marker thin_oxide x"), "unparsed line"),
    (("marker thin_oxide 0.320 0.340 1.600 1.340\n", ""), "counts 1 but lists 0"),
    (("cell probe", "cell inv_1"), "first line"),
    (("end\n", ""), "not 'end'"),
    (("end\n", "end\ntrailing\n"), "not 'end'"),
    ((GOOD_RESULT, ""), "first line"),
    ((GOOD_RESULT, "\x00\x01\x02garbled\n"), "first line"),
])
def test_garbled_result_fails(tmp_path, change, message):
    path = tmp_path / "probe.result"
    path.write_text(GOOD_RESULT.replace(*change))
    print(f"result with {change[0]!r} as {change[1]!r}")
    with pytest.raises(RowDeckError, match=message):
        hvrow.read_result(path, "probe")


def test_unreadable_result_fails(tmp_path):
    path = tmp_path / "probe.result"
    path.write_bytes(b"cell probe\n\xff\xfe\n")
    with pytest.raises(RowDeckError):
        hvrow.read_result(path, "probe")


# Capacitors in the schematic

def write_text(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_schematic_capacitors(tmp_path):
    text = probes.schematic("probe", nmos=2, pmos=1, logic=True)
    print(text)
    assert len(hvrow.capacitors_of(write_text(tmp_path / "probe.cdl", text), "probe")) == 3


def test_driver_capacitors():
    found = hvrow.capacitors_of(ROOT / "cells/bsdrv_4/bsdrv_4.cdl", "bsdrv_4")
    print(f"bsdrv_4: {found}")
    assert sorted(model for model, gate, net in found) == ["sg13_hv_nmos", "sg13_hv_pmos"]


@pytest.mark.parametrize("line, expected", [
    ("MCX P A P P sg13_hv_nmos w=3u l=3u", 1),
    ("MCX P A P VSS sg13_hv_nmos w=3u l=3u", 0),
    ("MCX P A Q P sg13_hv_nmos w=3u l=3u", 0),
    ("XCX N A N N sg13_hv_pmos w=3u l=3u", 1),
    ("XISO P VDD VSS isolbox l=6u w=6u", 0),
])
def test_capacitor_nets(tmp_path, line, expected):
    path = write_text(tmp_path / "probe.cdl", f".SUBCKT probe A VDD VSS\n{line}\n.ENDS\n")
    assert len(hvrow.capacitors_of(path, "probe")) == expected


@pytest.mark.parametrize("text, message", [
    (".SUBCKT probe A VDD VSS\nMCX P A P P sg13_hv_nmos w=3u l=3u m=2\n.ENDS\n", "multiplier"),
    (".SUBCKT probe A VDD VSS\nMCX P A P sg13_hv_nmos w=3u l=3u\n.ENDS\n", "four nets"),
    (".SUBCKT probe A VDD VSS\nMCX P A P P sg13_hv_nmos\n", "no .ENDS"),
    (".SUBCKT other A VDD VSS\n.ENDS\n", "no subcircuit probe"),
])
def test_garbled_schematic_fails(tmp_path, text, message):
    path = write_text(tmp_path / "probe.cdl", text)
    with pytest.raises(RowDeckError, match=message):
        hvrow.capacitors_of(path, "probe")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(RowDeckError, match="No such file"):
        hvrow.capacitors_of(tmp_path / "absent.cdl", "probe")


# Row cells of a configuration

def test_project_row_cells():
    for config, loads in (("hv33", []), ("boot15", ["rcload"])):
        cells, undrawn = hvrow.row_cells(ROOT, ROOT / f"signoff/{config}.toml")
        names = [cell.name for cell in cells]
        print(f"{config}: {names}, on schematic only: {undrawn}")
        assert "tap" in names and not set(loads) & set(names) and not set(undrawn) & set(names)
        assert all(cell.layout == ROOT / f"build/gds/{cell.name}.gds" for cell in cells)


def test_cell_without_row_is_left_out(tmp_path):
    config = probes.write_project(tmp_path, {"one": (probes.gate_hole(), probes.schematic("one"))},
                                  outside=["rcload"])
    assert [cell.name for cell in hvrow.row_cells(tmp_path, config)[0]] == ["one"]


def test_cell_on_schematic_only_is_named_and_left_out(tmp_path):
    path = write_text(tmp_path / "signoff/one.toml",
                      '[library]\ncells = ["one", "two"]\nlayout = "build/gds/{cell}.gds"\nschematic = "x"\n'
                      '[[cell]]\nname = "two"\nlayout = ""\n')
    cells, undrawn = hvrow.row_cells(tmp_path, path)
    assert [cell.name for cell in cells] == ["one"] and undrawn == ["two"]


@pytest.mark.parametrize("text, message", [
    ('[library]\ncells = ["one"]\nschematic = "cells/{cell}/{cell}.cdl"\n', "no layout"),
    ('[library]\ncells = ["one"]\nlayout = "build/gds/{cell}.gds"\nschematic = "x"\n[[cell]]\nname = "one"\n'
     'layout = ""\n', "lists no drawn row cell"),
    ('[library]\ncells = []\n', "lists no drawn row cell"),
    ('[library\ncells = ["one"]\n', "one.toml"),
    ('include = "signoff/absent.toml"\n', "No such file"),
])
def test_garbled_config_fails(tmp_path, text, message):
    path = write_text(tmp_path / "signoff/one.toml", text)
    with pytest.raises(RowDeckError, match=message):
        hvrow.row_cells(tmp_path, path)


# Bench command

def run_main(capsys, monkeypatch, root, config, *options, netlist=None):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    arguments = [str(config), "--root", str(root), "--deck", str(DECK), *options]
    if netlist:
        arguments += ["--netlist", str(netlist)]
    status = hvrow.main(arguments)
    output = capsys.readouterr()
    print(output.out + output.err)
    figures = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    return status, {name: int(value) for name, value in figures.items()}, output.err


def summed_project(folder, order):
    """Two cells whose counts differ in every rule, listed in the given order."""
    gates = probes.bare_fingers(2)
    pocket = probes.pmos_capacitor(to_side=True)
    for x in (3.0, 2.2):
        probes.bare_tie(pocket, pocket.width - x, 1.8)
    cells = {"gates": (gates, probes.schematic("gates", logic=True)),
             "pocket": (pocket, probes.schematic("pocket", pmos=1))}
    return probes.write_project(folder, {name: cells[name] for name in order})


@pytest.mark.parametrize("order", [("gates", "pocket"), ("pocket", "gates")])
def test_counts_are_summed(tmp_path, capsys, monkeypatch, order):
    klayout_or_fail()
    config = summed_project(tmp_path, order)
    status, figures, _ = run_main(capsys, monkeypatch, tmp_path, config, "--work", str(tmp_path / "run"))
    assert status == 0
    assert figures == {"hvrow_thickgateox": 2, "hvrow_thin_oxide": 3, "hvrow_pocket": 1}


def test_clean_probe_passes_with_zeros(tmp_path, capsys, monkeypatch):
    klayout_or_fail()
    config = probes.write_project(tmp_path, {
        "nmos": (probes.nmos_capacitor(), probes.schematic("nmos", nmos=1)),
        "pmos": (probes.pmos_capacitor(), probes.schematic("pmos", pmos=1, logic=True)),
    }, outside=["rcload"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff_dir"))
    status = hvrow.main([str(config), "--root", str(tmp_path), "--deck", str(DECK)])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert output.splitlines()[-3:] == ["hvrow_thickgateox = 0", "hvrow_thin_oxide = 0", "hvrow_pocket = 0"]
    assert (tmp_path / "signoff_dir/nmos.result").is_file()


@pytest.mark.parametrize("layout, schematic", [(1, 0), (0, 1), (1, 2)])
def test_capacitor_count_unlike_schematic_fails(tmp_path, capsys, monkeypatch, layout, schematic):
    klayout_or_fail()
    probe = probes.nmos_capacitor() if layout else probes.nmos_cell()[0]
    config = probes.write_project(tmp_path, {"cap": (probe, probes.schematic("cap", nmos=schematic, logic=True))})
    status, figures, errors = run_main(capsys, monkeypatch, tmp_path, config)
    assert status == 1 and figures == {}
    assert f"the deck finds {layout} boost capacitors" in errors


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "renamed"])
def test_bad_gds_fails_whole_run(tmp_path, capsys, monkeypatch, damage):
    klayout_or_fail()
    config = probes.write_project(tmp_path, {
        "good": (probes.nmos_cell()[0], probes.schematic("good", logic=True)),
        "bad": (probes.gate_hole(), probes.schematic("bad", logic=True)),
    })
    gds = tmp_path / "build/gds/bad.gds"
    if damage == "missing":
        gds.unlink()
    elif damage == "empty":
        gds.write_bytes(b"")
    elif damage == "garbled":
        gds.write_bytes(gds.read_bytes()[::-1])
    else:
        probe = probes.gate_hole()
        probe.name = "other"
        probe.write(gds)
    status, figures, errors = run_main(capsys, monkeypatch, tmp_path, config)
    assert status == 1 and figures == {}
    assert "1 of 2 cells not checked: bad" in errors


def test_missing_klayout_fails(tmp_path, capsys, monkeypatch):
    config = probes.write_project(tmp_path, {"one": (probes.gate_hole(), probes.schematic("one", logic=True))})
    monkeypatch.setenv("KLAYOUT", str(tmp_path / "absent/klayout"))
    status, figures, errors = run_main(capsys, monkeypatch, tmp_path, config)
    assert status == 1 and figures == {}
    assert "klayout is not found" in errors


def test_crashed_klayout_fails(tmp_path, capsys, monkeypatch):
    config = probes.write_project(tmp_path, {"one": (probes.gate_hole(), probes.schematic("one", logic=True))})
    monkeypatch.setenv("KLAYOUT", fake_klayout(tmp_path, "kill -ABRT $$"))
    status, figures, errors = run_main(capsys, monkeypatch, tmp_path, config)
    assert status == 1 and figures == {}
    assert "killed by SIGABRT" in errors


def test_garbled_result_fails_whole_run(tmp_path, capsys, monkeypatch):
    config = probes.write_project(tmp_path, {"one": (probes.gate_hole(), probes.schematic("one", logic=True))})
    body = RESULT_ARGUMENT + '\nprintf "cell one\\nthickgateox 0\\nthin_oxide 0\\npocket 0\\ncapacitors 0\\n' \
                             'warning: none\\nend\\n" > "$result"'
    monkeypatch.setenv("KLAYOUT", fake_klayout(tmp_path, body))
    status, figures, errors = run_main(capsys, monkeypatch, tmp_path, config)
    assert status == 1 and figures == {}
    assert "unparsed line 'warning: none'" in errors


NETLIST = """* probe cells, extracted
.subckt cap A Y VDD VSS
X0 P A P P sg13_hv_nmos w=1.8u l=6u
X1 P A P P sg13_hv_nmos w=1.8u l=6u
.ends cap
"""


@pytest.mark.parametrize("text, status", [
    (NETLIST, 0),
    (NETLIST.replace("X1 P A P P", "X1 P A P VSS").replace("X0 P A P P", "X0 P A P VSS"), 1),
    (NETLIST + NETLIST.replace("cap", "spare"), 0),
    (NETLIST.replace("cap", "spare"), 1),
])
def test_netlist_capacitors(tmp_path, capsys, monkeypatch, text, status):
    klayout_or_fail()
    config = probes.write_project(tmp_path, {"cap": (probes.nmos_capacitor(), probes.schematic("cap", nmos=1))})
    netlist = write_text(tmp_path / "cells.spice", text)
    found, figures, errors = run_main(capsys, monkeypatch, tmp_path, config, netlist=netlist)
    assert found == status
    assert bool(figures) == (status == 0)


# Built cells

def built_cells():
    found = {}
    for config in ("hv33", "boot15"):
        for cell in hvrow.row_cells(ROOT, ROOT / f"signoff/{config}.toml")[0]:
            found[cell.name] = cell
    return found


@pytest.fixture(scope="module")
def built_results(tmp_path_factory):
    klayout = klayout_or_fail()
    folder = tmp_path_factory.mktemp("built")
    cells = [cell for cell in built_cells().values() if cell.layout.is_file()]

    def run(cell):
        try:
            return cell.name, hvrow.check_cell(klayout, DECK, cell, folder)
        except RowDeckError as error:
            return cell.name, error

    print(f"running the row deck on {len(cells)} built cells in {folder}")
    with ThreadPoolExecutor(os.cpu_count()) as pool:
        return dict(pool.map(run, cells))


@pytest.mark.parametrize("name", sorted(built_cells()))
def test_built_cell(built_results, name):
    if name not in built_results:
        pytest.skip(f"build/gds/{name}.gds is not built; make cells draws it")
    result = built_results[name]
    if isinstance(result, Exception):
        pytest.fail(str(result))
    print(f"{name}: {result.counts}")
    assert all(result.counts[rule] == 0 for rule in hvrow.RULES)
