# Ricflat

Ricflat is a 1 MHz triangle carrier and PWM comparator for the on-chip buck converter of a low-power radio, on IHP SG13G2 (sg13_lv devices, npn13G2, rppd and cap_cmim). One trim at 27 C and 1.2 V sets the frequency. A sloped bandgap output sets the charge current, so the frequency stays near 1 MHz from -40 to 125 C without a second trim.

```
                  vslope               itrim                  vtri
  +-----------+ ---------> +------+ ---------> +--------+ ---------> +---------+  cmp   +----------+
  |  bandgap  |            | vtoi |            | trigen |            | pwmcomp | -----> | pwmlatch | --> pwm
  +-----------+            +------+            +--------+            +---------+        |          | --> clk
     ^    |  vh, vl                                ^  |  carrier        ^               |          | <-- en, latch
     |    +----------------------------------------+  +-----------------|-------------> |          |
     |    |  bias currents to vtoi, trigen and pwmcomp                  +---- vctrl     +----------+
  +---------+              trim[4:0] --> vtoi                                  on, onb to every block
  | startup | --> up
  +---------+
```

The datasheet is doc/datasheet.md: pins, modes, electrical characteristics with their sources, the trim procedure, the carrier model and the layout. The modes (en and latch) are planned in doc/modes.md. The real-number carrier model is model/ricflat.sv, with its testbenches beside it, and benches/model.py writes its parameters from block simulations.

## Results

The figures below are from `.ci/run` on a clean clone of commit b13a87b on 2026-12-26, beside a copy of the shared folder and with an empty HOME. `signoff run signoff/ricflat.toml` ended SIGNOFF PASS (spec 68 of 68 items passed, the stretch row met, the three planted circuit faults and the planted logic fault caught) and `signoff run signoff/trigen.toml` ended SIGNOFF PASS. `make check` took 1,851 s on 8 cores and the run printed 181.8 CPU minutes, within the budget of 200 (the run of a643bc4, without the spread logic, printed 190.0 on the same machine, so the figure varies by some 5% with the machine's load). The carrier, trim-step and model rows come from the analog blocks alone (ricflat_analog), and the function, duty, supply, settling and mode rows from the whole circuit with pwmlatch. In both, trigen is its extracted layout (capacitance only, parallel units combined) and the other blocks are their schematics with junction areas and estimated wire loads. The model's rows judge the real-number model, whose parameters come from block simulations at the same corner and temperature with trigen extracted. The rows from bandgap_supply_step_ringing down are the project's own, those from powerdown_current_typical to latch_edges of the modes, and the last five of the spread logic, which is built and checked but not yet connected to the circuit.

| Row | Limit | Worst | Where | Range | Source | Status |
|---|---|---|---|---|---|---|
| function_typical | at least 45, at most 55 % | 47.981 % | tt | 47.981 to 47.981 | whole circuit, trigen extracted, other blocks schematic | met |
| function | at least 45, at most 55 % | 47.4 % | fast temp=125 | 47.4 to 48.333 | whole circuit, trigen extracted, other blocks schematic | met |
| untrimmed_frequency | at least 0.82, at most 1.3 MHz | 0.84876 MHz | slow temp=-40 | 0.84876 to 1.2447 | analog blocks, trigen extracted, other blocks schematic | met |
| untrimmed_frequency_mismatch | at least 0.82, at most 1.3 MHz | 0.84207 MHz | slow temp=-40 sample 3 | 0.84207 to 1.2447 | analog blocks, trigen extracted, other blocks schematic | met |
| trimmed_frequency | at least -3, at most 3 % | 0.6961 % | tt temp=-40 | -0.1951 to 0.6961 | analog blocks, trigen extracted, other blocks schematic | met |
| trimmed_frequency_mismatch | at least -3, at most 3 % | -1.4729 % | slow temp=-40 sample 6 | -1.4729 to 0.7461 | analog blocks, trigen extracted, other blocks schematic | met |
| trimmed_frequency_supply | at least -3, at most 3 % | 1.116 % | tt temp=125 vdd=1.08 | -0.1951 to 1.116 | analog blocks, trigen extracted, other blocks schematic | met |
| trimmed_frequency_stretch | at least -2, at most 2 % | 0.6961 % | tt temp=-40 | -0.1951 to 0.6961 | analog blocks, trigen extracted, other blocks schematic | met (stretch) |
| trim_span_down | at least 24 % | 25.776 % | slow temp=125 | 25.776 to 25.795 | trigen extracted, other blocks schematic | met |
| trim_span_up | at least 24 % | 24.147 % | slow temp=125 | 24.147 to 24.176 | trigen extracted, other blocks schematic | met |
| trim_span_down_mismatch | at least 24 % | 25.758 % | tt sample 2 | 25.758 to 25.822 | trigen extracted, other blocks schematic | met |
| trim_span_up_mismatch | at least 24 % | 24.104 % | tt sample 2 | 24.104 to 24.201 | trigen extracted, other blocks schematic | met |
| trim_step | at least 0, at most 2.2 % | 2.0383 % | slow | 1.958 to 2.0383 | analog blocks, trigen extracted, other blocks schematic | met |
| trim_step_mismatch | at least 0, at most 2.2 % | 2.0241 % | tt sample 4 | 1.9988 to 2.0241 | analog blocks, trigen extracted, other blocks schematic | met |
| duty_drift | at least -1.5, at most 1.5 % | 0.4745 % | slow temp=125 | -0.036 to 0.4745 | whole circuit, trigen extracted, other blocks schematic | met |
| supply_current | at least 0, at most 180 uA | 132.74 uA | tt | 132.74 to 132.74 | whole circuit, trigen extracted, other blocks schematic | met |
| settling | at least 0, at most 20 us | 2.8851 us | fast | 2.8851 to 8.1003 | whole circuit, trigen extracted, other blocks schematic | met |
| bandgap_startup | at least 0, at most 10 us | 0 us | tt tramp=10u | 0 to 4.0351 | schematic | met |
| vtoi_phase_margin | at least 55 deg | 67.391 deg | fast temp=125 | 67.391 to 77.935 | schematic | met |
| bandgap_phase_margin | at least 45 deg | 61.649 deg | slow temp=-40 | 61.649 to 73.96 | schematic | met |
| duty_linearity | at least 0, at most 2 % | 0.0049 % | tt temp=27 | 0.0049 to 0.0758 | model, parameters from block runs with trigen extracted | met |
| model_agreement | at least -1, at most 1 % | 0.4465 % | slow temp=-40 | 0.2449 to 0.4465 | model against the analog blocks, trigen extracted | met |
| bandgap_supply_step_ringing | at least 0, at most 23 % | 0 % | tt temp=125 | 0 to 7.973 | schematic | met |
| bandgap_loop_gain | at least 30 dB | 30.731 dB | slow temp=125 | 30.731 to 37.103 | schematic | met |
| bandgap_pair_margin | at least 50 mV | 76.031 mV | slow temp=-40 vdd=1.08 | 76.031 to 416.62 | schematic | met |
| bandgap_startup_mismatch | at least 0, at most 10 us | 0 us | tt tramp=10u sample 1 | 0 to 0 | schematic | met |
| vtoi_loop_gain | at least 60 dB | 62.8 dB | fast temp=125 | 62.8 to 78.874 | schematic | met |
| vtoi_error | at least -0.1, at most 0.1 % | -0.051682 % | fast temp=125 | -0.051682 to -0.010508 | schematic | met |
| vtoi_loop_gain_mismatch | at least 60 dB | 71.781 dB | tt sample 2 | 71.781 to 72.349 | schematic | met |
| vtoi_sink_margin | at least 50 mV | 70.077 mV | slow temp=-40 | 70.077 to 145.33 | schematic | met |
| charge_source_span | at least 0, at most 1 % | 0.014302 % | slow temp=-40 | 0.014302 to 0.1491 | trigen extracted | met |
| discharge_source_span | at least 0, at most 1 % | 0.25848 % | fast temp=27 | 0.25848 to 0.47119 | trigen extracted | met |
| charge_source_supply | at least 0, at most 1 % | 0.12369 % | tt temp=27 | 0.12369 to 0.20465 | trigen extracted | met |
| discharge_source_supply | at least 0, at most 1 % | 0.0090852 % | fast temp=125 | 0.0090852 to 0.054437 | trigen extracted | met |
| discharge_mirror_drift | at least -0.2, at most 0.2 % | 0.089238 % | fast temp=125 | -0.045743 to 0.089238 | trigen extracted | met |
| settling_trimmed_codes | at least 0, at most 20 us | 1.9754 us | fast code=31 | 1.9754 to 10.596 | whole circuit, trigen extracted, other blocks schematic | met |
| pwmcomp_duty_error_10 | at least -0.5, at most 0.5 % | -0.21558 % | slow temp=-40 | -0.21558 to -0.0098059 | schematic | met |
| pwmcomp_duty_error_50 | at least -0.5, at most 0.5 % | -0.19518 % | tt temp=-40 | -0.19518 to -0.013545 | schematic | met |
| pwmcomp_duty_error_90 | at least -0.5, at most 0.5 % | -0.21316 % | tt temp=-40 | -0.21316 to -0.042312 | schematic | met |
| pwmcomp_duty_error_mismatch | at least -1.5, at most 1.5 % | -1.1432 % | tt sample 1 | -1.1432 to 0.43169 | schematic | met |
| model_agreement_trimmed | at least -1, at most 1 % | 0.6086 % | slow temp=-40 | 0.0835 to 0.6086 | model against the analog blocks, trigen extracted | met |
| powerdown_current_typical | at least -0.01, at most 0.1 uA | 0.013897 uA | tt temp=27 | 0.013897 to 0.013897 | whole circuit, trigen extracted, other blocks schematic | met |
| powerdown_current | at least -0.01, at most 3 uA | 0.0018023 uA | slow temp=-40 | 0.0018023 to 1.2081 | whole circuit, trigen extracted, other blocks schematic | met |
| powerdown_outputs_low | at least -0.1, at most 0.1 V | 5.2454e-06 V | fast temp=125 | 2.8991e-07 to 5.2454e-06 | whole circuit, trigen extracted, other blocks schematic | met |
| wake_time | at least 0, at most 20 us | 5.4711 us | tt code=31 | 5.4711 to 10.92 | whole circuit, trigen extracted, other blocks schematic | met |
| rewake_time | at least 0, at most 20 us | 4.3336 us | fast code=31 | 4.3336 to 7.788 | whole circuit, trigen extracted, other blocks schematic | met |
| wake_runt_pulses | at least 0, at most 0 count | 0 count | tt code=0 | 0 to 0 | whole circuit, trigen extracted, other blocks schematic | met |
| en_off_time | at least 0, at most 1 us | 0 us | tt code=0 | 0 to 0.2597 | whole circuit, trigen extracted, other blocks schematic | met |
| wake_outputs_low | at least -0.1, at most 0.1 V | 0 V | tt code=0 | 0 to 0 | whole circuit, trigen extracted, other blocks schematic | met |
| asleep_input_current | at least 0, at most 1 nA | 0.02444 nA | slow code=0 | 0.02444 to 0.55171 | whole circuit, trigen extracted, other blocks schematic | met |
| powerup_runt_pulses | at least 0, at most 0 count | 0 count | tt | 0 to 0 | whole circuit, trigen extracted, other blocks schematic | met |
| powerup_runt_pulses_trimmed_codes | at least 0, at most 0 count | 0 count | tt code=0 | 0 to 0 | whole circuit, trigen extracted, other blocks schematic | met |
| latched_edges_fewest | at least 2, at most 2 count | 2 count | tt | 2 to 2 | whole circuit, trigen extracted, other blocks schematic | met |
| latched_edges_most | at least 2, at most 2 count | 2 count | tt | 2 to 2 | whole circuit, trigen extracted, other blocks schematic | met |
| bounce_level_latched | at least 20, at most 40 mV | 24.52 mV | slow | 24.52 to 32.923 | whole circuit, trigen extracted, other blocks schematic | met |
| bounce_level_continuous | at least 20, at most 40 mV | 29.802 mV | tt | 29.802 to 29.802 | whole circuit, trigen extracted, other blocks schematic | met |
| bandgap_wake_time | at least 0, at most 10 us | 3.4627 us | fast | 3.4627 to 4.0453 | schematic | met |
| bandgap_off_current | at least 0, at most 250 nA | 0.28848 nA | slow | 0.28848 to 85.745 | schematic | met |
| startup_up_off | at least -0.1, at most 0.1 V | 1.7747e-05 V | fast | 2.8563e-10 to 1.7747e-05 | schematic | met |
| startup_up_on | at least 1 V | 1.0799 V | slow | 1.0799 to 1.3199 | schematic | met |
| latch_duty_delta_25 | at least -0.2, at most 0.2 % | 0.0083796 % | slow | 0.0032197 to 0.0083796 | schematic | met |
| latch_duty_delta_50 | at least -0.2, at most 0.2 % | 0.0084444 % | slow | 0.0032046 to 0.0084444 | schematic | met |
| latch_duty_delta_75 | at least -0.2, at most 0.2 % | 0.0083611 % | slow | 0.0032424 to 0.0083611 | schematic | met |
| latch_edges | at least 2, at most 2 edges | 2 edges | tt | 2 to 2 | schematic | met |
| spread_logic_failures | at least 0, at most 0 count | 0 count | tt | 0 to 0 | spread logic in Icarus around the model | met |
| spread_logic_unknown_outputs | at least 0, at most 0 count | 0 count | tt | 0 to 0 | spread logic in Icarus around the model | met |
| spread_route_violations | at least 0, at most 0 count | 0 count | tt | 0 to 0 | spread logic through the OpenROAD flow | met |
| spread_slack_slow | at least 0 ns | 0.4327 ns | tt | 0.4327 to 0.4327 | spread logic through the OpenROAD flow | met |
| spread_slack_fast | at least 0 ns | 0.1451 ns | tt | 0.1451 to 0.1451 | spread logic through the OpenROAD flow | met |

Mismatch rows draw six fixed-seed samples at tt, slow and fast (the trim-span, pwmcomp and vtoi loop-gain rows at typical). The combined extraction and the new switches changed the draws of every mismatch sample since the run of 57f33cf, so the sample rows moved (pwmcomp_duty_error_mismatch from -0.70 to -1.14 points, trimmed_frequency_mismatch from -1.37 to -1.47%). The planted circuit faults are caught in the same run: the start-up injector driven ahead of its inverter by bandgap_startup (20 us at six of nine points), pwmcomp's nmos tail gate on vss by duty_linearity (2.91% at slow and -40 C), pwmlatch's clk phases swapped by latch_duty_delta_25 (25.0 to 25.2 points at every corner), and the spread logic's count rolling over at 10 by spread_logic_failures (36 failed checks). trimmed_frequency_supply runs the carrier at 1.08 and 1.32 V at every process corner at -40 and 125 C. signoff/pending holds three rows of the project's own and none of the specification: the carrier's change over the supply (0.39 to 0.91% against the 0.4% share of the budget, supply record in doc/crossings.md, not run again on this design), the untrimmed carrier's mismatch spread (0.926% over 30 samples at typical against 0.65%, mismatch record, not run again on this design), and the trigen layout that a program places.

Every command bench prints op_restarts (an operating point found again from a looser start) and first_order_runs (a transient run again with first-order integration after second order stalled) at every point. In this run the operating point was restarted at one carrier point (slow, -40 C, 1.32 V), the top bench at tt and -40 C, the bounce bench at tt and the wake bench at slow with codes 0 and 31. First order was used at three carrier points (fast, -40 C, sample 3; fast, 125 C, samples 1 and 2), the model bench at tt and at fast, 125 C, and the powerdown bench at tt and at slow, 125 C. Every other point ran second order from its first operating point.

CPU minutes of each command bench's ngspice runs in this run, summed from the points' notes: carrier 47.2 over 57 points, top 18.9 over 10, startup 17.9 over 9, wake 17.1 over 6, steps 15.3 over 9, model 12.1 over 9, duty 7.8 over 6, powerdown 6.4 over 9, bounce 4.7 over 3, bounce_continuous 2.9 over 1, bandgap_step 1.2 over 9; together 151.5 of the 181.8. The spread logic's OpenROAD flow took 58.9 CPU s (48.4 s of wall time on 3 cores). The rest is the deck benches (dac, pwmcomp_duty, trigen_sources, vtoi_loop, bandgap_startup, bandgap_loop, bandgap_wake, latch_duty), the spread logic's testbench, the four planted-fault runs, extraction, DRC and LVS, pytest and the model's testbench, whose CPU time was not measured one by one.

trigen alone, extracted (signoff/trigen.toml): DRC has no error in the kit's deck, LVS matches, the block is 123,381 um2 with 2,281 fF of wiring, and the planted layout fault (a missing Via1 on every gate) is caught by LVS. trigen_frequency (at least 0.82, at most 1.30 MHz) reads 0.889 to 1.105 MHz over the three corners at -40, 27 and 125 C, fed 4.75 uA, in the same run. That configuration simulates Magic's extraction as it is, with every unit a device of its own.

## Running it

On a fresh machine with the tools below, from the project's root:

    make sim      # the whole circuit at typical: duty, supply current and carrier frequency
    make check    # pytest, the model's testbench, the layout rule script, then signoff run on every configuration in signoff/

`make check` is the test command. `.ci/run` installs pytest and the klayout module, checks that every tool below is on the path, runs `make check`, prints the CPU minutes of the run and of each command bench's ngspice runs (every point notes its own), and prints signoff/pending. Within one `signoff run` or `signoff sim`, a command bench's deck that another point has already run, the same in body (but for its name), header (but for its comments), netlist, top level and ngspice, is not run again: its log and files come from the run's deck store (spec/decks beside the benches' folders), its reruns are counted again, and the point notes which deck it reused. This is what spares the trim reading at 27 C and 1.2 V that every carrier point of a corner or sample repeats, and the points that two rows share. `signoff` is a required tool, and only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists what is not met or not built yet.

There are two configurations. signoff/ricflat.toml (kind models) holds every row of the specification and the project's own rows, and simulates trigen from its extracted layout and the other blocks from their schematics. There trigen is Magic's extraction with the units of each matched group as one instance with m and the shorted dummies left out (layout/combine.py, build/layout/trigen_combined.spice), which signoff matches against the schematic. The carrier, steps and model benches run their frequency decks on the analog blocks alone (ricflat_analog in circuit/ricflat.spice, on and onb at the rails, kit inverters for pwmlatch's inputs), because pwmlatch only gates clk; every other whole-circuit bench runs the whole top level. signoff/trigen.toml (kind analog) holds the drawn trigen to DRC, LVS and capacitance extraction, and to its own row on trigen alone.

Other targets: `make netlists` (xschem netlists into build/), `make layout` (build/layout/trigen.gds from layout/trigen.py and the kit's PCells, then `signoff extract` and layout/combine.py), `make rules` (the project's own LU.b and wide-metal spacing script on that GDS), `make layout-picture` (doc/trigen_layout.png), `make symbols` (xschem's make_symbol writes every circuit/*.sym), `make views` (the symbols into build/, which signoff run compares with the committed ones), `make bounce-corners` (the ground-bounce bench with latch low at every corner, whose edge counts CI prints at typical only). Records too long for CI, each kept in doc/: `make steps-full` (the carrier at all 32 codes by transient at a corner, trim step record), `make mismatch` (the untrimmed carrier over 30 fixed-seed samples at typical, mismatch record), `make model-records` (the model bench's block simulations at every corner from -40 to 125 C in 5 C steps, then duty against vctrl, trimmed frequency against temperature and the trim yield over 1,000 model parts, model record). `make model-test` runs the model's self-checking testbench in Icarus, `make logic-test` the spread logic's testbench around the model and `make logic-flow` its OpenROAD flow (both also run as command benches of signoff/ricflat.toml), and `make plots` installs matplotlib and writes the datasheet's curves from the records and the last `signoff run` of ricflat.toml. `make crossings` runs each block's shortest bench and the carrier at the crossing corners from a copy of the configuration in build/ and writes the table of the crossings record. `make supply` runs the carrier at 1.08, 1.2 and 1.32 V at every corner and temperature, with six samples at the two worst supply crossings, and writes the supply tables of the crossings record. `make steps-full CORNER=slow AT="--at vdd=1.2 --at temp=27"` runs the 32-code record at another corner, and `make delay-term` reads the records of tt, slow and fast and tabulates the trim's delay term against the worst trimmed error (trim step record).

## Tools

| Tool | Use |
|---|---|
| signoff | the sign-off command (`signoff run`, `signoff sim`, `signoff extract`); required |
| ngspice 45 | every simulation, with the kit's OSDI models |
| xschem | netlists the leaf schematics, with the kit's xschemrc |
| KLayout (Python module) | draws the trigen layout from the kit's PCells, the rule script and the layout picture |
| Magic and Netgen | extraction and LVS, run by signoff |
| IHP SG13G2 kit under $PDK_ROOT | models, PCells, DRC deck, xschem symbols, and the standard cells of the benches' loads |
| Python 3 with pytest | trim procedure, measurements, command benches and their tests |
| Icarus Verilog 13 | the carrier model, the spread logic and their testbenches (`iverilog -g2012`, `vvp`) |
| OpenROAD-flow-scripts with OpenROAD and Yosys | the spread logic's flow on the kit's sg13g2 standard cells ($FLOW_HOME, /opt/orfs/flow by default) |
| matplotlib | the datasheet's curves, installed by `make plots` only |
| GNU make | builds and runs everything |

## Files

| Folder | Contents |
|---|---|
| circuit/ | leaf schematics and symbols (bandgap, startup, vtoi, trigen, pwmcomp, pwmlatch) and the hand-written top level ricflat.spice |
| circuit/generators/ | bandgap_units.py, which types out the npn unit rows of bandgap.sch |
| layout/ | the trigen layout script, the script that combines parallel units of its extraction for the whole-circuit benches, the rule script and the layout picture script |
| benches/ | ngspice decks and the command benches, among them the model bench |
| model/ | the real-number carrier model and its testbenches |
| logic/ | the spread logic (SystemVerilog), its testbench around the carrier model, and the script and settings that take it through the kit's stock OpenROAD flow |
| ricflat/ | the trim procedure, waveform measurements, the spread of sampled figures and the command benches' helpers |
| signoff/ | the two configurations, the copies of the locked limits and the pending list |
| tests/ | pytest cases, the rule script's test shapes and the model's parameter file (tests/cases/), and the planted faults (tests/faults/) |
| doc/ | datasheet and its plot script, design review, design failures, crossings, mismatch, slope, trim step and model records, and the pictures |

Every leaf schematic is drawn with wires, signal left to right and supplies at top and bottom, with the reason for each size beside the device. The one regular array typed by a script is the bandgap's rows of npn unit instances, written by circuit/generators/bandgap_units.py. The symbols are written by xschem from the schematics. layout/trigen.py reads every device, size and net of trigen from its netlist (build/trigen.spice), so a change of size needs no edit of the layout script, and places them by program until trigen is drawn by hand.
