# mr_bias with en tied to a slow vdd ramp

## Failure

With en tied to vdd and vdd ramped from 0 to 0.7 V over 1 us, the bypass timer ran out at
about vdd = 0.48 V. The core was not yet regulating (its output was 0.43 V and still rising)
and vref0 was captured at 0.386 V, 70 mV low, to recover only through the filter's own
time constant.

## Fix

A small comparator (vdiv = 0.85 vdd against the core output, tail from nbias) holds the timer
until vdd is above about V0/0.85, 0.54 V at tt. The threshold sits 80 mV below the lowest
supply at ss_cold, so comparator offset cannot hold the bypass on in normal operation. With
the check in place the 1 us ramp leaves V0 within 0.1 mV of its final value at tt and ss_cold
and within 0.4 mV at ff_hot, where the core still moves by about 1 mV between 0.55 V and
0.735 V. A supply dip to 0.45 V (tt) or 0.2 V (ff_hot) for 200 ns re-engages the bypass, and
V0 is back within 1 mV 3 ns and 16 ns after vdd returns.

Note that a vdd ramp much slower than the timer still captures whatever the core gives at
about 0.6 V, which at ff_hot is 1 to 3 mV low. The filter's 20 us time constant brings that
within 1 mV in about 20 us. The logic raises en after reset, so this case is outside normal
operation.
