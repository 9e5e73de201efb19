import os
import sys
from concurrent.futures import ThreadPoolExecutor

from ricflat import carrier, measure, spice

# the sign-off fits five transients; 'make steps-full' sets RICFLAT_STEPS=full and simulates every code
FULL = os.environ.get("RICFLAT_STEPS") == "full"
SIMULATED = tuple(range(32)) if FULL else (0, 1, 15, 16, 31)
CODE_S = 2e-6
CORE = """xbandgap vdd 0 vg vg vslope vh vl sense ibvtoi ibtri ibpwm vdd 0 bandgap
xstartup vdd 0 vg sense 0 up startup
xvtoi vdd 0 vslope vr vr ibvtoi trim4 trim3 trim2 trim1 trim0 itrim vdd 0 vtoi
vitrim itrim itrimin 0
xtrigen vdd 0 itrimin ibtri vh vl vtri clk vdd 0 trigen
xpwmcomp vdd 0 vctrl vtri ibpwm pwm vdd 0 pwmcomp
vctrl nctrl 0 0.55
rctrl nctrl vctrl 10k
* estimated wire loads, as in the top level
cwvslope vslope 0 30f
cwibvtoi ibvtoi 0 20f
cwibpwm ibpwm 0 40f
vsup nsup 0 {vdd}
rsup nsup vdd 1
vload vddload 0 {vdd}
xloadclk clkb clk vddload 0 sg13g2_inv_1
cwclk clk 0 20f
xloadpwm pwmb pwm vddload 0 sg13g2_inv_1
cwpwm pwm 0 20f
* without a start near the running core the operating point fails at -40 C for some mismatch samples
.nodeset v(vg)=0.7 v(xbandgap.na)=0.67 v(xbandgap.nb)=0.67 v(sense)=0.75
"""


def currents():
    """itrim at all 32 codes, CODE_S each, by one transient from the operating point at code 16."""
    # the operating point at some codes converges to a false state of the vtoi loop at slow and cold, so the codes
    # are stepped by a transient; the oscillator is stopped with vtri held below vl, where the latch can only charge
    vdd = spice.corner_value("VDD")
    lines = [CORE, "vhold nhold 0 0.3\nrhold nhold vtri 1k"]
    for bit in range(5):
        points = [f"0 {vdd if (16 >> bit) & 1 else 0}"]
        for code in range(32):
            level = vdd if (code >> bit) & 1 else 0
            start = (code + 1) * CODE_S
            points.append(f"{start:.4e} {points[-1].split()[-1]} {start + spice.TRIM_EDGE_S:.4e} {level}")
        lines.append(f"vtrim{bit} ntrim{bit} 0 pwl({' '.join(points)})\nrtrim{bit} ntrim{bit} trim{bit} 1k")
    stop = 33 * CODE_S
    measures = "".join(f"meas tran itrim{code} avg i(vitrim) from={(code + 2) * CODE_S - 0.5e-6:.4e} "
                       f"to={(code + 2) * CODE_S:.4e}\necho itrim_code_{code} = $&itrim{code}\n" for code in range(32))
    text = spice.run("codes", "\n".join(lines) + f"\n.tran 10n {stop:.4e}\n.control\nrun\n{measures}.endc\n")
    found = spice.every_value(text, [f"itrim_code_{code}" for code in range(32)])
    return [found[f"itrim_code_{code}"] for code in range(32)]


def period(code):
    """The carrier's period at a code, from the whole circuit as the carrier bench runs it (the same deck, so that a
    point of the same run that has already run it lends its result)."""
    return 1 / carrier.frequency(f"code{code}", code, spice.corner_value("TEMP"), spice.corner_value("VDD"))


try:
    itrim = currents()
    with ThreadPoolExecutor(max_workers=os.cpu_count() if FULL else 1) as pool:
        simulated = dict(zip(SIMULATED, pool.map(period, SIMULATED)))
    scale, delay = measure.fit_period([itrim[code] for code in SIMULATED], [simulated[code] for code in SIMULATED])
except (spice.SimulationError, measure.MeasurementError) as error:
    sys.exit(f"steps: {error}")

periods = [simulated.get(code, scale / itrim[code] + delay) for code in range(32)]
steps = [100 * abs(periods[code] / periods[code + 1] - 1) for code in range(31)]
worst = max(range(31), key=lambda code: steps[code])
print(f"fit_scale = {scale:.6e}")
print(f"fit_delay_ns = {1e9 * delay:.4f}")
print(f"itrim_code16_ua = {1e6 * itrim[16]:.5f}")
print(f"worst_step_code = {worst}")
print(f"max_step_pct = {steps[worst]:.4f}")
if FULL:
    for code in range(32):
        fitted = scale / itrim[code] + delay
        print(f"code {code:2d}: itrim {1e6 * itrim[code]:.5f} uA, period {1e9 * periods[code]:.3f} ns, "
              f"fit {1e9 * fitted:.3f} ns")
spice.print_reruns()
