# Regulator and V0 noise at the lock point

## Failure

The noise bench (`python3 -m mallard.noise`) takes `.noise` of mr_bias and mr_reg on VP-VN at the
÷15 lock point, with the control held there through mr_lf and the ring replaced by its conductance
from the vco fit and 0.2 pF. The regulator and V0 together stay well above the plan's 4 nV/√Hz
at every corner. The figures below come from the schematic, in runs noise-tt3, noise-ss2 and
noise-ff2.

| Corner | 1 MHz (nV/√Hz) | 10 MHz (nV/√Hz) | 100 MHz (nV/√Hz) | Largest, 1 to 156 MHz |
|---|---|---|---|---|
| tt | 21.1 | 10.1 | 13.0 | 21.1 at 1 MHz |
| ss_cold | 17.9 | 8.2 | 12.4 | 17.9 at 1 MHz |
| ff_hot | 24.2 | 15.0 | 62.1 | 74.4 at 126 MHz |

## Cause

Three sources take turns across the band:

- Below about 3 MHz the sense divider (Rd1 to Rd3) gives 68 to 80% of the power at 1 MHz. Its
  capacitors set a 100 ns time constant, so its resistor noise is only filtered above 1.6 MHz.
- Near 10 MHz the first stages of the two amplifiers give 48 to 76%, mostly the negative rail's
  PMOS pair and its NMOS loads (Nna1, Nna2, Nnl1, Nnl2), as the earlier note on regulator noise found.
- At ff_hot the V0 core (its resistors Ra, Rb, R1 and the error amplifier) gives 95% near 100 MHz.
  It does not come through V0, which Rf and Cf filter at 8 kHz, but through nbias, whose 0.2 pF
  leaves a pole near 100 MHz, and the regulator's loop peaks there.

## Fix, not made

Two changes were tried on copies of the regulator decks of runs noise-tt, noise-ss and noise-ff,
with nothing else changed. Neither is in the circuit yet.

| Change | tt, 1 / 10 / 100 MHz | ss_cold, 1 / 10 / 100 MHz | ff_hot, 1 / 10 / 100 / 150 MHz |
|---|---|---|---|
| none | 21.1 / 10.1 / 13.0 | 17.9 / 8.2 / 12.4 | 24.2 / 15.0 / 62.1 / 71.8 |
| Cnb 2 pF in place of 0.2 pF | 21.1 / 10.1 / 12.9 | 17.9 / 8.2 / 12.3 | 24.2 / 14.4 / 15.1 / 16.4 |
| Cd1 to Cd3 four times larger | 12.8 / 9.6 / 13.7 | 9.9 / 7.9 / 13.7 | 17.8 / 14.1 / 64.4 / 76.5 |

The larger Cnb is the cheap one. It removes the ff_hot peak for 1.8 pF, but it slows nbias at
start-up (5 µA into 2 pF is about 0.1 µs to 0.29 V), so the start-up and V0 settling rows must be
run again before it is taken. The larger divider capacitors halve the noise power at 1 MHz for
about 48 pF more and raise the loop's peaking slightly. Even with both, the noise near 10 MHz stays
at 8 to 14 nV/√Hz, set by the first stages, and the next halving costs about four times their
current, as the earlier note found.
