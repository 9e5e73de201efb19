import math

import pytest

from ricflat import measure
from ricflat.measure import (MeasurementError, crossings, duty, fit_period, frequency, periods, read_columns,
                             ringing, settling, worst)


def pulse_train(frequency_hz, high_share, cycles, points=200, low=0.0, high=1.2):
    time, value = [], []
    step = 1 / frequency_hz / points
    for index in range(cycles * points + 1):
        phase = (index % points) / points
        time.append(index * step)
        value.append(high if phase < high_share else low)
    return time, value


def test_frequency_known_answer():
    time, value = pulse_train(1.0e6, 0.3, 8)
    assert frequency(time, value, 0.6) == pytest.approx(1.0e6, rel=1e-3)
    assert frequency(time, value, 0.6, count=4) == pytest.approx(1.0e6, rel=1e-3)


def test_frequency_half_rate():
    time, value = pulse_train(0.5e6, 0.3, 6)
    assert frequency(time, value, 0.6) == pytest.approx(0.5e6, rel=1e-3)


def test_duty_known_answer_and_edge_sense():
    time, value = pulse_train(1.0e6, 0.3, 8)
    assert duty(time, value, 0.6) == pytest.approx(0.3, abs=0.01)
    inverted = [1.2 - point for point in value]
    assert duty(time, inverted, 0.6) == pytest.approx(0.7, abs=0.01)


def test_crossings_interpolate_and_keep_direction():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 1.0, 0.0, 1.0]
    assert crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_periods_after_start():
    time, value = pulse_train(1.0e6, 0.5, 5)
    found = periods(time, value, 0.6, start=1.5e-6)
    assert len(found) == 3
    assert all(length == pytest.approx(1e-6, rel=1e-6) for _, length in found)


def test_settling_known_answer():
    ends = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    lengths = [0.5, 0.8, 0.95, 1.01, 0.99, 1.0]
    assert settling(ends, lengths, 1.0, 0.03, start=1.5) == pytest.approx(1.5)
    assert settling(ends, lengths, 1.0, 0.03, start=3.5) == 0.0


def test_settling_refuses_a_carrier_that_never_settles():
    with pytest.raises(MeasurementError, match="never settled"):
        settling([1.0, 2.0, 3.0], [1.0, 1.0, 0.7], 1.0, 0.03, start=0.5)


def test_settling_against_a_wrong_reference_fails():
    with pytest.raises(MeasurementError):
        settling([1.0, 2.0, 3.0], [0.7, 0.7, 0.7], 1.0, 0.03, start=0.5)


@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0], -3.0), ([1.0, -3.0], -3.0),
                                              ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0)])
def test_worst_in_both_orders(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("time, value", [(None, [1.0]), ([0.0, 1.0], [1.0]), ([0.0], [0.0]),
                                         ([0.0, 0.0], [0.0, 1.0]), ([0.0, 1.0], [0.0, float("nan")]),
                                         ([0.0, 1.0], [0.0, "1"])])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(MeasurementError):
        frequency(time, value, 0.5)


def test_no_whole_period_fails():
    with pytest.raises(MeasurementError):
        frequency([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.5)
    with pytest.raises(MeasurementError):
        duty([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.5)


def test_too_few_periods_for_count_fails():
    time, value = pulse_train(1.0e6, 0.5, 3)
    with pytest.raises(MeasurementError):
        frequency(time, value, 0.6, count=10)


def test_empty_worst_fails():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([1.0, math.nan])


def test_read_columns(tmp_path):
    table = tmp_path / "wave.txt"
    table.write_text(" 0.0 0.1 0.0 1.0\n 1e-9 0.2 1e-9 1.1\n")
    found = read_columns(table, ["a", "b"])
    assert found["time"] == [0.0, 1e-9]
    assert found["a"] == [0.1, 0.2]
    assert found["b"] == [1.0, 1.1]


@pytest.mark.parametrize("text", ["", "0.0 0.1\n1e-9 0.2\n", "0.0 0.1 0.0 x\n1e-9 0.2 1e-9 1.1\n", "0.0 0.1 0.0 1.0\n"])
def test_read_columns_garbled(tmp_path, text):
    table = tmp_path / "wave.txt"
    table.write_text(text)
    with pytest.raises(MeasurementError):
        read_columns(table, ["a", "b"])


def test_fit_period_known_answer():
    currents = [4e-6, 5e-6, 6e-6]
    periods = [2e-12 / current + 8e-9 for current in currents]
    scale, delay = fit_period(currents, periods)
    assert scale == pytest.approx(2e-12, rel=1e-9)
    assert delay == pytest.approx(8e-9, rel=1e-6)


@pytest.mark.parametrize("currents, periods", [([1e-6], [1e-6]), ([1e-6, 1e-6], [1e-6, 2e-6]),
                                               ([1e-6, -2e-6], [1e-6, 2e-6]), ([1e-6, 2e-6], [1e-6])])
def test_fit_period_garbled(currents, periods):
    with pytest.raises(MeasurementError):
        fit_period(currents, periods)


def damped(ratio_per_half_period, start=1e-6):
    time = [index * 1e-8 for index in range(2000)]
    value = []
    for moment in time:
        if moment < start:
            value.append(1.0)
        else:
            cycles = (moment - start) / 2e-6
            envelope = ratio_per_half_period ** (2 * cycles)
            value.append(1.0 + 0.1 * envelope * math.sin(2 * math.pi * cycles + math.pi / 2))
    return time, value


def test_ringing_known_answer():
    time, value = damped(0.3)
    assert ringing(time, value, 1e-6) == pytest.approx(0.3, rel=0.1)


def test_ringing_of_a_falling_step():
    time, value = damped(0.3)
    mirrored = [2.0 - point for point in value]
    assert ringing(time, mirrored, 1e-6) == pytest.approx(0.3, rel=0.1)


def test_ringing_without_overshoot_is_zero():
    time = [index * 1e-8 for index in range(500)]
    value = [1.0 + 0.1 * math.exp(-moment / 5e-7) for moment in time]
    assert ringing(time, value, 0.0) == pytest.approx(0.0, abs=1e-12)


def test_ringing_of_a_flat_wave_fails():
    with pytest.raises(MeasurementError):
        ringing([0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 1.0, 1.0], 0.0)


def square(edges, stop, step=1e-9):
    """A 0/1 wave that toggles at each edge, sampled every step with 0.1 ns edges."""
    time, value, level, moment = [], [], 0.0, 0.0
    pending = list(edges)
    while moment <= stop:
        if pending and moment >= pending[0]:
            time.append(moment)
            value.append(level)
            level = 1.0 - level
            pending.pop(0)
            moment += 1e-10
            continue
        time.append(moment)
        value.append(level)
        moment += step
    return time, value


def test_pulses_and_runts():
    time, value = square([100e-9, 600e-9, 650e-9, 655e-9], 1e-6)
    widths = [width for _, width in measure.pulses(time, value, 0.5)]
    assert widths == pytest.approx([500e-9, 5e-9], abs=2e-9)
    assert measure.runts(time, value, 0.5, 20e-9) == 1


def test_a_narrow_gap_is_a_runt():
    time, value = square([100e-9, 600e-9, 605e-9, 900e-9], 1e-6)
    assert measure.runts(time, value, 0.5, 20e-9) == 1


def test_edges_per_period():
    time, value = square([100e-9, 600e-9, 1100e-9, 1600e-9, 1605e-9, 1610e-9], 2e-6)
    assert measure.edges_per_period(time, value, 0.5, [0, 1e-6, 2e-6]) == [2, 4]


def test_last_fall():
    time, value = square([100e-9, 600e-9], 1e-6)
    assert abs(measure.last_fall(time, value, 0.5, 200e-9, 1e-6) - 600e-9) < 1e-9
    assert measure.last_fall(time, value, 0.5, 700e-9, 1e-6) == 700e-9
    with pytest.raises(measure.MeasurementError):
        measure.last_fall(time, value, 0.5, 0, 300e-9)
