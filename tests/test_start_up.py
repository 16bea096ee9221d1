# Start-up bench tests

import math
import os
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from pokick import config, drivers, pockets, spice, start_up
from pokick.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/boot15.toml"
DECK = ROOT / "benches/start_up.sp"
DRIVER_BENCH = ROOT / "benches/drivers.sp"
SCHEMATIC = ROOT / "cells/bsdrv_4/bsdrv_4.cdl"
OWN = ROOT / "tests/cases/start_up/own.spice"
LAYOUTS = ROOT / "build/gds"
SIZES = {"p": pockets.Pocket(14.29, 6.66), "n": pockets.Pocket(12.51, 3.46)}
CORNER = {"process": "tt", "vdd": 1.5, "temp": 25}
SUPPLY = 1.5
TEMPERATURE = 25.0
CELL = "bsdrv_4"
US = 1e-6
NS = 1e-9
RAMP = 1 * US
FALL = 3 * US
END = {"low": 3 * US, "high": 3.3 * US}
STEP = 10e-9
NEAR = 0.005
WIDTH = 0.1 * US

# The driver's boost after A's fall in the run with A high
BOOST = 0.8

# Junction names as pokick.start_up prints them
P_VSS, P_PP, P_VDD = "P above VSS", "P above PP", "P above VDD"
VDD_N, NN_N, VSS_N = "VDD above N", "NN above N", "VSS above N"


def supply_points(level="low"):
    return [(0.0, 0.0), (RAMP, SUPPLY), (END[level], SUPPLY)]


def falling(level, start, end):
    """A node that holds start until A's fall and moves to end 5 ns later."""
    return [(0.0, 0.0), (RAMP, start), (FALL, start), (FALL + 5 * NS, end), (END[level], end)]


def nodes(level):
    """Breakpoints of a clean start: P clamped with A low, N clamped with A high, the other side floating,
    and with A high a clean fall of A, which boosts N and NN and clamps P."""
    if level == "low":
        return {
            "a": [(0.0, 0.0), (END[level], 0.0)],
            "vdd": supply_points(level),
            "y": [(0.0, 0.0), (END[level], 0.0)],
            "p": [(0.0, 0.0), (0.4 * US, 0.3), (0.6 * US, 0.0), (END[level], 0.0)],
            "pp": supply_points(level),
            "n": [(0.0, 0.0), (RAMP, SUPPLY - 0.2), (END[level], SUPPLY - 0.15)],
            "nn": [(0.0, 0.0), (RAMP, SUPPLY - 0.2), (END[level], SUPPLY - 0.15)],
        }
    return {
        "a": [(0.0, 0.0), (RAMP, SUPPLY), (FALL, SUPPLY), (FALL + 0.1 * NS, 0.0), (END[level], 0.0)],
        "vdd": supply_points(level),
        "y": falling(level, SUPPLY, 0.0),
        "p": [(0.0, 0.0), (0.9 * US, 0.35), (RAMP, 0.34), (FALL, 0.3), (FALL + 5 * NS, 0.0), (END[level], 0.0)],
        "pp": [(0.0, 0.0), (0.9 * US, 0.35), (RAMP, 0.34), (FALL, 0.3), (FALL + 5 * NS, SUPPLY),
               (END[level], SUPPLY)],
        "n": falling(level, SUPPLY, SUPPLY + BOOST),
        "nn": [(0.0, 0.0), (0.3 * US, 0.05), (0.5 * US, 0.0), (FALL, 0.0), (FALL + 5 * NS, SUPPLY + BOOST),
               (END[level], SUPPLY + BOOST)],
    }


def interpolate(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (moment - t0) / (t1 - t0) * (v1 - v0)
    return points[-1][1]


def peak(node, moment, value, width=WIDTH):
    """A change that takes a node to value at moment and back onto its line a width either side."""
    return ("peak", node, moment, value, width)


def hold(node, start, value):
    """A change that takes a node to value at start, from its line 0.1 us before, and holds it."""
    return ("hold", node, start, value, WIDTH)


def replace(node, points):
    """A change that gives a node new breakpoints."""
    return ("replace", node, None, points, None)


def changed(points, change):
    kind, _, moment, value, width = change
    if kind == "replace":
        return value
    end = points[-1][0]
    before, after = max(moment - width, 0.0), min(moment + width, end)
    if kind == "hold":
        kept = [(time, volts) for time, volts in points if time < before]
        return kept + [(before, interpolate(points, before)), (moment, value), (end, value)]
    kept = [(time, volts) for time, volts in points if not before <= time <= after]
    added = [(before, interpolate(points, before)), (moment, value), (after, interpolate(points, after))]
    return sorted({round(time, 12): volts for time, volts in kept + added}.items())


def write_run(folder, level, changes=(), drop=(), garble=None, cell=CELL):
    series = nodes(level)
    for change in changes:
        series[change[1]] = changed(series[change[1]], change)
    names = start_up.columns_of(cell)
    keys = [key for key in names if key not in drop]
    end = series["a"][-1][0]
    times = {round(index * STEP, 12) for index in range(int(round(end / STEP)) + 1)}
    times |= {round(time, 12) for key in keys for time, _ in series[key]}
    lines = [" ".join(["time"] + [names[key] for key in keys])]

    # Write every value in full, so that a level set at a limit is read back at it
    for moment in sorted(times):
        values = [moment] + [interpolate(series[key], moment) for key in keys]
        lines.append(" ".join(f"{value:.17e}" for value in values))
    if garble:
        lines[garble] = lines[garble].rsplit(" ", 1)[0] + " 1.5e-0x"
    path = Path(folder) / f"start_up_{level}_{cell}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def read(folder, level, changes=()):
    return start_up.read_run(write_run(folder, level, changes), SUPPLY)


def figures(folder, level, changes=()):
    run = read(folder, level, changes)
    found = start_up.levels(run)
    for (pocket, phase), worst in start_up.worst_junctions(run).items():
        found[f"{pocket}_forward_{phase}_v"] = worst.volts
    return found


def limit(name, figure):
    row = config.spec_row(CONFIG, name, f"start_up.{CELL}_{figure}")
    assert set(row) & {"min", "max"} == {"max"}
    return row["max"]


# The bench's cells as signoff's netlist holds them, bsdrv_4 in the form of its own netlist
# and the others as schematics
SCHEMATIC_CELLS = ("bsconv_4", "bsee_4", "buf_4", "buf_16")
PLAIN = ("buf_4", "buf_16")
ALL_CELLS = (CELL,) + SCHEMATIC_CELLS


def schematic(cell):
    text = (ROOT / f"cells/{cell}/{cell}.cdl").read_text()
    return "\n".join(re.sub(r"^M", "XM", line) for line in text.splitlines())


def bench_netlist(own=None):
    return "\n".join([OWN.read_text() if own is None else own] + [schematic(cell) for cell in SCHEMATIC_CELLS]) + "\n"


# Run folder as the command leaves it, with waveforms of a clean start of the kept cells
def run_folder(folder, cells=(CELL,)):
    title, body = start_up.bench_lines(DECK)
    body = spice.keep_cells(body, list(cells))
    (folder / start_up.RUN_DECK).write_text("\n".join([title, f".include {start_up.NETLIST}"] + body) + "\n")
    text, _ = start_up.swap_junctions(bench_netlist(), CELL, SIZES)
    (folder / start_up.NETLIST).write_text(text)
    for cell in cells:
        for level in start_up.LEVELS:
            write_run(folder, level, cell=cell, drop=start_up.NODES if cell in PLAIN else ())


def printed_figures(output):
    printed = {}
    for line in output.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    print(output.out, output.err)
    return printed


def run_report(folder, capsys):
    status = start_up.report(folder, SUPPLY, TEMPERATURE)
    output = capsys.readouterr()
    return status, printed_figures(output), output.out, output.err


# Figures of a clean start

def test_clean_start(tmp_path):
    low, high = figures(tmp_path, "low"), figures(tmp_path, "high")
    print(f"A low: {low}")
    print(f"A high: {high}")
    assert low["y_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert low["p_from_vss_v"] == pytest.approx(0.0, abs=1e-9)
    assert low["p_forward_ramp_v"] == pytest.approx(0.3)
    assert low["p_forward_after_v"] == pytest.approx(0.0, abs=1e-9)

    # Split the floating N's growing distance from VDD at the sample where VDD reaches 99%
    assert low["n_forward_ramp_v"] == pytest.approx(0.99 * 0.2, abs=STEP / RAMP * 0.2 + 1e-9)
    assert low["n_forward_after_v"] == pytest.approx(0.2, abs=1e-3)
    assert high["y_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert high["n_from_vdd_v"] == pytest.approx(0.0, abs=1e-9)
    assert high["p_level_v"] == pytest.approx(0.3)
    assert high["p_forward_ramp_v"] == pytest.approx(0.35)
    assert high["p_forward_after_v"] == pytest.approx(0.34, abs=2e-3)
    assert high["n_forward_ramp_v"] == pytest.approx(0.0, abs=1e-9)
    assert high["n_forward_after_v"] == pytest.approx(0.0, abs=1e-9)

    # Start the edge from P's level where A falls, and find N boosted above VDD after it
    assert high["p_forward_edge_v"] == pytest.approx(0.3)
    assert high["n_forward_edge_v"] == pytest.approx(0.0, abs=1e-9)
    assert "p_forward_edge_v" not in low


# Each figure just inside and just past its row's limit

CASES = {
    "low_y_error_pct": ("bsdrv_4_start_low_y", "low", lambda value: [hold("y", 1.5 * US, value / 100 * SUPPLY)]),
    "high_y_error_pct": ("bsdrv_4_start_high_y", "high",
                         lambda value: [hold("y", 1.5 * US, SUPPLY - value / 100 * SUPPLY)]),
    "low_p_from_vss_v": ("bsdrv_4_start_low_p", "low", lambda value: [hold("p", 1.5 * US, value)]),
    "high_n_from_vdd_v": ("bsdrv_4_start_high_n", "high", lambda value: [hold("n", 1.5 * US, SUPPLY - value)]),
    "high_p_level_v": ("bsdrv_4_start_high_p_level", "high", lambda value: [hold("p", 2.5 * US, value)]),
    "low_p_forward_ramp_v": ("bsdrv_4_start_low_p_forward_ramp", "low", lambda value: [peak("p", 0.4 * US, value)]),
    "low_p_forward_after_v": ("bsdrv_4_start_low_p_forward_after", "low",
                              lambda value: [peak("p", 1.3 * US, value)]),
    "low_n_forward_ramp_v": ("bsdrv_4_start_low_n_forward_ramp", "low",
                             lambda value: [peak("n", 0.5 * US, 0.5 * SUPPLY - value)]),
    "low_n_forward_after_v": ("bsdrv_4_start_low_n_forward_after", "low",
                              lambda value: [peak("n", 1.3 * US, SUPPLY - value)]),
    "high_p_forward_ramp_v": ("bsdrv_4_start_high_p_forward_ramp", "high",
                              lambda value: [peak("p", 0.5 * US, value), peak("pp", 0.5 * US, value)]),
    "high_p_forward_after_v": ("bsdrv_4_start_high_p_forward_after", "high",
                               lambda value: [peak("p", 1.3 * US, value), peak("pp", 1.3 * US, value)]),
    "high_n_forward_ramp_v": ("bsdrv_4_start_high_n_forward_ramp", "high",
                              lambda value: [peak("n", 0.5 * US, 0.5 * SUPPLY - value)]),
    "high_n_forward_after_v": ("bsdrv_4_start_high_n_forward_after", "high",
                               lambda value: [peak("n", 1.3 * US, SUPPLY - value)]),
    "high_p_forward_edge_v": ("bsdrv_4_start_high_p_forward_edge", "high",
                              lambda value: [peak("p", FALL + 0.15 * US, value, 0.05 * US)]),
    "high_n_forward_edge_v": ("bsdrv_4_start_high_n_forward_edge", "high",
                              lambda value: [peak("n", FALL + 0.15 * US, SUPPLY - value, 0.05 * US),
                                             peak("nn", FALL + 0.15 * US, SUPPLY - value, 0.05 * US)]),
}


@pytest.mark.parametrize("figure", sorted(CASES))
@pytest.mark.parametrize("side", [-1, 1])
def test_figure_against_its_row(tmp_path, figure, side):
    row, level, changes = CASES[figure]
    bound = limit(row, figure)
    value = bound + side * NEAR * (bound if figure.endswith("_pct") else 1)
    found = figures(tmp_path, level, changes(value))
    key = figure.removeprefix(f"{level}_")
    print(f"{row}: {key} = {found[key]:.6g} against at most {bound}")
    assert found[key] == pytest.approx(value, abs=1e-9)
    assert (found[key] <= bound) is (side < 0)


# The worst junction of each pocket, in both orders

@pytest.mark.parametrize("level, changes, pocket, junction, volts", [
    ("low", [peak("pp", 0.4 * US, -0.05)], "p", P_PP, 0.35),
    ("low", [peak("p", 0.4 * US, 0.36), peak("pp", 0.4 * US, 0.1)], "p", P_VSS, 0.36),
    ("low", [hold("p", 0.1 * US, 0.0), peak("p", 0.4 * US, 0.05), peak("vdd", 0.4 * US, -0.1)], "p", P_VDD, 0.15),
    ("low", [hold("p", 0.1 * US, 0.0), peak("p", 0.4 * US, 0.05), peak("vdd", 0.4 * US, 0.02)], "p", P_VSS, 0.05),
    ("high", [peak("n", 0.5 * US, 0.45), peak("nn", 0.5 * US, 0.7)], "n", VDD_N, 0.3),
    ("high", [peak("n", 0.5 * US, 0.45), peak("nn", 0.5 * US, 0.8)], "n", NN_N, 0.35),
    ("high", [peak("vdd", 0.5 * US, -0.2), peak("n", 0.5 * US, -0.1), peak("nn", 0.5 * US, -0.05)], "n", VSS_N, 0.1),
    ("high", [peak("vdd", 0.5 * US, -0.2), peak("n", 0.5 * US, -0.1), peak("nn", 0.5 * US, 0.05)], "n", NN_N, 0.15),
])
def test_worst_junction(tmp_path, level, changes, pocket, junction, volts):
    worst = start_up.worst_junctions(read(tmp_path, level, changes))[(pocket, "ramp")]
    print(f"{pocket.upper()} pocket: {worst.junction.name} by {worst.volts:.4g} V at {worst.moment * 1e6:.3g} us")
    assert worst.junction.name == junction
    assert worst.volts == pytest.approx(volts, abs=1e-6)


@pytest.mark.parametrize("early, late", [(0.35, 0.3), (0.3, 0.35)])
def test_worst_point_in_time(tmp_path, early, late):
    worst = start_up.worst_junctions(read(tmp_path, "low", [peak("p", 0.3 * US, early), peak("p", 0.7 * US, late)]))
    assert worst[("p", "ramp")].volts == pytest.approx(max(early, late))
    assert worst[("p", "ramp")].moment == pytest.approx(0.3 * US if early > late else 0.7 * US)


@pytest.mark.parametrize("during, after", [(0.3, 0.25), (0.25, 0.3)])
def test_ramp_and_hold_apart(tmp_path, during, after):
    worst = start_up.worst_junctions(read(tmp_path, "low", [peak("p", 0.4 * US, during), peak("p", 1.3 * US, after)]))
    assert worst[("p", "ramp")].volts == pytest.approx(during)
    assert worst[("p", "after")].volts == pytest.approx(after)


# After the ramp and A's fall

@pytest.mark.parametrize("hold_peak, edge_peak", [(0.38, 0.35), (0.35, 0.38)])
def test_hold_and_edge_apart(tmp_path, hold_peak, edge_peak):
    changes = [peak("p", 2.5 * US, hold_peak), peak("p", FALL + 0.15 * US, edge_peak, 0.05 * US)]
    worst = start_up.worst_junctions(read(tmp_path, "high", changes))
    print(f"after the ramp {worst[('p', 'after')].volts:.4g} V, after A's fall {worst[('p', 'edge')].volts:.4g} V")
    assert worst[("p", "after")].volts == pytest.approx(hold_peak)
    assert worst[("p", "edge")].volts == pytest.approx(edge_peak)
    assert worst[("p", "edge")].moment == pytest.approx(FALL + 0.15 * US)


@pytest.mark.parametrize("early, late", [(0.36, 0.33), (0.33, 0.36)])
def test_worst_point_after_the_fall(tmp_path, early, late):
    changes = [peak("p", FALL + 0.1 * US, early, 0.03 * US), peak("p", FALL + 0.2 * US, late, 0.03 * US)]
    worst = start_up.worst_junctions(read(tmp_path, "high", changes))[("p", "edge")]
    assert worst.volts == pytest.approx(max(early, late))
    assert worst.moment == pytest.approx(FALL + (0.1 if early > late else 0.2) * US)


@pytest.mark.parametrize("n, nn, junction, volts", [
    (SUPPLY - 0.3, SUPPLY - 0.1, VDD_N, 0.3),
    (SUPPLY - 0.3, SUPPLY + 0.05, NN_N, 0.35),
])
def test_worst_junction_after_the_fall(tmp_path, n, nn, junction, volts):
    moment = FALL + 0.15 * US
    changes = [peak("n", moment, n, 0.05 * US), peak("nn", moment, nn, 0.05 * US)]
    worst = start_up.worst_junctions(read(tmp_path, "high", changes))[("n", "edge")]
    assert worst.junction.name == junction
    assert worst.volts == pytest.approx(volts)


# The hold's last point starts the edge, wherever the next point lies
@pytest.mark.parametrize("clamped", [0.01 * NS, 1 * NS, 5 * NS])
def test_edge_starts_from_the_held_level(tmp_path, clamped):
    points = [(0.0, 0.0), (0.9 * US, 0.35), (RAMP, 0.34), (FALL, 0.36), (FALL + clamped, 0.0), (END["high"], 0.0)]
    run = read(tmp_path, "high", [replace("p", points)])
    worst = start_up.worst_junctions(run)
    assert run.hold_end == FALL
    assert start_up.levels(run)["p_level_v"] == pytest.approx(0.36)
    assert worst[("p", "after")].volts == pytest.approx(0.36)
    assert worst[("p", "edge")].volts == pytest.approx(0.36)
    assert worst[("p", "edge")].moment == FALL


# Y and N follow A's edge within picoseconds, so the levels are read before the fall's first point
def test_levels_read_before_the_fall(tmp_path):
    changes = [replace("y", [(0.0, 0.0), (RAMP, SUPPLY), (FALL, SUPPLY), (FALL + 0.01 * NS, SUPPLY - 0.3),
                             (FALL + 5 * NS, 0.0), (END["high"], 0.0)]),
               replace("n", [(0.0, 0.0), (RAMP, SUPPLY), (FALL, SUPPLY), (FALL + 0.01 * NS, SUPPLY - 0.3),
                             (FALL + 5 * NS, SUPPLY + BOOST), (END["high"], SUPPLY + BOOST)])]
    found = start_up.levels(read(tmp_path, "high", changes))
    assert found["y_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["n_from_vdd_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("points, message", [
    ([(0.0, 0.0), (RAMP, SUPPLY), (END["high"], SUPPLY)], "A never falls from VDD after the ramp"),
    ([(0.0, 0.0), (RAMP, SUPPLY), (FALL, SUPPLY), (FALL + 0.1 * NS, 0.5 * SUPPLY), (END["high"], 0.5 * SUPPLY)],
     "A ends at 0.75 V in a run with A high"),
    ([(0.0, 0.0), (RAMP, SUPPLY), (2.5 * US, SUPPLY), (2.6 * US, 0.5 * SUPPLY), (2.7 * US, SUPPLY), (FALL, SUPPLY),
      (FALL + 0.1 * NS, 0.0), (END["high"], 0.0)], "which falls once"),
    ([(0.0, 0.0), (RAMP, SUPPLY), (1.9 * US, SUPPLY), (1.9 * US + 0.1 * NS, 0.0), (END["high"], 0.0)],
     "the hold after the ramp lasts 0.91 us"),
])
def test_fall_that_fails(tmp_path, points, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        read(tmp_path, "high", [replace("a", points)])


# The run must go on for 200 ns after A's fall
@pytest.mark.parametrize("after, passes", [(0.21 * US, True), (0.19 * US, False)])
def test_edge_window(tmp_path, after, passes):
    path = write_run(tmp_path, "high")
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= FALL + after]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    if passes:
        start_up.read_run(path, SUPPLY)
    else:
        with pytest.raises(MeasureError, match="190 ns after A's fall, short of 200 ns"):
            start_up.read_run(path, SUPPLY)


# The device junctions are those of the driver bench's forward bias
@pytest.mark.parametrize("p, pp, n, nn", [(0.3, 0.1, 1.3, 1.5), (0.1, -0.3, 1.4, 1.3), (-0.2, -0.1, 1.6, 1.8)])
def test_junctions_match_the_driver_bench(p, pp, n, nn):
    signals = {"p": [p, 0.0], "pp": [pp, 0.0], "n": [n, SUPPLY], "nn": [nn, SUPPLY], "vdd": [SUPPLY] * 2,
               "vss": [0.0] * 2}

    # Give the driver bench's second copy the same waveforms, so that its worst is the same
    signals.update({f"{node}{drivers.HIGH}": signals[node] for node in ("p", "pp", "n", "nn")})
    bench = drivers.forward_bias(SimpleNamespace(signals=signals, supply=SUPPLY))
    run = SimpleNamespace(signals=signals)
    for pocket in ("p", "n"):
        device = [junction for junction in start_up.JUNCTIONS
                  if junction.pocket == pocket and junction.diode.endswith("antenna")]
        assert len(device) == 2
        ours = max(max(start_up.junction_bias(run, junction)) for junction in device)
        assert ours == pytest.approx(bench[f"forward_{pocket}_v"])


# Runs that fail

@pytest.mark.parametrize("share, reaches", [(0.995, True), (0.985, False)])
def test_ramp_that_never_reaches_vdd(tmp_path, share, reaches):
    changes = [hold("vdd", RAMP, share * SUPPLY)]
    if reaches:
        read(tmp_path, "low", changes)
    else:
        with pytest.raises(MeasureError, match="never reaches VDD"):
            read(tmp_path, "low", changes)


# A supply that peaks at the limit reaches VDD, and one a step of a double below it does not
@pytest.mark.parametrize("past", [False, True])
def test_ramp_that_peaks_at_the_limit(tmp_path, past):
    limit = (1 - drivers.SETTLED) * SUPPLY
    changes = [hold("vdd", RAMP, math.nextafter(limit, 0.0) if past else limit)]
    if past:
        with pytest.raises(MeasureError, match="never reaches VDD"):
            read(tmp_path, "low", changes)
    else:
        assert read(tmp_path, "low", changes).ramp_end == pytest.approx(RAMP)


def test_start_from_an_operating_point(tmp_path):
    with pytest.raises(MeasureError, match="did not start"):
        read(tmp_path, "high", [peak("p", 0.0, -7.6)])


@pytest.mark.parametrize("level, value", [("low", 0.02 * SUPPLY), ("high", 0.98 * SUPPLY)])
def test_input_at_the_wrong_level(tmp_path, level, value):
    with pytest.raises(MeasureError, match="in a run with A"):
        read(tmp_path, level, [hold("a", 1.5 * US, value)])


@pytest.mark.parametrize("level, node", [("low", "y"), ("low", "p"), ("high", "y"), ("high", "n")])
@pytest.mark.parametrize("moved, settles", [(0.009, True), (0.011, False)])
def test_level_that_still_moves(tmp_path, level, node, moved, settles):
    rest = interpolate(nodes(level)[node], FALL)
    changes = [peak(node, 2.5 * US, rest + moved * SUPPLY)]
    if settles:
        start_up.levels(read(tmp_path, level, changes))
    else:
        with pytest.raises(MeasureError, match="too short"):
            start_up.levels(read(tmp_path, level, changes))


# A level that still moves leaves out its own figure and keeps the others
@pytest.mark.parametrize("node, kept", [("y", {"n_from_vdd_v", "p_level_v"}), ("n", {"y_error_pct", "p_level_v"})])
def test_unsettled_level_keeps_the_others(tmp_path, node, kept):
    rest = interpolate(nodes("high")[node], FALL)
    with pytest.raises(start_up.Unsettled, match="too short") as error:
        start_up.levels(read(tmp_path, "high", [peak(node, 2.5 * US, rest - 0.02 * SUPPLY)]))
    print(error.value.messages)
    assert set(error.value.figures) == kept
    assert len(error.value.messages) == 1 and f"{node.upper()} moves" in error.value.messages[0]


def test_report_leaves_out_an_unsettled_level(tmp_path, capsys):
    run_folder(tmp_path, ALL_CELLS)
    write_run(tmp_path, "high", [hold("y", 2.5 * US, 0.5 * SUPPLY)], cell="bsconv_4")
    status, printed, _, error = run_report(tmp_path, capsys)
    assert status == 0
    assert set(printed) == {name for cell in ALL_CELLS for name in figure_names(cell)} - {"bsconv_4_high_y_error_pct"}
    assert "bsconv_4: a figure left out: bsconv_4 with A high: Y moves" in error


# Y and P rest at 0 V with A low, so that a peak of 1% of VDD moves them by exactly the limit
@pytest.mark.parametrize("node", ["y", "p"])
@pytest.mark.parametrize("past", [False, True])
def test_level_that_moves_by_the_limit(tmp_path, node, past):
    limit = drivers.SETTLED * SUPPLY
    changes = [peak(node, 2.5 * US, math.nextafter(limit, 1.0) if past else limit)]
    run = read(tmp_path, "low", changes)
    if past:
        with pytest.raises(MeasureError, match="too short"):
            start_up.settled_level(run, node)
    else:
        assert start_up.settled_level(run, node) == 0.0


def test_hold_too_short(tmp_path):
    path = write_run(tmp_path, "low")
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= 1.9 * US]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    with pytest.raises(MeasureError, match="not over 1 us"):
        start_up.read_run(path, SUPPLY)


# Junction sizes

def test_sizes_given_by_the_extraction():
    sizes = start_up.diffusion_sizes("X6 VSS pp p p sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.6u")
    assert sizes["ad"] * 1e12 == pytest.approx(0.68)
    assert sizes["pd"] * 1e6 == pytest.approx(4.68)
    assert sizes["as"] * 1e12 == pytest.approx(0.38)
    assert sizes["ps"] * 1e6 == pytest.approx(2.38)


# The kit's model estimates a schematic device's diffusions from w and ng
@pytest.mark.parametrize("line, area_s, area_d, perimeter_s, perimeter_d", [
    ("XMN4 P PP VSS P sg13_hv_nmos w=2.0u l=0.6u ng=1 m=1", 0.68, 0.68, 4.68, 4.68),
    ("XM1 Y NN VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2", 1.36, 0.76, 9.36, 4.76),
    ("XMN1 Y NN VSS VSS sg13_hv_nmos w=3.99u l=0.6u ng=3 m=1", 1.33 * 0.72, 1.33 * 0.72, 2 * (2 * 1.33 + 0.72),
     2 * (2 * 1.33 + 0.72)),
])
def test_sizes_estimated_as_the_kit_does(line, area_s, area_d, perimeter_s, perimeter_d):
    sizes = start_up.diffusion_sizes(line)
    assert sizes["as"] * 1e12 == pytest.approx(area_s)
    assert sizes["ad"] * 1e12 == pytest.approx(area_d)
    assert sizes["ps"] * 1e6 == pytest.approx(perimeter_s)
    assert sizes["pd"] * 1e6 == pytest.approx(perimeter_d)


@pytest.mark.parametrize("line", [
    "X6 VSS pp p p sg13_hv_nmos as=0.38p ps=2.38u w=2u l=0.6u",
    "X6 VSS pp p p sg13_hv_nmos l=0.6u",
    "X6 VSS pp p p sg13_hv_nmos ad=0.6.8p pd=4.68u as=0.38p ps=2.38u w=2u l=0.6u",
])
def test_sizes_that_cannot_be_read(line):
    with pytest.raises(MeasureError):
        start_up.diffusion_sizes(line)


def test_junctions_of_the_schematic():
    _, body = spice.read_subckt(SCHEMATIC.read_text(), CELL)
    for junction in start_up.JUNCTIONS:
        if junction.diode.endswith("antenna"):
            area, perimeter, count = start_up.junction_diffusion(body, junction)
            print(f"{junction.name}: {area:.4g} um2, {perimeter:.4g} um, {count} diffusion")
            assert (area, perimeter, count) == (pytest.approx(0.68), pytest.approx(4.68), 1)


def test_two_diffusions_add_up():
    body = ["X1 p pp VSS p sg13_hv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=1u l=0.6u",
            "X2 VSS pp p p sg13_hv_nmos ad=0.3p pd=2u as=0.1p ps=1u w=1u l=0.6u"]
    area, perimeter, count = start_up.junction_diffusion(body, start_up.JUNCTIONS[0])
    assert (area, perimeter, count) == (pytest.approx(0.2 + 0.3), pytest.approx(1 + 2), 2)


# An element of two or three terminals has no diffusion, even on the junction's nets
@pytest.mark.parametrize("line", ["XCJP p VDD VSS isolbox l=14.290u w=6.660u", "CJP p VSS 44f", "R0 p VSS 100k"])
def test_junction_skips_other_elements(line):
    body = [line, "X1 p pp VSS p sg13_hv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=1u l=0.6u"]
    area, perimeter, count = start_up.junction_diffusion(body, start_up.JUNCTIONS[0])
    assert (area, perimeter, count) == (pytest.approx(0.2), pytest.approx(1), 1)


def test_junction_without_a_device():
    body = ["X1 p pp VSS p sg13_hv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=1u l=0.6u"]
    with pytest.raises(MeasureError, match="has no size"):
        start_up.junction_diffusion(body, start_up.JUNCTIONS[1])


def swapped_body():
    text, _ = start_up.swap_junctions(OWN.read_text(), CELL, SIZES)
    return spice.read_subckt(text, CELL)[1]


def test_well_elements_of_the_run():
    body = swapped_body()
    wells = {junction.diode: start_up.well_element(body, junction)
             for junction in start_up.JUNCTIONS if junction.diode in start_up.WELLS}
    print(wells)
    assert wells == {"dpwdnw": "l=14.290u w=6.660u", "ddnwpsub": "l=12.510u w=3.460u"}


@pytest.mark.parametrize("change, count", [("drop", 0), ("repeat", 2)])
def test_well_element_not_found_once(change, count):
    body = swapped_body()
    element = [line for line in body if "isolbox" in line]
    body = [line for line in body if "isolbox" not in line] + (element * 2 if change == "repeat" else [])
    with pytest.raises(MeasureError, match=f"{count} isolbox elements on P"):
        start_up.well_element(body, start_up.JUNCTIONS[4])


# Neither the well's model on another node nor another model on the pocket is the well element
@pytest.mark.parametrize("junction, line", [
    (4, "XCJX nn VDD VSS isolbox l=1u w=1u"),
    (4, "XD0 p VSS dantenna dev_a=1 dev_p=4"),
    (5, "XCJX pp VSS ddnwpsub l=1u w=1u"),
    (5, "XD0 n VDD dpwdnw l=1u w=1u"),
])
def test_well_element_among_others(junction, line):
    junction = start_up.JUNCTIONS[junction]
    found = start_up.well_element(swapped_body() + [line], junction)
    assert found == {"dpwdnw": "l=14.290u w=6.660u", "ddnwpsub": "l=12.510u w=3.460u"}[junction.diode]


def test_well_element_of_one_node():
    body = [line for line in swapped_body() if not line.startswith("XCJN")] + ["XCJN n ddnwpsub l=12.510u w=3.460u"]
    assert start_up.well_element(body, start_up.JUNCTIONS[5]) == "l=12.510u w=3.460u"


# Kit diode against the diode equation

K_OVER_Q = 8.617333262e-5
NOMINAL = 300.15

# dantenna's three diodes in the kit: is, n, xti, isr, vj, m, ik, and the size that multiplies is, isr and ik
ANTENNA = [
    (2.315e-19, 1.009, 5.039, 7.413e-19, 0.696, 0.3036, 1.434e-7, "area"),
    (3.851e-21, 1.022, 3.0, 1.011e-17, 0.598, 0.01923, 7.838e-8, "perimeter"),
    (6.502e-21, 1.0, 3.0, 0.0, 0.7, 0.5, 1e-6, "corners"),
]

# ddnwpsub's bottom and edge diodes in the same form. Their cards give no vj or m, and the edge's
# is and jsw both scale with the perimeter. Its two capacitance diodes, with
# saturation currents of a few 1e-24 A, are left out.
DDNWPSUB = [
    (4.052e-18, 1.01, 2.112, 86e-18, 1.0, 0.5, 1.023e-9, "area"),
    (4.052e-18 + 17.26e-18, 1.01, 2.112, 10e-18, 1.0, 0.5, 1.023e-9, "perimeter"),
]


# The cards give no eg. ngspice then takes 1.11 eV at tlev=0, and at tlev=2, which the well
# cards set, 1.16 eV less the gap's fall with temperature.
def band_gap(kelvin, tlev):
    if tlev == 0:
        return 1.11
    return 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108)


def saturation(current, emission, exponent, kelvin, tlev):
    """A saturation current at kelvin, from its value at the cards' 27 C."""
    def gap_over_thermal(temperature):
        return band_gap(temperature, tlev) / (emission * K_OVER_Q * temperature)
    activation = math.exp(gap_over_thermal(NOMINAL) - gap_over_thermal(kelvin))
    return current * activation * (kelvin / NOMINAL) ** (exponent / emission)


def diode_equation(volts, celsius, diodes, tlev, sizes):
    """Diffusion current below its knee and recombination current of SPICE's diode."""
    kelvin = celsius + 273.15
    thermal = K_OVER_Q * kelvin
    total = 0.0
    for current, emission, exponent, recombination, built_in, grading, knee, size in diodes:
        diffusion = sizes[size] * saturation(current, emission, exponent, kelvin, tlev)
        diffusion *= math.expm1(volts / (emission * thermal))
        diffusion /= 1 + math.sqrt(diffusion / (sizes[size] * knee))
        generation = sizes[size] * saturation(recombination, 2, exponent, kelvin, tlev)
        shape = ((1 - volts / built_in) ** 2 + 0.005) ** (grading / 2)
        total += diffusion + generation * math.expm1(volts / (2 * thermal)) * shape
    return total


def test_forward_current_against_the_diode_equation(tmp_path):
    volts, celsius = 0.5, -40.0
    junction = start_up.JUNCTIONS[0]
    simulated = start_up.forward_currents([(junction, (0.68, 4.68, 1), volts)], celsius, tmp_path)[0]
    hand = diode_equation(volts, celsius, ANTENNA, 0, {"area": 0.68, "perimeter": 4.68, "corners": 4})
    print(f"{junction.name} by {volts} V at {celsius} C: kit {simulated * 1e15:.4g} fA, hand {hand * 1e15:.4g} fA")
    assert 0.8 < simulated / hand < 1.25


# Capacitors swapped for the kit's elements

def own_lines(replace=None, add=()):
    """The small own netlist, with lines replaced by their first word and lines added before the cell's .ends."""
    lines = OWN.read_text().splitlines()
    replace = replace or {}
    out = []
    for line in lines:
        name = line.split()[0] if line.split() else ""
        if line.startswith(".ends bsdrv_4"):
            out += list(add)
        if name in replace:
            out += [replace[name]] if replace[name] is not None else []
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def test_swap_replaces_both_capacitors():
    text, notes = start_up.swap_junctions(OWN.read_text(), CELL, SIZES)
    print(text)
    print("\n".join(notes))
    lines = text.splitlines()
    assert "XCJP p VDD VSS isolbox l=14.290u w=6.660u" in lines
    assert "XCJN n VSS ddnwpsub l=12.510u w=3.460u" in lines
    assert not [line for line in lines if line.split()[:1] in (["CJP"], ["CJN"])]
    kept = [line for line in lines if not line.startswith(("XCJ", "* CJ"))]
    assert kept == [line for line in OWN.read_text().splitlines() if not line.startswith("CJ")]
    assert lines.index("XCJN n VSS ddnwpsub l=12.510u w=3.460u") < lines.index(".ends bsdrv_4")
    assert "44 fF" in notes[0] and "15 fF" in notes[1]


def test_swap_reads_the_nets_in_either_order_and_any_case():
    text = own_lines({"CJP": "cjp VDD p 44f", "CJN": "CJN VSS n\n+ 15f"})
    swapped, _ = start_up.swap_junctions(text, CELL, SIZES)
    lines = swapped.splitlines()
    assert "XCJP p VDD VSS isolbox l=14.290u w=6.660u" in lines
    assert "XCJN n VSS ddnwpsub l=12.510u w=3.460u" in lines
    assert "+ 15f" not in lines


def test_swap_leaves_other_cells_alone():
    text = OWN.read_text().replace("C0 c VSS 1p", "C0 c VSS 1p\nCJP c VSS 1p")
    swapped, _ = start_up.swap_junctions(text, CELL, SIZES)
    assert "CJP c VSS 1p" in swapped.splitlines()


@pytest.mark.parametrize("text, message", [
    (own_lines({"CJP": None}), "no CJP in bsdrv_4"),
    (own_lines({"CJN": None}), "no CJN in bsdrv_4"),
    (own_lines({"CJP": None, "CJN": None}), "no CJP or CJN"),
    (own_lines(add=["CJP p VDD 1f"]), "two CJP"),
    (own_lines(add=["cjn n VSS 1f"]), "two CJN"),
    (own_lines({"CJP": "CJP p VSS 4.4e-14"}), "CJP lies on p and VSS, not on P and VDD"),
    (own_lines({"CJN": "CJN n VDD 1.5e-14"}), "CJN lies on n and VDD, not on N and VSS"),
    (own_lines({"CJN": "CJN nn VSS 1.5e-14"}), "CJN lies on nn and VSS"),
    (own_lines({"CJP": "CJP p VDD 4.4.e-14"}), "not a number"),
    (own_lines({"CJP": "CJP p VDD -4.4e-14"}), "not a capacitance"),
    (own_lines({"CJN": "CJN n VSS"}), "not a capacitor line"),
    (OWN.read_text().replace("bsdrv_4", "nokit_4"), "no subcircuit bsdrv_4"),
    (OWN.read_text().replace(".ends bsdrv_4", "").replace(".ends rcload", ""), "has no .ends"),
    (OWN.read_text().replace("A Y VDD VSS", "A Y VDD GND"), "no port VSS"),
    ("", "no subcircuit bsdrv_4"),
])
def test_swap_that_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        start_up.swap_junctions(text, CELL, SIZES)


# Pocket junctions of each cell, from its netlist or from the bench

def test_bench_adds_wells_to_the_schematic_drivers_only():
    title, body = start_up.bench_lines(DECK)
    assert title == "start_up"
    added = sorted((element.instance, element.node, element.model) for element in start_up.well_elements(body))
    print(f"well elements of the bench: {added}")
    assert added == [("xbsconv_4", "n", "ddnwpsub"), ("xbsconv_4", "p", "isolbox"),
                     ("xbsee_4", "n", "ddnwpsub"), ("xbsee_4", "p", "isolbox")]


# The schematic drivers share bsdrv_4's pockets, as in the driver bench
def test_bench_wells_at_the_drawn_sizes():
    drawn = pockets.drawn(LAYOUTS / f"{CELL}.gds", CELL)
    driver_bench = {(element.instance, element.model): element.sizes
                    for element in start_up.well_elements(spice.bench_body(DRIVER_BENCH))}
    for element in start_up.well_elements(start_up.bench_lines(DECK)[1]):
        values = start_up.parameters(element.sizes.split())
        print(f"{element.text()}: {element.sizes}, drawn {drawn[element.node].element()}")
        assert spice.spice_number(values["l"]) == pytest.approx(drawn[element.node].length * US)
        assert spice.spice_number(values["w"]) == pytest.approx(drawn[element.node].width * US)
        assert element.sizes == driver_bench[(element.instance, element.model)]


def test_bench_writes_every_cell_and_bsee_4s_inner_nets():
    cells = start_up.expected_files(DECK)
    assert list(cells) == ["bsdrv_4", "bsconv_4", "bsee_4", "buf_4", "buf_16"]
    wrdata = [line.split() for line in DECK.read_text().splitlines() if line.startswith("wrdata start_up_")]
    for words in wrdata:
        level, cell = start_up.label_of(words[1])
        expected = [name for key, name in start_up.columns_of(cell).items() if cell not in PLAIN or key not in
                    start_up.NODES]
        if cell == "bsee_4":
            expected += ["v(xbsee_4.p1)", "v(xbsee_4.n1)"]
        assert words[2:] == expected, f"{cell} with A {level}"


def bench_with(folder, drop=(), add=()):
    """A copy of the bench without the lines that start with the dropped words, and with lines added."""
    lines = [line for line in DECK.read_text().splitlines() if line.split()[:1] not in ([word] for word in drop)]
    control = lines.index(".control")
    bench = folder / "start_up.sp"
    bench.write_text("\n".join(lines[:control] + list(add) + lines[control:]) + "\n")
    return bench


def prepared(folder, bench=DECK, netlist=None):
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text(".param vdd=1.5\n")
    cells.write_text(bench_netlist() if netlist is None else netlist)
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells)}
    return start_up.prepare(bench, LAYOUTS, settings, folder)


def test_prepare_takes_each_cell_from_its_netlist_or_the_bench(tmp_path, capsys):
    cells = prepared(tmp_path)
    out = capsys.readouterr().out
    print(out)
    assert list(cells) == ["bsdrv_4", "bsconv_4", "bsee_4", "buf_4", "buf_16"]
    drawn = pockets.drawn(LAYOUTS / f"{CELL}.gds", CELL)
    text = (tmp_path / start_up.NETLIST).read_text()
    assert f"XCJP p VDD VSS isolbox {drawn['p'].element()}" in text.splitlines()
    assert f"XCJN n VSS ddnwpsub {drawn['n'].element()}" in text.splitlines()
    for cell in SCHEMATIC_CELLS:
        assert start_up.cell_lines(text, cell) == start_up.cell_lines(bench_netlist(), cell)
    for cell in ("bsconv_4", "bsee_4"):
        assert (f"{cell} carries no CJP or CJN, so it runs with the bench's isolbox l=14.29u w=6.66u on P and "
                f"ddnwpsub l=15.25u w=3.46u on N") in out
    for cell in PLAIN:
        assert f"{cell} has no P, PP, N or NN, so only Y is measured" in out


DEMAND = "bsconv_4's netlist carries no CJP or CJN, so the bench must add exactly one isolbox"


@pytest.mark.parametrize("drop, add, message", [
    (["xppocket_bsconv_4"], [], DEMAND),
    (["xppocket_bsee_4", "xnpocket_bsee_4"], [], "but it adds none"),
    ([], ["xextra_bsconv_4 xbsconv_4.p vdd_bsconv_4 0 isolbox l=1u w=1u"], DEMAND),
    (["xppocket_bsconv_4"], ["xppocket_bsconv_4 xbsconv_4.p vdd_bsdrv_4 0 isolbox l=14.29u w=6.66u"], DEMAND),
    (["xnpocket_bsconv_4"], ["xnpocket_bsconv_4 xbsconv_4.n 0 dpwdnw l=15.25u w=3.46u"], DEMAND),
    (["xnpocket_bsconv_4"], ["xnpocket_bsconv_4 xbsconv_4.nn 0 ddnwpsub l=15.25u w=3.46u"], DEMAND),
    (["xnpocket_bsconv_4"], ["xnpocket_bsconv_4 xbsconv_4.n 0 ddnwpsub w=3.46u"], "no positive l for bsconv_4's N"),
    (["xppocket_bsee_4"], ["xppocket_bsee_4 xbsee_4.p vdd_bsee_4 0 isolbox l=14.29u w=-6.66u"],
     "no positive w for bsee_4's P"),
    ([], ["xppocket_bsdrv_4 xbsdrv_4.p vdd_bsdrv_4 0 isolbox l=14.29u w=6.66u"], "count a pocket junction twice"),
    ([], ["xnpocket_bsdrv_4 xbsdrv_4.n 0 DDNWPSUB w=3.46u l=15.25u"], "count a pocket junction twice"),
    ([], ["xnpocket_buf_4 xbuf_4.n 0 ddnwpsub l=1u w=1u"], "on buf_4, a plain buffer without pockets"),
    ([], ["xnpocket_nokit_4 xnokit_4.n 0 ddnwpsub l=1u w=1u"], "stands on no pocket of a measured cell"),
    ([], ["xnpocket_rcload xload_bsdrv_4.c 0 ddnwpsub l=1u w=1u"], "stands on no pocket of a measured cell"),
    (["xbuf_16"], [], "no instance xbuf_16"),
])
def test_prepare_that_fails(tmp_path, drop, add, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        prepared(tmp_path, bench=bench_with(tmp_path, drop, add))


@pytest.mark.parametrize("netlist, message", [
    (bench_netlist(own_lines({"CJP": None, "CJN": None})), "bsdrv_4's netlist carries no CJP or CJN"),
    (bench_netlist(own_lines({"CJN": None})), "no CJN in bsdrv_4"),
    (bench_netlist().replace("XMN0 net1 A VSS VSS sg13_hv_nmos w=3.99u", "XMN0 n A VSS VSS sg13_hv_nmos w=3.99u"),
     "buf_16 has N but no P, PP, NN"),
    (bench_netlist().replace(".SUBCKT bsee_4", ".SUBCKT nokit_4"), "no subcircuit bsee_4"),
])
def test_prepare_on_a_netlist_that_fails(tmp_path, netlist, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        prepared(tmp_path, netlist=netlist)


# Figures of a finished run

def figure_names(cell):
    names = {f"{cell}_{level}_y_error_pct" for level in start_up.LEVELS}
    if cell in PLAIN:
        return names
    names |= {f"{cell}_low_p_from_vss_v", f"{cell}_high_n_from_vdd_v", f"{cell}_high_p_level_v"}
    names |= {f"{cell}_{level}_{pocket}_forward_{phase}_{unit}" for level in start_up.LEVELS
              for pocket in ("p", "n") for phase in start_up.PHASES for unit in ("v", "pa")}
    names |= {f"{cell}_high_{pocket}_forward_edge_{unit}" for pocket in ("p", "n") for unit in ("v", "pa")}
    return names


def test_report_prints_both_levels(tmp_path, capsys):
    run_folder(tmp_path)
    status, printed, out, _ = run_report(tmp_path, capsys)
    assert status == 0
    assert set(printed) == figure_names(CELL)
    assert printed[f"{CELL}_high_p_level_v"] == pytest.approx(0.3)
    assert printed[f"{CELL}_high_p_forward_edge_v"] == pytest.approx(0.3)
    assert "P pocket after A's fall: P above VSS by 0.3 V at 3 us" in out
    assert printed[f"{CELL}_low_p_forward_ramp_v"] == pytest.approx(0.3)
    assert printed[f"{CELL}_low_p_forward_ramp_pa"] > 0
    assert "P above VSS by 0.3 V" in out and "fitted for reverse bias" in out


def test_report_on_every_kind_of_cell(tmp_path, capsys):
    run_folder(tmp_path, ALL_CELLS)
    status, printed, out, _ = run_report(tmp_path, capsys)
    assert status == 0
    assert set(printed) == {name for cell in ALL_CELLS for name in figure_names(cell)}
    for cell in ("bsconv_4", "bsee_4"):
        assert printed[f"{cell}_high_p_forward_edge_v"] == pytest.approx(0.3)
    assert [line for line in out.splitlines() if line.startswith("start_up: measuring")] == [
        f"start_up: measuring {cell}" for cell in ALL_CELLS]


def test_bootstrapped_driver_without_pocket_columns(tmp_path, capsys):
    run_folder(tmp_path, ALL_CELLS)
    write_run(tmp_path, "high", cell="bsconv_4", drop=start_up.NODES)
    status, printed, _, error = run_report(tmp_path, capsys)
    assert status == 1
    assert ("start_up_high_bsconv_4.txt has no column of P, PP, N or NN, which bsconv_4 has in the run's "
            "netlist") in error
    assert not [name for name in printed if name.startswith("bsconv_4_")]
    assert "bsee_4_high_p_forward_edge_v" in printed and "buf_4_high_y_error_pct" in printed


def test_plain_buffer_with_pocket_columns(tmp_path, capsys):
    run_folder(tmp_path, ALL_CELLS)
    write_run(tmp_path, "low", cell="buf_16")
    status, printed, _, error = run_report(tmp_path, capsys)
    assert status == 1
    assert "start_up_low_buf_16.txt has P, PP, N and NN, which buf_16 lacks in the run's netlist" in error
    assert not [name for name in printed if name.startswith("buf_16_")]


# P above VDD at bsconv_4's worst point, sized by the deck's isolbox on its P
P_ABOVE_VDD = [hold("p", 0.1 * US, 0.0), peak("p", 0.4 * US, 0.05), peak("vdd", 0.4 * US, -0.1)]


def test_schematic_driver_well_from_the_deck(tmp_path, capsys):
    run_folder(tmp_path, ALL_CELLS)
    write_run(tmp_path, "low", P_ABOVE_VDD, cell="bsconv_4")
    status, printed, out, _ = run_report(tmp_path, capsys)
    assert status == 0
    assert printed["bsconv_4_low_p_forward_ramp_v"] == pytest.approx(0.15)
    assert printed["bsconv_4_low_p_forward_ramp_pa"] > 0
    note = next(line for line in out.splitlines() if "bsconv_4 with A low, P pocket during" in line)
    assert "P above VDD by 0.15 V" in note and "dpwdnw (the run's isolbox element, l=14.29u w=6.66u)" in note


@pytest.mark.parametrize("change, count", [("drop", 0), ("repeat", 2)])
def test_schematic_driver_well_not_found_once(tmp_path, capsys, change, count):
    run_folder(tmp_path, ALL_CELLS)
    write_run(tmp_path, "low", P_ABOVE_VDD, cell="bsconv_4")
    if change == "drop":
        deck = tmp_path / start_up.RUN_DECK
        deck.write_text("\n".join(line for line in deck.read_text().splitlines()
                                  if not line.startswith("xppocket_bsconv_4")) + "\n")
    else:
        netlist = tmp_path / start_up.NETLIST
        added = "XCJX P VDD VSS isolbox l=1u w=1u\nXMCP P INB P P"
        netlist.write_text(netlist.read_text().replace("XMCP P INB P P", added, 1))
    status, printed, _, error = run_report(tmp_path, capsys)
    assert status == 1
    assert f"bsconv_4: junction currents: {count} isolbox elements on P in the run's netlist and deck" in error
    assert "bsconv_4_low_p_forward_ramp_v" in printed and "bsconv_4_low_p_forward_ramp_pa" not in printed


def test_well_current_takes_the_run_element(tmp_path, capsys):
    run_folder(tmp_path)
    resized = {"p": pockets.Pocket(20.0, 7.0), "n": SIZES["n"]}
    (tmp_path / start_up.NETLIST).write_text(start_up.swap_junctions(OWN.read_text(), CELL, resized)[0])
    write_run(tmp_path, "low", [hold("p", 0.1 * US, 0.0), peak("p", 0.4 * US, 0.05), peak("vdd", 0.4 * US, -0.1)])
    status, printed, out, _ = run_report(tmp_path, capsys)
    assert status == 0
    assert printed[f"{CELL}_low_p_forward_ramp_v"] == pytest.approx(0.15)
    assert "P above VDD by 0.15 V" in out
    assert "dpwdnw (the run's isolbox element, l=20.000u w=7.000u)" in out


def printed_element(note):
    """The kit element's diodes, tlev and sizes as a worst point's line prints them."""
    antenna = re.search(r"dantenna \(([\d.]+) um2 and ([\d.]+) um in (\d+) diffusion", note)
    if antenna:
        return ANTENNA, 0, {"area": float(antenna[1]), "perimeter": float(antenna[2]), "corners": 4 * int(antenna[3])}
    well = re.search(r"ddnwpsub element, l=([\d.]+)u w=([\d.]+)u", note)
    assert well, f"no dantenna or ddnwpsub size in {note!r}"
    length, width = float(well[1]), float(well[2])
    return DDNWPSUB, 2, {"area": length * width, "perimeter": 2 * (length + width)}


# The printed current at a worst point against the diode equation at the printed sizes
@pytest.mark.parametrize("level, changes, pocket, junction", [
    ("low", [], "p", P_VSS),
    ("high", [peak("vdd", 0.5 * US, -0.2), peak("n", 0.5 * US, -0.3), peak("nn", 0.5 * US, -0.25)], "n", VSS_N),
])
def test_printed_forward_current(tmp_path, capsys, level, changes, pocket, junction):
    run_folder(tmp_path)
    write_run(tmp_path, level, changes)
    status, printed, out, _ = run_report(tmp_path, capsys)
    assert status == 0
    volts = printed[f"{CELL}_{level}_{pocket}_forward_ramp_v"]
    assert volts == pytest.approx(0.3)
    note = next(line for line in out.splitlines() if f"A {level}, {pocket.upper()} pocket during" in line)
    assert f"{junction} by 0.3 V" in note
    diodes, tlev, sizes = printed_element(note)
    hand = diode_equation(volts, TEMPERATURE, diodes, tlev, sizes) * 1e12
    figure = printed[f"{CELL}_{level}_{pocket}_forward_ramp_pa"]
    print(f"{junction} by {volts:.4g} V at {TEMPERATURE} C: printed {figure:.4g} pA, hand calculation {hand:.4g} pA")

    # Allow 10%. The series resistances and the edge's own emission coefficient in its temperature
    # law, which the equation leaves out, move the current by under 1% here, and a factor of 2 still fails.
    assert figure == pytest.approx(hand, rel=0.1)


def test_missing_waveform_file(tmp_path, capsys):
    run_folder(tmp_path)
    (tmp_path / f"start_up_high_{CELL}.txt").unlink()
    status, printed, _, error = run_report(tmp_path, capsys)
    assert status == 1 and not printed
    assert "No such file" in error


def test_deck_without_a_level(tmp_path, capsys):
    run_folder(tmp_path)
    deck = tmp_path / start_up.RUN_DECK
    deck.write_text("\n".join(line for line in deck.read_text().splitlines()
                              if not line.startswith("wrdata start_up_high")) + "\n")
    status, _, _, error = run_report(tmp_path, capsys)
    assert status == 1
    assert "no run of bsdrv_4 with A high" in error


def test_deck_whose_wrdata_names_no_file(tmp_path, capsys):
    run_folder(tmp_path)
    deck = tmp_path / start_up.RUN_DECK
    deck.write_text("\n".join("wrdata" if line.startswith("wrdata") else line
                              for line in deck.read_text().splitlines()) + "\n")
    status, printed, _, error = run_report(tmp_path, capsys)
    assert status == 1 and not printed
    assert "no wrdata line writes" in error


def test_garbled_line(tmp_path, capsys):
    run_folder(tmp_path)
    write_run(tmp_path, "low", garble=40)
    status, printed, _, error = run_report(tmp_path, capsys)
    assert status == 1 and not printed
    assert "not a number" in error


@pytest.mark.parametrize("column", ["vdd", "y", "pp", "nn"])
def test_missing_column(tmp_path, capsys, column):
    run_folder(tmp_path)
    write_run(tmp_path, "high", drop=[column])
    status, printed, _, error = run_report(tmp_path, capsys)
    assert status == 1 and not printed
    assert "no column" in error


def test_missing_netlist(tmp_path, capsys):
    run_folder(tmp_path)
    (tmp_path / start_up.NETLIST).unlink()
    status, printed, _, error = run_report(tmp_path, capsys)
    assert status == 1
    assert start_up.NETLIST in error and "the voltages follow" in error
    assert f"{CELL}_low_p_forward_ramp_v" in printed


def test_deck_that_includes_another_netlist(tmp_path, capsys):
    run_folder(tmp_path)
    deck = tmp_path / start_up.RUN_DECK
    deck.write_text(deck.read_text().replace(f".include {start_up.NETLIST}", ".include cells.spice"))
    status, printed, _, error = run_report(tmp_path, capsys)
    assert status == 1
    assert f"no .include {start_up.NETLIST}" in error
    assert not any(name.endswith("_pa") for name in printed)


def test_failed_second_simulation(tmp_path, capsys, monkeypatch):
    run_folder(tmp_path)
    monkeypatch.setattr(start_up, "diode_line", lambda index, junction, size: f"xj{index} j{index} 0 nokit_diode")
    status, printed, _, error = run_report(tmp_path, capsys)
    assert status == 1
    assert "simulation failed" in error
    assert not any(name.endswith("_pa") for name in printed)


# Command, as signoff starts it for one corner

def command_folder(folder, netlist=None, header=None):
    """Files and settings of one command run at tt, with ngspice reading the kit's start-up file."""
    run = folder / "run"
    run.mkdir()
    (run / "cells.spice").write_text(bench_netlist() if netlist is None else netlist)
    lines = spice.kit_header("tt", CORNER) if header is None else header
    (run / "header.spice").write_text("\n".join(lines) + "\n")
    init = folder / "spice"
    init.mkdir()
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", init / ".spiceinit")
    settings = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_VDD=str(SUPPLY), SIGNOFF_TEMP=str(TEMPERATURE),
                    SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(run / "cells.spice"),
                    SIGNOFF_CORNER="tt", SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2")
    return run, settings


def run_command(settings, capsys, bench=DECK, layouts=LAYOUTS):
    status = start_up.main([str(bench), "--layouts", str(layouts)], settings)
    output = capsys.readouterr()
    return status, printed_figures(output), output.out, output.err


def test_command_runs_the_bench_on_the_swapped_netlist(tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    run, settings = command_folder(tmp_path)
    status, printed, out, _ = run_command(settings, capsys)
    assert status == 0
    assert set(printed) == {name for cell in ALL_CELLS for name in figure_names(cell)}
    for cell in ALL_CELLS:
        assert printed[f"{cell}_low_y_error_pct"] < 5 and printed[f"{cell}_high_y_error_pct"] < 5
    assert re.search(r"ngspice took [\d.]+ s", out)

    # Check that bsee_4's waveform files keep P1 and N1
    for level in start_up.LEVELS:
        columns = (run / f"start_up_{level}_bsee_4.txt").read_text().split("\n", 1)[0].split()
        assert {"v(xbsee_4.p1)", "v(xbsee_4.n1)"} <= set(columns)

    # Check the elements against the drawn pockets and the deck against the header
    drawn = pockets.drawn(LAYOUTS / f"{CELL}.gds", CELL)
    netlist = (run / start_up.NETLIST).read_text().splitlines()
    assert f"XCJP p VDD VSS isolbox {drawn['p'].element()}" in netlist
    assert f"XCJN n VSS ddnwpsub {drawn['n'].element()}" in netlist
    deck = (run / start_up.RUN_DECK).read_text().splitlines()
    assert deck[0] == "start_up"
    assert deck[1:deck.index(f".include {start_up.NETLIST}")] == (run / "header.spice").read_text().splitlines()


def test_command_without_a_capacitor(tmp_path, capsys):
    run, settings = command_folder(tmp_path, netlist=bench_netlist(own_lines({"CJN": None})))
    status, printed, _, error = run_command(settings, capsys)
    assert status == 1 and not printed
    assert "no CJN in bsdrv_4" in error
    assert not (run / start_up.RUN_LOG).exists()


def test_command_whose_simulation_fails(tmp_path, capsys):
    header = [".lib /nonexistent/nokit.lib mos_tt", ".temp 25", ".param vdd=1.5"]
    run, settings = command_folder(tmp_path, header=header)
    status, printed, _, error = run_command(settings, capsys)
    assert status == 1 and not printed
    assert "ngspice" in error and start_up.RUN_LOG in error


def test_command_whose_simulation_reports_an_error(tmp_path, capsys):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\necho 'Error: no such vector v(xbsdrv_4.pp)'\nexit 0\n")
    (tools / "ngspice").chmod(0o755)
    run, settings = command_folder(tmp_path)
    settings["PATH"] = f"{tools}:{settings['PATH']}"
    status, printed, _, error = run_command(settings, capsys)
    assert status == 1 and not printed
    assert "ngspice reported 'Error: no such vector v(xbsdrv_4.pp)'" in error


def test_command_whose_measurement_fails(tmp_path, capsys):
    bench = tmp_path / "start_up.sp"
    bench.write_text(DECK.read_text().replace("tran 1n 3u 0 2n uic", "tran 1n 1.5u 0 2n uic"))
    run, settings = command_folder(tmp_path)
    status, printed, _, error = run_command(settings, capsys, bench=bench)
    assert status == 1 and not printed
    assert "not over 1 us" in error


def test_command_without_the_layout(tmp_path, capsys):
    run, settings = command_folder(tmp_path)
    status, _, _, error = run_command(settings, capsys, layouts=tmp_path / "nokit")
    assert status == 1
    assert "bsdrv_4.gds: no such file" in error


@pytest.mark.parametrize("name", ["SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_setting(tmp_path, capsys, name):
    run, settings = command_folder(tmp_path)
    del settings[name]
    status, _, _, error = run_command(settings, capsys)
    assert status == 1
    assert name in error


@pytest.mark.parametrize("name", ["header.spice", "cells.spice"])
def test_missing_file_of_a_setting(tmp_path, capsys, name):
    run, settings = command_folder(tmp_path)
    (run / name).unlink()
    status, _, _, error = run_command(settings, capsys)
    assert status == 1
    assert name in error and "No such file" in error


def test_garbled_temperature(tmp_path, capsys):
    run, settings = command_folder(tmp_path)
    settings["SIGNOFF_TEMP"] = "25C"
    status, _, _, error = run_command(settings, capsys)
    assert status == 1
    assert "SIGNOFF_TEMP is not a number" in error
