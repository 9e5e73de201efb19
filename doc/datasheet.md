# Ricflat: 1 MHz triangle carrier and PWM comparator

Ricflat generates the 1 MHz triangle carrier of an on-chip buck converter and compares it with the converter's control voltage to give the PWM signal. It is built on IHP SG13G2 with sg13_lv devices, npn13G2, rppd resistors and one cap_cmim capacitor, for a supply of 1.08 to 1.32 V and a junction temperature of -40 to 125 C. One trim at 27 C and 1.2 V sets the frequency. The charge current is set by a bandgap output with a designed temperature slope, which cancels the drift of the rppd resistor and of the comparator delays, so the frequency stays within 3% of 1 MHz over temperature without a second trim.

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

| Block | Function |
|---|---|
| bandgap | current-mode bandgap on npn13G2 (1:30, 24 unit instances). Gives the flat window thresholds vh and vl through an rppd string, the sloped voltage vslope and the bias currents |
| startup | injects current into the bandgap core until its replica transistor conducts, and draws nothing afterwards |
| vtoi | two-stage Miller op-amp that forces vslope across an rppd resistor; PMOS legs on its gate line form the 5-bit trim DAC, which sources itrim |
| trigen | ramp capacitor (one cap_cmim), matched charge and discharge sources mirrored from itrim, window comparators at vh (NMOS input) and vl (PMOS input), SR latch and clk buffer |
| pwmcomp | continuous-time comparator with complementary input pairs, gain stage and output buffer |
| pwmlatch | 130 transistors of static CMOS: the latch and mode select behind pwmcomp, the flip-flops that hold en and latch over to the next clk fall, the wake counter, and the output gates of pwm and clk |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | digital input | high runs the IP, low turns it off (see Modes); CMOS levels |
| latch | digital input | low gives the comparator's pwm, high one rise and one fall of pwm in each period (see Modes); sampled at each clk fall |
| vctrl | analog input | control voltage from the error amplifier; the useful range is the triangle's span, about 0.35 to 0.75 V |
| trim4 to trim0 | digital input | static trim code, CMOS levels, trim4 the most significant bit; 16 (10000b) is the code before trim |
| pwm | digital output | high while vctrl is above vtri; low while asleep and until the wake counter has counted; rated for a kit inverter (sg13g2_inv_1) and 20 fF of wire |
| clk | digital output | carrier clock, high while the ramp capacitor charges; held low as pwm is; rated for a kit inverter and 20 fF of wire |

The top level is circuit/ricflat.spice (subcircuit ricflat, pins in the order vdd, vss, en, latch, vctrl, trim4 to trim0, pwm, clk). The trim inputs drive CMOS gates only and must be held at the rails, also while en is low.

## Operation

The charge current I charges the ramp capacitor C from vl to vh, and an equal current discharges it again. Each window comparator reacts after its delay, so the ramp runs on past both thresholds, and the period is

    T = C (vh - vl) (1 / I_charge + 1 / I_discharge) + td_h (1 + I_charge / I_discharge) + td_l (1 + I_discharge / I_charge)

which is 2 C (vh - vl) / I + 2 (td_h + td_l) for equal currents. vh and vl are a resistor ratio times the bandgap's flat voltage. I = vslope / R, with R of rppd, and vslope rises with temperature by about as much as R, so the first term stays flat. The trim code scales I through itrim = I_unit (46 + code).

pwm is high while vctrl is above vtri, so the duty cycle is (vctrl - vmin) / (vmax - vmin) to first order, where vmin and vmax are the triangle's peaks. pwmcomp's offset and its rise and fall delays move the duty by a few tenths of a point.

## Modes

| en | latch | Mode | pwm | clk |
|---|---|---|---|---|
| low | either | asleep: every branch off, supply current 0.014 uA at tt and 27 C | low | low |
| high | low | running, continuous-time: pwm follows the comparator | comparator output | carrier clock |
| high | high | running, latched: one rise while clk is low and one fall while clk is high | latch output | carrier clock |

While en is low every block is off: the bandgap's mirror gates are held at vdd, each bias gate is held at its off rail, trigen rests in the discharge state with vtri at vss, and every node that drives a CMOS gate is held at a rail. pwm and clk are driven low by static gates, and vctrl and the trim inputs draw no current. Inside the IP the blocks are enabled by on, which is en held over to the carrier's next clk fall.

When en rises with the supply up, the start-up circuit starts the bandgap core exactly as after a supply ramp. A wake counter in pwmlatch is released on the first clk rise after the core runs and then counts three clk falls, so pwm and clk leave the IP from a clk fall after the carrier has run whole periods, and no pulse shorter than a period's share of vctrl reaches the pins. The carrier is within 3% of its final period 10.9 us after en rises at worst (slow, code 0), 5.5 us at tt with code 31, and 4.3 to 7.8 us after an en low of 2 us, over the three corners at codes 0 and 31 (CI).

When en falls while the carrier runs, a pwm pulse in progress ends at its own vctrl crossing, en is sampled at the next clk fall, and pwm and clk then stay low while the blocks turn off. When en falls just after a clk fall, on stays high until the next clk fall, so a whole pwm pulse still starts and ends. pwm is therefore low within (1 + x) T / 2 of en falling, where T is the carrier period and x is vctrl's place in the span: 0.75 of a period at mid-scale and one period at the top of the span. It exceeds 1 us only with vctrl near the top of the triangle on a part trimmed low. An en low pulse shorter than the time to the next clk fall is not seen.

latch is sampled with the wake counter at each clk fall, so the mode changes only where both outputs are low. In latched mode the latch is set only while clk is low and the comparator is high, and reset only while clk is high and the comparator is low, so comparator chatter in between cannot reach pwm. Within a few millivolts of vh (the comparator delays times the ramp slope) pwm stays high through a period, and as close to vl no pulse leaves.

### Grounds

A buck converter's switch current returning through a pad that the IP shares moves the IP's vss at each pwm edge, and vtri, referred to that vss, crosses a vctrl referred to the board back and forth. With a 1.2 ohm shared pad, a switch sinking about 25 mA and 30 mV of bounce, the continuous-time pwm makes 14 edges in each carrier period at tt, 84 of them pulses or gaps shorter than 20 ns over six periods (bounce_continuous, CI), and 10 edges in each period at slow and at fast, with 44 and 64 such pulses or gaps over five and seven periods (`make bounce-corners` on commit 6176415), which a power stage would follow. With latch high the same bench gives exactly two edges in every period at every corner (bounce, CI). The IP's vss should have a pad of its own, away from the power ground, and latch should be high wherever the grounds share a pad or a bond wire.

## Electrical characteristics

The figures hold over vdd 1.08 to 1.32 V and -40 to 125 C at the corners named, with pwm and clk each loaded by a kit inverter and 20 fF, vctrl through 10 kohm, and the trim inputs through 1 kohm. The corners are tt (1.2 V), slow (ss transistors, worst-case resistor and capacitor, 1.08 V) and fast (ff transistors, best-case passives, 1.32 V), each at -40, 27 and 125 C. Samples are six fixed-seed mismatch draws at each of the three corners unless the table says otherwise.

The source column says what was simulated. E: the whole circuit with trigen from its extracted layout (capacitance only, the units of each matched group combined) and the other blocks from their schematics with junction areas and estimated wire loads. A: the analog blocks alone (the top level less pwmlatch, with kit inverters for its inputs), as in E otherwise. S: schematic only. H: by hand from the circuit's timing (modes plan), with no run behind it. M: the real-number model (model/ricflat.sv) with its parameters from block simulations at the same corner and temperature. The run column names the run. CI: the clean-clone `.ci/run` named in the README's results. MR: `make model-records` (doc/model_records.md). MM: `make mismatch` (doc/mismatch.md). SF: `make steps-full` (doc/trim_steps.md). SU: `make supply` (doc/crossings.md). CR: `make crossings` (doc/crossings.md). The MR lines and the model's records were made on the design of commit e8fb376, before the supply work, and were not run again on the present design.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Supply current | code 16, vctrl 0.55 V, en high; typical at tt, 1.2 V, 27 C | 112.8 | 132.7 | 157.7 | uA | E | CI |
| Carrier frequency before trim | code 16; typical at tt, 27 C | 0.849 | 1.021 | 1.245 | MHz | A | CI |
| Carrier frequency before trim, samples | code 16, six samples at each corner | 0.842 | | 1.245 | MHz | A | CI |
| Carrier change over the supply | code 16, 1.08 to 1.32 V, every corner and temperature | 0.39 | | 0.91 | % | E | SU |
| Mismatch spread before trim | code 16, tt, 27 C, 30 samples, one sigma | | 0.926 | | % | E | MM |
| Frequency error after trim | one trim at 27 C and 1.2 V, against 1 MHz | -0.20 | | +0.70 | % | A | CI |
| Frequency error after trim, both supply ends | 1.08 and 1.32 V, every corner at -40 and 125 C | -0.20 | | +1.12 | % | A | CI |
| Frequency error after trim, 1.08, 1.2 and 1.32 V | every corner at -40, 27 and 125 C | -1.30 | | +0.96 | % | E | SU |
| Frequency error after trim, samples | six samples at each corner | -1.47 | | +0.75 | % | A | CI |
| Frequency error after trim, samples at the supply crossings | six samples at ff, 1.08 V, 125 C and at ss, 1.32 V, 125 C | -1.27 | | +1.38 | % | E | SU |
| Frequency error after trim, model | every 5 C from -40 to 125 C, three corners | -1.19 | | +0.83 | % | M | MR |
| Parts within 2% after trim, model | 1,000 parts a corner, mismatch sigma 0.507%, worst over -40 to 125 C | 100 | | | % | M | MR |
| Trim span down | code 0 against code 16 | 25.78 | | | % | E | CI |
| Trim span up | code 31 against code 16 | 24.15 | | | % | E | CI |
| Largest step between adjacent codes | fit of five codes at each corner | | | 2.038 | % | A | CI |
| Largest step between adjacent codes | all 32 codes by transient, tt, ss and ff at 27 C and 1.2 V | | | 2.024 | % | E | SF |
| Duty span | vctrl 0.45 to 0.65 V | 47.4 | 48.0 | 48.3 | points | E | CI |
| Duty at mid-scale, drift | against 27 C, vctrl at the middle of the peaks | -0.04 | | +0.47 | points | E | CI |
| Duty departure from a straight line | vctrl 10 to 90% of the span, 17 levels | | 0.005 | 0.076 | points | M | CI |
| Model frequency against the transistors | code 16, each corner and temperature | +0.24 | | +0.45 | % | M and A | CI |
| Model frequency against the transistors, trimmed | trimmed code, each corner and temperature | +0.08 | | +0.61 | % | M and A | CI |
| pwmcomp duty error | 1 MHz triangle, vctrl at 10, 50 and 90% | -0.22 | | -0.01 | points | S | CI |
| pwmcomp duty error, samples | vctrl at 50%, six samples at tt | -1.14 | | +0.43 | points | S | CI |
| Triangle peaks | tt, 27 C (model of the block runs) | | 0.343 to 0.760 | | V | M | MR |
| Window comparator delays td_h, td_l | tt, 27 C, code 16, from the trigen transient | | 16.0, 23.2 | | ns | E | CI |
| Settling after a 10 us supply ramp | to within 3% of the final frequency, from the end of the ramp | 2.89 | | 8.10 | us | E | CI |
| Settling after a 10 us supply ramp, codes 0 and 31 | as above | 1.98 | | 10.60 | us | E | CI |
| Bandgap start-up | 1 us, 10 us and 1 ms supply ramps | | | 4.04 | us | S | CI |
| vtoi loop phase margin | fb/vr loop, Tian's method | 67.4 | | | deg | S | CI |
| vtoi loop gain at dc | | 62.8 | | | dB | S | CI |
| Bandgap loop phase margin | vamp/vg loop | 61.6 | | | deg | S | CI |
| Bandgap loop gain at dc | vamp/vg loop | 30.7 | | | dB | S | CI |
| Charge and discharge sources, change over 0.35 to 0.75 V | | | | 0.15, 0.47 | % | E | CI |
| Charge and discharge sources, change over 1.08 to 1.32 V | vtri at 0.55 V | | | 0.20, 0.05 | % | E | CI |
| Discharge mirror ratio, change from 27 C | vtri at 0.55 V | -0.05 | | +0.09 | % | E | CI |
| Supply current asleep | en low, 20 to 25 us after a stop or a supply ramp; typical at tt, 27 C | | 0.014 | 1.21 | uA | E | CI |
| Wake-up time | en rising with the supply up, to within 3% of the final period, codes 0 and 31 | 5.47 | | 10.92 | us | E | CI |
| Wake-up time after 2 us asleep | as above | 4.33 | | 7.79 | us | E | CI |
| pwm low after en falls | vctrl 0.55 V (mid-scale), en falling at any place in the period; CI read 0 to 0.26 us from one en fall at each corner and code, which an en fall just after a clk fall exceeds | 0 | | 0.75 | periods | H | none |
| Current into vctrl and the trim inputs asleep | sum of magnitudes | | | 0.55 | nA | E | CI |
| Pulses or gaps under 20 ns at wake-up and power-up | pwm and clk, codes 0, 16 and 31 | | 0 | | | E | CI |
| pwm edges a period, latch high, shared ground pad | 1.2 ohm pad, 24.5 to 32.9 mV of bounce, every corner | 2 | | 2 | | E | CI |
| pwm edges a period, latch low, shared ground pad | as above; 14 at tt (CI), 10 at slow and fast (`make bounce-corners`) | 10 | 14 | 14 | | E | CI |
| Duty in latch mode less comparator mode | 25, 50 and 75% of a 1 MHz triangle, every corner | | | 0.008 | points | S | CI |
| Bandgap wake-up | vh settled after en rises | 3.46 | | 4.05 | us | S | CI |

The mismatch spread before trim is 0.926% (MM), above the 0.65% that the budget of the untrimmed window allows, and this stands open in signoff/pending. The readings at 27 C and 1.2 V lie 4.1% above 0.82 MHz at slow (0.854 MHz) and 4.7% below 1.30 MHz at fast (1.239 MHz), 4.5 and 5.0 sigma of that spread (CI). The six samples at each corner fall inside the window and meet the trimmed limit. On the model of the earlier design (spread 0.507%), no part of 1,000 at any corner is refused at trim, and every part stays within 2% from -40 to 125 C (MR).

At the crossings outside CI (slow and hot, fast and hot at 1.08 V, fast and cold at 1.08 V, each process against the other extreme of the passives, sf and fs), every block's own rows hold and the carrier after trim reads -0.72 to +0.96%, and -0.89 to +1.02% with both supply ends at the same temperatures (CR, on the design of commit 6dbbd34). sf, fs and the two crossed-passive corners were run at 27 C only, and at fs, 125 C and 1.08 V the trimmed carrier is outside 2%, though within 3% (crossings record). Over 1.08, 1.2 and 1.32 V at every corner and temperature it reads -1.30 to +0.96%, and the untrimmed carrier moves 0.39 to 0.91% over the supply, more than the 0.4% that the design budget gives it (SU).

## Trim procedure

The part is read once, at code 16, 27 C and 1.2 V. ricflat/trim.py maps the measured frequency f_m to the code:

    a = (46 + 16) (1 / f_m - b)
    code = round(a / (1 / 1 MHz - b) - 46)

where b = 80 ns is the part of the period that does not scale with itrim (the delay term of T = a / I + b). It was chosen from 32-code records at tt, ss and ff as the value with the smallest worst trimmed error over parts within 2% of each corner (SF). `python3 -m ricflat.trim 1.0229e6` prints the code (14 for that reading). A reading outside 0.82 to 1.30 MHz, a reading that is missing, not a number or not positive, and a result outside 0 to 31 are refused with an error and a non-zero exit, never clamped. The code is written once per part and held over supply and temperature.

## Carrier model

model/ricflat.sv is a real-number SystemVerilog model of the carrier and modulator for Icarus Verilog (`iverilog -g2012`). It integrates dv/dt = I(v) / C on each ramp, with the charge and discharge currents tabulated against vtri, turns the ramp td_h after vtri crosses vh and td_l after it crosses vl, with each delay on a line against the trim current through its values at code 16 and at the trimmed code (the comparators answer a steeper ramp in another time), and switches pwm after pwmcomp's rise or fall delay once vtri crosses vctrl plus pwmcomp's offset, both tabulated against vctrl. The trim code and the spread legs scale both currents by (44 + n + code) / (46 + 16), where n is the number of legs on (two at rest, which gives (46 + code) / (46 + 16)).

| Port | Type | Description |
|---|---|---|
| en | input logic | high runs the carrier; low stops it and holds pwm and clk low |
| latch | input logic | high selects the latched pwm |
| trim[4:0] | input logic | trim code |
| vctrl | input real | control voltage, V |
| legs[3:0] | input logic | spread legs steered into itrim; 1100 at rest |
| pwm | output logic | PWM output |
| clk | output logic | high while the ramp charges |
| ready | output logic | high once the wake counter has run, as pwmlatch's ready |
| vtri | output real | ramp voltage, V |

The model reads its parameters at time 0 from the file given by `+ricflat_parameters=PATH`. The reader is in model/ricflat_parameters.svh, which the model includes, so every compile of the model names model/ as an include folder (`iverilog -g2012 -I model`). A missing file, key, table row or number stops the simulation with an error. The file is written by the model bench (benches/model.py), never by hand:

| Key | Content | From |
|---|---|---|
| sources | vtri, charge current, discharge current at code 16, 0.30 to 0.80 V in 10 mV steps | dc sweep of trigen's sources fed by bandgap and vtoi |
| capacitance_f | ramp capacitance, including the wiring and the comparators' inputs | the same currents against the ramp's rise and fall times between 10 and 90% of the window in a short trigen transient |
| threshold_high_v, threshold_low_v | vh and vl | operating point of the bandgap |
| delay_high_s, delay_low_s | delay from crossing a threshold to the ramp's turn | the time the ramp spends beyond each threshold in the trigen transient |
| comparator | vctrl, offset, rise delay, fall delay at 17 levels over the triangle's span | dc sweeps of pwmcomp (offset) and a transient at the carrier's slopes (delays) |
| fixed_units, untrimmed_code, trim_code | 46, 16, and the code that the trim procedure gives | the trim procedure |

The model bench runs these block simulations at each corner and temperature of the sign-off, writes the file, runs the self-checking testbench model/tb_ricflat.sv on it, and runs the whole circuit at code 16 and at the trimmed code for the two frequencies that the model is compared with. Each window comparator's delay is measured twice, from trigen transients at the code-16 current and at the trimmed code's current (code 31 where the trimmed code is 16), and the model places each delay on the line through the two against the trim current. At tt and 27 C the model runs at 1.0264 MHz against 1.0229 MHz on the transistors at code 16 (+0.35%), and at 0.9960 MHz against 0.9927 MHz at the trimmed code 14 (+0.33%) (CI). The testbench checks the model's frequency at code 16 and at the trimmed code against the period that it integrates from the file's tables, the duty at 25, 50 and 75% of the span against the duty integrated from the tables, and that pwm and clk are never unknown. `make model-test` runs it on tests/cases/model/parameters_tt_27.txt, a file that the model bench wrote at tt and 27 C. model/tb_yield.sv runs a list of model parts (current factor and trim code) in one simulation, for the yield record.

## Spread spectrum (in progress)

The spread option is planned in doc/spread.md. With pin spread high, four one-unit legs of vtoi's DAC step the charge current through the levels 2, 3, 4, 3, 2, 1, 0, 1 units above a fixed leg two units shorter than today's, ten carrier periods a level, so the current moves by plus and minus two units (3.2% at code 16) about the trimmed value and the mean frequency stays within 0.2% of spread low. Only the logic is built so far: the legs, the spread pin at the top level and the spectrum record are not, and the frequency rows above are judged with spread low.

The logic (logic/spread.sv) holds a two-stage synchroniser for spread, a period count and a 4-bit Johnson state that drives the legs directly, reset to 1100 while pwmlatch's ready is low. Through the kit's stock OpenROAD flow at a 500 ns clock with a 5% derate it has 62 standard cells of 1,007 um2, no routing violation, and a worst slack of 0.433 ns at the slow corner and 0.145 ns at the fast one, both set by hold (CI). Its testbench around the carrier model finds no failed check and no unknown output (CI).

## Layout

trigen is drawn by layout/trigen.py from the kit's PCells and is 119,412 um2. The charge and discharge mirrors and each comparator's input pair are placed in common-centroid groups with dummies, the ramp capacitor is one cap_cmim, and substrate ties meet LU.b. It has no DRC error in the kit's deck, matches its schematic in LVS, and carries 2,135 fF of wiring after capacitance extraction (signoff/trigen.toml, CI). Fed the code-16 current alone (4.75 uA), it runs at 0.890 to 1.106 MHz over the three corners. The script places and routes the block by program, and it is to be redrawn at explicit coordinates (signoff/pending).

![trigen layout](trigen_layout.png)

## Typical curves

The curves are written by doc/plots.py (`make plots`) from the records named under each one and from the sign-off run of CI. They were drawn on the design before the supply work (CI run of commit a59e6b3 and the records of that design) and were not drawn again for the present one, whose figures are in the table above.

![trimmed frequency error against temperature](plot_temperature.png)

Frequency error after the one trim, against temperature, on the model at every 5 C (lines, MR) and on the transistors with trigen extracted (points, CI). Each is trimmed from its own reading. At tt the model reads 0.2% higher than the transistors (1.0241 against 1.0221 MHz), which lies on the other side of a rounding point of the trim, so the model takes code 14 and the transistors code 15.

![frequency against trim code](plot_trim_codes.png)

Carrier frequency at each trim code, tt, 1.2 V, 27 C (SF).

![duty against vctrl](plot_duty.png)

Duty cycle against vctrl at 27 C on the model (lines, MR) and on the transistors at 0.45, 0.55 and 0.65 V (points, the top bench of CI). Below, the model's departure from the straight line through its duty at 10 and 90% of the span.

![start-up](plot_startup.png)

Carrier frequency period by period after a 10 us supply ramp from 0 V, at each corner (the startup bench of CI).

## Records

| Record | Make target | Document |
|---|---|---|
| duty against vctrl in 1% steps, trimmed frequency against temperature in 5 C steps, trim yield over 1,000 model parts | `make model-records` | model_records.md |
| all 32 trim codes by transient | `make steps-full` | trim_steps.md |
| untrimmed frequency over 30 samples | `make mismatch` | mismatch.md |
| crossing corners | `make crossings` | crossings.md |
