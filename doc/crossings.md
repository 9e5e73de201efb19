# Crossings

The specification's ranges allow process, supply, temperature and passives to meet in more ways than the three sign-off corners. `make crossings` (benches/crossings.py) runs each block's shortest bench and the carrier bench once at each crossing below, outside CI, from a copy of signoff/ricflat.toml with seven more corners in build/, each bench at its crossing's temperature, and writes the table. trigen is its extracted layout in every bench that contains it, and the other blocks are their schematics. hbt follows the passives, and sf and fs run typical passives. The table comes from these runs on 2026-12-25, on the design of the clean-clone CI run of commit a59e6b3.

Every binding row, every row of the project's own and the stretch row (within 2% after trim) are met at every crossing. The carrier after trim reads -0.55 to +1.83%. The largest error is at ff, 1.08 V and 125 C, where the untrimmed carrier runs 1.14% above its own reading at 1.2 V and 27 C (1.35% with the second mismatch attempt's design, which missed the stretch row there with +2.35%). ss, 1.08 V and 125 C with wcs passives is also the sign-off's slow corner at 125 C.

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
