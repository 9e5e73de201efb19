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
