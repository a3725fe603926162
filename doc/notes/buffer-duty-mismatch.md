# Duty cycle of mr_buf over mismatch at the lock point

## Failure

The mismatch bench drives mr_buf as the buffer bench does, with the trapezoid at 4.6875 GHz (the
lock at ratio 15) and the loop bench's lock point at tt, 364.5 mV of VP-VN with VN at 0.27 VP,
into the real loads. Every transistor of mr_buf draws a 15 mV sigma threshold offset, seeds 1 to
16. The duty cycle is read on clkp and clkn over the last four of ten periods, and the period
farthest from 50% is kept. Two seeds fall outside the 48 to 52% stretch row (run mismatch-tt,
schematic):

| Seed | clkp (%) | clkn (%) |
|---|---|---|
| 6 | 50.46 to 50.61 | 47.18 to 47.24 |
| 16 | 52.44 to 52.57 | 47.85 to 47.89 |

Over all sixteen seeds the duty cycle spreads by 1.0% rms about a mean of 49.8%. The earlier
runs in the note on the buffer's duty cycle gave 48.1 to 51.3% over the same seeds, but with
4 fF standing in for the divider and counter and at 0.45 V of swing about vdd/2.

## Cause

Not traced yet. At the lock point the ring swings 364.5 mV, not 0.45 V, so an input offset is a
larger share of the swing, and we expect the pairs' offsets to move the duty cycle about a
quarter more than in the earlier runs. At seed 6, clkp and clkn differ by 3.3%, so part of
the error lies in the inverter chains after the pairs, where clkp and clkn each have their own
devices. At seed 16 both outputs move together, which points at the pairs.

## Fix

Not made yet. Group runs with the offsets in the pairs only and in the inverters only will show
which part to widen. The pairs already average 24 and 12 single fins. The first inverters
(2 fins and 1 fin cross-coupled) are the smallest devices in the path.
