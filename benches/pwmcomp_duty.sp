* pwmcomp duty error against a 1 MHz triangle at 10, 50 and 90% of its span

vsup nsup 0 {vdd}
rsup nsup vdd 1

* references and bias from the bandgap
xbandgap vdd 0 vg vg vslope vh vl sense ibvtoi ibtri ibpwm vdd 0 bandgap
xstartup vdd 0 vg sense 0 up startup
xdvtoi ibvtoi ibvtoi 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xdtri ibtri ibtri 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
cwibpwm ibpwm 0 40f

* the dut's supply through an ammeter of the bench, enabled
vidd vdd vddcomp 0
xdut vddcomp 0 vctrl vtri ibpwm pwm vddcomp 0 pwmcomp

* triangle 0.35 to 0.75 V, minima on whole microseconds, through the ramp capacitor's lead and wire
vtri ntri 0 pwl(0 0.35 0.5u 0.75 1u 0.35 1.5u 0.75 2u 0.35 2.5u 0.75 3u 0.35 3.5u 0.75 4u 0.35 4.5u 0.75
+ 5u 0.35 5.5u 0.75 6u 0.35 6.5u 0.75 7u 0.35 7.5u 0.75 8u 0.35 8.5u 0.75 9u 0.35)
rtri ntri vtri 2k
cwtri vtri 0 30f

* control at 10, 50 and 90% of the span, stepped while the triangle is far from both levels
vctrl nctrl 0 pwl(0 0.39 3.5u 0.39 3.55u 0.55 6u 0.55 6.05u 0.71)
rctrl nctrl vctrl 10k
cwctrl vctrl 0 20f

* output load on its own supply
vload vddload 0 {vdd}
xloadpwm pwmb pwm vddload 0 sg13g2_inv_1
cwpwm pwm 0 20f

.nodeset v(vg)=0.7 v(xbandgap.na)=0.67 v(xbandgap.nb)=0.67 v(sense)=0.75

.control
save v(vtri) v(vctrl) v(pwm) v(vddcomp) i(vidd)
tran 1n 9u 0 2n
let offside = v(vtri) - v(vctrl)

* two whole periods at each level
meas tran idd_avg avg i(vidd) from=4u to=6u
let idd = 1e6 * idd_avg
echo "idd_ua = $&idd"

foreach level 10 50 90
  if $level = 10
    set from = 1u
    set to = 3u
    set after = 1u
  end
  if $level = 50
    set from = 4u
    set to = 6u
    set after = 4u
  end
  if $level = 90
    set from = 7u
    set to = 9u
    set after = 7u
  end
  meas tran low min v(vtri) from=$from to=$to
  meas tran high max v(vtri) from=$from to=$to
  meas tran control avg v(vctrl) from=$from to=$to
  meas tran level avg v(pwm) from=$from to=$to
  meas tran supply avg v(vddcomp) from=$from to=$to
  let half = supply / 2
  meas tran fall_delay trig offside val=0 rise=1 td=$after targ v(pwm) val=$&half fall=1 td=$after
  meas tran rise_delay trig offside val=0 fall=1 td=$after targ v(pwm) val=$&half rise=1 td=$after
  let ideal = 100 * (control - low) / (high - low)
  let duty = 100 * level / supply
  let error = duty - ideal
  let fall_ns = 1e9 * fall_delay
  let rise_ns = 1e9 * rise_delay
  echo "vtri_min_{$level}_v = $&low"
  echo "vtri_max_{$level}_v = $&high"
  echo "duty_{$level}_pct = $&duty"
  echo "duty_error_{$level}_pp = $&error"
  echo "fall_delay_{$level}_ns = $&fall_ns"
  echo "rise_delay_{$level}_ns = $&rise_ns"
end
.endc
