# mr_bias filter bypass too weak at low voltage

## Failure

The bypass that shorts the filter resistor during start-up was first a single PMOS
with its gate pulled to ground. Its gate drive is only V(vout), so while the core output was
below about 0.25 V the switch was nearly off and vref0 reached just 0.05 V by the end of the
bypass window at tt.

## Fix

An NMOS in parallel, driven from the inverted bypass signal, carries the first part of the
ramp. With both devices the 4 pF filter capacitor follows the core output to within a few
tens of millivolts during the ramp.
