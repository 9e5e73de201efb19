import sys

from ricflat import carrier, measure, spice
from ricflat.carrier import PERIODS, SETTLE_S
from ricflat.trim import UNTRIMMED_CODE

REFERENCE_TEMP = 27


def run(name, vctrl, temp):
    """Duty cycle and triangle peaks over whole periods, whole circuit at code 16."""
    stop = carrier.stop_time(UNTRIMMED_CODE)
    body = spice.stimulus(UNTRIMMED_CODE, vctrl) + (
        f".tran 2n {stop:.3e}\n.control\nrun\nwrdata {name}.txt v(pwm) v(xdut.xanalog.vtri)\n.endc\n")
    spice.run(name, body, temp=temp)
    wave = spice.waves(name, ["pwm", "vtri"])
    vdd = spice.corner_value("VDD")
    share = measure.duty(wave["time"], wave["pwm"], vdd / 2, start=SETTLE_S, count=PERIODS)
    settled = [value for moment, value in zip(wave["time"], wave["vtri"]) if moment >= SETTLE_S]
    return share, min(settled), max(settled)


temp = spice.corner_value("TEMP")
try:
    _, low, high = run("peaks", 0.55, REFERENCE_TEMP)
    middle = (low + high) / 2
    reference, _, _ = run("reference", middle, REFERENCE_TEMP)
    at_point, _, _ = (reference, low, high) if temp == REFERENCE_TEMP else run("point", middle, temp)
except (spice.SimulationError, measure.MeasurementError) as error:
    sys.exit(f"duty: {error}")

print(f"vctrl_mid = {middle:.5f}")
print(f"duty_reference_pct = {100 * reference:.4f}")
print(f"duty_point_pct = {100 * at_point:.4f}")
print(f"drift_pp = {100 * (at_point - reference):.4f}")
spice.print_reruns()
