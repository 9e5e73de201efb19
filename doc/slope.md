# Temperature slope of vslope

The carrier period is

    T = 2 C (vh - vl) / I + b,    I = k vslope / R

where R is the rppd resistor of vtoi, k the DAC ratio at the chosen code and b the delay term. The window vh - vl is a resistor ratio times the flat bandgap output, so it is flat to first order. The period is flat in temperature when

    TC(vslope) = TC(R) + TC(C) + (b / (T - b)) TC(b)

## How vslope is made

vslope is the voltage across R4 (rppd) carried by two PMOS copies in the bandgap:

| Device | Current | Share of vslope at 27 C |
|---|---|---|
| M14 (65.28/8 um, four fingers, gate vg) | core current, Vflat / R of rppd | 1 - x, flat |
| M15 (3.24/8 um, gate sense) | replica npn current, dVBE / R1 | x, proportional to absolute temperature |

Both currents are set by rppd resistors in the core, so R4 times either of them is a resistor ratio times a voltage. The flat part keeps the TC of Vflat (near zero) and the PTAT part has 1 / T0, which is 3340 ppm/K at 27 C. The slope of vslope is therefore

    TC(vslope) = x / T0

and the ratio of M15 to M14 sets x. The sizes in the table are those of the present netlist; the sections below give the sizes of each earlier step.

## First estimate

The kit's rppd has TC1 = +170 ppm/K in its body (the contact part has -950 ppm/K but is a small share of a 0.5 um wide, 200 um long resistor), cap_cmim has +3.6 ppm/K, and b is about 1% of the period with a TC of a few thousand ppm/K, which adds a few tens of ppm/K. The first cut aimed at +186 ppm/K, which is x = 0.056 and gave M15 0.62 um beside M14 4 um.

## Correction from simulation

The top bench at the three corners (signoff sim, top, each corner at -40, 27 and 125 C) showed the carrier at code 16 rising with temperature by about 79 ppm/K at typical, 37 ppm/K at slow and 112 ppm/K at fast. The first estimate was therefore about 60 ppm/K too steep on the average of the corners. The estimate leaves out rppd TC2 and the contact share, the temperature behaviour of the narrow M15 against its diode, and the temperature dependence of the comparator delays. These terms were not separated by simulation, and the slope was corrected from the drift of the whole circuit.

The target was lowered to 186 - 60 = 126 ppm/K, which is x = 0.038. M15 was narrowed to 0.42 um (0.62 x 0.038 / 0.056) and M14 widened to 4.08 um so that vslope keeps 0.549 V at 27 C. The same runs after the change (vtoi resistor 207.8 um) give the drift from the 27 C value in this table.

| Corner | -40 C | 125 C |
|---|---|---|
| typical (tt, 1.2 V) | -0.12% | +0.21% |
| slow (ss, 1.08 V) | 0.00% | -0.35% |
| fast (ff, 1.32 V) | -0.41% | +0.45% |

The remaining spread between corners is the curvature and the corner dependence of the delay term, which a single linear slope cannot remove. It leaves the after-trim budget for temperature (0.7%) with margin.

## After the matching changes

The matching work changed the window comparators (slower, with more gate area on the ramp), the bandgap's mirrors, npn units and resistor lengths, and vtoi's amplifier, and trigen is now simulated from its extracted layout. M15 and M14 keep their ratio (now 1.68/8 um and 16.32/8 um), and the ratio of vslope to the window, which sets the carrier, rises by 141 to 145 ppm/K over -40 to 125 C in a bandgap-only operating-point bench, against 131 ppm/K before the npn units. The slope was not retuned, because the carrier's drift stayed small. The clean-clone CI run of 2026-12-25 gives this drift of the untrimmed carrier (code 16) from its 27 C value.

| Corner | -40 C | 125 C |
|---|---|---|
| typical (tt, 1.2 V) | -0.06% | +0.14% |
| slow (ss, 1.08 V) | -0.13% | +0.56% |
| fast (ff, 1.32 V) | +0.06% | +0.06% |

The same run's trimmed error is +0.55 to +1.47% over the three corners and temperatures. Most of it is the trim's rounding to a whole code and the difference of each corner's delay term from the 63 ns that the trim procedure assumes, and the drift above adds at most 0.56 point.

## After the fourth mismatch attempt

The present bandgap has the third mismatch attempt's window devices and a core of 24 npn instances at 1:30 (mismatch record). Q3, which sets the PTAT share, has 8 instances, so M15 is 3.24/8 um against M14's 65.28/8 um (four fingers). In the bandgap-only operating-point bench at 1.2 V the ratio of vslope to the window rises by 135, 132 and 138 ppm/K from -40 to 125 C at tt, slow and fast, a little less than the 141 to 145 ppm/K above. The clean-clone CI run of commit a59e6b3 (2026-12-25) gives this drift of the untrimmed carrier (code 16) from its 27 C value at each corner's own supply.

| Corner | -40 C | 125 C |
|---|---|---|
| typical (tt, 1.2 V) | +0.40% | -0.41% |
| slow (ss, 1.08 V) | -0.02% | +0.06% |
| fast (ff, 1.32 V) | +0.62% | -0.51% |

The carrier now falls slightly with temperature at typical and fast, by about 50 ppm/K, which a slope of vslope higher by that much would remove. It was left, because the same run's trimmed error is -0.10 to +1.06% over the three corners and temperatures (and -0.78 to +1.89% with the six samples at each), inside the stretch limit of 2% at the corners.

## After the supply work

The supply work changed the vh comparator (diode loads mirrored to its output) and trigen's input (a stacked diode pair that biases every NMOS cascode), and with them the comparator delays and their temperature behaviour. On that design with the slope above, the carrier at code 16 fell by about 115 ppm/K at every corner (signoff sim of the carrier bench at tt, slow and fast at -40, 27 and 125 C, 2026-12-25): at typical and 1.2 V it read 1.0307, 1.0229 and 1.0111 MHz, and after trim at ss, 1.2 V and 125 C it read -2.40%. The drift was measured at each corner's own supply and at 1.2 V, so the supply's own share, which the supply record gives, is not in it.

M15 was widened to 6.12/8 um and M14 narrowed to 62.8/8 um (four fingers of 15.7 um), which keeps vslope at 0.5420 V at 27 C and raises the slope of vslope / (vh - vl) from 134 to 249 ppm/K over -40 to 125 C in the bandgap-only operating-point bench at typical (1.4001, 1.4231 and 1.4585 at -40, 27 and 125 C). The carrier bench then gives this drift of the untrimmed carrier from its 27 C value at each corner's own supply (signoff sim, 2026-12-25):

| Corner | -40 C | 125 C |
|---|---|---|
| typical (tt, 1.2 V) | +0.06% | -0.15% |
| slow (ss, 1.08 V) | -0.23% | +0.93% |
| fast (ff, 1.32 V) | +0.20% | -0.17% |

The trimmed error in the same runs is -1.25 to +0.83% at the three corners and temperatures, and -1.25 to +1.32% at both supply ends as well. Slow still rises by about 95 ppm/K when hot, and typical and fast are flat, so a single slope cannot flatten all three further.
