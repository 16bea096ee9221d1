# Driver bench figures against hand values and ngspice's own

import re

import pytest

from pokick import drivers

VDD = 1.5
LOAD_F = 1e-12


def measured(folder, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", (folder / "run.log").read_text(), re.M)
    assert match, f"ngspice printed no {name}"
    return float(match[1])


@pytest.fixture(scope="module")
def figures(driver_bench):
    return {cell: drivers.measure_run(drivers.read_run(driver_bench / f"drivers_{cell}.txt", VDD))
            for cell in ("bsdrv_4", "buf_4")}


# Hold the post script's delays to ngspice's own measure of the same edges
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_against_ngspice(driver_bench, figures, edge):
    ours = figures["bsdrv_4"][f"{edge}_ns"]
    theirs = measured(driver_bench, f"check_{edge}") * 1e9
    print(f"bsdrv_4 {edge}: post script {ours:.4f} ns, ngspice {theirs:.4f} ns")
    assert ours == pytest.approx(theirs, rel=0.01)


# Hold the first edges from the DC state to ngspice's measure of the same edges, and keep
# them apart from the settled ones, so that a swapped edge fails
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_first_edge_against_ngspice(driver_bench, figures, edge):
    ours = figures["bsdrv_4"][f"first_{edge}_ns"]
    theirs = measured(driver_bench, f"check_first_{edge}") * 1e9
    settled = figures["bsdrv_4"][f"{edge}_ns"]
    print(f"bsdrv_4 first {edge}: post script {ours:.4f} ns, ngspice {theirs:.4f} ns, settled {settled:.4f} ns")
    assert ours == pytest.approx(theirs, rel=0.01)
    assert abs(ours - settled) > 0.03 * settled


# Hold the energy per cycle to the load's C V squared: the cells add their own
# charge and crowbar current, but neither comes near the load's share
@pytest.mark.parametrize("cell", ["bsdrv_4", "buf_4"])
def test_energy_against_the_load(figures, cell):
    hand = LOAD_F * VDD ** 2 * 1e12
    energy = figures[cell]["energy_pj"]
    print(f"{cell}: {energy:.3f} pJ per cycle against C V squared of {hand:.3f} pJ")
    assert hand <= energy <= 1.3 * hand
    assert figures[cell]["power_uw"] == pytest.approx(energy * 1e-12 * 10e6 * 1e6, rel=1e-3)


# Hold the delay at the capacitor, from the replica of the load, to ngspice's measure of
# the load's own plate in the bench run, and keep it past Y's by the load's RC
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_capacitor_delay_against_ngspice(driver_bench, figures, edge):
    ours = figures["bsdrv_4"][f"cap_{edge}_ns"]
    theirs = measured(driver_bench, f"check_cap_{edge}") * 1e9
    at_y = figures["bsdrv_4"][f"{edge}_ns"]
    print(f"bsdrv_4 {edge} at the capacitor: replica {ours:.4f} ns, ngspice {theirs:.4f} ns, at Y {at_y:.4f} ns")
    assert ours == pytest.approx(theirs, rel=0.01)
    assert ours - at_y > 0.3


# The run's five drivers all print their delays at the capacitor
@pytest.mark.parametrize("cell", ["bsdrv_4", "bsconv_4", "bsee_4", "buf_4", "buf_16"])
def test_every_driver_has_its_capacitor_delays(driver_bench, cell):
    found = drivers.measure_run(drivers.read_run(driver_bench / f"drivers_{cell}.txt", VDD))
    print(f"{cell}: " + ", ".join(f"{name} {found[name]:.4g}" for name in ("rise_ns", "cap_rise_ns", "fall_ns",
                                                                          "cap_fall_ns")))
    assert found["cap_rise_ns"] > found["rise_ns"] and found["cap_fall_ns"] > found["fall_ns"]
    assert ("held_p_mv" in found) == (cell in drivers.BOOTSTRAPPED)
