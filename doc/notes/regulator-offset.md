# Regulator offset on VP and VN

The regulator holds VP at V0 divided by the divider's ratio k/vp and VN at the tap m, so an
input offset of the vp amplifier moves VP by that offset over k/vp, and an input offset of the
vn amplifier moves VN one to one. The spread bench draws a 15 mV sigma threshold offset on every
transistor instance, and fingers of one instance share it. A single-instance pair therefore
carries 21 mV sigma of input offset whatever its size, and only splitting it into unit instances
lowers that. Mirror loads add their own offset, scaled by their gm over the pair's gm.

The aim was a regulator of its own at most about 15 mV three sigma on VP and 10 mV on VN, with
about 16 more transistor instances at most, G and every bias current kept, and headroom kept at
ss_cold and ff_hot. The instance budget was used in full, and the aim was not reached.

## Group runs

Each row draws offsets on the named instances of mr_reg only, none in mr_bias, over the spread
bench's 16 seeds at tt (a private copy of the spread bench's sample deck, schematic). Figures are
sigma in mV. Runs g0-* are the circuit before this work. The after columns are the committed
circuit (runs g4-all, g3-vppair, g3-vpload, g3a-vnload, g6-vnpair, g6-vnvd), except the rows marked
with an asterisk, which come from the same devices with the centred divider that was not kept (g5-*).

| Offsets in | VP before | VN before | VP-VN before | VP after | VN after | VP-VN after |
|---|---|---|---|---|---|---|
| all of mr_reg | 29.07 | 47.62 | 45.90 | 15.18 | 23.39 | 24.95 |
| vp pair | 19.68 | 5.40 | 14.28 | 10.97 | 3.02 | 7.95 |
| vp loads | 11.69 | 3.21 | 8.48 | 9.95 | 2.74 | 7.21 |
| vp vd pair and tails, Npta * | 3.65 | 1.00 | 2.65 | 3.51 | 0.87 | 2.64 |
| vp second stage and pass drive, Noff1, Noff3 * | 1.14 | 0.31 | 0.83 | 1.10 | 0.27 | 0.83 |
| V-to-I amplifier and nv reference * | 1.15 | 0.23 | 1.05 | 1.11 | 0.44 | 1.32 |
| vn pair | 0.09 | 18.09 | 18.00 | 0.05 | 10.89 | 10.83 |
| vn loads | 0.13 | 26.55 | 26.42 | 0.05 | 9.22 | 9.17 |
| vn vd pair, tails, folds, Nnta | 0.04 | 8.15 | 8.11 | 0.03 | 5.36 | 5.33 |
| vn second stage and pass drive, Noff2, Noff4 * | 0.01 | 1.72 | 1.71 | 0.01 | 2.03 | 2.02 |

Before the change, the vn vd group split into 3.91 mV on VN from the folds (run g0-vnfold) and
4.36 mV from tails, vd pair and Nnta (run g0-vntail). After it, the folds give 2.17 mV (run
g3a-vnfold).

With 16 seeds a sigma is known to about 18%, and the rows do not add in quadrature exactly. The
VN of the whole regulator (23.4 mV) is above the quadrature sum of its groups (about 17 mV). A
run with offsets on every vn-side device and none elsewhere gave 16.9 mV (run g2-vnside, a
version with the same vn side), so we take the difference to be the draw of these seeds.

## Changes

| Devices | Change | Added instances | Reason |
|---|---|---|---|
| Npa1, Npa2 | four units of nf=6 a side | 6 | largest term on VP |
| Npl1, Npl2 | two units of nf=3 a side | 2 | second term on VP, with no room for a source resistor |
| Nna1, Nna2 | three units of nf=6 a side | 4 | second term on VN |
| Nnl1, Nnl2 | three units of nf=12 a side (twice the width), 250 ohm source resistors | 4 | largest term on VN |
| Nnf1, Nnf2, Nnc1, Nnc2 | 2 kohm source resistors | 0 | fold mirrors, 60 mV to spare at the vd pair's drains |

mr_reg goes from 46 to 62 transistor instances. The split units keep each device's total fins,
so the bias currents, gm and G stay as they were.

The vn load resistors drop 30 mV at 120 uA. On their own they lowered the PMOS pair's drain-side
room at ff_hot from 114 to 80 mV and moved VN by -8 mV there (run p2, below). The loads were
widened to twice their size, which brings nd1 back within 5 mV of where it sat and VN at ff_hot
within 2 mV of the old circuit (run p-v3a).

## Headroom and gain, nominal

Private deck with mr_bias and mr_reg, the ring replaced by 600 ohm, vd = -0.2 and +0.2 V
(schematic). Figures in mV.

| Run | Corner | VN at vd -0.2 / +0.2 | nd1 | nta | VP at vd -0.2 / +0.2 |
|---|---|---|---|---|---|
| p0 (before) | ff_hot | 139.5 / 113.5 | 148.8 | 263.2 / 254.1 | 479.2 / 502.4 |
| p2 (Rnl 250 ohm, loads nf=6) | ff_hot | 131.5 / 106.4 | 181.6 | 261.8 / 254.1 | 479.0 / 502.2 |
| p-v3a (Rnl 250 ohm, loads nf=12) | ff_hot | 137.7 / 114.4 | 153.7 | 262.6 / 254.8 | 479.2 / 502.4 |
| p0 (before) | ss_cold | 140.9 / 133.2 | 214.2 | 363.7 / 361.0 | 503.9 / 511.3 |
| p-v3a | ss_cold | 140.6 / 133.0 | 222.7 | 363.6 / 361.0 | 503.9 / 511.3 |

Both versions run with the old divider. G from these runs is 0.081 (p0) and 0.082 (p1) per volt at tt,
0.038 at ss_cold for both, and 0.123 (p0) and 0.121 (p2) at ff_hot.

## Centring the rails, not kept

At ss with 125 C and passives at 0.8 the vp amplifier already runs short of room with vd at
+0.2 V, so VP sits high and the vco bench finds 85.5 mV below vdd against 128.1 mV above ground.
We moved the divider ratio, keeping its total and its time constants, until the two were equal.
Figures from the vco bench or private copies of its deck at that point (schematic), the smaller
value over the bench's segments.

| Run | k/vp | vdd - VP (mV) | VN (mV) |
|---|---|---|---|
| vco-cross-base (before) | 0.9217 | 85.5 | 128.1 |
| x-c12 | 0.9412 | 95.7 | 117.5 |
| x-c21 | 0.9563 | 103.8 | 107.4 |
| x-c959 (kept) | 0.959 | 105.1 | 105.7 |

VP falls by less than the ratio alone predicts because the vp amplifier regains some of its gain as
k falls. With vosp = +30 mV and vosn = -15 mV the headroom there went from 52.5 mV
(vco-cross-base) to 61.0 mV (x-c959-off), against 80. The ratio of 0.959 (Rd1 9.182k, Rd2
160.9k, Rd3 53.85k, Cd1 43.6p, Cd2 2.49p, Cd3 7.43p) was not kept, because the same vco run
(vco-cross-final) then misses range_low_offset, 4.326 GHz against at most 4.3, which the old
ratio meets (4.227 GHz in vco-cross-base, 4.244 GHz with the new devices in run xo-dev). With
the old ratio the vp amplifier cannot follow vosp = +30 mV at that point, so the offset part's
VP rises by less than 30 mV and its lowest frequency stays under the limit. Once the amplifier
has the room, the full 30 mV reaches VP-VN. The two rows at that point therefore ask for
opposite things: room for VP (headroom_offset, 52 mV against 80) and a low VP-VN for the offset
part (range_low_offset). We have not settled this. At tt the centred version gave band_overlap
2.81% at -40 C and range_high_offset 4.976 GHz (run vco-tt-final), both missed as before
(2.86% and 5.019 GHz with the old circuit in private copies t40-base and t40off-base). The same centring also lowered the ripple
rows at the headroom's worst point to 0.152% (VDD) and 0.170% (ground), and
ripple_headroom_gnd_offset with vosp = +30 mV read 0.374% against 0.2 (run ripple-final).

## Centring on the ring with the new band weights

With the band weights of the note on ring band coverage, range_low_offset has 42 MHz to spare, so
the centring was tried again (attempt 2 on headroom_offset), and once further (attempt 3). The vco
bench ran at ss_cold and ff_hot (`signoff sim` on the schematic). The divider keeps its total and
its time constants and the swing's 0.792 V0; vosp is scaled by each k/vp.

| Run | k/vp | Crossing: vdd - VP, VN (mV) | headroom_offset (mV) | headroom, ss_cold and ff_hot (mV) | range_low_offset (GHz) | range_high_offset (GHz) |
|---|---|---|---|---|---|---|
| rg3-ss_cold, rg3-ff_hot (kept) | 0.9217 | 52.1, 124.9 | 52.1 | 117.5, 112.8 | 4.258 | 5.253 |
| cen-ss_cold, cen-ff_hot | 0.959 (Rd1 9.182k, Rd2 160.9k, Rd3 53.85k) | 60.9, 102.8 | 60.9 | 94.5, 91.5 | 4.288 | 5.220 |
| cen3-ss_cold, cen3-ff_hot | 0.975 (Rd1 5.598k, Rd2 167.32k, Rd3 51.01k, Cd1 71.4p) | 65.0, 93.0 | 65.0 | 84.4, 82.4 | 4.306 (missed) | 5.214 |

At the crossing each step of the ratio buys VP about a third of what it takes from VN: from 0.9217
to 0.975 VP gains 12.9 mV of room and VN loses 31.9 mV. With k/vp at 0.9217 the vp amplifier is
out of room at the crossing with vd at +0.2 V, so VP sits where the pass device leaves it rather
than where the divider asks, and lowering the divider's target first takes up that shortfall. The
nominal headroom row, whose least room is now VN at 125 C, falls by 33 mV over the same steps, and
at 0.975 range_low_offset misses. Reaching 80 mV at the crossing by centring alone would need about
15 mV more on VP, at about three times that from VN, where VN has 13 mV left over its own 80 mV
there and 4.4 mV in the nominal row. The rails' sum of room at the crossing is short, so
headroom_offset stands open with its best kept figure, 52.1 mV, and three recorded attempts (the
centring of the section above and these two). What would reach it: a smaller control gain at the
crossing (R at 0.8 likely raises G there through the vd pairs' degeneration; not measured), or a smaller allowance on VP,
which needs the lower-offset V0 core of the note on the spread of VP-VN.

## Attempts not kept

| Version | Result | Run |
|---|---|---|
| 500 ohm in the vp load sources | vp load 7.1 mV on VP, but at ss, 125 C, rscale 0.8 and vd = +0.2 V the vp amplifier's error grew from 33 to 67 mV | g1-vpload, p1 |
| 250 ohm in the vn load sources, loads unchanged | vn load 14.4 mV on VN | g1-vnload |
| vn loads of nf=6 units with 250 ohm | VN -8 mV at ff_hot | p2 |
| as kept, with Nncs at nf=7 | VN +0.7 and +3.4 mV at ff_hot | p-v3b |
| as kept, with 400 ohm | vn load 7.2 mV on VN, but VN -6.5 and -4.7 mV at ff_hot | g3c-vnload, p-v3c |

## Checks on the committed circuit

The committed circuit has the new devices and the old divider. Schematic runs:

| Bench, point | Run | Rows |
|---|---|---|
| vco, tt | vco-tt-dev | range_low 3.737 GHz, range_high 6.349 GHz, band_overlap 2.78% at -40 C (missed, 2.86% before in t40-base), headroom 114.19 mV, range_high_offset 5.008 GHz (missed, 5.019 GHz before in t40off-base), band_overlap_offset_low 5.83%, range_low_offset 4.036 GHz, band_overlap_offset_high 5.78%, headroom_offset 112.38 mV |
| ripple, ss_cold at 125 C, vd = +0.2 V, DC | ripple-dev | ripple_vdd and ripple_headroom_vdd 0.1354%, ripple_gnd and ripple_headroom_gnd 0.1896%, ripple_headroom_gnd_offset 0.3113% (missed, against 0.2) |
| startup, ss_cold | startup-ss-dev | startup 1, startup_v0_settle 60.95 ns |
| spread, tt, both blocks | spread-dev | vp_spread 191.9 mV (missed, limit 30), vn_spread 66.1 mV (missed, limit 15), v0_spread 84.8% (missed, limit 11) |
| vco, ss_cold at 125 C, passives 0.8 | vco-cross-dev | range_low 3.687 GHz, range_high 6.735 GHz, band_overlap 10.08%, headroom 85.24 mV, range_high_offset 5.956 GHz, band_overlap_offset_low 12.25%, range_low_offset 4.246 GHz, band_overlap_offset_high 3.23%, headroom_offset 52.09 mV (missed, as before) |

At that point vdd - VP is 85.2 mV and VN 130.2 mV (85.5 and 128.1 mV before, run vco-cross-base).
The ripple bench was not run on the old circuit at this point, so we cannot say whether
ripple_headroom_gnd_offset was met before. The model bench's noise screen was not run on the new
circuit. The source resistors lower the loads' noise current and the units leave every device's
size and bias as it was, but the estimate of 4.31 ps at ss_cold has not been repeated.

## Where it stands

The whole regulator now gives 15.2 mV sigma on VP and 23.4 mV on VN (45.5 and 70.2 mV at three
sigma, run g4-all, against 29.1 and 47.6 mV before) where 15 and 10 mV were aimed at. The pairs set the floor. Reaching 5 mV sigma on VP
would take the vp pair and load to about 16 units a side, and 3.3 mV on VN would take the vn pair
alone to about 30 units a side, far more than a hundred instances in every deck that holds mr_reg.

The spread bench with both blocks (run spread-dev, tt, schematic) gives V0 55.77 mV sigma, VP
63.97 mV, VN 22.04 mV and VP-VN 46.21 mV, against 55.76, 73.43, 36.29 and 58.69 mV before (run
spread-base). The V0 core of today's mr_bias still dominates VP.

## Fold resistors taken out and put back

The fold mirrors' source resistors left the loop bench with no operating point for its settling run
at ÷14 at tt (note on the loop's operating point), so they were taken out in one commit. The folds
give 3.91 mV sigma on VN without them (run g0-vnfold), against 2.17 mV with them. Whole run CI-14
on that commit then failed the locked row ripple_gnd at ss_cold with a DC step (0.268% against
0.2), where CI-11 with the resistors gave at most 0.088%. The loop bench now starts its runs from a
whole operating point (note on the loop's operating point), and the resistors are back: the ripple
bench at ss_cold gives ripple_gnd 0.0875% with a DC step (run rp-ss, `signoff sim` on the
schematic). Why the folds without degeneration move ground ripple at DC this much was not looked
into. The figures above for the committed circuit include the resistors.
