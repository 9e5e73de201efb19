"""Runs the carrier bench at both supply ends and 1.2 V at every corner and temperature, and with fixed-seed samples
at the two worst supply crossings, outside ci, and writes the supply tables of doc/crossings.md."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ricflat.records import RecordError, replace_table

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "supply"
CORNERS = [("tt", "tt"), ("slow", "ss"), ("fast", "ff")]
SUPPLIES = [1.08, 1.2, 1.32]
TEMPS = [-40, 27, 125]
SAMPLED = [("fast", 1.08, 125), ("slow", 1.32, 125)]
SAMPLES = 6
WORKERS = 3

TABLE = "| Process | Temperature | Untrimmed at 1.08 / 1.2 / 1.32 V (MHz) | Change over the supply | After trim at 1.08 / 1.2 / 1.32 V |\n|---|---|---|---|---|\n"
SAMPLE_TABLE = "| Crossing | Samples | Untrimmed (MHz) | After trim |\n|---|---|---|---|\n"


def simulate(corner, temp, supplies, samples):
    name = f"{corner}_{temp}_{'_'.join(map(str, supplies))}_{samples}"
    if "--reuse" in sys.argv:
        # the tables again from the last runs' output, without simulating
        return (FOLDER / f"{name}.txt").read_text()
    command = ["signoff", "sim", "signoff/ricflat.toml", "carrier", "--corner", corner,
               "--at", f"vdd={','.join(map(str, supplies))}", "--at", f"temp={temp}", "--samples", str(samples),
               "-j", "1", "--out", str(FOLDER / name)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (FOLDER / f"{name}.txt").write_text(text)
    # a sampled run exits non-zero when one sample misses a row, and its spread is still read below
    if done.returncode != 0 and samples == 0:
        sys.exit(f"supply: {' '.join(command)} failed; see {FOLDER / name}.txt")
    return text


def point(text, corner, temp, vdd):
    """untrimmed_mhz and trimmed_error_pct of one nominal point."""
    pattern = rf"^carrier {corner} temp={float(temp)} vdd={vdd}: (.*)$"
    match = re.search(pattern, text, re.M)
    if not match:
        sys.exit(f"supply: no carrier line for {corner}, {temp} C, {vdd} V")
    found = dict(re.findall(r"(\w+)=([-0-9.e+]+)", match[1]))
    try:
        return float(found["untrimmed_mhz"]), float(found["trimmed_error_pct"])
    except KeyError as missing:
        sys.exit(f"supply: {corner}, {temp} C, {vdd} V printed no {missing}")


def spread(text, corner, temp, vdd, key):
    match = re.search(rf"^carrier {corner} temp={float(temp)} vdd={vdd} mismatch: .*?\b{key}=([-0-9.e+]+)\.\.([-0-9.e+]+)",
                      text, re.M)
    if not match:
        sys.exit(f"supply: no {key} over the samples at {corner}, {temp} C, {vdd} V")
    return float(match[1]), float(match[2])


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    nominal = [(corner, temp, SUPPLIES, 0) for corner, _ in CORNERS for temp in TEMPS]
    sampled_jobs = [(corner, temp, [vdd], SAMPLES) for corner, vdd, temp in SAMPLED]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        texts = list(pool.map(lambda job: simulate(*job), nominal + sampled_jobs))
    rows = []
    for (corner, temp, _, _), text in zip(nominal, texts):
        figures = [point(text, corner, temp, vdd) for vdd in SUPPLIES]
        untrimmed = [value for value, _ in figures]
        change = 100 * (max(untrimmed) - min(untrimmed)) / untrimmed[1]
        rows.append(f"| {dict(CORNERS)[corner]} | {temp} C | {' / '.join(f'{value:.4f}' for value in untrimmed)} | "
                    f"{change:.2f}% | {' / '.join(f'{error:+.2f}%' for _, error in figures)} |")
    sampled = []
    for (corner, temp, supplies, _), text in zip(sampled_jobs, texts[len(nominal):]):
        vdd = supplies[0]
        low, high = spread(text, corner, temp, vdd, "untrimmed_mhz")
        error_low, error_high = spread(text, corner, temp, vdd, "trimmed_error_pct")
        sampled.append(f"| {dict(CORNERS)[corner]}, {vdd} V, {temp} C | {SAMPLES} | {low:.4f} to {high:.4f} | "
                       f"{error_low:+.2f} to {error_high:+.2f}% |")

    print(TABLE + "\n".join(rows) + "\n\n" + SAMPLE_TABLE + "\n".join(sampled))
    if "--write" not in sys.argv:
        return

    # the text around the tables is written by hand from them, so only the tables are replaced
    record = ROOT / "doc" / "crossings.md"
    text = record.read_text()
    for heading, body in ((TABLE, rows), (SAMPLE_TABLE, sampled)):
        try:
            text = replace_table(text, heading, body)
        except RecordError as error:
            sys.exit(f"supply: {record}: {error}")
    record.write_text(text if text.endswith("\n") else text + "\n")


if __name__ == "__main__":
    main()
