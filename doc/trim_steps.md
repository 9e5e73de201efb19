# Trim steps at all 32 codes

`make steps-full` runs the steps bench at the typical corner (tt, 1.2 V, 27 C) with a transient at every code, in place of the five transients that the sign-off fits. Each code starts from the operating point at code 16 and is stepped to its value, and the period is the mean of two whole periods after 2 us. The table below was copied from the run of 2026-12-25 (build/signoff/steps-full/spec/steps/tt/command.log), with trigen extracted and the other blocks from their schematics, on the design of the clean-clone CI run of commit a59e6b3.

The largest step between adjacent codes is 2.023% in frequency, between codes 0 and 1, against the limit of 2.2%. The fixed leg is 46 units, so the bottom step is 1/46 = 2.17% in current, and the delay term shortens it in frequency. Fitted through all 32 codes in this run, T = a / I + b gives b = 72.8967 ns and lies within 0.14% of every simulated period. The trim procedure keeps b = 68 ns from the third mismatch attempt's fit, and the sign-off's trimmed rows are met with it. itrim at code 16 is 4.719 uA here, and the trigen bench is fed the third attempt's 4.75 uA.

| Code | itrim (uA) | Period (ns) | Fit (ns) | Step to next code (%) |
|---|---|---|---|---|
| 0 | 3.50160 | 1291.061 | 1292.416 | 2.023 |
| 1 | 3.57763 | 1265.456 | 1266.500 | 1.979 |
| 2 | 3.65375 | 1240.893 | 1241.633 | 1.936 |
| 3 | 3.72987 | 1217.321 | 1217.781 | 1.897 |
| 4 | 3.80598 | 1194.656 | 1194.886 | 1.860 |
| 5 | 3.88211 | 1172.842 | 1172.884 | 1.822 |
| 6 | 3.95823 | 1151.855 | 1151.730 | 1.786 |
| 7 | 4.03435 | 1131.647 | 1131.375 | 1.752 |
| 8 | 4.11045 | 1112.158 | 1111.778 | 1.716 |
| 9 | 4.18658 | 1093.399 | 1092.887 | 1.688 |
| 10 | 4.26270 | 1075.252 | 1074.673 | 1.635 |
| 11 | 4.33882 | 1057.950 | 1057.097 | 1.632 |
| 12 | 4.41493 | 1040.962 | 1040.131 | 1.600 |
| 13 | 4.49106 | 1024.568 | 1023.735 | 1.575 |
| 14 | 4.56717 | 1008.679 | 1007.889 | 1.549 |
| 15 | 4.64329 | 993.297 | 992.561 | 1.522 |
| 16 | 4.71937 | 978.402 | 977.736 | 1.498 |
| 17 | 4.79551 | 963.958 | 963.369 | 1.473 |
| 18 | 4.87165 | 949.968 | 949.452 | 1.449 |
| 19 | 4.94777 | 936.401 | 935.966 | 1.429 |
| 20 | 5.02388 | 923.211 | 922.891 | 1.405 |
| 21 | 5.10000 | 910.422 | 910.205 | 1.382 |
| 22 | 5.17612 | 898.011 | 897.891 | 1.364 |
| 23 | 5.25224 | 885.931 | 885.935 | 1.342 |
| 24 | 5.32834 | 874.196 | 874.323 | 1.325 |
| 25 | 5.40446 | 862.763 | 863.035 | 1.304 |
| 26 | 5.48059 | 851.656 | 852.059 | 1.284 |
| 27 | 5.55671 | 840.861 | 841.386 | 1.267 |
| 28 | 5.63282 | 830.342 | 831.002 | 1.252 |
| 29 | 5.70894 | 820.078 | 820.894 | 1.238 |
| 30 | 5.78506 | 810.051 | 811.052 | 1.210 |
| 31 | 5.86118 | 800.366 | 801.465 |  |
