# Modes

Ricflat has two mode pins. en turns the whole IP off and on, and latch chooses between the continuous-time pwm of the comparator and a pwm that switches exactly once in each half of the carrier period. Both pins are CMOS inputs referred to vss and draw no current.

| Pin | Direction | Function |
|---|---|---|
| en | input | high runs the carrier, low turns every branch off and holds pwm and clk low |
| latch | input | low gives the comparator's pwm, high gives one fall while clk is high and one rise while clk is low |

## States

The IP enables its analog blocks with an internal signal, on, which is en held over until the carrier's next clk fall by a flip-flop that samples en on that fall. The flip-flop is reset while up is low, so it is clear at every power-up and while the core is down. A wake counter, clocked on the falling edge of clk, raises ready after three clk falls, so that the first period with pwm enabled is close to the settled one. The counter and ready are reset while onb is high or up is low, and the reset is released by a flip-flop clocked on the first clk rise after up, because trigen makes short clk pulses while vh and vl rise from vss and up rises among them. pwm and the clk pin are the selected comparator output and the carrier's clk, each gated by ready.

| State | en | ready | on | Blocks | clk | pwm |
|---|---|---|---|---|---|---|
| Off | 0 | 0 | 0 | off, no current | low | low |
| Waking | 1 | 0 | 1 | starting, counting clk falls | low | low |
| Running | 1 | 1 | 1 | on | running | comparator or latch |
| Stopping | 0 | 1 | 1 | on until the next clk fall | running | as Running until that fall |

clk falls when vtri reaches vh. At that moment the comparator output and the latch are both low for any vctrl inside the triangle, so ready changes only while pwm is low. A pulse in progress when en falls ends at its own vctrl crossing, and en low is seen at the next clk fall, so pwm is low within one carrier period of en falling and no pulse is cut short. A pulse can still begin after en has fallen, and with vctrl at a place x of the span it ends (1 + x) T / 2 after an en fall just past a clk fall, so the bound is one period, not 1 us. The blocks then turn off. An en low pulse shorter than the time to the next clk fall is not seen.

After power-up with en high, the counter is held reset until the bandgap core runs, and then counts clk falls as after en rising. With en low at power-up, the holding flip-flop is cleared before the core can start, so the IP stays off. en falling while the core starts turns the blocks off at once. Wake-up within 20 us means the carrier within 3% of its settled period.

## Blocks in power-down

Every block takes on and its complement onb from the modes leaf. Each branch is cut at its bias gate, and each node that drives a CMOS gate is pulled to a rail, so no gate is left floating and no inverter conducts. A node is pulled to the rail that turns off every device whose gate it drives, which is not always the rail of the device that feeds it. Switches are of minimum size, because a longer NMOS leaks more when hot on this process (15 nA for 0.3/1 um against 1.5 nA for 0.3/0.13 um at 0.8 V, ff, 125 C). The widest branches also get a narrow series switch at their rail end, so that two off devices share the leak, because with shunt switches alone the blocks draw 2.83 uA at ff, 1.32 V, 125 C before the logic is added.

| Block | While on is low |
|---|---|
| bandgap | PMOS switches pull vg and sense to vdd, an NMOS pulls the amplifier's tail gate to vss, and a series switch in the tail's drain carries the tail's leak. The core, the amplifier and the three bias outputs carry no current, and vh, vl and vslope fall to vss through their resistors. |
| startup | the inverter that drives the pull-down on vg becomes a NOR with onb, so the pull-down is off. The weak pull-down of the sense node has its gate taken from en, because at vdd it leaks through its large gate, and a minimum NMOS holds the node low instead. Its output up (the sense of the core, buffered) is low while the core is down. |
| vtoi | one PMOS switch between vdd and the common source of M7, M10 and the DAC legs cuts the output stage, and the gate line and C1 are left unforced, so the loop wakes near its running state. Pulling the gate line to vdd instead charges C1 to the whole supply and holds itrim near zero for 8 to 13 us after en. ibias, vnc, shifted and mirror are pulled to vss (mirror as well, or M76 conducts from its floating gate into shifted), vbp and vpc to vdd. The trim inputs drive static CMOS gates only and must be held at the rails while en is low. |
| trigen | ibias is pulled to vss, bias_p and cascode_p to vdd (cascode_p at vss would draw about 7 uA through M26 and R2), low_out1 and high_out2 to vss and low_out2 to vdd, so the control logic rests in the discharge state (clk low), and vtri is pulled to vss. Narrow series switches at the rail end of the comparator tails carry their leak. |
| pwmcomp | ibias is pulled to vss, bias_p to vdd and the summing node to vss, so the comparator output is low. The tails M4 and M5 are the largest leak when hot (1.27 uA of the 2.83 uA) and each gets a narrow series switch at its rail end. |
| pwmlatch | static CMOS, with ready low, so pwm and clk are low. It draws 98 nA at ff, 1.32 V, 125 C and 0.35 nA at tt, 27 C. |

## Start-up from en

With the supply up and on low, sense sits at vdd, so the start-up's sense transistor is off and its weak pull-down holds its node low. When onb falls, the NOR output rises and the pull-down on vg draws current into the core mirror exactly as after a supply ramp, and lets go once the replica npn conducts. The start-up therefore starts the core from either event, and the counter waits for the same signal.

## Latch

The latch is one complex gate with its loop inverter behind the comparator, which also serves as the mode select. It is set only while clk is low and the comparator is high, and reset only while clk is high and the comparator is low. Once reset during a charge, nothing can set it before clk falls, and once set during a discharge, nothing can reset it before clk rises, so exactly one rise and one fall leave in each period while vctrl is inside the triangle by more than a few mV. Closer to vh than the difference of the comparator delays times the ramp slope, pwmcomp's output falls after clk and pwm stays high, and as close to vl no pulse leaves. latch is sampled on the clk fall, with ready, so a change of latch while running takes effect at a point where both outputs are low.

| latch | pwm |
|---|---|
| low | comparator output |
| high | set while clk is low and the comparator is high, reset while clk is high and the comparator is low |

## Pins of the blocks

| Block | Pins added |
|---|---|
| bandgap, vtoi, trigen, pwmcomp | en, enb (from on and onb) |
| startup | enb (from onb), up |
| pwmlatch (new) | vdd, vss, en, latch, cmp, clk, up, pwm, on, onb, gated_clk |

pwmcomp's output is renamed cmp, and pwmlatch drives the pin pwm. trigen's clk output becomes an internal net into pwmlatch, and gated_clk drives the pin clk.

## Results while designing

These come from `signoff sim` runs of the first cut on 2026-12-26 (extracted trigen, other blocks schematic), not from a sign-off run.

| Bench | Where | Figure |
|---|---|---|
| powerdown | tt at -40, 27 and 125 C | 0.0037, 0.017 and 0.68 uA asleep |
| powerdown | slow and fast at -40, 27 and 125 C | 0.0019 to 0.25 uA (slow), 0.013 to 1.71 uA (fast, 1.71 at 125 C) |
| powerdown | all of the above | pwm and clk at most 18 uV while asleep |
| wake | tt, codes 0 and 31 | wake 7.48 and 5.47 us, wake after 2 us asleep 7.79 and 5.06 us, no pulse or gap under 20 ns, pwm low 0 and 0.24 us after en falls, 13 nA asleep, 0.15 to 0.22 nA from vctrl and the trim pins |
| bounce | tt, latch high, 1.2 ohm shared pad | 2 pwm edges in each of 6 periods, 30.0 mV of bounce |
| bounce_continuous | tt, latch low, the same pad | 14 pwm edges in each of 6 periods, 78 pulses or gaps under 20 ns, 30.0 mV of bounce |
| bounce_continuous | slow and fast, latch low (`make bounce-corners` on commit 6176415) | 10 pwm edges in each of 5 and 7 periods, 44 and 64 pulses or gaps under 20 ns, 24.5 and 32.9 mV of bounce |
| latch_duty | tt, slow and fast at -40, 27 and 125 C | latch mode less comparator mode 0.006 to 0.014 points at 25, 50 and 75%, 2 edges a period |
| bandgap_wake | tt, slow, fast | vh settled 3.83, 4.05 and 3.46 us after en, 0.74, 0.29 and 85.7 nA asleep |

The first cut cost three to ten times the former CPU in its whole-circuit benches. Combining the parallel units of trigen's extraction, running the carrier's frequency decks on the analog blocks alone and a truncation error tolerance of 3 on the whole-circuit decks brought it back within the budget (design failure notes). Every row at every corner is in the sign-off run that the README's results name, and the datasheet takes its mode figures from it.
