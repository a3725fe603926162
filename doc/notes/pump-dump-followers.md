# Pump static phase error across the control range

## Failure

In lock, up and dn both pulse for the detector's reset time, and any charge that the pump
leaves on the filter in that overlap must be cancelled by a phase error. The charge bench
(transistor mr_pfd, mr_cp and mr_lf, equal reference and fb edges) showed that this charge
followed the control voltage. On the previous netlist the implied static phase error was about
-0.1 ps at vd = 0 but reached 8 to 9.5 ps at the ends of the control range at code 0 (run
pump-before, schematic):

| Corner | code 0, vd -0.2 V | code 0, vd 0 | code 0, vd +0.2 V | code 15, vd -0.2 V | code 15, vd 0 | code 15, vd +0.2 V |
|---|---|---|---|---|---|---|
| tt | -8.31 | -0.13 | 8.92 | -4.52 | -0.12 | 4.69 |
| ss_cold | -8.37 | -0.10 | 9.47 | -4.13 | -0.07 | 4.42 |
| ff_hot | -7.94 | -0.14 | 8.89 | -4.97 | -0.14 | 5.27 |

Figures are in ps, and a positive value means fb lags. Temperature drift can park a locked part
at either end of the control, so these values add straight to the mismatch spread.

## Cause

All four sources dumped into one node, held near mid-rail by a self-biased inverter. A source's
node sits one switch drop from whichever node it is steered to. At vd = -0.2 V the node of the
p source on vcp dropped by about 0.1 V at every up edge and rose again after the reset, and the
charge on its capacitance went into vcp. The same happened on every source, with signs that add
in the differential charge.

## Fix

Each side now dumps into its own node (dumpp for the sources on vcp, dumpn for those on vcn). A
five-transistor amplifier in unity gain holds each dump at its side's output, so a steered
source keeps its node voltage. The amplifier has an n input pair, a tail of half the pump
current mirrored from nbias, and 50 fF on the dump. In lock both sources of a side leave the
dump together, so the amplifier only carries the small difference of that side's p and n
currents, and it settles well within a reference cycle. The dumps sit within about 20 mV of the
outputs at every corner.

After the fix (runs pump-g-charge-tt, pump-g-charge-ss_cold and pump-g-charge-ff_hot,
schematic):

| Corner | code 0, vd -0.2 V | code 0, vd 0 | code 0, vd +0.2 V | code 15, vd -0.2 V | code 15, vd 0 | code 15, vd +0.2 V |
|---|---|---|---|---|---|---|
| tt | -3.17 | -0.11 | 3.02 | -3.39 | -0.10 | 3.38 |
| ss_cold | -3.16 | -0.10 | 3.05 | -3.29 | -0.07 | 3.31 |
| ff_hot | -3.55 | -0.17 | 3.43 | -3.87 | -0.14 | 3.82 |

At the other temperature of each corner (runs pump-g-charge-tt-m40, pump-g-charge-tt-125,
pump-g-charge-ss_cold-125 and pump-g-charge-ff_hot-m40) the worst values were -2.6 ps at tt and
-40 C, 5.2 ps at tt and 125 C, 7.2 ps at ss and 125 C, and -2.1 ps at ff and -40 C.

The two followers raise the pump's power at code 15 and tt from 61 to 80 uW (run
pump-g-pump-tt), against the 0.15 mW budget.

## What is left

The remaining error no longer comes from the source nodes. With the dumps driven by ideal
followers in a scratch copy, the charge at ss, 125 C, code 15 and vd = -0.2 V fell only from
0.172 to 0.162 fC. Most of it is the sources' output conductance. At vd = -0.2 V the p source
on vcp and the n source on vcn have more drain voltage than their partners, so the up current
exceeds the down current during the overlap by the pump bench's mismatch figure (5.6% at tt,
7.1% at ss and 125 C). The switches' channel charge also differs between the two outputs. The
output conductance gets worse when hot, which is why ss at 125 C is the worst point. Longer
channels do not help on this kit: a 16-fin slvt source at 13 uA moves by about 7% for 0.2 V of
drain voltage at any length from 42 to 250 nm, and p sources get worse with length. A cascode
does not fit in 0.665 V with the control at 0.23 to 0.43 V. If more is needed later, the
followers' output currents are exactly the per-side mismatch in idle, and a slow differential
trim of the two p sources from them would null it.

## The charge bench

Every case is parsed afresh and is one transient from its own operating point. There the
detector's reset loop holds up and dn both high, so the pump's common-mode loop starts at its
lock balance. The fb edges match the reference's at 0.5 and 3.7 ns, and the net charge is
integrated over the cycle of the 3.7 ns edge. In a scratch run, cycles two to five agreed
within 0.1 ps. The edge at 6.9 ns lags by 20 ps, and the change of net charge over that cycle
gives the gain at the same code and vd. The phase error is minus the net charge over the gain.
As a check, a copy with fb 10 ps late on the measured edge moved the printed error by -10.1 ps
(tt, code 0, vd = 0). A case that stops early or gives no positive gain leaves all six values
unprinted.

## Limit

The row holds every case within ±16 ps. The specification's static phase error limit is ±40 ps,
and detector and pump mismatch spread by 8 ps rms over eight seeds (see "Static phase error of
the detector and pump under mismatch"), so 40 - 3 x 8 = 16 ps is what the deterministic part
may use. Note that the 8 ps was measured before the followers went in. Each follower's input
offset moves its dump, and the before and after figures above put that at about 0.05 ps per mV
at code 0, so a 21 mV pair offset adds about 1 ps rms a side by this estimate. If the mismatch
bench finds a larger spread, the limit must come down with it.
