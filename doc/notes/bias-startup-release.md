# mr_bias start-up released on the wrong signal

## Failure

The start-up circuit of the V0 core pulls the pass-device gate (pg) low until the core
conducts, and the signal that ends the kick (su) was first taken from a copy of the nbias
current, which mirrors the pass device. In the first startup run at tt the core stalled with
its output at 0.15 V for about 100 ns. The pass device was charging the filter capacitor
through the bypass, so su saw current and released, while the core branches were still off
and the error amplifier had no input common mode to work with.

Sensing the core branch instead (a copy of Nd1) fixed start-up, but a later run that pulsed en
low for 5 ns broke it. The outputs were still near 0.44 V on their capacitors, the core
branches conducted from that charge, su stayed low, and the amplifier tail had no current
because nbias had been pulled to ground. pg sat at vdd for about 100 ns until the capacitors
drained, and the bypass timer opened in the meantime and held V0 at 0.40 V.

## Fix

su is now pulled down by two devices in series, a copy of Nd1 and a copy of the nbias diode,
so the kick ends only when both the core branch and the pass device conduct. After en is pulsed
low for 5 ns (tt) or 30 ns (ss_cold), V0 is back within 1 mV 8 ns and 20 ns after en rises again.
