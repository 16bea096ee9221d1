# bsdrv_4's fall slew once the rise before it has settled

from pathlib import Path

import pytest

from pokick import compare, liberty, measure
from pokick.driver_table import library_cell, output_pin
from pokick.spice import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/extracted/bsdrv_4.spice"

# Corners and table points of signoff's failed slew items, with the time from the rise to the
# fall in signoff's deck for each
POINTS = {
    "ff": {"process": "ff", "supply": 1.65, "temp": -40, "slew_ns": 0.12, "load_pf": 0.005, "early_ns": 2.36},
    "ss": {"process": "ss", "supply": 1.35, "temp": 125, "slew_ns": 0.02, "load_pf": 0.02, "early_ns": 6.08},
}

# signoff's arcs item allows 5% or 2 ps
AGREEMENT = 0.05


def fall_slew(folder, corner, gap_ns):
    """20% to 80% fall time of Y, gap_ns after a rise of A, at one corner's table point."""
    point = POINTS[corner]
    supply = point["supply"]
    ramp = point["slew_ns"] / 0.6
    rise_end = 0.2 + ramp
    fall_start = rise_end + gap_ns
    deck = "\n".join([
        f"* bsdrv_4 fall {gap_ns} ns after a rise at {corner}",
        f".lib cornerMOShv.lib mos_{point['process']}",
        f".temp {point['temp']}",
        f".include {NETLIST}",
        f"vin a 0 pwl(0 0 0.2n 0 {rise_end:.6g}n {supply} {fall_start:.6g}n {supply} {fall_start + ramp:.6g}n 0)",
        f"vdd vdd 0 {supply}",
        "x0 a y vdd 0 bsdrv_4",
        f"cload y 0 {point['load_pf']}p",
        f".nodeset v(x0.n)={supply} v(x0.nn)={supply} v(x0.p)=0 v(x0.pp)={supply}",
        f".tran 1p {fall_start + 4:.6g}n",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
        "wrdata waves.txt v(a) v(y)", ".endc", ".end",
    ]) + "\n"
    waves = run_ngspice(folder, deck)
    start = (fall_start - 0.1) * 1e-9
    upper = measure.crossing(waves["time"], waves["v(y)"], 0.8 * supply, "fall", start)
    lower = measure.crossing(waves["time"], waves["v(y)"], 0.2 * supply, "fall", start)
    return (lower - upper) * 1e12


def table_ps(corner):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is not built: run make build/extracted/stamp")
    library = ROOT / f"lib/boot15_{corner}.lib"
    point = POINTS[corner]
    arc = output_pin(library_cell(library, "bsdrv_4"), library).one("timing")
    value = compare.interpolate(liberty.read_table(arc.one("fall_transition")), point["slew_ns"],
                                point["load_pf"]) * 1e3
    print(f"Liberty fall_transition at {corner}, {point['slew_ns']} ns and {point['load_pf']} pF: {value:.1f} ps")
    return value


# Stand in for signoff's fall slew items, whose deck falls a few nanoseconds after the rise
@pytest.mark.parametrize("corner", ["ff", "ss"])
@pytest.mark.parametrize("gap_ns", [10, 60])
def test_settled_fall_slew_matches_liberty(tmp_path, corner, gap_ns):
    expected = table_ps(corner)
    found = fall_slew(tmp_path, corner, gap_ns)
    print(f"fall {gap_ns} ns after a rise: {found:.1f} ps against Liberty's {expected:.1f} ps")
    assert abs(expected - found) <= max(AGREEMENT * found, 2.0)


@pytest.mark.parametrize("corner", ["ff", "ss"])
def test_early_fall_is_faster_than_the_settled_one(tmp_path, corner):
    early_ns = POINTS[corner]["early_ns"]
    early = fall_slew(tmp_path / "early", corner, early_ns)
    settled = fall_slew(tmp_path / "settled", corner, 60)
    print(f"fall {early_ns} ns after a rise {early:.1f} ps, 60 ns after {settled:.1f} ps")
    assert early < settled
