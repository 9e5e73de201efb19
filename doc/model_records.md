# Carrier model records

These records run the real-number carrier model (model/ricflat.sv) in Icarus on parameter files that the model bench
wrote from block simulations at each corner and temperature. They are written by ricflat/records.py from make model-records of 2026-12-25 on commit 7f7d310 (the model bench and model of that commit).
The tables beside this file (model_duty.csv, model_temperature.csv, model_yield.csv) come from the same run.

## Duty against vctrl

vctrl is set at each whole percent of the model's own triangle span, from its minimum to its maximum. The departure is
the largest distance of the duty from the straight line through its values at the two ends of the range, in points of
duty. At the very ends of the span the duty steps to 0 or 100%, because the model swallows a pwm pulse that is shorter
than pwmcomp's delay (at 1% of the span the pulse lasts about 10 ns, against 7 to 12 ns of delay), so the departure over
0 to 100% is set by those two ends.

| Corner | Temperature | Triangle | Departure, 10 to 90% | Departure, 0 to 100% | Duty at 50% |
|---|---|---|---|---|---|
| tt | -40 C | 0.3488 to 0.7551 V | 0.0074 points | 0.1938 points | 49.828% |
| tt | 27 C | 0.3483 to 0.7561 V | 0.0081 points | 0.1729 points | 49.856% |
| tt | 125 C | 0.3474 to 0.7568 V | 0.0104 points | 0.0969 points | 49.938% |
| slow | -40 C | 0.3500 to 0.7546 V | 0.0709 points | 1.0000 points | 49.843% |
| slow | 27 C | 0.3495 to 0.7542 V | 0.0215 points | 1.0000 points | 49.820% |
| slow | 125 C | 0.3487 to 0.7519 V | 0.0334 points | 1.0000 points | 49.862% |
| fast | -40 C | 0.3475 to 0.7567 V | 0.0100 points | 0.1280 points | 49.900% |
| fast | 27 C | 0.3470 to 0.7582 V | 0.0110 points | 0.0832 points | 49.942% |
| fast | 125 C | 0.3464 to 0.7606 V | 0.0116 points | 0.0304 points | 50.028% |

## Trimmed frequency against temperature

Each corner is read at code 16, 27 C and 1.2 V on the model, trimmed by the production trim procedure
(ricflat/trim.py), and then run at its own supply from -40 to 125 C in 5 C steps. The error is against 1 MHz.

| Corner | Reading at 27 C, 1.2 V | Code | Lowest | Highest | Temperature of the largest error |
|---|---|---|---|---|---|
| tt (1.2 V) | 1.0239 MHz | 14 | -0.79% | -0.52% | -40 C |
| slow (1.08 V) | 0.8507 MHz | 28 | +0.80% | +1.66% | 125 C |
| fast (1.32 V) | 1.2553 MHz | 3 | +0.65% | +1.00% | 125 C |

## Trim yield

1000 model parts are drawn at each corner with a current factor whose spread gives a one-sigma spread of 1.02%
in the untrimmed frequency (the mismatch spread measured on transistors), with Python's random generator seeded from
1 and the corner's name. The factor's sensitivity is taken from the model at the reading point. Each part is read
at 27 C and 1.2 V, trimmed by ricflat/trim.py, and run at -40, -25, -10, 5, 20, 35, 50, 65, 80, 95, 110, 125 C at the corner's supply. A part's error is its
largest over those temperatures, and a part refused at trim counts as outside both limits. The factor is the same at every temperature, so the spread of the temperature drift
between parts is not modelled.

| Corner | Parts refused at trim | Trimmed error, mean | Sigma | 1st to 99th percentile | Worst | Within 3% | Within 2% |
|---|---|---|---|---|---|---|---|
| tt (1.2 V) | 0 | +0.043% | 0.567% | -0.828 to +0.925% | +0.949% | 100.0% | 100.0% |
| slow (1.08 V) | 2 | +1.165% | 0.372% | +0.528 to +1.791% | +1.821% | 99.8% | 99.8% |
| fast (1.32 V) | 0 | -0.052% | 0.690% | -1.155 to +1.053% | -1.181% | 100.0% | 100.0% |
