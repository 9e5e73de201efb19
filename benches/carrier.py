import sys

from ricflat import carrier, spice, trim
from ricflat.measure import MeasurementError

temp = spice.corner_value("TEMP")
vdd = spice.corner_value("VDD")

try:
    reading = carrier.frequency("reading", trim.UNTRIMMED_CODE, carrier.TRIM_TEMP, carrier.TRIM_VDD)
    at_point = (temp, vdd) == (carrier.TRIM_TEMP, carrier.TRIM_VDD)
    untrimmed = reading if at_point else carrier.frequency("untrimmed", trim.UNTRIMMED_CODE, temp, vdd)
except (spice.SimulationError, MeasurementError) as error:
    sys.exit(f"carrier: {error}")

print(f"reading_mhz = {reading / 1e6:.6f}")
print(f"untrimmed_mhz = {untrimmed / 1e6:.6f}")

try:
    code = trim.trim_code(reading)
except trim.TrimError as error:
    sys.exit(f"carrier: the part is refused at trim: {error}")
print(f"trim_code = {code}")

try:
    trimmed = carrier.frequency("trimmed", code, temp, vdd)
except (spice.SimulationError, MeasurementError) as error:
    sys.exit(f"carrier: {error}")

# the trimmed error is held on the extracted triangle generator; from its schematic it goes under another name
try:
    drawn = spice.extracted("trigen")
except spice.SimulationError as error:
    sys.exit(f"carrier: {error}")
name = "trimmed_error_pct" if drawn else "trimmed_error_schematic_pct"
print(f"{name} = {100 * (trimmed / 1e6 - 1):.4f}")
spice.print_reruns()
