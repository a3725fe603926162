# Pump common-mode loop compensation

## Failure

The pump bench steps vcm by 10 mV at code 15 with up and dn both on, where the common-mode loop
has its highest gain, and prints the overshoot of the outputs' common mode. With the
compensation as it stood the overshoot was 10.0% at tt, 14.1% at ss_cold and 4.7% at ff_hot
(run pump-before, schematic). The loop gain, broken at the p sources' gates in a scratch copy
and solved by AC analysis, crossed over at 13 to 20 MHz with 55° of phase margin at ss_cold and
code 15, 60° at tt and 67° at ff_hot.

## Cause

With both outputs driven, the loop sees each side's filter through the p sources. Between the
filter's zero (about 1 MHz) and its C2 pole (27 MHz at tt, 18 MHz at ss_cold) the filter looks
like its resistor, and the 1 pF on pbias makes the loop an integrator there. At code 15 the
crossover comes close to the C2 pole, which takes 25 to 30° of phase.

## Fix

A 6 kΩ resistor in series with the 1 pF puts a zero on the C2 pole. Both time constants are 6
ns, and both scale with the corner's rscale and cscale, so the zero tracks the pole. The phase
margin is now 85 to 92° at codes 0, 7 and 15 at all three corners (same scratch analysis), and
the overshoot is 1.8% at tt, 1.6% at ss_cold and 1.2% at ff_hot (runs pump-g-pump-tt,
pump-g-pump-ss_cold and pump-g-pump-ff_hot, schematic), and at most 1.7% at the other
temperature of each corner (runs pump-g-pump-tt-m40, pump-g-pump-tt-125,
pump-g-pump-ss_cold-125 and pump-g-pump-ff_hot-m40). What overshoot is left is a slow tail, the
filter's zero settling, not ringing. The row allows at most 10%.

Two other ways were tried and dropped. More degeneration in the sensing pairs (150 kΩ) lowers
the gain but squeezes their tails at vd = ±0.2 V, and the common-mode error rose from 3.6 to 19
mV at tt. A larger capacitor on pbias (2 pF) lowers the crossover but costs margin in lock.

## In lock

In lock the loop closes only while both outputs pulse, about 1.6% of each reference cycle, so
its gain is lower by about 64 and it crosses over near 0.2 to 0.5 MHz, below the filter's zero.
There the pbias pole and the filter's capacitors meet. Scaling the AC loop gain by the duty
cycle gives 49° at ss_cold and code 0 as the worst case, before and after the fix, since the
new zero sits far above. This is an averaged estimate and not a simulation of the pulsed loop.
