"""Waveform measurements of the carrier benches: edges, frequency, duty and settling."""

import math


class MeasurementError(ValueError):
    pass


def _checked(time, value):
    if time is None or value is None:
        raise MeasurementError("no waveform")
    time, value = list(time), list(value)
    if len(time) != len(value):
        raise MeasurementError(f"{len(time)} times against {len(value)} values")
    if len(time) < 2:
        raise MeasurementError("a waveform needs two points at least")
    for number in time + value:
        if not isinstance(number, (int, float)) or isinstance(number, bool) or not math.isfinite(number):
            raise MeasurementError(f"waveform point {number!r} is not a finite number")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError("waveform time does not increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where the waveform crosses level, interpolated linearly, for edge 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge {edge!r} is neither rise nor fall")
    time, value = _checked(time, value)
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1] - level, value[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def periods(time, value, level, start=0.0):
    """(time of each period's end, period) between rising crossings after start."""
    edges = [moment for moment in crossings(time, value, level, "rise") if moment >= start]
    return [(later, later - earlier) for earlier, later in zip(edges, edges[1:])]


def pulses(time, value, level, start=0.0, stop=math.inf):
    """(rise, width) of each high pulse that both starts and ends between start and stop."""
    rises = [moment for moment in crossings(time, value, level, "rise") if start <= moment <= stop]
    falls = [moment for moment in crossings(time, value, level, "fall") if start <= moment <= stop]
    found = []
    for rise in rises:
        fall = next((moment for moment in falls if moment > rise), None)
        if fall is not None:
            found.append((rise, fall - rise))
    return found


def runts(time, value, level, shortest, start=0.0, stop=math.inf):
    """Number of high pulses between start and stop narrower than shortest, and of low gaps narrower than it."""
    narrow = sum(1 for _, width in pulses(time, value, level, start, stop) if width < shortest)
    inverted = [2 * level - number for number in value]
    return narrow + sum(1 for _, width in pulses(time, inverted, level, start, stop) if width < shortest)


def edges_per_period(time, value, level, period_ends):
    """Edges of value in each interval between consecutive period_ends, in order."""
    edges = sorted(crossings(time, value, level, "rise") + crossings(time, value, level, "fall"))
    if len(period_ends) < 2:
        raise MeasurementError("edges per period need two period ends at least")
    return [sum(1 for moment in edges if earlier <= moment < later)
            for earlier, later in zip(period_ends, period_ends[1:])]


def last_fall(time, value, level, start, stop):
    """Time after start at which value falls below level for the last time before stop; start when it stays low
    from start, and an error when it is high at stop."""
    time, value = _checked(time, value)
    inside = [(moment, number) for moment, number in zip(time, value) if start <= moment <= stop]
    if not inside:
        raise MeasurementError(f"no waveform between {start} and {stop} s")
    if inside[-1][1] >= level:
        raise MeasurementError(f"still high at {inside[-1][0]} s")
    falls = [moment for moment in crossings(time, value, level, "fall") if start <= moment <= stop]
    return falls[-1] if falls else start


def frequency(time, value, level, start=0.0, count=None):
    """Mean frequency over the last count whole periods after start (all of them without count)."""
    found = periods(time, value, level, start)
    if count is not None:
        if count < 1:
            raise MeasurementError("count must be one period or more")
        found = found[-count:]
        if len(found) < count:
            raise MeasurementError(f"{len(found)} whole periods after {start} s, {count} needed")
    if not found:
        raise MeasurementError(f"no whole period after {start} s")
    return len(found) / sum(length for _, length in found)


def duty(time, value, level, start=0.0, count=None):
    """Share of time above level, over the last count whole periods after start, from rising edge to rising edge."""
    rises = [moment for moment in crossings(time, value, level, "rise") if moment >= start]
    falls = [moment for moment in crossings(time, value, level, "fall") if moment >= start]
    if len(rises) < 2:
        raise MeasurementError(f"no whole period after {start} s")
    if count is not None:
        if count < 1:
            raise MeasurementError("count must be one period or more")
        if len(rises) < count + 1:
            raise MeasurementError(f"{len(rises) - 1} whole periods after {start} s, {count} needed")
        rises = rises[-(count + 1):]
    first, last = rises[0], rises[-1]
    high = 0.0
    for rise in rises[:-1]:
        fall = next((moment for moment in falls if moment > rise), None)
        if fall is None or fall > last:
            raise MeasurementError(f"no falling edge after the rise at {rise} s")
        high += fall - rise
    return high / (last - first)


def settling(ends, lengths, reference, tolerance, start):
    """Time after start from which every period lies within tolerance (a share) of reference.

    ends and lengths are each period's end time and length. Returns 0 when all periods after start already
    lie within it, and raises when the last period does not."""
    ends, lengths = _checked(ends, lengths)
    if not (isinstance(reference, (int, float)) and math.isfinite(reference) and reference > 0):
        raise MeasurementError(f"reference period {reference!r} is not a positive number")
    outside = [end for end, length in zip(ends, lengths) if abs(length / reference - 1) > tolerance]
    if outside and outside[-1] >= ends[-1]:
        raise MeasurementError("the last period is outside the tolerance, so the carrier never settled")
    if not any(end > start for end in ends):
        raise MeasurementError(f"no period ends after {start} s")
    return max([0.0] + [end - start for end in outside])


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("nothing to pick the worst of")
    for number in values:
        if not isinstance(number, (int, float)) or isinstance(number, bool) or not math.isfinite(number):
            raise MeasurementError(f"value {number!r} is not a finite number")
    return max(values, key=abs)


def read_columns(path, names):
    """The vectors of an ngspice wrdata file written with those names in order: {name: values, 'time': times}."""
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * len(names):
                raise MeasurementError(f"{path}:{number}: {len(words)} columns, {2 * len(names)} expected")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    found = {"time": [row[0] for row in rows]}
    for index, name in enumerate(names):
        found[name] = [row[2 * index + 1] for row in rows]
    _checked(found["time"], found[names[0]])
    return found


def fit_period(currents, periods):
    """Least-squares fit of T = scale / I + delay; returns (scale, delay)."""
    currents, periods = list(currents), list(periods)
    if len(currents) != len(periods) or len(currents) < 2:
        raise MeasurementError("the fit needs two currents and periods or more, in pairs")
    for number in currents + periods:
        if not isinstance(number, (int, float)) or isinstance(number, bool) or not math.isfinite(number) or number <= 0:
            raise MeasurementError(f"fit point {number!r} is not a positive number")
    inverse = [1 / current for current in currents]
    count = len(inverse)
    mean_x, mean_y = sum(inverse) / count, sum(periods) / count
    spread = sum((x - mean_x) ** 2 for x in inverse)
    if spread == 0:
        raise MeasurementError("the fit needs two different currents")
    scale = sum((x - mean_x) * (y - mean_y) for x, y in zip(inverse, periods)) / spread
    return scale, mean_y - scale * mean_x


def ringing(time, value, start):
    """Ratio of the first opposite swing to the first excursion from the final value, after start.

    The final value is the waveform's last point. A loop with 45 degrees of margin gives about 0.23."""
    time, value = _checked(time, value)
    after = [(moment, level - value[-1]) for moment, level in zip(time, value) if moment >= start]
    if len(after) < 3:
        raise MeasurementError(f"fewer than three points after {start} s")
    peak_index = max(range(len(after)), key=lambda index: abs(after[index][1]))
    peak = after[peak_index][1]
    if peak == 0:
        raise MeasurementError("the waveform does not move after the step")
    sign = 1 if peak > 0 else -1
    swing = max([0.0] + [-sign * deviation for _, deviation in after[peak_index:]])
    return swing / abs(peak)
