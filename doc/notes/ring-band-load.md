# Passive spread of the ring bands

## Failure

The first ring loaded each node with a fixed ideal capacitor and the three band capacitors.
Because R and C move by 20% with the process corner, the fast band ran at 0.72 times its tt
frequency at ss_cold and the slow band at 1.45 times at ff_hot. Covering 4.3 to 5.2 GHz at both
corners would have needed a band ratio of about 2.6 and steps of 12 to 16%, which leaves no
overlap.

Later, with the regulator's gain lowered at ss_cold on purpose (see the note on control gain
against temperature), the overlap of bands 6 and 7 at ss_cold fell to 2.85%, under the 3% row.

## Cause

An ideal capacitor follows cscale, while the ring's drive falls at ss_cold and rises at ff_hot.
With the node mostly made of ideal capacitance both effects add.

The MOS load is not quite fixed either. Its threshold is higher at ss_cold, so it is in
inversion over less of the swing and its capacitance is smaller, while the band capacitors are
20% larger. A band step at ss_cold was 12%, against 9% at tt and 6% at ff_hot.

## Fix

The fixed part of the node load is MOS gate capacitance (an NMOS and a PMOS of 490 fins each,
gates on the node, source and drain on their own rail), which does not follow cscale. Only the
band capacitors are ideal. The fast band then moves by a few percent between the corners, and
the spread sits in the slow bands, which are not needed at ss_cold.

For the overlap, the unit band capacitor went from 7.5 to 6.5 fF and the MOS load from 430 to
490 fins, which moves capacitance from the bands into the fixed load. The steps shrink at every
corner, and the top of the range at ss_cold, where it had 29% of margin over 5.2 GHz, comes down.
