* ricflat whole circuit, code 16, control at 25, 50 and 75% of the span
.include circuit/ricflat.spice

xdut vdd 0 vctrl trim4 trim3 trim2 trim1 trim0 pwm clk ricflat

* supply through pad and wire resistance
vsup nsup 0 {vdd}
rsup nsup vdd 1

* code 16 from cmos drivers
vtrim4 ntrim4 0 {vdd}
rtrim4 ntrim4 trim4 1k
vtrim3 ntrim3 0 0
rtrim3 ntrim3 trim3 1k
vtrim2 ntrim2 0 0
rtrim2 ntrim2 trim2 1k
vtrim1 ntrim1 0 0
rtrim1 ntrim1 trim1 1k
vtrim0 ntrim0 0 0
rtrim0 ntrim0 trim0 1k

* control steps from the error amplifier, 50 ns edges
vctrl nctrl 0 pwl(0 0.45 7u 0.45 7.05u 0.55 13u 0.55 13.05u 0.65)
rctrl nctrl vctrl 10k

* output loads on their own supply
vload vddload 0 {vdd}
xloadpwm pwmb pwm vddload 0 sg13g2_inv_1
cwpwm pwm 0 20f
xloadclk clkb clk vddload 0 sg13g2_inv_1
cwclk clk 0 20f

* start the ramp inside the window, away from the oscillator's balanced operating point
.ic v(xdut.vtri)=0.5
* start near the running core, as in the command benches
.nodeset v(xdut.vg)=0.7 v(xdut.xbandgap.na)=0.67 v(xdut.xbandgap.nb)=0.67 v(xdut.sense)=0.75

.control
tran 2n 20.5u
let half = v(vddload)[0] / 2
let full = v(vddload)[0]
* four whole carrier periods at each control level
meas tran start1 when v(clk)=$&half rise=1 td=2u
meas tran stop1 when v(clk)=$&half rise=5 td=2u
meas tran start2 when v(clk)=$&half rise=1 td=8u
meas tran stop2 when v(clk)=$&half rise=5 td=8u
meas tran start3 when v(clk)=$&half rise=1 td=14u
meas tran stop3 when v(clk)=$&half rise=5 td=14u
meas tran level1 avg v(pwm) from=$&start1 to=$&stop1
meas tran level2 avg v(pwm) from=$&start2 to=$&stop2
meas tran level3 avg v(pwm) from=$&start3 to=$&stop3
meas tran supply avg i(vsup) from=$&start2 to=$&stop2
let duty_quarter = 100 * level1 / full
let duty_mid = 100 * level2 / full
let duty_three_quarter = 100 * level3 / full
let duty_span = 100 * (level3 - level1) / full
let idd = -1e6 * supply
let carrier = 4e-6 / (stop2 - start2)
echo "duty_quarter_pct = $&duty_quarter"
echo "duty_mid_pct = $&duty_mid"
echo "duty_three_quarter_pct = $&duty_three_quarter"
echo "duty_span_pp = $&duty_span"
echo "idd_ua = $&idd"
echo "carrier_mhz = $&carrier"
.endc
