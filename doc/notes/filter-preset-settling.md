# Preset settling of mr_lf at ss_cold

## Failure

The filter bench moves the preset from tap 0 to tap 7, so vcp rises and vcn falls by the whole
ladder (about 0.19 V), and times how long every filter node (vcp, vcn and both C1 nodes) takes
to come within exp(-5) of its own move. That is the 5 tau a move that the plan budgets, and the
control sequence leaves 50 ns for it (0.05 us for trim and release, and 0.10 us for the two
moves of the Kvco step). With 40-fin tap and output switches the move took 43.4 ns at tt and
64.3 ns at ss_cold (runs `blocks-v1-lf-tt` and `blocks-v1-lf-ss_cold`, schematic).

## Cause

Near the ends of the move only one switch type conducts. When vcp settles at tap 7 (0.43 V at
ss_cold) the NMOS path has only 0.24 V of gate drive, so the PMOS path alone carries the last
part of the charge into C1 (27.7 pF with the passives 20% high), through a tap switch and an
output switch in series. The ladder behind the tap adds about a tenth: with ideal taps in place
of mr_bias the same filter took 56.4 ns (run `blocks-lfx-i40`).

## Fix

The tap switches went from 40 to 96 fins and the two C1 output switches from 40 to 64 fins.
The output switches are the ones that leak into C1 once preset is released, so we kept them
narrower than the tap switches, whose leakage only loads the parked bus nodes. The variants were
run on scratch copies of the filter in the same bench (runs `blocks-lfx-*`), at ss_cold for
settling and at ff_hot for leakage, schematic:

| Tap switch (fins) | Output switch (fins) | Settling at ss_cold (ns) | Leakage at ff_hot (pA) | Phase error from leakage (ps) |
|---|---|---|---|---|
| 40 | 40 | 64.3 | 1505 | 0.37 |
| 64 | 64 | 47.2 | | |
| 48 | 96 | 47.7 | 3261 | 0.79 |
| 56 | 80 | 46.5 | | |
| 96 | 64 | 41.1 | 2258 | 0.55 |
| 128 | 64 | 38.0 | | |

The phase error is taken at the lowest pump current (10 uA) and a 3.2 ns reference period.
Settling does not fall in proportion to the switch width. A straight-line fit over the variants
leaves about 19 ns of the 5 tau to the ladder, the select drivers and the filter's own resistor,
so a stiffer ladder in mr_bias would now buy more than wider switches.

With the fix the move takes 26.3 ns at tt, 41.1 ns at ss_cold and 16.7 ns at ff_hot, the leakage
gives at most 0.55 ps (ff_hot), and the step on release is 0.22 to 0.24 mV, against a tap step of
28.6 mV (runs `blocks-v2-lf-tt`, `blocks-v2-lf-ss_cold` and `blocks-v2-lf-ff_hot`, schematic).
