# Mismatch bench start

The mismatch bench reads the static phase error from the charge bench's circuit over three
reference cycles, the first two with equal edges and the third with fb 20 ps late. The phase error
is minus the net charge of the second cycle over the gain, the change of net charge from the second
cycle to the lagged one divided by 20 ps. Each case is one transient of 10.1 ns at 1 ps steps, at
code 0 and vd = -0.2, 0 and +0.2 V, over seeds 1 to 16.

## Failure

In run CI-8 seed 4 gave +141 and +168 ps at vd = 0 and +0.2 V, and seed 8 gave +96 to +142 ps, at
tt. With the pump fix of the note on the pump's dump followers under mismatch, seed 4 had a gain of
only 2.8 to 3.0 uA against 5.6 to 23 uA for most seeds, and seed 1 at vd = +0.2 V found no
operating point from either of the bench's guesses, so the bench stopped. On a slower machine the
bench also timed out at its 40 minutes.

## Cause

Each case started from the detector's own operating point. With ref and fb both low, the detector
has no defined state at DC, and the solver found up and dn both high, both low, one of them high,
or a latch near mid-rail, depending on the seed and vd. With both low every source runs into its
dump, so the pump's common-mode loop is open and pbias sits wherever the loop's offset puts it
(0.60 to 0.68 V in seeds 4 and 8). The output common mode then moves through the filter's 48 pF,
which takes microseconds, and the 10 ns run measures a pump far from lock. With only one side set,
a dump often starts near a rail, up to 0.45 V from its output, and some cases also start with
pbias up to 90 mV off.

The same detector state made the operating point hard to solve. Of the 49 operating points that
CI-8 solved, 9 converged in gmin stepping, 39 needed source stepping, and one failed and was run
again from the centred guess.

## Fix

Every case now starts with the detector held in its reset overlap while the operating point is
solved. The bench adds this line to the charge bench's circuit:

```
.ic v(xpfd.ub)=0 v(xpfd.db)=0 v(xpfd.a3)=0 v(xpfd.b3)=0
```

It holds the latch outputs ub and db of mr_pfd and the NANDs a3 and b3, which take the reset, at
0 V. This is the state just after both edges have arrived, so up and dn are high, every source
drives its output, and the common-mode loop is closed at DC. At time zero the `.ic` is released,
the delayed reset clears both sides together, and the first equal edges follow at 0.5 ns. The
figure itself is read as before.

We hold nodes at 0 V on purpose. A first try held up and dn at vdd and upb and dnb at 0 V. It
brought in seeds 4 and 8 (run mmstart-q48), but ngspice keeps an `.ic` value fixed while source
stepping lowers the supply, and seeds 1 and 3 failed their operating point in the first full run
at tt. Holding only ub and db left seed 4 with its fb latch set, which gave a lone dn pulse before
the first edge (run mmstart-q1348). With all four nodes held, every case at every corner below
converged in gmin stepping.

A case that still finds no operating point from the deck's own guess is run again from outputs
and dumps guessed at mid-supply, and then with no node set. Neither was needed in any run below.

The bench also reads the net charge of the first equal cycle (0.4 to 3.6 ns) and notes, for each
seed, how far the phase error of that cycle alone lies from the measured one. In a settled case the
two agree within about a picosecond.

The duty cycle row is judged at tt alone, so the 16 buffer runs are made only there. At ss_cold and
ff_hot the bench makes the 16 charge runs alone, with every seed and vd of `spe_ps`.

## Results at tt

All figures come from the schematic at tt, code 0, in ps. Run mm-lock-tt is the bench as it now
stands. Run mm-base-tt is the bench with the old start, on the same machine, started eight minutes
earlier. It timed out at 40 minutes after seeds 1 to 9 and two cases of seed 10, so its figures are
read from the charge logs it left, and seeds 11 to 16 have no old figure. The first-cycle column
gives the largest difference between the first and second equal cycles over the three vd.

| Seed | mm-lock-tt, vd = -0.2 V | vd = 0 | vd = +0.2 V | First cycle | mm-base-tt, vd = -0.2 V | vd = 0 | vd = +0.2 V | Largest move |
|---|---|---|---|---|---|---|---|---|
| 1 | -8.97 | -5.00 | -1.65 | 0.82 | -3.62 | +1.36 | +8.03 | 9.68 |
| 2 | +10.42 | +12.30 | +16.21 | 1.38 | +13.92 | +15.04 | +20.01 | 3.80 |
| 3 | -7.76 | -5.02 | -2.11 | 0.35 | -7.76 | -5.02 | -2.11 | 0.00 |
| 4 | -5.15 | +0.00 | +5.13 | 1.51 | -8.45 | +141.46 | +167.75 | 162.62 |
| 5 | +55.98 | +80.43 | +97.34 | 22.42 | +56.19 | +80.31 | +96.66 | 0.68 |
| 6 | -4.28 | -0.52 | +3.26 | 0.20 | -4.29 | -0.51 | +3.37 | 0.11 |
| 7 | -12.34 | -10.48 | -8.15 | 0.77 | -12.29 | -14.91 | -9.77 | 4.43 |
| 8 | +1.69 | +5.21 | +10.02 | 0.47 | +95.75 | +123.90 | +142.20 | 132.18 |
| 9 | +0.77 | +4.23 | +8.14 | 0.50 | +9.52 | +5.49 | +7.85 | 8.75 |
| 10 | -8.41 | -5.46 | -2.93 | 0.47 | -27.64 | -6.40 | | 19.23 |
| 11 | -2.98 | +2.19 | +7.00 | 0.97 | | | | |
| 12 | -11.20 | -8.09 | -5.63 | 0.25 | | | | |
| 13 | +0.78 | +4.73 | +8.92 | 0.31 | | | | |
| 14 | +7.93 | +12.99 | +18.50 | 1.42 | | | | |
| 15 | +2.10 | +4.62 | +7.08 | 0.44 | | | | |
| 16 | -15.85 | -9.40 | -5.89 | 2.28 | | | | |

Run mm-lock-tt repeats run mmstart-tt, made earlier on a copy of the bench, to the two decimals
given in every seed. Every one of its 48 cases converged in gmin stepping. The row misses at seed
5 alone.

Seeds 3 and 5 started in the reset overlap before as well, and agree within 0.7 ps. Seed 6
started with up set and its vcp dump at a rail, yet agrees within 0.11 ps. Its gain is the
highest of all, 22 to 23 uA.

The other seeds move, and the old operating points show why (mm-base-tt against mm-lock-tt):

| Seed | Old start | Old pbias (V) | New pbias (V) | Move (ps) |
|---|---|---|---|---|
| 1 | up set, vcn dump at 0.666 V | 0.463 | 0.478 | 5.4 to 9.7 |
| 2 | up half set (ub at 0.34 V), vcp dump at 0.01 to 0.03 V | 0.455 | 0.445 | 2.7 to 3.8 |
| 4 | up and dn low | 0.411 to 0.679 | 0.498 to 0.501 | 3.3 to 162.6 |
| 7 | dn half set (db at 0.32 V), at vd = 0 and +0.2 V also up low and dumps at 0.59 and 0.02 V | 0.443 | 0.442 | 0.05 to 4.4 |
| 8 | up and dn low | 0.636 to 0.657 | 0.465 | 94.1 to 132.2 |
| 9 | up partly set (ub at 0.34 V), one dump at a rail | 0.439 to 0.535 | 0.444 | 0.3 to 8.8 |
| 10 | dn half set (db at 0.33 V), vcn dump at 0.02 V | 0.454 to 0.503 | 0.474 | 0.9 to 19.2 |

With the overlap held every dump starts within 61 mV of its output, and the first cycle lies within
2.3 ps of the second in every seed but 5. With the old start, a dump near a rail or pbias off its
locked value had not settled by the measured cycle. The size of a move does not follow the start
in every case (seed 9 at vd = +0.2 V moves 0.3 ps with its vcn dump at 0.65 V), but every case that
moves by more than 1 ps started outside the overlap, and every case that started inside it agrees
within 0.7 ps. Seed 16 had no old figure in mm-base-tt. In run mismatch-tt, the bench with the old
start as it ran in CI-8 (note on the pump's dump followers under mismatch), it gave -57.00, -32.40
and -14.71 ps, with both of its dumps 190 to 290 mV from their outputs at 4 ns at vd = -0.2 V. It
now gives -15.85, -9.40 and -5.89 ps, with its first cycle within 2.3 ps of the second.

Seed 5 stays out because its vcp dump follower cannot carry the difference between its p and n
sources (see the note on the pump's dump followers under mismatch). Its first cycle lies 22 ps
from the second for the same reason.

## Results at ss_cold and ff_hot

Runs mm-lock-ss_cold and mm-lock-ff_hot are the bench as it now stands, from the schematic at code
0, in ps. Every case converged in gmin stepping, from the deck's own guess.

| Seed | ss_cold, vd = -0.2 V | vd = 0 | vd = +0.2 V | First cycle | ff_hot, vd = -0.2 V | vd = 0 | vd = +0.2 V | First cycle |
|---|---|---|---|---|---|---|---|---|
| 1 | -10.73 | -5.65 | -1.74 | 1.20 | -8.24 | -4.29 | -0.69 | 0.56 |
| 2 | +16.55 | +15.71 | +21.19 | 3.88 | +6.13 | +9.29 | +13.47 | 0.27 |
| 3 | -8.86 | -5.94 | -3.23 | 0.33 | -7.28 | -3.84 | -0.55 | 0.21 |
| 4 | -5.20 | -1.11 | +5.01 | 0.95 | -4.35 | -0.29 | +5.16 | 0.80 |
| 5 | +103.69 | +199.26 | +226.50 | 52.99 | +26.45 | +33.47 | +43.20 | 8.43 |
| 6 | -4.51 | -0.52 | +3.18 | 0.12 | -4.72 | -0.38 | +4.14 | 0.37 |
| 7 | -14.37 | -11.56 | -10.36 | 1.29 | -10.96 | -7.80 | -5.41 | 0.20 |
| 8 | +2.16 | +6.18 | +12.04 | 1.05 | -0.67 | +4.22 | +9.74 | 0.43 |
| 9 | +1.99 | +5.55 | +9.14 | 0.62 | -0.50 | +3.02 | +7.19 | 0.25 |
| 10 | -9.30 | -7.21 | -4.77 | 1.54 | -7.48 | -4.51 | -1.58 | 0.42 |
| 11 | -2.97 | +2.42 | +6.96 | 0.83 | -4.42 | +1.89 | +6.81 | 0.83 |
| 12 | -13.10 | -9.98 | -7.67 | 0.88 | -10.39 | -7.24 | -3.90 | 0.29 |
| 13 | +2.06 | +6.20 | +10.60 | 0.32 | -0.69 | +3.27 | +7.69 | 0.21 |
| 14 | +11.14 | +16.91 | +23.36 | 2.39 | +4.80 | +9.52 | +15.90 | 1.00 |
| 15 | +2.77 | +5.35 | +8.14 | 0.85 | +0.42 | +3.81 | +6.81 | 0.20 |
| 16 | -17.77 | -11.89 | -8.42 | 2.66 | -17.58 | -6.78 | -2.70 | 1.45 |

Seed 5 misses the row at both corners, at +103.7 to +226.5 ps at ss_cold and at +43.2 ps (vd = +0.2
V) at ff_hot, and its first cycle lies 53 and 8.4 ps from the second, for the same reason as at tt.
Every other seed lies within -17.77 and +23.36 ps at ss_cold and within -17.58 and +15.90 ps at
ff_hot, with its first cycle within 3.9 ps (seed 2 at ss_cold) and 1.5 ps of the second. Note that
`signoff sim` at ss_cold and ff_hot lists the duty cycle row as not measured, since the bench
prints no `duty_pct` there. The row is a stretch row, set to tt alone in the locked limits.

## Run time

Wall time is that of `signoff sim` on this machine, 8 cores with other benches running beside it
(load average 8 to 12), and the CPU is the bench's own ngspice total.

| Run | Corner | Wall (min) | ngspice CPU (min) | Of it in buffer runs (min) |
|---|---|---|---|---|
| mm-lock-tt | tt | 39.6 | 74.3 | 10.3 |
| mm-lock-ss_cold | ss_cold | 28.0 | 55.2 | none made |
| mm-lock-ff_hot | ff_hot | 22.8 | 45.5 | none made |
| mm-base-tt | tt | 40.0, timed out | not noted | not reached |

The charge runs alone took 64.0 CPU minutes at tt, against 25.4 in CI-8 for the same 48 cases, so
this machine ran about 2.5 times slower than CI's.

## A 2 ps step in the charge runs

To cut the charge runs' CPU, the bench's decks were also run at 2 ps steps with the same held
start, for seeds 4, 8 and 16 (runs mm-lock-2ps-q8 and mm-lock-2ps-q416, schematic, tt). A coarser
step was to be kept only if every case lay within 0.5 ps of the 1 ps figure.

| Seed | 1 ps, vd = -0.2 V | vd = 0 | vd = +0.2 V | 2 ps, vd = -0.2 V | vd = 0 | vd = +0.2 V |
|---|---|---|---|---|---|---|
| 4 | -5.15 | +0.00 | +5.13 | -5.06 | -0.86 | +4.70 |
| 8 | +1.69 | +5.21 | +10.02 | +1.08 | +4.85 | +10.64 |
| 16 | -15.85 | -9.40 | -5.89 | -15.34 | -8.61 | -4.86 |

The 2 ps step moves the figure by up to 1.03 ps (seed 16, vd = +0.2 V), and by more than 0.5 ps in
six of the nine cases, so the bench keeps 1 ps. It would have halved the charge runs' CPU, to 125
to 138 s a seed against about 240 s at 1 ps in run mm-lock-tt.

## With the pump fix

The pump fix of the note on the pump's dump followers under mismatch was applied to a copy and run
with the held start (run mmstart-fix-tt, schematic, tt). It is not in mr_cp.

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

Every seed then lies within -12.3 and +31.8 ps, every first cycle within 1.2 ps of the second, and
the gains within 5.3 and 22.7 uA. Against runs pumpfix-a2-quick and pumpfix-a2-rest, which started
from the detector's own operating point, seeds 3, 5, 6, 7, 14 and 15 agree within 0.1 ps and seeds
11, 12, 13 and 16 within 0.6 ps. Seeds 1, 2, 9 and 10 move by 1.0 to 4.4 ps, and seeds 4 and 8 by
up to 12.7 and 19.0 ps.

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

Seed 5 misses the row at every corner with mr_cp as it stands, up to +226.5 ps at ss_cold. The pump
fix brings it in at +31.8 ps at tt, and was not run at the other corners with the held start. The
charge bench's 1 uS sources load the common mode in a way the loop does not, which matters only in
runs far longer than this bench's. The bench's allowance of 40 minutes (bench/benches.toml) leaves
no margin on a machine like this one, where run mm-lock-tt took 39.6 minutes at tt.

## Truncation-error steps

The charge runs took about three quarters of the bench's CPU at every corner. Each case stepped at
1 ps throughout its 10.1 ns, since ngspice's default charge tolerance (10 fC) never acts on the
femtofarad nodes of detector and pump, so truncation error never lengthened a step between edges.
With a charge tolerance of 1e-18 C, trtol 3 and a 10 ps ceiling, truncation error sets the steps:
short at every edge and long between them.

Accuracy was judged against fixed 0.5 ps steps (runs ref-tt, ref-ss_cold and ref-ff_hot, the
bench's own decks for the seeds below with only the step changed, schematic). In ps, the 0.5 ps
figure and how far each method lies from it:

| Corner, seed | vd (V) | 0.5 ps | 1 ps fixed | Truncation error |
|---|---|---|---|---|
| tt, 4 | -0.2 / 0 / +0.2 | -4.678 / -0.298 / +5.067 | -0.470 / +0.300 / +0.064 | +0.016 / +0.035 / +0.005 |
| tt, 7 | -0.2 / 0 / +0.2 | -12.237 / -9.904 / -7.945 | -0.103 / -0.581 / -0.208 | -0.038 / -0.013 / -0.034 |
| tt, 16 | -0.2 / 0 / +0.2 | -15.510 / -9.307 / -5.925 | -0.342 / -0.092 / +0.037 | +0.080 / +0.029 / -0.014 |
| ss_cold, 1 | -0.2 / 0 / +0.2 | -10.334 / -6.168 / -1.334 | -0.400 / +0.519 / -0.403 | +0.123 / +0.052 / -0.008 |
| ff_hot, 11 | -0.2 / 0 / +0.2 | -4.694 / +1.908 / +7.254 | +0.279 / -0.015 / -0.442 | -0.052 / -0.040 / -0.000 |
| tt, 5 | -0.2 / 0 / +0.2 | +56.611 / +80.096 / +97.174 | -0.631 / +0.331 / +0.163 | -0.019 / -1.424 / -0.074 |
| ff_hot, 5 | -0.2 / 0 / +0.2 | +26.053 / +32.598 / +42.079 | +0.394 / +0.867 / +1.124 | +0.080 / +0.000 / +0.021 |
| ss_cold, 5 | -0.2 / 0 / +0.2 | +109.461 / +211.476 / +209.816 | -5.770 / -12.217 / +16.681 | +3.512 / -12.391 / -8.618 |

In every case of the seeds that meet the row, truncation-error steps lie within 0.13 ps of the
0.5 ps figure, where 1 ps fixed steps lay up to 0.58 ps from it. Seed 5, whose dump follower loses
its dump (note on the pump's dump followers under mismatch), moves by several ps with any change
of step at ss_cold, since its charge there depends on when the follower drops out.

Over all 48 cases at each corner (runs mm-lte-tt, mm-lte-ss_cold and mm-lte-ff_hot against the
1 ps figures of runs prof-mismatch and CI-18's charge runs, schematic), the seeds other than 5
moved by at most 0.57, 0.61 and 0.46 ps, by a median of about 0.1 ps, and the row's worst figure
moved from +97.34 to +97.10 ps at tt, from +226.50 to +201.20 ps at ss_cold and from +43.20 to
+42.10 ps at ff_hot, all of it seed 5. The other seeds lie within -17.95 and +23.32 ps. The charge
runs' CPU fell from 1380 to 543 s at tt, from 1693 to 580 s at ss_cold and from 1636 to 466 s at
ff_hot (this machine, quiet). No case aborted. A case that aborts at every guess is now made once
more at the fixed 1 ps step.

The same stepping in the charge bench's own deck aborted with "Timestep too small" at the
reference driver within 90 ps of the start, in most cases at code 15 and some at code 0 (runs
ch-lte-tt, ch-lte-ss_cold and ch-lte-ff_hot, also with abstol 1e-10), since that deck starts from
its operating point without the held detector. The charge bench keeps its fixed 1 ps step; it
costs about 3 CPU minutes a corner.
