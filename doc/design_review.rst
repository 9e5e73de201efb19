Design review
=============

The plan was read against the specification before design work, and again later by reading alone. Each finding below has a failing case that was worked by hand. The first eight changed the plan before any circuit was drawn. Findings 9 to 11 came from the second reading and were each checked with the shortest simulation that could show them. Findings 12 to 18 came from a review of the first cut, which re-ran the sign-off on a clean clone, read every leaf netlist and bench, and ran the carrier, loop and start-up benches at the crossings and at slow and fast with six samples.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 28 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A fixed DAC leg of 47 units gives code 31 only +23.8% above code 16, so the upward trim span misses 24% at every corner.
     - binding row fails
     - Fixed leg of 46.25 units and binary legs of 1 to 16 units, spans taken from the code-16 current, units sized for 0.5% matching (vtoi, 0.3/25 um fingers).
     - dac bench (trim_span rows and their mismatch rows), steps bench (trim_step rows), trim tests
   * - 2
     - A charge source that moves 5% over the ramp and follows the supply changes the frequency by 0.75 to 1.5% between 1.08 and 1.32 V, which a 27 C trim cannot remove.
     - binding row fails at slow and fast
     - Cascoded charge and discharge mirrors with wide-swing bias in trigen, each held to 1% over the ramp and over the supply.
     - trigen_sources bench (charge_source_span, discharge_source_span, charge_source_supply, discharge_source_supply), trimmed_frequency rows
   * - 3
     - A 32-code transient at every steps point, with the model fault, needs 290 to 340 CPU minutes, beyond the CI time on two cores.
     - CI times out
     - steps takes itrim at all 32 codes from one short transient of the bandgap, vtoi and a stopped trigen, which steps the code from the operating point at code 16 (operating points at single codes converged to false states), and fits T = a / I + b through carrier transients at codes 0, 1, 15, 16 and 31. The full 32-code carrier transient is the target ``make steps-full``. .ci/run prints the CPU minutes of the whole sign-off, and the README gives those of its last clean-clone run.
     - steps bench, trim step record, run times in the CI log
   * - 4
     - A model built from constant currents and fixed delays is exactly linear in vctrl, so the duty-linearity row cannot fail.
     - binding row cannot fail
     - The model integrates dv/dt = I(v) / C with both source currents tabulated against vtri, and applies the comparator's offset and delays as functions of vctrl.
     - duty_linearity and model_agreement rows on model/ricflat.sv, whose parameters come from block simulations at the same corner; the pwmcomp_nmos_tail_on_vss fault moves duty_linearity; model_agreement_trimmed compares the model with the transistors at the trimmed code
   * - 5
     - A plain inductor and capacitor break at vamp and vg hides the mirror gates' capacitance from the amplifier output, so the bandgap loop margin describes another loop.
     - stability not shown
     - Both loops are measured by Tian's method at their own pin pairs (bandgap vamp and vg, vtoi fb and vr).
     - bandgap_loop and vtoi_loop rows, bandgap_supply_step_ringing row
   * - 6
     - A trim procedure that clamps the code ships a part read at 0.6 MHz, or read with a factor-of-2 slip, as trimmed.
     - production escape
     - Readings outside 0.82 to 1.30 MHz, missing, not a number or negative, and codes outside 0 to 31, raise an error.
     - trim tests at 0.6 and 1.7 MHz and at twice and half a known answer
   * - 7
     - An off series switch in a DAC leg leaks tens of nA at ff and 125 C against a unit of about 77 nA.
     - binding rows fail at fast
     - Every DAC leg is steered between itrim and a dump node and never switched off. Start-up leakage at 125 C is part of the temperature budget.
     - trim_span rows, untrimmed_frequency and trimmed_frequency at fast and 125 C
   * - 8
     - With code 16 at 1.02 MHz the slow corner sits only 2.7% above 0.82 MHz.
     - binding row at risk
     - Code 16 is placed at the geometric centre of the simulated slow and fast extremes (near 1.015 MHz at typical), which gives the slow and fast corners an equal share of the window.
     - untrimmed_frequency rows
   * - 9
     - Start-up lets go while the core npn devices are still off, because the resistors across the npn branches carry current on their own. An amplifier offset of 2 mV can then hold the core at a low current.
     - references wrong after power-up
     - Start-up senses a replica npn (Q3) whose base is on a core node, and lets go only once it conducts.
     - bandgap_startup rows, bandgap_startup_mismatch row (6 fixed-seed samples, each against its own operating point). One run outside CI put a source of -12, -6, +6 and +12 mV in series with the amplifier input (a copy of the bandgap netlist, typical, 10 us ramp). 12 mV is about three sigma of the input-referred offset that the mismatch samples imply (sigma of vh 24 mV, over a gain of 6.2 from the input to vh). The core started at every offset and met its own operating point at the end of the ramp.
   * - 10
     - A start-up bench that compares the outputs with their own final values passes a circuit that settles in a false state.
     - false pass of both start-up rows
     - bandgap_startup compares vh and vslope with the operating point of the same corner (within 1%), and startup compares the final period with an operating-point run at the same corner (within 3%). Each fails when they disagree.
     - bandgap_startup and settling rows, planted fault startup_injector_before_inverter
   * - 11
     - The carrier bench simulates trigen from its schematic, so the after-trim figure misses the layout parasitics that the specification includes.
     - binding row judged on the wrong netlist
     - trimmed_error_pct is printed only when the bench's netlist holds trigen from its extracted, LVS-clean layout, for the trim reading and the final run. From the schematic the carrier bench prints the figure under another name, which no row reads.
     - trimmed_frequency rows; signoff/trigen.toml (DRC, LVS, extraction)
   * - 12
     - At slow and fast with six fixed-seed samples, 4 of 12 parts read outside 0.82 to 1.30 MHz at 27 C and could not be trimmed (0.772, 1.319, 1.359 and 1.308 MHz). Mismatch spread the untrimmed frequency by about 5.4% (one sigma), mostly through the window comparators' 0.5/0.13 um loads.
     - binding row fails
     - Comparator loads of 16 um2, trigen's mirrors at 448 and 512 um2 in strong inversion, every bandgap mirror device at 8 um length, and the bandgap's npn devices as separate unit instances (the kit draws npn mismatch per instance). Input pairs stay at 8 and 16 um2 and vh and vl get 2.4 pF each, because larger gates kicked the thresholds back. Code 16 is re-centred on the extracted trigen (vtoi's R1 229.6 um, and 432.8 um at 1 um width since the third attempt). The spread before and after is in the mismatch record: 4.86%, then 1.02% (30 samples at typical, against 0.65%). A third attempt, sized from the spread split in the whole circuit, reached 0.54% but was kept on a branch, because its clean-clone sign-off lost the operating point at slow and -40 C and took more than the CI's CPU budget with 48 npn instances in the bandgap core. The fourth attempt, which is landed, keeps its trigen, vtoi and bandgap window and takes the core's ratio from Q2's emitters with 24 instances (1:30): 0.507%.
     - untrimmed_frequency_mismatch and trimmed_frequency_mismatch at tt, slow and fast with six samples each; ``make mismatch`` (30 samples at typical, kept in the mismatch record)
   * - 13
     - At ss, 1.08 V and 125 C vtoi's input device kept 0.115 V, the loop gain fell to 34.6 dB and vr missed vslope by 0.67% (0.27% at -40 C), a drift that the trim does not remove.
     - untrimmed temperature drift
     - Folded-cascode input stage with the input drains near vdd, weak-inversion folding sources and a wide-swing cascode mirror.
     - vtoi_loop_gain (at least 60 dB) and vtoi_error (within 0.1%) at every corner and temperature; vtoi_loop at the crossings
   * - 14
     - vtoi had no Miller capacitor, against the specification's description.
     - specification not followed
     - 8 pF of cap_cmim from the gate line with about 110 kohm of rppd in series to vr. The resistor moves the right-half-plane zero that a plain capacitor adds.
     - vtoi_phase_margin at every corner and temperature; vtoi_loop at the crossings
   * - 15
     - The supply-step ringing row read 0.000% whatever the loop did, because C1 ties vamp to vdd and vg follows a supply step exactly.
     - a row that cannot fail
     - The bench injects a 100 nA current step into the amplifier output (a 2.7 mV move of vg, in its linear range) and always runs second-order integration. A loop with 78 to 85 degrees of margin is overdamped, so no overshoot is expected; a loop at 45 degrees would give about 23%.
     - bandgap_supply_step_ringing at every corner and temperature
   * - 16
     - Every simulation ran backward Euler, which damps ringing numerically, so settling and overshoot could read better than the circuit is.
     - stability and start-up figures optimistic
     - The configuration runs second-order gear with at most 2 ns steps. A transient that stalls on the bandgap npn with second order is run again with first order by the command benches, and says so in its log. startup and bandgap_startup were compared at each corner with both orders (design failure notes).
     - every transient row; the loop-step bench never falls back
   * - 17
     - pwmcomp seemed to add 12 mV of offset near the bottom of its range at ss, 1.08 V, -40 C (function 46.2). Most of it was the top bench's four-period window running past the next control step at 0.84 MHz. pwmcomp's real weak spot was the top of the range, 5.9 mV and a 16 ns fall delay at 0.75 V, where the NMOS pair ran out of drain voltage.
     - binding rows at risk
     - The top bench averages three periods. pwmcomp's NMOS-pair loads and mirrors are 4/0.5 um. The thresholds are placed so that the ramp, not the thresholds, turns at 0.35 and 0.75 V.
     - function at every corner and temperature; pwmcomp_duty rows (duty error at 10, 50 and 90% of a measured triangle, and its mismatch row); pwmcomp_duty at the crossings
   * - 18
     - The first cut's sign-off took 139 CPU minutes, and the mismatch points at three corners and the extracted trigen add more, beyond what a 2-core machine finishes in 120 minutes.
     - CI times out
     - Two measured periods in place of four, a 25 us window after the start-up ramp, second-order integration, and no repeated simulation inside a bench beyond the first-order fallback. .ci/run prints its CPU minutes. With the supply row the run reached 206.4 CPU minutes; a deck that another point of the same sign-off run has already run (the 27 C reading of every carrier point, points shared by two rows) is now reused from the run's deck store, each point notes its ngspice CPU time, and .ci/run sums it by bench (163.3 minutes in all in the clean-clone run of 57f33cf).
     - CPU minutes in the CI log and the closing record of the run
   * - 19
     - The crossing list left out ff, 1.08 V, 125 C, where the untrimmed frequency and the trimmed error are highest.
     - corners closed too early
     - Added to the crossings, with the carrier bench.
     - crossings record

Review of the signed-off design
-------------------------------

The signed-off design was run at the supply ends that CI did not run, its leaf netlists were read with operating points at the worst crossings, and a buck converter loop was closed around it at typical. Findings 20 to 29 came from that review. The trigen layout findings of the same review (area, placement by program, unsimulated lead resistance) and the generated schematics are left to the drawing step and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 28 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 20
     - Hot, the untrimmed carrier moved about 2% between 1.08 and 1.32 V at tt, ss and ff (0.8% at -40 C), against 0.4% in the budget. After trim it read -2.08% at ss, 1.32 V, 125 C and +1.83% at ff, 1.08 V, 125 C, and CI ran each process at one supply only. Substitution runs on trigen alone placed most of it in the vh comparator, whose first-stage output swung from the pair's tail to one source-gate voltage below vdd.
     - binding row at risk, stretch row missed
     - vh comparator with diode loads mirrored to its output (M33 to M36, M39, M27), so only out2 swings, from vdd to an inverter that trips near vdd. The change over the supply is now 0.39 to 0.91% (0.75 to 2.03% before), and the trimmed error at both supply ends -1.30 to +0.96%, with samples -1.27 to +1.38%. It stays above the 0.4% share: with M37 and M38 fed from a fixed 1.32 V the change at ss, -40 C fell to 0.02% on trigen alone, so the rest sits in the time that out2 takes to reach that inverter's threshold, and the vl comparator's tail, with 0.23 V of drain room at ss, 1.08 V, -40 C, adds about 0.28%. Ten variants were run (design failure notes); none reached 0.4% without doubling the delays. The share stands in signoff/pending.
     - locked row trimmed_frequency_supply (both supply ends at every process, -40 and 125 C); ``make supply`` with six samples at ff, 1.08 V, 125 C and ss, 1.32 V, 125 C (supply record in the crossings record)
   * - 21
     - trigen's input cascode M2 was in triode (25 mV across it at tt), and I(M3)/I(M1) drifted by 1% with temperature at ss, differently at each corner. With M1's gate on M2's drain the two devices share M1's gate-source voltage, 0.21 V at ff, 125 C, which cannot hold both in saturation.
     - untrimmed drift
     - M2 is a diode stacked on M1 and biases every NMOS cascode, so M3 and M5 sit at M1's gate-source voltage at every corner; cascodes 20/4 um. R1 (0.5 um rppd), M23 and M24 are gone.
     - discharge_mirror_drift row (trigen_sources, change of the discharge current over the input current from 27 C, within 0.2%) at every corner and temperature
   * - 22
     - The bandgap amplifier's input pair sat 11 mV above its saturation voltage at ss, 1.08 V, -40 C, with 31 to 37 dB of loop gain held by no row.
     - headroom, supply rejection
     - The pair's gates sit on taps at 0.9 of R2A and R2B, the tail is 8/4 um. The pair keeps at least 76 mV. The loop gain is held at 30 dB, because vslope / (vh - vl) moves 0.23 to 0.26% over the supply with this amplifier and with an ideal one alike (the output mirrors M13 and M14 move it), so the loop's own share is at most 0.01%.
     - bandgap_pair_margin at both supply ends and bandgap_loop_gain, at every corner and temperature
   * - 23
     - vtoi's sink mirror M13 and M14 sat below their saturation voltage at every corner (VDS 0.171 V against 0.186 V at tt), and the loop gain was never run with mismatch. In that wide-swing mirror the mirror gate equals the sum of the VDS of M13 and M15, so raising vnc alone moves the shortfall onto M15.
     - margin
     - NMOS follower M76 with sink M77 drives the mirror gates from the cascode drain, and M75 at 1/16 um raises vnc. M13 and M14 keep 69 to 155 mV, M15 and M16 at least 39 mV.
     - vtoi_sink_margin at every corner and temperature, vtoi_loop_gain_mismatch (six samples at typical); vtoi_loop loads itrim and ibtri with trigen itself
   * - 24
     - The trim's delay term was 68 ns where the 32-code record fitted 72.9 ns, and it was never fitted at slow or fast.
     - margin
     - 32-code records at tt, ss and ff at 27 C and 1.2 V fit 87.6, 101.1 and 78.2 ns, the comparators of finding 20 being slower. The procedure now uses 80 ns, which gives the smallest worst trimmed error (0.92%) over parts within 2% of each corner's current (trim step record). The model's delays follow the trim current, because its trimmed frequency read 1.10% high at ss, 125 C with delays fixed at their code-16 values.
     - ``make steps-full`` at the three corners and ``make delay-term`` (trim step record); steps bench's fit_delay_ns in CI
   * - 25
     - Power-up was shown at code 16 only, where trimmed parts carry codes near 31 at slow and near 0 at fast.
     - start-up not shown where used
     - The startup bench takes the code from the row.
     - settling_trimmed_codes row at codes 0 and 31, every corner
   * - 26
     - The model was compared with the transistors at code 16 only.
     - model agreement partly shown
     - The model bench runs the whole circuit at the trimmed code too.
     - model_agreement_trimmed row at every corner and temperature
   * - 27
     - The command benches restarted failed operating points and fell back to first-order integration, and said so only in their logs.
     - unseen numerical rescue
     - Every command bench prints op_restarts and first_order_runs at every point.
     - figures of every command bench; the README names the points of the last CI run that used them
   * - 28
     - This table called the model unbuilt and gave a stale CPU time, the README called the generated schematics regular arrays, the slope record gave old M14 and M15 sizes, and the loop benches loaded itrim and ibtri with diodes unlike the drawn ones.
     - stale record
     - Text mended; vtoi_loop loads with trigen held in charge, bandgap_loop's ibtri diode is 2/2 um as M20.
     - this table, README, slope record, the loop benches
   * - 29
     - model/ricflat.sv spent its first 140 lines reading the parameter file.
     - model hard to read
     - The reader is model/ricflat_parameters.svh, included by the model; the testbench keeps a reader of its own.
     - ``make model-test`` figures unchanged before and after the move

Review of the modes plan
------------------------

The modes plan was read against the specification, the architecture and today's leaf netlists, and its wake-up, leakage and held nodes were simulated on an emulation of the plan: today's leaf netlists with minimum switches (0.3/0.13 um) added at the nodes that the plan names, the start-up's inverter made a NOR with onb, on and onb buffered from en by two sg13g2_inv_1, no pwmlatch, and ready taken as the second clk fall after up. Each wake run (deck ``build/review/wake_CORNER_CODE.sp``, not committed) holds en low for 2 us with the supply up, raises it, and runs to 26 us at vctrl 0.55 V. Runs marked slow are ss, 1.08 V, -40 C and fast are ff, 1.32 V, 125 C. Findings without a run were worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 28 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 30
     - Waking from en with vtoi's gate line held at vdd. The amplifier must slew the gate of M7, M10 and the DAC legs (about 4,200 um2 of gate) and the 12 pF of C1, which was charged to the whole supply, so itrim stays near zero and the first real clk fall comes 8.4 us (tt, code 16), 12.3 us (slow, code 31) and 12.9 us (slow, code 16) after en (simulated, wake runs). ready then enables pwm on a carrier whose first periods are 81%, 33% and 13% long (tt), and the first pulses are 852 ns wide against 473 ns once settled. The carrier is within 3% only 15.1 us (tt), 19.2 us (slow, code 16) and 19.6 us (slow, code 31) after en.
     - wake-up fails or has no margin, wrong duty at wake
     - vtoi's output stage is cut by one PMOS switch between vdd and the common source of M7, M10 and the DAC legs, inside the loop so that its drop cancels in the mirror ratio, and the gate line and C1 are no longer forced, so the loop wakes near its running state. ready waits for a number of clk falls set by the wake bench, so that the first enabled period is within 3% of the settled one. Wake-up within 20 us means settled within 3%. With the cut at the source (one 10/0.13 um switch of four fingers) the tt wake run settles within 3% 5.1 us after en instead of 15.1 us (simulated, ``build/review/src_tt_16.sp``), and the second clk fall after up then comes at 1.4 us, when vh is still 13% low, which is why the count is set by the bench. The slow run of the same deck stopped at its first time point (timestep too small on the core's npn with the gate line and the cut source floating), so slow is open.
     - wake bench at codes 0 and 31, every corner (wake_time, rewake_time). The count was set at three clk falls after the counter is armed, and the bench's settling time counts from en rising to the end of the last period outside 3%, no sooner than the first whole period at the pin
   * - 31
     - trigen makes short clk pulses while vh and vl rise from vss, and up rises among them. At tt a 31 ns pulse ends 17 ns after up (0.41 to 0.44 us after en), and at fast with code 0 two pulses end at 0.29 and 0.43 us with up at 0.40 us (simulated, wake runs). The counter counts the last of them, so at fast ready came after one real period, 3.8 us after en, and the first enabled pulse was 1,461 ns wide against 517 ns settled. The same pulses reach the clk pin, which clocks the spread logic.
     - early ready, runt on clk
     - The counter's reset is released by a flip-flop clocked on the first clk rise after up, and the clk pin is gated by ready as pwm is. ready changes only at a clk fall, so the gate adds no edge.
     - the runt counts of the wake and startup benches cover clk as well as pwm (wake_runt_pulses, powerup_runt_pulses); clk edges before ready are not counted on their own
   * - 32
     - The counter is reset only while up is low. up falls only after the start-up's node ny has been discharged by M2, whose current is 0.16 to 0.22 uA (simulated, M2 alone at tt, slow and fast), so up falls about 0.1 us after on (by hand, with about 10 fF on ny). An en low pulse that spans a clk fall and ends within that time turns the core off and on again, but ready stays high, so pwm is enabled during the restart, while pwmcomp's output was high for 7.3 us in the tt wake run.
     - long pwm pulse after a short en low pulse
     - The counter and ready are reset while onb is high or up is low.
     - pwmlatch clears the counter while on and up are not both high. The model testbench checks that an en low pulse shorter than the time to the next clk fall is not seen. The en low pulses that span a clk fall were not run on the transistors
   * - 33
     - The flip-flop that holds on over until the next clk fall has no reset. Powered up set with en low, it turns the IP on until a clk fall, which comes only 8 to 13 us after the blocks wake (finding 30), so the IP draws its running current then, and would stay on if the carrier did not start.
     - en low not obeyed at power-up
     - The holding flip-flop is reset while up is low, which is at every power-up and while the core is down. With en low the IP then stays off, and en falling while the bandgap starts turns the blocks off at once.
     - powerdown bench, a run stopped by en and a run powered up with en low (powerdown_current, powerdown_current_typical, powerdown_outputs_low)
   * - 34
     - vtoi's sink-mirror gate (shifted) is a bias gate, and pulling it to vss leaves M76 driven by the floating node mirror, which holds its running 0.70 V. vtoi alone then draws 4.9 uA 1 us after power-down, 0.49 uA after 20 us and 0.27 uA after 200 us at tt, 27 C, against 0.1 uA for the whole IP, and 16 nA after 20 us with mirror also pulled to vss (simulated, ``build/review/vtoi_off_tt.sp`` and ``vtoi_off_fixed_tt.sp``). An operating point with en low finds mirror at vss and hides the fault.
     - standby current 5 to 50 times the limit
     - mirror is pulled to vss with shifted. The supply-current bench starts from the running state and measures after en falls, never from an operating point with en low.
     - powerdown bench, read 19 to 24 us after en falls in a transient from the running state, every corner and temperature; 200 us was not run
   * - 35
     - The plan pulls bias gates "to their off rails" without naming the rail of each node. trigen's cascode_p is fed by the NMOS M25, but pulled to vss it draws (vdd - Vsg of M26) / R2 through the diode M26 and R2, about 7 uA (by hand).
     - standby current
     - doc/modes.md lists every held node of every block with its rail.
     - supply current with en low
   * - 36
     - Hot leakage with minimum switches, pwmlatch not included, is 2.83 uA at fast against 3 uA (simulated, operating point with en low, deck ``build/review/off_fast.sp``): pwmcomp 1.27, trigen 0.98, vtoi 0.23, startup 0.17 and bandgap 0.14 uA. Most of it is the subthreshold current of wide devices held at zero gate drive (pwmcomp's tails M4 and M5, trigen's sources and comparator tails). A longer switch does not help, because a 0.3/1 um NMOS leaks 15 nA at 0.8 V where a 0.3/0.13 um one leaks 1.5 nA (fast). At tt, 27 C the total is 37 nA.
     - standby limit when hot has no room for the logic
     - A narrow switch is placed in series at the rail end of pwmcomp's tails and bias and of trigen's comparator tails, so that two off devices share each leak. pwmlatch is budgeted at 0.5 uA at fast.
     - powerdown_current at every corner and temperature; the shares of the blocks come from block runs while designing (design failure notes), and the bench does not print them
   * - 37
     - en falls just after a clk fall. on stays high to the next clk fall, so a whole pulse starts after en has fallen and ends (1 + x) T / 2 later, where x is vctrl's place in the span. This passes the planned limit of 1 us above x = 0.94 on a part trimmed 3% low (T = 1.03 us) and above x = 0.70 untrimmed at 0.85 MHz, with no fault in the circuit (by hand).
     - planned row fails by design
     - The plan gives the bound as one carrier period, and the datasheet states it. The row keeps the 1 us that the requirement asks, with vctrl at mid-scale.
     - en_off_time in the wake bench, vctrl 0.55 V; the case of en falling just after a clk fall with vctrl at 98% of the span was not run
   * - 38
     - With latch high, a vctrl so close to vh that pwmcomp's output falls after clk has fallen misses the reset window, and pwm stays high, while the comparator alone gives a short low pulse. Near vl the set window is missed and no pulse leaves. The band is the difference of the comparator delays times the ramp slope (about 0.8 mV/ns), a few mV (by hand).
     - latch saturates near the rails of the window
     - None in the circuit, since a missed pulse is no runt. The plan states that exactly two edges leave per period for vctrl inside the window by more than that band.
     - the datasheet states the band. The ground-bounce bench runs at vctrl 0.55 V only; 10 and 90% were not run
   * - 39
     - Headroom of the new switches. Every switch in the plan is a shunt at a gate, off at zero gate drive while running, except the series PMOS of the start-up's NOR, which drives only M5's gate. The switch on vtri leaks 1.5 nA at fast against the 4.75 uA ramp current, which adds to one ramp and takes from the other, so the period moves by the square of that 0.03% and the duty by 0.03 points (simulated leak, rest by hand).
     - none found
     - The series switches of findings 30 and 36 are sized for less than 10 mV of drop at slow.
     - vtoi_sink_margin, vtoi_loop_gain and the carrier rows with the switches in place
   * - 40
     - Start-up from en with the supply up, power-down while the bandgap starts, latch changing while running, and the pins. up rose 0.40 to 0.50 us after en in every wake run (simulated). With finding 33 the blocks turn off at once when en falls before up. latch is sampled at a clk fall, where both sources are low for vctrl inside the window and high above it. vctrl and the trim pins reach gates only, and the trim inverters stay powered, so they draw no current as long as the pins are held at the rails while en is low. pwm and clk are driven by static gates in every state (by hand).
     - none found
     - The datasheet states that the trim pins must be held at the rails while en is low.
     - bandgap wake bench, wake-up bench, the latch's duty bench

Review of the spread plan
-------------------------

The spread plan was read against the specification, the architecture, the modes plan and today's netlists. The legs were simulated on vtoi with the fixed leg at 44 units and four one-unit legs with steering pairs added, at tt, slow and fast; the plan's logic was written in SystemVerilog and run in Icarus; the whole circuit was run to 5 us at tt and 27 C with a hand mapping of the logic to kit standard cells (about 420 transistors); and the spectrum was computed for an ideal 50% square wave that follows the profile, at 10 kHz resolution, at every code. The decks and scripts lie in the reviewer's scratch folder and are not committed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 28 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 41
     - Power-up with en high. The logic is reset only while en is low, so it powers up in any state. Eight of the sixteen states of a 4-bit Johnson register never pass through 1100 (0010, 0100, 0101, 0110, 1001, 1010, 1011, 1101), so the stop rule never holds: forced to 1010 with spread low, the legs reached 1100 in none of 640 periods, and with en high from power-up the legs read xxxx after 200 periods (Icarus).
     - spread low is not the signed-off carrier; unknown output
     - The logic is reset while pwmlatch's ready is low, which is at every power-up and whenever en is seen low, and the Johnson register loads 1100 from any state outside the eight of the profile.
     - testbench cases that force each illegal state and expect 1100 within one step; reset test from power-up with en high
   * - 42
     - An en low pulse shorter than the time to the next clk fall is not seen by pwmlatch, so clk keeps running, but it releases the logic's reset within the recovery window of a clk rise. At a rollover from 0111 the next state 0011 and the reset state 1100 differ in all four bits, so the flip-flops can settle in an illegal state, and the profile restarts mid-turn while the carrier runs.
     - illegal state, profile restart
     - As finding 41. ready falls only while clk is low, after the next clk fall, and rises at a clk fall, half a period before the next clk rise, so the reset never changes near the logic's clock edge.
     - testbench case of an en low pulse between clk edges
   * - 43
     - CPU of the spread bench. The plan's own sum is 208 CPU minutes against 200. The whole circuit to 5 us at tt with the logic as standard cells took 120.7 s against 38.5 s without it, 3.1 times, so the 34 us bench is about 14 CPU minutes a corner and 41 over three, about 231 in all.
     - CI over its budget
     - The bench starts the logic at level 0 by initial conditions and runs one rise only, and its cost is measured on the synthesised netlist before it lands. CPU is found elsewhere first, or the bench does not land.
     - the closing note of the spread work gives the bench's CPU a point and the run's total
   * - 44
     - The spectrum goal at the fundamental is missed at the top trim codes. The depth is a fixed number of units, so it shrinks as the code rises: with a step every 8 periods the fundamental drops 3.92 dB at code 31 with the tt delay term, 3.90 and 3.79 dB at codes 30 and 31 with the slow one, against 4 dB. Parts read at 0.833 MHz or less trim to those codes.
     - goal missed at high codes
     - Each level is held for 10 periods. Over all 32 codes and the three delay terms this gives at least 4.48 dB at the fundamental and 10.80 dB at the 9th harmonic.
     - spectrum record at codes 0, 16 and 31 at every corner
   * - 45
     - spread falling stops the logic at 1100 with the period count wherever it stood. Stopped with the count at 3, it held 1100 for only 5 periods after spread rose again (Icarus).
     - first level short after a restart
     - The count is cleared while the logic is not stepping.
     - testbench case of spread toggled two periods after level 2
   * - 46
     - No row sees the logic while asleep. A stand-in of the logic draws 1.04 uA at ff, 1.32 V, 125 C and 5.7 nA at tt, 27 C with its reset, clk and spread low, which with today's 1.21 uA and 13.9 nA leaves 2.25 uA against 3 uA and 20 nA against 0.1 uA, unseen.
     - standby rows blind to the new load
     - The synthesised netlist is placed in the powerdown bench.
     - powerdown_current and powerdown_current_typical with the logic in
   * - 47
     - At code 0 the spread moves the current by plus and minus 4.35% (legs decks at every corner), about 4.0% in frequency, so a part at the trimmed row's worst of -1.47% runs some 5.5% below 1 MHz for a step of each turn, while the plan does not say which mode the 3% row judges.
     - row ambiguous
     - The carrier rows are judged with spread low, and the datasheet gives the spread as a range about the trimmed frequency, with its mean held within 0.2% of spread low.
     - the carrier rows' text and the datasheet
   * - 48
     - Leg headroom and symmetry, the mean frequency, one leg changing a step, the run-out to level 2, clk held low until ready, en falling mid-profile, and the flow's clock period. At slow, code 31, level 4 the legs have 0.38 V across them at 0.57 V of gate drive and step by 68.9 to 69.0 nA a unit; the steps up and down are 2.592 and 2.595% at code 31 and 4.351 and 4.337% at code 0; the mean moves by 0.065% at code 0 and 0.023% at code 31; the fastest carrier with spread on is about 1.07 MHz against the 500 ns clock period (simulated legs, Icarus, by hand).
     - none found
     - The plan cited vtoi_sink_margin for the legs, which judges M13 and M14; the legs' headroom gets a row of its own.
     - a legs row in the vtoi bench

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 28 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 49
     - One en fall's 0.26 us stood as pwm's bound after en falls; sf, fs and crossed passives, run at 27 C only, read as covered to 125 C.
     - overclaim
     - Bound of finding 37 given; crossings narrowed.
     - finding 37
