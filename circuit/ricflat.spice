* ricflat top level

* the analog blocks; the carrier benches run this level alone, with on and onb at the rails
.subckt ricflat_analog vdd vss on onb vctrl trim4 trim3 trim2 trim1 trim0 cmp carrier up

* references and bias
xbandgap vdd vss vg vg vslope vh vl sense ibvtoi ibtri ibpwm on onb bandgap
xstartup vdd vss vg sense onb up startup

* charge current and trim
xvtoi vdd vss vslope vr vr ibvtoi trim4 trim3 trim2 trim1 trim0 itrim on onb vtoi

* carrier and modulator
xtrigen vdd vss itrim ibtri vh vl vtri carrier on onb trigen
xpwmcomp vdd vss vctrl vtri ibpwm cmp on onb pwmcomp

* estimated wire loads between the blocks, about 0.2 fF/um; the nets into trigen are routed to its ports inside
* the drawn block, and its extraction carries them
cwvslope vslope vss 30f
cwibvtoi ibvtoi vss 20f
cwibpwm ibpwm vss 40f

.ends

.subckt ricflat vdd vss en latch vctrl trim4 trim3 trim2 trim1 trim0 pwm clk
xanalog vdd vss on onb vctrl trim4 trim3 trim2 trim1 trim0 cmp carrier up ricflat_analog

* latch, wake counter and enable; clk leaves through it, held low until pwm is enabled
xpwmlatch vdd vss en latch cmp carrier up pwm on onb clk pwmlatch
.ends
