# Pump reference amplifier ran out of output range

## Failure

The first reference forced the trim voltage across a resistor to ground with a five-transistor
amplifier and an n device. Its output had to sit at the tap voltage plus a Vgs, above its own
input pair's source, so the loop could not close at the high codes.

## Cause

A single-stage amplifier cannot drive a gate that must sit beyond its tail node. At 0.665 V
there is no input common mode that leaves room for both.

## Fix

The trim voltage is now taken down from vdd and forced across a resistor from vdd, with a p
reference device whose drain feeds the n diode directly. The amplifier has an n input pair
near 0.45 to 0.6 V and a second common-source stage, with Miller compensation and a nulling
resistor. The reference device may sit in triode at code 15 at ss_cold, and the loop absorbs it.
It settles to 1% in about 45 ns after enable or a code change.
