# Mismatch of the untrimmed carrier

The untrimmed carrier must stay inside 0.82 to 1.30 MHz at every corner under fixed-seed mismatch, and the trim reading at 27 C must land inside the same window, or the part is refused. The corners alone left about 3.7% at each end with the second attempt (slow read 0.850 MHz and fast 1.254 MHz at trim), so three sigma of mismatch must fit in that margin, which needs a sigma of 0.65% or less at each corner. With the third attempt slow reads 0.850 MHz and fast 1.235 MHz (3.6% and 5.2% inside the window; the trim readings of `make crossings`, 2026-12-25). `make mismatch` runs the carrier bench at typical, 1.2 V and 27 C over 30 fixed-seed samples and prints the spread.

## Results

| Design | Run | Samples | Mean (MHz) | Sigma | Range (MHz) |
|---|---|---|---|---|---|
| first cut (commit 8a854ba) | the same `signoff sim` command on a checkout of that commit, 2026-12-25 | 30 at tt, 27 C | 1.0177 | 4.864% | 0.920 to 1.120 |
| second attempt (commit 7df1637) | `make mismatch`, 2026-12-25 | 30 at tt, 27 C | 1.0231 | 1.020% | 1.004 to 1.047 |
| present (third attempt) | `make mismatch`, 2026-12-25 | 30 at tt, 27 C | 1.0146 | 0.541% | 1.006 to 1.026 |

The 0.65% target is met by the third attempt. The sign-off's own samples at each corner and temperature are in the final .ci/run's report (README).

## Where the spread comes from

First and second attempts: each block was run alone with 20 fixed-seed samples at typical in scratch benches, before and after each change.

| Term | First cut | Second attempt | What changed |
|---|---|---|---|
| trigen alone (ideal 4.86 uA, window through 150 kohm and 2.4 pF) | 4.64% | 0.39% | comparator loads 16 um2, mirrors 448 and 512 um2 in strong inversion, input pairs 8 and 16 um2 |
| bandgap, vslope over (vh - vl) | 1.24% | 0.38% | every mirror PMOS at 8 um length, M13 and M14 at 128 um2, npn devices as unit instances |
| vtoi, vr against vslope (vtoi_loop, 6 samples) | not measured | 0.16% | the folded-cascode input pair of 80 um2 |

These terms add to about 0.57% in quadrature, while the whole circuit gave 1.02%; the third attempt below found the rest in the whole circuit.

## Third attempt: the spread split in the whole circuit

The blocks alone did not add up to the whole circuit's spread, so the third attempt split it in the whole circuit itself. Scratch runs repeated the 27 C reading at code 16 on the sample netlists of `make mismatch`, with the kit's mismatch switched off (mm_ok=0) in every device but one group, 20 samples a group at tt (each sigma within about 16%). The first table is the second attempt's design, trigen extracted unless marked schematic.

| Group | Sigma |
|---|---|
| whole circuit | 1.00% |
| trigen, extracted / schematic | 0.58% / 0.79% |
| trigen input pairs (schematic) | 0.47% |
| trigen mirrors M1 to M10 | 0.36% |
| trigen comparator bias mirrors (their delays) | 0.36% |
| trigen comparator loads | 0.27% |
| bandgap | 0.47% |
| bandgap npn units | 0.28% |
| bandgap M13 against M14 | 0.23% |
| bandgap amplifier | 0.18% |
| bandgap resistors | 0.12% |
| bandgap bias outputs, sense mirror, core mirror | 0.02%, 0.03%, 0.06% |
| vtoi | 0.32% (R1 0.15%, amplifier 0.15%, DAC legs 0.06%) |

What changed, each group against its term:

- trigen: vh comparator input pair 8 to 32 um2 (16/2 um: at 32/1 um the wider device's gate-drain capacitance made the carrier 2.5% supply-dependent at fast and hot), vl pair 16 to 32 um2 (32/1 um); loads 16 to 36 um2 at the same W/L; every bias mirror at 2 um length with twice the width (M20 from 1 to 4 um2); NMOS mirror 448 to 1,792 um2 (56/32 um), PMOS mirror 512 to 1,152 um2 (96/12 um). The drawn block grew from 53,240 to about 119,000 um2.
- bandgap: M13 and M14 at four times the width (four 16 um fingers, 512 um2), so the window and vslope run at four times the current from a quarter the divider impedance (R3A, R3B, R4 2 um wide); vh and vl hold 9.6 pF against the larger pairs' kickback; Q1 and Q3 16 unit instances each and Q2 16 instances of Nx = 8, with R2 retuned (1,735 um at 1 um width) so the window stays flat and M15 (6.48 um) so the ratio's slope over temperature stays within 0.03 points of the second attempt's at each corner; R1, R2A and R2B 1 um wide; amplifier pair 64 um2.
- vtoi: R1 1 um wide (428.1 um, code 16 re-centred), input pair 160 um2, Miller capacitor 12 pF for the margin the wider R1 cost.

After the changes (vh's pair then 32/1 um) the same split, schematic trigen, 20 samples, gave trigen 0.29%, bandgap 0.29% (npn units 0.17%) and vtoi 0.21%; the whole circuit with the extracted trigen gives 0.541% in `make mismatch` (with the final 16/2 um vh pair; 0.567% with a 32/1 um pair). Bandgap supply current rose from about 20 to 33 uA.
