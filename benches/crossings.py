"""Runs each block's shortest bench and the carrier at the crossings, outside ci, and writes the table of doc/crossings.md."""

import re
import subprocess
import sys
from pathlib import Path

from ricflat.records import RecordError, replace_table

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossings"
BENCHES = ["bandgap_loop", "bandgap_startup", "vtoi_loop", "trigen_sources", "pwmcomp_duty", "carrier"]

# name, label, process, vdd, temp, passives and hbt (None: typical)
CROSSINGS = [
    ("slow_hot", "ss, 1.08 V, 125 C, wcs passives", "ss", 1.08, 125, "wcs"),
    ("fast_hot_low", "ff, 1.08 V, 125 C, bcs passives", "ff", 1.08, 125, "bcs"),
    ("fast_cold_low", "ff, 1.08 V, -40 C, bcs passives", "ff", 1.08, -40, "bcs"),
    ("ss_bcs", "ss with bcs passives, 1.2 V, 27 C", "ss", 1.2, 27, "bcs"),
    ("ff_wcs", "ff with wcs passives, 1.2 V, 27 C", "ff", 1.2, 27, "wcs"),
    ("sf", "sf, 1.2 V, 27 C", "sf", 1.2, 27, None),
    ("fs", "fs, 1.2 V, 27 C", "fs", 1.2, 27, None),
]

TABLE = "| Block | Crossing | Figure |\n|---|---|---|\n"


def configuration():
    text = (ROOT / "signoff" / "ricflat.toml").read_text().rstrip("\n") + "\n"
    for name, _, process, vdd, temp, passives in CROSSINGS:
        text += f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
        if passives:
            text += f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\n'
    FOLDER.mkdir(parents=True, exist_ok=True)
    path = FOLDER / "config.toml"
    path.write_text(text)
    return path


def value(text, bench, key):
    match = re.search(rf"^{bench} [^\n]*?\b{key}=([-0-9.e+]+)", text, re.M)
    if not match:
        sys.exit(f"crossings: {bench} printed no {key}")
    return float(match[1])


def lines(label, text):
    settles = [float(x) for x in re.findall(r"^bandgap_startup [^\n]*settle_us=([-0-9.e+]+)", text, re.M)]
    if not settles:
        sys.exit("crossings: bandgap_startup printed no settle_us")
    sources = [value(text, "trigen_sources", key) for key in
               ("charge_span_pct", "discharge_span_pct", "charge_supply_pct", "discharge_supply_pct")]
    errors = [value(text, "pwmcomp_duty", f"duty_error_{level}_pp") for level in (10, 50, 90)]
    return [
        ("bandgap", f"phase margin {value(text, 'bandgap_loop', 'phase_margin_deg'):.1f} deg, "
                    f"loop gain {value(text, 'bandgap_loop', 'dc_loop_gain_db'):.1f} dB"),
        ("bandgap and startup", f"settled within {max(settles):.2f} us of the end of a 1 us, 10 us or 1 ms ramp"),
        ("vtoi", f"loop gain {value(text, 'vtoi_loop', 'dc_loop_gain_db'):.1f} dB, "
                 f"phase margin {value(text, 'vtoi_loop', 'phase_margin_deg'):.1f} deg, "
                 f"vr error {value(text, 'vtoi_loop', 'vr_error_pct'):+.3f}%"),
        ("trigen (extracted)", f"sources move at most {max(sources):.2f}% over the ramp and the supply"),
        ("pwmcomp", "duty error " + " / ".join(f"{error:+.2f}" for error in errors) + " points at 10 / 50 / 90% of the span"),
        ("whole circuit", f"reading {value(text, 'carrier', 'reading_mhz'):.4f} MHz at 27 C, 1.2 V; "
                          f"untrimmed {value(text, 'carrier', 'untrimmed_mhz'):.4f} MHz; "
                          f"code {int(value(text, 'carrier', 'trim_code'))}; "
                          f"{value(text, 'carrier', 'trimmed_error_pct'):+.2f}% after trim"),
    ]


def main():
    config = configuration()
    table = []
    for name, label, _, _, temp, _ in CROSSINGS:
        done = subprocess.run(["signoff", "sim", str(config), *BENCHES, "--corner", name, "--at", f"temp={temp}",
                               "--samples", "0", "--out", str(FOLDER / name)], cwd=ROOT, capture_output=True, text=True)
        text = done.stdout + done.stderr
        (FOLDER / f"{name}.txt").write_text(text)
        if done.returncode != 0:
            sys.exit(f"crossings: signoff sim at {name} failed; see {FOLDER / name}.txt")
        table += [(block, label, figure) for block, figure in lines(label, text)]
    # the text above the table is written by hand from the table, so only the table is replaced
    record = ROOT / "doc" / "crossings.md"
    rows = [f"| {block} | {label} | {figure} |" for block, label, figure in table]
    try:
        text = replace_table(record.read_text(), TABLE, rows)
    except RecordError as error:
        sys.exit(f"crossings: {record}: {error}")
    record.write_text(text.rstrip("\n") + "\n")


if __name__ == "__main__":
    main()
