# mr_bias loop gain at ss hot

## Failure

On the ss hot crossing (ss, 125 C, 0.665 V, rscale 0.8) V0 is at its highest, 0.49 V, and the
core currents are at their highest too. The pass device, then four fins at 2 uA a fin, had
0.18 V across it against a saturation voltage of 0.22 V and an intrinsic gain of 5. The loop
gain fell to 19 dB (45 dB at tt), the start-up settled with a 15 ns time constant, and the DC
supply coupling of V0 rose to 0.017 V/V.

## Fix

The pass device, its nbias copy and the amplifier loads were doubled in width, which halves
their current density. With the later 1:32 core the loop gain at ss hot is 36 dB, settling
there takes 40 ns and the supply coupling is 0.0074 V/V.
