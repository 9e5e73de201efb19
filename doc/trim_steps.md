# Trim steps at all 32 codes

`make steps-full` runs the steps bench at the typical corner (tt, 1.2 V, 27 C) with a transient at every code, in place of the five transients that the sign-off fits. Each code starts from the operating point at code 16 and is stepped to its value, and the period is the mean of four whole periods after 2 us. The table below was written from the run of 2026-12-24 on the schematic netlists (build/signoff/steps-full/spec/steps/tt/command.log).

The largest step between adjacent codes is 2.073% in frequency, between codes 0 and 1, against the limit of 2.2%. The sign-off's steps bench, which fits T = a / I + b through codes 0, 1, 15, 16 and 31 only, gave 2.0726% at the same corner (signoff sim, steps, tt, same day). Fitted through all 32 codes in this run (b = 37.8 ns), the same form lies within 0.1% of every simulated period.

| Code | itrim (uA) | Period (ns) | Fit (ns) | Step to next code (%) |
|---|---|---|---|---|
| 0 | 3.75087 | 1310.834 | 1312.089 | 2.073 |
| 1 | 3.83192 | 1284.214 | 1285.137 | 2.030 |
| 2 | 3.91302 | 1258.668 | 1259.287 | 1.988 |
| 3 | 3.99411 | 1234.132 | 1234.488 | 1.950 |
| 4 | 4.07523 | 1210.532 | 1210.669 | 1.910 |
| 5 | 4.15630 | 1187.846 | 1187.792 | 1.876 |
| 6 | 4.23741 | 1165.977 | 1165.781 | 1.838 |
| 7 | 4.31850 | 1144.933 | 1144.601 | 1.806 |
| 8 | 4.39964 | 1124.622 | 1124.190 | 1.772 |
| 9 | 4.48069 | 1105.039 | 1104.540 | 1.742 |
| 10 | 4.56179 | 1086.123 | 1085.576 | 1.710 |
| 11 | 4.64288 | 1067.860 | 1067.277 | 1.681 |
| 12 | 4.72400 | 1050.203 | 1049.600 | 1.653 |
| 13 | 4.80508 | 1033.123 | 1032.528 | 1.625 |
| 14 | 4.88618 | 1016.600 | 1016.018 | 1.599 |
| 15 | 4.96727 | 1000.602 | 1000.050 | 1.573 |
| 16 | 5.04849 | 985.103 | 984.570 | 1.548 |
| 17 | 5.12946 | 970.086 | 969.625 | 1.524 |
| 18 | 5.21057 | 955.528 | 955.121 | 1.501 |
| 19 | 5.29165 | 941.400 | 941.066 | 1.479 |
| 20 | 5.37278 | 927.684 | 927.428 | 1.456 |
| 21 | 5.45384 | 914.372 | 914.206 | 1.433 |
| 22 | 5.53495 | 901.451 | 901.364 | 1.414 |
| 23 | 5.61604 | 888.886 | 888.895 | 1.393 |
| 24 | 5.69720 | 876.672 | 876.772 | 1.374 |
| 25 | 5.77823 | 864.794 | 865.007 | 1.355 |
| 26 | 5.85933 | 853.236 | 853.558 | 1.335 |
| 27 | 5.94042 | 841.992 | 842.423 | 1.318 |
| 28 | 6.02154 | 831.040 | 831.585 | 1.299 |
| 29 | 6.10261 | 820.387 | 821.040 | 1.283 |
| 30 | 6.18371 | 809.996 | 810.769 | 1.265 |
| 31 | 6.26480 | 799.879 | 800.764 |  |
