# Trim steps at all 32 codes

`make steps-full` runs the steps bench at the typical corner (tt, 1.2 V, 27 C) with a transient at every code, in place of the five transients that the sign-off fits. Each code starts from the operating point at code 16 and is stepped to its value, and the period is the mean of two whole periods after 2 us. The table below was copied from the run of 2026-12-25 (build/signoff/steps-full/spec/steps/tt/command.log), with trigen extracted and the other blocks from their schematics, on the design of the clean-clone CI run of the same day.

The largest step between adjacent codes is 2.045% in frequency, between codes 0 and 1, against the limit of 2.2%. The fixed leg is 46 units, so the bottom step is 1/46 = 2.17% in current, and the delay term shortens it in frequency. Fitted through all 32 codes in this run, T = a / I + b gives b = 60.5808 ns and lies within 0.13% of every simulated period.

| Code | itrim (uA) | Period (ns) | Fit (ns) | Step to next code (%) |
|---|---|---|---|---|
| 0 | 3.34890 | 1294.428 | 1295.803 | 2.045 |
| 1 | 3.42172 | 1268.485 | 1269.515 | 1.995 |
| 2 | 3.49452 | 1243.679 | 1244.330 | 1.959 |
| 3 | 3.56732 | 1219.780 | 1220.173 | 1.919 |
| 4 | 3.64011 | 1196.808 | 1196.985 | 1.880 |
| 5 | 3.71292 | 1174.728 | 1174.700 | 1.844 |
| 6 | 3.78572 | 1153.460 | 1153.275 | 1.807 |
| 7 | 3.85852 | 1132.989 | 1132.659 | 1.772 |
| 8 | 3.93130 | 1113.258 | 1112.812 | 1.739 |
| 9 | 4.00412 | 1094.232 | 1093.676 | 1.709 |
| 10 | 4.07692 | 1075.843 | 1075.228 | 1.681 |
| 11 | 4.14973 | 1058.060 | 1057.425 | 1.647 |
| 12 | 4.22251 | 1040.911 | 1040.244 | 1.620 |
| 13 | 4.29533 | 1024.318 | 1023.635 | 1.592 |
| 14 | 4.36812 | 1008.270 | 1007.587 | 1.568 |
| 15 | 4.44092 | 992.702 | 992.063 | 1.543 |
| 16 | 4.51366 | 977.616 | 977.051 | 1.517 |
| 17 | 4.58652 | 963.007 | 962.492 | 1.487 |
| 18 | 4.65933 | 948.898 | 948.399 | 1.470 |
| 19 | 4.73213 | 935.149 | 934.740 | 1.451 |
| 20 | 4.80492 | 921.777 | 921.498 | 1.417 |
| 21 | 4.87773 | 908.901 | 908.647 | 1.408 |
| 22 | 4.95053 | 896.277 | 896.175 | 1.376 |
| 23 | 5.02333 | 884.110 | 884.066 | 1.369 |
| 24 | 5.09610 | 872.166 | 872.307 | 1.336 |
| 25 | 5.16893 | 860.671 | 860.869 | 1.332 |
| 26 | 5.24173 | 849.354 | 849.755 | 1.295 |
| 27 | 5.31453 | 838.493 | 838.944 | 1.287 |
| 28 | 5.38732 | 827.837 | 828.428 | 1.274 |
| 29 | 5.46013 | 817.422 | 818.188 | 1.254 |
| 30 | 5.53293 | 807.296 | 808.220 | 1.232 |
| 31 | 5.60573 | 797.474 | 798.511 |  |
