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

The figures below are from `.ci/run` on a clean clone of commit 57f33cf on 2026-12-25, beside a copy of the shared folder and with an empty HOME. `signoff run signoff/ricflat.toml` ended SIGNOFF PASS (spec 40 of 40 gating rows met and the stretch row met, both planted circuit faults caught) and `signoff run signoff/trigen.toml` ended SIGNOFF PASS. `make check` took 1,757 s on 8 cores and the run printed 163.3 CPU minutes, within the budget of 200. The circuits are those of the run of 6feb1aa, which printed 206.4 CPU minutes; since then the command benches reuse a deck that another point of the same run has already run, and the steps bench runs its periods on the top level as the carrier bench does, which moved the largest trim step by up to 0.004 points (trim_step below; every other figure is that run's to the last digit). In the whole-circuit benches trigen is its extracted layout (capacitance only) and the other blocks are their schematics with junction areas and estimated wire loads. The model's rows judge the real-number model, whose parameters come from block simulations at the same corner and temperature with trigen extracted. The rows from bandgap_supply_step_ringing down are the project's own.

| Row | Limit | Worst | Where | Range | Source | Status |
|---|---|---|---|---|---|---|
| function_typical | at least 45, at most 55 % | 48.0942 % | tt | 48.0942 to 48.0942 | trigen extracted, other blocks schematic | met |
| function | at least 45, at most 55 % | 47.5178 % | fast temp=125 | 47.518 to 48.441 | trigen extracted, other blocks schematic | met |
| untrimmed_frequency | at least 0.82, at most 1.3 MHz | 0.850108 MHz | slow temp=-40 | 0.85011 to 1.2463 | trigen extracted, other blocks schematic | met |
| untrimmed_frequency_mismatch | at least 0.82, at most 1.3 MHz | 0.836966 MHz | slow temp=-40 sample 2 | 0.83697 to 1.2488 | trigen extracted, other blocks schematic | met |
| trimmed_frequency | at least -3, at most 3 % | -1.2462 % | slow temp=-40 | -1.2462 to 0.7401 | trigen extracted, other blocks schematic | met |
| trimmed_frequency_mismatch | at least -3, at most 3 % | -1.3719 % | slow temp=-40 sample 6 | -1.3719 to 1.2976 | trigen extracted, other blocks schematic | met |
| trimmed_frequency_supply | at least -3, at most 3 % | -1.2462 % | slow temp=-40 vdd=1.08 | -1.2462 to 0.9645 | trigen extracted, other blocks schematic | met |
| trimmed_frequency_stretch | at least -2, at most 2 % | -1.2462 % | slow temp=-40 | -1.2462 to 0.7401 | trigen extracted, other blocks schematic | met (stretch) |
| trim_span_down | at least 24 % | 25.7767 % | slow temp=125 | 25.777 to 25.795 | trigen extracted, other blocks schematic | met |
| trim_span_up | at least 24 % | 24.1479 % | slow temp=125 | 24.148 to 24.176 | trigen extracted, other blocks schematic | met |
| trim_span_down_mismatch | at least 24 % | 25.8059 % | tt sample 5 | 25.806 to 25.837 | trigen extracted, other blocks schematic | met |
| trim_span_up_mismatch | at least 24 % | 24.1323 % | tt sample 2 | 24.132 to 24.231 | trigen extracted, other blocks schematic | met |
| trim_step | at least 0, at most 2.2 % | 2.0429 % | slow | 1.9548 to 2.0429 | trigen extracted, other blocks schematic | met |
| trim_step_mismatch | at least 0, at most 2.2 % | 2.0243 % | tt sample 2 | 1.9976 to 2.0243 | trigen extracted, other blocks schematic | met |
| duty_drift | at least -1.5, at most 1.5 % | 0.4993 % | slow temp=125 | -0.0375 to 0.4993 | trigen extracted, other blocks schematic | met |
| supply_current | at least 0, at most 180 uA | 133.042 uA | tt | 133.042 to 133.042 | trigen extracted, other blocks schematic | met |
| settling | at least 0, at most 20 us | 2.0163 us | fast | 2.0163 to 6.8682 | trigen extracted, other blocks schematic | met |
| bandgap_startup | at least 0, at most 10 us | 0 us | tt tramp=10u | 0 to 4.0034 | schematic | met |
| vtoi_phase_margin | at least 55 deg | 68.1398 deg | fast temp=125 | 68.14 to 79.486 | schematic | met |
| bandgap_phase_margin | at least 45 deg | 61.5905 deg | slow temp=-40 | 61.59 to 73.945 | schematic | met |
| duty_linearity | at least 0, at most 2 % | 0.0049 % | tt temp=-40 | 0.0049 to 0.0733 | model, parameters from block runs with trigen extracted | met |
| model_agreement | at least -1, at most 1 % | 0.4385 % | slow temp=-40 | 0.2391 to 0.4385 | model against the whole circuit, trigen extracted | met |
| bandgap_supply_step_ringing | at least 0, at most 23 % | 0 % | tt temp=125 | 0 to 8.045 | schematic | met |
| bandgap_loop_gain | at least 30 dB | 30.7314 dB | slow temp=125 | 30.731 to 37.103 | schematic | met |
| bandgap_pair_margin | at least 50 mV | 76.078 mV | slow temp=-40 vdd=1.08 | 76.078 to 416.52 | schematic | met |
| bandgap_startup_mismatch | at least 0, at most 10 us | 0 us | tt tramp=10u sample 1 | 0 to 0 | schematic | met |
| vtoi_loop_gain | at least 60 dB | 62.8491 dB | fast temp=125 | 62.849 to 79.181 | schematic | met |
| vtoi_error | at least -0.1, at most 0.1 % | -0.039095 % | fast temp=125 | -0.039095 to -0.010251 | schematic | met |
| vtoi_loop_gain_mismatch | at least 60 dB | 71.8117 dB | tt sample 1 | 71.812 to 72.595 | schematic | met |
| vtoi_sink_margin | at least 50 mV | 70.2548 mV | slow temp=-40 | 70.255 to 145.36 | schematic | met |
| charge_source_span | at least 0, at most 1 % | 0.0143039 % | slow temp=-40 | 0.014304 to 0.14893 | trigen extracted | met |
| discharge_source_span | at least 0, at most 1 % | 0.258254 % | fast temp=27 | 0.25825 to 0.47119 | trigen extracted | met |
| charge_source_supply | at least 0, at most 1 % | 0.123693 % | tt temp=27 | 0.12369 to 0.20457 | trigen extracted | met |
| discharge_source_supply | at least 0, at most 1 % | 0.00908767 % | fast temp=125 | 0.0090877 to 0.054436 | trigen extracted | met |
| discharge_mirror_drift | at least -0.2, at most 0.2 % | 0.0814345 % | fast temp=125 | -0.045743 to 0.081435 | trigen extracted | met |
| settling_trimmed_codes | at least 0, at most 20 us | 1.9263 us | fast code=31 | 1.9263 to 7.4277 | trigen extracted, other blocks schematic | met |
| pwmcomp_duty_error_10 | at least -0.5, at most 0.5 % | -0.253025 % | tt temp=-40 | -0.25302 to -0.046397 | schematic | met |
| pwmcomp_duty_error_50 | at least -0.5, at most 0.5 % | -0.195595 % | tt temp=-40 | -0.19559 to -0.012891 | schematic | met |
| pwmcomp_duty_error_90 | at least -0.5, at most 0.5 % | -0.213148 % | tt temp=-40 | -0.21315 to -0.041339 | schematic | met |
| pwmcomp_duty_error_mismatch | at least -1.5, at most 1.5 % | -0.69559 % | tt sample 2 | -0.69559 to -0.070479 | schematic | met |
| model_agreement_trimmed | at least -1, at most 1 % | 0.7789 % | slow temp=125 | 0.0047 to 0.7789 | model against the whole circuit, trigen extracted | met |

Mismatch rows draw six fixed-seed samples at tt, slow and fast (the trim-span, pwmcomp and vtoi loop-gain rows at typical). The planted circuit faults are caught in the same run: the start-up injector driven ahead of its inverter by bandgap_startup (20 us), and pwmcomp's nmos tail gate on vss by duty_linearity (2.74% at slow and -40 C). trimmed_frequency_supply runs the carrier at 1.08 and 1.32 V at every process corner at -40 and 125 C. signoff/pending holds four rows of the project's own and none of the specification: the carrier's change over the supply (0.39 to 0.91% against the 0.4% share of the budget, supply record in doc/crossings.md), the untrimmed carrier's mismatch spread (0.926% over 30 samples at typical against 0.65%, mismatch record), the generated schematics, and the trigen layout that a program places.

Every command bench prints op_restarts (an operating point found again from a looser start) and first_order_runs (a transient run again with first-order integration after second order stalled) at every point. In this run the operating point was restarted at three carrier points (tt, -40 C, samples 2 and 4, and tt, -40 C, 1.32 V), and first order was used at four carrier points (fast, -40 C, sample 4; fast, 125 C, sample 3; slow, 125 C, sample 2; slow, 125 C, 1.32 V), at the startup bench at fast with code 31, the steps bench at tt, sample 4 (code 15) and the top bench at fast and 27 C. Every other point ran second order from its first operating point.

CPU minutes of each command bench's ngspice runs in this run, summed from the points' notes: carrier 58.4 over 57 points, steps 21.3 over 9, startup 23.3 over 9, top 15.0 over 10, model 13.8 over 9, duty 5.6 over 6, bandgap_step 0.8 over 9; together 138.2 of the 163.3. The rest, about 25 minutes, is the deck benches (dac, pwmcomp_duty, trigen_sources, vtoi_loop, bandgap_startup, bandgap_loop, each a few seconds a point), the two planted-fault runs (290 s of wall time, the model bench at nine points for the pwmcomp fault), extraction, DRC and LVS, pytest and the model's testbench, whose CPU time was not measured one by one. The longest point, startup at fast with code 31, whose ramp ran again with first-order integration, took 7.0 CPU minutes.

trigen alone, extracted (signoff/trigen.toml): DRC has no error in the kit's deck, LVS matches (58 devices and 8 ports), the block is 119,412 um2 with 2,135 fF of wiring, and the planted layout fault (a missing Via1 on every gate) is caught by LVS. trigen_frequency (at least 0.82, at most 1.30 MHz) reads 0.890 to 1.106 MHz over the three corners at -40, 27 and 125 C, fed 4.75 uA, in the same run.

## Running it

On a fresh machine with the tools below, from the project's root:

    make sim      # the whole circuit at typical: duty, supply current and carrier frequency
    make check    # pytest, the model's testbench, the layout rule script, then signoff run on every configuration in signoff/

`make check` is the test command. `.ci/run` installs pytest and the klayout module, checks that every tool below is on the path, runs `make check`, prints the CPU minutes of the run and of each command bench's ngspice runs (every point notes its own), and prints signoff/pending. Within one `signoff run` or `signoff sim`, a command bench's deck that another point has already run, the same in body (but for its name), header (but for its comments), netlist, top level and ngspice, is not run again: its log and files come from the run's deck store (spec/decks beside the benches' folders), its reruns are counted again, and the point notes which deck it reused. This is what spares the trim reading at 27 C and 1.2 V that every carrier point of a corner or sample repeats, and the points that two rows share. `signoff` is a required tool, and only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists what is not met or not built yet.

There are two configurations. signoff/ricflat.toml (kind models) holds every row of the specification and the project's own rows, and simulates trigen from its extracted layout and the other blocks from their schematics. There trigen is Magic's extraction with the units of each matched group as one instance with m and the shorted dummies left out (layout/combine.py, build/layout/trigen_combined.spice), which signoff matches against the schematic. The carrier, steps and model benches run their frequency decks on the analog blocks alone (ricflat_analog in circuit/ricflat.spice, on and onb at the rails, kit inverters for pwmlatch's inputs), because pwmlatch only gates clk; every other whole-circuit bench runs the whole top level. signoff/trigen.toml (kind analog) holds the drawn trigen to DRC, LVS and capacitance extraction, and to its own row on trigen alone.

Other targets: `make netlists` (xschem netlists into build/), `make layout` (build/layout/trigen.gds from layout/trigen.py and the kit's PCells, then `signoff extract` and layout/combine.py), `make rules` (the project's own LU.b and wide-metal spacing script on that GDS), `make layout-picture` (doc/trigen_layout.png), `make symbols` (xschem's make_symbol writes every circuit/*.sym), `make views` (the symbols into build/, which signoff run compares with the committed ones), `make bounce-corners` (the ground-bounce bench with latch low at every corner, whose edge counts CI prints at typical only). Records too long for CI, each kept in doc/: `make steps-full` (the carrier at all 32 codes by transient at a corner, trim step record), `make mismatch` (the untrimmed carrier over 30 fixed-seed samples at typical, mismatch record), `make model-records` (the model bench's block simulations at every corner from -40 to 125 C in 5 C steps, then duty against vctrl, trimmed frequency against temperature and the trim yield over 1,000 model parts, model record). `make model-test` runs the model's self-checking testbench in Icarus, and `make plots` installs matplotlib and writes the datasheet's curves from the records and the last `signoff run` of ricflat.toml. `make crossings` runs each block's shortest bench and the carrier at the crossing corners from a copy of the configuration in build/ and writes the table of the crossings record. `make supply` runs the carrier at 1.08, 1.2 and 1.32 V at every corner and temperature, with six samples at the two worst supply crossings, and writes the supply tables of the crossings record. `make steps-full CORNER=slow AT="--at vdd=1.2 --at temp=27"` runs the 32-code record at another corner, and `make delay-term` reads the records of tt, slow and fast and tabulates the trim's delay term against the worst trimmed error (trim step record).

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
| Icarus Verilog 13 | the carrier model and its testbenches (`iverilog -g2012`, `vvp`) |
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
| ricflat/ | the trim procedure, waveform measurements, the spread of sampled figures and the command benches' helpers |
| signoff/ | the two configurations, the copies of the locked limits and the pending list |
| tests/ | pytest cases, the rule script's test shapes and the model's parameter file (tests/cases/), and the planted faults (tests/faults/) |
| doc/ | datasheet and its plot script, design review, design failures, crossings, mismatch, slope, trim step and model records, and the pictures |

Every leaf schematic is drawn with wires, signal left to right and supplies at top and bottom, with the reason for each size beside the device. The one regular array typed by a script is the bandgap's rows of npn unit instances, written by circuit/generators/bandgap_units.py. The symbols are written by xschem from the schematics. layout/trigen.py reads every device, size and net of trigen from its netlist (build/trigen.spice), so a change of size needs no edit of the layout script, and places them by program until trigen is drawn by hand.
