# mr_bias V0 against temperature

V0 is Vgs of the sram diode Nd1 (CTAT, about -0.3 mV/K at 0.6 uA a fin) plus the PTAT drop
I Ra. With Ra = 21 kohm and R1 = 43 kohm the two nearly cancel. Separate runs of the bias bench
on the tt models at 0.70 V with nominal passives give the following.

| Temperature | V0 | nbias current |
|---|---|---|
| -40 C | 0.4591 V | 3.84 uA |
| 25 C | 0.4571 V | 4.89 uA |
| 125 C | 0.4517 V | 6.55 uA |

That is about -0.03 mV/K below 25 C and -0.055 mV/K above it. Ra (with Rb) and R1 set the
slope. Each kohm added to Ra and Rb raises V0 by 2.4 mV at 25 C and tilts the slope by about
+0.005 mV/K (+0.8 mV at 125 C, -0.5 mV at -40 C). Lowering R1 from 45 to 40 kohm raises V0 by
11 mV and tilts the slope by about +0.02 mV/K. To change the slope without moving V0, change
Ra and R1 together, or the density of Nd1, and check the headroom at ss_cold.

A bare three-stage slvt ring with 10 fF a node at a fixed 0.45 V swing ran at 6.47, 6.17 and
6.11 GHz at -40, 25 and 125 C on the tt models, faster when cold. Cancelling that would take
V0 rising by about +0.08 mV/K, the opposite of the present slope. The real ring, with its band
capacitors and its devices, should be measured before the slope is set.

The band_hold bench has since measured the real ring at tt: band 4 at vd = 0 runs 5.052 GHz at
-40 C and 4.360 GHz at 125 C, so V0 needs about +0.29 mV/K. The two attempts at that slope are in
the note on the V0 slope attempts.
