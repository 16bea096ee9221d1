# Driver bench post script tests

import math
from bisect import bisect_right
from dataclasses import dataclass, field

import pytest

from pokick import drivers
from pokick.measure import MeasureError

SUPPLY = 1.5
CELL = "bsdrv_4"
NS = 1e-9
EDGE = 0.1 * NS
RESPONSE = 0.2 * NS
SWING = 1 * NS
END = 4420 * NS
RISES = [(20 + 100 * cycle) * NS for cycle in range(5)]
FALLS = [(70 + 100 * cycle) * NS for cycle in range(4)] + [2420 * NS]
OXIDE_LIMIT = 3.3
SETTLED_SHARE = 0.01


@dataclass
class Driver:
    rises: list = field(default_factory=lambda: list(RISES))
    falls: list = field(default_factory=lambda: list(FALLS))
    rise_delay: float = 0.7 * NS
    fall_delay: float = 0.9 * NS
    y_low: float = 0.0
    leakage: float = 10e-6
    pulse: float = 2e-3
    below: float = 0.4
    above: float = 0.45
    slopes: dict = field(default_factory=lambda: {"p": 0.0, "pp": 0.0, "n": 0.0, "nn": 0.0})
    spikes: list = field(default_factory=list)
    first_rise_delay: float = 0.8 * NS
    first_fall_delay: float = 1.1 * NS
    start_low: dict = field(default_factory=lambda: {"p": 0.0, "pp": SUPPLY, "n": SUPPLY, "nn": SUPPLY})
    start_high: dict = field(default_factory=lambda: {"p": 0.05, "pp": 0.05, "n": SUPPLY, "nn": 0.0})
    high_fall: float = RISES[0]
    high_start: float = SUPPLY


def interpolate(points, moment):
    times = [time for time, _ in points]
    index = bisect_right(times, moment)
    if index == 0:
        return points[0][1]
    if index == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[index - 1], points[index]
    return v0 + (moment - t0) / (t1 - t0) * (v1 - v0)


def intervals(driver):
    """A's low and high stretches as (start, end, high), from the start of each edge."""
    edges = sorted([(moment, True) for moment in driver.rises] + [(moment, False) for moment in driver.falls])
    stretches, start, high = [], 0.0, False
    for moment, rising in edges:
        stretches.append((start, moment, high))
        start, high = moment, rising
    stretches.append((start, END, high))
    return stretches


def boosted(driver, node):
    """Breakpoints of one boosted node: at rest in one state, boosted and drifting in the other."""
    low_side = node in ("p", "pp")
    rest = {"p": 0.0, "pp": SUPPLY, "n": SUPPLY, "nn": 0.0}[node]
    level = -driver.below if low_side else SUPPLY + driver.above
    points = []
    for start, end, high in intervals(driver):
        boosting = high == low_side
        begin = start + RESPONSE + SWING if start > 0 else 0.0
        finish = end + RESPONSE if end < END else END
        if start == 0:
            points += [(begin, driver.start_low[node]), (finish, driver.start_low[node])]
        elif boosting:
            points += [(begin, level), (finish, level + driver.slopes[node] * (finish - begin))]
        else:
            points += [(begin, rest), (finish, rest)]
    return points


def second_input(driver):
    """The copy on the second input: high from the start, one fall, its nodes held at their start."""
    fall = driver.high_fall
    nodes = {f"{node}_high": [(0.0, value), (END, value)] for node, value in driver.start_high.items()}
    if fall is None:
        return dict(nodes, a_high=[(0.0, driver.high_start), (END, SUPPLY)], y_high=[(0.0, SUPPLY), (END, SUPPLY)])
    centre = fall + EDGE / 2 + driver.first_fall_delay
    nodes["a_high"] = [(0.0, driver.high_start), (fall, SUPPLY), (fall + EDGE, 0.0), (END, 0.0)]
    nodes["y_high"] = [(0.0, SUPPLY), (centre - EDGE, SUPPLY), (centre + EDGE, 0.0), (END, 0.0)]
    return nodes


def signals(driver):
    stretches = intervals(driver)
    a = [(0.0, 0.0)]
    y = [(0.0, driver.y_low)]
    current = [(0.0, -driver.leakage)]
    for start, _, high in stretches[1:]:
        a += [(start, 0.0 if high else SUPPLY), (start + EDGE, SUPPLY if high else 0.0)]
        shift = driver.rise_delay if high else driver.fall_delay
        if start == driver.rises[0]:
            shift = driver.first_rise_delay
        centre = start + EDGE / 2 + shift
        y += [(centre - EDGE, driver.y_low if high else SUPPLY), (centre + EDGE, SUPPLY if high else driver.y_low)]
        if high:
            current += [(start + 0.3 * NS, -driver.leakage), (start + 1.3 * NS, -driver.leakage - driver.pulse),
                        (start + 2.3 * NS, -driver.leakage)]
    a.append((END, a[-1][1]))
    y.append((END, y[-1][1]))
    current.append((END, -driver.leakage))
    inb = [(moment, SUPPLY - value) for moment, value in a]
    nodes = {"a": a, "y": y, "current": current, "inb": inb}
    nodes.update({node: boosted(driver, node) for node in ("p", "pp", "n", "nn")})
    nodes.update(second_input(driver))
    for node, moment, value in driver.spikes:
        points = nodes[node]
        around = [(moment - 1e-12, interpolate(points, moment - 1e-12)), (moment, value),
                  (moment + 1e-12, interpolate(points, moment + 1e-12))]
        nodes[node] = sorted(points + around)
    return nodes


# Leave out the second simulation, which needs a netlist, and k, which needs INB to lag
# A as a real inverter does; tests/test_charge_sharing.py measures both on the bench
@pytest.fixture(autouse=True)
def waveforms_only(monkeypatch):
    monkeypatch.setattr(drivers, "SECOND_SIMULATIONS", [])
    monkeypatch.setattr(drivers, "PLAIN_SECOND_SIMULATIONS", [])
    monkeypatch.setattr(drivers, "BOOTSTRAPPED_MEASUREMENTS",
                        [measurement for measurement in drivers.BOOTSTRAPPED_MEASUREMENTS
                         if measurement is not drivers.boost_ratios])


def write_run(folder, driver=None, cell=CELL, drop=None, garble=None):
    nodes = signals(driver or Driver())
    names = drivers.columns_of(cell)
    keys = [key for key in names if key != drop]
    times = sorted({float(f"{moment:.12e}") for key in keys for moment, _ in nodes[key]})
    lines = [" ".join(["time"] + [names[key] for key in keys])]
    for moment in times:
        values = [moment] + [interpolate(nodes[key], moment) for key in keys]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    if garble:
        lines[garble] = lines[garble].rsplit(" ", 1)[0] + " 1.5e-0x"
    path = folder / f"drivers_{cell}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def measured(folder, driver=None, cell=CELL):
    path = write_run(folder, driver, cell)
    return drivers.measure_run(drivers.read_run(path, SUPPLY))


def run_main(folder, capsys):
    status = drivers.main({"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(SUPPLY)})
    output = capsys.readouterr()
    printed = {}
    for line in output.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return status, printed, output.err


def holds(value, limit):
    return value <= limit


# Hand checks

def test_hand_check_of_delay_power_and_droop(tmp_path):
    driver = Driver(slopes={"p": 2e3, "pp": 5e3, "n": 1e3, "nn": -3e3})
    figures = measured(tmp_path, driver)
    print(f"figures: {figures}")

    # Take the delays from the 50% points of the drawn ramps
    assert figures["rise_ns"] == pytest.approx(0.7, abs=1e-6)
    assert figures["fall_ns"] == pytest.approx(0.9, abs=1e-6)

    # Charge one cycle by 2 pC of pulse and 10 uA for 100 ns, from 1.5 V
    assert figures["energy_pj"] == pytest.approx(1.5 * (2.0 + 1.0), rel=1e-6)
    assert figures["power_uw"] == pytest.approx(4.5e-12 / 100e-9 * 1e6, rel=1e-6)
    assert figures["pdp_fj"] == pytest.approx(45 * 0.9, rel=1e-6)

    # Boost at 200 ns into each hold, after 199 ns of drift
    assert figures["boost_neg_mv"] == pytest.approx(400 - 5e3 * 198.85e-9 * 1e3, abs=1e-3)
    assert figures["boost_pos_mv"] == pytest.approx(450 - 3e3 * 198.85e-9 * 1e3, abs=1e-3)

    # Drift of 5 mV/us towards VSS is a positive droop, and N rising away from VDD a negative one
    assert figures["droop_p_mv_per_us"] == pytest.approx(2.0, rel=1e-6)
    assert figures["droop_pp_mv_per_us"] == pytest.approx(5.0, rel=1e-6)
    assert figures["droop_n_mv_per_us"] == pytest.approx(-1.0, rel=1e-6)
    assert figures["droop_nn_mv_per_us"] == pytest.approx(3.0, rel=1e-6)
    assert figures["droop_mv_per_us"] == pytest.approx(5.0, rel=1e-6)


def test_quiet_pockets_and_peaks(tmp_path):
    figures = measured(tmp_path)

    # Read the second copy's P, which rests above VSS from the DC state with A high
    assert figures["forward_p_v"] == pytest.approx(Driver().start_high["p"], abs=1e-9)
    assert figures["forward_n_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["nn_peak_v"] == pytest.approx(SUPPLY + 0.45)
    assert figures["pp_peak_v"] == pytest.approx(SUPPLY + 0.4)


def test_baseline_has_no_boost_figures(tmp_path):
    figures = measured(tmp_path, cell="buf_4")
    assert set(figures) == {"rise_ns", "fall_ns", "power_uw", "energy_pj", "pdp_fj"}
    assert figures["fall_ns"] == pytest.approx(0.9, abs=1e-6)


# Droop

@pytest.mark.parametrize("slopes, worst, value", [
    ({"p": 6e3, "pp": 1e3, "n": -1e3, "nn": -1e3}, "p", 6.0),
    ({"p": 1e3, "pp": 6e3, "n": -1e3, "nn": -1e3}, "pp", 6.0),
    ({"p": 1e3, "pp": 1e3, "n": -6e3, "nn": -1e3}, "n", 6.0),
    ({"p": 1e3, "pp": 1e3, "n": -1e3, "nn": -6e3}, "nn", 6.0),
])
def test_droop_picks_the_worst_node(tmp_path, slopes, worst, value):
    figures = measured(tmp_path, Driver(slopes=slopes))
    print(f"{worst} droops most: {figures['droop_mv_per_us']:.4g} mV/us")
    assert figures[f"droop_{worst}_mv_per_us"] == pytest.approx(value)
    assert figures["droop_mv_per_us"] == pytest.approx(value)


def test_droop_of_a_deepening_boost_is_negative(tmp_path):
    figures = measured(tmp_path, Driver(slopes={"p": -2e3, "pp": -2e3, "n": 4e3, "nn": 3e3}))
    assert figures["droop_nn_mv_per_us"] == pytest.approx(-3.0)
    assert figures["droop_n_mv_per_us"] == pytest.approx(-4.0)
    assert figures["droop_mv_per_us"] == pytest.approx(-2.0)


# Boost settling

def moving(node, moved_mv, towards_rail):
    """Slopes that move one boosted node by moved_mv in 50 ns, towards its rail or away."""
    sign = 1 if node == "pp" else -1
    slope = moved_mv * 1e-3 / 50e-9 * sign * (1 if towards_rail else -1)
    return {"p": 0.0, "pp": 0.0, "n": 0.0, "nn": 0.0, node: slope}


@pytest.mark.parametrize("node", ["pp", "nn"])
def test_drooping_boost_is_read_and_left_to_the_droop_row(tmp_path, node):
    figures = measured(tmp_path, Driver(slopes=moving(node, 16.0, towards_rail=True)))
    print(f"{node} droops 16 mV in 50 ns: {figures[f'droop_{node}_mv_per_us']:.4g} mV/us")
    assert figures[f"droop_{node}_mv_per_us"] == pytest.approx(320.0, rel=1e-6)
    assert figures["droop_mv_per_us"] == pytest.approx(320.0, rel=1e-6)


@pytest.mark.parametrize("node", ["pp", "nn"])
@pytest.mark.parametrize("moved_mv, settles", [(14.0, True), (16.0, False)])
def test_boost_that_still_deepens(tmp_path, node, moved_mv, settles):
    slopes = moving(node, moved_mv, towards_rail=False)
    print(f"{node} deepens {moved_mv} mV in 50 ns, against 15 mV")
    if settles:
        measured(tmp_path, Driver(slopes=slopes))
    else:
        with pytest.raises(MeasureError, match="still deepens"):
            measured(tmp_path, Driver(slopes=slopes))


# Deepen PP from -0.1 V by exactly 1% of the 1.5 V supply. Levels under 0.125 V keep the
# subtraction exact: -0.1 less the double nearest 0.015 is the double nearest -0.115,
# and both survive the 13 digits of the waveform file.
@pytest.mark.parametrize("lowest, settles", [(-0.115, True), (-0.115001, False)])
def test_boost_that_deepens_by_exactly_the_settling_share(tmp_path, lowest, settles):
    threshold = drivers.SETTLED * SUPPLY
    driver = Driver(below=0.1, spikes=[("pp", 600 * NS, lowest)])
    print(f"PP deepens from -0.1 V to {lowest} V in the window, against {threshold * 1e3:.6g} mV")
    if settles:
        assert -0.1 - lowest == threshold
        assert measured(tmp_path, driver)["boost_neg_mv"] == pytest.approx(100.0)
    else:
        with pytest.raises(MeasureError, match="still deepens"):
            measured(tmp_path, driver)


# Put Y off its rail 20 ns before the read of each hold's boost
@pytest.mark.parametrize("moment, rail", [(600 * NS, SUPPLY), (2600 * NS, 0.0)])
@pytest.mark.parametrize("share, settles", [(0.009, True), (0.011, False)])
def test_boost_read_before_y_settles(tmp_path, moment, rail, share, settles):
    off = share * SUPPLY if rail == 0.0 else rail - share * SUPPLY
    driver = Driver(spikes=[("y", moment, off)])
    print(f"Y at {off:.4g} V at {moment * 1e9:.0f} ns, {share:.1%} of the supply off {rail} V")
    if settles:
        measured(tmp_path, driver)
    else:
        with pytest.raises(MeasureError, match="before Y settles"):
            measured(tmp_path, driver)


# Output settling before the measured edges

@pytest.mark.parametrize("share, settles", [(0.009, True), (0.011, False)])
def test_output_settles_before_the_edge(tmp_path, share, settles):
    driver = Driver(y_low=share * SUPPLY)
    if settles:
        measured(tmp_path, driver)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            measured(tmp_path, driver)


# Pocket forward bias

@pytest.mark.parametrize("spikes, p_pocket, n_pocket", [
    ([("p", 3000 * NS, 0.3), ("n", 1000 * NS, SUPPLY - 0.2)], 0.3, 0.2),
    ([("p", 3000 * NS, 0.2), ("n", 1000 * NS, SUPPLY - 0.3)], 0.2, 0.3),
    ([("pp", 1000 * NS, -0.7), ("nn", 3000 * NS, SUPPLY + 0.45 + 0.2)], 0.3, 0.2),
    ([("pp", 1000 * NS, -0.6), ("nn", 3000 * NS, SUPPLY + 0.45 + 0.3)], 0.2, 0.3),
])
def test_forward_bias_picks_the_worst_junction(tmp_path, spikes, p_pocket, n_pocket):
    figures = measured(tmp_path, Driver(spikes=spikes))
    print(f"P pocket {figures['forward_p_v']:.4g} V, N pocket {figures['forward_n_v']:.4g} V")
    assert figures["forward_p_v"] == pytest.approx(p_pocket)
    assert figures["forward_n_v"] == pytest.approx(n_pocket)
    assert figures["forward_bias_v"] == pytest.approx(max(p_pocket, n_pocket))


# The copy on the second input falls from the DC state with P above VSS, so its
# junctions count as well, whichever copy is the worse
@pytest.mark.parametrize("main, high", [(0.25, 0.35), (0.35, 0.25)])
def test_forward_bias_takes_the_worse_copy(tmp_path, main, high):
    spikes = [("p", 3000 * NS, main), ("p_high", 1000 * NS, high)]
    figures = measured(tmp_path, Driver(spikes=spikes))
    print(f"main copy {main} V, second copy {high} V, P pocket {figures['forward_p_v']:.4g} V")
    assert figures["forward_p_v"] == pytest.approx(max(main, high))
    assert figures["forward_bias_v"] == pytest.approx(max(main, high))


@pytest.mark.parametrize("main, high", [(0.15, 0.3), (0.3, 0.15)])
def test_forward_bias_takes_the_worse_copy_of_the_n_pocket(tmp_path, main, high):
    spikes = [("n", 1000 * NS, SUPPLY - main), ("n_high", 3000 * NS, SUPPLY - high)]
    figures = measured(tmp_path, Driver(spikes=spikes))
    assert figures["forward_n_v"] == pytest.approx(max(main, high))


# Oxide peaks

@pytest.mark.parametrize("node", ["n", "nn"])
@pytest.mark.parametrize("peak, within", [(3.2999, True), (3.3001, False)])
def test_high_side_peak_against_the_rating(tmp_path, node, peak, within):
    moment = 3000 * NS if node == "nn" else 1000 * NS
    figures = measured(tmp_path, Driver(spikes=[(node, moment, peak)]))
    print(f"{node} peaks at {figures['nn_peak_v']:.5f} V")
    assert figures["nn_peak_v"] == pytest.approx(peak, abs=1e-9)
    assert holds(figures["nn_peak_v"], OXIDE_LIMIT) is within


@pytest.mark.parametrize("node", ["p", "pp"])
@pytest.mark.parametrize("peak, within", [(3.2999, True), (3.3001, False)])
def test_low_side_peak_against_the_rating(tmp_path, node, peak, within):
    figures = measured(tmp_path, Driver(spikes=[(node, 1000 * NS, SUPPLY - peak)]))
    print(f"{node} falls {figures['pp_peak_v']:.5f} V below VDD")
    assert figures["pp_peak_v"] == pytest.approx(peak, abs=1e-9)
    assert holds(figures["pp_peak_v"], OXIDE_LIMIT) is within


@pytest.mark.parametrize("low, high", [("n", "nn"), ("nn", "n")])
def test_peak_picks_the_higher_node(tmp_path, low, high):
    spikes = [(low, 3000 * NS, 2.5), (high, 3500 * NS, 2.7)]
    assert measured(tmp_path, Driver(spikes=spikes))["nn_peak_v"] == pytest.approx(2.7)


# Input pattern

def test_hold_out_of_step_with_the_period(tmp_path):
    driver = Driver(rises=RISES[:-1] + [RISES[-1] + 30 * NS])
    with pytest.raises(MeasureError, match="not one period"):
        measured(tmp_path, driver)


def test_two_periodic_cycles_and_a_hold_are_enough(tmp_path):
    driver = Driver(rises=RISES[:3], falls=FALLS[:2] + [2220 * NS])
    figures = measured(tmp_path, driver)
    print(f"three rises: rise {figures['rise_ns']:.4g} ns, fall {figures['fall_ns']:.4g} ns")
    assert figures["fall_ns"] == pytest.approx(0.9, abs=1e-6)


def test_one_periodic_cycle_is_too_few(tmp_path):
    driver = Driver(rises=RISES[:2], falls=FALLS[:1] + [2120 * NS])
    with pytest.raises(MeasureError, match="rises 2 times"):
        measured(tmp_path, driver)


HOLD_START = 30 * NS


def hold_pattern(hold_end):
    """A with rises 10 ns apart, the last one held high from HOLD_START, as sample lists.

    The last rise's 50% point and the hold's 99% point lie on samples, so that
    find_edges returns those sample times unrounded.
    """
    high, low = SUPPLY, 0.0
    points = [(0.0, low)]
    for start in (10 * NS, 20 * NS):
        points += [(start - 0.5 * NS, low), (start + 0.5 * NS, high), (start + 4.5 * NS, high), (start + 5.5 * NS, low)]
    points += [(HOLD_START - 0.5 * NS, low), (HOLD_START, SUPPLY / 2), (HOLD_START + 0.5 * NS, high),
               (hold_end - 1 * NS, high), (hold_end, (1 - drivers.SETTLED) * SUPPLY), (hold_end + 1 * NS, low),
               (hold_end + 500 * NS, low)]
    return [time for time, _ in points], [value for _, value in points]


def exact_hold_end():
    """The hold's end for which end less start is BOOST_READ in doubles, from the nearest few."""
    end = HOLD_START + drivers.BOOST_READ
    for _ in range(8):
        if end - HOLD_START == drivers.BOOST_READ:
            return end
        end = math.nextafter(end, 1.0 if end - HOLD_START < drivers.BOOST_READ else 0.0)
    raise AssertionError("no double end lies exactly BOOST_READ after the hold's start")


@pytest.mark.parametrize("extra, holds", [(0.0, False), (1e-12, True)])
def test_hold_as_long_as_the_boost_read(extra, holds):
    hold_end = exact_hold_end() + extra
    time, a = hold_pattern(hold_end)
    print(f"hold high from {HOLD_START * 1e9:.4g} ns for {(hold_end - HOLD_START) * 1e9:.6f} ns")
    if holds:
        edges = drivers.find_edges(time, a, SUPPLY)
        assert edges.hold_rise == HOLD_START
        assert edges.high_end - edges.hold_rise > drivers.BOOST_READ
    else:
        with pytest.raises(MeasureError, match="hold high lasts"):
            drivers.find_edges(time, a, SUPPLY)


def test_input_that_ends_high(tmp_path):
    driver = Driver(falls=FALLS[:-1])
    with pytest.raises(MeasureError, match="ends high"):
        measured(tmp_path, driver)


# Post script

def test_post_script_prints_every_driver(tmp_path, capsys):
    write_run(tmp_path)
    write_run(tmp_path, cell="buf_4")
    status, printed, _ = run_main(tmp_path, capsys)
    assert status == 0
    assert printed["buf_4_fall_ns"] == pytest.approx(0.9, abs=1e-5)
    assert printed["bsdrv_4_pp_peak_v"] == pytest.approx(1.9, abs=1e-5)
    assert not any(name.startswith("buf_4_boost") for name in printed)


def test_missing_waveform_file(tmp_path, capsys):
    status, printed, error = run_main(tmp_path, capsys)
    assert status == 1 and not printed
    assert "no drivers_CELL.txt" in error


def test_missing_supply(tmp_path, capsys):
    write_run(tmp_path)
    assert drivers.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_garbled_line(tmp_path, capsys):
    write_run(tmp_path, garble=40)
    status, _, error = run_main(tmp_path, capsys)
    assert status == 1
    assert "not a number" in error


@pytest.mark.parametrize("column", ["nn", "current"])
def test_missing_column(tmp_path, capsys, column):
    write_run(tmp_path, drop=column)
    status, printed, error = run_main(tmp_path, capsys)
    assert status == 1 and not printed
    assert "no column" in error


def test_one_bad_driver_fails_the_run(tmp_path, capsys):
    write_run(tmp_path, cell="buf_4")
    write_run(tmp_path, drop="p")
    status, printed, _ = run_main(tmp_path, capsys)
    assert status == 1
    assert "buf_4_rise_ns" in printed


# Measurement list

def test_measurement_that_repeats_a_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(drivers, "BOOTSTRAPPED_MEASUREMENTS", drivers.BOOTSTRAPPED_MEASUREMENTS + [drivers.peaks])
    with pytest.raises(MeasureError, match="second time"):
        measured(tmp_path)


# A failed second simulation keeps the first run's figures
def failing_second_simulation(run):
    raise MeasureError("no boost capacitor between INB and N")


def test_second_simulation_failure_keeps_the_first_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(drivers, "SECOND_SIMULATIONS", [failing_second_simulation])
    path = write_run(tmp_path)
    with pytest.raises(drivers.PartialMeasure, match="no boost capacitor") as caught:
        drivers.measure_run(drivers.read_run(path, SUPPLY))
    print(sorted(caught.value.figures))
    assert "boost_neg_mv" in caught.value.figures and "rise_ns" in caught.value.figures


def test_post_script_prints_the_first_figures_and_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(drivers, "SECOND_SIMULATIONS", [failing_second_simulation])
    write_run(tmp_path)
    status, printed, errors = run_main(tmp_path, capsys)
    print(errors)
    assert status == 1
    assert f"{CELL}_boost_neg_mv" in printed
    assert "the first run's figures follow" in errors


def failing_first_measurement(run):
    raise MeasureError("no edge")


def test_first_run_failure_is_no_partial_measure(tmp_path, monkeypatch):
    monkeypatch.setattr(drivers, "BOOTSTRAPPED_MEASUREMENTS", [failing_first_measurement])
    path = write_run(tmp_path)
    with pytest.raises(MeasureError, match="no edge") as caught:
        drivers.measure_run(drivers.read_run(path, SUPPLY))
    assert not isinstance(caught.value, drivers.PartialMeasure)


# First edges from the DC state

def test_first_edges_beside_the_settled_ones(tmp_path):
    figures = measured(tmp_path)
    print(f"first rise {figures['first_rise_ns']:.4g} ns, settled {figures['rise_ns']:.4g} ns; "
          f"first fall {figures['first_fall_ns']:.4g} ns, settled {figures['fall_ns']:.4g} ns")
    assert figures["first_rise_ns"] == pytest.approx(0.8, abs=1e-6)
    assert figures["first_fall_ns"] == pytest.approx(1.1, abs=1e-6)
    assert figures["rise_ns"] == pytest.approx(0.7, abs=1e-6)
    assert figures["fall_ns"] == pytest.approx(0.9, abs=1e-6)


# Keep each first edge apart from its settled edge whichever is the slower
@pytest.mark.parametrize("first_rise, first_fall", [(0.6, 0.85), (0.8, 1.05)])
def test_first_and_settled_edges_in_both_orders(tmp_path, first_rise, first_fall):
    driver = Driver(first_rise_delay=first_rise * NS, first_fall_delay=first_fall * NS)
    figures = measured(tmp_path, driver)
    assert figures["first_rise_ns"] == pytest.approx(first_rise, abs=1e-6)
    assert figures["first_fall_ns"] == pytest.approx(first_fall, abs=1e-6)
    assert figures["rise_ns"] == pytest.approx(0.7, abs=1e-6)
    assert figures["fall_ns"] == pytest.approx(0.9, abs=1e-6)


# Put Y off its rail where A leaves its own for the first edge
@pytest.mark.parametrize("node, rail", [("y", 0.0), ("y_high", SUPPLY)])
@pytest.mark.parametrize("share, settles", [(0.009, True), (0.011, False)])
def test_output_settles_before_the_first_edge(tmp_path, node, rail, share, settles):
    off = share * SUPPLY if rail == 0.0 else rail - share * SUPPLY
    departs = RISES[0] + SETTLED_SHARE * EDGE
    driver = Driver(spikes=[(node, departs, off)])
    print(f"{node} at {off:.4g} V as its input departs, {share:.1%} of the supply off {rail} V")
    if settles:
        measured(tmp_path, driver)
    else:
        with pytest.raises(MeasureError, match="not settled before the first"):
            measured(tmp_path, driver)


@pytest.mark.parametrize("share, starts", [(0.991, True), (0.989, False)])
def test_second_input_starts_high(tmp_path, share, starts):
    driver = Driver(high_start=share * SUPPLY)
    if starts:
        measured(tmp_path, driver)
    else:
        with pytest.raises(MeasureError, match="does not start on its rail"):
            measured(tmp_path, driver)


def test_second_input_that_never_falls(tmp_path):
    with pytest.raises(MeasureError, match="never falls"):
        measured(tmp_path, Driver(high_fall=None))


@pytest.mark.parametrize("column", ["a_high", "y_high", "nn_high"])
def test_missing_second_input_column(tmp_path, capsys, column):
    write_run(tmp_path, drop=column)
    status, printed, error = run_main(tmp_path, capsys)
    assert status == 1 and not printed
    assert "no column" in error


def test_post_script_prints_the_first_edges_of_both_copies(tmp_path, capsys):
    write_run(tmp_path)
    write_run(tmp_path, Driver(first_rise_delay=0.75 * NS, first_fall_delay=1.05 * NS), cell="bsee_4")
    write_run(tmp_path, cell="buf_4")
    status, printed, _ = run_main(tmp_path, capsys)
    assert status == 0
    assert printed["bsdrv_4_first_rise_ns"] == pytest.approx(0.8, abs=1e-5)
    assert printed["bsee_4_first_rise_ns"] == pytest.approx(0.75, abs=1e-5)
    assert printed["bsee_4_first_fall_ns"] == pytest.approx(1.05, abs=1e-5)
    assert printed["bsee_4_start_high_p_v"] == pytest.approx(0.05, abs=1e-9)
    assert not any(name.startswith("buf_4_first") or name.startswith("buf_4_start") for name in printed)


# Start point

def test_start_point_figures(tmp_path):
    figures = measured(tmp_path)
    assert figures["start_low_p_v"] == pytest.approx(0.0, abs=1e-12)
    assert figures["start_low_pp_v"] == pytest.approx(SUPPLY)
    assert figures["start_high_p_v"] == pytest.approx(0.05)
    assert figures["start_high_pp_v"] == pytest.approx(0.05)


@pytest.mark.parametrize("level", ["low", "high"])
@pytest.mark.parametrize("node", ["p", "pp", "n", "nn"])
@pytest.mark.parametrize("value, true_point", [(-0.009 * SUPPLY, True), (-0.011 * SUPPLY, False),
                                               (1.009 * SUPPLY, True), (1.011 * SUPPLY, False)])
def test_start_beyond_a_rail_is_a_false_point(tmp_path, level, node, value, true_point):
    driver = Driver()
    getattr(driver, f"start_{level}")[node] = value
    print(f"{node} starts at {value:.4g} V with A {level}")
    if true_point:
        measured(tmp_path, driver)
    else:
        with pytest.raises(MeasureError, match="false operating point"):
            measured(tmp_path, driver)


# Held levels where each hold ends, against the made-up ramps: P falls from 0.4 V below
# VSS at 50 mV/us and N from 0.45 V above VDD at 30 mV/us, both from a swing's end
def hand_held(level, slope, start):
    high_end = FALLS[-1] + SETTLED_SHARE * EDGE
    end = {"p": high_end, "n": END}[start]
    begin = {"p": RISES[-1], "n": FALLS[-1]}[start] + RESPONSE + SWING
    return (level - slope * (end - begin)) * 1e3


def test_held_levels_against_the_ramps(tmp_path):
    figures = measured(tmp_path, Driver(slopes={"p": 5e4, "pp": 0.0, "n": -3e4, "nn": 0.0}))
    print(f"held P {figures['held_p_mv']:.4f} mV, N {figures['held_n_mv']:.4f} mV")
    assert figures["held_p_mv"] == pytest.approx(hand_held(0.4, 5e4, "p"), rel=1e-4)
    assert figures["held_n_mv"] == pytest.approx(hand_held(0.45, 3e4, "n"), rel=1e-4)


@pytest.mark.parametrize("held, against, ratios", [
    ((600.0, 900.0), (300.0, 450.0), (2.0, 2.0)),
    ((300.0, 450.0), (600.0, 900.0), (0.5, 0.5)),
    ((600.0, 400.0), (1.01, 800.0), (600.0 / 1.01, 0.5)),
])
def test_held_ratios_in_both_orders(held, against, ratios):
    measured_figures = {"bsdrv_4": {"held_p_mv": held[0], "held_n_mv": held[1]},
                        "bsconv_4": {"held_p_mv": against[0], "held_n_mv": against[1]}}
    found = drivers.held_ratios(measured_figures)
    assert found == pytest.approx({"bsdrv_4_held_p_ratio": ratios[0], "bsdrv_4_held_n_ratio": ratios[1]})


def test_held_ratio_of_a_decayed_level_fails():
    with pytest.raises(MeasureError, match="under 1 mV"):
        drivers.held_ratios({"bsdrv_4": {"held_p_mv": 600.0, "held_n_mv": 900.0},
                             "bsconv_4": {"held_p_mv": 300.0, "held_n_mv": 0.99}})


def test_held_ratio_needs_both_drivers():
    assert drivers.held_ratios({"bsdrv_4": {"held_p_mv": 600.0, "held_n_mv": 900.0}}) == {}


def test_post_script_prints_the_held_ratios(tmp_path, capsys):
    write_run(tmp_path)
    write_run(tmp_path, Driver(below=0.2, above=0.3), cell="bsconv_4")
    status, printed, _ = run_main(tmp_path, capsys)
    assert status == 0
    assert printed["bsdrv_4_held_p_ratio"] == pytest.approx(2.0, rel=1e-4)
    assert printed["bsdrv_4_held_n_ratio"] == pytest.approx(1.5, rel=1e-4)
    assert (tmp_path / drivers.HOLD_PLOT).read_text().startswith("<svg")


# The load's plate

LOADS = {
    "extracted": (".subckt rcload A VSS\nX0 A__label0xt0 VSS__label1xt0 cap_cmim l=25.765u w=25.765u\n"
                  "Rw1 A A__label0xt0 998.657\nCw1 A__label0xt0 untied_substrate 4.6e-14\n.ends rcload\n",
                  "xload.a__label0xt0"),
    "schematic": ".subckt rcload A VSS\nXC1 A VSS cap_cmim w=25.765u l=25.765u m=1\n.ends\n",
    "stated": ".subckt rcload A VSS\nrwire A far 1k\ncplate far VSS 1p\n.ends\n",
}


@pytest.mark.parametrize("kind, plate", [("extracted", "xload.a__label0xt0"), ("schematic", "y"),
                                         ("stated", "xload.far")])
def test_plate_node(tmp_path, kind, plate):
    text = LOADS[kind][0] if isinstance(LOADS[kind], tuple) else LOADS[kind]
    (tmp_path / "cells.spice").write_text(text)
    assert drivers.plate_node(tmp_path / "cells.spice", "rcload") == plate


@pytest.mark.parametrize("text, message", [
    (".subckt rcload A VSS\nX0 A VSS cap_cmim l=1u w=1u\nX1 A VSS cap_cmim l=1u w=1u\n.ends\n", "plate is unknown"),
    (".subckt rcload A VSS\nrwire A far 1k\n.ends\n", "plate is unknown"),
    (".subckt other A VSS\nX0 A VSS cap_cmim l=1u w=1u\n.ends\n", "no complete subcircuit rcload"),
    (".subckt rcload A B VSS\nX0 A VSS cap_cmim l=1u w=1u\n.ends\n", "not A and VSS"),
])
def test_garbled_load(tmp_path, text, message):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(MeasureError, match=message):
        drivers.plate_node(tmp_path / "cells.spice", "rcload")


@pytest.mark.parametrize("lines, message", [([], "0 lines"), (["xload_buf_4 y_buf_4 0 rcload"] * 2, "2 lines")])
def test_load_line_of_the_run(tmp_path, lines, message):
    (tmp_path / "run.sp").write_text("\n".join(["title"] + lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        drivers.load_of(tmp_path / "run.sp", "buf_4")


# Delay at the capacitor against a hand calculation: Y ramps over 2 EDGE into 1 kOhm and
# 1 pF, and the plate crosses half its swing ln(RC (e^(T/RC) - 1) / T * 2) RC after the
# ramp starts, T after that ramp's own middle less T / 2
def hand_plate_delay(at_y):
    ramp, tau = 2 * EDGE, 1e-9
    after_start = tau * math.log(2 * tau / ramp * (math.exp(ramp / tau) - 1))
    return (at_y + after_start - ramp / 2) / NS


def test_capacitor_delay_against_the_load_rc(tmp_path):
    path = write_run(tmp_path, cell="buf_4")
    (tmp_path / "cells.spice").write_text(LOADS["stated"])
    (tmp_path / "run.sp").write_text("drivers\n.lib cornerCAP.lib cap_typ\n.param vdd=1.5\n.include cells.spice\n"
                                     "xload_buf_4 y_buf_4 0 rcload\n.end\n")
    run = drivers.read_run(path, SUPPLY)
    figures = drivers.plate_delays(run)
    print(f"capacitor rise {figures['cap_rise_ns']:.4f} ns, fall {figures['cap_fall_ns']:.4f} ns")
    assert figures["cap_rise_ns"] == pytest.approx(hand_plate_delay(0.7 * NS), rel=0.01)
    assert figures["cap_fall_ns"] == pytest.approx(hand_plate_delay(0.9 * NS), rel=0.01)
