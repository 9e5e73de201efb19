* bandgap start-up from a supply ramp

.param tstop={tramp + 20u}

* supply ramp from 0 V through the pad and wire resistance
vsup nsup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup nsup vdd 2
vramp nramp 0 {tramp}

* enabled, en on the ramping supply
xbg vdd 0 vg vg vslope vh vl sense ibvtoi ibtri ibpwm vdd 0 bandgap
xst vdd 0 vg sense 0 up startup

* bias input diodes of vtoi, trigen and pwmcomp, as drawn
xdvtoi ibvtoi ibvtoi 0 0 sg13_lv_nmos w=4u l=2u ng=2 m=1
xdtri ibtri ibtri 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xdpwm ibpwm ibpwm 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

* estimated wire and gate loads of the reference nets
cvh vh 0 100f
cvl vl 0 100f
cvslope vslope 0 50f

* operating point near the running state for reference
.nodeset v(vg)=0.7 v(xbg.na)=0.67 v(xbg.nb)=0.67 v(sense)=0.75

.control
op
set vh_op = $&v(vh)
set vslope_op = $&v(vslope)
set ramp_end = $&v(nramp)
let stop = $ramp_end + 20e-6
let step = $ramp_end / 200
if step > 50e-9
  let step = 50e-9
end
let maxstep = step * 4
set stop = $&stop
set step = $&step
set maxstep = $&maxstep
tran $step $stop 0 $maxstep uic
let ramp_end = $ramp_end
let stop = $stop
let off_vh = abs(v(vh) / $vh_op - 1) gt 0.01
let off_vslope = abs(v(vslope) / $vslope_op - 1) gt 0.01
let off = (off_vh + off_vslope) gt 0
let last_off = vecmax(time * off)
let settle = (last_off - ramp_end) * 1e6
if settle < 0
  let settle = 0
end
if last_off >= stop * 0.999
  echo bandgap outputs never reached the operating point
  let settle = (stop - ramp_end) * 1e6
end
echo "vh_op = $vh_op"
echo "vslope_op = $vslope_op"
echo "settle_us = $&settle"
.endc
