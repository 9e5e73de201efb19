# Design failures

Each note gives what failed, its cause and the fix that is now in the circuit or bench.

## Bandgap core resistors off by the sheet resistance

The first lengths of R1 and R2 were worked out from a wrong rppd sheet resistance, so the core current at the operating point was far from the intended 1 uA per branch. The lengths were recomputed from the kit's rppd values and the currents checked at the operating point (R1 54 kohm, R2 386 kohm).

## Start-up pull-down held the detector low

The pull-down of the start-up detector node was too strong against the sense PMOS, so the detector stayed low and the injector kept pushing current after the core had started. The pull-down is now a 0.15/100 um NMOS, which sinks about 0.2 uA and is overcome by the sense device once the replica npn conducts.

## Flat output bowed the wrong way

With R2 at 982 um, vh rose across temperature because the CTAT share of the core current was too small. R2 was shortened to 740 um, which puts the bowl of vh near 27 C with both ends within a few millivolts.

## Miller capacitor in vtoi cost phase margin

The plan's op-amp in vtoi has a Miller capacitor. With the large output PMOS (64 units of 0.3/25 um) its gate capacitance already sets the dominant pole, and a Miller capacitor across the second stage lowered the phase margin instead of raising it in the vtoi_loop bench. The capacitor was left out. The loop is compensated by the output device's gate capacitance, and the vtoi_loop rows hold it to 55 degrees.

## vtoi tail starved at slow and cold

The first tail of the vtoi op-amp left the phase margin too close to 55 degrees at the slow and cold corner. The tail was resized to 2.6 um, at 0.65 of the bias current, and the vtoi_loop bench then gave 68 to 77 degrees over the three corners.

## Window comparators too slow for the delay budget

The first window comparators of trigen let the ramp overshoot the thresholds by more than the delay budget allows at slow. A lead resistor R3 (about 250 ohm) in series with the ramp capacitor makes the comparators see the ramp a little ahead of the capacitor voltage, which cuts the effective delay. A trigen block run with an ideal 5 uA input, made while the block was designed and not kept as a bench, gave td_h + td_l of 3.4 to 3.8 ns.

## Oscillator at its balanced operating point

A transient started from the operating point of the whole circuit sat at the oscillator's balanced point, with the latch metastable, and the carrier took several microseconds to leave it or stayed there. Every transient that starts from the operating point now sets vtri to 0.5 V with .ic, inside the window and away from the balanced point.

## Solver stall in the bandgap npn

Whole-circuit transients stopped at random with 'timestep too small' in the npn13G2 devices of the bandgap, with second-order gear integration. Turning off npn self-heating, tightening reltol, KLU and a supply filter did not remove it. First-order integration (method=gear maxord=1) ran every case that had stalled, at about twice the CPU time, and is now set for every simulation in the sign-off configuration. Self-heating stays off in the bandgap npn devices because it heats them by millikelvin only.

## Frequency rose with temperature

The first sizes of the PTAT leg of vslope (M15 0.62 um, M14 4 um) gave vslope about +186 ppm/K. The carrier at code 16 then rose by 1.3% from -40 to 125 C at typical and by 1.8% at fast, so the slope was too steep by about 60 ppm/K. M15 was narrowed to 0.42 um and M14 widened to 4.08 um, which keeps vslope at 27 C and lowers its PTAT share from 5.6% to 3.8%. The drift from the 27 C value is now -0.12 to +0.21% at typical, 0 to -0.35% at slow and -0.41 to +0.45% at fast (top bench, signoff sim at each corner).

## Untrimmed window off centre

With code 16 at 1.023 MHz at typical, the fast corner at 125 C reached 1.284 MHz, 1.3% below the 1.30 MHz limit, while the slow corner kept 3.2% above 0.82 MHz. The simulated fast corner at 125 C sits 25.5% above typical at 27 C, more than the 23.5% of the budget, and the slow corner 17% below it. The vtoi resistor was lengthened from 206 to 207.4 um, which puts code 16 near 1.015 MHz at typical, the geometric centre of the simulated slow and fast extremes. The carrier bench then gives 0.840 MHz at slow and 1.267 MHz at fast, 2.5% inside each limit.

## Trim currents from operating points

The first dac and steps benches took itrim from one operating point per code. Two faults showed up. At some codes the operating point of the whole circuit put the oscillator at its balanced state, and itrim came out half a unit high (code 4 at typical, 4.117 instead of 4.075 uA). At ss, 1.08 V and -40 C the operating point at code 31 did not converge, and ngspice's fallback gave a false state of the vtoi loop with vr at 0.30 V and span_up at -31%. A transient from the code-16 operating point reaches code 31 correctly (5.724 uA, +24.1%). Both benches now hold vtri below vl through 1 kohm, so the latch can only charge, and step the codes by one transient from the operating point at code 16. The command benches that run other codes than 16 also step them from code 16.

## Trim edges stalled the solver

A 50 ns edge on the trim inputs stopped the dac transient at ss, 1.08 V and -40 C with 'timestep too small' in the bandgap npn. The trim inputs are static, so the benches now step them with 0.5 us edges.

## Window comparator loads set the carrier's mismatch

With the first-cut trigen, the six fixed-seed samples spread the untrimmed frequency by about 5% (one sigma). A trigen-alone transient with 20 fixed-seed samples at typical, fed an ideal 4.86 uA and the design window through 5 kohm, gave 4.64%. Enlarging the comparator loads from 0.5/0.13 um to 2/1 um alone brought it to 1.96%, so the loads' threshold mismatch, multiplied by their gm against the input pair's, was the main term. The loads are now 8/2 um (vh comparator, W/L 4 for headroom at slow and cold) and 4/4 um (vl comparator). The gain-stage devices got their own short length, because at the loads' length they tripled the capacitance of the first stage's output and the comparator delay reached 50 ns. The same bench measured the kit's matching on diode-connected pairs (40 samples): 0.50 mV per device for a 16/2 um NMOS and 0.67 mV for an 8/2 um PMOS, about 2.8 mV um for both, and 3.1 mV for a 2/1 um NMOS.

## Charge mirror in weak inversion

The charge ramp then spread 0.96% and the discharge ramp 0.48% (ramp times between 0.45 and 0.65 V in the same samples). The PMOS mirror M7 and M9 ran at W/L 20, in weak inversion, where the current's sensitivity to threshold mismatch is highest. It is now 64/8 um (W/L 8, 512 um2 each), and the NMOS mirror M1, M3 and M5 28/16 um (448 um2). trigen alone then spread 0.45%, and the four source rows still hold with at most 0.44% of change.

## Input pairs kicked the thresholds back

Input pairs of 64 and 96 um2 matched well in trigen alone, but in the whole circuit the ramp ran from 0.275 to 0.876 V and the carrier fell by a quarter. vh and vl come from the bandgap's divider, about 150 kohm, and the large gates coupled each comparator's switching back into its threshold. A trigen-alone run with 150 kohm sources showed the same overshoot (66 mV above vh). The input pairs are back to 8 and 16 um2, and the bandgap holds vh and vl with 2.4 pF each (C2, C3). The overshoot is now 7 mV at vh and 12 mV at vl, and vh still ripples by about 11 mV with the ramp, which the carrier rows include.

## Mirror lengths mixed in the bandgap

M13 and M14 at four times the length of the core mirror M1 moved vh from 0.74 to 0.57 V, because the long devices' threshold differs from the core's at the same W/L. Every PMOS mirror device of the bandgap is now 8 um long, with its width scaled by four.

## npn mismatch is drawn per instance

After M13 and M14 were enlarged, the ratio of vslope to the window, which sets the frequency, still spread 0.71%. Ammeters in a copy of the bandgap showed the PTAT leg's share (M15 against M13) spreading 14%. The kit draws an npn13G2's mismatch as a 10% spread of its area for each instance, whatever its Nx, so Q3's copy of Q1's current carries the ratio of two independent draws. Q1 and Q3 at Nx = 4 changed nothing. Q1 and Q3 are now four unit instances each and Q2 eight instances of Nx = 4, which keeps the 1:8 ratio and halved the spread (ratio 0.38%, PTAT share 8%). vh is 27 mV lower with the larger emitter area.

## Second-order integration at long steps

Whole-circuit transients with the extracted trigen took twice the schematic's time. Second-order gear ran them three times faster, but with a 10 ns step limit a window comparator fired without overdrive in one period of five (912 ns against 930 ns), a numerical event that a 2 ns limit removes. With `.tran 2n` the periods agree with first-order integration within 0.04%. The configuration now runs second-order gear, and every whole-circuit bench keeps its 2 ns step. reltol of 1e-3 was tried for speed and stopped on the bandgap npn.

Second-order gear then stopped with 'timestep too small' on the bandgap npn (Q1A) in about 20 of the sign-off's runs, as it had in the first cut. gmin of 1e-11 cleared the first three cases but not the next set. abstol of 10 pA with vntol of 10 uV cleared five stalled decks (carrier, steps, start-up and top), where trapezoidal integration still failed the start-up, but the next sign-off run stalled the top bench at slow and 125 C and failed the dac bench's operating point at typical and 125 C. With gmin of 1e-11 added to those tolerances both decks ran, and the top bench's duty step agreed with first-order integration within 0.02 points. The configuration now sets all three, and the command benches run a transient that still stalls once more with first-order integration and print a note. The loop-step bench never falls back, because it measures ringing.

## Delay term of the trim procedure

The trim procedure used b = 39 ns from the first cut. The steps bench's fit with the extracted trigen gives 62.6 ns, because the larger comparators are slower, and a wrong b shifts the code near a rounding boundary. The procedure now uses 63 ns.

## Trim span up with a new draw of samples

After vtoi's amplifier was replaced, trim_span_up_mismatch read 23.985% with the default seed, although the DAC itself was unchanged. The new devices shift which random draw each DAC device gets, and the fixed leg of 46.25 units left only 0.1 point above 24%. The fixed leg is now 46 units (184 fingers): code 31 gives +24.2% and code 0 -25.8%, and the largest step in current is 2.17%, which the trim_step rows hold.

## vtoi input stage out of headroom

The first-cut input stage drove the gate line directly, so the input device kept about 0.1 V at ss, 1.08 V and 125 C, and the loop gain fell to 34.6 dB. The amplifier is now a folded cascode with the NMOS input pair (20/4 um) drains near vdd. The first folded cascode gave only 58 to 62 dB at fast and 125 C, because the gate leakage of M7 and the DAC legs loads the gate line, so the gain is set by the input pair's gm. Folding sources near triode at a 2.5 uA tail left vr 0.97% off vslope at fast and 125 C; weak-inversion folding sources and a narrow 1/8 um mirror fixed it. A cascode gate diode that fell less with temperature than the mirror put M15 in triode at 125 C and was retuned. A 2 uA tail without a new cascode bias lowered the gain to 59.4 dB and was not kept.

## vtoi Miller capacitor

A Miller capacitor alone barely helped, because 31 pF of gate load pulls the vr pole down with the crossover, and M7's own gate-drain charge puts a right-half-plane zero near 1.7 MHz. 8 pF with about 110 kohm of rppd in series gives 68 to 81 degrees at every corner and crossing; 4 pF gave 58 to 71 degrees.

## vtoi sink mirror in triode

The vtoi_loop bench, once it printed the operating point of the sink mirror, showed M13 and M14 below their saturation voltage at every corner and crossing (VDS 0.171 V against 0.186 V at typical and 27 C, 31 mV short at ff, 1.32 V and 125 C), and M15 up to 56 mV inside triode at 125 C. A higher vnc alone could not mend both. In the wide-swing mirror the gate voltage of M13 equals the sum of the VDS of M13 and M15, and at ff and 125 C that gate voltage is 0.33 V against 0.25 V of saturation voltage for M13 and 0.15 V for M15. A diode sweep of the kit's NMOS at the mirror's 0.62 uA found no size that clears both by 50 mV at 125 C and still leaves room for the output cascode. An NMOS follower M76 (3.75/16 um, 0.5 uA from M77) now drives the mirror gates from the diode side's cascode drain, so M15 has one follower VGS more to work in, and M75 at 1/16 um raises vnc from 0.28 to 0.40 V to 0.43 to 0.51 V over the corners and crossings. M13 and M14 then keep 69 to 155 mV of margin, M15 and M16 at least 39 mV and the PMOS cascode M8 at least 42 mV. The follower's VGS falls with temperature, so a narrower follower gives M15 more room at ff and 125 C and takes it from M8 at ss and 1.08 V (3/16 um left M8 20 mV, 6/24 um left M15 21 mV), and 3.75/16 um splits it. M9's 30 mV at ff and 125 C is set by the output device and did not change.

## Function row read low at slow

The top bench averaged four carrier periods from the first clk rise after each window start. At 0.84 MHz the window ran past the next control step, so the 25% level took in part of the 50% level, and function read 46.2 at slow and -40 C where whole periods give 49.2. The bench now averages three periods, which fit each level down to 0.82 MHz.

## pwmcomp at the top of its common-mode range

At ss, 1.08 V and vctrl = 0.75 V the first cut had +5.9 mV of offset and a 16 ns fall delay (+0.7 points of duty error at 90%). The NMOS pair's 1/1 um PMOS diode loads needed 0.75 V, which left the pair 18 mV of drain-source voltage while the PMOS pair had no headroom left. The loads and their mirrors are now 4/0.5 um, and the offset stays within -1.25 to -0.15 mV from 0.35 to 0.75 V at every corner and crossing (pwmcomp_duty bench and a DC trip-point sweep). The delay grows by 2 to 3 ns with the time the last state lasted, because the summing node settles at a rail. That bends the duty line by about 0.1 point and is left as it is.

## Trigen layout

The first routing ran every shared net to columns at the block's right edge and put 30 to 50 fF on the comparator nodes, so the extracted carrier ran 8.4% below the schematic. The comparator rows now sit beside the latch and the Metal5 columns near each net's pins. Other faults found by LVS and DRC on the way: duplicate Metal1 strips in the PMOS PCell sent both straps to the same strips (vdd shorted to every net), a stub on the single-segment R3 shorted vtri to vtri_lead, the cap's top plate lacked its Via4, coordinates rounded to 1 nm gave off-grid errors (now snapped to 5 nm), neighbouring ntap1 ties 1.5 um apart broke NBL.b (rows now 2.5 um apart), and the long matched rows at L = 16 um made the block 82,000 um2 until they were folded into several rows.

## vh drooped with four-emitter units

With the npn units, vh fell by 1.5% from 27 to 125 C, where it had been flat within a few millivolts, and the duty at mid-scale drifted 1.65 points at slow and 125 C (duty_drift limit 1.5). A sweep of R2 in a bandgap-only operating-point bench put the flat point near 800 um (vh within 0.1% from -40 to 125 C at each corner). R2A and R2B are now 800 um, and R3A, R3B and R4 were scaled by 1.069 to keep vh and vslope, which leaves the ratio of vslope to the window, and so the carrier, unchanged.

## Thresholds placed for the ramp's turning points

With vh at 0.75 V and vl at 0.35 V the ramp turned about 7 mV above vh and 13 mV below vl, so the triangle spanned 0.42 V, and the top bench's 0.2 V control step gave a duty step of 46.6 points at typical, close to the 45 of the function row. vh is now 0.743 V and vl 0.363 V (R3A 572 um, R3B 546 um), so the ramp turns near 0.75 and 0.35 V, and the duty step is 48.4 to 49.4 at the three corners at 27 C (top bench, signoff sim). vtoi's R1 was lengthened by the same 4.9% to keep the carrier's centre.

## First against second order at start-up

startup and bandgap_startup were run once at each corner with first-order integration (a copy of the configuration with maxord=1, 2026-12-25) and compared with the clean-clone CI run of the same day, which runs second order.

| Bench | Corner | Second order (CI) | First order |
|---|---|---|---|
| startup, settle_us | tt | 1.8439 | 1.8425 |
| startup, settle_us | slow | 3.4532 | 3.4516 |
| startup, settle_us | fast | 1.5956 (fell back to first order) | 1.5956 |
| bandgap_startup 1 us ramp, settle_us | tt | 3.967 | 3.987 |
| bandgap_startup 1 us ramp, settle_us | slow | 4.071 | 4.161 |
| bandgap_startup 10 us ramp, settle_us | slow | 1.456 | 1.749 |
| bandgap_startup 1 us ramp, settle_us | fast | 3.393 | 3.422 |

The other ramps settle within the ramp (0 us) with both orders. The two orders agree on the carrier's start-up within 2 ns, and first order reads the bandgap's settling up to 0.29 us later, so neither row was near its limit because of the integration.

## Decks cannot fall back

The first-order fallback lives in the command benches' runner, so a plain deck that stalls still fails. The top bench stalled at typical in one sign-off run and at slow and 125 C in another, so it is now a command bench through the same runner, with the same stimulus and measurements. The dac deck's operating point failed at typical and 125 C, then at slow and -40 C, under the configuration's looser tolerances, and for mismatch sample 6 at typical through gmin and source stepping. The deck now sets the default abstol, vntol and gmin for itself and gives the vtoi loop's gate line, vr and itrim a nodeset; all 15 of its points then ran (signoff sim, dac, 2026-12-25) and ran again in the final clean-clone CI.

The notes headed 'Third attempt' come from the third mismatch attempt, kept on the branch third-mismatch-attempt and not landed (the mismatch record says why).

## Third attempt: the mismatch spread split by block in the whole circuit

After the second attempt the untrimmed carrier still spread 1.02%, while the blocks measured alone added to 0.57%. Scratch runs of the 27 C reading at code 16, on the 30 sample netlists of `make mismatch` with the kit's mismatch switched off (mm_ok=0) in all devices but one group, split it (20 samples a group, tt, 27 C, of which 12 to 20 ran to the end; the others stopped on 'timestep too small'): trigen 0.58% extracted and 0.79% on the schematic, of which the input pairs 0.47%, the mirrors 0.36%, the comparators' bias mirrors 0.36% (their delays) and the loads 0.27%; the bandgap 0.47%, of which M13 against M14 0.23%, the npn units 0.28%, the amplifier 0.18% and the resistors 0.12%; vtoi 0.32%, of which R1 0.15%, the amplifier 0.15% and the DAC legs 0.06%. The trigen-alone bench had fed an ideal current and seen a 0.39% share by chance of its 20 draws. Each group's sigma is known within about 16 to 20%.

## Third attempt: a wide single finger is outside the model

M13 at W = 64 um in one finger carried less current than the 16 um M1 at the same gate voltage, and vh fell from 0.75 to 0.14 V. A sweep of one-finger PMOS devices at 8 um length gave the same current per micron up to 16 um and 37% less at 32 um. Wide devices now take fingers of 16 um or less (M13 and M14 four fingers, vtoi's input pair four).

## Third attempt: larger input pairs slowed the window comparators

32 um2 input pairs at 2 um length moved the carrier down by 7.4% at code 16 and raised the ramp's top by 15 mV, because their gate charge kicked vh and the comparator's internal nodes. At the same area, 1 um length and W/L 32 cost less than 2 um, and 4 um cost more (the 16/2 um pair kept in the end is explained in the note on vh's kickback below). With vh and vl held by 9.6 pF (C2 and C3) from a divider of a quarter the former impedance, the loss at code 16 fell to about 3%, which the vtoi resistor and the trim procedure's delay term (68 ns from the steps fit) take up.

## Third attempt: vtoi margin with the wider resistor

R1 at 1 um width (four times the area, so four times its capacitance to the substrate) and an input pair of 320 um2 took vtoi's phase margin at fast and -40 C from 69.5 to 57.0 degrees. The nulling resistor R2 shares R1's width, so it fell from about 110 to 51 kohm at the same time. A 160 um2 pair and a 12 pF Miller capacitor (90 um square) restore 67 degrees at fast and 75 at slow. A 150 um long nulling resistor (about 39 kohm) with the 12 pF capacitor was worse (60.9 degrees).

## Third attempt: operating point lost at typical and cold

After the third mismatch attempt, the whole-circuit operating point at -40 C failed in 4 of 7 carrier points at typical and 5 of 7 at slow (gmin and source stepping both gave up on Q1A), with the old nodesets and with nodesets at the new core voltages alike. Which change brought it was not separated. A transient operating point at reltol 1e-3, with the deck's .ic on the ramp, converged (a plain operating point of the oscillator did not). On the branch the command benches run such a deck again from its node voltages 2 ns into that transient as nodesets, at the configured tolerances, and print a note; a deck whose looser operating point also fails still fails. A shunt of 1 Tohm on every node (rshunt) mended 3 of the 4 and was not kept. In the branch's clean-clone CI the reltol 1e-3 start still failed in 13 points at slow and -40 C; a start at reltol 1e-2 (abstol 1 nA, vntol 100 uV) converged on those decks and the strict run followed from it (commit fbd0194), but it has not been through CI.

## Third attempt: vh kicked by the comparator's output swing

At ff, 1.08 V and 125 C (a crossing) the carrier after trim read +3.05%, over the 3% limit, where the second attempt read +2.35%. trigen alone at ff and 125 C ran 2.5% faster at 1.08 V than at 1.32 V (schematic; 0.55% for the second attempt's trigen). vh's input device M32 has its drain on the first stage's output, so its gate-drain capacitance, four times larger with a 32/1 um device than with the 8/1 um one, couples a swing that scales with the supply into vh. Moving vh to the diode side of the pair (as vl is in the other comparator, with one inverter in place of two) brought the change to 0.56%, but trigen alone at ss and 1.08 V then fell 3% from 27 to 125 C, and the carrier after trim read -4.65% at ss, 1.08 V, 125 C, so it was undone. The pair is now 16/2 um: the same 32 um2 for matching at half the width, and the change from 1.32 to 1.08 V at ff and 125 C is 1.6% (trigen alone, schematic), while at ss and 1.08 V trigen alone stays within 0.7% from -40 to 125 C.

## Model: a stiff window made the triangle too narrow

The model bench first ran its short trigen transient with vh and vl from ideal sources through 5 kohm. The model then ran 1.9% faster than the whole circuit at typical and 27 C (1.0423 against 1.0229 MHz), because in the whole circuit the window comparators kick the bandgap's divider at each turn and the triangle spans 0.349 to 0.756 V, against 0.351 to 0.751 V from the stiff window. The transient now takes its window and its bias from the bandgap itself (with the start-up cell), and only itrim comes from a kit PMOS mirror, whose current is measured and scaled back to the DC sweep's. The model then agrees within 0.10% at that point.

## Model: the trigen transient stopped in the bandgap npn

With the bandgap in the trigen transient, second-order gear at the configuration's tolerances stopped with 'timestep too small' on Q1A at 2.1 us at typical and 27 C, and the first-order run that followed took 59 s in place of about 20. The deck now carries the dac bench's tighter abstol, vntol and gmin, with which it ran through at second order.

## Model: pwmcomp's offset read in 0.5 mV steps

pwm turns over within one step of the 0.5 mV dc sweep, so the interpolated trip points came out on a 0.5 mV grid (at typical and 27 C every offset read between -0.7530 and -0.7498 mV, where the finer sweep gives -0.859 to -0.719 mV). Each level is now swept again over 2 mV around the coarse trip point in 20 uV steps.

## Fourth attempt: 48 npn instances cost the CPU budget

The third attempt matched the bandgap core with 16 npn instances a side (48 in all), because the kit spreads each npn13G2 instance by 10% of its area whatever its Nx. Each instance adds VBIC nodes to every whole-circuit point: one carrier transient at tt and 27 C took 37.9 s of analysis against 24.1 s (matrix factor 7.7 s against 2.2 s, the same number of timepoints), and the sign-off went over its 200 CPU minutes. The core now takes its ratio from Q2's emitters (12 instances of 10 emitters against Q1's 4 of one, 1:30), which widens dVbe from 54 to 88 mV, so 24 instances match better than the 48 did (0.507% against 0.541% for the whole carrier).

## Fourth attempt: the looser operating point also stopped

In the first clean-clone CI run of the fourth attempt (commit 33d5e2f), the carrier bench at typical, -40 C and mismatch sample 5 lost its operating point, and the reltol 1e-2 transient operating point that the command benches then start from also stopped with 'timestep too small', so the point gave no figure and the sign-off failed. That looser start converged at gmin 1e-12, where the configuration sets 1e-11. At gmin 1e-12 without the deck's nodesets, sample 2 stopped instead, which had converged at 1e-11. The command benches now try the first start as before and, where it fails, a second one at gmin 1e-12 with the deck's nodesets, which converged for every sample at typical and at slow, -40 C (scratch runs of the carrier bench with six samples at each).

## Bandgap amplifier input pair out of drain room when cold

The amplifier's input pair (M5, M6) had its gates at VBE and its drains at vg, one PMOS source-gate voltage below the supply. At ss, 1.08 V and -40 C VBE is 0.73 V and vg 0.51 V, which left the pair 11 mV above its saturation voltage (23 mV at typical and 37 mV at fast, both at 1.08 V and -40 C). Twice the width in every PMOS mirror device and in the amplifier loads (a scratch netlist) raised vg by 50 mV but moved vslope / (vh - vl) by up to 0.0009 at 1.2 V, so the slope would have needed retuning. The pair's gates now sit on taps at 0.9 of R2A and R2B (R2A1 and R2B1 159.73 um above, R2A2 and R2B2 1440 um below), which lowers them by 0.1 VBE where VBE is highest. The core sees the same 1600 um, so the ratio moves by at most 0.00013 over the three corners, -40 to 125 C and 1.08 to 1.32 V in a bandgap-only operating-point deck. The tail M7 and its diode M10 are 8/4 um in place of 2/4 um, so that the tail, whose source room falls by 0.1 VBE, stays at least 91 mV above its saturation voltage at 125 C.

| Corner, 1.08 V | Pair margin before, -40 / 27 / 125 C | After |
|---|---|---|
| typical | 23 / 58 / 125 mV | 87 / 114 / 167 mV |
| slow | 11 / 44 / 108 mV | 76 / 100 / 151 mV |
| fast | 37 / 73 / 142 mV | 99 / 127 / 181 mV |

At 1.32 V every margin is above 240 mV before and 310 mV after. The tap scales the loop gain by 0.9, and the wider drain room gives part of it back, so the dc loop gain is 30.6 to 37.4 dB after against 31.0 to 37.5 dB before, with a phase margin of 61 to 75 degrees. The loop gain is low because the pair's 16/4 um NMOS has an intrinsic gain of only 30 to 42 at 1.3 uA with 0.2 to 0.5 V across it, and twice the length adds less than 2 dB. The gain needs no more for the supply, because with an ideal 100 dB amplifier in its place vslope / (vh - vl) moves by the same -0.23 to -0.26% from 1.08 to 1.32 V. Most of that move is the output conductance of M13 and M14, whose drains sit 0.2 V apart at vh and vslope while the loop holds M1's current.

The tap adds the divider's mismatch and scales the amplifier's offset by 1 / 0.9. In 200 mismatch samples at typical and 27 C (bandgap-only operating point) the spread of na - nb rose from 0.67 to 0.90 mV and that of vh from 7.0 to 7.9 mV, while the spread of vslope / (vh - vl), which sets the carrier, stayed at 0.33%.

## Supply: the vh comparator's first stage swung with the supply

The landed trigen's vh comparator loaded its NMOS pair with a PMOS mirror and drove a PMOS gain stage from the mirror's output node. While the ramp charged, that node sat near the pair's tail, about 0.15 V, and at the turn it had to rise to the gain stage's trip point, one source-gate voltage below vdd. The swing grew one for one with the supply, and more so when hot, where the source-gate voltage is smallest. On trigen alone, fed ideal currents and an ideal window (schematic, tt, 125 C), the comparator's delay read 4.3 ns at 1.08 V and 15.3 ns at 1.32 V, and the carrier 1.0430 against 1.0234 MHz (1.9%). The comparator now has diode loads whose currents are mirrored to the output node (M33 to M36, M39 and M27), so every internal node but out2 moves by a source-gate voltage at most, referred to its own rail, and out2 swings from vdd to an inverter that trips near vdd. The same bench then read 1.0291 against 1.0281 MHz.

## Supply: wider and longer comparator loads

Two load sizes were tried for the diode loads beside 12/3 um, on trigen alone with ideal inputs (extracted, tt at 125 C and slow at -40 C, both supply ends). 16/2 um gave the pair more drain room but more channel-length modulation in M39, whose drain follows the supply, and the carrier moved 0.70% over the supply at tt, 125 C against 0.15%. 24/3 um doubled the delay at the turn (28 ns at tt, 1.08 V, 125 C) through its gate capacitance. Both were dropped.

## Cascode bias: M2 cannot be saturated from above M1

The input cascode M2 of the landed trigen was in triode, and lowering R1 to saturate it put M1 in triode instead. With R1 at 50 um (schematic, ff, 125 C) M2 kept 25 mV above its saturation voltage but M1 had 85 mV across it, and a 6 mV difference in drain voltage between M1 and M3, from the drain-induced barrier lowering of the 2 um cascodes, gave a ratio I(M3)/I(M1) of 1.05. With M1's gate on M2's drain, M1 and M2 share M1's gate-source voltage, which is only 0.21 V at ff, 125 C, against about 0.17 V that M1 needs in weak inversion and 0.15 V for M2. M2 is now a diode stacked on M1, and its gate biases all three cascodes, so M3 and M5 sit at M1's gate-source voltage whatever the corner. The cascodes are 20/4 um, so that M2's own gate-source voltage stays above its saturation voltage when hot, and the ratio's change from 27 C is within 0.08% (trigen_sources, extracted). R1, M23 and M24 are gone.

## Diagnostic trigen transient stopped at tt, 1.32 V, 125 C

A scratch deck of trigen alone on its schematic with ideal current sources into itrim and ibias stopped with 'timestep too small' at the first turn at vh, at tt, 1.32 V and 125 C, after the input became a stacked diode. The same deck on the extracted trigen ran, and so did the sign-off's benches, which feed itrim from transistors. The scratch deck was not kept.

## Supply: the change over the supply stayed above 0.4%

With the new vh comparator the carrier still moves 0.39 to 0.91% between 1.08 and 1.32 V (supply record), against the 0.4% share of the budget. The search ran on trigen alone (schematic, ideal input currents and window, ss, -40 C, where the change was largest at 0.99%), with each variant at both supply ends:

| Variant | Change over the supply | vh delay at 1.08 / 1.32 V |
|---|---|---|
| as built | +0.99% | 16.6 / 12.9 ns |
| vh pair 8/4 um, more drain room | +1.35% | 15.0 / 9.4 ns |
| vl tail and its bias at 4 um length | +0.97% | |
| sink mirror M27, M36 at 24/6 um | +0.67% | 30.0 / 27.9 ns |
| PMOS loads and copies at 18/4.5 um | +0.87% | 34.1 / 30.9 ns |
| self-cascoded loads, copies and sink mirror | +0.77% | 18.3 ns at 1.32 V |
| output stage reversed, out2 resting low | +0.07% (+0.33% at tt, 125 C) | 26.6 / 27.8 ns |
| the same with 1 uA kept in each diode load | +0.88% at tt, 125 C | 39.4 / 36.3 ns |
| M37 at 1/1 um | +0.80% | 17.8 / 15.1 ns |
| comparator PMOS devices fed from a fixed 1.32 V | +1.15% | 17.7 / 12.9 ns |
| M37 and M38 PMOS fed from a fixed 1.32 V | -0.02% | 11.2 / 12.9 ns |

The last two rows locate the effect. The comparator's core does not cause it, and the time that out2 takes to fall from vdd to the threshold of M37 does, because the pull-down path (M39 and M36) gains current with the supply through channel-length modulation while the pull-up copy does not. The vl comparator adds about 0.28% at every corner, because its tail M40 has only 0.23 V of drain room at ss, 1.08 V, -40 C and its current rises 13.5% up to 1.32 V. The variants that came near 0.4% doubled the delays or broke it at another corner, so none was kept.

## Slope: the carrier fell by 115 ppm/K after the supply work

The new comparator and input mirror changed the delays' temperature behaviour, and the carrier at code 16 fell by about 115 ppm/K at every corner with the slope of the fourth mismatch attempt, which put the trimmed error at -2.40% at ss, 1.2 V and 125 C. The slope was raised from 134 to 249 ppm/K by M15 and M14 (slope record), which left typical and fast flat within 0.2% and slow rising 0.93% at 125 C.

## Model: delays held at their code-16 values

The first clean-clone CI run with the model at the trimmed code (commit f0cd4d1, before the slope change) ended SIGNOFF FAIL on model_agreement_trimmed alone: the model read 1.10% above the transistors at ss, 125 C (code 28), against 0.34% at code 16, and the error rose with the distance of the code from 16 at every corner (+0.18 to +1.10% at ss's codes 27 and 28, -0.42 to +0.18% at ff's codes 2 to 4). The DAC follows (46 + code) / 62 within 0.025% in the 32-code records, so the current was not the cause. A trigen transient at 1.19 times the code-16 current put td_h at 13.7 ns against 11.0 ns and td_l at 29.3 ns against 30.6 ns at ss, 125 C, because the comparators answer a steeper ramp in another time. The model bench now runs the trigen transient a second time at the trimmed code's current (code 31 where the code is 16), and the model takes each delay on the line through both values. At ss, 125 C the model then reads 0.78% high at code 27, and at ff, 125 C 0.005%.

## Supply work: the mismatch spread rose

The diode-loaded vh comparator brought three more matched pairs into the comparator's offset (M35 against M34, M39 against M33, M36 against M27). `make mismatch` then read 0.926% against 0.507% before, above the 0.65% that the trim window needs, and trigen alone read 1.06% against 0.76% (mismatch record). The sink mirror at 12/3 um took the schematic's spread from 0.87 to 0.77% but slowed the carrier by 0.7%, and it was not taken. The spread stands in signoff/pending as mismatch_sigma.

## CI time: the trimmed window cut short

The second clean-clone run of the final design printed 206.4 CPU minutes, above the 200 of the budget. Sizing the carrier bench's trimmed segment for a part that runs no slower than 0.9 MHz shortened a fast point by 1.4 us, but the last two periods then fell 3.3 us after a step from code 16 to code 3, where the trim step had not settled, and the trimmed error at ff, 1.32 V, 125 C read +0.83% against +0.74%. The change was not kept, and the CPU budget stands in signoff/pending.

The budget was then met without shortening any window. A command bench's deck that another point of the same sign-off run has already run is now taken from the run's deck store, which spares the trim reading at 27 C and 1.2 V that every carrier point of a corner or sample repeats and the points that two rows share, and the steps bench runs its periods on the top level, so that its code-16 deck is the carrier bench's reading. The clean-clone run of commit 57f33cf printed 163.3 CPU minutes with every figure unchanged but the trim step's, which moved by up to 0.004 points with the deck (trim step record).

## Modes: vtoi's gate line held at vdd woke slowly

The first plan of power-down held vtoi's output gate line at vdd. That charges the compensation capacitor C1 to the whole supply, and after en rises the amplifier must slew it and some 4,200 um2 of gate back, so itrim stayed near zero for 8 to 13 us. In the review's emulation of the plan (build/review wake runs, today's leaf netlists with the planned switches, tt and slow) the carrier came within 3% only 15.1 to 19.6 us after en. The output stage is now cut by one PMOS (M84) between vdd and the common source of M7, M10 and the DAC legs, inside the loop, and the gate line is left free, so the loop wakes near its running state. The same emulation then settled in 5.1 us at tt. The switch costs about 1.2 degrees of the vtoi loop's phase margin (vtoi_loop at tt).

## Modes: floating gates that conduct while asleep

Three nodes held at a rail chosen by the device that feeds them, not by the gates they drive, drew current while asleep. vtoi's sink-mirror gate pulled to vss left M76 driven by the floating node mirror, which kept its running level and drew 4.9 uA just after a stop and still 0.49 uA 20 us later (review run at tt). mirror is now pulled to vss as well (16 nA). trigen's cascode_p pulled to vss would draw about 7 uA through M26 and R2 (worked by hand), so it is held at vdd. trigen's low_out2 at vdd would let M45 leak 82 nA at ff and 125 C, against 17.6 nA for M46 with the node at vss, so it is held at vss. An operating point with en low finds such nodes at a rail and hides all of this, so the powerdown bench measures after a stop from the running state as well as after a ramp with en low.

## Modes: leakage of parts that were thought off

The start-up's weak pull-down M2 (0.15/100 um) has its gate at vdd and leaked 6.4 nA through it at tt while off. Its gate now follows en through a minimum inverter, and a minimum NMOS holds ny low while asleep. The bandgap amplifier's branch leaked 1.1 nA at tt and 82 nA at ff and 125 C with its tail gate at vss; a series switch M22 in M7's drain takes it to the leak of two stacked devices for 2 to 4.7 mV of drain room. pwmcomp's tails are its largest leak when hot, and series switches at their rail ends cut it from 1.27 to 0.26 uA at ff and 125 C, but switches in the tails alone cut the running tail current by 13% (9.62 to 8.37 uA at tt), because the mirror's reference had none; matching switches under the reference devices restore the ratio. A longer pull-down leaks more on this process when hot (a 0.3/1 um NMOS 15 nA against 1.5 nA for 0.3/0.13 um at 0.8 V, ff, 125 C), so the switches are of minimum length.

## Modes: pwmlatch over its leakage share

The plan gave pwmlatch 0.5 uA at ff, 1.32 V and 125 C. The first cut, drawn from the kit's standard cells, drew 0.60 uA there, 74 nA for each of its five sg13g2_dfrbp_1. The leaf was redrawn at transistor level with static master-slave flip-flops and a chain of set-only latch cells for the wake counter (130 transistors against 238), which draws 98 nA there and 0.35 nA at tt, 27 C (transient after a stop, scratch runs of the leaf).

## Modes: the latch flipped between time points

At the project's 2 ns maximum step, ngspice moved the standard-cell latch's cross-coupled NAND pair to its other state between two time points while both its inputs were high, which read as a duty change of 0.27 points at tt and -40 C. The transistor-level latch gives the same figures at 2 ns as at 0.5 ns, but at 2 ns and at 1 ns the comparator's nodes then stall the solver, so the latch's duty bench keeps 0.5 ns steps.

## Modes: the solver stalled on the core's npn at wake-up

With second-order integration the wake bench stopped with "timestep too small" on the bandgap's Q2A in the nanoseconds after en rises, where the core leaves exactly zero current, and the ground-bounce bench stopped at a switch edge. Both fell back to first-order integration, which took 9 to 11 CPU minutes a wake point. A smaller iteration limit, a smaller gmin, a looser or tighter relative tolerance and a 2 ns step ceiling each moved the stall or left it where it was (scratch decks of the wake bench at tt, code 0). A truncation error tolerance of 1 (trtol, 7 by default) ran the same deck through in 245 CPU seconds with second order, so the wake and ground-bounce benches set it.

## Modes: the whole-circuit transients cost three to ten times the CPU

With the modes in, the IP has 561 MOS devices against 279 before, 238 of them in pwmlatch's standard cells (five sg13g2_dfrbp_1 of 34 transistors each). The top bench's deck at tt and 27 C, run to 5 us on both designs on the same machine, took 4,539 time points and 16,975 iterations in 62.7 s against 4,228 and 14,263 in 20.7 s, so the cost is in each iteration, not in the step control. Second-order runs also stall far more often on the bandgap's Q2A and fall back to first order. Bench points at tt while designing (signoff sim at tt, extracted trigen, 2026-12-26), in CPU seconds against the last CI run's average: carrier 106 to 119 without a stall and 502 with one (61), top 536 to 644, each with a first-order rerun (94), startup 724 to 919, each with a first-order rerun (150), duty 140 to 185 (56); the new benches took powerdown 163 to 235, wake 304 and 424 (trtol 1), bounce 196 and bounce_continuous 349. Over the points of CI that comes to about 600 CPU minutes against the budget of 200, so the modes were not landed. The next steps are a transistor-level pwmlatch of about a hundred devices and the cause of the stalls.

The stalls were traced in scratch decks (three reproducers at tt and 27 C: the wake, top and startup decks). The npn that the error names is not what fails. On the first try of the failing step, internal nodes of pwmlatch's standard-cell flip-flops go some 4.5 V below vss, their junctions carry tenths of an ampere, the Newton iterate runs away and the kit's MOS model returns NaN; every shorter retry starts from that iterate, so the step shrinks to its minimum and ngspice names the last device that had failed its own test earlier in the step. With pwmlatch replaced by the former direct wiring, the wake, top and startup decks ran through with second order (76, 117 and 131 CPU s). Self-heating on or off, the npn's non-quasi-static switch, a Gummel-Poon stand-in, linear resistors, extra capacitance on the core, the old device order, KLU, bypass off and vntol 1e-10 each left the stall where it was. A pwmlatch of fewer and simpler flip-flops drawn at transistor level is the next attempt.

The transistor-level pwmlatch cut the MOS count to 453 and the cost of each iteration by about 20% (the top bench's deck at tt, 27 C, first order to 5 us: 109 against 141 CPU s), but the top bench's second-order run still stalled, so the stalls are not the standard cells' alone.


## Modes: the CPU brought back, and the stalls

Scratch runs of the top bench's deck to 6 us at tt and 27 C, with ngspice's accounting, split the cost of each Newton iteration: 44.9 s for the deck as it stood, 27.2 s with trigen's schematic in place of its extraction, and 31.8 s with pwmlatch replaced by kit inverters, at the same 17,800 iterations. Magic's extraction holds every unit of trigen's matched groups and every dummy as a device of its own, 200 MOS against 71 in the schematic. layout/combine.py now writes that extraction with the units of each group as one instance with m and their mean junction areas, and leaves out the dummies whose terminals all sit on one net, 68 instances in all. The kit spreads an instance by 1 / sqrt(m w l), as it spreads the sum of m separate units, so the mismatch runs keep their statistics, though not their draws. The same deck then took 31.7 s, and the top bench's full deck moved by at most 0.05% (carrier 1.02191 against 1.02141 MHz, duty span 48.009 against 47.989 points).

pwmlatch then took 37% of each iteration, and it only gates clk. The carrier, steps and model benches' frequency decks therefore run the analog blocks alone (ricflat_analog, the top level less pwmlatch), with on and onb at the rails and kit inverters standing for pwmlatch's inputs on clk, cmp and up. The top bench runs the whole circuit at every corner and temperature and prints its carrier frequency there as well (1.0213 MHz at tt and 27 C against 1.0214 MHz on the analog blocks, signoff sim at tt while designing).

The stalls were traced with a diagnostic wrapper around the kit's MOS model in a scratch deck. In the step that stalled, the first Newton iterates put the whole circuit's nodes near 1e6 V before the model returned NaN. In many earlier steps at pwm edges the first iterates had put pwm, its load inverter and the stack nodes of pwmlatch's latch gate 3 to 9 V outside the rails and recovered. Estimated wire loads of 0.5 fF on pwmlatch's routed nets, which its schematic now carries, moved one deck's stall but not the others. Eight decks that stalled in a scratch run at every corner all ran through with a truncation error tolerance of 1 or of 3, at about 1.2 times the CPU of a deck that does not stall, so the whole-circuit decks set trtol 3, and the first-order rerun stays as the last resort. One deck of the powerdown bench (a supply ramp with en low at tt and -40 C) then stalled with steps of up to 20 ns while asleep, in second and in first order, and ran through with 10 ns and with 2 ns, so its steps are held to 10 ns.

The clean-clone run of commit a643bc4 then printed 190.0 CPU minutes with every row met, against 163.3 before the modes. Its whole-circuit and carrier points still fell back to first order at seven points (three carrier samples at fast, the model bench at tt and at fast, 125 C, the powerdown bench at tt and at slow, 125 C).

## Spread logic: the planted fault read as a failed run

The first clean-clone run with the spread logic (commit 239a46d) ended SIGNOFF FAIL on its faults: with the count rolling over at 10 the testbench found 36 failed checks, but its runner exited non-zero on FAIL, so the sign-off read the bench as giving no value rather than spread_logic_failures as missed. The runner now fails only when the testbench does not finish or its figure lines are missing, the failed checks are the figure, and `make logic-test` still requires PASS. The next run (commit b13a87b) caught the fault.

## Modes: benches that the first cut broke, and a fault whose build failed

Two failures of the first clean-clone run of the modes (commit 9225fda, SIGNOFF FAIL) were in the benches, not the circuits. The steps and model benches instance the blocks on their own and still gave pwmcomp its former six pins, so ngspice refused their decks and five rows gave no value; pwmcomp now gets on and onb there as in the top level. In the next run (commit 9254435) the trigen layout fault's build, `make layout`, also ran the extraction for the combined netlist, which a layout that fails LVS cannot pass, so the fault's build failed instead of LVS; the fault now builds the GDS alone. The run of a643bc4 passed.
