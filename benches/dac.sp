* trim dac current into the trigen input at codes 0, 15, 16 and 31

vsup nsup 0 {vdd}
rsup nsup vdd 1

xbandgap vdd 0 vg vg vslope vh vl sense ibvtoi ibtri ibpwm bandgap
xstartup vdd 0 vg sense startup
xvtoi vdd 0 vslope vr vr ibvtoi trim4 trim3 trim2 trim1 trim0 itrim vtoi

* next stages as the loads
vitrim itrim itrimin 0
xtrigen vdd 0 itrimin ibtri vh vl vtri clk trigen
xpwmcomp vdd 0 vctrl vtri ibpwm pwm pwmcomp
vctrl nctrl 0 0.55
rctrl nctrl vctrl 10k

* trim code from cmos drivers
vtrim4 ntrim4 0 0
rtrim4 ntrim4 trim4 1k
vtrim3 ntrim3 0 0
rtrim3 ntrim3 trim3 1k
vtrim2 ntrim2 0 0
rtrim2 ntrim2 trim2 1k
vtrim1 ntrim1 0 0
rtrim1 ntrim1 trim1 1k
vtrim0 ntrim0 0 0
rtrim0 ntrim0 trim0 1k

.nodeset v(vg)=0.7 v(xbandgap.na)=0.67 v(xbandgap.nb)=0.67 v(sense)=0.75

.control
op
let high = v(nsup)
set high = $&high
* code 0
op
let code0 = i(vitrim)
set code0 = $&code0
* code 15
alter vtrim3 dc = $high
alter vtrim2 dc = $high
alter vtrim1 dc = $high
alter vtrim0 dc = $high
op
let code15 = i(vitrim)
set code15 = $&code15
* code 31
alter vtrim4 dc = $high
op
let code31 = i(vitrim)
set code31 = $&code31
* code 16
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
op
let code16 = i(vitrim)
let down = 100 * (1 - $code0 / code16)
let up = 100 * ($code31 / code16 - 1)
let carry = 100 * (code16 / $code15 - 1)
let itrim_ua = 1e6 * code16
echo "itrim_code16_ua = $&itrim_ua"
echo "step_15_16_pct = $&carry"
echo "span_down_pct = $&down"
echo "span_up_pct = $&up"
.endc
