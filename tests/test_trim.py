import math

import pytest

from ricflat.trim import TrimError, main, period, trim_code

# worked by hand: 62 (1/1.023 MHz - 8 ns) / (1 us - 8 ns) - 46 = 14.59
KNOWN_HZ = 1.023e6
KNOWN_CODE = 15


def test_known_answer():
    assert trim_code(KNOWN_HZ, delay_term=8e-9) == KNOWN_CODE


def test_string_reading_is_read():
    assert trim_code(" 1.023e6 ", delay_term=8e-9) == KNOWN_CODE


@pytest.mark.parametrize("measured, direction", [(1.20e6, -1), (0.90e6, +1)])
def test_error_of_each_sign(measured, direction):
    code = trim_code(measured, delay_term=8e-9)
    assert (code - 16) * direction > 0
    scale = (46 + 16) * (1 / measured - 8e-9)
    trimmed = 1 / period(code, scale, 8e-9)
    step = 1 / period(code + direction, scale, 8e-9) - trimmed
    assert abs(trimmed - 1e6) <= abs(step) / 2


@pytest.mark.parametrize("garbled", [None, "", "1.0 MHz", "abc", float("nan"), float("inf"), -1.0e6, 0, True, [1e6]])
def test_garbled_reading_refused(garbled):
    with pytest.raises(TrimError):
        trim_code(garbled)


@pytest.mark.parametrize("reading", [0.6e6, 1.7e6, 2 * KNOWN_HZ, KNOWN_HZ / 2, 0.8199e6, 1.3001e6])
def test_reading_outside_window_refused(reading):
    with pytest.raises(TrimError, match="outside the untrimmed window"):
        trim_code(reading)


def test_code_out_of_range_refused_not_clamped():
    with pytest.raises(TrimError, match="outside 0 to 31"):
        trim_code(0.85e6, target_hz=1.3e6)


def test_window_edges_fit_the_codes():
    assert 0 <= trim_code(0.82e6) <= 31
    assert 0 <= trim_code(1.30e6) <= 31


def test_command_line(capsys):
    assert main(["1.023e6"]) == 0
    assert capsys.readouterr().out.strip().isdigit()
    assert main(["nan"]) == 1
    assert "refused" in capsys.readouterr().err
