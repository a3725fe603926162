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
