# nbias filtering and V0 settling

## Failure

Two ways of keeping V0's core noise off VP-VN near 100 MHz at ff_hot made V0 settle too late at
start-up. At ss_cold the startup bench gave `v0_settle_ns` = 101.7 ns with Cnb at 2 pF in place of
0.2 pF (run rn-a3-startup-ss), and 126.4 ns with Cnb at 0.2 pF and every nbias gate of mr_reg fed
through 20 kohm and 2 pF (run rn-a3f-startup-ss), against the startup_v0_settle row's 100 ns. The
CI-8 circuit gives 58.7 ns (run CI-8). All figures come from the schematic.

## Cause

nbias is charged by the 3.2 uA of the reference core at ss_cold, so every picofarad on it costs
about 0.1 us. The error amplifier's tail runs from nbias, and V0 follows it by a few millivolts.
In the second case V0 reached its level at 70 ns and then crept up by 1.9 mV over the next 200 ns
while nbias charged the filter capacitor, and the regulator itself started only at 150 ns,
because its V-to-I amplifier ran from the filtered node.

## Fix

The noise peak comes through the tails of the vd pairs (Npt1, Npt2, Nnt1, Nnt2), so only these are
filtered, by 100 kohm and 0.5 pF, and Cnb stays at 0.2 pF. On the regulator's noise deck this
removes the ff_hot peak as well as the 2 pF did. The startup bench gives 60.96 ns and a running
ring at ss_cold (run rn-a3c-startup-ss, schematic).

Note that the vd tails now follow nbias with a time constant of about 72 ns at ss_cold (120 kohm and
0.6 pF), so the first band-search count, which starts 0.10 us after enable, runs while they are
still rising. The search sums its counts at +28.6 and -28.6 mV, which a lower control gain moves
only to second order, but the sequence has not been run on transistors with this filter.
