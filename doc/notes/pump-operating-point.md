# Pump bench operating point at ss_cold

## Failure

After the dump followers went in, the pump bench lost one operating point at ss_cold (run
pump-final, schematic). With up and dn both on at code 7 and vd = -0.2 V, dynamic gmin, true
gmin and source stepping all failed, and the bench printed no figures. The same deck with the
cells in another order converged, and so did every state of a sweep that solved codes 0, 7 and
15, vd of -0.2, 0 and 0.2 V, and up, dn, both and idle one by one at tt, ss_cold, ff_hot, ss at
125 C and ff at -40 C.

## Cause

Each follower can sink or source half the pump current. In a state with only up or only dn on,
one source of each side is steered away from its dump while its partner still runs into it, so
both dumps run to within 45 mV of a rail (0.62 and 0.04 V at ss_cold and code 7). The bench
solves its states in a row, and the same state solved on its own converged, so the failure
needs that history. We take it that the next state started from dumps far from their answer.

## Fix

The pump bench now gives the dumps a node set at mid-rail, next to the one that pbias already
had. The failing point converges and every figure is printed at all three corners and at the
other temperature of each (runs pump-g-pump-tt, pump-g-pump-ss_cold, pump-g-pump-ff_hot and the
four pump-g-pump runs at the other temperatures).

The same mid-rail guess then broke the charge bench at ss_cold (run pump-f-charge-ss_cold). Its
operating point at code 15 and vd = -0.2 V, where the detector holds up and dn both on, failed
with the dumps guessed at mid-rail, even when solved on its own, and converged with no guess
for them or with each dump guessed at its own output. The charge bench therefore takes code and
vd as parameters, parses every case afresh with alterparam and reset, and guesses the outputs
and dumps at vcm plus or minus half of vd. All six cases then converge at every corner and at
the other temperature of each (the pump-g-charge runs). Other decks that hold mr_cp may need a
guess of this kind at ss_cold. The loop bench has not been rerun with the followers yet.
