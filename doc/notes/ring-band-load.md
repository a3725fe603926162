# Passive spread of the ring bands

## Failure

The first ring loaded each node with a fixed ideal capacitor and the three band capacitors.
Because R and C move by 20% with the process corner, the fast band ran at 0.72 times its tt
frequency at ss_cold and the slow band at 1.45 times at ff_hot. Covering 4.3 to 5.2 GHz at both
corners would have needed a band ratio of about 2.6 and steps of 12 to 16%, which leaves no
overlap.

## Cause

An ideal capacitor follows cscale, while the ring's drive falls at ss_cold and rises at ff_hot.
With the node mostly made of ideal capacitance both effects add.

## Fix

The fixed part of the node load is now MOS gate capacitance (an NMOS and a PMOS of 430 fins
each, gates on the node, source and drain on their own rail), which does not follow cscale.
Only the band capacitors are ideal. The fast band then moves by less than 2% between the
corners, and the spread sits in the slow bands, which are not needed at ss_cold. A band step
is 6 to 9% at tt and up to 12% at ss_cold, where the band span is largest.
