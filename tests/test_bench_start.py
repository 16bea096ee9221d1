# Driver bench and its decks from the true operating point

import re
from pathlib import Path

import pytest

from pokick import characterise, charge_sharing, driver_sizing
from pokick.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
NODESET = {"low": {"p": 0, "pp": 1, "n": 1, "nn": 1}, "high": {"p": 0, "pp": 0, "n": 1, "nn": 0}}
PORTS = ["A", "Y", "VDD", "VSS"]


# Driver bench

BENCH = ROOT / "benches/drivers.sp"


def bench_nodesets():
    """Each .nodeset line of the driver bench, as instance and its nets' values as written."""
    found = {}
    for line in BENCH.read_text().splitlines():
        if not line.startswith(".nodeset"):
            continue
        for instance, net, value in re.findall(r"v\((x\w+)\.(\w+)\)=(\S+)", line):
            found.setdefault(instance, {})[net] = value
    return found


def test_every_bootstrapped_instance_starts_at_its_precharge_levels():
    _, cells = characterise.read_cells(ROOT / "cells/boot15.toml")
    levels = cells["bsdrv_4"]["nodeset"]
    nodesets = bench_nodesets()
    instances = re.findall(r"^(x\w+) (a|a_high) \S+ \S+ 0 bsdrv_4$", BENCH.read_text(), re.M)
    print(instances)
    assert len(instances) == 2
    for instance, source in instances:
        level = "high" if source == "a_high" else "low"
        expected = {net: "{vdd}" if share == 1 else "0" for net, share in levels[level].items()}
        assert nodesets.get(instance) == expected, instance


def test_second_input_starts_high_and_falls_once():
    line = re.search(r"^va_high a_high 0 pwl\((.*)\)$", BENCH.read_text(), re.M)[1]
    assert line.split() == ["0", "{vdd}", "20n", "{vdd}", "20.1n", "0"]


def pocket_lines(text, label):
    return sorted(line.split(None, 1)[1].replace(f"x{label}.", "xDRIVER.").replace(f"vdd_{label}", "vdd_DRIVER")
                  for line in text.splitlines() if re.match(rf"x[pn]pocket_{label} ", line))


def junction_elements(label):
    return [line for line in BENCH.read_text().splitlines()
            if not line.startswith("*") and re.search(r"\b(isolbox|ddnwpsub|dpwdnw)\b", line)
            and re.search(rf"\bx{label}\.", line)]


# bsdrv_4's netlist carries CJP and CJN, and the schematic drivers carry no junction
@pytest.mark.parametrize("label", ["bsdrv_4", "bsdrv_4_high"])
def test_driver_bench_adds_no_junction_element_to_bsdrv_4(label):
    elements = junction_elements(label)
    print(f"junction elements on x{label}: {elements}")
    assert elements == []


@pytest.mark.parametrize("label", ["bsconv_4", "bsconv_4_high", "bsee_4", "bsee_4_high"])
def test_driver_bench_adds_one_element_for_each_pocket_of_a_schematic_driver(label):
    elements = junction_elements(label)
    print(f"junction elements on x{label}: {elements}")
    assert [line.split()[4 if " isolbox " in line else 3] for line in elements] == ["isolbox", "ddnwpsub"]
    assert "l=14.29u w=6.66u" in elements[0] and "l=15.25u w=3.46u" in elements[1]


def test_sizing_adds_the_same_junctions_to_both_copies_and_keeps_their_nodesets():
    deck = driver_sizing.deck("tt", {"p": 10.0, "n": 9.0})
    for label in ("bsdrv_4", "bsdrv_4_high"):
        assert f"xppocket_{label} x{label}.p vdd_{label} 0 isolbox l=10u w=6.66u" in deck
        assert f"xnpocket_{label} x{label}.n 0 ddnwpsub w=3.46u l=9u" in deck
    assert pocket_lines(deck, "bsdrv_4_high") == pocket_lines(deck, "bsdrv_4")
    assert deck.index("xnpocket_bsdrv_4_high") < deck.index(".control")
    assert ".nodeset v(xbsdrv_4.p)=0 v(xbsdrv_4.pp)={vdd}" in deck
    assert ".nodeset v(xbsdrv_4_high.p)=0 v(xbsdrv_4_high.pp)=0" in deck
    assert ".param vdd=1.5" in deck


def test_sizing_fails_without_the_copy(monkeypatch, tmp_path):
    bench = tmp_path / "drivers.sp"
    bench.write_text("\n".join(line for line in BENCH.read_text().splitlines() if not line.startswith("xbsdrv_4_high ")))
    monkeypatch.setattr(driver_sizing, "BENCH", bench)
    with pytest.raises(driver_sizing.SizingError, match="xbsdrv_4_high"):
        driver_sizing.deck("tt", {"p": 10.0, "n": 9.0})


def test_sizing_refuses_a_bench_with_its_own_junctions(monkeypatch, tmp_path):
    bench = tmp_path / "drivers.sp"
    text = BENCH.read_text().replace(".option", "xppocket xbsdrv_4.p vdd_bsdrv_4 0 isolbox l=9u w=6u\n.option", 1)
    bench.write_text(text)
    monkeypatch.setattr(driver_sizing, "BENCH", bench)
    with pytest.raises(driver_sizing.SizingError, match="counted twice|count twice"):
        driver_sizing.deck("tt", {"p": 10.0, "n": 9.0})


# Second simulation of the charge-sharing check

def test_forced_deck_starts_the_other_side_at_its_precharge_levels():
    phases = [(0.0, -0.5, 1.5, 1.5)]
    for side, held, expected in (("p", "high", ".nodeset v(xbsdrv_4.n)=1.5 v(xbsdrv_4.nn)=0"),
                                 ("n", "low", ".nodeset v(xbsdrv_4.p)=0 v(xbsdrv_4.pp)=1.5")):
        deck = charge_sharing.node_deck([".lib models.lib mos_tt"], "bsdrv_4", PORTS, [], [], "xbsdrv_4", side, 1.5,
                                        phases, NODESET)
        lines = [line for line in deck.splitlines() if line.startswith(".nodeset")]
        print(side, held, lines)
        assert lines == [expected]


def test_precharge_levels_of_bsdrv_4():
    assert charge_sharing.precharge_levels("bsdrv_4") == NODESET


@pytest.mark.parametrize("text, message", [
    ('[grid]\nslews_ns = [0.1]\nsettle_ns = 60\n[cell.bsdrv_4]\nfunction = {Y = "A"}\nloads_pf = [0.01]\n'
     'footprint = "buf"\n', "no nodeset table"),
    ('[grid\n', "cells.toml"),
])
def test_precharge_levels_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        charge_sharing.precharge_levels("bsdrv_4", path)
