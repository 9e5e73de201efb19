"""Parameters of the real-number carrier model from block simulations, and the figures of its runs."""

import math
import re

from ricflat.measure import MeasurementError


def _numbers(values, what):
    values = list(values)
    for number in values:
        if not isinstance(number, (int, float)) or isinstance(number, bool) or not math.isfinite(number):
            raise MeasurementError(f"{what}: {number!r} is not a finite number")
    return values


def interpolate(points, values, at):
    """Linear interpolation in a table with ascending points, holding the end values outside it."""
    points, values = _numbers(points, "table point"), _numbers(values, "table value")
    if len(points) != len(values) or not points:
        raise MeasurementError("a table needs as many values as points, and one at least")
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise MeasurementError("table points do not ascend")
    if at <= points[0]:
        return values[0]
    if at >= points[-1]:
        return values[-1]
    for index in range(1, len(points)):
        if at <= points[index]:
            share = (at - points[index - 1]) / (points[index] - points[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def ramp_time_per_farad(points, currents, low, high, steps=200):
    """Integral of dv / I(v) from low to high (s/F), trapezoidal, the current interpolated in its table."""
    if not high > low:
        raise MeasurementError(f"the ramp from {low} V to {high} V does not rise")
    currents = _numbers(currents, "current")
    if min(currents) <= 0:
        raise MeasurementError("a source current is not positive")
    width = (high - low) / steps
    inverse = [1 / interpolate(points, currents, low + index * width) for index in range(steps + 1)]
    return width * (sum(inverse) - (inverse[0] + inverse[-1]) / 2)


def capacitance(points, charge, discharge, low, high, rise_s, fall_s):
    """Ramp capacitance that gives the measured rise and fall times between low and high at the tabulated currents."""
    for value, name in ((rise_s, "rise"), (fall_s, "fall")):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{name} time {value!r} is not a positive number")
    per_farad = (ramp_time_per_farad(points, charge, low, high)
                 + ramp_time_per_farad(points, discharge, low, high))
    return (rise_s + fall_s) / per_farad


def turn_delay(outside_s, approach, leave):
    """Comparator delay from the time the ramp spends beyond its threshold.

    The ramp runs on at the approaching current for the delay, then returns at the leaving one, so the time outside
    the threshold is delay (1 + approach / leave)."""
    if not isinstance(outside_s, (int, float)) or not math.isfinite(outside_s) or outside_s <= 0:
        raise MeasurementError(f"time beyond the threshold {outside_s!r} is not a positive number")
    if approach <= 0 or leave <= 0:
        raise MeasurementError("a source current is not positive")
    return outside_s / (1 + approach / leave)


def nonlinearity(levels, duties):
    """Largest departure of the duty (points) from the straight line through the first and last level."""
    levels, duties = _numbers(levels, "level"), _numbers(duties, "duty")
    if len(levels) != len(duties) or len(levels) < 3:
        raise MeasurementError("the linearity needs three levels or more, each with its duty")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasurementError("control levels do not ascend")
    slope = (duties[-1] - duties[0]) / (levels[-1] - levels[0])
    return max(abs(duty - duties[0] - slope * (level - levels[0])) for level, duty in zip(levels, duties))


def write_parameters(path, values, sources, comparator, heading):
    """The model's parameter file: one key and value a line, then the source and comparator tables."""
    keys = ["capacitance_f", "threshold_high_v", "threshold_low_v", "delay_high_s", "delay_low_s",
            "delay_ratio", "delay_high_at_ratio_s", "delay_low_at_ratio_s", "fixed_units", "untrimmed_code",
            "trim_code"]
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    lines = [f"# {line}" for line in heading]
    for key in keys:
        value = values[key]
        lines.append(f"{key} {value}" if isinstance(value, int) else f"{key} {value:.9e}")
    lines.append(f"sources {len(sources)}")
    lines += [" ".join(f"{number:.9e}" for number in _numbers(row, "source row")) for row in sources]
    lines.append(f"comparator {len(comparator)}")
    lines += [" ".join(f"{number:.9e}" for number in _numbers(row, "comparator row")) for row in comparator]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_testbench(text):
    """Figures and duty sweep of a model testbench log; a failed check, a missing figure or a bad line raises."""
    names = ["frequency_untrimmed_hz", "frequency_trimmed_hz", "vtri_min_v", "vtri_max_v",
             "duty_quarter_pct", "duty_mid_pct", "duty_three_quarter_pct"]
    figures, sweep, failed = {}, [], []
    for line in text.splitlines():
        words = line.split()
        try:
            if len(words) == 3 and words[0] in names and words[1] == "=":
                figures[words[0]] = float(words[2])
            elif words[:1] == ["sweep"]:
                if len(words) != 4:
                    raise ValueError
                sweep.append(tuple(float(word) for word in words[1:]))
            elif words[:1] == ["check"] and words[-1] != "pass":
                failed.append(line.strip())
        except ValueError:
            raise MeasurementError(f"unreadable testbench line {line.strip()!r}") from None
    if failed:
        raise MeasurementError(f"the model testbench failed: {' | '.join(failed[:3])}")
    if not re.search(r"(?m)^tb_ricflat PASS\s*$", text):
        raise MeasurementError("the model testbench did not end with a pass")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"the model testbench printed no {', '.join(missing)}")
    for name in names:
        _numbers([figures[name]], name)
    if len(sweep) < 17:
        raise MeasurementError(f"the duty sweep has {len(sweep)} levels, 17 needed")
    return figures, sorted(sweep)
