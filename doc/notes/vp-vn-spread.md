# Spread of VP-VN under mismatch

## The row and its limit

The regulator holds VP-VN = 0.792 V0 + G vd, so every offset in mr_bias and mr_reg moves the
ring's swing and, through the ring's gain, its frequency. A band plan that meets the range at
nominal still has to meet it on a part whose frequency is off by that much. With F_top the
highest frequency of band 7 and F_bottom the lowest of band 0 at the worst point of each, a part
whose frequency is off by a share e keeps the range while

    F_top (1 - e) >= 5.2 GHz   and   F_bottom (1 + e) <= 4.3 GHz.

The ring now runs slightly faster hot, so the range is narrowest at ss and -40 C at the top and
at ff and 125 C at the bottom. The vco bench gives F_top = 5.865 GHz and F_bottom = 3.823 GHz
there (run core-vco6, schematic), so e may reach 1 - 5.2/5.865 = 11.3% at the top and
4.3/3.823 - 1 = 12.5% at the bottom. The row takes the smaller, 11%, for three sigma of the
frequency shift.

The spread bench draws a 15 mV sigma threshold offset on every transistor instance of mr_bias and
mr_reg for 16 fixed seeds at tt, reads VP-VN with a resistor standing in for the ring, and
converts three sigma of VP-VN to frequency with the ring's own gain at the two ends above, read
from two nominal transistor runs of regulator and ring at ss and -40 C (band 7, vd of 0.17 and
0.2 V) and at ff and 125 C (band 0, vd of -0.2 and -0.17 V).

## Where it stands

Run CI-4 (tt, schematic) gives V0 with 56.7 mV sigma and VP-VN with 59.9 mV sigma. At the
ring's relative gains of 5.64 per volt at the top and 3.63 per volt at the bottom that is 101% and
65% of frequency at three sigma, against 11%. (Run core-bs5 read the bottom gain at ff and
-40 C, 6.11 per volt and 110%, before the bottom was found to bind at 125 C.)

Group runs, each with the offsets in one part only, traced the spread:

| Offsets in | Sigma of V0 or VP-VN (mV) |
|---|---|
| mr_bias, amplifier input pair (four units a device) | 41 |
| mr_bias, amplifier mirror load | 26 |
| mr_bias, Nd1 and Nd2 | 12.6 and 6.1 |
| mr_reg, vn amplifier load | 28 |
| mr_reg, vn amplifier pair | 18 |
| mr_reg, vp amplifier pair | 14 |
| mr_reg, vp load, vd paths, second stages | 9, 9 and 3 together |

The reference core's loop turns an amplifier offset into three to four times as much V0, because
the offset unbalances the branch currents that Ra and Rb set. Every device of the regulator's
amplifiers is one instance, so each carries the full 15 mV.

## Attempts

1. The matched devices of the core were split into units (four for the amplifier and Nd1, eight
   for Nd2) and the diode ratio raised to 32, from 89 to 46 mV of V0 sigma (note on bias mismatch).
2. A self-biased core: a PMOS mirror of 32 units into a 1:32 sram pair with R1, and V0 the Vgs of
   the small diode plus the PTAT current on Ra. In a block prototype at tt its V0 sigma was 6 to
   9 mV, but V0 moved by 0.065 V/V with VDD at ss, 125 C and 0.665 V, against 0.05, because the
   kit's PMOS output conductance is about 0.45 per volt at these currents and did not fall with
   longer channels. Not kept.
3. The same core with an amplifier that holds the mirror's two drains at one voltage, so that the
   output conductance cancels and the amplifier's own offset only acts through it: coupling fell
   to 0.001 to 0.03 V/V and V0 sigma to 9 to 10 mV at 32 units (Nd1 6.5, mirror 7.6, Nd2 3.5,
   amplifier about 1.5 mV). Its start-up was not robust: pulling the mirror gate low latched the
   core with both amplifier inputs near vdd, and a start-up switch that made the mirror a diode
   until the core ran cured the latch but left a loop that settled too slowly or rang, with
   V0 still moving 100 ns after enable against the 100 ns row. Not kept.

Splitting the regulator's amplifiers into enough units to reach the spread row would add more than
a hundred instances to every transient bench of the loop. A first step with 16 more instances and
source resistors in the vn loads and folds halved the regulator's own spread (note on regulator
offset).
