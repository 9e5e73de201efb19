"""The trim procedure's delay term against the worst trimmed error over corners, from 32-code records."""

import re
import sys
from pathlib import Path

from ricflat import trim

CODE_LINE = re.compile(r"^code\s+(\d+): itrim [-0-9.e+]+ uA, period ([-0-9.e+]+) ns", re.M)
CANDIDATES_NS = [value / 2 for value in range(80, 201)]


def periods(text):
    """Simulated periods in s at codes 0 to 31 from a 'make steps-full' log; anything short of 32 codes raises."""
    found = {int(code): float(period) * 1e-9 for code, period in CODE_LINE.findall(text)}
    if sorted(found) != list(trim.CODES):
        missing = [code for code in trim.CODES if code not in found]
        raise ValueError(f"the record has no period at codes {missing[:5]}")
    if any(value <= 0 for value in found.values()):
        raise ValueError("the record holds a period that is not positive")
    return [found[code] for code in trim.CODES]


def trimmed_error_pct(record, delay_term):
    """Error from 1 MHz after the trim procedure with delay_term reads the code-16 period of record."""
    code = trim.trim_code(1 / record[trim.UNTRIMMED_CODE], delay_term=delay_term)
    return 100 * (1 / record[code] / trim.TARGET_HZ - 1)


def worst(records, delay_term):
    """The trimmed error of largest size over the records, with its sign."""
    return max((trimmed_error_pct(record, delay_term) for record in records), key=abs)


def main(argv=None):
    folders = sys.argv[1:] if argv is None else argv
    if not folders:
        print("usage: python3 -m ricflat.delay_term STEPS_FULL_FOLDER ...", file=sys.stderr)
        return 2
    records = []
    for folder in folders:
        logs = sorted(Path(folder).glob("spec/steps/*/command.log"))
        if len(logs) != 1:
            print(f"delay_term: {folder} holds {len(logs)} steps logs, 1 needed", file=sys.stderr)
            return 1
        try:
            records.append(periods(logs[0].read_text()))
        except ValueError as error:
            print(f"delay_term: {logs[0]}: {error}", file=sys.stderr)
            return 1
    print("| Delay term (ns) | " + " | ".join(Path(folder).name for folder in folders) + " | Worst |")
    print("|---|" + "---|" * (len(folders) + 1))
    best = min(CANDIDATES_NS, key=lambda value: (abs(worst(records, value * 1e-9)), value))
    for value in CANDIDATES_NS:
        errors = [trimmed_error_pct(record, value * 1e-9) for record in records]
        mark = " (smallest)" if value == best else ""
        print(f"| {value:.1f}{mark} | " + " | ".join(f"{error:+.3f}%" for error in errors) +
              f" | {max(errors, key=abs):+.3f}% |")
    print(f"smallest worst trimmed error: {worst(records, best * 1e-9):+.3f}% at {best:.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
