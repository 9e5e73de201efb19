import math

import pytest

from ricflat.measure import MeasurementError
from ricflat.model import (capacitance, interpolate, nonlinearity, ramp_time_per_farad, read_testbench, turn_delay,
                           write_parameters)

POINTS = [0.3 + 0.05 * index for index in range(11)]


def test_interpolate_inside_and_held_outside():
    assert interpolate([0.0, 1.0], [2.0, 4.0], 0.25) == pytest.approx(2.5)
    assert interpolate([0.0, 1.0], [2.0, 4.0], -1.0) == 2.0
    assert interpolate([0.0, 1.0], [2.0, 4.0], 3.0) == 4.0


def test_interpolate_refuses_bad_tables():
    with pytest.raises(MeasurementError):
        interpolate([1.0, 0.0], [2.0, 4.0], 0.5)
    with pytest.raises(MeasurementError):
        interpolate([0.0, 1.0], [2.0], 0.5)
    with pytest.raises(MeasurementError):
        interpolate([0.0, 1.0], [2.0, float("nan")], 0.5)


def test_ramp_time_known_answer():
    # 5 uA flat over 0.4 V on 6 pF is 480 ns
    flat = [5e-6] * len(POINTS)
    assert 6e-12 * ramp_time_per_farad(POINTS, flat, 0.35, 0.75) == pytest.approx(480e-9, rel=1e-6)
    # a current falling linearly from 5 to 4 uA over the ramp: C ln(5/4) / slope
    sloped = [5e-6 - 1e-6 * (point - 0.35) / 0.4 for point in POINTS]
    expected = 6e-12 * 0.4 / 1e-6 * math.log(5 / 4)
    assert 6e-12 * ramp_time_per_farad(POINTS, sloped, 0.35, 0.75) == pytest.approx(expected, rel=1e-4)


def test_capacitance_known_answer_and_factor_two():
    flat = [5e-6] * len(POINTS)
    assert capacitance(POINTS, flat, flat, 0.39, 0.71, 384e-9, 384e-9) == pytest.approx(6e-12, rel=1e-6)
    assert capacitance(POINTS, flat, flat, 0.39, 0.71, 768e-9, 768e-9) == pytest.approx(12e-12, rel=1e-6)
    # unequal sources in both orders give the same capacitance
    faster = [10e-6] * len(POINTS)
    first = capacitance(POINTS, flat, faster, 0.39, 0.71, 384e-9, 192e-9)
    second = capacitance(POINTS, faster, flat, 0.39, 0.71, 192e-9, 384e-9)
    assert first == pytest.approx(6e-12, rel=1e-6)
    assert second == pytest.approx(first, rel=1e-9)


def test_capacitance_refuses_bad_times_and_currents():
    flat = [5e-6] * len(POINTS)
    with pytest.raises(MeasurementError):
        capacitance(POINTS, flat, flat, 0.39, 0.71, -1e-9, 384e-9)
    with pytest.raises(MeasurementError):
        capacitance(POINTS, flat, flat, 0.71, 0.39, 384e-9, 384e-9)
    with pytest.raises(MeasurementError):
        capacitance(POINTS, [0.0] * len(POINTS), flat, 0.39, 0.71, 384e-9, 384e-9)


def test_turn_delay_known_answer_in_both_orders():
    # equal currents: the ramp spends twice the delay beyond the threshold
    assert turn_delay(30e-9, 5e-6, 5e-6) == pytest.approx(15e-9)
    # approaching at twice the leaving current, the return takes twice as long
    assert turn_delay(30e-9, 10e-6, 5e-6) == pytest.approx(10e-9)
    assert turn_delay(30e-9, 5e-6, 10e-6) == pytest.approx(20e-9)
    with pytest.raises(MeasurementError):
        turn_delay(0.0, 5e-6, 5e-6)


def test_nonlinearity_known_answer():
    levels = [10 + 5 * index for index in range(17)]
    assert nonlinearity(levels, [level + 0.3 for level in levels]) == pytest.approx(0.0, abs=1e-12)
    bowed = [level + 2.0 * math.sin(math.pi * (level - 10) / 80) for level in levels]
    assert nonlinearity(levels, bowed) == pytest.approx(2.0, rel=1e-9)
    # a step in the middle, either sign
    stepped = [level + (1.5 if level >= 50 else 0.0) for level in levels]
    assert nonlinearity(levels, stepped) == pytest.approx(0.75, rel=1e-9)
    assert nonlinearity(levels, [2 * level - value for level, value in zip(levels, stepped)]) == pytest.approx(0.75)


def test_nonlinearity_refuses_bad_sweeps():
    with pytest.raises(MeasurementError):
        nonlinearity([10, 50], [10, 50])
    with pytest.raises(MeasurementError):
        nonlinearity([10, 30, 20], [10, 30, 20])
    with pytest.raises(MeasurementError):
        nonlinearity([10, 20, 30], [10, float("inf"), 30])


def log(sweep=17, ending="tb_ricflat PASS", check="pass"):
    lines = ["frequency_untrimmed_hz = 1.02e6", "frequency_trimmed_hz = 1.004e6", "vtri_min_v = 0.35",
             "vtri_max_v = 0.75", "duty_quarter_pct = 24.8", "duty_mid_pct = 49.8", "duty_three_quarter_pct = 74.8",
             f"check frequency_untrimmed 1.02e6 1.02e6 {check}"]
    lines += [f"sweep {10 + 5 * index} {0.39 + 0.02 * index:.4f} {10 + 5 * index - 0.2:.4f}" for index in range(sweep)]
    return "\n".join(lines + [ending]) + "\n"


def test_read_testbench_figures_and_sweep():
    figures, sweep = read_testbench(log())
    assert figures["frequency_untrimmed_hz"] == pytest.approx(1.02e6)
    assert figures["duty_mid_pct"] == pytest.approx(49.8)
    assert len(sweep) == 17 and sweep[0] == pytest.approx((10, 0.39, 9.8))


def test_read_testbench_refuses_failures_and_garbled_logs():
    for text in (log(check="FAIL"), log(ending="tb_ricflat FAIL"), log(sweep=16), log().replace("vtri_max_v", "x"),
                 log().replace("sweep 50 ", "sweep fifty "), ""):
        with pytest.raises(MeasurementError):
            read_testbench(text)


def test_write_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    values = {"capacitance_f": 6e-12, "threshold_high_v": 0.75, "threshold_low_v": 0.35, "delay_high_s": 1e-8,
              "delay_low_s": 1.2e-8, "delay_ratio": 1.2, "delay_high_at_ratio_s": 1.1e-8,
              "delay_low_at_ratio_s": 1.1e-8, "fixed_units": 46.0, "untrimmed_code": 16, "trim_code": 15}
    write_parameters(path, values, [(0.3, 5e-6, 4.9e-6), (0.8, 4.9e-6, 5e-6)], [(0.4, 1e-3, 7e-9, 8e-9)],
                     ["written by a test"])
    text = path.read_text().splitlines()
    assert text[0] == "# written by a test"
    assert "untrimmed_code 16" in text and "sources 2" in text and "comparator 1" in text
    assert float(next(line for line in text if line.startswith("capacitance_f")).split()[1]) == 6e-12
    with pytest.raises(MeasurementError):
        write_parameters(path, {key: value for key, value in values.items() if key != "trim_code"}, [], [], [])
