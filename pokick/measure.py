# Waveform measurements

import math


class MeasureError(Exception):
    pass


# Waveform files

def read_wrdata(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")

    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: header is not 'time' and unique vector names: {lines[0]!r}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where {len(names)} are expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite: {line!r}")
        for name, value in zip(names, values):
            columns[name].append(value)

    time = columns["time"]
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


# Crossings

def crossing(time, values, level, direction, after=0.0):
    """Time of the first crossing of level in direction ('rise' or 'fall') after a time."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"unknown direction {direction!r}")
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if direction == "rise" and low < level <= high or direction == "fall" and low > level >= high:
            start = max(time[index - 1], after)
            share = (level - low) / (high - low)
            found = time[index - 1] + share * (time[index] - time[index - 1])
            if found >= start:
                return found
    raise MeasureError(f"waveform never {direction}s through {level:.4g} after {after:.4g} s")


def delay(time, source, target, supply, source_direction, target_direction, after, threshold=0.5):
    # Search both crossings from the edge's start, because a slow input can
    # let the output cross first and the delay be negative
    start = crossing(time, source, threshold * supply, source_direction, after)
    end = crossing(time, target, threshold * supply, target_direction, after)
    return end - start


def transition(time, values, supply, direction, after, lower=0.2, upper=0.8):
    if direction == "rise":
        first = crossing(time, values, lower * supply, "rise", after)
        second = crossing(time, values, upper * supply, "rise", first)
    else:
        first = crossing(time, values, upper * supply, "fall", after)
        second = crossing(time, values, lower * supply, "fall", first)
    return second - first


# Levels and integrals

def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s is outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def settled(time, values, target, supply, moment, tolerance=0.01):
    level = value_at(time, values, moment)
    if abs(level - target) > tolerance * supply:
        raise MeasureError(f"{level:.4g} V at {moment:.4g} s is not within {tolerance:.0%} of {target:.4g} V")
    return level


def integral(time, values, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} s to {end:.4g} s is outside the waveform")
    points = [(start, value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < end]
    points.append((end, value_at(time, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))

