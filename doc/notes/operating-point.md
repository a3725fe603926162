# Operating points of the clocked stages and the regulator

## Failure

The first oscillator sweep with the real buffer, and every run with the divider and counter,
stopped before time zero: "Transient op failed, timestep too small". Without the buffer the same
deck sometimes converged, and small edits that change nothing physical (a sense resistor in place
of a zero-volt source, the bias on its own supply pin) decided whether it did.

## Cause

The TSPC stages of the divider and counter, and the cross-coupled inverters of the buffer, have
dynamic or bistable nodes with no defined DC state. The regulator and V0 reference add start-up
states of their own, and the ring has no operating point but its metastable one. Newton then
depends on where it starts.

## Fix

Every run that holds these blocks starts from a stored state instead of its own operating point.
A one-picosecond run of the same deck without the buffer, divider and counter, with one ring node
held near mid-swing, gives the operating point of references, regulator, filter and ring, and its
first time point is written out. The real run then starts with `uic` from that state. The clocked
stages start discharged, and the divider's reset, held for 3 ns while the ring runs, sets their
state. Four fixed ways of holding the ring are tried in turn, and a run fails when none converges.
The first 6 ns after such a start upset the rails, so the oscillator sweep holds its first control
through a 6 ns lead-in that is not measured.
