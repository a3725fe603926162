# Mismatch bench start

## Failure

The mismatch bench reads the static phase error from the charge bench's circuit over three
reference cycles, the first two with equal edges and the third with fb 20 ps late. In run CI-8
seed 4 gave +141 and +168 ps at vd = 0 and +0.2 V, and seed 8 gave +96 to +142 ps, at tt. With the
pump fix of the note on the pump's dump followers under mismatch, seed 4 had a gain of only 2.8 to
3.0 uA against 5.6 to 23 uA for most seeds, and seed 1 at vd = +0.2 V found no operating point
from either of the bench's guesses, so the bench stopped.

## Cause

Each case started from the detector's own operating point. With ref and fb both low, the detector
has no defined state at DC, and the solver found either up and dn both high or both low
depending on the seed. With both low every source runs into its dump, so the pump's
common-mode loop is open and pbias sits wherever the loop's offset puts it (0.60 to 0.66 V in
seeds 4 and 8, see the note on the pump's dump followers under mismatch). The output common mode
then moves through the filter's 48 pF, which takes microseconds, and the 10 ns run measures a
pump far from lock.

The same detector state also made the operating point hard to solve. Of the 49 operating points
that CI-8 solved, 9 converged in gmin stepping, 39 needed source stepping, and one failed and was
run again from the centred guess.

## Fix, not yet in the bench

The change below was made and run on a copy of the project. It is not in mallard/mismatch.py yet,
because a changed bench must run in a whole CI run before it lands, which did not fit after CI-8.

Every case now starts with the detector held in its reset overlap while the operating point is
solved. The bench adds an `.ic` line that holds the latch outputs ub and db of mr_pfd and the
NANDs a3 and b3, which take the reset, at 0 V. This is the state just after both edges have arrived, so up and
dn are high, every source drives its output, and the common-mode loop is closed at DC. pbias
then solves to 0.44 to 0.50 V in seeds 1, 3, 4 and 8 (run mmstart-q1348b). At time zero the `.ic`
is released, the delayed reset clears both sides together, and the first equal edges follow at
0.5 ns.

We hold nodes at 0 V on purpose. A first try held up and dn at vdd and upb and dnb at 0 V. It
gave seeds 4 and 8 (run mmstart-q48), but ngspice keeps an `.ic` value fixed while source
stepping lowers the supply, and seeds 1 and 3 failed their operating point in the first full run
at tt, whose folder run mmstart-tt later reused. Holding only ub and db left seed 4 with its fb
latch set, which gave a lone dn pulse before the first edge (run mmstart-q1348). With all four
nodes held, every one of the 48 cases converges in gmin stepping.

A third try without any node set follows the two guesses, since with the pump fix that deck
converged where the guesses did not. With the overlap held it was not needed in either run
below.

The bench also reads the charge of the first equal cycle. In a settled case it matches the
second, so the bench notes how far the first cycle's phase error lies from the measured one.

## Results

All figures come from the schematic at tt, code 0. The gain is the change in net charge per
reference cycle for a lagging fb. The last column gives the largest difference between the
first and second equal cycles over the three vd.

With mr_cp as it stands (run mmstart-tt):

| Seed | vd = -0.2 V (ps) | vd = 0 (ps) | vd = +0.2 V (ps) | Gain (uA) | First cycle (ps) |
|---|---|---|---|---|---|
| 1 | -8.97 | -5.00 | -1.65 | 7.07, 7.09, 7.00 | 0.82 |
| 2 | +10.42 | +12.30 | +16.21 | 11.46, 11.61, 11.28 | 1.38 |
| 3 | -7.76 | -5.02 | -2.11 | 16.06, 15.73, 15.50 | 0.35 |
| 4 | -5.15 | +0.00 | +5.13 | 5.50, 5.60, 5.04 | 1.51 |
| 5 | +55.98 | +80.43 | +97.34 | 4.52, 3.26, 2.97 | 22.42 |
| 6 | -4.28 | -0.52 | +3.26 | 23.33, 22.91, 22.37 | 0.20 |
| 7 | -12.34 | -10.48 | -8.15 | 15.23, 14.87, 14.56 | 0.77 |
| 8 | +1.69 | +5.21 | +10.02 | 7.72, 7.76, 7.47 | 0.47 |
| 9 | +0.77 | +4.23 | +8.14 | 13.82, 13.71, 13.49 | 0.50 |
| 10 | -8.41 | -5.46 | -2.93 | 10.80, 10.92, 10.66 | 0.47 |
| 11 | -2.98 | +2.19 | +7.00 | 5.62, 5.41, 5.16 | 0.97 |
| 12 | -11.20 | -8.09 | -5.63 | 19.21, 19.03, 18.32 | 0.25 |
| 13 | +0.78 | +4.73 | +8.92 | 16.74, 16.44, 16.07 | 0.31 |
| 14 | +7.93 | +12.99 | +18.50 | 9.39, 9.00, 8.74 | 1.42 |
| 15 | +2.10 | +4.62 | +7.08 | 13.51, 13.30, 12.95 | 0.44 |
| 16 | -15.85 | -9.40 | -5.89 | 9.40, 9.26, 8.98 | 2.28 |

Seed 5 still fails. Its gain falls to 3.0 to 4.5 uA and its first cycle lies 16 to 22 ps from the
second, because its vcp dump follower cannot carry the difference between its p and n sources
(see the note on the pump's dump followers under mismatch). Seeds 4, 8 and 16, which CI-8 also
had outside the row, now come in at -15.9 to +10.0 ps with gains like those of the other seeds.
The bench's ngspice CPU was 25.7 min, 4.2 min of it in the buffer runs.

With the pump fix of that note applied to a copy (run mmstart-fix-tt):

| Seed | vd = -0.2 V (ps) | vd = 0 (ps) | vd = +0.2 V (ps) | Gain (uA) | First cycle (ps) |
|---|---|---|---|---|---|
| 1 | -6.71 | -3.22 | -0.11 | 7.16, 7.11, 7.05 | 0.88 |
| 2 | +6.46 | +9.22 | +11.94 | 11.87, 12.07, 11.72 | 0.27 |
| 3 | -6.56 | -3.44 | +0.14 | 15.92, 15.74, 15.56 | 0.19 |
| 4 | +2.29 | +1.67 | +1.52 | 5.37, 5.58, 5.25 | 1.15 |
| 5 | +22.95 | +26.51 | +31.76 | 6.63, 6.61, 6.39 | 1.09 |
| 6 | -2.62 | +0.10 | +2.98 | 22.67, 22.59, 21.85 | 0.10 |
| 7 | -12.33 | -10.20 | -8.33 | 15.26, 14.99, 14.53 | 0.23 |
| 8 | +0.27 | +2.54 | +5.12 | 8.16, 7.96, 7.74 | 0.28 |
| 9 | +0.43 | +3.84 | +7.58 | 14.02, 13.88, 13.69 | 0.57 |
| 10 | -9.32 | -5.76 | -2.98 | 11.00, 11.06, 10.96 | 0.35 |
| 11 | -1.41 | +2.60 | +6.70 | 5.30, 5.46, 5.51 | 0.52 |
| 12 | -11.00 | -7.46 | -3.88 | 19.68, 19.31, 18.80 | 0.31 |
| 13 | +1.15 | +4.45 | +8.03 | 16.43, 16.42, 16.09 | 0.08 |
| 14 | +7.36 | +10.53 | +14.76 | 9.38, 9.12, 8.85 | 0.72 |
| 15 | +1.61 | +4.54 | +7.54 | 13.58, 13.31, 13.10 | 0.35 |
| 16 | -9.60 | -6.81 | -3.60 | 9.09, 8.96, 8.84 | 0.38 |

Every seed now lies within -12.3 and +31.8 ps, every first cycle within 1.2 ps of the second, and
the gains within 5.3 and 22.7 uA. Against runs pumpfix-a2-quick and pumpfix-a2-rest, which
started from the detector's own operating point, seeds 3, 5, 6, 7, 14 and 15 agree within 0.1 ps
and seeds 11, 12, 13 and 16 within 0.6 ps. Seeds 1, 2, 9 and 10 move by 1.0 to 4.4 ps, and seeds
4 and 8 by up to 12.7 and 19.0 ps (from +15.0 to -6.3 ps and -11.3 to +21.6 ps, to +1.5 to +2.3
ps and +0.3 to +5.1 ps). Seed 1 at vd = +0.2 V converges from the deck's own guess. The bench's
ngspice CPU was 25.8 min, 4.0 min of it in the buffer runs, against 28.6 min in CI-8.

## How far the start is from lock

The first-cycle column shows that the detector, the switch nodes and the dumps settle within a
reference cycle. The common-mode loop does not. In lock it closes only during the reset overlap,
and pbias sits on a slow pole, so it creeps away from its DC value for microseconds. We ran seed 8
at vd = 0 with mr_cp as it stands for up to 300 reference cycles of equal edges, with fb 20 ps
late at a few chosen cycles, each read like the bench's third cycle (run mmstart-long,
schematic). The decks are the bench's own, with 1 ps steps as in the bench or 2 ps to save time,
and one of them has the charge bench's two 1 uS common-mode sources at 1 nS. The last column
starts from the detector's own operating point, as the bench did before. The 2 ps runs with the
held start stopped at 960 ns with "Timestep too small", after the cycles in the table.

| Cycle | Time (ns) | Held, 1 ps (ps, uA) | Held, 2 ps (ps, uA) | Held, 2 ps, 1 nS (ps, uA) | Own start, 2 ps (ps, uA) |
|---|---|---|---|---|---|
| 2 | 7 | +5.21, 7.76 | +4.68, 8.59 | +4.64, 8.61 | +157.95, 2.72 |
| 60 | 192 | +5.50, 7.51 | +4.63, 7.77 | +4.25, 7.93 | +163.50, 2.62 |
| 100 | 320 | +5.92, 7.37 | | | |
| 150 | 480 | | +5.63, 7.37 | +4.47, 7.84 | +161.11, 2.64 |

Each cell gives the phase error and the gain. From the held start pbias rises by 6.1 mV in 480
ns and 12.4 mV in 960 ns, still at 11 mV/us at the end, and by 1.4 and 2.9 mV with the sources
at 1 nS. From the detector's own start pbias begins at 0.657 V with the vcp dump 296 mV below vcp,
and has come down only to 0.648 V by 480 ns, so that start would need well over ten
microseconds.

Most of the drift from the held start comes from the bench. Its 1 uS sources draw current all
the time, and the loop, which acts only during the overlap, must pull the p sources away from
the n sources to supply it. In the loop, vcp and vcn drive only gates of mr_reg. Over 320 ns the
phase error at 1 ps steps moves by 0.7 ps, about as much as halving the step moves it, and with
the sources at 1 nS it moves by less than 0.4 ps over 480 ns. Lock itself would take several
microseconds, well over a thousand reference cycles and about 140 CPU minutes a case at 1 ps
steps, so the bench does not run towards it. We take the figures from the held start as lock
figures to about a picosecond.

## What is left

Seed 5 misses the row with mr_cp as it stands, and the pump fix brings it in at +31.8 ps. The
charge bench's 1 uS sources load the common mode in a way the loop does not, which matters only
in runs far longer than this bench's.
