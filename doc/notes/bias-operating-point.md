# mr_bias operating point did not converge at some corners

## Failure

With en high at time zero, the operating point of decks holding mr_bias failed now and then
with every node at nan, blamed on nodes such as enb or the driver inverter. The failures moved
with unrelated edits (removing a wire capacitor or a resistor could fix or cause one) and
clustered at ss, -40 C and 0.63 to 0.665 V with rscale 0.8. Two causes were found.

The preset ladder was switched at both ends, so with preset low its ten nodes were held only
by the leakage of two large off switches. Several other nodes had no DC path while en was low.

The supply check first compared 0.76 vdd with V0. At ss and -40 C with rscale 0.8, V0 is
0.485 V and the comparator sat only 20 mV from its threshold at 0.665 V, so the comparator,
the bypass logic and the timer were all in their high-gain region at the solution.

## Fix

The ladder is now switched only at the top and rests at 0 V through its bottom resistor. The
vcm divider and the supply-check divider go straight to vss. Small rvt devices tie the
amplifier and comparator internal nodes to a rail while en is low. The supply check moved to
0.85 vdd, which keeps it 80 mV clear of the lowest supply. After these changes the operating
point converged in 269 of 270 separate runs (five decks with en high, 54 combinations of process,
temperature -40/25/125 C, vdd 0.665/0.70/0.735 V and rscale 0.8/1.2). The one failure was
a deck whose V0 load had its drain at vdd, at ss, 25 C, 0.665 V and rscale 0.8. With en low at
time zero, as in the startup bench, all 54 converged. Decks that hold mr_bias converge most
reliably when they start with en low, or skip the operating point with uic.

A stepped second operating point (vdd times 0.99) still failed once at ss_cold in the bias
bench, so the bench takes the DC rail coupling from a 1 Hz AC point instead.
