# Carrier model records

These records run the real-number carrier model (model/ricflat.sv) in Icarus on parameter files that the model bench
wrote from block simulations at each corner and temperature. They are written by ricflat/records.py from make model-records of 2026-12-25 on commit a59e6b3. That design predates the supply work (new vh comparator, stacked input diode, slope of 249 ppm/K, delays against the trim current in the model), and the records were not run again on the present design.
The tables beside this file (model_duty.csv, model_temperature.csv, model_yield.csv) come from the same run.

## Duty against vctrl

vctrl is set at each whole percent of the model's own triangle span, from its minimum to its maximum. The departure is
the largest distance of the duty from the straight line through its values at the two ends of the range, in points of
duty. At the very ends of the span the duty steps to 0 or 100%, because the model swallows a pwm pulse that is shorter
than pwmcomp's delay (at 1% of the span the pulse lasts about 10 ns, against 7 to 12 ns of delay), so the departure over
0 to 100% is set by those two ends.

| Corner | Temperature | Triangle | Departure, 10 to 90% | Departure, 0 to 100% | Duty at 50% |
|---|---|---|---|---|---|
| tt | -40 C | 0.3436 to 0.7575 V | 0.0057 points | 0.1898 points | 49.830% |
| tt | 27 C | 0.3425 to 0.7596 V | 0.0062 points | 0.1686 points | 49.857% |
| tt | 125 C | 0.3409 to 0.7618 V | 0.0075 points | 0.0938 points | 49.937% |
| slow | -40 C | 0.3450 to 0.7557 V | 0.0719 points | 1.0000 points | 49.845% |
| slow | 27 C | 0.3441 to 0.7557 V | 0.0227 points | 1.0000 points | 49.822% |
| slow | 125 C | 0.3428 to 0.7547 V | 0.0350 points | 1.0000 points | 49.862% |
| fast | -40 C | 0.3420 to 0.7598 V | 0.0073 points | 0.1242 points | 49.900% |
| fast | 27 C | 0.3407 to 0.7625 V | 0.0073 points | 0.0803 points | 49.939% |
| fast | 125 C | 0.3391 to 0.7663 V | 0.0067 points | 0.0221 points | 50.021% |

## Trimmed frequency against temperature

Each corner is read at code 16, 27 C and 1.2 V on the model, trimmed by the production trim procedure
(ricflat/trim.py), and then run at its own supply from -40 to 125 C in 5 C steps. The error is against 1 MHz.

| Corner | Reading at 27 C, 1.2 V | Code | Lowest | Highest | Temperature of the largest error |
|---|---|---|---|---|---|
| tt (1.2 V) | 1.0241 MHz | 14 | -1.19% | -0.20% | 110 C |
| slow (1.08 V) | 0.8553 MHz | 27 | +0.47% | +0.63% | 125 C |
| fast (1.32 V) | 1.2460 MHz | 3 | -0.34% | +0.83% | -40 C |

## Trim yield

1000 model parts are drawn at each corner with a current factor whose spread gives a one-sigma spread of 0.507%
in the untrimmed frequency (the mismatch spread measured on transistors), with Python's random generator seeded from
1 and the corner's name. The factor's sensitivity is taken from the model at the reading point. Each part is read
at 27 C and 1.2 V, trimmed by ricflat/trim.py, and run at -40, -25, -10, 5, 20, 35, 50, 65, 80, 95, 110, 125 C at the corner's supply. A part's error is its
largest over those temperatures, and a part refused at trim counts as outside both limits. The factor is the same at every temperature, so the spread of the temperature drift
between parts is not modelled.

| Corner | Parts refused at trim | Trimmed error, mean | Sigma | 1st to 99th percentile | Worst | Within 3% | Within 2% |
|---|---|---|---|---|---|---|---|
| tt (1.2 V) | 0 | -0.085% | 0.937% | -1.274 to +1.207% | -1.286% | 100.0% | 100.0% |
| slow (1.08 V) | 0 | +0.937% | 0.364% | +0.329 to +1.566% | +1.606% | 100.0% | 100.0% |
| fast (1.32 V) | 0 | +0.231% | 0.984% | -1.462 to +1.518% | +1.535% | 100.0% | 100.0% |
