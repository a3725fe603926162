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

## Fix

Not made yet. The dump followers must cover the per-side source difference over mismatch with
margin at every code. The note on the pump's static phase error across the control range already
proposes a slow differential trim of the two p sources from the followers' output currents,
which would null the idle difference and leave the followers nearly idle. A tail equal to the
full source current would be the smaller change, at some power. Either change must be checked
with the mismatch bench, and the charge row's ±16 ps allowance should then be set again from the
spread it finds, since the healthy seeds already give about 10 ps rms against the 8 ps that
allowance assumed.
