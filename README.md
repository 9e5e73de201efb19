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

RESULTS

## Running it

On a fresh machine with the tools below, from the project's root:

    make sim      # the whole circuit at typical: duty, supply current and carrier frequency
    make check    # pytest, then signoff run on every configuration in signoff/

`make check` is the test command. `.ci/run` installs pytest, runs `make check` and prints signoff/pending. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists what is not met or not built yet.

Other targets: `make netlists` (xschem netlists into build/), `make schematics` (rewrites the generated schematics from circuit/generators/), `make symbols` (xschem's make_symbol writes every circuit/*.sym), `make steps-full` (the carrier at all 32 codes by transient, outside CI, kept in doc/trim_steps.md).

## Tools

| Tool | Use |
|---|---|
| signoff | the sign-off command (`signoff run`, `signoff sim`); required |
| ngspice 45 | every simulation, with the kit's OSDI models |
| xschem | netlists the leaf schematics, with the kit's xschemrc |
| IHP SG13G2 kit under $PDK_ROOT | models, xschem symbols and the sg13g2_inv_1 load cell |
| Python 3 with pytest | trim procedure, measurements, command benches and their tests |
| GNU make | builds and runs everything |

## Files

| Folder | Contents |
|---|---|
| circuit/ | leaf schematics and symbols (bandgap, startup, vtoi, trigen, pwmcomp) and the hand-written top level ricflat.spice |
| circuit/generators/ | the scripts that write vtoi.sch, trigen.sch and pwmcomp.sch, which are regular arrays of devices |
| benches/ | ngspice decks and the command benches |
| ricflat/ | the trim procedure, waveform measurements and the command benches' helpers |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | pytest cases and the planted fault (tests/faults/) |
| doc/ | design review, design failures, the slope calculation and the trim step record |

bandgap.sch and startup.sch are hand-written. vtoi.sch, trigen.sch and pwmcomp.sch are written by the scripts in circuit/generators/, and each says so in a text line. The symbols are written by xschem from the schematics.
