# Crossings

The specification's ranges allow process, supply, temperature and passives to meet in more ways than the three sign-off corners. `make crossings` (benches/crossings.py) runs each block's shortest bench and the carrier bench once at each crossing below, outside CI, from a copy of signoff/ricflat.toml with seven more corners in build/, each bench at its crossing's temperature, and writes the table. trigen is its extracted layout in every bench that contains it, and the other blocks are their schematics. hbt follows the passives, and sf and fs run typical passives. The table comes from these runs on 2026-12-25, on the design of the clean-clone CI run of commit 6dbbd34.

Every binding row, every row of the project's own and the stretch row (within 2% after trim) are met at every crossing of the table. Those are the first three at their own supply and temperature, and sf, fs and the two crossed-passive corners at 27 C only (1.2 V, and the supply ends at 27 C). The carrier after trim reads -0.72 to +0.96% at the crossings' own supply, and -0.89 to +1.02% with the supply ends that trimmed_frequency_supply adds at the same temperatures. Of these, the largest error is at ff, 1.08 V and 125 C, as on the earlier designs (+1.83% on the design of a59e6b3). ss, 1.08 V and 125 C with wcs passives is also the sign-off's slow corner at 125 C.

Outside the table, the stretch row fails at fs, 125 C and 1.08 V: trimmed once at 27 C and 1.2 V (code 15) and held, the whole circuit read +2.79% against 1 MHz there, and +0.59% at 125 C and 1.2 V (a scratch run of the whole circuit, trigen extracted, on 2026-12-26, not of `make crossings`); the 3% limit holds. When hot, the carrier moves much more between 1.08 and 1.32 V there than at the sign-off corners, because the vh window comparator's NMOS input pair is left little drain-source voltage under its slow-PMOS diode loads at low supply. No requirement binds a skewed corner.

| Block | Crossing | Figure |
|---|---|---|
| bandgap | ss, 1.08 V, 125 C, wcs passives | phase margin 73.9 deg, loop gain 30.7 dB |
| bandgap and startup | ss, 1.08 V, 125 C, wcs passives | settled within 5.31 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | ss, 1.08 V, 125 C, wcs passives | loop gain 72.3 dB, phase margin 75.4 deg, vr error -0.025% |
| trigen (extracted) | ss, 1.08 V, 125 C, wcs passives | sources move at most 0.36% over the ramp and the supply |
| pwmcomp | ss, 1.08 V, 125 C, wcs passives | duty error -0.22 / -0.15 / -0.06 points at 10 / 50 / 90% of the span |
| whole circuit | ss, 1.08 V, 125 C, wcs passives | reading 0.8552 MHz at 27 C, 1.2 V; untrimmed 0.8600 MHz; code 27; -0.69% after trim |
| bandgap | ff, 1.08 V, 125 C, bcs passives | phase margin 74.3 deg, loop gain 30.6 dB |
| bandgap and startup | ff, 1.08 V, 125 C, bcs passives | settled within 3.58 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | ff, 1.08 V, 125 C, bcs passives | loop gain 62.6 dB, phase margin 68.4 deg, vr error -0.053% |
| trigen (extracted) | ff, 1.08 V, 125 C, bcs passives | sources move at most 0.40% over the ramp and the supply |
| pwmcomp | ff, 1.08 V, 125 C, bcs passives | duty error -0.16 / -0.11 / -0.10 points at 10 / 50 / 90% of the span |
| whole circuit | ff, 1.08 V, 125 C, bcs passives | reading 1.2412 MHz at 27 C, 1.2 V; untrimmed 1.2462 MHz; code 3; +0.96% after trim |
| bandgap | ff, 1.08 V, -40 C, bcs passives | phase margin 62.4 deg, loop gain 34.8 dB |
| bandgap and startup | ff, 1.08 V, -40 C, bcs passives | settled within 2.38 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | ff, 1.08 V, -40 C, bcs passives | loop gain 74.9 dB, phase margin 69.2 deg, vr error -0.019% |
| trigen (extracted) | ff, 1.08 V, -40 C, bcs passives | sources move at most 0.18% over the ramp and the supply |
| pwmcomp | ff, 1.08 V, -40 C, bcs passives | duty error -0.22 / -0.21 / -0.22 points at 10 / 50 / 90% of the span |
| whole circuit | ff, 1.08 V, -40 C, bcs passives | reading 1.2412 MHz at 27 C, 1.2 V; untrimmed 1.2408 MHz; code 3; -0.09% after trim |
| bandgap | ss with bcs passives, 1.2 V, 27 C | phase margin 69.3 deg, loop gain 33.3 dB |
| bandgap and startup | ss with bcs passives, 1.2 V, 27 C | settled within 3.09 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | ss with bcs passives, 1.2 V, 27 C | loop gain 75.8 dB, phase margin 70.4 deg, vr error -0.021% |
| trigen (extracted) | ss with bcs passives, 1.2 V, 27 C | sources move at most 0.40% over the ramp and the supply |
| pwmcomp | ss with bcs passives, 1.2 V, 27 C | duty error -0.23 / -0.18 / -0.16 points at 10 / 50 / 90% of the span |
| whole circuit | ss with bcs passives, 1.2 V, 27 C | reading 1.2221 MHz at 27 C, 1.2 V; untrimmed 1.2221 MHz; code 4; +0.63% after trim |
| bandgap | ff with wcs passives, 1.2 V, 27 C | phase margin 66.5 deg, loop gain 34.7 dB |
| bandgap and startup | ff with wcs passives, 1.2 V, 27 C | settled within 4.39 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | ff with wcs passives, 1.2 V, 27 C | loop gain 69.7 dB, phase margin 76.0 deg, vr error -0.025% |
| trigen (extracted) | ff with wcs passives, 1.2 V, 27 C | sources move at most 0.24% over the ramp and the supply |
| pwmcomp | ff with wcs passives, 1.2 V, 27 C | duty error -0.11 / -0.14 / -0.17 points at 10 / 50 / 90% of the span |
| whole circuit | ff with wcs passives, 1.2 V, 27 C | reading 0.8674 MHz at 27 C, 1.2 V; untrimmed 0.8674 MHz; code 26; -0.51% after trim |
| bandgap | sf, 1.2 V, 27 C | phase margin 68.3 deg, loop gain 34.3 dB |
| bandgap and startup | sf, 1.2 V, 27 C | settled within 3.71 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | sf, 1.2 V, 27 C | loop gain 70.5 dB, phase margin 73.5 deg, vr error -0.028% |
| trigen (extracted) | sf, 1.2 V, 27 C | sources move at most 0.34% over the ramp and the supply |
| pwmcomp | sf, 1.2 V, 27 C | duty error -0.20 / -0.20 / -0.22 points at 10 / 50 / 90% of the span |
| whole circuit | sf, 1.2 V, 27 C | reading 1.0225 MHz at 27 C, 1.2 V; untrimmed 1.0225 MHz; code 15; +0.74% after trim |
| bandgap | fs, 1.2 V, 27 C | phase margin 67.6 deg, loop gain 33.8 dB |
| bandgap and startup | fs, 1.2 V, 27 C | settled within 3.66 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | fs, 1.2 V, 27 C | loop gain 74.6 dB, phase margin 73.0 deg, vr error -0.016% |
| trigen (extracted) | fs, 1.2 V, 27 C | sources move at most 0.26% over the ramp and the supply |
| pwmcomp | fs, 1.2 V, 27 C | duty error -0.11 / -0.14 / -0.15 points at 10 / 50 / 90% of the span |
| whole circuit | fs, 1.2 V, 27 C | reading 1.0229 MHz at 27 C, 1.2 V; untrimmed 1.0229 MHz; code 14; -0.72% after trim |

## Supply

`make supply` (benches/supply.py) runs the carrier bench at 1.08, 1.2 and 1.32 V at every corner and at -40, 27 and 125 C, trimmed as always from the reading at 27 C and 1.2 V, and with six fixed-seed samples at the two supply crossings where the landed design came closest to the stretch row (ff, 1.08 V, 125 C and ss, 1.32 V, 125 C). The change over the supply is the spread of the three untrimmed readings over the one at 1.2 V. trigen is its extracted layout and the other blocks are their schematics.

Before the supply work, on the landed design of commit e8fb376 (the same script without the samples, 2026-12-25), the carrier moved about 2% over the supply when hot, and most of it between 1.08 and 1.2 V:

| Process | Temperature | Untrimmed at 1.08 / 1.2 / 1.32 V, landed design (MHz) | Change over the supply | After trim at 1.08 / 1.2 / 1.32 V |
|---|---|---|---|---|
| tt | -40 C | 1.0324 / 1.0261 / 1.0243 | 0.79% | +1.67% / +1.06% / +0.88% |
| tt | 27 C | 1.0325 / 1.0221 / 1.0194 | 1.28% | +1.69% / +0.67% / +0.42% |
| tt | 125 C | 1.0332 / 1.0179 / 1.0127 | 2.01% | +1.80% / +0.30% / -0.20% |
| ss | -40 C | 0.8626 / 0.8575 / 0.8561 | 0.75% | +0.74% / +0.08% / -0.14% |
| ss | 27 C | 0.8627 / 0.8538 / 0.8525 | 1.20% | +0.51% / -0.59% / -0.82% |
| ss | 125 C | 0.8632 / 0.8496 / 0.8459 | 2.03% | +0.02% / -1.57% / -2.08% |
| ff | -40 C | 1.2575 / 1.2499 / 1.2473 | 0.82% | +0.82% / +0.37% / +0.28% |
| ff | 27 C | 1.2558 / 1.2437 / 1.2396 | 1.30% | +0.99% / +0.11% / -0.10% |
| ff | 125 C | 1.2579 / 1.2407 / 1.2333 | 1.98% | +1.83% / +0.51% / -0.01% |

After the supply work, on the present design (the tables below are written by `make supply`):

| Process | Temperature | Untrimmed at 1.08 / 1.2 / 1.32 V (MHz) | Change over the supply | After trim at 1.08 / 1.2 / 1.32 V |
|---|---|---|---|---|
| tt | -40 C | 1.0197 / 1.0235 / 1.0263 | 0.64% | -1.06% / -0.70% / -0.42% |
| tt | 27 C | 1.0204 / 1.0229 / 1.0257 | 0.52% | -0.96% / -0.73% / -0.45% |
| tt | 125 C | 1.0281 / 1.0213 / 1.0244 | 0.67% | -0.16% / -0.80% / -0.52% |
| ss | -40 C | 0.8501 / 0.8547 / 0.8579 | 0.91% | -1.25% / -0.66% / -0.26% |
| ss | 27 C | 0.8520 / 0.8552 / 0.8583 | 0.73% | -1.20% / -0.83% / -0.39% |
| ss | 125 C | 0.8600 / 0.8546 / 0.8581 | 0.63% | -0.69% / -1.30% / -0.89% |
| ff | -40 C | 1.2408 / 1.2439 / 1.2463 | 0.44% | -0.09% / +0.14% / +0.34% |
| ff | 27 C | 1.2390 / 1.2412 / 1.2438 | 0.39% | -0.01% / +0.17% / +0.39% |
| ff | 125 C | 1.2462 / 1.2386 / 1.2417 | 0.61% | +0.96% / +0.47% / +0.74% |

| Crossing | Samples | Untrimmed (MHz) | After trim |
|---|---|---|---|
| ff, 1.08 V, 125 C | 6 | 1.2166 to 1.2503 | -0.20 to +1.38% |
| ss, 1.32 V, 125 C | 6 | 0.8408 to 0.8605 | -1.27 to -0.45% |

The tables above come from `make supply` of 2026-12-25 on the design of commit 6dbbd34. The change over the supply is now 0.39 to 0.91%, against 0.75 to 2.03% before, and it is no longer largest when hot. It stays above the budget's 0.4% everywhere but at ff, 27 C. The supply's own rows (charge_source_supply, discharge_source_supply, the references' 0.23 to 0.26%) leave most of it to the window comparators' delays (design failure notes). After trim every point reads -1.30 to +0.96%, and the samples -1.27 to +1.38%, so the stretch row's 2% holds at every process, supply and temperature point of this record.
