# Fanout-of-4 bench tests

from pathlib import Path

import pytest

from pokick import fanout, measure
from pokick.characterise import CharacteriseError
from pokick.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 25}
CDL = """* inv_1 schematic

.SUBCKT inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1 m=1
.ENDS
"""


def test_schematic_devices_become_subcircuits(tmp_path):
    source = tmp_path / "inv_1.cdl"
    source.write_text(CDL)
    text = fanout.schematic_netlist(source, tmp_path / "inv_1.spice").read_text()
    print(text)
    assert "PININFO" not in text
    assert "XN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1 m=1\n" in text
    assert "XP0 Y A VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1 m=1\n" in text


def test_bare_schematic_sets_pre_layout(tmp_path):
    source = tmp_path / "inv_1.cdl"
    source.write_text(CDL)
    text = fanout.schematic_netlist(source, tmp_path / "bare.spice", pre_layout=0).read_text()
    assert text.count("pre_layout=0") == 2


def test_missing_schematic(tmp_path):
    with pytest.raises(CharacteriseError):
        fanout.schematic_netlist(tmp_path / "absent.cdl", tmp_path / "out.spice")


def test_deck_carries_models_and_netlist(tmp_path):
    text = fanout.deck(TYPICAL, tmp_path / "inv_1.spice")
    assert ".param vdd=3.3" in text
    assert ".lib cornerMOShv.lib mos_tt" in text
    assert f".include {(tmp_path / 'inv_1.spice').resolve()}" in text
    assert text.count(".end\n") == 1 and text.endswith(".end\n")


def test_bench_without_end_fails(tmp_path, monkeypatch):
    bench = tmp_path / "fanout4.sp"
    bench.write_text("* cut short\nvin in 0 1\n")
    monkeypatch.setattr(fanout, "BENCH", bench)
    with pytest.raises(CharacteriseError, match="does not end"):
        fanout.deck(TYPICAL, tmp_path / "inv_1.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="ngspice failed"):
        fanout.fanout4(TYPICAL, tmp_path / "absent.spice", tmp_path / "run")


def square_waves(edges_ns, delay_ns, stop_ns):
    """An input switching at the given times and an inverted output a fixed delay later, 10 ps edges."""
    time, source, target = [0.0], [0.0], [3.3]
    level = 0.0
    for edge in edges_ns:
        level = 3.3 - level
        time += [edge, edge + 0.01, edge + delay_ns, edge + delay_ns + 0.01]
        source += [3.3 - level, level, level, level]
        target += [level, level, level, 3.3 - level]
    time.append(stop_ns)
    source.append(source[-1])
    target.append(target[-1])
    return {"time": [t * 1e-9 for t in time], "v(a)": source, "v(b)": target}


def test_delays_on_the_second_pair_of_edges():
    fall, rise = fanout.measure_fanout(square_waves([1, 5, 9, 13], 0.15, 18), 3.3)
    assert fall == pytest.approx(150, abs=0.01)
    assert rise == pytest.approx(150, abs=0.01)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError, match="never"):
        fanout.measure_fanout(square_waves([1, 5, 9], 0.15, 12), 3.3)


# Print each netlist's mean of unequal fall and rise delays, and the sums' ratios
def test_printed_table_of_unequal_delays(tmp_path, monkeypatch, capsys):
    delays = {"extracted": (100.0, 140.0), "schematic": (110.0, 90.0), "bare": (80.0, 100.0)}
    monkeypatch.setattr(fanout, "fanout4", lambda corner, netlist, folder: delays[Path(folder).name])
    status = fanout.main([str(ROOT / "signoff/hv33.toml"), "--schematic", str(ROOT / "cells/inv_1/inv_1.cdl"),
                          "--work", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    lines = output.splitlines()
    assert "extracted     100.0    140.0    120.0" in lines
    assert "schematic     110.0     90.0    100.0" in lines
    assert "bare           80.0    100.0     90.0" in lines
    assert "extracted over schematic: 1.200" in lines
    assert "extracted over bare: 1.333" in lines
