* bandgap wake from en with the supply up

vsup nsup 0 {vdd}
rsup nsup vdd 2

* en low for 20 us, then high
ven en 0 pwl(0 0 20u 0 20.01u {vdd})
venb enb 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)

xbg vdd 0 vg vg vslope vh vl sense ibvtoi ibtri ibpwm en enb bandgap
xst vdd 0 vg sense enb up startup

* bias input diodes of vtoi, trigen and pwmcomp, as drawn
xdvtoi ibvtoi ibvtoi 0 0 sg13_lv_nmos w=4u l=2u ng=2 m=1
xdtri ibtri ibtri 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xdpwm ibpwm ibpwm 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

* estimated wire and gate loads of the reference nets and of up
cvh vh 0 100f
cvl vl 0 100f
cvslope vslope 0 50f
cup up 0 5f

.control
tran 10n 60u 0 50n
meas tran supply_off avg i(vsup) from=10u to=20u
meas tran up_off avg v(up) from=10u to=20u
meas tran up_on find v(up) at=60u
meas tran vh_end find v(vh) at=60u
let off_current = -1e9 * supply_off
let off = abs(v(vh) / vh_end - 1) gt 0.01
let last_off = vecmax(time * off)
let wake = (last_off - 20e-6) * 1e6
if last_off >= 60e-6 * 0.999
  echo vh never settled after en rose
end
echo "off_current_na = $&off_current"
echo "wake_us = $&wake"
echo "up_off_v = $&up_off"
echo "up_on_v = $&up_on"
.endc
