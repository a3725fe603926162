# Duty cycle of mr_buf

## Failures

The first buffer was a single NMOS pair (ph1 against vmid) with PMOS diode and cross-coupled
loads, followed by three cross-coupled inverter stages. Its clkp duty cycle was 47.2 to 51.7%
over the corners at 5 and 8 GHz. With resistor loads and no second pair, the inverters that
follow the pair did not switch at all at first (output low level 0.52 V), and with more tail
current the clkp duty cycle fell to 44%.

The two-pair version with tails biased from vmid met the three corners (49.3 to 50.8%), but at
the ss, 125 C, 0.665 V crossing with the passives 20% low it gave 47.8% on clkp and 39.8% on
clkn at 8 GHz.

Over mismatch, a 1-sigma offset (21 mV) on a single-device input pair moved the duty cycle by
2.4%. Eight seeds of the two-pair version gave 46.8 to 52.7%, and once the tail was mirrored
from a resistor, one seed gave 40.4%.

## Causes

The pair compares a moving input with a fixed one, so its tail node follows ph1. The ph1 side
then carries more current than the vmid side, and the two outputs swing by different amounts
(low levels of 0.20 and 0.33 V at tt). The crossing of the two outputs is still at the right
time (50.0 to 50.3%), but each inverter switches at its own threshold, well away from the
crossing level, and the unequal swings turn that into a duty error of several percent.

At ss and 125 C the input common mode (vmid, 0.33 V) leaves the tail about 70 mV when ph1 is
low. A 16-fin tail with its gate on vmid then carries half its current, and the vmid side
swings by only 0.22 V. Raising the load resistors to get the swing back made the ff, -40 C
crossing fail instead (the tail current exceeded what the load could pass, so both sides
conducted), because the swing was the product of a device current and a resistor with their
own spreads.

The seed at 40.4% had a 2.5-sigma draw on the single 48-fin tail device. In moderate inversion
that moves the tail current by about half, and the swing and the duty cycle follow it. The
remaining spread came mostly from the first pair.

## Fixes

- A second, fully differential pair restores equal swings before the inverters.
- Resistor loads replace the PMOS loads, so the loads add no threshold offset.
- Both tails are mirrored from a 30 kohm resistor of the same kind as the loads, so the swing
  (load over bias resistor) does not follow the passive spread. The tails are 48 fins wide so
  that they keep their current at 70 mV.
- Each device of both pairs is a separate single-fin instance (24 a side in the first pair, 12
  in the second), and each tail is six instances, so that their threshold offsets average. A
  wide device has less mismatch than a narrow one, and splitting it is how the per-device
  15 mV model sees that.
- The output PMOS is 20% wider than the NMOS so that clkp crosses vdd/2 at mid-edge.

## Mismatch attempts

Fixed seeds at tt, 4.6875 GHz (attempt 1 at 5 GHz), 15 mV sigma on every device, symmetric input.

| Attempt | Pair devices | Tail | clkp duty cycle |
|---|---|---|---|
| 1 | one a side | one device, gate on vdd | 2.4% for a 1-sigma pair offset alone |
| 2 | eight and four of 2 fins | one device, gate on vmid | 46.8 to 52.7% over eight seeds |
| 3 | eight and four of 3 fins | one mirrored device | 40.4 to 51.0% over eight seeds |
| 4 | 24 and 12 single fins | six mirrored devices | 49.4 to 50.5% over eight seeds |

Over sixteen seeds (1 to 16) the final design gives 48.1 to 51.2% on clkp and 48.1 to 51.3%
on clkn, about 0.7% rms. These runs were made outside signoff, with a seeded script that adds
`delvtrand` to every device of mr_buf and with 4 fF standing in for the divider and counter
clocks, not with the project's mismatch bench.

## Ring waveform

Driven by mr_ring itself (band 3, 4.41 GHz, ideal rails at 0.45 V swing, tt), ph1 is above vmid
for only 48.7% of the period, because its rising edge is slower than its falling edge (40 and
30 ps from 20 to 80%). The buffer passes this on, and clkp comes out at 48.4% and clkn at
51.5%. The buffer compares with the mid-level, as specified, so it cannot remove an asymmetry
of the ring's own waveform. A duty-cycle correction loop would, but it was not built, because
it would add several nanoseconds of settling to every bench and to the closed-loop start.
