# Crossings

The specification's ranges allow process, supply, temperature and passives to meet in more ways than the three sign-off corners. `make crossings` (benches/crossings.py) runs each block's shortest bench and the carrier bench once at each crossing below, outside CI, from a copy of signoff/ricflat.toml with seven more corners in build/, each bench at its crossing's temperature, and writes the table. trigen is its extracted layout in every bench that contains it, and the other blocks are their schematics. hbt follows the passives, and sf and fs run typical passives. The table comes from these runs on 2026-12-25, on the design of the clean-clone CI run of the same day.

Every binding row and every row of the project's own is met at every crossing. The stretch row (within 2% after trim) is missed at ff, 1.08 V and 125 C, with +2.35%. There the untrimmed carrier runs 1.35% above its own reading at 1.2 V and 27 C, while at ff, 1.32 V and 125 C it runs within 0.02% of it. That supply dependence at fast and hot has not been separated by block. ss, 1.08 V and 125 C with wcs passives is also the sign-off's slow corner at 125 C.

| Block | Crossing | Figure |
|---|---|---|
| bandgap | ss, 1.08 V, 125 C, wcs passives | phase margin 85.2 deg, loop gain 25.6 dB |
| bandgap and startup | ss, 1.08 V, 125 C, wcs passives | settled within 5.29 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | ss, 1.08 V, 125 C, wcs passives | loop gain 70.5 dB, phase margin 80.3 deg, vr error +0.010% |
| trigen (extracted) | ss, 1.08 V, 125 C, wcs passives | sources move at most 0.43% over the ramp and the supply |
| pwmcomp | ss, 1.08 V, 125 C, wcs passives | duty error -0.22 / -0.15 / -0.07 points at 10 / 50 / 90% of the span |
| whole circuit | ss, 1.08 V, 125 C, wcs passives | reading 0.8501 MHz at 27 C, 1.2 V; untrimmed 0.8592 MHz; code 28; +1.47% after trim |
| bandgap | ff, 1.08 V, 125 C, bcs passives | phase margin 85.3 deg, loop gain 25.6 dB |
| bandgap and startup | ff, 1.08 V, 125 C, bcs passives | settled within 3.53 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | ff, 1.08 V, 125 C, bcs passives | loop gain 61.8 dB, phase margin 72.9 deg, vr error -0.001% |
| trigen (extracted) | ff, 1.08 V, 125 C, bcs passives | sources move at most 0.33% over the ramp and the supply |
| pwmcomp | ff, 1.08 V, 125 C, bcs passives | duty error -0.16 / -0.10 / -0.10 points at 10 / 50 / 90% of the span |
| whole circuit | ff, 1.08 V, 125 C, bcs passives | reading 1.2535 MHz at 27 C, 1.2 V; untrimmed 1.2704 MHz; code 3; +2.35% after trim |
| bandgap | ff, 1.08 V, -40 C, bcs passives | phase margin 78.9 deg, loop gain 29.8 dB |
| bandgap and startup | ff, 1.08 V, -40 C, bcs passives | settled within 2.74 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | ff, 1.08 V, -40 C, bcs passives | loop gain 73.8 dB, phase margin 69.8 deg, vr error +0.004% |
| trigen (extracted) | ff, 1.08 V, -40 C, bcs passives | sources move at most 0.26% over the ramp and the supply |
| pwmcomp | ff, 1.08 V, -40 C, bcs passives | duty error -0.21 / -0.21 / -0.22 points at 10 / 50 / 90% of the span |
| whole circuit | ff, 1.08 V, -40 C, bcs passives | reading 1.2535 MHz at 27 C, 1.2 V; untrimmed 1.2561 MHz; code 3; +0.51% after trim |
| bandgap | ss with bcs passives, 1.2 V, 27 C | phase margin 82.3 deg, loop gain 28.1 dB |
| bandgap and startup | ss with bcs passives, 1.2 V, 27 C | settled within 3.26 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | ss with bcs passives, 1.2 V, 27 C | loop gain 73.4 dB, phase margin 74.4 deg, vr error +0.010% |
| trigen (extracted) | ss with bcs passives, 1.2 V, 27 C | sources move at most 0.23% over the ramp and the supply |
| pwmcomp | ss with bcs passives, 1.2 V, 27 C | duty error -0.25 / -0.18 / -0.16 points at 10 / 50 / 90% of the span |
| whole circuit | ss with bcs passives, 1.2 V, 27 C | reading 1.2338 MHz at 27 C, 1.2 V; untrimmed 1.2338 MHz; code 3; -1.25% after trim |
| bandgap | ff with wcs passives, 1.2 V, 27 C | phase margin 81.0 deg, loop gain 29.5 dB |
| bandgap and startup | ff with wcs passives, 1.2 V, 27 C | settled within 4.76 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | ff with wcs passives, 1.2 V, 27 C | loop gain 68.9 dB, phase margin 77.6 deg, vr error +0.014% |
| trigen (extracted) | ff with wcs passives, 1.2 V, 27 C | sources move at most 0.72% over the ramp and the supply |
| pwmcomp | ff with wcs passives, 1.2 V, 27 C | duty error -0.19 / -0.14 / -0.17 points at 10 / 50 / 90% of the span |
| whole circuit | ff with wcs passives, 1.2 V, 27 C | reading 0.8675 MHz at 27 C, 1.2 V; untrimmed 0.8675 MHz; code 26; -0.24% after trim |
| bandgap | sf, 1.2 V, 27 C | phase margin 81.7 deg, loop gain 29.1 dB |
| bandgap and startup | sf, 1.2 V, 27 C | settled within 3.97 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | sf, 1.2 V, 27 C | loop gain 69.3 dB, phase margin 76.7 deg, vr error +0.010% |
| trigen (extracted) | sf, 1.2 V, 27 C | sources move at most 0.27% over the ramp and the supply |
| pwmcomp | sf, 1.2 V, 27 C | duty error -0.20 / -0.20 / -0.22 points at 10 / 50 / 90% of the span |
| whole circuit | sf, 1.2 V, 27 C | reading 1.0204 MHz at 27 C, 1.2 V; untrimmed 1.0204 MHz; code 15; +0.48% after trim |
| bandgap | fs, 1.2 V, 27 C | phase margin 81.6 deg, loop gain 28.5 dB |
| bandgap and startup | fs, 1.2 V, 27 C | settled within 3.92 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | fs, 1.2 V, 27 C | loop gain 73.0 dB, phase margin 75.9 deg, vr error +0.014% |
| trigen (extracted) | fs, 1.2 V, 27 C | sources move at most 0.42% over the ramp and the supply |
| pwmcomp | fs, 1.2 V, 27 C | duty error -0.11 / -0.14 / -0.15 points at 10 / 50 / 90% of the span |
| whole circuit | fs, 1.2 V, 27 C | reading 1.0263 MHz at 27 C, 1.2 V; untrimmed 1.0263 MHz; code 14; -0.48% after trim |
