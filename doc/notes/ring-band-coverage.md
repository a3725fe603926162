# Coverage of the ring's bands on offset parts

## Failure

The offset rows pair the slow corner with a low swing and the fast corner with a high one. With
VP 30 mV low and VN 15 mV high at ss_cold and -40 C, the top of band 7 is 4.554 GHz against
5.2 (run base-offtop, `signoff sim` on the schematic). With the swing 45 mV high at ff_hot and
125 C, the bottom of band 0 is 4.296 GHz against 4.3 (run base-offbot). We aimed at 5.4 GHz and
4.15 GHz, with an overlap of at least 4%, to leave room for the doubled wire load. The overlap
figures of these runs are spoiled by the tail bias of the regulator (see the note on band overlap
while the vd-tail bias settles), so the overlaps below come from runs where it has settled.

## Cause

The offsets and the process move a band by far more than its span. Band 7 at its top runs
4.620 GHz at ss, -40 C and low swing (diag-offtop-lead) and 7.661 GHz at ff, 125 C and high
swing (base-offbot), a ratio of 1.66. For the top to reach 5.4 GHz at ss, band 7 at ff reaches
about 1.66 x 5.4 = 8.96 GHz, so at ff and 125 C the eight bands must cover 4.15 to 8.96 GHz, a
ratio of 2.16.

With equal capacitor steps, the coverage is the span times 1 + 7x, where x is one capacitor unit
over the node capacitance of band 7, and the top step 1 + x is the largest. At ff and 125 C the
span is 14.5% (band 7 from 6.693 to 7.661 GHz). A 4% overlap at the top step allows
1 + x = 1.145 / 1.04 = 1.101 and a coverage of 1.145 x 1.707 = 1.95. A 3% overlap allows
1.112 and 2.04. Both are short of 2.16, so three bits with low-resistance switches cannot hold
the aimed margins. The rows' own limits need 1.66 x 5.2 / 4.3 = 2.01, which 3% just covers.

## Attempts

The ring was first run alone on ideal rails at the rails of the bench runs (scratch decks under
build/dev/alone, schematic). Band 7's rails at vd = -0.2 and +0.2 V came from diag-offtop-lead
(ss, -40 C, low swing) and base-offbot (ff, 125 C, high swing). These runs agree with the bench
within 0.6% (4.635 against 4.620 GHz, 4.281 against 4.296 GHz, overlap 6.38 against 6.35%).
Fins are those of each device of the NMOS and PMOS pair.

| Fixed load (fins, type) | Unit (fins) | Switch unit (fins) | Top of band 7, ss, -40 C, low swing (GHz) | Bottom of band 0, ff, 125 C, high swing (GHz) | Overlap there (%) |
|---|---|---|---|---|---|
| 280 slvt (present ring) | 38 | 8 | 4.635 | 4.281 | 6.38 |
| 280 lvt | 38 | 8 | 5.418 | 4.709 | 3.82 |
| 280 rvt | 38 | 8 | 6.161 | 5.165 | 1.75 |
| 168 slvt | 38 | 8 | 6.121 | 5.163 | 4.44 |
| 224 slvt | 50 | 8 | 5.266 | 4.152 | 3.15 |
| 168 slvt | 54 | 8 | 6.104 | 4.356 | 1.13 |
| 168 slvt | 62 | 8 | 6.098 | 4.042 | -0.28 |
| 224 slvt | 50 | 4 | 5.344 | 4.302 | 5.03 |
| 224 slvt | 56 | 4 | 5.342 | 4.097 | 4.46 |
| 224 slvt | 64 | 3 | 5.361 | 4.024 | 5.96 |
| 196 slvt | 68 | 3 | 5.765 | 4.117 | 6.08 |
| 196 slvt | 70 | 3 | 5.764 | 4.067 | 6.09 |
| 196 slvt | 66 | 2 | 5.790 | 4.748 | 9.80 |

A higher-threshold fixed load was meant to lose capacitance at ss and low swing and gain it at ff
and high swing, which narrows the spread between the corners. It does (1.62 instead of 1.66),
but it lowers the ring's gain with the swing by more, so the overlap falls. With 8-fin switches
the best the bits reach is about the rows' limits (224 and 50 fins).

Smaller switches help. A band capacitor then charges through a resistance that is a noticeable
part of an edge in the fast bands, so it counts for less there. The steps shrink most in the fast
bands at ff, where the top overlap binds, while the slow bands that set the bottom keep most of
their capacitance. With 3-fin switches the coverage at ff and 125 C grows to 2.36.

## Trial ring

The trial ring has a fixed load of 196 fins (nfin=49 nf=4), a unit of 70 fins and 3-fin switch
units, with the stage devices unchanged. The vco bench ran on scratch copies of the decks that
`signoff sim` writes, with only the ring changed (runs r1-*, schematic). The runs marked lead
wait 262 ns instead of 62 ns before the first window, so that the tail bias has settled.

| Point | Run | Bottom of band 0 (GHz) | Top of band 7 (GHz) | Overlap (%) | Core current (mA) |
|---|---|---|---|---|---|
| ss_cold, -40 C, VP -30 mV, VN +15 mV | r1-offtop | 2.294 | 5.668 | -2.75 | 0.538 |
| same, 262 ns lead | r1-offtop-lead | 2.067 | 5.752 | 12.6 | 0.575 |
| ff_hot, 125 C, VP +30 mV, VN -15 mV | r1-offbot | 4.083 | 9.650 | 5.93 | 1.449 |
| tt, -40 C | r1-tt-m40 | 3.264 | 7.952 | 0.98 | 0.807 |
| tt, -40 C, 262 ns lead | r1-tt-m40-lead | 3.025 | 7.975 | 5.45 | 0.830 |
| tt, 125 C | r1-tt-125 | 3.280 | 8.143 | 7.63 | 1.009 |
| ss_cold, -40 C | r1-ss-m40 | 3.026 | 7.215 | -4.30 | 0.654 |
| ss_cold, -40 C, 262 ns lead | r1-ss-m40-lead | 2.791 | 7.295 | 6.58 | 0.691 |
| ss_cold, 125 C | r1-ss-125 | 3.036 | 7.479 | 5.80 | 0.836 |
| ff_hot, -40 C | r1-ff-m40 | 3.417 | 8.660 | 5.16 | 1.024 |
| ff_hot, 125 C | r1-ff-125 | 3.543 | 8.780 | 6.78 | 1.273 |

The range holds at every point with the aimed margins, and once the tail bias has settled every
overlap is above 5%. The core current is unchanged (0.5375 against 0.5377 mA at the offset top,
1.427 against 1.449 mA at the offset bottom).

The trial ring was not kept, because the switches spoil the zero temperature coefficient. Their
resistance rises when hot, so their capacitors count for less, and from -40 to 125 C at vd = 0
bands 0 to 6 run 6.7 to 9.4% faster, band 7 (every switch open) 2.3% faster (r1-tt-m40-lead
against r1-tt-125). The band_hold bench was not run. Choosing each ratio's band at one temperature
from these vco figures and holding it at the other gives a margin of -0.15 of a span for N = 16
chosen at 125 C, so band_hold would likely miss.

Higher-threshold switches were tried on the ring alone (196-fin load, 70-fin unit, tt rails of
r1-tt-m40-lead and r1-tt-125, bands 0, 3 and 7 at vd = 0). The temperature coefficient follows
how much the switches weaken their capacitors, whatever the device type, so the coverage and the
temperature coefficient cannot be had together this way.

| Switch unit | Band 0, -40 to 125 C | Band 3 | Band 7 | Bottom of band 0, ff, 125 C, high swing (GHz) | Overlap there (%) |
|---|---|---|---|---|---|
| 8 fins slvt (present) | +1.4% | +2.4% | +2.8% | 4.281 (280-fin load, 38-fin unit) | 6.38 |
| 3 fins slvt (trial) | +7.3% | +9.0% | +2.5% | 4.067 | 6.09 |
| 4 fins lvt | +5.7% | +7.2% | +2.5% | 3.939 | 4.54 |
| 6 fins lvt | +2.9% | +4.1% | +2.6% | 3.734 | 1.31 |
| 4 fins rvt | +8.0% | +9.4% | +2.5% | not run | not run |
| 6 fins rvt | not run | not run | not run | 3.813 | 2.67 |
| 10 fins rvt | +1.7% | +2.8% | +2.9% | 3.649 | -0.32 |

Keeping the temperature coefficient, the present switches and a capacitor split such as the
224-fin load with a 50-fin unit give about the rows' limits and no more (5.266 and 4.152 GHz,
3.15%, ring alone). Holding the aimed margins needs more than three bits, a wider control span
at ff and 125 C, or less spread between the offset corners.

## Control gain

The trial ring raises the ring's gain with the swing, and with it Kvco. Near the ÷15 lock at tt
and 25 C (4.69 GHz, runs r0-tt-25 with the present ring and r1-tt-25 with the trial ring):

| Ring | Band | Frequency at vd = 0 (GHz) | Ring gain (GHz per V of VP-VN) | Kvco (GHz/V of vd) |
|---|---|---|---|---|
| present | 4 | 4.707 | 22.9 | 1.96 |
| trial | 3 and 4, at 4.69 GHz | 4.447 and 5.010 | 26.6 | 2.23 |

The trial figures are interpolated between bands 3 and 4. VP-VN moves by 34.3 mV over the 0.4 V
of vd in these segments, against 36.6 mV in band 7, so both Kvco figures are a few percent under
their settled values. At ff, 125 C and high swing Kvco near 4.69 GHz rises from about 1.45 to
2.0 GHz/V (base-offbot against r1-offbot, bands 0 and 1).

## Not run

`signoff sim` was not run on the trial ring. Its figures come from scratch copies of the vco
deck. The band_hold bench was not run on either ring, and the doubled wire load was not run.

## Attempts 2 and 3, and what is kept

Attempt 2 keeps the present switches and takes the capacitor split that the ring alone showed at
about the rows' limits: a fixed load of 224 fins (nfin=56 nf=4) and a binary unit of 50 fins. The
vco bench ran at ss_cold and ff_hot (runs rg-ss_cold and rg-ff_hot, `signoff sim` on the
schematic):

| Row | Point | Present ring | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| range_high_offset (at least 5.2 GHz) | ss_cold, -40 C, swing low | 4.633 | 5.251 | 5.253 |
| range_low_offset (at most 4.3 GHz) | ff_hot, 125 C, swing high | 4.287 (without the fold resistors) | 4.173 | 4.258 |
| band_overlap_offset_high (at least 3%) | ff_hot, 125 C, swing high | 6.36 | 2.29 | 2.75 |
| band_overlap (at least 3%), ff_hot, 125 C | nominal | 8.33 | 3.98 | 4.45 |

The present ring's column is from whole run CI-14. With binary weights every step adds the same
capacitance, so the steps in frequency are largest in the fast bands, where the capacitance is
least. In attempt 2 the overlaps from band 0 up were 6.31, 5.59, 5.35, 4.07, 4.02, 2.83 and 2.29%
at ff_hot, 125 C and the swing high.

A fit of the band tops to f = A (C_L + C)^-p, with C the closed band capacitance in fins, gives
C_L = 556 fins and p = 1.27 (rms error 0.15% over 24 band tops of runs rg, rg2 and rg3). The bits'
weights then set each step: bit 0 alone at the steps 0-1, 2-3, 4-5 and 6-7, bit 1 less bit 0 at
1-2 and 5-6, bit 2 less bits 0 and 1 at 3-4. A search over the weights, with the bottom of band 0
at most 4.28 GHz and the top of band 7 at least 5.22 GHz, finds at best about 3.05% for the
smallest overlap, so three bits with these switches hold the rows' limits and no margin, as the
coverage arithmetic above says. One step of that search was run first (weights 46:96:208, run
rg2-ff_hot), which gave 1.39% at the step from band 3 to 4 and was dropped.

Attempt 3 is the search's choice with the fixed load unchanged: weights 45:94:196 (nfin=45,
nfin=47 nf=2, nfin=49 nf=4), the switches as before (runs rg3-ss_cold, rg3-ff_hot and rg3-tt,
`signoff sim` on the schematic). Its overlaps from band 0 up at ff_hot, 125 C and the swing high
are 6.92, 5.63, 6.08, 2.75, 4.78, 2.91 and 3.23%: the fit misjudged the step from band 3 to 4 by
0.4%. At tt every offset row is met (5.734 GHz, 3.966 GHz, 3.92%). band_hold is met at every
corner (runs rg3-bh-tt, rg3-bh-ss_cold and rg3-bh-ff_hot), its smallest margin 0.0999 of a span
at ss_cold for the band chosen at -40 C held at 125 C, against 0.232 at tt in CI-14 for the
present ring.

Attempt 3 is kept. It reaches 5.2 GHz on a part with its swing low at ss and -40 C, which the
present ring missed by 11%, and meets range_low_offset, at the cost of the overlap at ff_hot and
125 C on a part with its swing high: 2.75% against 3, still an overlap and not a gap. That row
stands open with its three attempts (the trial ring, attempts 2 and 3). Holding all three rows
with margin needs more than three bits, a wider control span at ff and 125 C, or less spread
between the offset corners. The band_hold margin of 0.0999 at ss_cold is thin, and the temperature
tracker that the architecture plans for offset parts works within the same margin.
