* pwmlatch duty in latch mode against comparator mode at 25, 50 and 75% of a 1 MHz triangle

vsup vdd 0 {vdd}

* one comparator on an ideal bias, feeding a latch in each mode
iibias vdd ibias 1u
cwibias ibias 0 40f
xcomp vdd 0 vctrl vtri ibias cmp vdd 0 pwmcomp
xdirect vdd 0 vdd 0 cmp clk up pwmdirect ondirect onbdirect clkdirect pwmlatch
xlatched vdd 0 vdd vdd cmp clk up pwmlatched onlatched onblatched clklatched pwmlatch
cwcmp cmp 0 10f

* triangle 0.35 to 0.75 V, minima on whole microseconds, through the ramp capacitor's lead and wire
vtri ntri 0 pwl(0 0.35 0.5u 0.75 1u 0.35 1.5u 0.75 2u 0.35 2.5u 0.75 3u 0.35 3.5u 0.75 4u 0.35 4.5u 0.75
+ 5u 0.35 5.5u 0.75 6u 0.35 6.5u 0.75 7u 0.35 7.5u 0.75 8u 0.35 8.5u 0.75 9u 0.35 9.5u 0.75 10u 0.35
+ 10.5u 0.75 11u 0.35 11.5u 0.75 12u 0.35 12.5u 0.75 13u 0.35)
rtri ntri vtri 2k
cwtri vtri 0 30f

* clk high while the triangle rises, as trigen drives it
vclk clk 0 pulse(0 {vdd} 0 100p 100p 0.4999u 1u)

* up at 0.2 us arms the counter at the clk rise of 1 us, and the count reaches three at the clk fall of 3.5 us
vup up 0 pwl(0 0 0.2u 0 0.21u {vdd})

* control at 25, 50 and 75% of the span, stepped while the triangle is above both levels
vctrl nctrl 0 pwl(0 0.45 5.5u 0.45 5.55u 0.55 7.5u 0.55 7.55u 0.65)
rctrl nctrl vctrl 10k
cwctrl vctrl 0 20f

* output loads
xloaddirect pwmbdirect pwmdirect vdd 0 sg13g2_inv_1
cwdirect pwmdirect 0 20f
xloadlatched pwmblatched pwmlatched vdd 0 sg13g2_inv_1
cwlatched pwmlatched 0 20f

.control
save v(vdd) v(vtri) v(vctrl) v(cmp) v(pwmdirect) v(pwmlatched)
* steps of at most 0.5 ns, because at 1 and 2 ns the transient stops with 'timestep too small' on the comparator's
* nodes at some corners (xcomp.sum at tt with 1 ns, ibias at tt and -40 C with 2 ns)
tran 0.5n 9u 0 0.5n
let finish = time[length(time) - 1]
if finish < 8.99u
  echo "latch_duty: the transient stopped at $&finish s"
else
  meas tran supply avg v(vdd) from=1u to=9u
  let half = supply / 2

* two whole periods at each level
  foreach level 25 50 75
    if $level = 25
      set from = 4u
      set to = 5u
    end
    if $level = 50
      set from = 6u
      set to = 7u
    end
    if $level = 75
      set from = 8u
      set to = 9u
    end
    meas tran direct avg v(pwmdirect) from=$from to=$to
    meas tran latched avg v(pwmlatched) from=$from to=$to
    let delta = 100 * (latched - direct) / supply
    let duty = 100 * direct / supply
    echo "duty_{$level}_pct = $&duty"
    echo "duty_delta_{$level}_pp = $&delta"
  end

* edges of the latched pwm over the five periods after ready
  let window = time ge 4u
  let high = v(pwmlatched) gt half
  let steps = length(high)
  let edges = 0
  let index = 1
  while index < steps
    if window[index] > 0
      if high[index] ne high[index - 1]
        let edges = edges + 1
      end
    end
    let index = index + 1
  end
  let edges_per_period = edges / 5
  echo "edges_per_period = $&edges_per_period"
end
.endc
