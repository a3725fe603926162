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

With the band weights of the note on ring band coverage, whole run CI-17 gives F_top = 6.666 GHz
at ss and -40 C and F_bottom = 3.804 GHz at ff and 125 C, so e may reach 22% at the top and
13.0% at the bottom, and the row's limit would become 13%. It is still typed at 11%, from the
bands before, and the figure of 81.3% misses either.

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
4. The self-biased core of attempt 3 with a start-up that releases on its own current, built
   into mr_bias and run on the schematic. Not kept, because one of the 16 spread samples aborts
   and the start-up misses the settling row at ss_cold. The core is listed below, and
   the start-up failures met on the way are in the note on the start-up release.

   | Part | Devices | Reason |
   |---|---|---|
   | V0 branch | 16 units of pmos_slvt l=42n nfin=16 over 2.5 kohm, Ra 1.4 kohm, Nd1 16 units of nmos_sram l=168n nfin=16 | 40 uA, so V0 has about 3 kohm of output resistance and charges Cf through the bypass in time |
   | delta-Vgs branch | 16 units of pmos_slvt l=42n nfin=1 over 40 kohm, Nd2 8 units of nmos_sram l=168n nfin=64, R1 41 kohm | 2.5 uA at a 32 times lower density than Nd1 |
   | amplifier | single devices, mirror load with a 40 kohm source resistor on each side, vout input through 200 kohm and 0.05 pF | holds d at vout, its offset acts only through the mirror's output conductance |
   | nbias | 4 units of pmos_slvt nfin=8 over 20 kohm into the unchanged diode | twice the delta-Vgs branch |
   | start-up | today's su and kick on pg, plus a switch that holds d low while su is high | see the start-up note |

   The 100 mV on the source resistors cuts the mirror's share of the offsets by about four, and the
   long sram diodes keep Nd1's Vgs and slope at today's values with 16 units. The block holds 114
   transistor lines against 92 and draws 39.9 uW at tt against 14.5 uW. Its DC figures match
   today's (bias bench, runs w-bias-* and base-bias-* under build/dev, schematic):

   | Corner | V0 today | V0 attempt 4 | nbias today | nbias attempt 4 | Worst V0 coupling, attempt 4 |
   |---|---|---|---|---|---|
   | tt | 0.4571 V | 0.4574 V | 4.89 uA | 4.91 uA | 0.00006 V/V |
   | ss_cold | 0.4676 V | 0.4679 V | 3.22 uA | 3.23 uA | 0.00004 V/V |
   | ff_hot | 0.4463 V | 0.4453 V | 8.15 uA | 8.15 uA | 0.00008 V/V |
   | tt, -40 C | 0.4591 V | 0.4596 V | 3.84 uA | 3.85 uA | |
   | tt, 125 C | 0.4516 V | 0.4511 V | 6.55 uA | 6.58 uA | |

   The temperature rows come from run c4d-bias-tt-temp, whose core had the same DC design with
   the first amplifier below.

   With 15 mV sigma on every transistor of mr_bias only, a private copy of the spread bench gave V0
   455.8 mV mean with 9.45 mV sigma over seeds 1 to 16 but seed 4 (run w-spread-bias). Seed 4
   aborts at 0.75 ns of the supply ramp with "Timestep too small" at xbias.enb, in the committed
   bench too, which therefore prints no figure ("spread bench failed: seed4", run
   w-spread-signoff). The same copy with mr_bias and mr_reg gave V0 9.45 mV and VP-VN 41.7 mV sigma
   over the same 15 seeds (run w-spread-both), so the regulator's share now dominates. The startup
   bench gave started = 1 at tt, ss_cold, ff_hot and ff at -40 C, with settling times of 96.2,
   130.4 (missed), 53.7 and 35.7 ns (runs w-startup-tt, w-startup-ss_cold, w-startup-ff_hot and
   w-startup-ffm40).

   A first version had diode loads on the amplifier (gain about four, each load a replica of the
   delta-Vgs mirror so that pg rests where the core needs it). It started at every corner (startup
   bench: tt 71.0 ns, ss_cold 82.7 ns, ff_hot 45.7 ns, ff and -40 C 51.0 ns, all started = 1, runs
   c4e-startup-*) and coupled 0.0006 V/V at most (runs c4e-bias-*), but its V0 spread was 30.2 mV
   sigma over 15 seeds (run c4e-spread-bias), because two seeds held other states (0.395 and
   0.521 V). The mirror load removed both.

   What is left for this core: the abort of seed 4, which goes away when either switch on su (the
   kick on pg or the hold on d) is removed but not with a smaller hold switch or 1 fF on su, and
   the start-up time at ss_cold and tt, where V0 approaches its last millivolt with a time
   constant of about 15 ns (3 kohm of output resistance on Cf and Ccomp, an estimate). The
   startup bench counts the tt and ss_cold figures from the start of the run (note on transient
   aborts), so 96.2 and 130.4 ns there are 76 and 110 ns after the enable edge.

Splitting the regulator's amplifiers into enough units to reach the spread row would add more than
a hundred instances to every transient bench of the loop. A first step with 16 more instances and
source resistors in the vn loads and folds halved the regulator's own spread (note on regulator
offset).
