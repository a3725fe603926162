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
regulator is therefore fragile, and which ratio fails moves with small changes to the circuit. The
same commit on the project's CI machine stopped at ss_cold in settle16_align_feedback instead.

## A whole state to start from

Copies of the deck of settle15_rails at ss_cold (runs lop, schematic, the circuit of CI-14) show
how fragile it is. With the filter's nodes held at vd = -5, -10, -15 or -21 mV Newton failed, and
with them held at -30, 0, +10 or +21 mV it solved; with the filter left free it solved. Gmin
stepping, source stepping, the transient operating point, KLU, 400 iterations and no node set at
all did not help the failing cases. A node set of the five references and rails from the deck
solved at vd = 0 failed as well. A node set of every node of that solution, the reference
drivers' included, solved the held deck at -10 and at -21 mV at the first Newton solve, with no
gmin stepping, and every node of another ratio's solution did the same (runs lop2). The detector's
state at the start (up and dn both high) is the same from either start.

The loop bench therefore keeps one whole state at each corner: the short run that reads the rails
at each ratio also writes every node, and its first point is the operating point. Every later run
of that kind of deck at the corner tries every node of that state first, then the references and
rails alone as before, then every node of the same deck with the filter left free (an operating
point with no .ic, itself tried from the whole state and from each node set), then gmin stepping.
The free deck alone is not a sure start either: at tt it failed from both node sets in several
runs (run lp-tt, first version). Whole run CI-16, with the ring's new band weights, showed that the
rails runs at the three ratios race each other: at tt settle15_rails failed from both node sets
and from the free deck, while settle14_rails had already found a whole state. Before each way a run
now tries a whole state that another run has found meanwhile.

With this the fold mirrors' source resistors are back in mr_reg (note on regulator offset), since
their removal had made the locked row ripple_gnd fail at ss_cold (0.268% with a DC step in CI-14,
against 0.0875% with them, run rp-ss, `signoff sim` on the schematic).

With the whole state and the fold resistors back, the loop bench ran at all three corners (runs
lp-tt, lp-ss and lp-ff, `signoff sim` on the schematic). Every run started. Only settle14_rails at
tt and at ss_cold failed from both node sets, since it began before another ratio had found a
state, and started from the free deck or from the state found meanwhile. Every loop row was met:
static phase error -2.73 ps at tt, -3.27 ps at ss_cold and -2.02 ps at ff_hot (worst ratio), model
agreement at most 6.39%, reference spur at most -110.1 dBc, and lock at every corner.

## The oscillator fit's operating point

With the ring's band weights at 45:94:196 (note on ring band coverage), whole run CI-15 stopped the
loop bench at ss_cold before any settling run: the oscillator fit's own operating point (bias,
regulator and ring held at one of four sets of ring nodes, band 0) found no initial solution with
the typical node set at any of the four holds. A copy of its deck (run vst) solved with the ss_cold
references as a node set, with no node set, and with gmin stepping from the typical node set. The
fit and the other benches that hold the ring this way (the regulator's block measurement and the
ripple bench) now try the typical node set, then none, then gmin stepping from the typical one,
each with every ring hold; a start that solved before still solves first.

In the same run the three rails runs at tt could all have failed together, with no state found
yet. A copy of settle15_rails at tt (run t15) started at once from the nodes of bias, regulator,
pump, filter and detector in the transistor runs' operating point (every block as transistors,
the ring held, the filter at the ÷15 lock voltage), and reached the same operating point as from
settle14's whole state (VP 500.700 mV, VN 130.319 mV, both ways). The loop bench therefore finds
that operating point first, before the settling runs, and every closed-loop run tries those nodes
after any whole state of its own kind and before the node sets.

## The detector's start

### Failure

In a copy of the loop bench at ss_cold (run lp17, made to try a coarser charge tolerance), the
settling run at ÷16 gave a model agreement of 265.6% against 6.54% in CI-17 to CI-19. Its phase
error rose from +53 to +169 ps over the first five cycles before it settled, where CI-19's fell
from +50 ps at once. The two decks differed only by 0.1 ps in the reference's delay and by the node
set, which came from another ratio's whole state (a settling run tries the corner's last whole
state first, and which ratio's run found it depends on the order the runs end in).

### Cause

With ref and fb both low, the detector's operating point is its metastable reset: up and dn high,
the reset NAND and the second stage of each latch at mid-rail (rst 0.32 V, a2 and b2 0.34 V at
ss_cold). Both decks solved the same point to within 0.2 mV (pbias), and the transient resolved it
differently: in CI-19's deck into both latches clear, in run lp17's into one that stayed set, so
the pump drove vd from -49.8 to -86.8 mV before the first reference edge at 1.56 ns. Rerunning run
lp17's deck alone gave the same excursion (run s16b), and shifting CI-19's reference edge by -10,
-3, +3 and +10 ps gave none (run s16), so the resolution, not the edge, decides.

### Fix

The settling runs (their rails and alignment runs too) hold ub, db, a3 and b3 of mr_pfd at 0 V while
the operating point is solved, as the mismatch bench does, and release them at time zero; the reset
then clears both latches together. Both decks of run s16b then give the same first errors, +50.4
and +50.5 ps, and the same response to within 0.1 ps over 70 ns. The transistor runs start from
their own state with uic and keep it. In the product the same start needs a hold input on mr_pfd
while the filter is preset (design review, finding SR4), which mr_pfd does not have yet; until then
only the bench defines it.

With the hold, the loop bench at every corner (runs lh-tt, lh-ss_cold and lh-ff_hot, schematic)
gives against CI-19, which started from the metastable reset:

| Corner | Static phase error ÷14, ÷15, ÷16 (ps) | CI-19 | Model agreement (%) | CI-19 |
|---|---|---|---|---|
| tt | -1.548, -1.538, -2.598 | -1.548, -1.538, -2.599 | 2.726, 2.729, 5.912 | 2.730, 2.731, 5.930 |
| ss_cold | -1.748, -2.993, -3.489 | -1.753, -3.023, -3.489 | 5.208, 5.410, 6.558 | 5.248, 5.417, 6.538 |
| ff_hot | -2.016, -2.279, -2.543 | -2.015, -2.280, -2.539 | 4.200, 5.053, 5.840 | 4.268, 4.990, 5.825 |

The spur moved by at most 0.38 dB (÷16 at tt, -119.45 against -119.07 dBc), and every run's first
phase error is now +50.0 to +50.2 ps, the step that the alignment sets.
