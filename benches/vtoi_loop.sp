* vtoi loop gain at the fb/vr pin pair by tian's method

vsup nsup 0 {vdd}
rsup nsup vdd 1

* references and bias from the bandgap, every block enabled
xbandgap vdd 0 vg vg vslope vh vl sense ibvtoi ibtri ibpwm vdd 0 bandgap
xstartup vdd 0 vg sense 0 up startup
xdpwm ibpwm ibpwm 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

vmeter vdd vddvtoi 0
xdut vddvtoi 0 vslope fb vr ibvtoi trim4 trim3 trim2 trim1 trim0 itrim vdd 0 vtoi

* trigen as the itrim and ibtri load, held in charge by thresholds above vtri
xtrigen vdd 0 itrim ibtri forcehigh forcelow vtri clk vdd 0 trigen
vforcehigh forcehigh 0 {vdd}
vforcelow forcelow 0 {vdd}
vramp vtri 0 0.55

* code 16 from cmos drivers
rtrim4 nsup trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* loop break: series voltage probe from vr to fb, shunt current into fb
vprobe fb vr dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.nodeset v(vg)=0.7 v(xbandgap.na)=0.67 v(xbandgap.nb)=0.67 v(sense)=0.75

.control
op
let vr_error = 100 * (v(vr) - v(vslope)) / v(vslope)
echo "vr_error_pct = $&vr_error"
* schematic device names, which an extracted vtoi would renumber
let sink_a = @n.xdut.xm13.nsg13_lv_nmos[vds] - @n.xdut.xm13.nsg13_lv_nmos[vdss]
let sink_b = @n.xdut.xm14.nsg13_lv_nmos[vds] - @n.xdut.xm14.nsg13_lv_nmos[vdss]
let sink_margin = 1000 * min(sink_a, sink_b)
echo "sink_margin_mv = $&sink_margin"

* cascodes of both folded branches, vds and vdsat as magnitudes
let cascode_n = min(@n.xdut.xm15.nsg13_lv_nmos[vds] - @n.xdut.xm15.nsg13_lv_nmos[vdss], @n.xdut.xm16.nsg13_lv_nmos[vds] - @n.xdut.xm16.nsg13_lv_nmos[vdss])
let cascode_p = min(@n.xdut.xm8.nsg13_lv_pmos[vds] - @n.xdut.xm8.nsg13_lv_pmos[vdss], @n.xdut.xm9.nsg13_lv_pmos[vds] - @n.xdut.xm9.nsg13_lv_pmos[vdss])
let cascode_margin = 1000 * min(cascode_n, cascode_p)
echo "cascode_margin_mv = $&cascode_margin"
let vnc = v(xdut.vnc)
echo "vnc_v = $&vnc"
let supply = 1e6 * i(vmeter)
echo "supply_ua = $&supply"

* the first point must lie well below the dominant pole (50 to 200 hz) to give the dc gain
alter vprobe acmag = 1
ac dec 20 0.1 1g
let vload = v(fb)
let vdrive = v(vr)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 0.1 1g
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
