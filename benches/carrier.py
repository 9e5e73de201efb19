import sys

from ricflat import carrier, spice, trim
from ricflat.measure import MeasurementError

temp = spice.corner_value("TEMP")
vdd = spice.corner_value("VDD")

try:
    reading = carrier.frequency("reading", trim.UNTRIMMED_CODE, carrier.TRIM_TEMP, carrier.TRIM_VDD)
except (spice.SimulationError, MeasurementError) as error:
    sys.exit(f"carrier: {error}")
print(f"reading_mhz = {reading / 1e6:.6f}")

try:
    code = trim.trim_code(reading)
except trim.TrimError as error:
    sys.exit(f"carrier: the part is refused at trim: {error}")
print(f"trim_code = {code}")

# away from the trim point, code 16 and the trimmed code run in one transient
try:
    if (temp, vdd) == (carrier.TRIM_TEMP, carrier.TRIM_VDD):
        untrimmed, trimmed = reading, carrier.frequency("trimmed", code, temp, vdd)
    else:
        untrimmed, trimmed = carrier.frequencies("point", [trim.UNTRIMMED_CODE, code], temp, vdd)
except (spice.SimulationError, MeasurementError) as error:
    sys.exit(f"carrier: {error}")
print(f"untrimmed_mhz = {untrimmed / 1e6:.6f}")

# the trimmed error is held on the extracted triangle generator; from its schematic it goes under another name
try:
    drawn = spice.extracted("trigen")
except spice.SimulationError as error:
    sys.exit(f"carrier: {error}")
name = "trimmed_error_pct" if drawn else "trimmed_error_schematic_pct"
print(f"{name} = {100 * (trimmed / 1e6 - 1):.4f}")
spice.print_reruns()
