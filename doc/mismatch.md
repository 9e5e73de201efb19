# Mismatch of the untrimmed carrier

The untrimmed carrier must stay inside 0.82 to 1.30 MHz at every corner under fixed-seed mismatch, and the trim reading at 27 C must land inside the same window, or the part is refused. The corners alone leave about 3.7% at each end (slow reads 0.850 MHz and fast 1.254 MHz at trim), so three sigma of mismatch must fit in that margin, which needs a sigma of 0.65% or less at each corner. `make mismatch` runs the carrier bench at typical, 1.2 V and 27 C over 30 fixed-seed samples and prints the spread.

## Results

| Design | Run | Samples | Mean (MHz) | Sigma | Range (MHz) |
|---|---|---|---|---|---|
| first cut (commit 8a854ba) | the same `signoff sim` command on a checkout of that commit, 2026-12-25 | 30 at tt, 27 C | 1.0177 | 4.864% | 0.920 to 1.120 |
| second attempt (commit 7df1637) | `make mismatch`, 2026-12-25 | 30 at tt, 27 C | 1.0231 | 1.020% | 1.004 to 1.047 |
| third attempt, not landed (branch third-mismatch-attempt, commit c1704cd) | `make mismatch` on that commit, 2026-12-25 | 30 at tt, 27 C | 1.0146 | 0.541% | 1.006 to 1.026 |
| present (fourth attempt) | `make mismatch` on the design of commit 33d5e2f, 2026-12-25 | 30 at tt, 27 C | 1.0209 | 0.507% | 1.009 to 1.032 |

The sign-off's own samples, six at each corner and temperature in the clean-clone .ci/run of commit a59e6b3 (2026-12-25), give a sigma of 0.46 and 0.41% at tt (-40 and 125 C), 0.47 and 0.48% at slow and 0.45 and 0.39% at fast. Their lowest reading is 0.852 MHz (slow, -40 C) and their highest 1.249 MHz (fast, -40 C). With the second attempt's design the same samples gave 0.82 to 1.05% (0.840 to 1.266 MHz).

The present design meets the 0.65% target with 0.507%. It is the third attempt's design with a bandgap core of 24 npn instances in place of 48, which keeps the sign-off within its CPU budget (fourth attempt, below). The second attempt's 1.020% and the third attempt's records are kept below.

## Where the spread comes from

Each block was run alone with 20 fixed-seed samples at typical in scratch benches, before and after each change.

| Term | First cut | Now | What changed |
|---|---|---|---|
| trigen alone (ideal 4.86 uA, window through 150 kohm and 2.4 pF) | 4.64% | 0.39% | comparator loads 16 um2, mirrors 448 and 512 um2 in strong inversion, input pairs 8 and 16 um2 |
| bandgap, vslope over (vh - vl) | 1.24% | 0.38% | every mirror PMOS at 8 um length, M13 and M14 at 128 um2, npn devices as unit instances |
| vtoi, vr against vslope (vtoi_loop, 6 samples) | not measured | 0.16% | the folded-cascode input pair of 80 um2 |

These terms add to about 0.57% in quadrature, while the whole circuit gives 1.02%. The rest was not separated by these block benches; the third attempt below separated it in the whole circuit. The terms not yet measured alone are vtoi's R1 (0.5 um wide rppd, about 0.17% alone), the match of the DAC legs to the output device M7, the comparators' bias from the bandgap (their delays move the period), and the sample-to-sample change of the 11 mV ripple that comparator kickback leaves on vh.

## Third attempt (branch third-mismatch-attempt, not landed as it was)

The blocks alone did not add up to the whole circuit's spread, so the third attempt split it in the whole circuit itself. Scratch runs repeated the 27 C reading at code 16 on the 30 sample netlists of `make mismatch`, with the kit's mismatch switched off (mm_ok=0) in every device but one group, 20 samples a group at tt, of which 12 to 20 ran to the end (the others stopped on 'timestep too small', since these scratch runs had no fallback), so each sigma is known within about 16 to 20%. On the present design, trigen extracted unless marked schematic:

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

The changes, each against its group: trigen's input pairs 32 um2 (vh's 16/2 um, vl's 32/1 um), loads 36 um2, every comparator bias mirror at 2 um length with twice the width, mirrors 1,792 um2 (NMOS, 56/32 um) and 1,152 um2 (PMOS, 96/12 um); the bandgap's M13 and M14 at 512 um2 (four 16 um fingers, four times the current from a quarter the divider impedance, R3A, R3B and R4 2 um wide), vh and vl held by 9.6 pF against the larger pairs' kickback, 16 npn unit instances a side (Q2 as 16 of Nx = 8), R2 retuned for a flat window at 1 um width and M15 for the same slope of vslope over the window (within 0.03 points of the present design's at each corner, bandgap-only operating points), R1, R2A and R2B 1 um wide, amplifier pair 64 um2; vtoi's R1 1 um wide (432.8 um, code 16 re-centred), input pair 160 um2 and a 12 pF Miller capacitor. The drawn trigen grew from 53,240 to about 118,000 um2 (its NMOS mirror rows with 32 um gates are laid out long and not compacted).

Runs on that design (2026-12-25): `make mismatch` 0.541% (table above); the same split, with vh's pair then at 32/1 um, gave trigen 0.29%, bandgap 0.29% and vtoi 0.21%; `make crossings` met every binding, stretch and own row at the seven crossings (carrier after trim -0.22 to +1.32%); `make steps-full` largest step 2.029%, delay term 70.1 ns.

Why it is not landed: its clean-clone .ci/run (commit c1704cd, 2026-12-25) ended SIGNOFF FAIL. At the slow corner and -40 C the whole circuit found no operating point in 13 bench points, also when the command benches restarted from an operating point at reltol 1e-3, and the run took 205.8 CPU minutes before the trigen configuration had run, against the 200 allowed (carrier points 157 s each on average against 73 s, and one point at ff, 125 C spent about 20 minutes in the first-order fallback). A restart from a transient operating point at reltol 1e-2 converged on those decks (commit fbd0194 on the same branch) but has not been through CI, and the CPU time has not been brought down.

## After the third attempt: what a fourth must solve

The runs below were made after the model was added, to find what a fourth attempt must do differently. They changed no design.

The branch's whole-circuit points are slower because the circuit is larger, not because the solver takes more steps. One carrier transient at tt and 27 C (the 27 C reading) with `rusage all`: the landed design takes 4,821 timepoints and 24.1 s of analysis (matrix load 20.6 s, factor 2.2 s); the branch takes 4,936 timepoints and 37.9 s (load 27.8 s, factor 7.7 s). A carrier point at tt and 27 C took 57 s on main and 87 s on the branch in the same minute. The kit's npn13G2 draws its mismatch as a 10% area factor on each instance (agauss in sg13g2_hbt_mod_mismatch.lib), whatever its Nx, so only repeated instances average it, and the branch's 48 npn instances, against the landed 16, add VBIC nodes to every whole-circuit point. The landed CI run with the model (commit 798a69c) took 165.4 CPU minutes, so a design 1.5 times slower per point would need about 250.

The branch's trigen and vtoi with the landed bandgap (scratch worktree, `make mismatch`, 30 samples at tt and 27 C) spread 0.815% (mean 0.983 MHz, 0.969 to 0.999 MHz), against 0.541% with the branch's bandgap and 1.020% landed. The bandgap's share must therefore come down too, and the npn units are its largest term (0.28% of the landed 0.47%). A fourth attempt needs a bandgap whose npn spread falls without many more VBIC instances (a larger emitter ratio, or fewer instances carrying more of the matching), or the CPU time recovered elsewhere in CI, and the reltol 1e-2 operating-point restart put through CI at slow and -40 C.

## Fourth attempt (landed)

The fourth attempt keeps the third attempt's trigen, vtoi and bandgap window (M13 and M14, R3A, R3B and R4 2 um wide, vh and vl at 9.6 pF, amplifier and resistor widths) and changes only the bandgap core. Since the kit spreads every npn instance by 10% of its area whatever its Nx, the ratio is taken from Q2's emitters and the matching from the instance count: Q1 is 4 instances of one emitter, Q2 12 instances of 10 emitters (1:30, so dVbe is 88 mV in place of 54 mV), and Q3 8 instances of one emitter. R1 grows by ln(30) / ln(8) to 333.5 um (1 um wide) for the same PTAT current, R2A and R2B are 1600 um and M15 3.24 um for the same slope. Bandgap-only operating points at tt, slow and fast (1.2 V, -40, 27 and 125 C) give vslope / (vh - vl) within 0.0007 of the third attempt's intermediate design with the second attempt's npn counts at every point, and the window within 0.6%. The rows of npn units in circuit/bandgap.sch are typed out by circuit/generators/bandgap_units.py.

Each step was run with `make mismatch` (30 samples at tt and 27 C) in a scratch worktree on 2026-12-25:

| Core | Sigma | Mean (MHz) |
|---|---|---|
| the third attempt's trigen and vtoi with the second attempt's bandgap | 0.815% | 0.983 |
| Q1 4, Q2 8 of 10 emitters (1:20), Q3 4, R1 293.8 um | 0.678% | 1.0201 |
| the same with Q3 8 and M15 3.24 um | 0.647% | 1.0197 |
| Q1 4, Q2 12 of 10 emitters (1:30), Q3 8, R1 333.5 um (landed) | 0.507% | 1.0209 |

One carrier transient at tt and 27 C (the 27 C reading, `rusage all`, machine otherwise idle) takes 4,989 timepoints and 23.4 s of analysis on this design (matrix load 20.3 s, factor 1.8 s), against 4,821 timepoints and 21.0 s for the second attempt's design in the same minute. The third attempt's 48 instances had tripled the factor time. At slow and -40 C the carrier bench converged at the nominal point and all six samples (one transient fell back to first order).

## After the supply work

`make mismatch` on the design of commit 6dbbd34 (2026-12-25) reads 0.926% (30 samples, mean 1.0233 MHz, 1.0051 to 1.0402), against 0.507% on the fourth attempt's design, so the untrimmed spread is again above the 0.65% that the trim window needs. The CI's six samples at each corner stay inside the untrimmed window (0.837 MHz at slow, -40 C, sample 2) and meet every trimmed row.

trigen alone shows the rise (trigen bench, extracted, tt, 27 C, 20 samples, fixed input currents and window): 0.762% on the landed design (19 samples ran, one stopped with 'timestep too small') against 1.064% on this one, which accounts for the whole circuit's rise in quadrature. On trigen's schematic the same bench reads 0.874%, and 0.765% with the vh comparator's NMOS sink mirror M27 and M36 at 12/3 um in place of 8/2 um, so the 16 um2 sink mirror of the new output stage is one share of it. That larger mirror also slowed the carrier by 0.7%, and it was not taken into the design. The rest of the rise was not split by group.
