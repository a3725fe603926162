# Random jitter and the regulator's noise

## Failure

The first estimate of random jitter misses the specification's 5 ps. At tt the model bench gives
rj_ps = 6.32 ps at ÷15 (run model-int-tt, model with schematic noise sources; an estimate), and
the regulator and V0 alone give 5.92 ps of it. The ring's own devices give 2.12 ps (thermal) and
0.29 ps (flicker), the filter resistors 0.59 ps, and the pump, the reference path with detector
and divider, and the output buffer 0.11, 0.10 and 0.08 ps.

## Cause

The regulator and V0 put 21 nV/rtHz on VP-VN at 1 MHz, 10 nV/rtHz at 10 MHz and 13 nV/rtHz at
100 MHz at tt (62 nV/rtHz near 100 MHz at ff_hot), against the plan's line of 4 nV/rtHz. The ring
takes VP-VN at its raw gain, about 25 GHz/V at the ÷15 lock, which is twelve times the loop's
Kvco of 1.98 GHz/V from vd. The loop's crossover is 4.6 MHz, so it corrects little of this noise
above 3 MHz, and its peaking near 10 MHz adds to it.

The earlier arithmetic in the note on regulator noise (2 to 2.6 ps) took a ring gain of 16 GHz/V,
the 10 MHz density alone and a sharp corner at the loop's bandwidth. The spectrum is higher below
3 MHz, where the sense divider of mr_reg dominates (its resistors are filtered only above
1.6 MHz), and at ff_hot near 100 MHz, where the V0 core reaches the regulator through nbias. The
note on the regulator and V0 noise sources gives each device's share.

## Fix

Not made yet, because any change to mr_reg or mr_bias must run the whole configuration at both
wire loads again. The candidates, with their effect measured on copies of the noise deck:
Cnb at 2 pF in place of 0.2 pF brings the ff_hot peak from 62 to 15 nV/rtHz at 100 MHz; a
lower-resistance sense divider or larger Cd1 to Cd3 lowers the noise below 3 MHz (four times the
capacitance halves its power); the first stages need more current, as before. At the plan's
4 nV/rtHz the regulator's share would fall to about 2 ps and the total to about 3 ps.
