# Preset switches and floating taps

## Failure

The preset was first a tap mux into a bus, with transmission gates from the bus to the control
and C1 nodes. In lock the bias block turns its ladder off and its taps float, to about 0.69 V
at ff_hot in the block alone. The mux gates then leak the bus toward the taps, and the output
gates see a node near a rail with one of their devices at zero Vgs. That would leak hundreds of
nA into the filter, tens of ps of static phase error.

## Cause

A transmission gate is only deeply off while both of its terminals are mid-rail. Any of its
terminals at a rail leaves one device at zero Vgs.

## Fix

Each side now has an n path (n devices from the taps to a node that is parked at vdd) and a p
path (p devices to a node parked at vss), and both paths join at the control and C1 nodes
through their own output device. With preset low every output device has a rail on one side,
a mid-rail node on the other and its gate off, so it is reverse biased by 0.25 V or more. The
measured leakage is 26 pA at ss_cold, 53 pA at tt and 1.5 nA at ff_hot, with the taps floating.
