# Reset delay short at ff and -40 C

## Failure

The reset delay (from the reset NAND to the delayed reset) was 29.6 ps at ff_hot and 31 ps
at tt, but 23.0 ps at the ff_cold crossing (ff, -40 C, 0.735 V), below the 25 ps floor.

## Cause

The delay comes from one long-channel inverter and one plain inverter. Cold and fast with the
full 0.735 V supply is the fastest case for these lvt devices, which the three signoff corners
do not include.

## Fix

The long-channel inverter went from 100 nm to 130 nm. The reset pulse at the outputs grows by
a few picoseconds at every corner, which costs nothing in lock because the pump's up and down
currents cancel during the overlap.
