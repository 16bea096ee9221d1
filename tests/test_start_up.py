# Start-up bench post script tests

import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from pokick import config, drivers, start_up
from pokick.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/boot15.toml"
DECK = ROOT / "benches/start_up.sp"
SCHEMATIC = ROOT / "cells/bsdrv_4/bsdrv_4.cdl"
SUPPLY = 1.5
TEMPERATURE = 25.0
CELL = "bsdrv_4"
US = 1e-6
RAMP = 1 * US
END = 3 * US
STEP = 10e-9
NEAR = 0.005
WIDTH = 0.1 * US

# Junction names as pokick.start_up prints them
P_VSS, P_PP, P_VDD = "P above VSS", "P above PP", "P above VDD"
VDD_N, NN_N, VSS_N = "VDD above N", "NN above N", "VSS above N"


def supply_points():
    return [(0.0, 0.0), (RAMP, SUPPLY), (END, SUPPLY)]


def nodes(level):
    """Breakpoints of a clean start: P clamped with A low, N clamped with A high, the other side floating."""
    if level == "low":
        return {
            "a": [(0.0, 0.0), (END, 0.0)],
            "vdd": supply_points(),
            "y": [(0.0, 0.0), (END, 0.0)],
            "p": [(0.0, 0.0), (0.4 * US, 0.3), (0.6 * US, 0.0), (END, 0.0)],
            "pp": supply_points(),
            "n": [(0.0, 0.0), (RAMP, SUPPLY - 0.2), (END, SUPPLY - 0.15)],
            "nn": [(0.0, 0.0), (RAMP, SUPPLY - 0.2), (END, SUPPLY - 0.15)],
        }
    return {
        "a": supply_points(),
        "vdd": supply_points(),
        "y": supply_points(),
        "p": [(0.0, 0.0), (0.9 * US, 0.35), (RAMP, 0.34), (END, 0.3)],
        "pp": [(0.0, 0.0), (0.9 * US, 0.35), (RAMP, 0.34), (END, 0.3)],
        "n": supply_points(),
        "nn": [(0.0, 0.0), (0.3 * US, 0.05), (0.5 * US, 0.0), (END, 0.0)],
    }


def interpolate(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (moment - t0) / (t1 - t0) * (v1 - v0)
    return points[-1][1]


def peak(node, moment, value):
    """A change that takes a node to value at moment and back onto its line 0.1 us either side."""
    return ("peak", node, moment, value)


def hold(node, start, value):
    """A change that takes a node to value at start, from its line 0.1 us before, and holds it."""
    return ("hold", node, start, value)


def changed(points, change):
    kind, _, moment, value = change
    before, after = max(moment - WIDTH, 0.0), min(moment + WIDTH, END)
    if kind == "hold":
        kept = [(time, volts) for time, volts in points if time < before]
        return kept + [(before, interpolate(points, before)), (moment, value), (END, value)]
    kept = [(time, volts) for time, volts in points if not before <= time <= after]
    added = [(before, interpolate(points, before)), (moment, value), (after, interpolate(points, after))]
    return sorted({round(time, 12): volts for time, volts in kept + added}.items())


def write_run(folder, level, changes=(), drop=None, garble=None, cell=CELL):
    series = nodes(level)
    for change in changes:
        series[change[1]] = changed(series[change[1]], change)
    names = start_up.columns_of(cell)
    keys = [key for key in names if key != drop]
    times = {round(index * STEP, 12) for index in range(int(round(END / STEP)) + 1)}
    times |= {round(time, 12) for key in keys for time, _ in series[key]}
    lines = [" ".join(["time"] + [names[key] for key in keys])]
    for moment in sorted(times):
        values = [moment] + [interpolate(series[key], moment) for key in keys]
        lines.append(" ".join(f"{value:.12e}" for value in values))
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


# Run folder as signoff leaves it, with the schematic as the netlist
def run_folder(folder):
    lines = [re.sub(r"^M", "XM", line) for line in SCHEMATIC.read_text().splitlines()]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")
    shutil.copy(DECK, folder / "run.sp")
    for level in start_up.LEVELS:
        write_run(folder, level)


def run_main(folder, capsys, environment=None):
    settings = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(SUPPLY), "SIGNOFF_TEMP": str(TEMPERATURE)}
    settings.update(environment or {})
    status = start_up.main({key: value for key, value in settings.items() if value is not None})
    output = capsys.readouterr()
    printed = {}
    for line in output.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    print(output.out, output.err)
    return status, printed, output.out, output.err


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
    rest = interpolate(nodes(level)[node], END)
    changes = [peak(node, 2.5 * US, rest + moved * SUPPLY)]
    if settles:
        start_up.levels(read(tmp_path, level, changes))
    else:
        with pytest.raises(MeasureError, match="too short"):
            start_up.levels(read(tmp_path, level, changes))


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
    _, body = start_up.read_subckt(SCHEMATIC.read_text(), CELL)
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


def test_junction_without_a_device():
    body = ["X1 p pp VSS p sg13_hv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=1u l=0.6u"]
    with pytest.raises(MeasureError, match="has no size"):
        start_up.junction_diffusion(body, start_up.JUNCTIONS[1])


def test_well_elements_of_the_bench():
    lines = DECK.read_text().splitlines()
    wells = {junction.diode: start_up.well_element(lines, CELL, junction)
             for junction in start_up.JUNCTIONS if junction.diode in start_up.WELLS}
    assert wells == {"dpwdnw": "l=14.29u w=6.66u", "ddnwpsub": "w=3.46u l=12.51u"}
    with pytest.raises(MeasureError, match="no isolbox"):
        start_up.well_element([line for line in lines if "isolbox" not in line], CELL, start_up.JUNCTIONS[4])


# Kit diode against the diode equation

K_OVER_Q = 8.617333262e-5
NOMINAL = 300.15
GAP = 1.11

# dantenna's three diodes in the kit: is, n, xti, isr, vj, m, and the size that multiplies them
ANTENNA = [
    (2.315e-19, 1.009, 5.039, 7.413e-19, 0.696, 0.3036, "area"),
    (3.851e-21, 1.022, 3.0, 1.011e-17, 0.598, 0.01923, "perimeter"),
    (6.502e-21, 1.0, 3.0, 0.0, 0.7, 0.5, "corners"),
]


def diode_equation(volts, celsius, sizes):
    """Diffusion and recombination current of SPICE's diode, with its temperature scaling."""
    kelvin = celsius + 273.15
    thermal = K_OVER_Q * kelvin
    ratio = kelvin / NOMINAL
    total = 0.0
    for saturation, emission, exponent, recombination, built_in, grading, size in ANTENNA:
        diffusion = saturation * math.exp((ratio - 1) * GAP / (emission * thermal)) * ratio ** (exponent / emission)
        generation = recombination * math.exp((ratio - 1) * GAP / (2 * thermal)) * ratio ** (exponent / 2)
        shape = ((1 - volts / built_in) ** 2 + 0.005) ** (grading / 2)
        total += sizes[size] * (diffusion * math.expm1(volts / (emission * thermal))
                                + generation * math.expm1(volts / (2 * thermal)) * shape)
    return total


def test_forward_current_against_the_diode_equation(tmp_path):
    volts, celsius = 0.5, -40.0
    junction = start_up.JUNCTIONS[0]
    simulated = start_up.forward_currents([(junction, (0.68, 4.68, 1), volts)], celsius, tmp_path)[0]
    hand = diode_equation(volts, celsius, {"area": 0.68, "perimeter": 4.68, "corners": 4})
    print(f"{junction.name} by {volts} V at {celsius} C: kit {simulated * 1e15:.4g} fA, hand {hand * 1e15:.4g} fA")
    assert 0.8 < simulated / hand < 1.25


# Post script

def test_post_script_prints_both_levels(tmp_path, capsys):
    run_folder(tmp_path)
    status, printed, out, _ = run_main(tmp_path, capsys)
    assert status == 0
    for level in start_up.LEVELS:
        for pocket in ("p", "n"):
            for phase in start_up.PHASES:
                assert f"{CELL}_{level}_{pocket}_forward_{phase}_v" in printed
                assert f"{CELL}_{level}_{pocket}_forward_{phase}_pa" in printed
    assert printed[f"{CELL}_high_p_level_v"] == pytest.approx(0.3)
    assert printed[f"{CELL}_low_p_forward_ramp_v"] == pytest.approx(0.3)
    assert printed[f"{CELL}_low_p_forward_ramp_pa"] > 0
    assert "P above VSS by 0.3 V" in out and "fitted for reverse bias" in out


def test_missing_waveform_file(tmp_path, capsys):
    run_folder(tmp_path)
    (tmp_path / f"start_up_high_{CELL}.txt").unlink()
    status, printed, _, error = run_main(tmp_path, capsys)
    assert status == 1 and not printed
    assert "No such file" in error


def test_deck_without_a_level(tmp_path, capsys):
    run_folder(tmp_path)
    deck = tmp_path / "run.sp"
    deck.write_text("\n".join(line for line in deck.read_text().splitlines()
                              if not line.startswith("wrdata start_up_high")) + "\n")
    status, _, _, error = run_main(tmp_path, capsys)
    assert status == 1
    assert "no run of bsdrv_4 with A high" in error


def test_garbled_line(tmp_path, capsys):
    run_folder(tmp_path)
    write_run(tmp_path, "low", garble=40)
    status, printed, _, error = run_main(tmp_path, capsys)
    assert status == 1 and not printed
    assert "not a number" in error


@pytest.mark.parametrize("column", ["vdd", "y", "pp", "nn"])
def test_missing_column(tmp_path, capsys, column):
    run_folder(tmp_path)
    write_run(tmp_path, "high", drop=column)
    status, printed, _, error = run_main(tmp_path, capsys)
    assert status == 1 and not printed
    assert "no column" in error


@pytest.mark.parametrize("name", ["SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_DIR"])
def test_missing_setting(tmp_path, capsys, name):
    run_folder(tmp_path)
    status, _, _, error = run_main(tmp_path, capsys, {name: None})
    assert status == 1
    assert name in error


def test_missing_netlist(tmp_path, capsys):
    run_folder(tmp_path)
    (tmp_path / "cells.spice").unlink()
    status, printed, _, error = run_main(tmp_path, capsys)
    assert status == 1
    assert "cells.spice" in error and "the voltages follow" in error
    assert f"{CELL}_low_p_forward_ramp_v" in printed


def test_failed_second_simulation(tmp_path, capsys, monkeypatch):
    run_folder(tmp_path)
    monkeypatch.setattr(start_up, "diode_line", lambda index, junction, size: f"xj{index} j{index} 0 nokit_diode")
    status, printed, _, error = run_main(tmp_path, capsys)
    assert status == 1
    assert "simulation failed" in error
    assert not any(name.endswith("_pa") for name in printed)
