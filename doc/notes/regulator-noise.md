# Regulator noise on VP-VN

## Failure

`.noise` on the regulator, with the ring replaced by its small-signal model (250 ohm and
0.2 pF between the rails) and mr_bias included, gave 19 nV/rtHz on VP-VN at 10 MHz at tt and
85 nV/rtHz at 100 MHz at ff_hot. The plan allows 4 nV/rtHz above 1 MHz for the regulator and V0
together. At a raw ring gain near 16 GHz/V, 19 nV/rtHz alone is worth about 3.5 ps rms of
jitter above an 8.5 MHz loop bandwidth.

## Cause

The first stages of both amplifiers ran at 10 uA a side, and their wide, weak-inversion loads
(needed for headroom) add as much noise as the input pairs. The devices of the vd path (tails and
folding mirrors) added a further 3 nV/rtHz each.

## Fix, in part

The first-stage current was tripled to 30 uA a side with three times the device widths, and the
compensation capacitors with it. The vd pair's degeneration dropped from 95 to 24 kohm to keep G,
so its tails went to 10 uA. The regulator now draws about 0.5 mA in place of 0.34 mA.
The noise at 10 MHz fell to 10.8 nV/rtHz at tt, 8.7 at ss_cold and 15.4 at ff_hot, and the ff_hot
peak near 150 MHz to 63 nV/rtHz, where the reference (mr_bias) now contributes the largest part.
This is still above the plan's 4 nV/rtHz. The remaining sources are spread over the first-stage
pairs and loads of both amplifiers, so the next halving costs another factor of four in current.
