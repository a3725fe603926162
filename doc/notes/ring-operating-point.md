# Operating point of the regulated ring

## Failure

The vco and ripple benches stopped before the transient at one corner or another, with gmin and
source stepping failing and every node voltage at nan. Which corner failed changed with details
that have nothing to do with the circuit: the solver (KLU or the default), the band code at
time zero, a `.nodeset` or `.ic` on the ring, or whether mr_bias shared the rippled supply.

## Cause

At DC the ring sits at its metastable point, with all three nodes near mid-swing and a loop gain
far above one. Alone on ideal rails it converges, and so do the regulator and mr_bias on a
resistive load. Together, or with a comparator such as mr_buf on the ring node, Newton starts
from a poor guess and some device evaluation returns nan. Pinning one ring node with `.ic`
breaks the ring's loop and fixed some cases, but broke others through the reference.

## Fix

The vco and ripple benches skip the operating point (`uic`) and power the chip up from zero
over 1 ns. mr_bias runs its own start-up, including the bypass of its V0 filter, and V0 and
VP-VN settle within 50 ns at every corner (ss_cold is the slowest). The first measurement
window opens 60 ns after the start. This costs about 60 ns of simulation a run and has not
failed at any corner since.
