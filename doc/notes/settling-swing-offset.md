# Settling run started off its lock point

## Failure

The first settling run on the fitted oscillator at tt had not settled after 0.45 us: over the last
24 reference cycles the phase error still moved by 4.5 ps, with a mean of +6.4 ps, although the
phase step alone settles well inside that time.

## Cause

The run is preset to the lock voltage that the vco sweep finds, but the sweep's regulator drives the
real ring and the settling run's regulator drives the model's DC load. With the same control the
regulator then held VP-VN 1.7 mV off the sweep's value, and at a ring gain of 15 GHz/V that is
about 0.5% of frequency. The loop had to slew its filter from the preset to a lock voltage about
13 mV away, which takes longer than the phase step itself.

## Fix

A run of a few picoseconds with the reference held reads VP-VN at the preset with the model's load,
and the model's table is moved by the difference (the swing offset). The settling run then starts
at its own lock point, and only the phase step is left to settle. The offset is printed in the
bench's log at each corner.
