import sys

from ricflat import spice
from ricflat.trim import UNTRIMMED_CODE

RAMP_S = 10e-6
FALL_S = 1e-6
STOP_S = 25e-6
EDGE_S = 50e-9

# supply current with en low, from a transient, never from an operating point with en low: that finds floating
# nodes at a rail and hides what they conduct after a stop
# nothing times a period here, so the steps may grow to 10 ns while asleep


def measure(start):
    return (f".control\ntran 2n {STOP_S:.3e} 0 10n\n"
            f"meas tran asleep avg i(vsup) from={STOP_S - 5e-6:.3e} to={STOP_S:.3e}\n"
            f"meas tran clock_high max v(clk) from={start:.3e} to={STOP_S:.3e}\n"
            f"meas tran output_high max v(pwm) from={start:.3e} to={STOP_S:.3e}\n"
            "let current = -1e6 * asleep\n"
            "echo \"current_ua = $&current\"\necho \"clock_v = $&clock_high\"\necho \"output_v = $&output_high\"\n"
            ".endc\n")


vdd = spice.corner_value("VDD")
figures = ["current_ua", "clock_v", "output_v"]
try:
    # stopped while running, and powered up with en held low
    stop = spice.every_value(spice.run("stop", spice.stimulus(
        UNTRIMMED_CODE, 0.55, en=f"pwl(0 {vdd:g} {FALL_S:.3e} {vdd:g} {FALL_S + EDGE_S:.3e} 0)", start=True) +
        measure(FALL_S + 2e-6)), figures)
    ramp = spice.every_value(spice.run("ramp", spice.stimulus(UNTRIMMED_CODE, 0.55, ramp=f"{RAMP_S:.3e}", en="0") +
                                       measure(RAMP_S)), figures)
except spice.SimulationError as error:
    sys.exit(f"powerdown: {error}")

print(f"stopped_current_ua = {stop['current_ua']:.6g}")
print(f"ramp_current_ua = {ramp['current_ua']:.6g}")
print(f"off_current_ua = {max(stop['current_ua'], ramp['current_ua']):.6g}")
print(f"off_outputs_max_v = {max(stop['clock_v'], stop['output_v'], ramp['clock_v'], ramp['output_v']):.6g}")
spice.print_reruns()
