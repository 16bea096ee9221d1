# Sizing sweep of the bootstrapped drivers

import re
from pathlib import Path

import pytest

from pokick import charge_sharing, drivers, driver_sizing
from pokick.driver_sizing import SizingError
from pokick.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/drivers.sp"
NS = 1e-9


def committed(cell):
    return (ROOT / f"cells/{cell}/{cell}.cdl").read_text()


def junction_lines(deck, label):
    return [line for line in deck.splitlines() if re.match(rf"x[pn]pocket_{label} ", line)]


def elements(deck):
    return [line for line in deck.splitlines() if not line.startswith("*") and re.search(r"\b(isolbox|ddnwpsub)\b", line)]


def patched_bench(monkeypatch, tmp_path, text):
    bench = tmp_path / "drivers.sp"
    bench.write_text(text)
    monkeypatch.setattr(driver_sizing, "BENCH", bench)


# Variants

def test_variant_naming_a_device_the_cell_lacks(monkeypatch):
    print("bsdrv_4 has no MN5")
    with pytest.raises(SizingError, match="MN5.w: 0 devices match"):
        driver_sizing.sized(committed("bsdrv_4"), {"MN5.w": 1.0})
    monkeypatch.setitem(driver_sizing.VARIANTS, "bsdrv_4", {"MN5 at 1 um": {"MN5.w": 1.0}})
    with pytest.raises(SizingError, match="MN5"):
        driver_sizing.plan(["bsdrv_4"], [], "unused")


def test_variant_of_an_unknown_size():
    with pytest.raises(SizingError, match="w, l or ng"):
        driver_sizing.sized(committed("bsee_4"), {"MN5.m": 2})


def test_variant_changes_one_device_only():
    text, _ = driver_sizing.sized(committed("bsee_4"), {"MN5.w": 0.6, "MP5.ng": 1})
    devices = driver_sizing.transistors(text)
    print({name: device["w"] for name, device in devices.items()})
    assert devices["MN5"]["w"] == 0.6
    assert devices["MN4"]["w"] == 2.0
    assert driver_sizing.transistors(committed("bsee_4"))["MN5"]["w"] == 0.3


def test_finger_column_is_the_baselines_rule():
    assert driver_sizing.FINGER_SPACE == pytest.approx(0.38)


# Pocket sizes that follow from a change

REFERENCE = {"p": 14.29, "n": 15.25}


@pytest.mark.parametrize("changes, p_pocket, n_pocket", [
    ({}, 14.29, 15.25),
    ({"MCP.l": 8.8}, 15.29, 15.25),
    ({"MCN.l": 9.4}, 14.29, 14.25),
    ({"MN5.w": 4.0, "MN5.ng": 2}, 14.29 + 0.98, 15.25),
    ({"MP5.w": 6.0, "MP5.ng": 3}, 14.29, 15.25 + 2 * 0.88),
    ({"MN4.l": 0.8}, 14.49, 15.25),
    ({"MN5.w": 1.5}, 14.29, 15.25),
    ({"MP6.w": 4.0, "MP6.ng": 2, "MN6.w": 2.0}, 14.29, 15.25),
])
def test_pockets_follow_the_change(changes, p_pocket, n_pocket):
    _, pockets = driver_sizing.sized(committed("bsee_4"), changes, REFERENCE)
    print(changes, pockets)
    assert pockets["p"] == pytest.approx(p_pocket, abs=1e-6)
    assert pockets["n"] == pytest.approx(n_pocket, abs=1e-6)


def test_bsdrv_4_pockets_follow_its_capacitors():
    _, pockets = driver_sizing.sized(committed("bsdrv_4"), {"MCP.l": 4.0, "MN4.w": 1.0})
    print(pockets)
    assert pockets == {"p": pytest.approx(4.0 + driver_sizing.P_POCKET_BESIDE),
                       "n": pytest.approx(10.4 + driver_sizing.N_POCKET_BESIDE)}


@pytest.mark.parametrize("width, fits", [(2.0, True), (2.01, False)])
def test_pocket_finger_just_past_the_pocket(width, fits):
    changes = {"MN5.w": width}
    if fits:
        driver_sizing.sized(committed("bsee_4"), changes, REFERENCE)
    else:
        with pytest.raises(SizingError, match="fingers of 2.01 um"):
            driver_sizing.sized(committed("bsee_4"), changes, REFERENCE)


def test_band_device_may_be_wider_than_a_pocket_finger():
    driver_sizing.sized(committed("bsee_4"), {"MP6.w": 3.0}, REFERENCE)


def test_capacitor_keeps_its_pocket_width():
    with pytest.raises(SizingError, match="boost capacitor"):
        driver_sizing.sized(committed("bsee_4"), {"MCP.w": 3.0}, REFERENCE)


@pytest.mark.parametrize("line, message", [
    ("MN0 INB A VSS VSS sg13_hv_nmos w=1.0u ng=1", "no w or l"),
    ("MN0 INB A VSS VSS sg13_hv_nmos w=1.0x l=0.6u", "w=1.0x is not a size"),
    ("MN0 INB A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=two", "ng=two is not a size"),
    ("MN0 INB A VSS", "without four nets"),
])
def test_garbled_device_line(line, message):
    with pytest.raises(SizingError, match=message):
        driver_sizing.transistors(line + "\n")


# Junctions in the deck

def test_schematic_driver_keeps_its_own_lines_and_buf_4s():
    deck = driver_sizing.deck("tt", REFERENCE, "bsee_4")
    assert "xbsee_4 a y_bsee_4" in deck and "xbuf_4 a y_buf_4" in deck
    for other in ("bsdrv_4", "bsconv_4", "buf_16"):
        assert f"x{other} " not in deck, other


def test_schematic_driver_uses_the_bench_junctions_at_the_drawn_sizes():
    deck = driver_sizing.deck("tt", REFERENCE, "bsee_4")
    for label in ("bsee_4", "bsee_4_high"):
        lines = junction_lines(deck, label)
        print(lines)
        assert lines == [f"xppocket_{label} x{label}.p vdd_{label} 0 isolbox l=14.29u w=6.66u",
                         f"xnpocket_{label} x{label}.n 0 ddnwpsub l=15.25u w=3.46u"]
    assert len(elements(deck)) == 4


def test_schematic_driver_junctions_resized_in_both_copies():
    deck = driver_sizing.deck("ss", {"p": 15.27, "n": 16.13}, "bsconv_4")
    for label in ("bsconv_4", "bsconv_4_high"):
        lines = junction_lines(deck, label)
        print(lines)
        assert "isolbox l=15.27u w=6.66u" in lines[0]
        assert "ddnwpsub l=16.13u w=3.46u" in lines[1]
    assert len(elements(deck)) == 4


def test_reference_pockets_of_each_driver():
    for cell in driver_sizing.CELLS:
        found = driver_sizing.reference_pockets(cell, committed(cell))
        print(cell, found)
        assert found == pytest.approx(REFERENCE)


def test_junction_on_bsdrv_4s_copy_where_the_sweep_adds_one(monkeypatch, tmp_path):
    text = BENCH.read_text().replace(
        ".option", "xnpocket_extra xbsdrv_4_high.n 0 ddnwpsub l=9u w=3u\n.option", 1)
    patched_bench(monkeypatch, tmp_path, text)
    with pytest.raises(SizingError, match="count twice"):
        driver_sizing.deck("tt", REFERENCE, "bsdrv_4")


def test_second_junction_on_a_schematic_driver(monkeypatch, tmp_path):
    text = BENCH.read_text().replace(
        ".option", "xppocket_extra xbsee_4.p vdd_bsee_4 0 isolbox l=9u w=6u\n.option", 1)
    patched_bench(monkeypatch, tmp_path, text)
    with pytest.raises(SizingError, match="count one twice"):
        driver_sizing.deck("tt", REFERENCE, "bsee_4")


def test_missing_junction_on_a_schematic_driver(monkeypatch, tmp_path):
    text = "\n".join(line for line in BENCH.read_text().splitlines() if not line.startswith("xnpocket_bsee_4_high "))
    patched_bench(monkeypatch, tmp_path, text + "\n")
    with pytest.raises(SizingError, match="miss a junction"):
        driver_sizing.deck("tt", REFERENCE, "bsee_4")


def test_wrong_element_on_a_pocket(monkeypatch, tmp_path):
    text = BENCH.read_text().replace("xbsee_4.n 0 ddnwpsub", "xbsee_4.n 0 isolbox", 1)
    patched_bench(monkeypatch, tmp_path, text)
    with pytest.raises(SizingError, match="no ddnwpsub"):
        driver_sizing.deck("tt", REFERENCE, "bsee_4")


def test_copies_with_different_pockets(monkeypatch, tmp_path):
    text = BENCH.read_text().replace(
        "xbsconv_4_high.p vdd_bsconv_4_high 0 isolbox l=14.29u", "xbsconv_4_high.p vdd_bsconv_4_high 0 isolbox l=15u")
    patched_bench(monkeypatch, tmp_path, text)
    with pytest.raises(SizingError, match="not one"):
        driver_sizing.reference_pockets("bsconv_4", committed("bsconv_4"))


def test_deck_at_an_added_temperature():
    deck = driver_sizing.deck("ss", REFERENCE, "bsconv_4", -40)
    assert ".temp -40" in deck and ".param vdd=1.35" in deck and "mos_ss" in deck


def test_plan_adds_each_cells_temperatures():
    jobs = driver_sizing.plan(["bsconv_4"], [], "out")
    points = {(corner, temperature) for cell, name, corner, temperature, _ in jobs if name.startswith("A:")}
    print(sorted(points, key=str))
    assert points == {("tt", None), ("tt", -40), ("tt", 125), ("ss", None), ("ss", -40), ("ff", None),
                      ("ff", 125)}
    assert len(driver_sizing.plan(["bsdrv_4"], [], "out")) == 3 * len(driver_sizing.VARIANTS["bsdrv_4"])


# Forward bias by phase

SUPPLY = 1.5
TIMES = [0.0, 10 * NS, 60 * NS, 150 * NS, 300 * NS]


def phase_run(p, n, p_high, n_high):
    """A run whose P and N follow the given values at TIMES, PP and NN on their precharged rails."""
    signals = {"p": p, "pp": [SUPPLY] * len(TIMES), "n": n, "nn": [0.0] * len(TIMES),
               "p_high": p_high, "pp_high": [SUPPLY] * len(TIMES), "n_high": n_high, "nn_high": [0.0] * len(TIMES)}
    edges = drivers.Edges([20 * NS, 120 * NS, 220 * NS], [70 * NS, 170 * NS, 270 * NS], 100 * NS, 250 * NS, 300 * NS)
    return drivers.Run("bsconv_4", Path("."), SUPPLY, TIMES, signals, edges, {}, True)


@pytest.mark.parametrize("p_main, p_high, dc_p", [(0.30, 0.20, 0.30), (0.20, 0.30, 0.30)])
def test_dc_state_takes_the_worse_copy(p_main, p_high, dc_p):
    run = phase_run([p_main, 0, 0, 0, 0], [SUPPLY] * 5, [p_high, 0, 0, 0, 0], [SUPPLY] * 5)
    figures = drivers.forward_phases(run)
    print(figures)
    assert figures["forward_dc_p_v"] == pytest.approx(dc_p)
    assert figures["forward_settled_p_v"] == pytest.approx(0.0)


@pytest.mark.parametrize("n_main, n_high, first_n", [(0.55, 0.45, 0.55), (0.45, 0.55, 0.55)])
def test_first_edges_take_the_worse_copy(n_main, n_high, first_n):
    run = phase_run([0] * 5, [SUPPLY, SUPPLY - n_main, SUPPLY, SUPPLY, SUPPLY],
                    [0] * 5, [SUPPLY, SUPPLY, SUPPLY - n_high, SUPPLY, SUPPLY])
    figures = drivers.forward_phases(run)
    print(figures)
    assert figures["forward_first_n_v"] == pytest.approx(first_n)
    assert figures["forward_dc_n_v"] == pytest.approx(0.0)
    assert figures["forward_settled_n_v"] == pytest.approx(0.0)


def test_settled_edges_only_on_the_copy_on_a():
    run = phase_run([0, 0, 0, 0.12, 0], [SUPPLY] * 5, [0, 0, 0, 0.33, 0], [SUPPLY] * 5)
    figures = drivers.forward_phases(run)
    print(figures)
    assert figures["forward_settled_p_v"] == pytest.approx(0.12)
    assert figures["forward_first_p_v"] == pytest.approx(0.33)


def test_phase_without_time_points():
    run = phase_run([0] * 5, [SUPPLY] * 5, [0] * 5, [SUPPLY] * 5)
    with pytest.raises(MeasureError, match="no time point"):
        drivers.junctions(run, "", 400 * NS, 500 * NS)


# Precharge levels and joined nets of the second simulation

def test_levels_of_the_schematic_drivers():
    for cell in ("bsconv_4", "bsee_4"):
        levels = charge_sharing.precharge_levels(cell)
        print(cell, levels)
        assert levels["low"]["pp"] == 1 and levels["high"]["pp"] == 0
    assert charge_sharing.precharge_levels("bsee_4")["low"]["p1"] == 1
    assert charge_sharing.JOINED == {"p": "p1", "n": "n1"}


def test_joined_net_follows_the_partner():
    phases = [(0.0, -0.5, 1.5, 1.5)]
    levels = {"low": {"p": 0, "pp": 1, "p1": 1, "n": 1, "nn": 1, "n1": 1},
              "high": {"p": 0, "pp": 0, "p1": 0, "n": 1, "nn": 0, "n1": 0}}
    deck = charge_sharing.node_deck([".lib models.lib mos_tt"], "bsee_4", ["A", "Y", "VDD", "VSS"], [], [],
                                    "xbsee_4", "p", 1.5, phases, levels, ("p1",))
    lines = deck.splitlines()
    partner = next(line for line in lines if line.startswith("vpartner "))
    joined = next(line for line in lines if line.startswith("vjoined_p1 "))
    print(partner, joined, sep="\n")
    assert joined.split(None, 3)[1:] == ["xbsee_4.p1", "0", partner.split(None, 3)[3]]
    assert ".nodeset v(xbsee_4.n)=1.5 v(xbsee_4.n1)=0 v(xbsee_4.nn)=0" in lines
    assert "i(vjoined_p1)" in deck


# One run of the sweep

def test_bsee_4_run_counts_p1_and_n1_in_the_precharge(tmp_path, monkeypatch):
    chosen = next(iter(driver_sizing.VARIANTS["bsee_4"]))
    print(f"running bsee_4 {chosen!r} at tt in {tmp_path}")
    *_, figures, error = driver_sizing.job(("bsee_4", chosen, "tt", None, str(tmp_path / "joined")))
    assert error is None, error
    monkeypatch.setattr(charge_sharing, "JOINED", {"p": "", "n": ""})
    *_, alone, error = driver_sizing.job(("bsee_4", chosen, "tt", None, str(tmp_path / "alone")))
    assert error is None, error
    for side in ("p", "n"):
        print(f"{side}: C_pre {figures[f'{side}_cpre_ff']:.3g} fF with its joined net, "
              f"{alone[f'{side}_cpre_ff']:.3g} fF without; level ratio {figures[f'{side}_level_ratio']:.3g}")
        assert figures[f"{side}_cpre_ff"] > alone[f"{side}_cpre_ff"]
        for ratio in ("step_ratio", "level_ratio"):
            assert 0.8 <= figures[f"{side}_{ratio}"] <= 1.25
    assert figures["droop_mv_per_us"] <= 5 and figures["forward_bias_v"] <= 0.4
    assert min(figures["p_k"], figures["n_k"]) >= 0.5
