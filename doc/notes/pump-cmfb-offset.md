# Pump common-mode error at ff_hot

## Failure

With a fixed p source at 3/4 of the pump current and a small trim device driven by the
common-mode amplifier, the common mode settled 7 to 11 mV above vcm at ff_hot and up to
15 mV below it at ss_cold with vd at the ends of its range.

## Cause

At ff_hot the fixed p source alone nearly matched the n source, so the trim gate sat 100 mV
above the amplifier's mirror diode. The mirror then copied its current with a clear error,
and the degenerated input pairs needed several millivolts of input to make it up. At ss_cold
with one output at 0.25 V, the tail of the pair that senses it was squeezed below saturation.

## Fix

The amplifier output now drives the whole p source, which is sized at the same current density
as the mirror load. The loop only needs the output where the mirror diode already is, so the
systematic error is gone. The input devices were widened to lower their Vgs and give the tails
more room. A 1 pF capacitor on the p gate sets the dominant pole, because above 1 MHz the loop
sees the filter resistor rather than C1. The error is now at most 3.6 mV at tt, 4.2 mV at ss_cold
and 1.6 mV at ff_hot over every code, and over codes 0, 7 and 15 with up, down or both on at vd
of -0.2, 0 and 0.2 V.
