# Transient aborts with a long maximum step

## Failure

The first closed-loop runs with the transistor PFD stopped with "Timestep too small" a few tens
of picoseconds into the run whenever the maximum step was 10 ps or more. ngspice still exited
with code 0, and the log blamed a node that was not switching at all (the PFD's input inverter,
or the reference driver). With a 5 ps maximum step the same decks ran to the end.

## Cause

The BSIM-CMG devices of the kit, compiled through OSDI, lose convergence at a switching edge when
the previous step was long. A chain of three plain inverters driven by a pulse shows it on its own:
at 10 ps it aborts at an edge, and with 0.15 fF on each node it runs at any step. In the PFD the
wire load on every net, stack nodes included, was not enough, because the operating point puts the
reset loop at its metastable point and the first edges leave it with a long step. The kit's own
cells carry extracted capacitance on every node and run at any step.

## Fix

The runner treats a "Timestep too small" line in the log as a failed run, whatever the exit code.
The settling run, whose ring, buffer, divider and counter are one fitted model, caps its step at
3 ps; the transistor runs, which hold the real ring, cap it at 2 ps. At 5 ps both still aborted
now and then at some corner, at 3 ps and 2 ps none of the runs made since has. The loop bench was
shortened to fit the smaller step: the settling run lasts 0.45 us after the phase step and judges
the last 24 reference cycles, and the transistor runs last ten reference cycles.
