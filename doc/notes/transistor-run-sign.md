# Sign of the correction in the ten-cycle transistor run

## Failure

The first ten-cycle run on transistors at tt, started with fb 50 ps behind the reference at the
nominal model's lock voltage, ran from +50 ps to -442 ps of phase error in ten cycles, the wrong
way, and read as a correction of the wrong sign. Started at the fitted lock voltage, the phase
error still drifted by several picoseconds a cycle, and the sign of the correction depended on
the fit.

## Cause

A start off the lock voltage is a frequency error, and phase error is its integral. The nominal
model was about 1.5% off the transistors; the fitted one is about 0.2% off, because the sweep has
no divider or counter on the buffer and its control is set through ideal sources. 0.2% of a
3.2 ns reference period is about 6 ps a cycle, as much as the pump corrects in ten cycles from a
50 ps step. The drift hid the correction.

## Fix

The bench makes two runs from the same state, one with fb lagging by 50 ps and one with it leading
by 50 ps, side by side. Any frequency error of the start is common to both, so the sign is read from
their difference: the lagging run must raise the control more, and move its phase error further
towards the reference, than the leading one. Both runs must show the right divide count.
