Design review
=============

The plan was read against the specification before design work, and again later by reading alone. Each finding below has a failing case that was worked by hand. The first eight changed the plan before any circuit was drawn. The last three came from the second reading and were each checked with the shortest simulation that could show them.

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
     - steps takes itrim at all 32 codes from one short transient of the bandgap, vtoi and a stopped trigen, which steps the code from the operating point at code 16 (operating points at single codes converged to false states), and fits T = a / I + b through carrier transients at codes 0, 1, 15, 16 and 31. The full 32-code carrier transient is the target ``make steps-full``. The whole sign-off took 88 CPU minutes, 13 minutes on 8 cores.
     - steps bench, trim step record, run times in the CI log
   * - 4
     - A model built from constant currents and fixed delays is exactly linear in vctrl, so the duty-linearity row cannot fail.
     - binding row cannot fail
     - The model integrates dv/dt = I(v) / C with both source currents tabulated against vtri, and applies the comparator's offset and delays as functions of vctrl.
     - not built yet: the model and its rows are on the pending list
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
     - trimmed_error_pct is printed only from the extracted, LVS-clean trigen netlist, for the trim reading and the final run. Until that netlist exists, the carrier bench prints the schematic's figure under its own name and the trimmed_frequency rows stay pending.
     - trimmed_frequency rows, pending
