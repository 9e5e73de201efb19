import os
import subprocess
import sys
from pathlib import Path

from ricflat import carrier, measure, model, spice, trim
from ricflat.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCE_LOW_V, SOURCE_HIGH_V, SOURCE_STEP_V = 0.30, 0.80, 0.01
OFFSET_LEVELS = 17
DELAY_LEVELS = [0.1 * step for step in range(1, 10)]
RAMP_SETTLE_S = 1.0e-6

# references and bias as at the top level, code 16 from cmos levels
CORE = """vsup nsup 0 {vdd}
rsup nsup vdd 1
xbandgap vdd 0 vg vg vslope vh vl sense ibvtoi ibtri ibpwm vdd 0 bandgap
xstartup vdd 0 vg sense 0 up startup
cwvslope vslope 0 30f
cwibvtoi ibvtoi 0 20f
cwibpwm ibpwm 0 40f
"""

# the running core, as in the whole-circuit benches
CORE_NODESET = ".nodeset v(vg)=0.7 v(xbandgap.na)=0.67 v(xbandgap.nb)=0.67 v(sense)=0.75"

# the vtoi loop's nodes too, as in the dac bench, whose operating point needed them
NODESET = (f"{CORE_NODESET} v(xvtoi.gate)=0.7 v(vr)=0.55 v(itrim)=0.5\n"
           ".options abstol=1e-12 vntol=1e-6 gmin=1e-12\n")


def sources():
    """Thresholds, input currents and the charge and discharge currents against vtri at code 16."""
    body = CORE + """xvtoi vdd 0 vslope vr vr ibvtoi trim4 trim3 trim2 trim1 trim0 itrim vdd 0 vtoi
rtrim4 vdd trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
vitrim itrim itrimin 0
xtrigen vdd 0 itrimin ibtri forcehigh forcelow vtri clk vdd 0 trigen
xpwmcomp vdd 0 vctrl vtri ibpwm pwm vdd 0 pwmcomp
vctrl vctrl 0 0.55
vramp vtri 0 0.55
* thresholds above vtri hold the latch in charge, at ground in discharge
vforcehigh forcehigh 0 {vdd}
vforcelow forcelow 0 {vdd}
vload vddload 0 {vdd}
xloadclk clkb clk vddload 0 sg13g2_inv_1
""" + NODESET + f""".control
op
let high = v(vh)
let low = v(vl)
let itrim = i(vitrim)
echo "threshold_high_v = $&high"
echo "threshold_low_v = $&low"
echo "itrim_a = $&itrim"
dc vramp {SOURCE_LOW_V} {SOURCE_HIGH_V} {SOURCE_STEP_V}
wrdata charge.txt i(vramp)
alter vforcehigh dc = 0
alter vforcelow dc = 0
dc vramp {SOURCE_LOW_V} {SOURCE_HIGH_V} {SOURCE_STEP_V}
wrdata discharge.txt i(vramp)
.endc
"""
    text = spice.run("sources", body)
    found = spice.every_value(text, ["threshold_high_v", "threshold_low_v", "itrim_a"])
    charge = spice.waves("charge", ["current"])
    discharge = spice.waves("discharge", ["current"])
    points = [round(value, 6) for value in charge["time"]]
    if points != [round(value, 6) for value in discharge["time"]] or len(points) < 40:
        raise MeasurementError("the charge and discharge sweeps do not share their points")
    return (found, points, [abs(value) for value in charge["current"]],
            [abs(value) for value in discharge["current"]])


def ramp(itrim_a, name="ramp", reference_a=None):
    """Short trigen transient with its window and bias from the bandgap, fed itrim_a through a kit pmos
    mirror, loaded as at the top level.

    The window comes from the bandgap itself, because the comparators kick its divider at each turn and a stiffer
    source gave a narrower triangle. Below reference_a the transient is longer in proportion, so that it still holds
    two whole periods after the settling time."""
    reference_a = itrim_a if reference_a is None else reference_a
    body = CORE + f"""xdut vdd 0 itrimin ibtri vh vl vtri clk vdd 0 trigen
iref_trim ntrim 0 {abs(itrim_a):.6e}
xmref_trim ntrim ntrim vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xmout_trim itrim ntrim vdd vdd sg13_lv_pmos w=4u l=2u ng=1
vitrim itrim itrimin 0
xdvtoi ibvtoi ibvtoi 0 0 sg13_lv_nmos w=4u l=2u ng=1
* next stages: pwmcomp at mid-scale, and the clk and pwm inverters
xpwmcomp vdd 0 vctrl vtri ibpwm pwm vdd 0 pwmcomp
vctrl nctrl 0 0.55
rctrl nctrl vctrl 10k
vload vddload 0 {{vdd}}
xloadclk clkb clk vddload 0 sg13g2_inv_1
cwclk clk 0 20f
xloadpwm pwmb pwm vddload 0 sg13g2_inv_1
cwpwm pwm 0 20f
.ic v(vtri)=0.5
{CORE_NODESET}
* the dac bench's tighter tolerances: with the configuration's, second-order gear stopped on the bandgap npn here
.options abstol=1e-12 vntol=1e-6 gmin=1e-12
.tran 2n {3.6e-6 * max(1.0, abs(reference_a / itrim_a)):.4e}
.control
run
wrdata {name}.txt v(vtri) i(vitrim)
.endc
"""
    spice.run(name, body)
    return spice.waves(name, ["vtri", "itrim"])


def ramp_figures(wave, thresholds, points, charge, discharge, itrim_a):
    """Capacitance, peaks and the two comparator delays from the ramp transient."""
    time, vtri = wave["time"], wave["vtri"]
    high, low = thresholds["threshold_high_v"], thresholds["threshold_low_v"]
    ups = [moment for moment in measure.crossings(time, vtri, high, "rise") if moment >= RAMP_SETTLE_S]
    if len(ups) < 2:
        raise MeasurementError(f"{len(ups)} ramps cross {high:.4f} V after {RAMP_SETTLE_S} s, 2 needed")
    start, stop = ups[0], ups[1]
    inside = [index for index, moment in enumerate(time) if start <= moment <= stop]
    settled = [time[index] for index in inside], [vtri[index] for index in inside]

    def first(level, edge, after):
        found = [moment for moment in measure.crossings(*settled, level, edge) if moment > after]
        if not found:
            raise MeasurementError(f"the ramp does not cross {level:.4f} V ({edge}) after {after:.3e} s")
        return found[0]

    # times over the middle 80% of the window, then beyond each threshold
    bottom, top = low + 0.1 * (high - low), low + 0.9 * (high - low)
    down_high = first(high, "fall", start)
    down_top = first(top, "fall", start)
    down_bottom = first(bottom, "fall", down_top)
    down_low = first(low, "fall", down_bottom)
    up_low = first(low, "rise", down_low)
    up_bottom = first(bottom, "rise", up_low)
    up_top = first(top, "rise", up_bottom)
    rise_s, fall_s = up_top - up_bottom, down_bottom - down_top

    currents = [value for moment, value in zip(time, wave["itrim"]) if start <= moment <= stop]
    share = abs(sum(currents) / len(currents)) / abs(itrim_a)
    charge_here = [value * share for value in charge]
    discharge_here = [value * share for value in discharge]
    capacitance = model.capacitance(points, charge_here, discharge_here, bottom, top, rise_s, fall_s)

    at = lambda table, level: model.interpolate(points, table, level)
    delay_high = model.turn_delay(down_high - start, at(charge_here, high), at(discharge_here, high))
    delay_low = model.turn_delay(up_low - down_low, at(discharge_here, low), at(charge_here, low))
    # rise from the minimum to the next maximum, for the triangle that pwmcomp is run with
    period = stop - start
    moments, levels = settled
    opening = [index for index, moment in enumerate(moments) if moment < start + period]
    peak = max(opening, key=lambda index: levels[index])
    after = [index for index, moment in enumerate(moments) if moments[peak] <= moment < moments[peak] + period]
    trough = min(after, key=lambda index: levels[index])
    return {"capacitance_f": capacitance, "delay_high_s": delay_high, "delay_low_s": delay_low,
            "vtri_min_v": min(settled[1]), "vtri_max_v": max(settled[1]), "period_s": period,
            "rise_s": period - (moments[trough] - moments[peak]), "itrim_share": share}


def comparator(peaks, rise_s, period_s):
    """pwmcomp's trip offset (dc) and its delays (a transient at the carrier's slopes) against vctrl."""
    low, high = peaks
    span = high - low
    levels = [low + span * step / (OFFSET_LEVELS - 1) for step in range(OFFSET_LEVELS)]
    delay_levels = [low + span * share for share in DELAY_LEVELS]

    # dc: vtri is vctrl plus the swept difference, so each trip point reads as an offset
    lines = [CORE, "xdut vdd 0 vctrl vtri ibpwm pwm vdd 0 pwmcomp",
             "vcontrol nctrl 0 0.55", "rctrl nctrl vctrl 10k", "vdifference vtri nctrl 0",
             "vload vddload 0 {vdd}", "xloadpwm pwmb pwm vddload 0 sg13g2_inv_1", CORE_NODESET, ".control"]
    for index, level in enumerate(levels):
        # coarse, then within a millivolt of the trip, because pwm turns over inside one coarse step
        lines += [f"alter vcontrol dc = {level:.6f}", "dc vdifference -0.03 0.03 0.0005",
                  "let half = v(vddload)[0] / 2",
                  f"meas dc coarse{index} when v(pwm)=$&half fall=1",
                  f"let from = coarse{index} - 0.001", f"let to = coarse{index} + 0.001",
                  "dc vdifference $&from $&to 0.00002",
                  "let half = v(vddload)[0] / 2",
                  f"meas dc trip{index} when v(pwm)=$&half fall=1",
                  f"echo \"offset_{index}_v = $&trip{index}\""]
    lines += [".endc", ""]
    names = [f"offset_{index}_v" for index in range(OFFSET_LEVELS)]
    offsets = spice.every_value(spice.run("offset", "\n".join(lines)), names)
    offsets = [offsets[name] for name in names]

    # transient: one warm-up period, then one period at each level; vctrl steps at the triangle's minima
    count = len(delay_levels) + 1
    corners = []
    for index in range(count + 1):
        corners.append(f"{index * period_s:.6e} {low:.6f}")
        if index < count:
            corners.append(f"{index * period_s + rise_s:.6e} {high:.6f}")
    control = [f"0 {delay_levels[0]:.6f}"]
    for index, level in enumerate(delay_levels[1:], 2):
        control.append(f"{index * period_s:.6e} {delay_levels[index - 2]:.6f}")
        control.append(f"{index * period_s + 20e-9:.6e} {level:.6f}")
    body = "\n".join([
        CORE, "xdut vdd 0 vctrl vtri ibpwm pwm vdd 0 pwmcomp",
        f"vtri ntri 0 pwl({' '.join(corners)})", "rtri ntri vtri 2k", "cwtri vtri 0 30f",
        f"vcontrol nctrl 0 pwl({' '.join(control)})", "rctrl nctrl vctrl 10k", "cwctrl vctrl 0 20f",
        "vload vddload 0 {vdd}", "xloadpwm pwmb pwm vddload 0 sg13g2_inv_1", "cwpwm pwm 0 20f",
        CORE_NODESET,
        f".tran 1n {count * period_s:.6e} 0 2n", ".control", "run", "wrdata delays.txt v(vtri) v(pwm) v(vctrl)",
        ".endc", ""])
    spice.run("delays", body)
    wave = spice.waves("delays", ["vtri", "pwm", "vctrl"])
    half = spice.corner_value("VDD") / 2
    rises, falls = [], []
    for index, level in enumerate(delay_levels, 1):
        trip = level + model.interpolate(levels, offsets, level)
        window = [position for position, moment in enumerate(wave["time"])
                  if index * period_s <= moment < (index + 1) * period_s]
        if len(window) < 10:
            raise MeasurementError(f"period {index} of the delay transient has {len(window)} points")
        time = [wave["time"][position] for position in window]
        vtri = [wave["vtri"][position] for position in window]
        pwm = [wave["pwm"][position] for position in window]
        cross_up = measure.crossings(time, vtri, trip, "rise")
        cross_down = measure.crossings(time, vtri, trip, "fall")
        pwm_fall = measure.crossings(time, pwm, half, "fall")
        pwm_rise = measure.crossings(time, pwm, half, "rise")
        if not (cross_up and cross_down and pwm_fall and pwm_rise):
            raise MeasurementError(f"pwm does not switch twice at {level:.4f} V in period {index}")
        falls.append(pwm_fall[0] - cross_up[0])
        rises.append(pwm_rise[0] - cross_down[0])
    table = [(level, offset, model.interpolate(delay_levels, rises, level),
              model.interpolate(delay_levels, falls, level)) for level, offset in zip(levels, offsets)]
    return table


def icarus(parameters):
    """The model's testbench in Icarus on the parameter file; its log."""
    folder = Path(spice.environment("SIGNOFF_DIR"))
    compiled = folder / "tb_ricflat.vvp"
    sources = ROOT / "model"
    build = ["iverilog", "-g2012", "-I", str(sources), "-s", "tb_ricflat", "-o", str(compiled),
             str(sources / "ricflat.sv"), str(sources / "tb_ricflat.sv")]
    for command in (build, ["vvp", "-n", str(compiled), f"+ricflat_parameters={parameters}"]):
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise spice.SimulationError(f"{command[0]}: {error}") from None
        (folder / f"{Path(command[0]).name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise spice.SimulationError(f"{command[0]} failed ({done.returncode}): {done.stdout[-400:]}"
                                        f"{done.stderr[-400:]}")
    return done.stdout


temp = spice.corner_value("TEMP")
vdd = spice.corner_value("VDD")
corner = os.environ.get("SIGNOFF_CORNER", "")
process = os.environ.get("SIGNOFF_PROCESS", "")
# the records outside ci need only the parameter files: the transistor run and the testbench are left out
parameters_only = os.environ.get("RICFLAT_MODEL") == "parameters"
try:
    thresholds, points, charge, discharge = sources()
    wave = ramp(thresholds["itrim_a"])
    found = ramp_figures(wave, thresholds, points, charge, discharge, thresholds["itrim_a"])
    table = comparator((found["vtri_min_v"], found["vtri_max_v"]), found["rise_s"], found["period_s"])
    if parameters_only:
        transistors, code = None, trim.UNTRIMMED_CODE
        origin = "trim_code is the untrimmed code"
    else:
        transistors = carrier.frequency("transistors", trim.UNTRIMMED_CODE, temp, vdd)
        code = trim.trim_code(transistors)
        transistors_trimmed = (transistors if code == trim.UNTRIMMED_CODE
                               else carrier.frequency("transistors_trimmed", code, temp, vdd))
        origin = "trim_code from the transistors' code-16 frequency at this point"

    # the comparators' delays at a second trim current, the trimmed code's (code 31 where that is code 16), because
    # they change with the ramp's slope
    other = code if code != trim.UNTRIMMED_CODE else trim.CODES[-1]
    ratio = (trim.FIXED_UNITS + other) / (trim.FIXED_UNITS + trim.UNTRIMMED_CODE)
    other_a = thresholds["itrim_a"] * ratio
    second = ramp_figures(ramp(other_a, "ramp_other", thresholds["itrim_a"]), thresholds, points, charge, discharge,
                          other_a)

    parameters = Path(spice.environment("SIGNOFF_DIR")) / "ricflat_parameters.txt"
    values = dict(found, threshold_high_v=thresholds["threshold_high_v"],
                  threshold_low_v=thresholds["threshold_low_v"], delay_ratio=ratio,
                  delay_high_at_ratio_s=second["delay_high_s"], delay_low_at_ratio_s=second["delay_low_s"],
                  fixed_units=trim.FIXED_UNITS,
                  untrimmed_code=trim.UNTRIMMED_CODE, trim_code=code)
    heading = ["ricflat carrier model parameters, written by benches/model.py from block simulations",
               f"point corner={corner} process={process} vdd={vdd} temp={temp}", origin]
    model.write_parameters(parameters, values, list(zip(points, charge, discharge)), table, heading)
    if not parameters_only:
        figures, sweep = model.read_testbench(icarus(parameters))
        levels = [row[0] for row in sweep if 10 <= row[0] <= 90]
        duties = [row[2] for row in sweep if 10 <= row[0] <= 90]
        nonlinearity = model.nonlinearity(levels, duties)
except (spice.SimulationError, MeasurementError, trim.TrimError) as error:
    sys.exit(f"model: {error}")

print(f"capacitance_pf = {1e12 * found['capacitance_f']:.5f}")
print(f"delay_high_ns = {1e9 * found['delay_high_s']:.4f}")
print(f"delay_low_ns = {1e9 * found['delay_low_s']:.4f}")
print(f"delay_ratio = {ratio:.5f}")
print(f"delay_high_at_ratio_ns = {1e9 * second['delay_high_s']:.4f}")
print(f"delay_low_at_ratio_ns = {1e9 * second['delay_low_s']:.4f}")
print(f"ramp_frequency_mhz = {1e-6 / found['period_s']:.6f}")
if not parameters_only:
    print(f"transistor_frequency_mhz = {transistors / 1e6:.6f}")
    print(f"model_frequency_mhz = {figures['frequency_untrimmed_hz'] / 1e6:.6f}")
    print(f"transistor_trimmed_mhz = {transistors_trimmed / 1e6:.6f}")
    print(f"model_trimmed_mhz = {figures['frequency_trimmed_hz'] / 1e6:.6f}")
    print(f"trim_code = {code}")
    for name in ("duty_quarter_pct", "duty_mid_pct", "duty_three_quarter_pct"):
        print(f"model_{name} = {figures[name]:.4f}")
    print(f"frequency_error_pct = {100 * (figures['frequency_untrimmed_hz'] / transistors - 1):.4f}")
    print(f"trimmed_frequency_error_pct = {100 * (figures['frequency_trimmed_hz'] / transistors_trimmed - 1):.4f}")
    print(f"duty_nonlinearity_pct = {nonlinearity:.4f}")
spice.print_reruns()
