import os
import sys

from ricflat import measure, spice
from ricflat.trim import UNTRIMMED_CODE

WAKE_S = 3e-6
AWAKE_S = 14e-6
REWAKE_S = 12e-6
# en falls part of the way into a period, and stays low for 2 us
FALL_S = WAKE_S + AWAKE_S + 0.3e-6
OFF_S = 2e-6
EDGE_S = 50e-9
TOLERANCE = 0.03
RUNT_S = 20e-9
# supply, then the inputs that must draw nothing while asleep
SOURCES = [("supply", "vsup"), ("control", "vctrl")] + [(f"trim{bit}", f"vtrim{bit}") for bit in range(5)]

vdd = spice.corner_value("VDD")
code = int(spice.corner_value("CODE")) if "SIGNOFF_CODE" in os.environ else UNTRIMMED_CODE
rewake = FALL_S + OFF_S
stop = rewake + REWAKE_S
en = (f"pwl(0 0 {WAKE_S:.4e} 0 {WAKE_S + EDGE_S:.4e} {vdd:g} {FALL_S:.4e} {vdd:g} {FALL_S + EDGE_S:.4e} 0 "
      f"{rewake:.4e} 0 {rewake + EDGE_S:.4e} {vdd:g})")


def settled(ends, lengths, start, stop, final=None):
    """Settling time after start against the final period (the last one between start and stop unless given), from
    the periods that end between start and stop. clk is held low until pwm is enabled, so a period counts once it is
    seen whole: the time is at least the end of the first whole period."""
    inside = [(end, length) for end, length in zip(ends, lengths) if start < end <= stop]
    if len(inside) < 3:
        raise measure.MeasurementError(f"{len(inside)} periods between {start} and {stop} s")
    final = inside[-1][1] if final is None else final
    settle = measure.settling([end for end, _ in inside], [length for _, length in inside], final, TOLERANCE, start)
    return max(settle, inside[0][0] - start), final


try:
    text = spice.run("wake", spice.stimulus(code, 0.55, en=en) +
                     f".tran 2n {stop:.4e}\n.control\nrun\n" +
                     "".join(f"meas tran {name} avg i({source}) from=1u to={WAKE_S:.3e}\n"
                             f"echo \"{name}_a = $&{name}\"\n" for name, source in SOURCES) +
                     "wrdata wake.txt v(clk) v(pwm)\n.endc\n")
    drawn = spice.every_value(text, [f"{name}_a" for name, _ in SOURCES])
    wave = spice.waves("wake", ["clk", "pwm"])
    time = wave["time"]
    ends, lengths = zip(*measure.periods(time, wave["clk"], vdd / 2, start=WAKE_S))
    wake, final = settled(ends, lengths, WAKE_S, FALL_S)
    # the second wake is held against the period that the first one settled at
    again, _ = settled(ends, lengths, rewake, stop, final)
    runts = sum(measure.runts(time, wave[name], vdd / 2, RUNT_S) for name in ("pwm", "clk"))
    off_after = measure.last_fall(time, wave["pwm"], vdd / 2, FALL_S, rewake) - FALL_S
    # once stopped, clk and pwm are held low until the next wake
    held = [max(clock, output) for moment, clock, output in zip(time, wave["clk"], wave["pwm"])
            if 0.5e-6 <= moment <= WAKE_S or FALL_S + 1.2e-6 <= moment <= rewake]
except (spice.SimulationError, measure.MeasurementError) as error:
    sys.exit(f"wake: {error}")

print(f"final_period_ns = {1e9 * final:.4f}")
print(f"wake_us = {1e6 * wake:.4f}")
print(f"rewake_us = {1e6 * again:.4f}")
print(f"runt_pulses = {runts}")
print(f"en_off_us = {1e6 * off_after:.4f}")
print(f"off_outputs_max_v = {max(held):.4f}")
print(f"off_current_ua = {-1e6 * drawn['supply_a']:.5f}")
print(f"off_input_current_na = {1e9 * sum(abs(drawn[f'{name}_a']) for name, _ in SOURCES[1:]):.5f}")
spice.print_reruns()
