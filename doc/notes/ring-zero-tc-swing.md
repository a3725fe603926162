# The ring at its zero-temperature-coefficient swing

## Failure

With VP-VN near 0.46 V the ring ran about 13.7% slower at 125 C than at -40 C (band_hold at tt,
-0.42 of a band's span), and the range rows at both temperatures of each corner missed at the
ring's real extremes: 4.417 GHz at the bottom at ff and -40 C against 4.3, and 5.179 GHz at the
top at ss and 125 C against 5.2. Both fixes the plan offered, a V0 slope or a wider control range,
put VP within 17 to 39 mV of the supply at ss, 125 C and 0.665 V.

## Cause

At a 0.46 V swing the ring's devices sit above the point where the drive current does not move
with temperature, so the ring slows when hot. Runs of the ring alone on ideal rails (scratch
copies, schematic, tt) show the temperature coefficient changing sign with the swing: band 7 of
the old ring moved by -5% from -40 to 125 C at 0.38 V and by +2% (band 0) to -8% (band 7) in
between. The bands did not agree with each other because their capacitors were ideal (no
temperature coefficient) while the fixed load was MOS gate capacitance, which grows when hot and
offsets the rise of the current. A single swing could not suit every band.

## Fix

Every load on a ring node is now MOS gate capacitance: the fixed NMOS and PMOS loads (280 fins
each) and the band capacitors, which are NMOS and PMOS gates on the node switched at their
channel (38 fins a unit, binary). The temperature coefficient is then the same in every band, and
it crosses zero near a 0.36 V swing at every process. The ring-alone runs (ss, tt and ff at -40
and 125 C, bands 0, 3 and 7) moved by -1.9 to +2.3% over temperature at 0.36 V, against about
+10% at 0.33 V and -6% at 0.39 V.

The regulator now sets VP-VN = 0.792 V0 (0.36 V at tt) through its sense divider, and VN at
0.27 VP, so VP sits near 0.50 V and VN near 0.13 V. The lower swing leaves more headroom than
before: the smallest of vdd - VP and VN over every band at vd = +-0.2 V is 112 to 128 mV over the
six corner and temperature points. The ring's relative gain is higher at the lower swing (about
6.5 per volt cold and 3.7 hot at tt), so the control gain was lowered (degeneration 24 to 41 kohm),
which gives 1.5 to 3.0 GHz/V. The control gain rises with temperature, as the sense pairs run on a
current of V0 over a resistor, and the ring's gain falls, so a band's span hardly moves with
temperature.

The fixed load and the unit capacitor were set last, from the vco bench at the six points (run
core-vco4, schematic):

| Corner, temperature | Lowest band, lowest (GHz) | Highest band, highest (GHz) | Overlap (%) | Headroom (mV) |
|---|---|---|---|---|
| tt, -40 C | 3.485 | 6.429 | 13.8 | 125.8 |
| tt, 125 C | 3.533 | 6.508 | 9.9 | 113.4 |
| ss_cold, -40 C | 3.199 | 5.921 | 16.1 | 128.3 |
| ss_cold, 125 C | 3.250 | 5.935 | 6.1 | 117.6 |
| ff_hot, -40 C | 3.762 | 6.928 | 10.4 | 123.4 |
| ff_hot, 125 C | 3.823 | 7.011 | 9.5 | 111.6 |

The range holds with 12.2% to spare at the top (ss) and 14.3% at the bottom (ff and -40 C).
