# Band hold over temperature: two V0 slopes not taken, and the swing that was

The first two attempts below were made on a copy of mr_bias at tt and the three sign-off corners,
and were not taken. The third, which moved the ring to the swing where its frequency does not
follow temperature, is in the design.

## Failure

With the sram core, V0 fell by 7.5 mV from -40 to 125 C (0.4591, 0.4571 and 0.4517 V at tt),
while the ring at a fixed VP-VN runs 13.7% slower at 125 C than at -40 C. In the band-hold
run (the band_hold bench at tt) band 4 at vd = 0 gave 5.052 GHz at -40 C and 4.360 GHz at 125 C, and the
worst band_hold_margin was -0.42, so a band chosen at one end of the range lost the target at
the other end.

## Cause

Only about 50 mV of V0 was dropped across Ra, so the PTAT part could not outweigh the CTAT
Vgs of Nd1. Raising Ra alone gives the slope but not the level. With sram or rvt diodes, V0
would be about 0.48 V at +0.29 mV/K, and with lvt diodes about 0.43 V, whatever the diode
density.

## First attempt

The diodes became lvt (Nd1 four units of one fin, Nd2 eight of 16), Ra and Rb went from 21 to
87 kohm, R1 from 43 to 48 kohm, and R2a and R2b (915 kohm) were added from a and b to vss so
that Vgs/R2 lifts V0 to 0.457 V. Nsm follows Nd1 to lvt. The amplifier inputs fell to about
0.26 V and left the tail only 0.066 V, so the input pair was widened from four units of one fin
to eight units of two fins a side, which brought the tail back to 0.1 V.

Sensing the amplifier at taps on Ra and Rb was tried first in separate runs, to keep the inputs
near 0.4 V. A 5 mV offset source at one input then moved V0 by 59 mV, against 16 mV with the
sram core, so the taps were dropped.

The bias bench and band-hold passed (band_hold_margin 0.41), and startup passed at tt and
ff_hot. At ss_cold the startup bench failed on its operating point, with singular-matrix
warnings on the disabled-state ties and every gmin and source stepping failed.

## Second attempt

The operating-point failure is numerical. The earlier core also failed one of the same 54
separate runs of the startup deck (ss, -40 C, 0.735 V, rscale 0.8), and any one of several
unrelated small edits moved or removed the failure. R2 was trimmed from 915 to 910 kohm, which
moves V0 by 0.2 mV. After that the startup deck converged in 54 of 54 separate runs and the bias
deck's operating point in 54 of 54 (processes tt, ss, ff, temperatures -40, 25 and 125 C,
supplies 0.665, 0.70 and 0.735 V, rscale 0.8 and 1.2).

## Still open

- The loop gain from amplifier offset to V0 is about 4.2 (a 5 mV offset moves V0 by 21 mV),
  against 3.2 before. The wider input pair halves its own offset variance, but the load and
  diode offsets now reach V0 a little more strongly. The fixed-seed mismatch run of the bias
  bench has not been repeated, so the 46 mV sigma of the note on bias mismatch is not updated.
- V0 is 22.5 mV lower at ss_cold and 32.5 mV higher at ff_hot than before. The vco bench at
  those corners, which checks range_low and range_high, has not been run with this core.
- On the ss hot crossing (ss, 125 C, 0.665 V, rscale 0.8) V0 is 0.532 V in a separate run, which
  puts VP 17 mV under the supply. The regulator has not been run there.
- The operating point is still sensitive to small edits, so every later change to mr_bias
  should repeat the startup bench at ss_cold.

## Why it is not in the design yet

A V0 that rises with temperature moves VP towards the supply when the die is hot and the supply
low, and the ss hot crossing leaves the regulator's pass device 17 mV, where it cannot regulate.
The offset gain also grew. The core needs a third attempt that keeps VP clear of the supply at
ss hot (for example a lower common mode of the rails, with VN nearer ground, so that VP sits lower at the same swing), and then the whole
sign-off run, before it replaces the sram core.

## Third attempt, taken

Rather than tilt V0 to follow the ring, the ring now runs at the swing where its frequency does
not move with temperature, near 0.36 V, with MOS gate capacitance for every load so that all
bands share that swing (see the note on the ring's zero-temperature-coefficient swing). V0 keeps
the sram core and its slope, and the regulator scales it by 0.792. VP then sits near 0.50 V, so
the ss hot crossing keeps over 100 mV across the pass device.

The band_hold bench now also chooses its band as the band search will: it counts clk/2 for 32
reference cycles at taps 3 and 4 (vd of about -28.6 and +28.6 mV), rounds each count, and keeps
the band whose sum lies nearest the target's. It runs at every corner's process, supply and
passives, once from each end of the temperature range. Runs core-bhold3 (tt and ss_cold at -40
and 125 C, schematic) gave margins of 0.24 to 0.50 of a band's span for every ratio, against
-0.42 before. The README gives the figures of the whole sign-off run at every corner.
