# Pump dump followers under mismatch

## Failure

The mismatch bench draws a 15 mV sigma threshold offset on every transistor of mr_pfd, mr_cp,
mr_lf and mr_buf for seeds 1 to 16 at tt, and finds the static phase error from the charge
bench's circuit at code 0 and vd = -0.2, 0 and +0.2 V. Four seeds out of sixteen fall far
outside the ±40 ps row (run mismatch-tt, schematic):

| Seed | vd = -0.2 V (ps) | vd = 0 (ps) | vd = +0.2 V (ps) |
|---|---|---|---|
| 4 | -8.45 | +141.46 | +167.75 |
| 5 | +56.19 | +80.31 | +96.66 |
| 8 | +95.75 | +123.90 | +142.20 |
| 16 | -57.00 | -32.40 | -14.71 |

The other twelve seeds stay within -27.6 and +24.7 ps, with about 10 ps rms at each vd. A
positive value means fb lags.

## Cause

In these seeds a dump follower no longer holds its dump at its output. Runs of the same deck
with the pump's internal nodes saved show it (run mismatch-diag, schematic). At seed 4 and vd =
0 the dump on the vcp side sits at 6 mV while vcp is at 0.344 V, the n source under it is in
triode at 5 mV, and the common-mode loop has raised pbias to 0.61 V (0.46 V in a healthy seed),
so the p sources carry little current. The gain of the charge against fb delay falls from about
13 uA to 2.9 uA, and the source node is recharged from vcp at every up edge. Seed 8 starts in
the same state at its operating point (dump at 53 mV, pbias 0.66 V). At seed 5 and vd = 0 the
operating point is normal, with both dumps within 25 mV of their outputs, but by 4 ns the vcp
dump has fallen 117 mV below vcp. At seed 16 and vd = -0.2 V both dumps sit 190 to 290 mV from
their outputs at 4 ns, and the output common mode has risen to 0.47 V.

The follower is a five-transistor amplifier whose tail carries half the pump current, so it can
sink or source at most that much. In idle it must carry the difference between the p and n
source of its side. Once that difference exceeds the tail, the dump runs to a rail, and the
source node of the weaker side follows it. Code 0 has the least tail current, and the per-side
difference is not controlled by the common-mode loop, which only balances the sum of both sides.

## Fix, not yet in the netlist

The fix below was made and measured on a copy of the project. It is not in mr_cp yet, because a
circuit change must run the whole configuration at both wire loads again, which did not fit with
the runs that record the mismatch bench's first figures.

Each follower's tail carries twice the source current, drawn as four 8-fin units off nbias
like the sources, so that its own offset averages over four draws. The input pair goes from 16 to
32 fins, which keeps its current density and so its Vgs. A follower can now sink twice the
source current and source up to the tail times its mirror's ratio, against a per-side difference
that is at most one source current even with the p sources off.

Over the 16 seeds every phase error is within -12.3 and +31.8 ps (runs pumpfix-a2-quick and
pumpfix-a2-rest, schematic), about 10 ps rms at each vd. Seeds 4 and 8 carry the caveat under
What is left.

| Seed | vd = -0.2 V (ps) | vd = 0 (ps) | vd = +0.2 V (ps) |
|---|---|---|---|
| 1 | -4.60 | -0.98 | +2.30 |
| 2 | +7.43 | +9.94 | +12.46 |
| 3 | -6.56 | -3.44 | +0.14 |
| 4 | +14.99 | +4.62 | -6.30 |
| 5 | +22.95 | +26.51 | +31.76 |
| 6 | -2.66 | +0.10 | +3.00 |
| 7 | -12.32 | -10.21 | -8.42 |
| 8 | -11.30 | +21.57 | +8.51 |
| 9 | +4.84 | +4.64 | +7.52 |
| 10 | -8.55 | -3.62 | -0.05 |
| 11 | -1.33 | +2.80 | +6.81 |
| 12 | -10.88 | -7.19 | -3.28 |
| 13 | +1.41 | +4.81 | +8.33 |
| 14 | +7.36 | +10.53 | +14.76 |
| 15 | +1.60 | +4.53 | +7.52 |
| 16 | -9.82 | -7.00 | -3.76 |

These runs used the bench's own decks, models and seeds through a shorter driver that skips the
buffer runs and goes on past a failed case, because the bench itself stops at the first failure
(see below). Seed 1 at vd = +0.2 V found no operating point from either of the bench's guesses,
and the figure in the table comes from the same deck with the node set left out (run
pumpfix-diag, deck s1tran).

The pump bench's rows come out as before at every corner, and only the power moves:

| Corner | Run | Step max (%) | CM error (mV) | CM overshoot (%) | Span | Power at code 15 (uW) | Before (uW) |
|---|---|---|---|---|---|---|---|
| tt | pumpfix-a2-pump-tt | 5.965 | 3.53 | 1.80 | 2.384 | 136.9 | 79.9 |
| ss_cold | pumpfix-a2-pump-ss_cold | 5.983 | 4.17 | 1.59 | 2.389 | 98.0 | 58.1 |
| ff_hot | pumpfix-a2-pump-ff_hot | 5.934 | 1.53 | 1.23 | 2.370 | 196.2 | 113.5 |

The earlier powers come from runs pump-g-pump-tt, pump-g-pump-ss_cold and pump-g-pump-ff_hot. At
tt the supply current at code 15 goes from 114 to 196 uA, and at code 7 from 74 to 127 uA (51.9
to 89.0 uW). The power row holds 150 uW at tt, so 13 uW of margin is left. The span is on the
pending list as before, and at ff_hot it moves from 2.378 to 2.370.

The charge bench without mismatch moves slightly towards zero at every corner. The table gives its
six cases at each corner (runs pumpfix-a2-charge-tt, pumpfix-a2-charge-ss_cold,
pumpfix-a2-charge-ff_hot and pumpfix-a2-charge-ss_cold-125, schematic). The worst value before
comes from the runs named in the note on the pump's static phase error across the control range.

| Corner | Codes 0 and 15, vd = -0.2, 0, +0.2 V (ps) | Worst before (ps) |
|---|---|---|
| tt | -2.95, -0.11, +2.79, -3.31, -0.11, +3.30 | -3.39 |
| ss_cold | -2.94, -0.10, +2.85, -3.22, -0.07, +3.23 | +3.31 |
| ff_hot | -3.33, -0.16, +3.19, -3.82, -0.14, +3.76 | -3.87 |
| ss_cold at 125 C | -5.71, -0.05, +5.80, -6.75, -0.05, +7.15 | +7.22 |

Since ss_cold is where vcp reaches 0.23 V, its result also shows that the wider pair leaves the
tails their headroom.

## Attempts

Attempt 1, not kept. The tail went from 8 to 16 fins, the full source current, as one device.
Seeds 4, 5, 8 and 16 still failed (run pumpfix-a1-quick, schematic):

| Seed | vd = -0.2 V (ps) | vd = 0 (ps) | vd = +0.2 V (ps) |
|---|---|---|---|
| 4 | -9.19 | +145.22 | +185.39 |
| 5 | +38.55 | +36.80 | +42.31 |
| 8 | +45.18 | +39.61 | +38.47 |
| 16 | -59.41 | -16.28 | -6.25 |

The run with the pump's internal nodes saved (run pumpfix-diag, deck a1s5) shows why. At seed 5
the unit currents of the sources range from 1.1 to 3.4 uA, since 15 mV moves a unit by about half
at code 0. The vcp side needs its follower to source 2.47 uA (p source 6.47 uA, n source 8.94
uA). The tail carries 4.4 uA, but the mirror's output device gives only 2.1 uA of it, because the
mirror pair and the tail are single devices that each draw a whole offset. The dump had fallen
to 0.238 V against vcp at 0.330 V by 10 ns.

Attempt 2, chosen. The tail at twice the source current in four units and the wider pair, as
described under Fix. Seeds 4, 5, 8 and 16 came in first (run pumpfix-a2-quick), then the other
twelve (run pumpfix-a2-rest).

Attempt 3, not kept. Three tail units (1.5 times the source current) and a 24-fin pair, to
win back some power. The pump's power at code 15 and tt came to 117.7 uW (run
pumpfix-a3-pump-tt), with its other rows as in attempt 2. Seeds 5 and 16 passed, but seeds 4 and
8 failed again (run pumpfix-a3-quick, schematic):

| Seed | vd = -0.2 V (ps) | vd = 0 (ps) | vd = +0.2 V (ps) |
|---|---|---|---|
| 4 | +85.34 | +100.53 | +113.09 |
| 5 | +16.96 | +21.86 | +25.87 |
| 8 | +81.90 | +66.67 | +52.00 |
| 16 | -12.14 | -6.68 | -3.52 |

These are the two seeds that start with the p sources nearly off (see below), where a follower
must source almost a whole n source.

Wider or longer sources were not tried. The bench draws one offset per device whatever its size,
so only more units would help, and any change to the n sources moves the mirror's compression,
which the trim ladder's unequal steps are set to undo, with the step row at 5.97% against 6%.
The differential trim of the p sources from the followers' currents would let the tails go back
towards half the source current, but it needs a loop of its own and did not fit in this round.

## What is left

Seeds 4 and 8 start from an operating point with up and dn both low, so the common-mode loop is
open at DC and pbias sits where its amplifier's offset puts it (0.631 and 0.597 V, against 0.44 to
0.47 V in seeds that start with both high, run pumpfix-diag). The p sources then carry almost
nothing. The output common mode moves through the filter's 48 pF, so pbias does not recover in
the 10 ns run. Their phase errors now pass, but their gains (2.8 to 3.0 uA at seed 4, and 3.4 to
53 uA at seed 8, against 5.6 to 23 uA for the other fourteen seeds) show that the pump is
still settling, so these two figures are not lock figures. The bench should start each case with
the detector in reset, or let the common-mode loop settle first, before these seeds can be
trusted either way.

The bench stops on seed 1 at vd = +0.2 V, where neither guess gives an operating point with the
new netlist (run pumpfix-a2-mismatch-tt). Without any node set the same deck converges, so a third
try without one would make the bench whole.

The draws are taken in netlist order, so the added tail units move the offsets of every
transistor after them. The seeds are new samples for the followers, the common-mode loop and the
filter, while the sources and the detector keep theirs (run pumpfix-diag, decks dva1 and dva2).

The charge row's ±16 ps assumes 8 ps rms of mismatch spread. The 16 seeds now give 10 ps rms at
each vd, so the row should come down to about 40 - 3 x 10 = 10 ps, which every nominal charge
figure above still meets.
