# mr_bias V0 and nbias under device mismatch

## Failure

V0 comes from a Kuijk-style loop: an amplifier forces V(a) = V(b), the 1:32 pair of sram
diodes sets a PTAT current through R1, and V0 = Vgs(Nd1) + I Ra. Only about 50 mV of V0 is
dropped across Ra, so an amplifier offset also unbalances the two branch currents, and the
loop turns 1 mV of offset into about 3.5 mV of V0. With the specification's 15 mV threshold
offset on every device and the first 1:8 pair built from single devices, 16 fixed-seed samples
at tt gave V0 of 0.34 to 0.65 V (sigma 89 mV) and an nbias current of 0.8 to 19 uA.

## Change

The diode ratio was raised from 8 to 32 (delta-Vgs 67 mV to about 105 mV, R1 27 to 43 kohm),
and the matched devices are now unit instances (Nd1 four, Nd2 eight, each amplifier input and
load four, the pass device and its nbias copy eight each, the nbias diode four), so that each
unit carries its own offset as a wider device would average it. The same 16 seeds now give
V0 = 0.464 V mean, sigma 46 mV (0.369 to 0.550 V), and nbias 5.3 uA mean, sigma 2.2 uA.

## Still open

This is not good enough for the ring's swing, because a 46 mV sigma on V0 is about 19% of
ring frequency, and at ss_cold the pass devices of the regulator leave V0 only about 10 mV of
room above its corner value. The amplifier input pair and loads give about 80% of the spread.
Two directions are left to try: many more units for the amplifier (the spread falls as the square root of the count), or a
core that drops more of V0 across resistors, for instance with a CTAT current added through
resistors from a and b to vss, so that the same offset moves the branch currents less.
Mismatch of mr_bias is not part of the mismatch bench.
