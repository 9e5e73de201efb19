# Trim steps at all 32 codes

`make steps-full` runs the steps bench at the typical corner (tt, 1.2 V, 27 C) with a transient at every code, in place of the five transients that the sign-off fits. Each code starts from the operating point at code 16 and is stepped to its value, and the period is the mean of two whole periods after 2 us. The table below was copied from the run of 2026-12-25 (build/signoff/steps-full/spec/steps/tt/command.log), with trigen extracted and the other blocks from their schematics, on the design of the third mismatch attempt, which the final clean-clone CI run of the same day signs off.

The largest step between adjacent codes is 2.029% in frequency, between codes 0 and 1, against the limit of 2.2%. The fixed leg is 46 units, so the bottom step is 1/46 = 2.17% in current, and the delay term shortens it in frequency. Fitted through all 32 codes in this run, T = a / I + b gives b = 70.1263 ns and lies within 0.12% of every simulated period.

| Code | itrim (uA) | Period (ns) | Fit (ns) | Step to next code (%) |
|---|---|---|---|---|
| 0 | 3.52536 | 1299.963 | 1301.235 | 2.029 |
| 1 | 3.60189 | 1274.112 | 1275.077 | 1.986 |
| 2 | 3.67854 | 1249.302 | 1249.970 | 1.944 |
| 3 | 3.75517 | 1225.481 | 1225.893 | 1.903 |
| 4 | 3.83181 | 1202.590 | 1202.777 | 1.866 |
| 5 | 3.90843 | 1180.566 | 1180.572 | 1.827 |
| 6 | 3.98507 | 1159.384 | 1159.217 | 1.792 |
| 7 | 4.06170 | 1138.974 | 1138.669 | 1.761 |
| 8 | 4.13835 | 1119.264 | 1118.878 | 1.723 |
| 9 | 4.21497 | 1100.304 | 1099.814 | 1.691 |
| 10 | 4.29161 | 1082.003 | 1081.425 | 1.664 |
| 11 | 4.36824 | 1064.297 | 1063.685 | 1.632 |
| 12 | 4.44488 | 1047.206 | 1046.553 | 1.603 |
| 13 | 4.52151 | 1030.689 | 1030.005 | 1.580 |
| 14 | 4.59815 | 1014.662 | 1014.006 | 1.544 |
| 15 | 4.67478 | 999.235 | 998.534 | 1.529 |
| 16 | 4.75143 | 984.185 | 983.557 | 1.501 |
| 17 | 4.82803 | 969.629 | 969.065 | 1.477 |
| 18 | 4.90469 | 955.519 | 955.014 | 1.454 |
| 19 | 4.98132 | 941.824 | 941.402 | 1.435 |
| 20 | 5.05796 | 928.504 | 928.200 | 1.408 |
| 21 | 5.13459 | 915.612 | 915.394 | 1.390 |
| 22 | 5.21123 | 903.056 | 902.962 | 1.365 |
| 23 | 5.28786 | 890.894 | 890.893 | 1.347 |
| 24 | 5.36450 | 879.053 | 879.167 | 1.327 |
| 25 | 5.44112 | 867.542 | 867.775 | 1.308 |
| 26 | 5.51776 | 856.341 | 856.696 | 1.290 |
| 27 | 5.59439 | 845.439 | 845.922 | 1.273 |
| 28 | 5.67103 | 834.811 | 835.437 | 1.255 |
| 29 | 5.74766 | 824.462 | 825.234 | 1.233 |
| 30 | 5.82430 | 814.424 | 815.298 | 1.218 |
| 31 | 5.90093 | 804.620 | 805.621 |  |
