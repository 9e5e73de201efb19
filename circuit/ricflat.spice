* ricflat top level

.subckt ricflat vdd vss vctrl trim4 trim3 trim2 trim1 trim0 pwm clk

* references and bias
xbandgap vdd vss vg vg vslope vh vl sense ibvtoi ibtri ibpwm bandgap
xstartup vdd vss vg sense startup

* charge current and trim
xvtoi vdd vss vslope vr vr ibvtoi trim4 trim3 trim2 trim1 trim0 itrim vtoi

* carrier and modulator
xtrigen vdd vss itrim ibtri vh vl vtri clk trigen
xpwmcomp vdd vss vctrl vtri ibpwm pwm pwmcomp

* estimated wire loads between the blocks, about 0.2 fF/um; the nets into trigen are routed to its ports inside
* the drawn block, and its extraction carries them
cwvslope vslope vss 30f
cwibvtoi ibvtoi vss 20f
cwibpwm ibpwm vss 40f

.ends
