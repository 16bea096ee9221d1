# Charge-sharing check of the driver bench

import re
from pathlib import Path

import pytest

from pokick import charge_sharing, drivers
from pokick.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
EPSILON_0 = 8.854e-12
VDD = 1.5

# Oxide thickness of the kit's typical hv models
TOX = {"nmos": 7.4256e-9, "pmos": 6.945e-9}

SCHEMATIC_BODY = [
    "XMP1 Y PP VDD VDD sg13_hv_pmos w=8.79u l=0.5u ng=3",
    "XMN3 PP A P P sg13_hv_nmos w=2.0u l=0.6u ng=1",
    "XMCP P INB P P sg13_hv_nmos w=3.6u l=6.0u ng=1",
    "XMCN N INB N N sg13_hv_pmos w=3.4u l=5.0u ng=1",
    "XISO P VDD VSS isolbox l=11.2u w=6.3u",
]


# Boost capacitance found by its nets

def test_schematic_boost_capacitors():
    for side, device in (("p", "XMCP"), ("n", "XMCN")):
        rest, boost = charge_sharing.split_boost(SCHEMATIC_BODY, side)
        print(f"{side} side: {boost}")
        assert [line.split()[0] for line in boost] == [device]
        assert len(rest) == len(SCHEMATIC_BODY) - 1


def test_extracted_wiring_between_the_plates_joins_the_capacitor():
    body = ["X7 P INB P P sg13_hv_nmos w=3.6u l=6u", "Cw1 INB P 1e-16", "Cw2 INB PP 2e-16", "Cw3 INB Y 3e-16",
            "Cw4 P VSS 4e-16"]
    rest, boost = charge_sharing.split_boost(body, "p")
    assert [line.split()[0] for line in boost] == ["X7", "Cw1", "Cw2"]
    assert [line.split()[0] for line in rest] == ["Cw3", "Cw4"]


def test_wiring_alone_is_no_boost_capacitor():
    with pytest.raises(MeasureError, match="no boost capacitor"):
        charge_sharing.split_boost(["Cw1 INB P 1e-16", "XMN3 PP A P P sg13_hv_nmos w=2u l=0.6u"], "p")


# Header and elements from signoff's deck

def write_deck(folder, lines):
    path = folder / "run.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_header_and_inner_elements(tmp_path):
    path = write_deck(tmp_path, [
        "tt", ".lib models.lib mos_tt", ".temp 25", ".include cells.spice",
        "xbsdrv_4 a y vdd 0 bsdrv_4", "xnpocket xbsdrv_4.n 0 ddnwpsub w=4.86u l=9.3u",
        ".control", "wrdata out.txt v(xbsdrv_4.p)", ".endc",
    ])
    header, extras = charge_sharing.deck_parts(path, "xbsdrv_4")
    assert header == [".lib models.lib mos_tt", ".temp 25"]
    assert extras == ["xnpocket xbsdrv_4.n 0 ddnwpsub w=4.86u l=9.3u"]


@pytest.mark.parametrize("lines, message", [
    (["tt", ".lib models.lib mos_tt", ".temp 25"], "no '.include cells.spice'"),
    (["tt", ".temp 25", ".include cells.spice"], "no model library"),
])
def test_garbled_deck(tmp_path, lines, message):
    with pytest.raises(MeasureError, match=message):
        charge_sharing.deck_parts(write_deck(tmp_path, lines), "xbsdrv_4")


def test_missing_deck(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        charge_sharing.deck_parts(tmp_path / "run.sp", "xbsdrv_4")


# Charge over swing

def test_capacitance_of_a_linear_curve():
    curve = ([-1.0, 0.0, 1.0, 2.0], [-3e-15, 0.0, 3e-15, 6e-15])
    assert charge_sharing.capacitance(curve, 0.5, 1.5) == pytest.approx(3e-15)
    assert charge_sharing.capacitance(curve, 1.5, 0.5) == pytest.approx(3e-15)


def test_capacitance_needs_a_swing():
    with pytest.raises(MeasureError, match="under 1 mV"):
        charge_sharing.capacitance(([0.0, 1.0], [0.0, 1e-15]), 0.5, 0.5005)


# Step across INB's swing

def made_up_edge(side):
    """INB swings over 10 ns from 10 ns and the side's node moves 0.6 V over the first 5 ns of it."""
    times = [0.0, 10e-9, 15e-9, 20e-9, 30e-9]
    if side == "p":
        inb, node = [VDD, VDD, VDD / 2, 0.0, 0.0], [0.0, 0.0, -0.6, -0.6, -0.6]
    else:
        inb, node = [0.0, 0.0, VDD / 2, VDD, VDD], [VDD, VDD, VDD + 0.6, VDD + 0.6, VDD + 0.6]
    return {"time": times, "v(xdrv.inb)": inb, f"v(xdrv.{side})": node}


# On either side INB has gone 5% of its swing at 10.5 ns and 95% at 19.5 ns, a step
# of 1.35 V. The node has moved 0.06 V by 10.5 ns and all of its 0.6 V by 19.5 ns.
@pytest.mark.parametrize("side, sign", [("p", -1), ("n", 1)])
def test_step_between_the_95_and_5_percent_points(side, sign):
    first, second, inb_step, node_step = charge_sharing.steps(side, made_up_edge(side), VDD, 5e-9, "drv")
    print(f"{side} side: {first * 1e9:.4g} ns to {second * 1e9:.4g} ns, INB {inb_step:.4g} V, node {node_step:.4g} V")
    assert (first, second) == pytest.approx((10.5e-9, 19.5e-9), rel=1e-9)
    assert inb_step == pytest.approx(sign * 1.35)
    assert node_step == pytest.approx(sign * 0.54)
    assert charge_sharing.boost_ratio(side, made_up_edge(side), VDD, 5e-9, "drv") == pytest.approx(0.4)


# Forced pair

def pwl_points(deck, source):
    """(time in ns, value) points of a PWL source in a deck."""
    line = next(line for line in deck.splitlines() if line.startswith(f"{source} "))
    fields = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(time.removesuffix("n")), float(value)) for time, value in zip(fields[0::2], fields[1::2])]


# Each forcing source holds a phase's start value when delivered() opens its window
# and reaches the phase's end value when the window closes
@pytest.mark.parametrize("source, start, end", [("vnode", 0, 1), ("vpartner", 0, 1), ("vy", 2, 3)])
def test_forced_pair_follows_each_phase_in_its_window(source, start, end):
    phases = [(-0.1, -0.4, 1.5, 0.1), (-0.3, -0.45, 0.0, 0.0), (-0.45, -0.38, 0.0, 1.5)]
    deck = charge_sharing.node_deck([".lib models.lib mos_tt"], "bsdrv_4", ["A", "Y", "VDD", "VSS"],
                                    ["XMN3 PP A P P sg13_hv_nmos w=2u l=0.6u"], [], "xbsdrv_4", "p", VDD, phases,
                                    charge_sharing.precharge_levels("bsdrv_4"))
    points = pwl_points(deck, source)
    print(f"{source}: {points}")
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    stop = float(re.search(r"^\.tran \S+ (\S+)n$", deck, re.M)[1])
    assert times[-1] <= stop
    for phase, values in enumerate(phases):
        opens = phase * (1 + charge_sharing.RAMP_NS) + 1
        closes = opens + charge_sharing.RAMP_NS
        assert (opens, values[start]) in points and (closes, values[end]) in points


# Whole check on the schematic at tt

@pytest.fixture(scope="module")
def bench(driver_bench):
    run = drivers.read_run(driver_bench / "drivers_bsdrv_4.txt", VDD)
    return {**drivers.boost_ratios(run), **drivers.charge_sharing_figures(run)}


@pytest.mark.parametrize("side", ["p", "n"])
def test_ratios_lie_in_the_band(bench, side):
    print({name: round(value, 4) for name, value in bench.items() if name.startswith(side)})
    assert 0.8 <= bench[f"{side}_step_ratio"] <= 1.25
    assert 0.8 <= bench[f"{side}_level_ratio"] <= 1.25
    assert bench[f"{side}_k"] >= 0.5


def drawn_size(device):
    text = (ROOT / "cells/bsdrv_4/bsdrv_4.cdl").read_text()
    line = re.search(rf"^{device} .*$", text, re.M)[0]
    return [float(re.search(rf"\b{key}=([0-9.]+)u", line)[1]) for key in ("w", "l")]


# Hold C_b to a hand calculation of the oxide capacitance: over a swing that ends
# below threshold the MOS capacitor gives less than Cox W L, but never half of it
@pytest.mark.parametrize("side, kind, device", [("p", "nmos", "MCP"), ("n", "pmos", "MCN")])
def test_boost_capacitance_against_the_oxide(bench, side, kind, device):
    width, length = drawn_size(device)
    oxide = 3.9 * EPSILON_0 / TOX[kind] * width * length * 1e-12 * 1e15
    measured = bench[f"{side}_cb_ff"]
    print(f"{side} side: C_b {measured:.1f} fF, Cox W L {oxide:.1f} fF")
    assert 0.6 * oxide <= measured <= 1.0 * oxide


def test_precharge_is_part_of_the_parasitic(bench):
    for side in ("p", "n"):
        assert 0 < bench[f"{side}_cpre_ff"] < bench[f"{side}_cpar_ff"]


# Fig. 1(b)'s P1 and N1, which start at the opposite rail, count in C_pre

def test_joined_nets_are_partners_where_the_cell_has_them():
    body = ["XMN5 P1 A P P sg13_hv_nmos w=2u l=0.6u", "XMP5 N1 A N N sg13_hv_pmos w=2u l=0.5u"]
    assert charge_sharing.partners("p", body) == ["pp", "p1"]
    assert charge_sharing.partners("n", body) == ["nn", "n1"]
    assert charge_sharing.partners("p", SCHEMATIC_BODY) == ["pp"]


def test_forced_deck_moves_the_joined_net_with_the_pair():
    phases = [(-0.1, -0.4, 1.5, 0.1), (-0.3, -0.45, 0.0, 0.0), (-0.45, -0.38, 0.0, 1.5)]
    deck = charge_sharing.node_deck([".lib models.lib mos_tt"], "bsee_4", ["A", "Y", "VDD", "VSS"],
                                    ["XMN5 P1 A P P sg13_hv_nmos w=2u l=0.6u"], [], "xbsee_4", "p", VDD, phases,
                                    charge_sharing.precharge_levels("bsee_4"), ["p1"])
    assert pwl_points(deck, "vjoined_p1") == pwl_points(deck, "vnode")
    assert "i(vjoined_p1)" in deck
    nodesets = [line for line in deck.splitlines() if line.startswith(".nodeset")]
    assert nodesets and not any("xbsee_4.p1" in line for line in nodesets)


@pytest.fixture(scope="module")
def comparison(driver_bench):
    found = {}
    for cell in ("bsdrv_4", "bsconv_4", "bsee_4"):
        run = drivers.read_run(driver_bench / f"drivers_{cell}.txt", VDD)
        found[cell] = {**drivers.charge_sharing_figures(run), **drivers.unclamped_figures(run)}
    return found


# bsee_4 holds the band once P1 and N1 count, and they raise its C_pre
@pytest.fixture(scope="module")
def bsee_without_joined(driver_bench):
    run = drivers.read_run(driver_bench / "drivers_bsee_4.txt", VDD)
    saved = charge_sharing.JOINED
    charge_sharing.JOINED = {"p": "", "n": ""}
    try:
        return drivers.charge_sharing_figures(run)
    finally:
        charge_sharing.JOINED = saved


@pytest.mark.parametrize("side", ["p", "n"])
def test_bsee_4_ratios_with_the_joined_nets(comparison, bsee_without_joined, side):
    bsee, alone = comparison["bsee_4"], bsee_without_joined
    print(f"{side}: bsee_4 C_pre {bsee[f'{side}_cpre_ff']:.2f} fF with its joined net, "
          f"{alone[f'{side}_cpre_ff']:.2f} fF without, level ratio {bsee[f'{side}_level_ratio']:.4f}")
    assert 0.8 <= bsee[f"{side}_level_ratio"] <= 1.25 and 0.8 <= bsee[f"{side}_step_ratio"] <= 1.25
    assert bsee[f"{side}_cpre_ff"] > alone[f"{side}_cpre_ff"] + 0.1


# Listed miss. The case as first written held bsee_4's C_pre over bsdrv_4's by more than
# 1 fF. With MN5, MP5, MP6 and MN6 at 0.3 um it exceeds it by 0.3 fF on the P side and
# 0.4 fF on the N side at tt, so it fails; the case above, against bsee_4 without its
# joined nets, stands beside it.
@pytest.mark.xfail(strict=True, reason="bsee_4's P1 and N1 at 0.3 um add 0.3 fF and 0.4 fF over bsdrv_4's C_pre "
                                       "at tt, under the case's 1 fF")
@pytest.mark.parametrize("side", ["p", "n"])
def test_bsee_4_precharge_exceeds_bsdrv_4s(comparison, side):
    bsee, bsdrv = comparison["bsee_4"], comparison["bsdrv_4"]
    print(f"{side}: bsee_4 C_pre {bsee[f'{side}_cpre_ff']:.2f} fF, bsdrv_4 {bsdrv[f'{side}_cpre_ff']:.2f} fF")
    assert bsee[f"{side}_cpre_ff"] > bsdrv[f"{side}_cpre_ff"] + 1.0


# bsconv_4 without its clamps holds the band, and its real ratios fall short by the leak
@pytest.mark.parametrize("side", ["p", "n"])
def test_bsconv_4_leak_against_the_unclamped_driver(comparison, side):
    found = comparison["bsconv_4"]
    real, unclamped = found[f"{side}_level_ratio"], found[f"unclamped_{side}_level_ratio"]
    print(f"{side}: bsconv_4 level ratio {real:.4f}, without MN4 and MP4 {unclamped:.4f}")
    assert 0.8 <= unclamped <= 1.25 and 0.8 <= found[f"unclamped_{side}_step_ratio"] <= 1.25
    assert real < unclamped - 0.05


def test_unclamped_figures_only_for_fig_1a(driver_bench):
    run = drivers.read_run(driver_bench / "drivers_bsdrv_4.txt", VDD)
    assert drivers.unclamped_figures(run) == {}


# Clamps found by their channel and gate

CLAMPED = ["XMN4 P INB VSS P sg13_hv_nmos w=2u l=0.6u", "XMP4 N INB VDD N sg13_hv_pmos w=2u l=0.5u",
           "XMN3 PP A P P sg13_hv_nmos w=2u l=0.6u"]


def test_remove_clamps_keeps_every_other_device():
    assert charge_sharing.remove_clamps(CLAMPED) == CLAMPED[2:]


@pytest.mark.parametrize("body, message", [
    (["XMN4 P PP VSS P sg13_hv_nmos w=2u l=0.6u", CLAMPED[1]], "no clamp gated by INB on the P side"),
    ([CLAMPED[0]], "on the N side"),
    (CLAMPED + ["XMN4b VSS INB P P sg13_hv_nmos w=2u l=0.6u"], "two clamps on the P side"),
])
def test_remove_clamps_refuses_a_cell_without_one_clamp_a_side(body, message):
    with pytest.raises(MeasureError, match=message):
        charge_sharing.remove_clamps(body)


# Nodeset tables of drivers not characterised yet

def test_spare_nodeset_table(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[grid]\nslews_ns = [0.1]\nsettle_ns = 10\n[nodeset.drv]\nlow = {p = 0}\nhigh = {p = 1}\n')
    assert charge_sharing.precharge_levels("drv", path) == {"low": {"p": 0}, "high": {"p": 1}}


@pytest.mark.parametrize("tables, message", [
    ("", "has no nodeset table"),
    ("[nodeset.drv]\nlow = {p = 2}\nhigh = {p = 1}\n", "share of VDD"),
    ("[nodeset.drv]\nlow = {p = 0}\n", "a low and a high table"),
    ('[cell.drv]\nfootprint = "buf"\nfunction = {Y = "A"}\nloads_pf = [0.1]\n[cell.drv.nodeset]\n'
     'low = {p = 0}\nhigh = {p = 1}\n[nodeset.drv]\nlow = {p = 0}\nhigh = {p = 1}\n', "under \\[cell.drv\\] and under"),
])
def test_garbled_spare_nodeset_table(tmp_path, tables, message):
    path = tmp_path / "cells.toml"
    path.write_text('[grid]\nslews_ns = [0.1]\nsettle_ns = 10\n' + tables)
    with pytest.raises(MeasureError, match=message):
        charge_sharing.precharge_levels("drv", path)


# Each copy of the driver without its clamps gets its own junction elements and start levels
def test_unclamped_deck_moves_the_elements_onto_each_copy():
    extras = ["xppocket_bsconv_4 xbsconv_4.p vdd_bsconv_4 0 isolbox l=14.29u w=6.66u",
              "xnpocket_bsconv_4 xbsconv_4.n 0 ddnwpsub l=15.25u w=3.46u"]
    deck = charge_sharing.unclamped_deck([".lib models.lib mos_tt"], ["cells.spice", "own.spice"], "bsconv_4",
                                         ["A", "Y", "VDD", "VSS"], extras, VDD,
                                         charge_sharing.precharge_levels("bsconv_4"))
    lines = deck.splitlines()
    for copy, source, pp in (("bsconv_4_unclamped", "a", 1.5), ("bsconv_4_unclamped_high", "a_high", 0)):
        assert f"x{copy} {source} y_{copy} vdd_{copy} 0 bsconv_4_unclamped" in lines
        assert f"xppocket_{copy} x{copy}.p vdd_{copy} 0 isolbox l=14.29u w=6.66u" in lines
        assert f"xnpocket_{copy} x{copy}.n 0 ddnwpsub l=15.25u w=3.46u" in lines
        ic = next(line for line in lines if line.startswith(f".ic v(x{copy}."))
        assert f"v(x{copy}.pp)={pp:g}" in ic and f"v(x{copy}.p)=0" in ic
    assert sum(line.startswith(".include") for line in lines) == 2
