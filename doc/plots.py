"""Datasheet plots: trimmed frequency against temperature, frequency against trim code, duty against vctrl and the
start-up transient.

Reads the model records beside this file (make model-records), the 32-code record (make steps-full) and the run
folder of a sign-off run of signoff/ricflat.toml. Writes the PNG files beside this file."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ricflat import measure  # noqa: E402

HERE = Path(__file__).resolve().parent
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
SIZE = (5.5, 3.6)


def table(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def printed(path):
    """The 'name = number' figures of a command bench's log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def save(figure, name):
    figure.tight_layout()
    figure.savefig(HERE / name, dpi=110)
    plt.close(figure)


def temperature(run):
    rows = table(HERE / "model_temperature.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in COLOURS.items():
        points = [(float(row["temp_c"]), float(row[f"{corner}_error_pct"])) for row in rows if row[f"{corner}_error_pct"]]
        axes.plot(*zip(*points), color=colour, label=f"{corner}, model")
    for row in table(run / "spec" / "values.csv"):
        match = re.fullmatch(r"(tt|slow|fast) temp=(-?[0-9.]+)", row["where"])
        if row["row"] == "trimmed_frequency" and match:
            axes.plot(float(match[2]), float(row["value"]), "o", color=COLOURS[match[1]])
    axes.plot([], [], "o", color="grey", label="transistors, trigen extracted")
    for limit in (-3, 3):
        axes.axhline(limit, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Error against 1 MHz after trim (%)")
    axes.set_ylim(-3.5, 3.5)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, "plot_temperature.png")


def trim_codes():
    rows = []
    for line in (HERE / "trim_steps.md").read_text().splitlines():
        words = [word.strip() for word in line.strip().strip("|").split("|")]
        if len(words) == 5 and words[0].isdigit():
            rows.append((int(words[0]), 1e3 / float(words[2])))
    if len(rows) != 32:
        raise SystemExit(f"plots: trim_steps.md holds {len(rows)} codes, 32 expected")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(*zip(*rows), "o-", markersize=3)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Frequency (MHz)")
    axes.grid(True, linewidth=0.3)
    save(figure, "plot_trim_codes.png")


def duty(run):
    rows = table(HERE / "model_duty.csv")
    figure, (axes, departure) = plt.subplots(2, 1, figsize=(5.5, 5.4), sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})
    for corner, colour in COLOURS.items():
        vctrl = [float(row[f"{corner}_27C_vctrl_v"]) for row in rows]
        share = [float(row[f"{corner}_27C_duty_pct"]) for row in rows]
        axes.plot(vctrl, share, color=colour, label=f"{corner}, 27 C, model")
        figures = printed(run / "spec" / "top" / f"{corner}_temp_27" / "command.log")
        points = [(0.45, figures["duty_quarter_pct"]), (0.55, figures["duty_mid_pct"]),
                  (0.65, figures["duty_three_quarter_pct"])]
        axes.plot(*zip(*points), "o", color=colour)

        # departure from the line through 10 and 90% of the span
        first, last = 10, 90
        slope = (share[last] - share[first]) / (last - first)
        departure.plot(vctrl[first:last + 1],
                       [share[index] - share[first] - slope * (index - first) for index in range(first, last + 1)],
                       color=colour)
    axes.plot([], [], "o", color="grey", label="transistors, top bench")
    axes.set_ylabel("Duty cycle (%)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    departure.set_xlabel("vctrl (V)")
    departure.set_ylabel("From a line (points)")
    departure.set_ylim(-0.1, 0.1)
    departure.grid(True, linewidth=0.3)
    save(figure, "plot_duty.png")


def startup(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in COLOURS.items():
        wave = measure.read_columns(run / "spec" / "startup" / corner / "ramp.txt", ["clk"])
        vdd = max(wave["clk"])
        found = measure.periods(wave["time"], wave["clk"], vdd / 2)
        axes.plot([1e6 * end for end, _ in found], [1e-6 / length for _, length in found], ".-", color=colour,
                  markersize=3, label=corner)
    axes.axvline(10, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Time from the start of the 10 us supply ramp (us)")
    axes.set_ylabel("Carrier frequency, period by period (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, "plot_startup.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="folder of a sign-off run of signoff/ricflat.toml, such as build/signoff/ricflat")
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    temperature(run)
    trim_codes()
    duty(run)
    startup(run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
