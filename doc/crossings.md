# Crossings

The specification's ranges allow process, supply, temperature and passives to meet in more ways than the three sign-off corners. `make crossings` (benches/crossings.py) runs each block's shortest bench and the carrier bench once at each crossing below, outside CI, from a copy of signoff/ricflat.toml with seven more corners in build/, each bench at its crossing's temperature, and writes the table. trigen is its extracted layout in every bench that contains it, and the other blocks are their schematics. hbt follows the passives, and sf and fs run typical passives. The table comes from these runs on 2026-12-25, on the design of the third mismatch attempt, which the final clean-clone CI run of the same day signs off.

Every binding row and every row of the project's own is met at every crossing, and so is the stretch row (within 2% after trim): the carrier after trim reads -0.22 to +1.32%. The second attempt's design missed the stretch row at ff, 1.08 V and 125 C with +2.35%; there the untrimmed carrier now runs 1.4% above its own reading at 1.2 V and 27 C (1.35% before). A first cut of the third attempt, with a 32/1 um vh input pair, read +3.05% there, which led to the 16/2 um pair (design failure notes). Start-up settles within 5.39 us, trigen's sources move at most 0.51%, and pwmcomp's duty error is -0.23 to -0.09 point. ss, 1.08 V and 125 C with wcs passives is also the sign-off's slow corner at 125 C.

| Block | Crossing | Figure |
|---|---|---|
| bandgap | ss, 1.08 V, 125 C, wcs passives | phase margin 80.9 deg, loop gain 27.6 dB |
| bandgap and startup | ss, 1.08 V, 125 C, wcs passives | settled within 5.39 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | ss, 1.08 V, 125 C, wcs passives | loop gain 70.5 dB, phase margin 76.0 deg, vr error +0.008% |
| trigen (extracted) | ss, 1.08 V, 125 C, wcs passives | sources move at most 0.30% over the ramp and the supply |
| pwmcomp | ss, 1.08 V, 125 C, wcs passives | duty error -0.19 / -0.16 / -0.09 points at 10 / 50 / 90% of the span |
| whole circuit | ss, 1.08 V, 125 C, wcs passives | reading 0.8497 MHz at 27 C, 1.2 V; untrimmed 0.8591 MHz; code 28; +0.82% after trim |
| bandgap | ff, 1.08 V, 125 C, bcs passives | phase margin 81.1 deg, loop gain 27.5 dB |
| bandgap and startup | ff, 1.08 V, 125 C, bcs passives | settled within 3.59 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | ff, 1.08 V, 125 C, bcs passives | loop gain 61.8 dB, phase margin 69.0 deg, vr error -0.007% |
| trigen (extracted) | ff, 1.08 V, 125 C, bcs passives | sources move at most 0.30% over the ramp and the supply |
| pwmcomp | ff, 1.08 V, 125 C, bcs passives | duty error -0.13 / -0.11 / -0.11 points at 10 / 50 / 90% of the span |
| whole circuit | ff, 1.08 V, 125 C, bcs passives | reading 1.2352 MHz at 27 C, 1.2 V; untrimmed 1.2523 MHz; code 3; +1.32% after trim |
| bandgap | ff, 1.08 V, -40 C, bcs passives | phase margin 73.7 deg, loop gain 31.5 dB |
| bandgap and startup | ff, 1.08 V, -40 C, bcs passives | settled within 3.03 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | ff, 1.08 V, -40 C, bcs passives | loop gain 73.7 dB, phase margin 70.0 deg, vr error +0.002% |
| trigen (extracted) | ff, 1.08 V, -40 C, bcs passives | sources move at most 0.21% over the ramp and the supply |
| pwmcomp | ff, 1.08 V, -40 C, bcs passives | duty error -0.20 / -0.21 / -0.23 points at 10 / 50 / 90% of the span |
| whole circuit | ff, 1.08 V, -40 C, bcs passives | reading 1.2352 MHz at 27 C, 1.2 V; untrimmed 1.2502 MHz; code 3; +0.15% after trim |
| bandgap | ss with bcs passives, 1.2 V, 27 C | phase margin 77.8 deg, loop gain 30.0 dB |
| bandgap and startup | ss with bcs passives, 1.2 V, 27 C | settled within 2.68 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | ss with bcs passives, 1.2 V, 27 C | loop gain 73.5 dB, phase margin 71.2 deg, vr error +0.007% |
| trigen (extracted) | ss with bcs passives, 1.2 V, 27 C | sources move at most 0.20% over the ramp and the supply |
| pwmcomp | ss with bcs passives, 1.2 V, 27 C | duty error -0.22 / -0.18 / -0.17 points at 10 / 50 / 90% of the span |
| whole circuit | ss with bcs passives, 1.2 V, 27 C | reading 1.2243 MHz at 27 C, 1.2 V; untrimmed 1.2243 MHz; code 4; +0.15% after trim |
| bandgap | ff with wcs passives, 1.2 V, 27 C | phase margin 76.2 deg, loop gain 31.4 dB |
| bandgap and startup | ff with wcs passives, 1.2 V, 27 C | settled within 4.34 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | ff with wcs passives, 1.2 V, 27 C | loop gain 68.6 dB, phase margin 76.5 deg, vr error +0.009% |
| trigen (extracted) | ff with wcs passives, 1.2 V, 27 C | sources move at most 0.51% over the ramp and the supply |
| pwmcomp | ff with wcs passives, 1.2 V, 27 C | duty error -0.18 / -0.14 / -0.17 points at 10 / 50 / 90% of the span |
| whole circuit | ff with wcs passives, 1.2 V, 27 C | reading 0.8596 MHz at 27 C, 1.2 V; untrimmed 0.8596 MHz; code 27; +0.01% after trim |
| bandgap | sf, 1.2 V, 27 C | phase margin 77.1 deg, loop gain 31.0 dB |
| bandgap and startup | sf, 1.2 V, 27 C | settled within 3.61 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | sf, 1.2 V, 27 C | loop gain 69.1 dB, phase margin 74.1 deg, vr error +0.006% |
| trigen (extracted) | sf, 1.2 V, 27 C | sources move at most 0.23% over the ramp and the supply |
| pwmcomp | sf, 1.2 V, 27 C | duty error -0.20 / -0.20 / -0.22 points at 10 / 50 / 90% of the span |
| whole circuit | sf, 1.2 V, 27 C | reading 1.0131 MHz at 27 C, 1.2 V; untrimmed 1.0131 MHz; code 15; -0.22% after trim |
| bandgap | fs, 1.2 V, 27 C | phase margin 76.9 deg, loop gain 30.5 dB |
| bandgap and startup | fs, 1.2 V, 27 C | settled within 3.38 us of the end of a 1 us, 10 us or 1 ms ramp |
| vtoi | fs, 1.2 V, 27 C | loop gain 73.0 dB, phase margin 73.7 deg, vr error +0.011% |
| trigen (extracted) | fs, 1.2 V, 27 C | sources move at most 0.32% over the ramp and the supply |
| pwmcomp | fs, 1.2 V, 27 C | duty error -0.12 / -0.13 / -0.14 points at 10 / 50 / 90% of the span |
| whole circuit | fs, 1.2 V, 27 C | reading 1.0198 MHz at 27 C, 1.2 V; untrimmed 1.0198 MHz; code 15; +0.45% after trim |
