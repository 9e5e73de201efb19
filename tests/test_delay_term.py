import pytest

from ricflat import delay_term, trim


def record(scale, delay):
    return [trim.period(code, scale, delay) for code in trim.CODES]


def log(periods):
    return "\n".join(f"code {code:2d}: itrim 4.0 uA, period {1e9 * period:.3f} ns, fit 0 ns"
                     for code, period in enumerate(periods))


def test_known_part_trims_to_the_nearest_code():
    # a part whose true delay is the procedure's lands within half a step of 1 MHz
    part = record(62 * (1 / 1.1e6 - 70e-9), 70e-9)
    error = delay_term.trimmed_error_pct(part, 70e-9)
    assert abs(error) < 1.1


def test_reads_every_code_and_refuses_a_short_record():
    part = record(62 * 900e-9, 60e-9)
    assert delay_term.periods(log(part)) == pytest.approx(part, rel=1e-6)
    with pytest.raises(ValueError, match="no period at codes"):
        delay_term.periods(log(part[:31]))
    with pytest.raises(ValueError):
        delay_term.periods("code 0: itrim x uA")


def test_worst_keeps_the_larger_error_in_either_order():
    slow = record(62 * (1 / 0.86e6 - 70e-9), 70e-9)
    fast = record(62 * (1 / 1.24e6 - 70e-9), 70e-9)
    errors = [delay_term.trimmed_error_pct(part, 70e-9) for part in (slow, fast)]
    largest = max(errors, key=abs)
    assert delay_term.worst([slow, fast], 70e-9) == largest
    assert delay_term.worst([fast, slow], 70e-9) == largest


def test_a_wrong_delay_term_moves_the_error():
    # a procedure that assumes three times the part's delay picks a code one step off at both ends of the window
    for reading, right, wrong in ((0.84e6, -0.390, 0.902), (1.28e6, 0.256, -1.751)):
        part = record(62 * (1 / reading - 40e-9), 40e-9)
        assert delay_term.trimmed_error_pct(part, 40e-9) == pytest.approx(right, abs=0.002)
        assert delay_term.trimmed_error_pct(part, 120e-9) == pytest.approx(wrong, abs=0.002)


def test_parts_keep_the_delay_and_scale_the_ramp():
    part = record(62 * 900e-9, 60e-9)
    scaled = delay_term.parts(part, 60e-9)
    assert len(scaled) == len(delay_term.CURRENT_FACTORS)
    fastest = scaled[-1]
    assert fastest[16] - 60e-9 == pytest.approx((part[16] - 60e-9) / 1.02, rel=1e-9)
    assert delay_term.fitted_delay("fit_delay_ns = 80.5\n") == pytest.approx(80.5e-9)
    with pytest.raises(ValueError, match="no fit_delay_ns"):
        delay_term.fitted_delay("fit_delay_ns = \n")


def test_worst_leaves_out_refused_parts_but_not_all():
    good = record(62 * (1 / 1.0e6 - 70e-9), 70e-9)
    refused = record(62 * (1 / 1.5e6 - 70e-9), 70e-9)
    assert delay_term.worst([refused, good], 70e-9) == delay_term.trimmed_error_pct(good, 70e-9)
    with pytest.raises(ValueError, match="refuses every record"):
        delay_term.worst([refused], 70e-9)
