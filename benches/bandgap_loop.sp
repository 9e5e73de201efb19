* bandgap amplifier loop gain by Tian's method at vamp/vg

vsup nsup 0 {vdd}
rsup nsup vdd 2
vbg vdd vddbg 0

* enabled
xbg vddbg 0 vamp vg vslope vh vl sense ibvtoi ibtri ibpwm vdd 0 bandgap
xst vdd 0 vg sense 0 up startup

* bias input diodes of vtoi, trigen and pwmcomp, as drawn
xdvtoi ibvtoi ibvtoi 0 0 sg13_lv_nmos w=4u l=2u ng=2 m=1
xdtri ibtri ibtri 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xdpwm ibpwm ibpwm 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

* estimated wire and gate loads of the reference nets
cvh vh 0 100f
cvl vl 0 100f
cvslope vslope 0 50f

* loop break: series voltage probe from vamp to vg, shunt current into vg
vprobe vg vamp dc 0 ac 0
iprobe 0 vg dc 0 ac 0

.nodeset v(vg)=0.7 v(xbg.na)=0.67 v(xbg.nb)=0.67 v(sense)=0.75

.control
op

* input pair drain room above saturation, the lesser of M5 and M6
let margin5 = @n.xbg.xm5.nsg13_lv_nmos[vds] - @n.xbg.xm5.nsg13_lv_nmos[vdss]
let margin6 = @n.xbg.xm6.nsg13_lv_nmos[vds] - @n.xbg.xm6.nsg13_lv_nmos[vdss]
let pair_margin = 1e3 * margin5
if margin6 < margin5
  let pair_margin = 1e3 * margin6
end
let supply = 1e6 * i(vbg)
echo "pair_margin_mv = $&pair_margin"
echo "bandgap_supply_ua = $&supply"

alter vprobe acmag = 1
ac dec 40 10 10g
let vload = v(vg)
let vdrive = v(vamp)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 10g
let idrive = i(vprobe)
let tv = -ac1.vdrive / ac1.vload
let ti = idrive / (1 - idrive)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg when loop_db=0 fall=1
let phase_margin = 180 + loop_phase
let dc_gain = loop_db[0]
echo "dc_loop_gain_db = $&dc_gain"
echo "phase_margin_deg = $&phase_margin"
.endc
