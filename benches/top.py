import sys

from ricflat import spice
from ricflat.trim import UNTRIMMED_CODE

# control steps from the error amplifier at 25, 50 and 75% of the span, 50 ns edges
CONTROL = "pwl(0 0.45 7u 0.45 7.05u 0.55 12u 0.55 12.05u 0.65)"
FIGURES = ["duty_quarter_pct", "duty_mid_pct", "duty_three_quarter_pct", "duty_span_pp", "idd_ua", "carrier_mhz"]

# three whole carrier periods at each control level, 0.15 us after its step; four overran the next control step
# below 0.9 MHz
MEASURE = """.control
tran 2n 17u
let half = v(vddload)[0] / 2
let full = v(vddload)[0]
meas tran start1 when v(clk)=$&half rise=1 td=2u
meas tran stop1 when v(clk)=$&half rise=4 td=2u
meas tran start2 when v(clk)=$&half rise=1 td=7.2u
meas tran stop2 when v(clk)=$&half rise=4 td=7.2u
meas tran start3 when v(clk)=$&half rise=1 td=12.2u
meas tran stop3 when v(clk)=$&half rise=4 td=12.2u
meas tran level1 avg v(pwm) from=$&start1 to=$&stop1
meas tran level2 avg v(pwm) from=$&start2 to=$&stop2
meas tran level3 avg v(pwm) from=$&start3 to=$&stop3
meas tran supply avg i(vsup) from=$&start2 to=$&stop2
let duty_quarter = 100 * level1 / full
let duty_mid = 100 * level2 / full
let duty_three_quarter = 100 * level3 / full
let duty_span = 100 * (level3 - level1) / full
let idd = -1e6 * supply
let carrier = 3e-6 / (stop2 - start2)
echo "duty_quarter_pct = $&duty_quarter"
echo "duty_mid_pct = $&duty_mid"
echo "duty_three_quarter_pct = $&duty_three_quarter"
echo "duty_span_pp = $&duty_span"
echo "idd_ua = $&idd"
echo "carrier_mhz = $&carrier"
.endc
"""

try:
    text = spice.run("top", spice.stimulus(UNTRIMMED_CODE, CONTROL) + MEASURE)
    found = spice.every_value(text, FIGURES)
except spice.SimulationError as error:
    sys.exit(f"top: {error}")
for name in FIGURES:
    print(f"{name} = {found[name]:.6g}")
spice.print_reruns()
