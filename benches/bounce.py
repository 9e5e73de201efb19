import sys

from ricflat import measure, spice
from ricflat.trim import UNTRIMMED_CODE

# the buck converter's switch shares the ground pad with the IP: kit inverters from pwm drive an nmos that sinks
# about 25 mA from the battery through its load, so vss steps by about 30 mV at each pwm edge
PAD_OHM = 1.2
LOAD = """rpad gnd_ip 0 {pad}
xdrive1 drive pwmb vddload gnd_ip sg13g2_inv_2
xdrive2 driveb drive vddload gnd_ip sg13g2_inv_4
xdrive3 gate driveb vddload gnd_ip sg13g2_inv_8
xswitch nload gate gnd_ip gnd_ip sg13_lv_nmos w=100u l=0.13u ng=20
vbattery battery 0 {vdd}
rload battery nload 40
"""
SETTLE_S = 2.5e-6
STOP_S = 9e-6


def run(latch):
    mode = "latched" if latch else "continuous"
    body = spice.stimulus(UNTRIMMED_CODE, 0.55, latch=latch, ground="gnd_ip") + LOAD.replace(
        "{pad}", f"{PAD_OHM:g}") + (f".tran 2n {STOP_S:.3e}\n.control\nrun\n"
                                    f"wrdata {mode}.txt v(clk)-v(gnd_ip) v(pwm)-v(gnd_ip) v(gnd_ip)\n.endc\n")
    spice.run(mode, body)
    wave = spice.waves(mode, ["clk", "pwm", "ground"])
    vdd = spice.corner_value("VDD")
    ends = [moment for moment in measure.crossings(wave["time"], wave["clk"], vdd / 2, "rise") if moment >= SETTLE_S]
    if len(ends) < 6:
        raise measure.MeasurementError(f"{mode}: {len(ends) - 1} whole periods after {SETTLE_S} s, 5 needed")
    counts = measure.edges_per_period(wave["time"], wave["pwm"], vdd / 2, ends)
    ground = [value for moment, value in zip(wave["time"], wave["ground"]) if moment >= SETTLE_S]
    runts = measure.runts(wave["time"], wave["pwm"], vdd / 2, 20e-9, start=SETTLE_S)
    print(f"{mode}_periods = {len(counts)}")
    print(f"{mode}_edges_min = {min(counts)}")
    print(f"{mode}_edges_max = {max(counts)}")
    print(f"{mode}_runt_pulses = {runts}")
    print(f"{mode}_bounce_mv = {1e3 * (max(ground) - min(ground)):.3f}")


# latched at every corner; the continuous mode, whose edges are printed and not held, at one corner in ci
modes = {"latched": True, "continuous": False}
if len(sys.argv) != 2 or sys.argv[1] not in modes:
    sys.exit(f"bounce: give one mode of {', '.join(modes)}")
try:
    run(modes[sys.argv[1]])
except (spice.SimulationError, measure.MeasurementError) as error:
    sys.exit(f"bounce: {error}")
spice.print_reruns()
