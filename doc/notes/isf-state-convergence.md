# Ring-held operating point of the ISF run

## Failure

With the sense divider's resistors four times larger, the four ring-held operating points of
the ISF measurement all failed at ss_cold ("Transient op failed, timestep too small"), and the
model bench stopped (run rn-a3-ss of the first version of attempt 3, schematic; the folder was
later reused). Attempt 1, with the same resistors, passed only on its fourth state after three
had failed (run rn-a1-ss, schematic).

## Cause

These states are fragile with any regulator. On copies of the four state decks at ss_cold, with
only the cells swapped, the CI-8 circuit solves two of the four and the larger resistors one or
none. We did not find which node holds the solver back.

## Fix

The divider's resistors were doubled in place of quadrupled, with the capacitors doubled as well
(attempt 3). On the same copies attempt 3 solves two or three of the four states, depending on how
nbias is filtered, and its model bench runs found a state at ss_cold and tt (runs rn-a3c-ss and
rn-a3c-tt, schematic). The state search itself would be more robust with a nodeset on the
divider taps k and m.
