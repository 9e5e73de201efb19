* trim dac current into the trigen input at codes 0, 15, 16 and 31

vsup nsup 0 {vdd}
rsup nsup vdd 1

* every block enabled
xbandgap vdd 0 vg vg vslope vh vl sense ibvtoi ibtri ibpwm vdd 0 bandgap
xstartup vdd 0 vg sense 0 up startup
xvtoi vdd 0 vslope vr vr ibvtoi trim4 trim3 trim2 trim1 trim0 itrim vdd 0 vtoi

* next stages as the loads
vitrim itrim itrimin 0
xtrigen vdd 0 itrimin ibtri vh vl vtri clk vdd 0 trigen
xpwmcomp vdd 0 vctrl vtri ibpwm cmp vdd 0 pwmcomp
vctrl nctrl 0 0.55
rctrl nctrl vctrl 10k
* the oscillator's balanced operating point shifts itrim by half a unit at some codes,
* so vtri is held below vl, where the latch can only charge
vhold nhold 0 0.3
rhold nhold vtri 1k

* trim code from cmos drivers: 16, 0, 15 and 31 for 3 us each
* the operating point at some codes converges to a false state of the vtoi loop at slow and cold, so each code is
* reached by a transient from the operating point at code 16, with slow edges because a 50 ns edge stalls the
* solver in the bandgap npn at slow and cold
vtrim4 ntrim4 0 pwl(0 {vdd} 3u {vdd} 3.5u 0 9u 0 9.5u {vdd})
rtrim4 ntrim4 trim4 1k
vtrim3 ntrim3 0 pwl(0 0 6u 0 6.5u {vdd})
rtrim3 ntrim3 trim3 1k
vtrim2 ntrim2 0 pwl(0 0 6u 0 6.5u {vdd})
rtrim2 ntrim2 trim2 1k
vtrim1 ntrim1 0 pwl(0 0 6u 0 6.5u {vdd})
rtrim1 ntrim1 trim1 1k
vtrim0 ntrim0 0 pwl(0 0 6u 0 6.5u {vdd})
rtrim0 ntrim0 trim0 1k

* the vtoi loop's nodes too, since gmin and source stepping failed for one mismatch sample without them
.nodeset v(vg)=0.7 v(xbandgap.na)=0.67 v(xbandgap.nb)=0.67 v(sense)=0.75 v(xvtoi.gate)=0.7 v(vr)=0.55 v(itrim)=0.5
* the default tolerances: the configuration's looser abstol and vntol and larger gmin, set for the long transients,
* stopped this operating point at some corners
.options abstol=1e-12 vntol=1e-6 gmin=1e-12

.control
tran 10n 12u
meas tran code16 avg i(vitrim) from=2.5u to=3u
meas tran code0 avg i(vitrim) from=5.5u to=6u
meas tran code15 avg i(vitrim) from=8.5u to=9u
meas tran code31 avg i(vitrim) from=11.5u to=12u
let down = 100 * (1 - code0 / code16)
let up = 100 * (code31 / code16 - 1)
let carry = 100 * (code16 / code15 - 1)
let itrim_ua = 1e6 * code16
echo "itrim_code16_ua = $&itrim_ua"
echo "step_15_16_pct = $&carry"
echo "span_down_pct = $&down"
echo "span_up_pct = $&up"
.endc
