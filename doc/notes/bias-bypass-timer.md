# mr_bias bypass opened before the core had settled

## Failure

The bypass timer is an RC from en, about 50 ns at tt in its first form. At ff_hot the RC is
0.64 times nominal and the bypass opened while the core output was still 1.5 mV above its
final value. The filter then held that value and approached the right one only with its own time
constant, so the start-up bench's first settling figure (29 ns) was measured against the
captured value and looked good. The ss hot crossing with fast passives (rscale 0.8) missed by
11 mV, because the slow devices and the short RC meet there.

## Fix

The timer now starts only when the start-up kick has ended (su low), and its RC was raised to
820 kohm and 0.2 pF, about 110 ns at tt and 70 ns with fast passives. The bench measures
settling against the core output at the end of the run, and reports a run as not settled
when V0 is held more than 1 mV away from it. Settling is now 24 ns (tt), 39 ns (ss_cold) and
23 ns (ff_hot), and at most 42 ns over the crossings.
