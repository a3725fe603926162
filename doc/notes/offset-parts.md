# Rows on offset parts

## Allowances

A part's rails sit off by the offsets of mr_bias and mr_reg, and no count can tell that offset
from process, so calibration cannot remove it. We state one allowance for each rail in
`bench/allowances.toml`, at least three sigma of that rail over the spread bench's 16 seeds, and
judge the range, overlap, headroom and ground-ripple rows on parts whose rails sit off by them.
The regulator's sources vosp and vosn, in series with the references of its two amplifiers, move
VP and VN by their own value. VN also follows vosp by the divider's 0.27.

| Allowance | Value | From |
|---|---|---|
| VP (vosp) | 30 mV | the headroom budget below |
| VN (vosn) | 15 mV | the vn amplifier's pair and load in units, and 0.27 of VP's share from V0 |

VP's allowance is the largest the headroom budget holds. At ss, 125 °C and 0.665 V with R and C
×0.8 the pass devices had 85.5 mV nominal. Re-centring the rails gives VP about 27 mV more room,
and the row asks for 80 mV, so VP can sit at most about 32 mV high.

## Runs

Schematic, this branch with the regulator's noise fix, the V0 core and ring as in CI-10.

| Row | Point | Run | Figure | Limit |
|---|---|---|---|---|
| range_high_offset | ss_cold, -40 °C, VP -30 mV, VN +15 mV | vco-off-top | 4.554 GHz | at least 5.2 |
| band_overlap_offset_low | the same | vco-off-top | 0.638% | at least 3 |
| range_low_offset | ff_hot, 125 °C, VP +30 mV, VN -15 mV | vco-off-bot | 4.296 GHz | at most 4.3 |
| band_overlap_offset_high | the same | vco-off-bot | 6.32% | at least 3 |
| headroom_offset | ss_cold, 125 °C, R and C ×0.8, VP +30 mV, VN -15 mV | vco-off-cross | 52.4 mV | at least 80 |
| ripple_headroom_gnd_offset | ss_cold, 125 °C, vd +0.2 V, VP +30 mV, DC step | rip-off-dc | 0.313% | at most 0.2 |
| ripple_headroom_gnd_offset | the same, 10 MHz | rip-nom-10m | 0.322% | at most 0.2 |

In the DC run the VDD case reads 0.316% as well, against 0.154% and 0.186% for the two rails on a
nominal part at 10 MHz (run rip-nom-10m). The pass devices lose a third of their headroom at
+30 mV, and both rails then reach the ring.

The spread bench on the same circuits (run spread-tt, tt) gives V0 55.8 mV, VP 73.4 mV and VN
36.3 mV sigma, so three sigma is 220 mV on VP and 109 mV on VN, against the allowances of 30 and
15 mV. The V0 core and the regulator's amplifiers set these.

## What the spread rows need

The regulator holds VP at V0 over k/vp (1.085 V0) and VN at the divider's tap, 0.27 of VP, each
plus its own amplifier's offset. So

    sigma(VP)^2 = (1.085 sigma(V0))^2 + sigma(vp amplifier)^2
    sigma(VN)^2 = (0.27 x 1.085 sigma(V0))^2 + (0.27 sigma(vp amplifier))^2 + sigma(vn amplifier)^2

and the rows ask for three sigma within the allowances, sigma(VP) at most 10 mV and sigma(VN) at
most 5 mV. The V0 core gives 56 mV sigma today (run pre-spread, schematic), which alone puts
61 mV on VP and 16.4 mV on VN, so neither row can be met while the core stays. With attempt 4's
core (9.45 mV, note on the spread of VP-VN) V0 would put 10.3 mV on VP, already past its
allowance, and 2.8 mV on VN. The regulator's vp amplifier gives 15.2 mV sigma on VP today (note on
regulator offset), which adds 4.1 mV on VN, so VN would reach its 5 mV before the vn amplifier's
own offset counts. The core, the vp amplifier and the vn amplifier would all have to fall by about
three together. With a single-instance offset of 15 mV and N units a side, a pair and its loads
fall as 1/sqrt(N): about 16 units a side on the vp side and 30 on the vn side, more than a hundred
instances in every deck that holds mr_reg.

The attempts on the rows: the four V0 cores of the note on the spread of VP-VN (none kept), the
regulator's pairs and loads in units with source resistors (kept, note on regulator offset), and
the vn pair and loads at six units a side (below). vp_spread, vn_spread and v0_spread stand open
with their figures of the last whole run.

### The vn pair and loads at six units a side, not kept

A copy of mr_reg with Nna1, Nna2 and Nnl1, Nnl2 each in six units of half the fingers (12 more
instances, the same fins and currents) ran the spread bench at tt (run vn6, `signoff sim` on the
schematic): vp_spread 185.3 mV, vn_spread 71.8 mV and v0_spread 70.8%, against 185.2, 63.1 and
81.3% for the committed circuit in whole run CI-17. With 16 seeds a sigma is known to about 18%,
and VN did not fall, as the arithmetic above expects while V0's share of 16.4 mV sigma stays, so
the split was not kept.

## The supply budget at each rail's worst point

One inequality for each rail, at the point of the regulator's grid where that rail has least room,
with every term measured on the circuits after the vp amplifier's mend (run grid-3, schematic; the
note on the regulator's grid). The tracker is not built yet, so its top is the plan's figure, 16 to
29 mV of VP for a part calibrated at the other end of the temperature range, and the control's
share is taken at vd = +0.2 V, the end of its range, since the tracker's window is not set yet; at
the window's edge it is smaller.

VP, at ss, 0.665 V, 125 °C, R and C x0.8:

    vdd - (1.085 V0 + G vd + T + dp) >= H
    665 - (534.3 + 14.9 + T + dp) >= 80     so   T + dp <= 35.8 mV

1.085 V0 is VP's target at vd = 0 (V0 = 492.5 mV there), and G vd = 14.9 mV is VP's measured move at
vd = +0.2 V above it (VP = 549.2 mV, the vp amplifier now within 2.6 mV of its target at every grid
point). With the allowance as stated, dp = 30 mV, the tracker may add at most 5.8 mV; the plan's
16 to 29 mV do not fit. With the control held inside a window of vd = +-0.05 V (G vd = 3.7 mV) the
room for T + dp is 47.0 mV, and T up to 17 mV fits with dp = 30 mV. H = 80 mV is the plan's figure;
at this point the ripple rows read 0.008 and 0.017% at DC (grid-3), so 115.8 mV is more than the
ripple rows need, and the grid does not show how little would do.

VN, at ff, 0.665 V, 125 °C, R and C x1.2:

    VN - (the tracker's fall in VN) - dn >= H
    106.5 - 0.27 T - dn >= 80     so   0.27 T + dn <= 26.5 mV

VN = 106.5 mV at vd = +0.2 V (grid-3); the middle of its two control ends lies 8.2 mV below VN's target, the vn amplifier's own
error at 125 °C (open as regulator-grid). With dn = 15 mV the tracker may lower VP by up to 42 mV
before VN's side binds, so VN's side closes with the plan's tracker.

So the budget closes on VN's side and not on VP's while the tracker spans 16 to 29 mV of VP and the
control may sit at +0.2 V. It closes on VP's with a tracker window of about +-0.05 V and a tracker
of at most 17 mV, or with dp cut to about 10 mV, which the spread bench's 203.6 mV three sigma of VP
(run mend-spread-tt) is far from. The allowances in `bench/allowances.toml` are not restated yet:
the spread rows miss them by seven times on VP, and the tracker that the VP inequality depends on
is the next work. This stands in `signoff/pending` as supply-budget.
