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
