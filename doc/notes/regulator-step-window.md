# Regulator step window of the model bench

## Failure

With the regulator's amplifiers scaled for noise and the sense divider's capacitors doubled, the
model bench stopped at ss_cold before it gave any figure: "the regulator's pole (2.26 ns) leaves
VP-VN unsettled in the 10 ns of each level" (run rn-a3-ss in the copy that held the first
version of attempt 3 in the note on random jitter and the regulator's noise, schematic).

## Cause

The block measurement steps vd to +20 mV and then to -20 mV, holds each level 10 ns, and fits one
pole to VP-VN. It gives up when that pole would not settle to 1% before the last 1.5 ns of a level,
which is any time constant above 1.85 ns. The regulator of CI-8 already fits 1.81 ns at ss_cold
(88 MHz, run CI-8), so the check sits at its edge. On copies of that run's step deck at ss_cold,
with only the cells swapped, the CI-8 circuit fits 1.84 ns and the larger amplifiers alone 1.91 ns.
The divider with four times the resistance fits 1.83 ns, and 2.25 ns once its capacitors are
doubled. The capacitors load VP by about 0.9 pF more, and an AC run of the regulator's noise deck
shows the -3 dB point of vd to VP-VN moving from 224 to 200 MHz.

G from the levels depends on the window as well. At ss_cold it reads 0.058 with 10 ns levels in
CI-8 and 0.073 with 15 ns levels (run rn-b15-ss), against 0.075 from the AC run at the lock point,
so VP-VN still moves slowly at the end of a 10 ns level.

## Fix

Each level is now held 15 ns (`HOLD` in the block measurement). The fit then settles,
and the regulator of attempt 3 gives 1.94 ns (82 MHz) at ss_cold and G = 0.077 (run rn-a3c-ss,
schematic). The CI-8 circuit with 15 ns levels gives 1.69 ns (94 MHz) and G = 0.073 at ss_cold,
and its jitter estimate stays at 6.88 ps against 6.89 ps in CI-8. Attempts 2 and 3 were measured
that way. At 82 MHz the pole still lies about sixteen times above the loop's crossover near 5 MHz.
