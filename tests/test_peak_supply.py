# Peak supply study

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from pokick import peak_supply
from pokick.peak_supply import Crossing, PeakSupplyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/peak_supply"
CONFIG = CASES / "config.toml"
STUB = CASES / "signoff_stub.py"
LIMITS = ROOT / "signoff/boot15.limits.toml"
LIMIT = 3.3
STEP = 0.010


def rows():
    return peak_supply.read_rows(CONFIG, "drv")


def found(side, corner, temperature, supply):
    return Crossing(side, corner, temperature, supply, (supply - 0.005, 3.29), (supply + 0.005, 3.31))


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def apply(patch, tmp_path):
    (tmp_path / "signoff").mkdir(parents=True)
    shutil.copy(LIMITS, tmp_path / "signoff")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    corners = tomllib.loads((tmp_path / "signoff/boot15.limits.toml").read_text())["corner"]
    return {corner["name"]: corner for corner in corners}


# Crossing of the limit

def test_crossing_between_two_points():
    # Expect 2.00 V + 10 mV x (3.30 - 3.25) / (3.31 - 3.25)
    supply, below, above = peak_supply.crossing([(2.02, 3.37), (2.00, 3.25), (2.01, 3.31)], LIMIT, STEP)
    print(f"crossing at {supply} V between {below} and {above}")
    assert supply == pytest.approx(2.0083333, abs=1e-6)
    assert below == (2.00, 3.25) and above == (2.01, 3.31)


def test_crossing_on_a_sweep_point():
    supply, _, _ = peak_supply.crossing([(1.99, 3.28), (2.00, 3.30), (2.01, 3.32)], LIMIT, STEP)
    assert supply == pytest.approx(2.00)


def test_sweep_that_never_reaches_the_limit_fails():
    with pytest.raises(PeakSupplyError, match="never passes"):
        peak_supply.crossing([(2.00, 3.25), (2.01, 3.28), (2.02, 3.30)], LIMIT, STEP)


def test_sweep_that_starts_above_the_limit_fails():
    with pytest.raises(PeakSupplyError, match="starts above"):
        peak_supply.crossing([(2.00, 3.3001), (2.01, 3.31)], LIMIT, STEP)


def test_sweep_that_starts_on_the_limit_crosses_there():
    supply, _, _ = peak_supply.crossing([(2.00, 3.30), (2.01, 3.31)], LIMIT, STEP)
    assert supply == pytest.approx(2.00)


def test_bracket_just_wider_than_a_step_fails():
    with pytest.raises(PeakSupplyError, match="more than 10 mV apart"):
        peak_supply.crossing([(2.000, 3.29), (2.0101, 3.31)], LIMIT, STEP)


def test_bracket_of_one_step_holds():
    supply, _, _ = peak_supply.crossing([(2.000, 3.29), (2.010, 3.31)], LIMIT, STEP)
    assert supply == pytest.approx(2.005)


def test_single_point_fails():
    with pytest.raises(PeakSupplyError, match="this one has 1"):
        peak_supply.crossing([(2.00, 3.29)], LIMIT, STEP)


# Worst case and fault supplies

def test_worst_is_the_lowest_crossing_in_either_order():
    low, high = found("nn", "ff", 125.0, 2.010), found("pp", "tt", -40.0, 2.043)
    assert peak_supply.worst([low, high]) == low
    assert peak_supply.worst([high, low]) == low


def test_worst_of_nothing_fails():
    with pytest.raises(PeakSupplyError):
        peak_supply.worst([])


def test_fault_supply_takes_the_side_and_corner_lowest_in_either_order():
    cold, hot = found("nn", "ff", -40.0, 2.029), found("nn", "ff", 125.0, 2.0098)
    others = [found("nn", "tt", 125.0, 1.9), found("pp", "ff", 125.0, 1.95)]
    for crossings in ([cold, hot, *others], [*others, hot, cold]):
        lowest, supply = peak_supply.fault_supply(crossings, "nn", "ff")
        assert lowest == hot
        assert supply == pytest.approx(2.020)


def test_fault_supply_on_a_whole_millivolt_is_ten_millivolts_past():
    _, supply = peak_supply.fault_supply([found("pp", "ff", -40.0, 2.043)], "pp", "ff")
    assert supply == pytest.approx(2.053)


def test_fault_supply_without_a_crossing_fails():
    with pytest.raises(PeakSupplyError, match="no crossing"):
        peak_supply.fault_supply([found("nn", "ff", 125.0, 2.01)], "pp", "ff")


# Values files

def test_values_of_the_case():
    values = peak_supply.read_values(CASES / "values.csv", rows())
    assert values[("drv_nn_peak", "ff", -40.0, 2020)] == 3.31
    assert values[("drv_pp_peak", "tt", 125.0, 2040)] == 3.31
    assert not any(key[0] == "drv_droop" for key in values)


def test_crossings_of_the_case():
    values = peak_supply.read_values(CASES / "values.csv", rows())
    crossings = peak_supply.find_crossings(values, rows(), ["tt", "ff"], STEP)
    for one in crossings:
        print(one)
    assert len(crossings) == 8
    lowest = peak_supply.worst(crossings)
    assert (lowest.side, lowest.corner, lowest.temperature) == ("nn", "ff", 125.0)
    assert lowest.supply == pytest.approx(2.005)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(PeakSupplyError, match="No such file"):
        peak_supply.read_values(tmp_path / "values.csv", rows())


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path, ["drv_nn_peak,ff temp=-40.0 vdd=2.0,high,V,layout"])
    with pytest.raises(PeakSupplyError, match="not a number"):
        peak_supply.read_values(path, rows())


def test_value_that_is_not_finite_fails(tmp_path):
    path = write_values(tmp_path, ["drv_nn_peak,ff temp=-40.0 vdd=2.0,nan,V,layout"])
    with pytest.raises(PeakSupplyError, match="not a finite number"):
        peak_supply.read_values(path, rows())


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ndrv_nn_peak,3.2\n")
    with pytest.raises(PeakSupplyError, match="header"):
        peak_supply.read_values(path, rows())


def test_short_line_fails(tmp_path):
    path = write_values(tmp_path, ["drv_nn_peak,ff temp=-40.0 vdd=2.0,3.2"])
    with pytest.raises(PeakSupplyError, match="3 fields"):
        peak_supply.read_values(path, rows())


def test_point_without_a_supply_fails(tmp_path):
    path = write_values(tmp_path, ["drv_nn_peak,ff temp=-40.0,3.2,V,layout"])
    with pytest.raises(PeakSupplyError, match="no vdd"):
        peak_supply.read_values(path, rows())


def test_unreadable_point_fails(tmp_path):
    path = write_values(tmp_path, ["drv_nn_peak,ff temp=cold vdd=2.0,3.2,V,layout"])
    with pytest.raises(PeakSupplyError, match="can't read the point"):
        peak_supply.read_values(path, rows())


def test_schematic_values_fail(tmp_path):
    path = write_values(tmp_path, ["drv_nn_peak,ff temp=-40.0 vdd=2.0,3.2,V,schematic"])
    with pytest.raises(PeakSupplyError, match="not the layout"):
        peak_supply.read_values(path, rows())


def test_two_values_at_one_point_fail(tmp_path):
    path = write_values(tmp_path, ["drv_nn_peak,ff temp=-40.0 vdd=2.0,3.2,V,layout",
                                   "drv_nn_peak,ff temp=-40.0 vdd=2.0,3.3,V,layout"])
    with pytest.raises(PeakSupplyError, match="both"):
        peak_supply.read_values(path, rows())


def test_missing_point_of_a_sweep_fails():
    values = peak_supply.read_values(CASES / "values.csv", rows())
    with pytest.raises(PeakSupplyError, match="no drv_nn_peak at ff, -40 C and 2.050 V"):
        peak_supply.check_complete(values, rows(), "ff", [2000, 2050], (-40.0, 125.0), "values.csv")


def test_missing_temperature_fails():
    values = {key: value for key, value in peak_supply.read_values(CASES / "values.csv", rows()).items()
              if key[2] != 125.0}
    with pytest.raises(PeakSupplyError, match="drv_nn_peak_v at tt and 125 C"):
        peak_supply.find_crossings(values, rows(), ["tt", "ff"], STEP)


# Rows of the configuration

def test_rows_of_the_case():
    found_rows = rows()
    assert [row.name for row in found_rows] == ["drv_nn_peak", "drv_pp_peak"]
    assert found_rows[0].limit == LIMIT and found_rows[0].temperatures == (-40.0, 125.0)


def test_rows_of_boot15():
    found_rows = peak_supply.read_rows(ROOT / "signoff/boot15.toml", "bsdrv_4")
    assert [row.figure for row in found_rows] == ["drivers.bsdrv_4_nn_peak_v", "drivers.bsdrv_4_pp_peak_v"]


def test_cell_without_rows_fails():
    with pytest.raises(PeakSupplyError, match="0 \\[\\[spec\\]\\] rows named other_nn_peak"):
        peak_supply.read_rows(CONFIG, "other")


def write_rows(folder, high_side_at):
    text = ""
    for side, at in (("nn", high_side_at), ("pp", "at = { temp = [-40, 125] }")):
        text += f'[[spec]]\nname = "drv_{side}_peak"\nfigure = "drivers.drv_{side}_peak_v"\nmax = 3.3\n{at}\n\n'
    (folder / "config.toml").write_text(text)
    return folder / "config.toml"


@pytest.mark.parametrize("at", ["", "at = { temp = [] }", 'at = { temp = ["cold"] }', 'at = { temp = [-40, "125"] }'])
def test_row_without_readable_temperatures_fails(tmp_path, at):
    config = write_rows(tmp_path, at)
    with pytest.raises(PeakSupplyError, match="drv_nn_peak names no temperatures in at"):
        peak_supply.read_rows(config, "drv")


# Fine sweep

def test_fine_sweep_is_the_ten_millivolt_window_near_the_estimate():
    row = rows()[0]
    values = {(row.name, "ff", -40.0, 1950): 3.15, (row.name, "ff", -40.0, 2050): 3.31}
    # The estimate is 2.04375 V, so the window runs from 2.020 V to 2.070 V, clipped to the bracket
    assert peak_supply.fine_supplies(values, [row], "ff", (-40.0,)) == [2020, 2030, 2040]


def test_fine_sweep_holds_the_top_of_the_window():
    row = rows()[0]
    values = {(row.name, "ff", -40.0, 1950): 3.2, (row.name, "ff", -40.0, 2050): 3.6}
    # The estimate is 1.975 V, so the window runs from 1.950 V to 2.000 V, inside the bracket
    assert peak_supply.fine_supplies(values, [row], "ff", (-40.0,)) == [1960, 1970, 1980, 1990, 2000]


def test_fine_sweep_without_a_bracket_fails():
    row = rows()[0]
    values = {(row.name, "ff", -40.0, 1950): 3.15, (row.name, "ff", -40.0, 2050): 3.25}
    with pytest.raises(PeakSupplyError, match="never passes"):
        peak_supply.fine_supplies(values, [row], "ff", (-40.0,))


# Fault patches

def test_raised_supply_changes_the_corner_alone():
    text = LIMITS.read_text()
    changed, old = peak_supply.raise_supply(text, "ff", 2.02)
    assert old == "1.65"
    corners = {corner["name"]: corner for corner in tomllib.loads(changed)["corner"]}
    assert corners["ff"]["vdd"] == 2.02
    assert corners["tt"]["vdd"] == 1.5 and corners["ss"]["vdd"] == 1.35
    assert tomllib.loads(changed)["spec"] == tomllib.loads(text)["spec"]


def test_raised_supply_of_a_missing_corner_fails():
    with pytest.raises(PeakSupplyError, match="0 \\[\\[corner\\]\\] tables named fast"):
        peak_supply.raise_supply(LIMITS.read_text(), "fast", 2.02)


def test_corner_with_two_supplies_fails():
    text = '[[corner]]\nname = "ff"\nvdd = 1.65\nvdd = 1.7\n'
    with pytest.raises(PeakSupplyError, match="2 times"):
        peak_supply.raise_supply(text, "ff", 2.02)


def write_config(folder, limits_corner, own_corner):
    (folder / "limits.toml").write_text(f'[[corner]]\n{limits_corner}\n')
    (folder / "config.toml").write_text(f'include = "{folder / "limits.toml"}"\n\n[[corner]]\n{own_corner}\n')
    return folder / "config.toml"


def test_corner_document_is_the_file_that_sets_the_supply(tmp_path):
    config = write_config(tmp_path, 'name = "ff"\nvdd = 1.65', 'name = "ff"\nlib = ["ff.lib"]')
    path, text = peak_supply.corner_document(config, "ff")
    print(f"ff's supply is set in {path.name}")
    assert path.name == "limits.toml" and "vdd = 1.65" in text


def test_corner_document_either_way_round(tmp_path):
    config = write_config(tmp_path, 'name = "ff"\nlib = ["ff.lib"]', 'name = "ff"\nvdd = 1.65')
    path, _ = peak_supply.corner_document(config, "ff")
    assert path.name == "config.toml"


@pytest.mark.parametrize("corner, name", [("tt", "typical.toml"), ("ff", "fast.toml")])
def test_corner_document_of_two_included_files(tmp_path, corner, name):
    (tmp_path / "typical.toml").write_text('[[corner]]\nname = "tt"\nvdd = 1.5\n')
    (tmp_path / "fast.toml").write_text('[[corner]]\nname = "ff"\nvdd = 1.65\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = ["{tmp_path / "typical.toml"}", "{tmp_path / "fast.toml"}"]\n')
    path, text = peak_supply.corner_document(config, corner)
    print(f"{corner}'s supply is set in {path.name}")
    assert path.name == name and f'name = "{corner}"' in text


@pytest.mark.parametrize("limits_corner, own_corner, count", [
    ('name = "ff"\nvdd = 1.65', 'name = "ff"\nvdd = 1.7', 2),
    ('name = "ff"\nlib = ["a.lib"]', 'name = "ff"\nlib = ["b.lib"]', 0),
    ('name = "tt"\nvdd = 1.5', 'name = "ss"\nvdd = 1.35', 0),
])
def test_corner_document_refuses_no_supply_or_two(tmp_path, limits_corner, own_corner, count):
    config = write_config(tmp_path, limits_corner, own_corner)
    with pytest.raises(PeakSupplyError, match=f"{count} files set the supply of corner ff"):
        peak_supply.corner_document(config, "ff")


def test_written_patch_applies(tmp_path):
    crossing_found = found("nn", "ff", 125.0, 2.0098)
    row = peak_supply.read_rows(ROOT / "signoff/boot15.toml", "bsdrv_4")[0]
    text = peak_supply.fault_patch(LIMITS, LIMITS.read_text(), "ff", 2.02, crossing_found, row, "a test")
    print(text)
    assert text.startswith("Deliberate test bug")
    patch = tmp_path / "fault.patch"
    patch.write_text(text)
    assert apply(patch, tmp_path / "copy")["ff"]["vdd"] == 2.02


@pytest.mark.parametrize("name", ["nn_peak_supply", "pp_peak_supply"])
def test_committed_fault_raises_the_fast_corner_alone(name, tmp_path):
    patch = ROOT / f"tests/faults/{name}.patch"
    assert "deliberate test bug" in patch.read_text().lower().split("\n\n")[0]
    corners = apply(patch, tmp_path)
    print(f"{name}: ff at {corners['ff']['vdd']} V")
    assert 1.65 < corners["ff"]["vdd"] < 2.5
    assert corners["tt"]["vdd"] == 1.5 and corners["ss"]["vdd"] == 1.35


# Sweeps through signoff sim

def test_sweep_reads_a_whole_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PEAK_SUPPLY_STUB", "ok")
    path = peak_supply.sweep(CONFIG, "drivers", "ff", [2000, 2010, 2020], (-40.0, 125.0), tmp_path / "fine_ff",
                             1, signoff=str(STUB))
    values = peak_supply.read_values(path, rows())
    peak_supply.check_complete(values, rows(), "ff", [2000, 2010, 2020], (-40.0, 125.0), path)
    assert "--at vdd=2.000,2.010,2.020 --at temp=-40,125" in (tmp_path / "fine_ff.log").read_text()


def test_second_sweep_into_the_same_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PEAK_SUPPLY_STUB", "ok")
    out = tmp_path / "study"
    for name in ("coarse_ff", "fine_ff"):
        path = peak_supply.sweep(CONFIG, "drivers", "ff", [2000, 2010], (-40.0,), out / name, 1, signoff=str(STUB))
        print(f"sweep {name} wrote {path}")
        assert peak_supply.read_values(path, rows())[("drv_nn_peak", "ff", -40.0, 2010)] == 3.29


def test_sweep_without_signoff_fails(tmp_path):
    with pytest.raises(PeakSupplyError, match="can't run"):
        peak_supply.sweep(CONFIG, "drivers", "ff", [2000], (-40.0,), tmp_path / "run", 1,
                          signoff=str(tmp_path / "signoff"))


@pytest.mark.parametrize("mode", ["crash", "silent"])
def test_sweep_that_stops_early_fails(mode, tmp_path, monkeypatch):
    monkeypatch.setenv("PEAK_SUPPLY_STUB", mode)
    with pytest.raises(PeakSupplyError, match="before its summary"):
        peak_supply.sweep(CONFIG, "drivers", "ff", [2000], (-40.0,), tmp_path / "run", 1, signoff=str(STUB))


def test_sweep_with_a_failed_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PEAK_SUPPLY_STUB", "broken")
    with pytest.raises(PeakSupplyError, match="runs failed"):
        peak_supply.sweep(CONFIG, "drivers", "ff", [2000], (-40.0,), tmp_path / "run", 1, signoff=str(STUB))


# Command

def test_report_of_the_case(tmp_path, capsys):
    (tmp_path / "fine_ff/spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", tmp_path / "fine_ff/spec")
    doc, faults = tmp_path / "figures.rst", tmp_path / "faults"
    faults.mkdir()
    status = peak_supply.main(["report", "--config", str(CONFIG), "--cell", "drv", "--out", str(tmp_path),
                               "--doc", str(doc), "--faults", str(faults)])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    assert "worst case 2.005 V, high side at ff and 125 C" in printed
    assert "nn_peak_supply: ff at 2.015 V" in printed and "pp_peak_supply: ff at 2.025 V" in printed
    assert "2.005 V, on the high side at ff and 125 C" in doc.read_text()
    assert "+vdd = 2.025" in (faults / "pp_peak_supply.patch").read_text()


def test_report_of_two_studies_that_disagree_fails(tmp_path, capsys):
    for folder in ("coarse_ff", "fine_ff"):
        (tmp_path / folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", tmp_path / "coarse_ff/spec")
    write_values(tmp_path / "fine_ff/spec", ["drv_nn_peak,ff temp=-40.0 vdd=2.01,3.2,V,layout"])
    status = peak_supply.main(["report", "--config", str(CONFIG), "--cell", "drv", "--out", str(tmp_path)])
    assert status == 1
    assert "differs from another run" in capsys.readouterr().err


def test_study_clears_the_last_one(tmp_path, monkeypatch):
    monkeypatch.setenv("PEAK_SUPPLY_STUB", "ok")
    (tmp_path / "fine_ff/spec").mkdir(parents=True)
    write_values(tmp_path / "fine_ff/spec", ["drv_nn_peak,ff temp=-40.0 vdd=2.005,3.2,V,layout"])

    # Sweep ff alone on the case's 10 mV grid, so that no fine sweep follows
    monkeypatch.setattr(peak_supply, "read_corners", lambda config: {"ff": {}})
    monkeypatch.setattr(peak_supply, "COARSE_MV", range(2000, 2031, 10))
    _, corners, values = peak_supply.study(CONFIG, "drivers", "drv", tmp_path, 1, signoff=str(STUB))
    assert corners == ["ff"]
    assert values[("drv_nn_peak", "ff", -40.0, 2010)] == 3.29
    assert not (tmp_path / "fine_ff").exists()


def test_report_without_runs_fails(tmp_path, capsys):
    status = peak_supply.main(["report", "--config", str(CONFIG), "--cell", "drv", "--out", str(tmp_path)])
    assert status == 1
    assert "holds no run" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1])
def test_rendered_figures_give_back_the_lowest_crossing(tmp_path, order):
    crossings = [found("nn", "ff", 125.0, 2.010), found("pp", "ss", -40.0, 2.041)][::order]
    faults = [("nn_peak_supply", "nn", crossings[0], 2.020)]
    path = tmp_path / "figures.rst"
    path.write_text(peak_supply.render(crossings, faults, "a test"))
    assert peak_supply.read_lowest(path) == (2.010, "the high side at ff and 125 C")
