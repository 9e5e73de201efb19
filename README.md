# Ricflat

Ricflat is a 1 MHz triangle carrier and PWM comparator for the on-chip buck converter of a low-power radio, on IHP SG13G2 (sg13_lv devices, npn13G2, rppd and cap_cmim). One trim at 27 C and 1.2 V sets the frequency. A sloped bandgap output sets the charge current, so the frequency stays near 1 MHz from -40 to 125 C without a second trim.

```
                  vslope               itrim                  vtri
  +-----------+ ---------> +------+ ---------> +--------+ ---------> +---------+
  |  bandgap  |            | vtoi |            | trigen |            | pwmcomp | --> pwm
  +-----------+            +------+            +--------+            +---------+
     ^    |  vh, vl                                ^  |                   ^
     |    +----------------------------------------+  +--> clk            +---- vctrl
     |    |  bias currents to vtoi, trigen and pwmcomp
  +---------+              trim[4:0] --> vtoi
  | startup |
  +---------+
```

The datasheet is doc/datasheet.md: pins, electrical characteristics with their sources, the trim procedure, the carrier model and the layout. The real-number carrier model is model/ricflat.sv, with its testbenches beside it, and benches/model.py writes its parameters from block simulations.

## Results

The figures below are from `.ci/run` on a clean clone of commit a59e6b3 on 2026-12-25, beside a copy of the shared folder and with an empty HOME. `signoff run signoff/ricflat.toml` ended SIGNOFF PASS (spec 32 of 32 rows met, both planted circuit faults caught) and `signoff run signoff/trigen.toml` ended SIGNOFF PASS. `make check` took 1,541 s on 8 cores, and the run printed 173.8 CPU minutes. In the whole-circuit benches trigen is its extracted layout (capacitance only) and the other blocks are their schematics with junction areas and estimated wire loads. The model's rows judge the real-number model, whose parameters come from block simulations at the same corner and temperature with trigen extracted. The rows from bandgap_supply_step_ringing down are the project's own.

| Row | Limit | Worst | Where | Range | Source | Status |
|---|---|---|---|---|---|---|
| function_typical | at least 45, at most 55 % | 47.724 % | tt | 47.724 to 47.724 | trigen extracted, other blocks schematic | met |
| function | at least 45, at most 55 % | 46.514 % | fast temp=125 | 46.514 to 48.557 | trigen extracted, other blocks schematic | met |
| untrimmed_frequency | at least 0.82, at most 1.3 MHz | 0.86255 MHz | slow temp=-40 | 0.86255 to 1.2473 | trigen extracted, other blocks schematic | met |
| untrimmed_frequency_mismatch | at least 0.82, at most 1.3 MHz | 0.85173 MHz | slow temp=-40 sample 1 | 0.85173 to 1.2495 | trigen extracted, other blocks schematic | met |
| trimmed_frequency | at least -3, at most 3 % | 1.0551 % | tt temp=-40 | -0.1005 to 1.0551 | trigen extracted, other blocks schematic | met |
| trimmed_frequency_mismatch | at least -3, at most 3 % | 1.8877 % | slow temp=-40 sample 3 | -0.7804 to 1.8877 | trigen extracted, other blocks schematic | met |
| trimmed_frequency_stretch | at least -2, at most 2 % | 1.0551 % | tt temp=-40 | -0.1005 to 1.0551 | trigen extracted, other blocks schematic | met (stretch) |
| trim_span_down | at least 24 % | 25.792 % | fast temp=125 | 25.792 to 25.808 | trigen extracted, other blocks schematic | met |
| trim_span_up | at least 24 % | 24.178 % | fast temp=125 | 24.178 to 24.192 | trigen extracted, other blocks schematic | met |
| trim_span_down_mismatch | at least 24 % | 25.774 % | tt sample 3 | 25.774 to 25.824 | trigen extracted, other blocks schematic | met |
| trim_span_up_mismatch | at least 24 % | 24.167 % | tt sample 4 | 24.167 to 24.262 | trigen extracted, other blocks schematic | met |
| trim_step | at least 0, at most 2.2 % | 2.0761 % | slow | 1.9349 to 2.0761 | trigen extracted, other blocks schematic | met |
| trim_step_mismatch | at least 0, at most 2.2 % | 2.0398 % | tt sample 3 | 2.0165 to 2.0398 | trigen extracted, other blocks schematic | met |
| duty_drift | at least -1.5, at most 1.5 % | 0.2528 % | slow temp=125 | -0.1198 to 0.2528 | trigen extracted, other blocks schematic | met |
| supply_current | at least 0, at most 180 uA | 146.07 uA | tt | 146.07 to 146.07 | trigen extracted, other blocks schematic | met |
| settling | at least 0, at most 20 us | 2.049 us | tt | 2.049 to 5.9169 | trigen extracted, other blocks schematic | met |
| bandgap_startup | at least 0, at most 10 us | 0 us | tt tramp=10u | 0 to 3.8431 | schematic | met |
| vtoi_phase_margin | at least 55 deg | 67.422 deg | fast temp=125 | 67.422 to 79.296 | schematic | met |
| bandgap_phase_margin | at least 45 deg | 62.215 deg | slow temp=-40 | 62.215 to 74.07 | schematic | met |
| duty_linearity | at least 0, at most 2 % | 0.0057 % | tt temp=-40 | 0.0057 to 0.0717 | model, parameters from block runs with trigen extracted | met |
| model_agreement | at least -1, at most 1 % | 0.2878 % | fast temp=-40 | 0.1565 to 0.2878 | model against the whole circuit, trigen extracted | met |
| bandgap_supply_step_ringing | at least 0, at most 23 % | 0 % | tt temp=125 | 0 to 7.271 | schematic | met |
| bandgap_startup_mismatch | at least 0, at most 10 us | 0 us | tt tramp=10u sample 1 | 0 to 0 | schematic | met |
| vtoi_loop_gain | at least 60 dB | 62.33 dB | fast temp=125 | 62.33 to 77.887 | schematic | met |
| vtoi_error | at least -0.1, at most 0.1 % | 0.031925 % | fast temp=125 | -0.0032975 to 0.031925 | schematic | met |
| charge_source_span | at least 0, at most 1 % | 0.014352 % | slow temp=-40 | 0.014352 to 0.15164 | trigen extracted | met |
| discharge_source_span | at least 0, at most 1 % | 0.10042 % | slow temp=-40 | 0.10042 to 0.33521 | trigen extracted | met |
| charge_source_supply | at least 0, at most 1 % | 0.14827 % | fast temp=125 | 0.14827 to 0.30296 | trigen extracted | met |
| discharge_source_supply | at least 0, at most 1 % | 0.012523 % | fast temp=125 | 0.012523 to 0.173 | trigen extracted | met |
| pwmcomp_duty_error_10 | at least -0.5, at most 0.5 % | -0.25309 % | tt temp=-40 | -0.25309 to -0.050132 | schematic | met |
| pwmcomp_duty_error_50 | at least -0.5, at most 0.5 % | -0.19559 % | tt temp=-40 | -0.19559 to -0.012861 | schematic | met |
| pwmcomp_duty_error_90 | at least -0.5, at most 0.5 % | -0.21321 % | tt temp=-40 | -0.21321 to -0.041316 | schematic | met |
| pwmcomp_duty_error_mismatch | at least -1.5, at most 1.5 % | -1.0177 % | tt sample 5 | -1.0177 to 0.76518 | schematic | met |

Mismatch rows draw six fixed-seed samples at tt, slow and fast (the trim-span and pwmcomp rows at typical). The planted circuit faults are caught in the same run: the start-up injector driven ahead of its inverter by bandgap_startup (20 us), and pwmcomp's nmos tail gate on vss by duty_linearity (2.46% at slow and -40 C). signoff/pending is empty. The untrimmed carrier's mismatch spread, which the trim window needs at 0.65% or less, is 0.507% (30 samples at typical, mismatch record).

trigen alone, extracted (signoff/trigen.toml): DRC has no error in the kit's deck, LVS matches, the block is 117,980 um2 with 2,253 fF of wiring, and the planted layout fault (a missing Via1 on every gate) is caught by LVS. trigen_frequency (at least 0.82, at most 1.30 MHz) reads 0.927 to 1.121 MHz over the three corners at -40, 27 and 125 C, fed the code-16 current of the 32-code record (4.75 uA), in the same run.

## Running it

On a fresh machine with the tools below, from the project's root:

    make sim      # the whole circuit at typical: duty, supply current and carrier frequency
    make check    # pytest, the model's testbench, the layout rule script, then signoff run on every configuration in signoff/

`make check` is the test command. `.ci/run` installs pytest and the klayout module, checks that every tool below is on the path, runs `make check`, prints the CPU minutes of the run and prints signoff/pending. `signoff` is a required tool, and only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists what is not met or not built yet.

There are two configurations. signoff/ricflat.toml (kind models) holds every row of the specification and the project's own rows, and simulates trigen from its extracted layout and the other blocks from their schematics. signoff/trigen.toml (kind analog) holds the drawn trigen to DRC, LVS and capacitance extraction, and to its own row on trigen alone.

Other targets: `make netlists` (xschem netlists into build/), `make layout` (build/layout/trigen.gds from layout/trigen.py and the kit's PCells), `make rules` (the project's own LU.b and wide-metal spacing script on that GDS), `make layout-picture` (doc/trigen_layout.png), `make schematics` (rewrites the generated schematics from circuit/generators/), `make symbols` (xschem's make_symbol writes every circuit/*.sym), `make views` (the generated schematics and symbols into build/, which signoff run compares with the committed ones). Records too long for CI, each kept in doc/: `make steps-full` (the carrier at all 32 codes by transient, trim step record), `make mismatch` (the untrimmed carrier over 30 fixed-seed samples at typical, mismatch record), `make model-records` (the model bench's block simulations at every corner from -40 to 125 C in 5 C steps, then duty against vctrl, trimmed frequency against temperature and the trim yield over 1,000 model parts, model record). `make model-test` runs the model's self-checking testbench in Icarus, and `make plots` installs matplotlib and writes the datasheet's curves from the records and the last `signoff run` of ricflat.toml. `make crossings` runs each block's shortest bench and the carrier at the crossing corners from a copy of the configuration in build/ and writes the table of the crossings record.

## Tools

| Tool | Use |
|---|---|
| signoff | the sign-off command (`signoff run`, `signoff sim`, `signoff extract`); required |
| ngspice 45 | every simulation, with the kit's OSDI models |
| xschem | netlists the leaf schematics, with the kit's xschemrc |
| KLayout (Python module) | draws the trigen layout from the kit's PCells, the rule script and the layout picture |
| Magic and Netgen | extraction and LVS, run by signoff |
| IHP SG13G2 kit under $PDK_ROOT | models, PCells, DRC deck, xschem symbols and the sg13g2_inv_1 load cell |
| Python 3 with pytest | trim procedure, measurements, command benches and their tests |
| Icarus Verilog 13 | the carrier model and its testbenches (`iverilog -g2012`, `vvp`) |
| matplotlib | the datasheet's curves, installed by `make plots` only |
| GNU make | builds and runs everything |

## Files

| Folder | Contents |
|---|---|
| circuit/ | leaf schematics and symbols (bandgap, startup, vtoi, trigen, pwmcomp) and the hand-written top level ricflat.spice |
| circuit/generators/ | the scripts that write vtoi.sch, trigen.sch and pwmcomp.sch as columns of devices joined by net labels, and the npn unit rows of bandgap.sch |
| layout/ | the trigen layout script, the rule script and the layout picture script |
| benches/ | ngspice decks and the command benches, among them the model bench |
| model/ | the real-number carrier model and its testbenches |
| ricflat/ | the trim procedure, waveform measurements, the spread of sampled figures and the command benches' helpers |
| signoff/ | the two configurations, the copies of the locked limits and the pending list |
| tests/ | pytest cases, the rule script's test shapes and the model's parameter file (tests/cases/), and the planted faults (tests/faults/) |
| doc/ | datasheet and its plot script, design review, design failures, crossings, mismatch, slope, trim step and model records, and the pictures |

startup.sch is hand-written, and so is bandgap.sch except its rows of npn unit instances, a regular array that circuit/generators/bandgap_units.py types out. vtoi.sch, trigen.sch and pwmcomp.sch are written by the scripts in circuit/generators/, and each says so in a text line. They are not regular arrays, which is all that the specification lets a script write, so they stand in signoff/pending until they are redrawn by hand. The symbols are written by xschem from the schematics. layout/trigen.py takes every device, size and net of trigen from its generator, so a change of size needs no edit of the layout script.
