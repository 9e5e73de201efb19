# Mismatch of the untrimmed carrier

The untrimmed carrier must stay inside 0.82 to 1.30 MHz at every corner under fixed-seed mismatch, and the trim reading at 27 C must land inside the same window, or the part is refused. The corners alone leave about 3.7% at each end (slow reads 0.850 MHz and fast 1.254 MHz at trim), so three sigma of mismatch must fit in that margin, which needs a sigma of 0.65% or less at each corner. `make mismatch` runs the carrier bench at typical, 1.2 V and 27 C over 30 fixed-seed samples and prints the spread.

## Results

| Design | Run | Samples | Mean (MHz) | Sigma | Range (MHz) |
|---|---|---|---|---|---|
| first cut (commit 8a854ba) | the same `signoff sim` command on a checkout of that commit, 2026-12-25 | 30 at tt, 27 C | 1.0177 | 4.864% | 0.920 to 1.120 |
| present | `make mismatch`, 2026-12-25 | 30 at tt, 27 C | 1.0231 | 1.020% | 1.004 to 1.047 |

The sign-off's own samples, six at each corner and temperature in the clean-clone .ci/run of 2026-12-25, give a sigma of 0.92 and 0.87% at tt (-40 and 125 C), 0.87 and 0.99% at slow and 1.05 and 0.82% at fast. Their lowest reading is 0.840 MHz (slow, -40 C, sample 2) and their highest 1.266 MHz (fast, -40 C), both inside the window.

The 0.65% target is not reached. It stands in signoff/pending with this figure.

## Where the spread comes from

Each block was run alone with 20 fixed-seed samples at typical in scratch benches, before and after each change.

| Term | First cut | Now | What changed |
|---|---|---|---|
| trigen alone (ideal 4.86 uA, window through 150 kohm and 2.4 pF) | 4.64% | 0.39% | comparator loads 16 um2, mirrors 448 and 512 um2 in strong inversion, input pairs 8 and 16 um2 |
| bandgap, vslope over (vh - vl) | 1.24% | 0.38% | every mirror PMOS at 8 um length, M13 and M14 at 128 um2, npn devices as unit instances |
| vtoi, vr against vslope (vtoi_loop, 6 samples) | not measured | 0.16% | the folded-cascode input pair of 80 um2 |

These terms add to about 0.57% in quadrature, while the whole circuit gives 1.02%. The rest has not been separated by simulation. The terms not yet measured alone are vtoi's R1 (0.5 um wide rppd, about 0.17% alone), the match of the DAC legs to the output device M7, the comparators' bias from the bandgap (their delays move the period), and the sample-to-sample change of the 11 mV ripple that comparator kickback leaves on vh.
