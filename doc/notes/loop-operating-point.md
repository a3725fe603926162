# Operating point of the closed loop at ss_cold

## Failure

The first whole sign-off run stopped the loop bench at ss_cold before its settling run began:
the short run that reads the rails (settle_rails) ended with "Transient solution failed" and
every node at nan, while tt and ff_hot started.

## Cause

The operating point of references, pump, filter and regulator was steered by node sets fixed at
tt values (V0 0.456 V, nbias 0.29 V, common mode 0.35 V, VP 0.555 V). At ss_cold nbias sits at
0.306 V, the common mode at 0.331 V and VP at 0.571 V. From the tt guesses Newton ran away; the
same deck converged with no node set at all, and with the corner's own values.

## Fix

The oscillator fit already finds the operating point of bias, regulator and ring at the corner,
so it keeps V0, nbias, the common mode, VP and VN from it. Every closed-loop run that solves an
operating point is steered by those values first, and by the tt values only if the first try
finds no initial solution. A run whose transient fails after it has started is not retried.

## With the regulator's pairs and loads in units

In whole run CI-11 the loop bench stopped at tt and at ss_cold, before any settling figure,
because run settle14_rails found no initial solution from either node set ("Transient op failed,
timestep too small" after gmin and source stepping); settle15_rails and settle16_rails started.
The regulator's pairs and loads had just been split into units, with source resistors on the vn
loads and the fold mirrors. Copies of the tt deck with only mr_reg swapped (run op14, schematic)
started with the regulator before the split and with the fold resistors taken out, and failed
with the nbias filter or its bypass taken out, or with the vn loads' resistors taken out.

The same deck, circuit unchanged, starts with `.option noopiter`, which skips the first Newton
solve and begins with gmin stepping, at tt and at ss_cold from the tt node set (run op14). The loop
bench now tries that last, from each node set in turn, after the node sets have failed, so every
run that started before starts exactly as it did. A first version tried it from the corner's own
node set only, and at tt that did not start (whole run CI-12, stopped).

Whole run CI-13 then found that the settling run's alignment at ÷14 (settle14_align_feedback) did
not start at tt from any node set, with or without gmin stepping, nor with a 1 Tohm shunt on every
node (run al14, copies of its deck). The same deck started at once with the fold mirrors' 2 kohm
source resistors taken out of mr_reg, and with the regulator before the split (run al14). Those
resistors were therefore taken out. They had halved the folds' share of VN's offset, from 3.91 to
2.17 mV sigma (note on regulator offset), a small part of VN's 23.4 mV.

With the fold resistors out, whole run CI-14 (commit eda8fb4) started every run at ÷14, but at
ss_cold run settle15_rails then found no initial solution from any node set, with or without gmin
stepping, and the loop bench stopped there. The operating point of the whole loop with the split
regulator is therefore fragile, and which ratio fails moves with small changes to the circuit. This
is not mended yet. The next steps are to start the settling runs from the operating point that the
oscillator fit has already solved at the corner (every node, not five), or to find which of the
regulator's new nodes leaves Newton without a good start.
