# Trim steps at all 32 codes

`make steps-full` runs the steps bench with a transient at every code, in place of the five transients that the sign-off fits. Each code starts from the operating point at code 16 and is stepped to its value, and the period is the mean of two whole periods after 2 us. The records below were run on 2026-12-25 at tt, ss and ff, each at 27 C and 1.2 V (`make steps-full CORNER=C AT="--at vdd=1.2 --at temp=27"`, logs in build/signoff/steps-full-C), with trigen extracted and the other blocks from their schematics, on the design of the supply work (diode-loaded vh comparator, stacked input diode, slope of 249 ppm/K).

Those records ran each code's period on a copy of the top level that the steps bench built with an ammeter in the itrim line. The bench now runs the periods on the top level itself, the same deck as the carrier bench's, so that a point of the same run lends its result. At tt the largest step then read 2.0174% against 2.0160% and the fit's delay term 87.971 against 87.945 ns (`signoff sim signoff/ricflat.toml carrier steps --corner tt --samples 0`, 2026-12-25). In the clean-clone CI run of commit 57f33cf the sign-off's five-code fit read 2.0174% at tt, 2.0429% at slow and 1.9548% at fast, against 2.0160, 2.0387 and 1.9540% in the run of 6feb1aa with the former deck. The records below were not run again.

The largest step between adjacent codes is 2.016% at tt, 2.024% at ss and 2.002% at ff, each between codes 0 and 1, against the limit of 2.2%. The fixed leg is 46 units, so the bottom step is 1/46 = 2.17% in current, and the delay term shortens it in frequency. Fitted through all 32 codes, T = a / I + b gives b = 87.6 ns at tt, 101.1 ns at ss and 78.2 ns at ff, and lies within 0.02, 0.02 and 0.04% of every simulated period. The comparators of the supply work are slower than the earlier ones, so b grew from the 72.9 ns of the last typical record, and it spreads by 23 ns over the corners.

## The delay term of the trim procedure

The trim procedure uses one delay term at every corner, because the reading does not tell the corner. `make delay-term` (ricflat/delay_term.py) applies the procedure to each record's code-16 period with every delay term from 40 to 150 ns, reads the trimmed error from the same record's period at the chosen code, and does the same for parts whose trim current is up to 2% off the record's (about three sigma of mismatch), each with its corner's fitted delay. Nominal parts alone give the smallest worst error, -0.72%, anywhere from 87 to 107.5 ns, because the three nominal readings each fall inside a code there. That plateau rests on where three single readings fall between two codes, and over the parts around each corner it gives 1.07 to 1.6%. Over the parts the worst error is smallest at 79.5 to 80 ns (0.92%), between ss's and ff's fits, so the procedure uses b = 80 ns. The nominal ss part then reads -0.83% after trim, against -0.72% at the plateau.

| Delay term (ns) | steps-full-tt | steps-full-slow | steps-full-fast | Worst | steps-full-tt, parts within 2% | steps-full-slow, parts within 2% | steps-full-fast, parts within 2% | Worst over the parts |
|---|---|---|---|---|---|---|---|---|
| 60.0 | +0.779% | -0.829% | +0.169% | -0.829% | 0.816% | 1.235% | 1.460% | 1.460% |
| 68.0 | +0.779% | -0.829% | +0.169% | -0.829% | 0.816% | 1.144% | 1.196% | 1.196% |
| 70.0 | +0.779% | -0.829% | +0.169% | -0.829% | 0.816% | 1.054% | 1.184% | 1.184% |
| 75.0 | +0.779% | -0.829% | +0.169% | -0.829% | 0.816% | 1.007% | 1.007% | 1.007% |
| 78.0 | -0.723% | -0.829% | +0.169% | -0.829% | 0.725% | 0.963% | 0.913% | 0.963% |
| 79.5 (chosen) | -0.723% | -0.829% | +0.169% | -0.829% | 0.725% | 0.918% | 0.913% | 0.918% |
| 80.0 | -0.723% | -0.829% | +0.169% | -0.829% | 0.725% | 0.918% | 0.913% | 0.918% |
| 82.0 | -0.723% | -0.829% | +0.169% | -0.829% | 0.725% | 0.873% | 0.988% | 0.988% |
| 85.0 | -0.723% | -0.829% | +0.169% | -0.829% | 0.725% | 0.829% | 1.079% | 1.079% |
| 87.0 | -0.723% | +0.392% | +0.169% | -0.723% | 0.725% | 0.819% | 1.079% | 1.079% |
| 90.0 | -0.723% | +0.392% | +0.169% | -0.723% | 0.725% | 0.782% | 1.170% | 1.170% |
| 95.0 | -0.723% | +0.392% | +0.169% | -0.723% | 0.725% | 0.692% | 1.351% | 1.351% |
| 100.0 | -0.723% | +0.392% | +0.169% | -0.723% | 0.808% | 0.602% | 1.442% | 1.442% |
| 105.0 | -0.723% | +0.392% | +0.169% | -0.723% | 0.808% | 0.662% | 1.623% | 1.623% |
| 110.0 | -0.723% | +0.392% | -1.714% | -1.714% | 0.808% | 0.752% | 1.820% | 1.820% |

## Periods at every code

| Code | itrim tt (uA) | Period tt (ns) | Step tt (%) | Period ss (ns) | Step ss (%) | Period ff (ns) | Step ff (%) |
|---|---|---|---|---|---|---|---|
| 0 | 3.51972 | 1286.552 | 2.016 | 1540.288 | 2.024 | 1058.119 | 2.002 |
| 1 | 3.59607 | 1261.128 | 1.970 | 1509.727 | 1.979 | 1037.347 | 1.957 |
| 2 | 3.67255 | 1236.759 | 1.928 | 1480.425 | 1.932 | 1017.438 | 1.916 |
| 3 | 3.74902 | 1213.364 | 1.882 | 1452.365 | 1.894 | 998.310 | 1.869 |
| 4 | 3.82547 | 1190.946 | 1.849 | 1425.375 | 1.850 | 979.996 | 1.833 |
| 5 | 3.90193 | 1169.320 | 1.806 | 1399.480 | 1.814 | 962.355 | 1.840 |
| 6 | 3.97839 | 1148.579 | 1.770 | 1374.539 | 1.777 | 944.971 | 1.710 |
| 7 | 4.05484 | 1128.599 | 1.733 | 1350.542 | 1.742 | 929.085 | 1.722 |
| 8 | 4.13128 | 1109.377 | 1.701 | 1327.417 | 1.703 | 913.361 | 1.690 |
| 9 | 4.20774 | 1090.821 | 1.667 | 1305.196 | 1.674 | 898.180 | 1.653 |
| 10 | 4.28419 | 1072.935 | 1.638 | 1283.710 | 1.644 | 883.578 | 1.621 |
| 11 | 4.36064 | 1055.644 | 1.604 | 1262.953 | 1.610 | 869.481 | 1.594 |
| 12 | 4.43708 | 1038.983 | 1.575 | 1242.944 | 1.578 | 855.841 | 1.562 |
| 13 | 4.51353 | 1022.873 | 1.548 | 1223.631 | 1.549 | 842.680 | 1.533 |
| 14 | 4.58997 | 1007.280 | 1.513 | 1204.968 | 1.526 | 829.956 | 1.511 |
| 15 | 4.66641 | 992.270 | 1.496 | 1186.858 | 1.497 | 817.603 | 1.479 |
| 16 | 4.74281 | 977.647 | 1.469 | 1169.349 | 1.473 | 805.687 | 1.452 |
| 17 | 4.81926 | 963.490 | 1.439 | 1152.371 | 1.443 | 794.156 | 1.430 |
| 18 | 4.89572 | 949.824 | 1.414 | 1135.981 | 1.422 | 782.960 | 1.405 |
| 19 | 4.97215 | 936.581 | 1.395 | 1120.056 | 1.397 | 772.112 | 1.384 |
| 20 | 5.04857 | 923.699 | 1.368 | 1104.628 | 1.376 | 761.572 | 1.357 |
| 21 | 5.12501 | 911.235 | 1.351 | 1089.640 | 1.352 | 751.378 | 1.338 |
| 22 | 5.20144 | 899.088 | 1.324 | 1075.103 | 1.331 | 741.460 | 1.317 |
| 23 | 5.27787 | 887.343 | 1.306 | 1060.985 | 1.311 | 731.822 | 1.296 |
| 24 | 5.35427 | 875.905 | 1.287 | 1047.251 | 1.288 | 722.460 | 1.271 |
| 25 | 5.43070 | 864.776 | 1.263 | 1033.929 | 1.270 | 713.395 | 1.259 |
| 26 | 5.50713 | 853.989 | 1.247 | 1020.962 | 1.250 | 704.522 | 1.231 |
| 27 | 5.58356 | 843.474 | 1.231 | 1008.357 | 1.231 | 695.955 | 1.221 |
| 28 | 5.65996 | 833.213 | 1.206 | 996.098 | 1.220 | 687.563 | 1.198 |
| 29 | 5.73639 | 823.282 | 1.193 | 984.095 | 1.191 | 679.424 | 1.183 |
| 30 | 5.81280 | 813.575 | 1.174 | 972.517 | 1.181 | 671.479 | 1.166 |
| 31 | 5.88922 | 804.138 |  | 961.162 |  | 663.743 |  |
