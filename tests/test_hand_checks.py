# inv_1 against hand calculations

import math
from pathlib import Path

import pytest

from pokick import liberty, spice

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib/hv33_tt.lib"
EPSILON_0 = 8.854e-12
VDD = 3.3

# Oxide thickness and overlap length of the kit's typical hv models; LOV is the
# extracted value, with pre_layout = 0, because Liberty comes from extraction
NMOS = {"w": 1.0e-6, "l": 0.6e-6, "tox": 7.4256e-9, "lov": 6.3866e-8 - 1e-8}
PMOS = {"w": 2.2e-6, "l": 0.5e-6, "tox": 6.945e-9, "lov": 3.471e-8 - 2.4e-8}


def inverter():
    cell = liberty.read(LIBRARY).one("cell", "inv_1")
    return cell.one("pin", "A"), cell.one("pin", "Y").one("timing")


def oxide_capacitance(device):
    return 3.9 * EPSILON_0 / device["tox"]


def on_currents(tmp_path):
    deck = "\n".join([
        "* on currents",
        ".lib cornerMOShv.lib mos_tt",
        ".temp 25",
        f"vdn dn 0 {VDD}",
        f"vgn gn 0 {VDD}",
        f"xn dn gn 0 0 sg13_hv_nmos w={NMOS['w']} l={NMOS['l']} ng=1",
        "vdp dp 0 0",
        "vgp gp 0 0",
        f"vsp sp 0 {VDD}",
        f"xp dp gp sp sp sg13_hv_pmos w={PMOS['w']} l={PMOS['l']} ng=1",
        ".tran 1p 10p",
        *spice.control_lines(["i(vdn)", "i(vsp)"]),
    ]) + "\n"
    waves = spice.run_ngspice(tmp_path, deck)
    return -waves["i(vdn)"][0], -waves["i(vsp)"][0]


def test_pin_capacitance():
    pin, _ = inverter()

    # Add the gate over the channel and the overlaps, the drain side twice for the opposite output swing
    gate = sum(oxide_capacitance(device) * device["w"] * device["l"] for device in (NMOS, PMOS))
    overlap = sum(3 * oxide_capacitance(device) * device["w"] * device["lov"] for device in (NMOS, PMOS))
    hand = (gate + overlap) * 1e12
    table = float(pin.attribute("capacitance"))
    print(f"inv_1 A: hand {hand * 1e3:.2f} fF, Liberty {table * 1e3:.2f} fF, ratio {table / hand:.3f}")

    # The channel forms only above threshold, so the charge over a swing stays under Cox W L V
    assert 0.7 < table / hand < 1.0


def test_delay_at_the_largest_load(tmp_path):
    _, timing = inverter()
    n_current, p_current = on_currents(tmp_path)
    print(f"on currents: NMOS {n_current * 1e6:.0f} uA, PMOS {p_current * 1e6:.0f} uA")

    # Use the step-input RC estimate, R = 3/4 VDD / Ion and t = ln 2 R C
    slews, loads, fall = liberty.read_table(timing.one("cell_fall"))
    _, _, rise = liberty.read_table(timing.one("cell_rise"))
    load = loads[-1] * 1e-12
    hand_fall = math.log(2) * 0.75 * VDD / n_current * load * 1e9
    hand_rise = math.log(2) * 0.75 * VDD / p_current * load * 1e9
    table_fall, table_rise = fall[0][-1], rise[0][-1]
    print(f"at {slews[0]} ns and {loads[-1]} pF: fall hand {hand_fall:.3f} ns, Liberty {table_fall:.3f} ns")
    print(f"at {slews[0]} ns and {loads[-1]} pF: rise hand {hand_rise:.3f} ns, Liberty {table_rise:.3f} ns")
    assert 0.8 < table_fall / hand_fall < 1.25
    assert 0.8 < table_rise / hand_rise < 1.25

    # Hold the rise to fall ratio to the PMOS to NMOS resistance ratio, which a swapped edge breaks
    assert (table_rise / table_fall) / (n_current / p_current) == pytest.approx(1.0, abs=0.05)
