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

## Start-up of the self-biased core

The self-biased core of attempt 4 in the note on the VP-VN spread (a PMOS mirror into Ra and Nd1
and into Nd2 and R1, with an amplifier that holds the mirror's drain d at vout) kept this start-up
circuit: su kicks pg low until a copy of Nd1 in series with a copy of the nbias diode conducts.
The core was not kept, and these are the failures met on the way. The runs are block decks of
mr_bias with the regulator's gate loads (build/dev/blk) and the startup bench (build/dev), all on
the schematic at tt unless named.

| Failure | Cause | Fix tried |
|---|---|---|
| V0 0.498 V and 11 mV off the core output at 269 ns, no settling (c4-startup-tt) | a full-gain amplifier with Miller compensation on d, so the positive path through vout, Ra and the amplifier's vout input was faster than the path through d | amplifier gain cut to about four with replica diode loads |
| core stalled for about 100 ns after the kick at 20 to 40 % of its current (tt1, v1 to v3) | the 200 kohm, 0.5 pF low-pass on the amplifier's vout input lagged vout by 100 ns, so the amplifier saw vout low and cut the current, and 0.5 pF on d slewed at the core's own 2.5 uA | 0.05 pF in both places (v4 to v6, within 1 mV of final about 100 ns after enable) |
| pg near 0.55 V for 15 to 20 ns after the kick (v4, v7 to v13) | during the kick the mirror drove d towards vdd, since Nd2 cannot sink that current, so the amplifier cut the current as soon as the kick ended | a switch from d to vss gated by su, so d starts low and the amplifier pulls pg down as the kick ends (v14, g-tt, g-ss, g-ffm40) |
| two of 16 mismatch seeds at 0.395 and 0.521 V (c4e-spread-bias) | with diode loads pg follows the amplifier's absolute current, and the tail comes from nbias, so the loop from pg through nbias and the tail back to pg has a gain near one that offsets tip either way; in the low seed su also stayed at 0.25 V and the hold switch kept d low | a mirror load on the amplifier (w-spread-bias, no such seed) |
| "Timestep too small" at 0.75 ns of the spread deck's supply ramp, seed 4 (w-spread-bias, w-spread-signoff) | not found; today's core runs the same seed, and the abort goes when the kick or the hold switch is removed | none found, a smaller hold switch and 1 fF on su did not help |
