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

## Results

The figures below are from `signoff run signoff/ricflat.toml`, run by .ci/run in a clean clone on 2026-12-25 (SIGNOFF OPEN, 13 minutes on 8 cores). Every figure is from the schematic netlists with estimated wire loads; no block is laid out yet. Rows not measured stand in signoff/pending. The last six rows are the project's own.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| function_typical | at least 45, at most 55 % | 48.919 % | tt | 48.919 to 48.919 | met on the schematic |
| function | at least 45, at most 55 % | 46.219 % | slow temp=-40 | 46.219 to 49.791 | met on the schematic |
| untrimmed_frequency | at least 0.82, at most 1.3 MHz | 0.84017 MHz | slow temp=125 | 0.84017 to 1.2669 | met on the schematic |
| untrimmed_frequency_mismatch | at least 0.82, at most 1.3 MHz | 0.93097 MHz | tt temp=125 sample 5 | 0.93097 to 1.1102 | met on the schematic |
| trimmed_frequency | at least -3, at most 3 % |  |  |  | not measured |
| trimmed_frequency_mismatch | at least -3, at most 3 % |  |  |  | not measured |
| trimmed_frequency_stretch | at least -2, at most 2 % |  |  |  | not measured (stretch) |
| trim_span_down | at least 24 % | 25.688 % | fast temp=125 | 25.688 to 25.702 | met on the schematic |
| trim_span_up | at least 24 % | 24.079 % | fast temp=125 | 24.079 to 24.096 | met on the schematic |
| trim_span_down_mismatch | at least 24 % | 25.676 % | tt sample 4 | 25.676 to 25.743 | met on the schematic |
| trim_span_up_mismatch | at least 24 % | 24.066 % | tt sample 5 | 24.066 to 24.129 | met on the schematic |
| trim_step | at least 0, at most 2.2 % | 2.1299 % | slow | 2.004 to 2.1299 | met on the schematic |
| trim_step_mismatch | at least 0, at most 2.2 % | 2.1091 % | tt sample 4 | 2.0653 to 2.1091 | met on the schematic |
| duty_drift | at least -1.5, at most 1.5 % | -0.3764 % | slow temp=-40 | -0.3764 to 0.2532 | met on the schematic |
| supply_current | at least 0, at most 180 uA | 127.56 uA | tt | 127.56 to 127.56 | met on the schematic |
| settling | at least 0, at most 20 us | 3.3863 us | fast | 3.3863 to 7.635 | met on the schematic |
| bandgap_startup | at least 0, at most 10 us | 0 us | tt tramp=10u | 0 to 0.30405 | met on the schematic |
| vtoi_phase_margin | at least 55 deg | 68.627 deg | fast temp=-40 | 68.627 to 78.489 | met on the schematic |
| bandgap_phase_margin | at least 45 deg | 66.184 deg | fast temp=-40 | 66.184 to 80.819 | met on the schematic |
| duty_linearity | at least 0, at most 2 % |  |  |  | not measured |
| model_agreement | at least -1, at most 1 % |  |  |  | not measured |
| bandgap_supply_step_ringing | at least 0, at most 23 % | 0 % | tt temp=27 | 0 to 0.108 | met on the schematic |
| bandgap_startup_mismatch | at least 0, at most 10 us | 0 us | tt tramp=10u sample 1 | 0 to 0 | met on the schematic |
| charge_source_span | at least 0, at most 1 % | 0.015547 % | tt temp=27 | 0.015547 to 0.11945 | met on the schematic |
| discharge_source_span | at least 0, at most 1 % | 0.16498 % | slow temp=-40 | 0.16498 to 0.57849 | met on the schematic |
| charge_source_supply | at least 0, at most 1 % | 0.2067 % | fast temp=-40 | 0.2067 to 0.44332 | met on the schematic |
| discharge_source_supply | at least 0, at most 1 % | 0.035654 % | fast temp=-40 | 0.035654 to 0.22377 | met on the schematic |

The trimmed-frequency rows need the extracted trigen netlist and are not measured. On the schematic, the carrier bench's trimmed_error_schematic_pct was -0.19 to +1.90% over the corners and -1.81 to +1.81% over the six mismatch samples in the same run. Before trim, the six mismatch samples spread the carrier by about 5% (one sigma), and the bandgap outputs alone by about 3% in the bandgap_startup_mismatch samples. Over temperature the trimmed error of one sample moves by 2.7 points, so mismatch drift is the largest term left for the corners to close.

## Running it

On a fresh machine with the tools below, from the project's root:

    make sim      # the whole circuit at typical: duty, supply current and carrier frequency
    make check    # pytest, the layout rule script, then signoff run on every configuration in signoff/

`make check` is the test command. `.ci/run` installs pytest and the klayout module, runs `make check`, prints the CPU minutes of the run and prints signoff/pending. `signoff` is a required tool, and only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists what is not met or not built yet.

There are two configurations. signoff/ricflat.toml (kind models) holds every row of the specification and the project's own rows, and simulates trigen from its extracted layout and the other blocks from their schematics. signoff/trigen.toml (kind analog) holds the drawn trigen to DRC, LVS and capacitance extraction, and to its own row on trigen alone.

Other targets: `make netlists` (xschem netlists into build/), `make layout` (build/layout/trigen.gds from layout/trigen.py and the kit's PCells), `make rules` (the project's own LU.b and wide-metal spacing script on that GDS), `make layout-picture` (doc/trigen_layout.png), `make schematics` (rewrites the generated schematics from circuit/generators/), `make symbols` (xschem's make_symbol writes every circuit/*.sym), `make views` (the generated schematics and symbols into build/, which signoff run compares with the committed ones). Records too long for CI, each kept in doc/: `make steps-full` (the carrier at all 32 codes by transient, trim step record), `make mismatch` (the untrimmed carrier over 30 fixed-seed samples at typical, mismatch record). The crossing corners are run from a scratch copy of the configuration, and their results are in the crossings record.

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
| GNU make | builds and runs everything |

## Files

| Folder | Contents |
|---|---|
| circuit/ | leaf schematics and symbols (bandgap, startup, vtoi, trigen, pwmcomp) and the hand-written top level ricflat.spice |
| circuit/generators/ | the scripts that write vtoi.sch, trigen.sch and pwmcomp.sch, which are regular arrays of devices |
| layout/ | the trigen layout script, the rule script and the layout picture script |
| benches/ | ngspice decks and the command benches |
| ricflat/ | the trim procedure, waveform measurements, the spread of sampled figures and the command benches' helpers |
| signoff/ | the two configurations, the copies of the locked limits and the pending list |
| tests/ | pytest cases, the rule script's test shapes (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | design review, design failures, crossings, mismatch, slope, trim step records and the layout picture |

bandgap.sch and startup.sch are hand-written. vtoi.sch, trigen.sch and pwmcomp.sch are written by the scripts in circuit/generators/, and each says so in a text line. The symbols are written by xschem from the schematics. layout/trigen.py takes every device, size and net of trigen from its generator, so a change of size needs no edit of the layout script.
