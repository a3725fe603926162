# Pump trim steps shrink at high current

## Failure

The first trim ladder was an exact geometric series, 6.01% a code, which gives 2.40 from
code 0 to code 15 at the reference resistor. The pump output spanned only 2.33, and the
step fell from 5.9% at code 0 to 5.7% at code 15, at every corner.

## Cause

The n sources copy the reference diode, whose drain sits at its own Vgs (0.27 V at code 0,
0.33 V at code 15 at tt). The sources' drains sit near the output, about 0.29 to 0.32 V
behind the switch. At code 0 the sources see more drain voltage than the diode, at code 15
less. The ASAP7 devices saturate softly at these voltages, so the mirror gain falls by about
3% across the trim range. A larger fin count lowers the current density but only moved the
span to 2.34.

## Fix

The ladder steps widen slightly with the code, so that the pump output rather than the
reference voltage follows the geometric series. The resistor values came from three passes of
a sweep at tt. The result is 6.01% a step and 2.40 overall at tt, 6.01 to 6.05% and 2.41 at
ss_cold, and 5.90 to 6.02% and 2.39 at ff_hot.

Note that "steps of at most 6%" and "at least 2.4x over 15 steps" cannot both hold exactly,
because 1.06^15 is 2.397. The ladder aims at 2.40 overall, which needs 6.01% a step.
