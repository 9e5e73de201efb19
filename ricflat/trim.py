"""Production trim: one frequency reading at code 16, 27 C and 1.2 V gives the trim code."""

import math
import sys

FIXED_UNITS = 46.0
UNTRIMMED_CODE = 16
CODES = range(32)
TARGET_HZ = 1.0e6
READING_MIN_HZ = 0.82e6
READING_MAX_HZ = 1.30e6

# delay term b of T = a / I + b: it holds the window comparators' delays and the part of the period that does not
# scale with the trim current; fitted through all 32 codes at 27 c and 1.2 v it is 87.6, 101.1 and 78.2 ns at tt, ss
# and ff, and 80 ns gives the smallest worst trimmed error over parts within 2% of each (trim step record)
DELAY_TERM_S = 80e-9


class TrimError(ValueError):
    pass


def reading(value):
    """The measured frequency in Hz as a float; anything that is not a plain positive number is refused."""
    if value is None:
        raise TrimError("no frequency reading")
    if isinstance(value, bool):
        raise TrimError(f"frequency reading {value!r} is not a number")
    if isinstance(value, str):
        try:
            value = float(value.strip())
        except ValueError:
            raise TrimError(f"frequency reading {value!r} is not a number") from None
    if not isinstance(value, (int, float)):
        raise TrimError(f"frequency reading {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"frequency reading {value} is not a finite number")
    if value <= 0:
        raise TrimError(f"frequency reading {value} Hz is not positive")
    if not READING_MIN_HZ <= value <= READING_MAX_HZ:
        raise TrimError(f"frequency reading {value / 1e6:.4f} MHz is outside the untrimmed window "
                        f"{READING_MIN_HZ / 1e6:.2f} to {READING_MAX_HZ / 1e6:.2f} MHz")
    return value


def period(code, scale, delay_term=DELAY_TERM_S):
    """Carrier period at a code, for a part whose ramp time at one unit of current is scale."""
    return scale / (FIXED_UNITS + code) + delay_term


def trim_code(measured_hz, delay_term=DELAY_TERM_S, target_hz=TARGET_HZ):
    """The code that brings a part read at measured_hz (code 16) nearest to target_hz."""
    measured_hz = reading(measured_hz)
    if not 0 <= delay_term < 1 / target_hz:
        raise TrimError(f"delay term {delay_term} s does not fit the target period")
    ramp = 1 / measured_hz - delay_term
    if ramp <= 0:
        raise TrimError(f"delay term {delay_term} s is longer than the measured period")
    scale = (FIXED_UNITS + UNTRIMMED_CODE) * ramp
    code = round(scale / (1 / target_hz - delay_term) - FIXED_UNITS)
    if code not in CODES:
        raise TrimError(f"reading {measured_hz / 1e6:.4f} MHz needs code {code}, outside 0 to 31")
    return code


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m ricflat.trim FREQUENCY_HZ", file=sys.stderr)
        return 2
    try:
        print(trim_code(argv[0]))
    except TrimError as error:
        print(f"trim refused: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
