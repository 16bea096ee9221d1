# bsdrv_4's fall slew at ff once the rise before it has settled

from pathlib import Path

import pytest

from pokick import compare, liberty, measure
from pokick.characterise import run_ngspice
from pokick.driver_table import library_cell, output_pin

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib/boot15_ff.lib"
NETLIST = ROOT / "build/extracted/bsdrv_4.spice"
SUPPLY = 1.65
SLEW_NS = 0.12
LOAD_PF = 0.005

# signoff's arcs item allows 5% or 2 ps
AGREEMENT = 0.05


def fall_slew(folder, gap_ns):
    """20% to 80% fall time of Y, gap_ns after a rise of A, at ff into the load."""
    ramp = SLEW_NS / 0.6
    rise_end = 0.2 + ramp
    fall_start = rise_end + gap_ns
    deck = "\n".join([
        f"* bsdrv_4 fall {gap_ns} ns after a rise",
        ".lib cornerMOShv.lib mos_ff",
        ".temp -40",
        f".include {NETLIST}",
        f"vin a 0 pwl(0 0 0.2n 0 {rise_end:.6g}n {SUPPLY} {fall_start:.6g}n {SUPPLY} {fall_start + ramp:.6g}n 0)",
        f"vdd vdd 0 {SUPPLY}",
        "x0 a y vdd 0 bsdrv_4",
        f"cload y 0 {LOAD_PF}p",
        f".nodeset v(x0.n)={SUPPLY} v(x0.nn)={SUPPLY} v(x0.p)=0 v(x0.pp)={SUPPLY}",
        f".tran 1p {fall_start + 3:.6g}n",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
        "wrdata waves.txt v(a) v(y)", ".endc", ".end",
    ]) + "\n"
    waves = run_ngspice(folder, deck)
    start = (fall_start - 0.1) * 1e-9
    upper = measure.crossing(waves["time"], waves["v(y)"], 0.8 * SUPPLY, "fall", start)
    lower = measure.crossing(waves["time"], waves["v(y)"], 0.2 * SUPPLY, "fall", start)
    return (lower - upper) * 1e12


@pytest.fixture(scope="module")
def table_ps():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is not built: run make build/extracted/stamp")
    arc = output_pin(library_cell(LIBRARY, "bsdrv_4"), LIBRARY).one("timing")
    value = compare.interpolate(liberty.read_table(arc.one("fall_transition")), SLEW_NS, LOAD_PF) * 1e3
    print(f"Liberty fall_transition at {SLEW_NS} ns and {LOAD_PF} pF: {value:.1f} ps")
    return value


# Stand in for signoff's item bsdrv_4/ff/slew/A-Y/fall, whose deck falls 2.4 ns after the rise
@pytest.mark.parametrize("gap_ns", [10, 60])
def test_settled_fall_slew_matches_liberty(tmp_path, table_ps, gap_ns):
    found = fall_slew(tmp_path, gap_ns)
    print(f"fall {gap_ns} ns after a rise: {found:.1f} ps against Liberty's {table_ps:.1f} ps")
    assert abs(table_ps - found) <= max(AGREEMENT * found, 2.0)


def test_early_fall_is_faster_than_the_settled_one(tmp_path, table_ps):
    early = fall_slew(tmp_path / "early", 2.4)
    settled = fall_slew(tmp_path / "settled", 10)
    print(f"fall 2.4 ns after a rise {early:.1f} ps, 10 ns after {settled:.1f} ps")
    assert early < settled
