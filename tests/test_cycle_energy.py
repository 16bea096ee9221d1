# Cycle energy check tests

import pytest

from pokick import cycle_energy, liberty
from pokick.driver_table import TableError

CORNER = {"name": "tt", "process": "tt", "vdd": 1.5, "temp": 25}
SLEWS = [0.02, 0.1]
LOADS = [0.5, 1.2]


def driver(name, energy_pj):
    """A buffer whose rise and fall energies add up to energy_pj everywhere."""
    half = [[energy_pj / 2] * len(LOADS) for _ in SLEWS]
    flat = [[1.0] * len(LOADS) for _ in SLEWS]
    return {
        "name": name, "area": 36.3, "footprint": "buf",
        "input": {"name": "A", "rise_pf": 0.01, "fall_pf": 0.01, "rise_range": (0.01, 0.01),
                  "fall_range": (0.01, 0.01)},
        "output": {"name": "Y", "function": "A", "sense": "positive_unate"},
        "slews": SLEWS, "loads": LOADS,
        "tables": {"cell_rise": flat, "cell_fall": flat, "rise_transition": flat, "fall_transition": flat,
                   "rise_power": half, "fall_power": half},
        "leakage": [("!A", 1.0), ("A", 1.0)],
    }


def write_run(folder, corner, driver_pj, buffer_pj, extra=""):
    log = folder / corner / "post.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"drivers: bsdrv_4 at 1.5 V\nbsdrv_4_energy_pj = {driver_pj}\n"
                   f"buf_4_energy_pj = {buffer_pj}\n{extra}")
    return log


def write_library(folder, corner, driver_pj=0.5, buffer_pj=0.1, cells=None):
    folder.mkdir(parents=True, exist_ok=True)
    cells = cells or [driver("bsdrv_4", driver_pj), driver("buf_4", buffer_pj)]
    path = folder / f"boot15_{corner}.lib"
    path.write_text(liberty.write(f"boot15_{corner}", dict(CORNER, name=corner), cells, "test"))
    return path


def run(tmp_path, ratios):
    """Write a run whose bench difference is each corner's ratio times Liberty's 0.4 pJ."""
    for corner, ratio in ratios.items():
        write_library(tmp_path / "lib", corner)
        write_run(tmp_path / "runs", corner, 2.0 + 0.4 * ratio, 2.0)
    return cycle_energy.main([str(tmp_path / "runs"), "--libraries", str(tmp_path / "lib"),
                              "--corners", *ratios])


# Energy from Liberty

def test_liberty_energy_adds_rise_and_fall(tmp_path):
    path = write_library(tmp_path, "tt", driver_pj=0.42)
    assert cycle_energy.liberty_energy(path, "bsdrv_4") == pytest.approx(0.42)


def test_liberty_energy_of_a_missing_cell(tmp_path):
    path = write_library(tmp_path, "tt", cells=[driver("buf_4", 0.1)])
    with pytest.raises(TableError, match="0 cells named bsdrv_4"):
        cycle_energy.liberty_energy(path, "bsdrv_4")


def test_load_outside_the_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cycle_energy, "LOAD_PF", 1.3)
    path = write_library(tmp_path, "tt", driver_pj=0.42)
    with pytest.raises(liberty.LibertyError, match="outside the table"):
        cycle_energy.liberty_energy(path, "bsdrv_4")


# Bounds

@pytest.mark.parametrize("ratio, status", [(1.0, 0), (1.34, 0), (1.36, 1), (1 / 1.34, 0), (1 / 1.36, 1)])
def test_ratio_bounds(tmp_path, ratio, status):
    assert run(tmp_path, {"tt": ratio}) == status


def test_driver_below_the_baseline_fails(tmp_path, capsys):
    write_library(tmp_path / "lib", "tt")
    write_run(tmp_path / "runs", "tt", 1.9, 2.0)
    assert cycle_energy.main([str(tmp_path / "runs"), "--libraries", str(tmp_path / "lib"), "--corners", "tt"]) == 1
    assert "no more energy" in capsys.readouterr().out


@pytest.mark.parametrize("bench_pj, library_pj", [(2.0, 0.5), (2.4, 0.1)])
def test_energy_equal_to_the_baseline_fails(tmp_path, bench_pj, library_pj):
    log = write_run(tmp_path / "runs", "tt", bench_pj, 2.0)
    path = write_library(tmp_path / "lib", "tt", driver_pj=library_pj, buffer_pj=0.1)
    with pytest.raises(cycle_energy.EnergyError, match="no more energy"):
        cycle_energy.compare_corner(log, path)


# Worst corner

@pytest.mark.parametrize("ratios", [{"tt": 1.2, "ss": 0.7}, {"ss": 0.7, "tt": 1.2}])
def test_worst_is_farthest_from_one(ratios):
    assert cycle_energy.worst(ratios) == "ss"


@pytest.mark.parametrize("ratios", [{"tt": 1.3, "ss": 1.36}, {"ss": 1.36, "tt": 1.3}])
def test_one_corner_out_of_bounds_fails(tmp_path, ratios):
    assert run(tmp_path, ratios) == 1


# Missing and garbled inputs

def test_missing_run(tmp_path, capsys):
    write_library(tmp_path / "lib", "tt")
    assert cycle_energy.main([str(tmp_path / "runs"), "--libraries", str(tmp_path / "lib"), "--corners", "tt"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_missing_library(tmp_path, capsys):
    write_run(tmp_path / "runs", "tt", 2.4, 2.0)
    assert cycle_energy.main([str(tmp_path / "runs"), "--libraries", str(tmp_path / "lib"), "--corners", "tt"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_missing_figure(tmp_path, capsys):
    write_library(tmp_path / "lib", "tt")
    log = tmp_path / "runs/tt/post.log"
    log.parent.mkdir(parents=True)
    log.write_text("buf_4_energy_pj = 2.0\n")
    assert cycle_energy.main([str(tmp_path / "runs"), "--libraries", str(tmp_path / "lib"), "--corners", "tt"]) == 1
    assert "no figure bsdrv_4_energy_pj" in capsys.readouterr().out


def test_garbled_figure(tmp_path, capsys):
    write_library(tmp_path / "lib", "tt")
    write_run(tmp_path / "runs", "tt", 2.4, 2.0, extra="bsdrv_4_rise_ns = 1.2.3\n")
    assert cycle_energy.main([str(tmp_path / "runs"), "--libraries", str(tmp_path / "lib"), "--corners", "tt"]) == 1
    assert "not a number" in capsys.readouterr().out
