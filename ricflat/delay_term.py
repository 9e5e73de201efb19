"""The trim procedure's delay term against the worst trimmed error over corners, from 32-code records."""

import re
import sys
from pathlib import Path

from ricflat import trim

CODE_LINE = re.compile(r"^code\s+(\d+): itrim [-0-9.e+]+ uA, period ([-0-9.e+]+) ns", re.M)
CANDIDATES_NS = [value / 2 for value in range(80, 301)]
# parts whose trim current is off their corner's by up to 2% (about three sigma of mismatch), each with its corner's
# fitted delay, so that the choice does not rest on where one nominal reading falls between two codes
CURRENT_FACTORS = [1 + step / 1000 for step in range(-20, 21)]
FIT_LINE = re.compile(r"^fit_delay_ns\s*=\s*([-0-9.e+]+)\s*$", re.M)


def periods(text):
    """Simulated periods in s at codes 0 to 31 from a 'make steps-full' log; anything short of 32 codes raises."""
    found = {int(code): float(period) * 1e-9 for code, period in CODE_LINE.findall(text)}
    if sorted(found) != list(trim.CODES):
        missing = [code for code in trim.CODES if code not in found]
        raise ValueError(f"the record has no period at codes {missing[:5]}")
    if any(value <= 0 for value in found.values()):
        raise ValueError("the record holds a period that is not positive")
    return [found[code] for code in trim.CODES]


def fitted_delay(text):
    """The steps bench's fitted delay term in s from its log."""
    match = FIT_LINE.search(text)
    if not match:
        raise ValueError("the record has no fit_delay_ns")
    return float(match[1]) * 1e-9


def parts(record, delay):
    """The record scaled to parts with other trim currents, its delay held."""
    return [[delay + (period - delay) / factor for period in record] for factor in CURRENT_FACTORS]


def trimmed_error_pct(record, delay_term):
    """Error from 1 MHz after the trim procedure with delay_term reads the code-16 period of record."""
    code = trim.trim_code(1 / record[trim.UNTRIMMED_CODE], delay_term=delay_term)
    return 100 * (1 / record[code] / trim.TARGET_HZ - 1)


def worst(records, delay_term):
    """The trimmed error of largest size over the records, with its sign; a part that the trim refuses is left out,
    since the untrimmed window refuses it whatever the delay term."""
    errors = []
    for record in records:
        try:
            errors.append(trimmed_error_pct(record, delay_term))
        except trim.TrimError:
            pass
    if not errors:
        raise ValueError("the trim refuses every record")
    return max(errors, key=abs)


def main(argv=None):
    folders = sys.argv[1:] if argv is None else argv
    if not folders:
        print("usage: python3 -m ricflat.delay_term STEPS_FULL_FOLDER ...", file=sys.stderr)
        return 2
    records, populations = [], []
    for folder in folders:
        logs = sorted(Path(folder).glob("spec/steps/*/command.log"))
        if len(logs) != 1:
            print(f"delay_term: {folder} holds {len(logs)} steps logs, 1 needed", file=sys.stderr)
            return 1
        try:
            text = logs[0].read_text()
            records.append(periods(text))
            populations.append(parts(records[-1], fitted_delay(text)))
        except ValueError as error:
            print(f"delay_term: {logs[0]}: {error}", file=sys.stderr)
            return 1
    names = [Path(folder).name for folder in folders]
    print("| Delay term (ns) | " + " | ".join(names) + " | Worst | " +
          " | ".join(f"{name}, parts within 2%" for name in names) + " | Worst over the parts |")
    print("|---|" + "---|" * (2 * len(folders) + 2))
    spread = lambda value: max((abs(worst(population, value * 1e-9)) for population in populations))
    best = min(CANDIDATES_NS, key=lambda value: (spread(value), value))
    for value in CANDIDATES_NS:
        errors = [trimmed_error_pct(record, value * 1e-9) for record in records]
        ranges = [abs(worst(population, value * 1e-9)) for population in populations]
        mark = " (chosen)" if value == best else ""
        print(f"| {value:.1f}{mark} | " + " | ".join(f"{error:+.3f}%" for error in errors) +
              f" | {max(errors, key=abs):+.3f}% | " + " | ".join(f"{error:.3f}%" for error in ranges) +
              f" | {max(ranges):.3f}% |")
    print(f"smallest worst trimmed error over the parts: {spread(best):.3f}% at {best:.1f} ns "
          f"(nominal parts: {worst(records, best * 1e-9):+.3f}%)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
