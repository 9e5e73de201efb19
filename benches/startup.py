import sys

from ricflat import measure, spice
from ricflat.carrier import SETTLE_S
from ricflat.trim import UNTRIMMED_CODE

RAMP_S = 10e-6
AFTER_S = 40e-6
TOLERANCE = 0.03
REFERENCE_PERIODS = 4

vdd = spice.corner_value("VDD")
try:
    # reference from the operating point, where the solver starts in the running state
    stop = SETTLE_S + (REFERENCE_PERIODS + 1) / 0.8e6
    spice.run("reference", spice.stimulus(UNTRIMMED_CODE, 0.55) +
              f".tran 2n {stop:.3e}\n.control\nrun\nwrdata reference.txt v(clk)\n.endc\n")
    wave = spice.waves("reference", ["clk"])
    reference = 1 / measure.frequency(wave["time"], wave["clk"], vdd / 2, start=SETTLE_S, count=REFERENCE_PERIODS)

    spice.run("ramp", spice.stimulus(UNTRIMMED_CODE, 0.55, ramp=f"{RAMP_S:.3e}") +
              f".tran 2n {RAMP_S + AFTER_S:.3e} uic\n.control\nrun\nwrdata ramp.txt v(clk)\n.endc\n")
    wave = spice.waves("ramp", ["clk"])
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
    settle = measure.settling(ends, lengths, final, TOLERANCE, RAMP_S)
except (spice.SimulationError, measure.MeasurementError) as error:
    sys.exit(f"startup: {error}")

print(f"settle_us = {1e6 * settle:.4f}")
