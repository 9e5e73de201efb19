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

# the specification holds the trimmed error on the extracted triangle generator, which is not drawn yet,
# so the schematic's figure is printed under its own name and trimmed_error_pct stays unmeasured
print(f"trimmed_error_schematic_pct = {100 * (trimmed / 1e6 - 1):.4f}")
print("note: trimmed_error_pct needs the extracted trigen netlist, which does not exist yet")
