import os
import sys

from ricflat import carrier, measure, spice
from ricflat.trim import UNTRIMMED_CODE

RAMP_S = 10e-6
AFTER_S = 15e-6
TOLERANCE = 0.03
RUNT_S = 20e-9

vdd = spice.corner_value("VDD")
# code 16 unless the row names one, as the codes that trimmed parts carry at slow and fast
code = int(spice.corner_value("CODE")) if "SIGNOFF_CODE" in os.environ else UNTRIMMED_CODE
try:
    # reference from the operating point, where the solver starts in the running state
    reference = 1 / carrier.frequency("reference", code, spice.corner_value("TEMP"), vdd)

    spice.run("ramp", spice.stimulus(code, 0.55, ramp=f"{RAMP_S:.3e}") +
              f".tran 2n {RAMP_S + AFTER_S:.3e} uic\n.control\nrun\nwrdata ramp.txt v(clk) v(pwm)\n.endc\n")
    wave = spice.waves("ramp", ["clk", "pwm"])
    found = measure.periods(wave["time"], wave["clk"], vdd / 2)
    if not found:
        raise measure.MeasurementError("the carrier never started after the supply ramp")
    ends, lengths = zip(*found)
    final = lengths[-1]
    print(f"reference_period_ns = {1e9 * reference:.4f}")
    print(f"final_period_ns = {1e9 * final:.4f}")
    if abs(final / reference - 1) > TOLERANCE:
        raise measure.MeasurementError(f"the carrier settled at {1e9 * final:.1f} ns, not at the operating point's "
                                       f"{1e9 * reference:.1f} ns")
    # clk is held low until the wake counter has counted, so the carrier is settled no sooner than its first whole
    # period at the pin
    settle = max(measure.settling(ends, lengths, final, TOLERANCE, RAMP_S), ends[0] - RAMP_S)
    runts = sum(measure.runts(wave["time"], wave[name], vdd / 2, RUNT_S) for name in ("pwm", "clk"))
except (spice.SimulationError, measure.MeasurementError) as error:
    sys.exit(f"startup: {error}")

print(f"settle_us = {1e6 * settle:.4f}")
print(f"runt_pulses = {runts}")
spice.print_reruns()
