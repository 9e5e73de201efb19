"""Records too long for CI, on the carrier model: duty against vctrl, trimmed frequency against temperature, and the
trim's yield over model parts.

The parameter files come from `make model-parameters` (the model bench in its parameters-only mode at every corner and
temperature); each record runs the model's testbenches in Icarus on them."""

import argparse
import csv
import random
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ricflat import model, trim
from ricflat.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
READING = {"temp": 27.0, "vdd": 1.2}
DUTY_TEMPS = (-40.0, 27.0, 125.0)
YIELD_TEMPS = tuple(-40.0 + 15 * step for step in range(12))
CORNERS = ("tt", "slow", "fast")


class RecordError(RuntimeError):
    pass


def replace_table(text, heading, rows):
    """text with the rows of the table under heading (its header lines) replaced by rows. The table ends at the first
    blank line, counted from the heading's own line end so that an empty table ends at once; what follows is kept."""
    if heading not in text:
        raise RecordError("no table to replace")
    start = text.index(heading) + len(heading)
    end = text.find("\n\n", start - 1)
    end = len(text) if end < 0 else end
    return text[:start] + "\n".join(rows) + text[end:]


def points(folder):
    """{(corner, vdd, temp): parameter file} of every run under folder."""
    found = {}
    for path in sorted(Path(folder).rglob("ricflat_parameters.txt")):
        match = re.search(r"(?m)^# point corner=(\S+) process=\S+ vdd=(\S+) temp=(\S+)$", path.read_text())
        if not match:
            raise RecordError(f"{path} does not name its point")
        key = (match[1], float(match[2]), float(match[3]))
        if key in found:
            raise RecordError(f"two parameter files for {key}: {found[key]} and {path}")
        found[key] = path
    if not found:
        raise RecordError(f"no parameter files under {folder}")
    return found


def corner_vdd(found, corner):
    """The corner's own supply: the one at which it was run at every temperature."""
    supplies = {vdd for name, vdd, temp in found if name == corner and temp != READING["temp"]}
    if len(supplies) != 1:
        raise RecordError(f"corner {corner} has supplies {sorted(supplies)} away from 27 C, one expected")
    return supplies.pop()


def parameter_file(found, corner, vdd, temp):
    try:
        return found[(corner, vdd, temp)]
    except KeyError:
        raise RecordError(f"no parameter file for {corner}, {vdd} V, {temp} C") from None


def compile_testbenches(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("tb_ricflat", "tb_yield"):
        sources = ROOT / "model"
        run(["iverilog", "-g2012", "-I", str(sources), "-s", name, "-o", str(folder / f"{name}.vvp"),
             str(sources / "ricflat.sv"), str(sources / f"{name}.sv")])


def run(command):
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"{' '.join(command[:3])} failed ({done.returncode}): {(done.stdout + done.stderr)[-500:]}")
    return done.stdout


def sweep(folder, parameters):
    """Duty against the share of the triangle's span, 0 to 100% in 1% steps."""
    text = run(["vvp", "-n", str(folder / "tb_ricflat.vvp"), f"+ricflat_parameters={parameters}", "+sweep_from=0",
                "+sweep_to=100", "+sweep_step=1"])
    figures, rows = model.read_testbench(text)
    if len(rows) != 101:
        raise RecordError(f"{len(rows)} sweep levels on {parameters}, 101 expected")
    return rows, [figures["vtri_min_v"], figures["vtri_max_v"]]


def frequencies(folder, parameters, parts, name):
    """Frequency of each (factor, code) part, in order, from one tb_yield run."""
    listing = folder / f"{name}.parts"
    listing.write_text("".join(f"{index} {factor:.9f} {code}\n" for index, (factor, code) in enumerate(parts)))
    text = run(["vvp", "-n", str(folder / "tb_yield.vvp"), f"+ricflat_parameters={parameters}",
                f"+parts={listing}"])
    return part_frequencies(text, len(parts), name)


def part_frequencies(text, count, name):
    """The frequencies of 'part INDEX HZ' lines, in part order; a garbled line or a missing part raises."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["part"]:
            try:
                if len(words) != 3:
                    raise ValueError
                index, value = int(words[1]), float(words[2])
            except ValueError:
                raise RecordError(f"unreadable line {line!r} of {name}") from None
            if index in found or not value > 0:
                raise RecordError(f"part {index} of {name} is repeated or has no positive frequency")
            found[index] = value
    if sorted(found) != list(range(count)):
        raise RecordError(f"{name}: {len(found)} of {count} parts ran")
    return [found[index] for index in range(count)]


def nonlinearity(rows, low=10, high=90):
    inside = [(share, duty) for share, _, duty in rows if low <= share <= high]
    return model.nonlinearity([share for share, _ in inside], [duty for _, duty in inside])


def duty_record(found, folder, output, pool):
    jobs = {}
    for corner in CORNERS:
        vdd = corner_vdd(found, corner)
        for temp in DUTY_TEMPS:
            jobs[(corner, temp)] = pool.submit(sweep, folder, parameter_file(found, corner, vdd, temp))
    results, peaks = {}, {}
    for key, job in jobs.items():
        results[key], peaks[key] = job.result()
    with open(output / "model_duty.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["share_pct"] + [f"{corner}_{temp:g}C_{name}" for corner, temp in results
                                         for name in ("vctrl_v", "duty_pct")])
        for index in range(101):
            writer.writerow([index] + [f"{number:.5f}" for rows in results.values() for number in rows[index][1:]])
    lines = ["| Corner | Temperature | Triangle | Departure, 10 to 90% | Departure, 0 to 100% | Duty at 50% |",
             "|---|---|---|---|---|---|"]
    for (corner, temp), rows in results.items():
        low, high = peaks[(corner, temp)]
        lines.append(f"| {corner} | {temp:g} C | {low:.4f} to {high:.4f} V | {nonlinearity(rows):.4f} points | "
                     f"{nonlinearity(rows, 0, 100):.4f} points | {rows[50][2]:.3f}% |")
    return lines


def temperature_record(found, folder, output, pool):
    lines = ["| Corner | Reading at 27 C, 1.2 V | Code | Lowest | Highest | Temperature of the largest error |",
             "|---|---|---|---|---|---|"]
    table = {}
    for corner in CORNERS:
        vdd = corner_vdd(found, corner)
        reading = frequencies(folder, parameter_file(found, corner, READING["vdd"], READING["temp"]),
                              [(1.0, trim.UNTRIMMED_CODE)], f"{corner}_reading")[0]
        code = trim.trim_code(reading)
        temps = sorted(temp for name, supply, temp in found if name == corner and supply == vdd)
        jobs = [pool.submit(frequencies, folder, parameter_file(found, corner, vdd, temp), [(1.0, code)],
                            f"{corner}_{temp:g}") for temp in temps]
        errors = [100 * (job.result()[0] / trim.TARGET_HZ - 1) for job in jobs]
        table[corner] = dict(zip(temps, errors))
        worst = max(range(len(temps)), key=lambda index: abs(errors[index]))
        lines.append(f"| {corner} ({vdd:g} V) | {reading / 1e6:.4f} MHz | {code} | {min(errors):+.2f}% | "
                     f"{max(errors):+.2f}% | {temps[worst]:g} C |")
    temps = sorted({temp for values in table.values() for temp in values})
    with open(output / "model_temperature.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c"] + [f"{corner}_error_pct" for corner in CORNERS])
        for temp in temps:
            writer.writerow([f"{temp:g}"] + [f"{table[corner][temp]:.4f}" if temp in table[corner] else ""
                                              for corner in CORNERS])
    return lines


def yield_record(found, folder, output, pool, count, sigma_pct, seed):
    lines = ["| Corner | Parts refused at trim | Trimmed error, mean | Sigma | 1st to 99th percentile | Worst | Within 3% "
             "| Within 2% |", "|---|---|---|---|---|---|---|---|"]
    histogram = {}
    for corner in CORNERS:
        vdd = corner_vdd(found, corner)
        reading_file = parameter_file(found, corner, READING["vdd"], READING["temp"])

        # the current factor whose spread gives the measured frequency sigma, from the model's own sensitivity
        nominal, raised = frequencies(folder, reading_file, [(1.0, trim.UNTRIMMED_CODE), (1.01, trim.UNTRIMMED_CODE)],
                                      f"{corner}_sensitivity")
        sensitivity = (raised / nominal - 1) / 0.01
        draw = random.Random(f"{seed}-{corner}")
        factors = [1 + draw.gauss(0, sigma_pct / 100 / sensitivity) for _ in range(count)]

        readings = frequencies(folder, reading_file, [(factor, trim.UNTRIMMED_CODE) for factor in factors],
                               f"{corner}_yield_reading")
        codes = []
        for reading in readings:
            try:
                codes.append(trim.trim_code(reading))
            except trim.TrimError:
                codes.append(None)
        kept = [(factor, code) for factor, code in zip(factors, codes) if code is not None]
        jobs = [pool.submit(frequencies, folder, parameter_file(found, corner, vdd, temp), kept,
                            f"{corner}_yield_{temp:g}") for temp in YIELD_TEMPS]
        by_temp = [job.result() for job in jobs]
        worst = [max((100 * (values[index] / trim.TARGET_HZ - 1) for values in by_temp), key=abs)
                 for index in range(len(kept))]
        refused = count - len(kept)
        within = lambda limit: sum(1 for error in worst if abs(error) <= limit) / count
        histogram[corner] = worst
        ordered = sorted(worst)
        low, high = ordered[len(ordered) // 100], ordered[len(ordered) - 1 - len(ordered) // 100]
        lines.append(f"| {corner} ({vdd:g} V) | {refused} | {statistics.mean(worst):+.3f}% | "
                     f"{statistics.stdev(worst):.3f}% | {low:+.3f} to {high:+.3f}% | {max(worst, key=abs):+.3f}% | "
                     f"{100 * within(3):.1f}% | {100 * within(2):.1f}% |")
    with open(output / "model_yield.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["part"] + [f"{corner}_worst_error_pct" for corner in CORNERS])
        for index in range(max(len(values) for values in histogram.values())):
            writer.writerow([index] + [f"{values[index]:.4f}" if index < len(values) else ""
                                       for values in histogram.values()])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="folder of the model bench's parameter-only runs")
    parser.add_argument("output", help="folder for the record and its tables")
    parser.add_argument("--parts", type=int, default=1000)
    parser.add_argument("--sigma-pct", type=float, required=True,
                        help="one-sigma mismatch spread of the untrimmed frequency, measured on transistors")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--source", required=True, help="the run that the record names")
    arguments = parser.parse_args(argv)

    output = Path(arguments.output)
    folder = Path(arguments.runs) / "records"
    try:
        found = points(arguments.runs)
        compile_testbenches(folder)
        with ThreadPoolExecutor(arguments.jobs) as pool:
            duty = duty_record(found, folder, output, pool)
            temperature = temperature_record(found, folder, output, pool)
            parts = yield_record(found, folder, output, pool, arguments.parts, arguments.sigma_pct, arguments.seed)
    except (RecordError, MeasurementError, trim.TrimError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    text = RECORD.format(source=arguments.source, duty="\n".join(duty), temperature="\n".join(temperature),
                         parts="\n".join(parts), count=arguments.parts, sigma=arguments.sigma_pct,
                         seed=arguments.seed, temps=", ".join(f"{temp:g}" for temp in YIELD_TEMPS))
    (output / "model_records.md").write_text(text)
    return 0


RECORD = """# Carrier model records

These records run the real-number carrier model (model/ricflat.sv) in Icarus on parameter files that the model bench
wrote from block simulations at each corner and temperature. They are written by ricflat/records.py from {source}.
The tables beside this file (model_duty.csv, model_temperature.csv, model_yield.csv) come from the same run.

## Duty against vctrl

vctrl is set at each whole percent of the model's own triangle span, from its minimum to its maximum. The departure is
the largest distance of the duty from the straight line through its values at the two ends of the range, in points of
duty. At the very ends of the span the duty steps to 0 or 100%, because the model swallows a pwm pulse that is shorter
than pwmcomp's delay (at 1% of the span the pulse lasts about 10 ns, against 7 to 12 ns of delay), so the departure over
0 to 100% is set by those two ends.

{duty}

## Trimmed frequency against temperature

Each corner is read at code 16, 27 C and 1.2 V on the model, trimmed by the production trim procedure
(ricflat/trim.py), and then run at its own supply from -40 to 125 C in 5 C steps. The error is against 1 MHz.

{temperature}

## Trim yield

{count} model parts are drawn at each corner with a current factor whose spread gives a one-sigma spread of {sigma}%
in the untrimmed frequency (the mismatch spread measured on transistors), with Python's random generator seeded from
{seed} and the corner's name. The factor's sensitivity is taken from the model at the reading point. Each part is read
at 27 C and 1.2 V, trimmed by ricflat/trim.py, and run at {temps} C at the corner's supply. A part's error is its
largest over those temperatures, and a part refused at trim counts as outside both limits. The factor is the same at every temperature, so the spread of the temperature drift
between parts is not modelled.

{parts}
"""


if __name__ == "__main__":
    sys.exit(main())
