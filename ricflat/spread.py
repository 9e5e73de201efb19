"""Mean and spread of one row's figures in a values.csv that signoff wrote."""

import csv
import math
import statistics
import sys


class SpreadError(ValueError):
    pass


def figures(path, row):
    """Every value of the row, in file order; a missing file, row or number raises."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise SpreadError(f"{path}: {error}") from None
    if not table or "row" not in table[0] or "value" not in table[0]:
        raise SpreadError(f"{path} has no row and value columns")
    values = []
    for entry in table:
        if entry["row"] != row:
            continue
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise SpreadError(f"{row} at {entry.get('where')}: {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise SpreadError(f"{row} at {entry.get('where')}: {value} is not finite")
        values.append(value)
    if len(values) < 2:
        raise SpreadError(f"{path} has {len(values)} values of {row}, two or more needed")
    return values


def spread(values):
    """(mean, sample standard deviation, standard deviation over mean)."""
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, sigma / mean


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m ricflat.spread VALUES.csv ROW", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1], argv[2])
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    mean, sigma, relative = spread(values)
    print(f"{argv[2]}: {len(values)} values, mean {mean:.6g}, sigma {sigma:.4g} ({100 * relative:.3f}% of the mean), "
          f"from {min(values):.6g} to {max(values):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
