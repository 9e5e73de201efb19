* trigen alone, code-16 charge current, design window through divider impedance
vsup nsup 0 {vdd}
rsup nsup vdd 1

xdut vdd 0 itrim ibias vh vl vtri clk en enb trigen
ven en vdd 0
venb enb 0 0

* input currents from kit pmos mirrors; 4.75 uA is itrim at code 16, typical, 27 C, from the third mismatch attempt's
* 32-code record (4.74 uA in the present one)
iref_trim ntrim 0 4.75u
xmref_trim ntrim ntrim vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xmout_trim itrim ntrim vdd vdd sg13_lv_pmos w=4u l=2u ng=1
iref_bias nbias 0 1u
xmref_bias nbias nbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmout_bias ibias nbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1

* window thresholds with the source impedance of the bandgap divider
vhigh nhigh 0 0.75
rhigh nhigh vh 5k
vlow nlow 0 0.35
rlow nlow vl 5k

* clk load as at the top level
vload vddload 0 {vdd}
xloadclk clkb clk vddload 0 sg13g2_inv_1
cwclk clk 0 20f

.ic v(vtri)=0.5

.control
tran 2n 7u
let half = v(vddload)[0] / 2
meas tran first when v(clk)=$&half rise=1 td=1.5u
meas tran last when v(clk)=$&half rise=5 td=1.5u
let frequency = 4 / (last - first) / 1e6
echo "frequency_mhz = $&frequency"
.endc
.end
