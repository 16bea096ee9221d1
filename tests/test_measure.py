# Waveform measurement tests

import pytest

from pokick import measure
from pokick.measure import MeasureError

SUPPLY = 3.3


def ramp(start_level, end_level, start=1e-9, length=1e-9, stop=5e-9):
    """Time and values of one straight ramp between two flat stretches."""
    return [0.0, start, start + length, stop], [start_level, start_level, end_level, end_level]


# Delay threshold

@pytest.mark.parametrize("direction, reach, crosses", [
    ("rise", 0.5001, True), ("rise", 0.4999, False),
    ("fall", 0.4999, True), ("fall", 0.5001, False),
])
def test_delay_threshold(direction, reach, crosses):
    time = [0.0, 1e-9, 1.5e-9, 2e-9, 2.5e-9, 5e-9]
    source = [0.0, 0.0, SUPPLY / 2, SUPPLY, SUPPLY, SUPPLY]
    first = 0.0 if direction == "rise" else SUPPLY
    target = [first, first, first, first, reach * SUPPLY, reach * SUPPLY]
    print(f"output {direction}s to {reach:.2%} of the supply")
    if crosses:
        assert measure.delay(time, source, target, SUPPLY, "rise", direction, 0.0) > 0
    else:
        with pytest.raises(MeasureError, match="never"):
            measure.delay(time, source, target, SUPPLY, "rise", direction, 0.0)


def test_delay_value():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 6e-9]
    source = [0.0, 0.0, SUPPLY, SUPPLY, SUPPLY, SUPPLY]
    target = [SUPPLY, SUPPLY, SUPPLY, SUPPLY, 0.0, 0.0]
    assert measure.delay(time, source, target, SUPPLY, "rise", "fall", 0.0) == pytest.approx(2e-9)


# Slew thresholds

@pytest.mark.parametrize("direction, start_level, end_level, crosses", [
    ("rise", 0.0, 0.8001, True), ("rise", 0.0, 0.7999, False),
    ("rise", 0.1999, 1.0, True), ("rise", 0.2001, 1.0, False),
    ("fall", 1.0, 0.1999, True), ("fall", 1.0, 0.2001, False),
    ("fall", 0.8001, 0.0, True), ("fall", 0.7999, 0.0, False),
])
def test_slew_thresholds(direction, start_level, end_level, crosses):
    time, values = ramp(start_level * SUPPLY, end_level * SUPPLY)
    print(f"{direction} from {start_level:.2%} to {end_level:.2%}")
    if crosses:
        assert measure.transition(time, values, SUPPLY, direction, 0.0) > 0
    else:
        with pytest.raises(MeasureError):
            measure.transition(time, values, SUPPLY, direction, 0.0)


def test_slew_of_a_straight_ramp_is_sixty_percent():
    time, values = ramp(0.0, SUPPLY, length=1e-9)
    assert measure.transition(time, values, SUPPLY, "rise", 0.0) == pytest.approx(0.6e-9)
    time, values = ramp(SUPPLY, 0.0, length=1e-9)
    assert measure.transition(time, values, SUPPLY, "fall", 0.0) == pytest.approx(0.6e-9)


def test_never_crosses_is_an_error_not_zero():
    time, values = [0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0]
    with pytest.raises(MeasureError, match="never rises"):
        measure.transition(time, values, SUPPLY, "rise", 0.0)
    with pytest.raises(MeasureError, match="never"):
        measure.delay(time, values, values, SUPPLY, "rise", "fall", 0.0)


def test_crossing_before_the_window_is_not_taken():
    time, values = ramp(0.0, SUPPLY, start=1e-9)
    with pytest.raises(MeasureError):
        measure.crossing(time, values, SUPPLY / 2, "rise", after=1.6e-9)


def test_unknown_direction():
    with pytest.raises(MeasureError, match="direction"):
        measure.crossing([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# Settling and integrals

def test_settled_just_inside_and_past():
    time, values = [0.0, 1e-9], [0.0329, 0.0329]
    measure.settled(time, values, 0.0, SUPPLY, 0.5e-9)
    time, values = [0.0, 1e-9], [0.0331, 0.0331]
    with pytest.raises(MeasureError, match="not within"):
        measure.settled(time, values, 0.0, SUPPLY, 0.5e-9)


def test_integral_of_a_triangle():
    time, values = [0.0, 1e-9, 2e-9, 3e-9], [0.0, 0.0, 1e-3, 0.0]
    assert measure.integral(time, values, 0.0, 3e-9) == pytest.approx(1e-12)
    assert measure.integral(time, values, 1.5e-9, 2.5e-9) == pytest.approx(0.75e-12)


def test_integral_outside_the_waveform():
    with pytest.raises(MeasureError, match="outside"):
        measure.integral([0.0, 1e-9], [0.0, 0.0], 0.0, 2e-9)


# Waveform files

def write(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    path = write(tmp_path, " time v(a) i(vdd)\n 0 0 -1e-6\n 1e-9 3.3 -2e-6\n")
    columns = measure.read_wrdata(path)
    assert columns["v(a)"] == [0.0, 3.3]
    assert columns["i(vdd)"] == [-1e-6, -2e-6]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v(a) time\n0 0\n1 1\n", "header"),
    ("time v(a) v(a)\n0 0 0\n1 1 1\n", "header"),
    ("time v(a)\n0 0\n1e-9\n", "fields"),
    ("time v(a)\n0 0\n1e-9 3.3x\n", "not a number"),
    ("time v(a)\n0 0\n1e-9 nan\n", "not finite"),
    ("time v(a)\n0 0\n", "fewer than two"),
    ("time v(a)\n1e-9 0\n1e-9 1\n", "does not increase"),
])
def test_garbled_wrdata(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(write(tmp_path, text))


def test_missing_wrdata(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_negative_delay():
    time = [0.0, 1e-9, 1.2e-9, 1.3e-9, 3e-9, 5e-9]
    source = [0.0, 0.0, 0.2 * SUPPLY, 0.26 * SUPPLY, SUPPLY, SUPPLY]
    target = [SUPPLY, SUPPLY, SUPPLY, 0.0, 0.0, 0.0]
    crossing = 1.3e-9 + (0.5 - 0.26) / (1 - 0.26) * 1.7e-9
    assert measure.delay(time, source, target, SUPPLY, "rise", "fall", 0.0) == pytest.approx(1.25e-9 - crossing)
