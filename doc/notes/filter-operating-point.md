# Filter operating point at ss_cold

## Failure

Every deck with mr_lf failed its operating point at ss_cold, with all node voltages nan, and
ngspice blamed a decoder node or a tap. The same decks ran at tt and ff_hot, and the filter
alone failed at -20 C as well.

## Cause

The first decoder used four-input NAND gates. With preset low and most select bits low, their
stack nodes sit between off devices and have almost no conductance when cold, as in the TSPC
flops. `rshunt=1e10` gave a solution, `rshunt=1e11` and gmin changes did not.

## Fix

The decoder is a tree of pass gates, each branch with a pull-down that holds it low when it is
not selected, so every node is driven in every state. The operating point now converges at all
three corners with no options. The tap mux has no floating bus either, because its n and p
paths are parked at the rails while preset is low.
