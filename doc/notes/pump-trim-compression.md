# Pump trim steps shrink at high current

## Failure

The first trim ladder was an exact geometric series, 6.01% a code, which gives 2.40 from
code 0 to code 15 at the reference resistor. The pump output spanned only 2.33, and the
step fell from 5.9% at code 0 to 5.7% at code 15, at every corner. At the ss_hot crossing
(ss, 125 C, 0.665 V, passives -20%) the span was 2.28 and the last step 4.5%.

## Cause

The n sources copy the reference diode, whose drain sits at its own Vgs, while the sources'
drains sit one switch drop below the output. The ASAP7 devices saturate softly at these
voltages, so the mirror gain fell as the current rose and the diode's Vgs climbed. With 4-fin
switches the drop reached 0.1 V for the n switch and 0.15 V for the p switch at 34 uA at
ss_hot, which pushed the sources toward triode.

## Fix

The steering switches went from 4 to 8 fins, and the n sources and their reference diode from
8 and 2 fins to 16 and 4, which lowers both the switch drop and the diode's Vgs. The ladder
steps then widen slightly with the code, so that the pump output rather than the reference
voltage follows the geometric series. The resistor values came from three passes of a sweep at
tt. The span is 2.40 at tt, 2.40 at ss_cold, 2.39 at ff_hot and 2.36 at the ss_hot crossing.

Note that "steps of at most 6%" and "at least 2.4x over 15 steps" cannot both hold exactly,
because 1.06^15 is 2.397. The ladder has since been retuned to equal steps of at most 6% (see
the note on the pump's trim steps and span).
