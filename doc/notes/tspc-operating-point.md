# Operating point of the TSPC clock chain

## Failure

The divider bench stopped at ss_cold before the transient began, with "Timestep too small"
at the initial time point and every node voltage at nan. ngspice blamed the kit inverter that
drives the clock, which was not the cause. The same deck ran at tt and ff_hot. Later the
buffer bench, which loads mr_buf with mr_div and mr_cnt, failed the same way at tt and
blamed vmid in the buffer.

## Cause

A TSPC flop has nodes that no device drives at DC. With the clock low, the stage-3 output
(qb) of every flop is held only by leakage, and the stack nodes between two off devices float
as well. At -40 C the leakage is so small that these nodes have almost no conductance, and
qb settles mid-rail through the output inverter. Newton then diverges, and no gmin or source
stepping recovers it. A single flop with a fixed input converges, but a loop through several
flops (the toggle flop, the Johnson chain) does not. The cross-coupled inverters of mr_buf
make the problem worse, and whether a run converges then depends on small details such as the
solver (KLU or the default) and `rshunt`.

Weak keepers on qb were tried first. They did not help, because the stage-1 and stage-2 nodes
float as well when the clock is high.

## Fix

The blocks are unchanged. The benches skip the operating point and start from zero with
`uic`, and the reset at the start of each run puts the divider and counter into a known state.
The buffer bench sets vmid to its final value with `.ic`, because its RC filter would otherwise
need about 2 ns to charge. `rshunt=1e10` also gives a solution in most cases, but not every one,
so it is not used.

Any deck that includes these blocks (the closed loop among them) should start the same way,
or give `.ic` values for the ring and the clock nodes.
