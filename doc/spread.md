# Spread spectrum

With pin spread high, the charge current steps through a triangle profile of five levels around the trimmed current, one step every ten carrier periods, so that the carrier's harmonics spread over a band. With spread low the carrier is the one signed off: the same current, the same legs and the same logic state.

| Pin | Direction | Function |
|---|---|---|
| spread | input | low holds the charge current at the trimmed value, high steps it through the profile |

## Profile

The profile adds 0, 1, 2, 3 or 4 unit legs of vtoi's DAC to a fixed leg two units shorter than today's, so level 2 is the trimmed current of today and the profile runs from two units below it to two units above it. The order is 2, 3, 4, 3, 2, 1, 0, 1, repeated, so the levels are symmetric about level 2 and each is held for ten carrier periods. One turn of the profile is 80 periods, about 80 us.

A unit is 1 / (46 + code) of itrim, so the depth is plus and minus 3.2% of the current at code 16, 4.3% at code 0 and 2.6% at code 31. The frequency follows the current through the a / I term of T = a / I + b, about 92% of the period, so the depth in frequency is slightly smaller. The depth is symmetric at every code, because the spread legs sit beside the trim legs and take no trim range.

The step rate is chosen from a spectrum of an ideal 50% square wave that follows the profile, at 10 kHz resolution. A triangle of plus and minus two units with a step every eight periods lowers the line at the fundamental by about 4.6 dB, the 3rd harmonic by 8.7 dB and the 9th by 11.6 dB at code 16, against 0.4, 4.1 and 6.3 dB with a step every two periods. The depth shrinks as the code rises, and at codes 30 and 31 a step every eight periods lowers the fundamental by only 3.8 to 3.9 dB, so each level is held for ten periods, which gives at least 4.5 dB at the fundamental and 10.8 dB at the 9th harmonic at every code. The model record checks the 4 dB and 10 dB goals at codes 0, 16 and 31 at each corner.

The specification's frequency rows are judged with spread low. With spread high the carrier moves about the trimmed frequency by up to 4% at code 0, and the datasheet gives that range and the mean, which stays within 0.2% of spread low.

The mean frequency with spread on differs from spread off by the curvature of f against I over the profile, 1.5 u^2 times the share of the a / I term where u is one unit as a share of the current, 0.065% at code 0, 0.036% at code 16 and 0.023% at code 31, against the 0.2% allowed.

## DAC legs

vtoi's fixed leg M10 (46 units, 184 fingers of 0.3/25 um) becomes 44 units (176 fingers), and four spread legs of one unit (4 fingers each, as the trim LSB leg M60) are added, each with a steering pair to itrim or to dump as the trim legs have. The legs share the output stage's common source vdds, so the power-down switch M84 cuts them too. With spread low, the legs driven by legs[3] and legs[2] steer to itrim (the Johnson state 1100), so the sum is 46 + code units as before. The steering switches are the size of the LSB leg's (0.6/0.13 um). At slow, code 31 and level 4 the legs keep 0.38 V across them at 0.57 V of gate drive, and a row of the vtoi bench holds that margin.

The spread legs' mismatch adds to the trim's. Each is one unit, so the level steps carry the unit's spread (the DAC's unit legs are typed out by their script and matched as the trim legs).

## Logic

The logic is synthesisable SystemVerilog in logic/, clocked by the rising edge of the IP's clk pin and reset asynchronously while pwmlatch's ready is low. ready is low at every power-up, while the carrier wakes and once en has been seen low, and it changes only while clk is low, half a period away from the logic's edge, so the reset never releases near a clock edge. A reset from en alone would leave the logic unreset at a power-up with en high, and a short en low pulse that pwmlatch does not see would release it against a running clk. pwmlatch gains an output, ready, for it. The logic drives the four spread legs directly from a 4-bit Johnson counter, whose count of ones follows the profile: 1100, 1110, 1111, 0111, 0011, 0001, 0000, 1000 give 2, 3, 4, 3, 2, 1, 0, 1 legs. Exactly one leg changes at each step, so the legs need no decoder and no glitch reaches itrim.

| Register | Bits | Reset | Function |
|---|---|---|---|
| spread_sync | 2 | 0 | spread synchronised to clk |
| count | 4 | 0 | carrier periods within a step, 0 to 9 |
| legs | 4 | 1100 | the Johnson state, driving the spread legs |

At each clk rise the count advances while the logic is stepping, and legs shifts at its rollover. The logic steps while spread_sync is high or while legs is not 1100, and the count is cleared while it is not stepping. When spread falls, the profile therefore runs on to level 2 at 1100 and stops there, so spread low is obeyed within 80 periods and the current is then that of the reset state. When spread rises, the profile starts from 1100 with a whole first step. A state outside the eight of the profile loads 1100 at the next clk rise. clk is held low by pwmlatch until ready, so the logic sees no edge while it is held reset.

## Flow

The RTL is taken through the kit's stock OpenROAD flow (sg13g2 standard cells) by one short script, at the slow and fast corners with a 5% derate, at a clock period of 500 ns, a fast carrier's 0.8 us less margin. The netlist that the flow writes, as the kit's standard cells at transistor level, drives the legs in the spread bench.

## Benches and rows

| Bench | What it runs | Rows |
|---|---|---|
| spread logic testbench (Icarus, around the carrier model) | the profile's levels and order, the mean, the step every ten periods, stop at level 2, and a reset test that fails on any unknown output | failures, one corner, command bench with no_corners |
| spread flow | the OpenROAD script | routing violations, worst slack at slow and fast |
| spread (whole analog blocks with the synthesised netlist) | one rise of the profile from level 0 to level 4, at every corner, from the logic's flip-flops started at 0000 | pulses lost, pulses under 20 ns, each level's period against the model's |
| powerdown, with the synthesised netlist | supply current asleep, as today | powerdown_current, powerdown_current_typical |
| vtoi bench | the spread legs' drain-source margin at level 4, code 31 | a row of its own |
| carrier with spread high | mean over one turn of the profile against spread low | within 0.2% at codes 0, 16 and 31 (model, every corner) |
| spectrum record (model, outside CI) | pwm over a few milliseconds with spread on and off, codes 0, 16 and 31 at every corner | line at the fundamental and the 9th harmonic at 10 kHz resolution |

A planted logic fault compares the count's rollover at 10 in place of 9, so each level is held for eleven periods, which the testbench catches by the step rate. The testbench also forces each illegal state, toggles spread two periods after level 2, and pulses en low between clk edges.

## CPU

The whole circuit with the logic as standard cells cost 3.1 times as much as without it (5 us at tt, 27 C, a hand mapping of about 420 transistors), and the standard cells' flip-flops were the source of the solver's stalls in the first cut of pwmlatch. One rise of the profile is 40 periods, about 14 CPU minutes a corner on that measure, or some 40 minutes over three corners, which the budget of 200 cannot hold beside today's run. The bench starts the logic at level 0 by initial conditions on its flip-flops, runs one rise only, and its cost is measured on the synthesised netlist before it lands. CPU must be found elsewhere in CI first, or the bench stays open.

## State of the work

The logic, its testbench and its flow are built (logic/), and the model has the legs input and the ready output, with legs at 1100 giving the former model exactly. The spread legs in vtoi, ready out of pwmlatch, the spread pin at the top level, the whole-circuit spread bench, the logic in the powerdown bench, the legs row of the vtoi bench and the spectrum record are not built yet.
