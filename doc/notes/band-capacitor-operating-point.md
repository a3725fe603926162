# Operating point with open band capacitors

## Failure

After the ring's band capacitors became MOS gates switched at their channel, the loop bench at
ss_cold found no operating point for its transistor runs. Every node set and every way of holding
the ring failed with "Transient op failed, timestep too small" (run loop-full-ss_cold, band 5),
after gmin and source stepping had both given up on singular matrices at the internal nodes of the
band capacitors. The landing run of the earlier commit also failed in the loop bench at ss_cold,
just after its settling run, where the transistor runs look for this operating point.

## Cause

A band bit at 1 opens the switches of its capacitors, and the bottom plate then hangs on the off
switch's leakage and the gate's tunnelling alone, which are tiny at -40 C. A copy of the ring on
ideal rails at ss_cold showed it: band 0 (every switch closed) converged with a ring node held,
band 5 converged with no node held, and band 5 and band 7 failed as soon as one ring node was
held. Left free, the open plates settled at 0.19 V (NMOS side) and 0.37 V (PMOS side) with VN at
0.14 V and VP at 0.51 V.

## Fix

Operating points that hold the ring now also hold every open plate, the NMOS ones at 0.2 V and the
PMOS ones at 0.4 V, close to where they settle unheld. In the whole loop at ss_cold that was still
not enough with one ring node held, while holding all three nodes converged at once, so that way of
holding the ring is now tried first. The transient runs start from this state with uic, and the
open plates then float as they would on silicon. The loop bench at ss_cold then found its
operating point at the first try and locked at ratios 14, 15 and 16 (run loop-ss3, schematic).
