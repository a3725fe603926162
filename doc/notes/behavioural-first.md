# Closing the loop on behavioural blocks first

We closed the loop on models of every block and then put the transistors in one block at a time,
so each failure could be pinned on the block just swapped. Every step below ran at tt through the
loop bench (`python3 -m mallard.loop` with `--behavioural` naming the blocks still held as models),
from a 50 ps phase step at the model's lock voltage, with the nominal oscillator model of the plan
(4 GHz/V relative, not fitted) except where the table says otherwise. The figures are from the
schematic, read from each run's log. These runs were made from private configurations while the
blocks were built and are not part of CI.

| Step | Transistors | Models | Run | CPU | Result |
|---|---|---|---|---|---|
| 1 | none | all nine blocks, ring, buffer, divider and counter at full rate | 1.2 us | 42 s | settled, phase error +0.10 ps, spread 0.09 ps over 64 cycles, spur -111.5 dBc |
| 2 | mr_pfd | the rest at full rate | 8 ns | | aborted, "Timestep too small" at 10 ps |
| 3 | mr_pfd | mr_cp, mr_lf, mr_bias, mr_reg, one oscillator model | 1.2 us | 683 s | settled, +0.10 ps, spread 0.11 ps over 64 cycles, spur -106.4 dBc |
| 4 | mr_pfd, mr_cp | mr_lf, mr_bias, mr_reg, oscillator model | 0.45 us | 678 s | settled, -3.72 ps, spread 0.52 ps over 24 cycles, spur -93.4 dBc |
| 5 | as 4, and mr_lf | mr_bias, mr_reg, oscillator model | 0.45 us | 1271 s | settled, -3.75 ps, spread 0.46 ps, spur -92.9 dBc |
| 6 | as 5, and mr_bias | mr_reg, oscillator model | 0.45 us | 1673 s | settled, -3.96 ps, spread 0.42 ps, spur -92.3 dBc |
| 7 | as 6, and mr_reg | oscillator model fitted at the corner | 0.45 us | | the loop bench's settling run, row lock_tt |
| 8 | all nine | none | 10 cycles | | the loop bench's transistor runs, row lock_tt |

Step 2 is why the settling run holds ring, buffer, divider and counter as one oscillator model
(see the note on transient aborts). The first try of step 7, at a 5 ps maximum step, aborted
1.7 ns in, so the settling run now takes 3 ps. Step 4 brought in the pump's 5.6% up/down mismatch, which is
where the static phase error of about -4 ps comes from. The first try of step 4 ran only 50 ns and
compared 16 reference cycles, too few for the judge, so the length was raised. The regulator model
first had a 5 ohm output, which left VP-VN 6.5 mV off the transistor regulator and a long slew in
the settling run; at 0.5 ohm the offset is under 2 mV, and the bench now measures and removes it
(see the note on the settling run's swing offset). Step 8 at first read a wrong sign because of
its start (see the note on the transistor run's sign).
