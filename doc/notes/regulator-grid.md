# The regulator's grid

## Failure

The ripple and headroom rows ran only at the three corners and one crossing, where the regulator
holds its rails. The review of the third landing (RV1) found that at ss, 0.665 V and 125 °C with
fast passives the vp side cannot turn its pass device back, and the ripple rows fail there on a
nominal part. Nothing ran the regulator over the rest of the space that the specification's
ranges allow.

## What the grid runs

`make grid` runs the ripple bench (`signoff sim grid/mallard-grid.toml ripple`) at every corner of
`grid/mallard-grid.toml`: the extremes of each range, process ss, tt and ff, supply 0.665 and
0.735 V, temperature -40 and 125 °C and passives x0.8 and x1.2, and the centre point (tt, 0.70 V,
25 °C, x1.0), 25 points, at vd = -0.2 and +0.2 V, each a 1% DC step on VDD and on ground, on band 5.
Band 5 drew the most ring current at tt and vd = 0 in the model bench's scan (0.315 mA against 0.311
to 0.314 mA in the other bands, run of the model bench at tt on this commit's circuits, schematic),
so the bands differ by about 1% here. Every bench run also prints the regulator's operating point
over the 6 ns before the step: each rail against its target, each pass device's drain-source
voltage, and each amplifier's output against the nodes that bound its range. `make grid-table
RUN=name` prints the table below (`python3 -m mallard.grid`).

Run grid-1 (`make grid` on the circuits as landed in commit 016691c, with the bench's new
operating-point figures; 2026-12-23) took 7 minutes 52 seconds of wall time and 60 CPU minutes on 8
cores, 50 bench runs and 100 transients of 46 ns. No run of the 1 MHz cases was made on the grid.

Run grid-1 was made with three more sources in the ripple deck that only printed the band and the
passive scales. They moved the ground row at the headroom's worst point (ss_cold, 125 °C, vd = +0.2
V, R and C x1.2) from 0.1981 to 0.2006% and the ring there by 0.05% (runs diagA and diagB, the
ripple bench at that point with and without them, schematic), because the ring-held operating point
that every run starts from came out a little different. They were taken out; the band and the scales
reach the bench through its header. That a few extra nodes move a row by 1% of itself is one more
sign that the row sits on its limit there, and the grid's figures carry the same sensitivity.

## What grid-1 shows

- The failing case of the review is there. At ss, 0.665 V, 125 °C and x0.8 the middle of VP's two
  control ends sits 35.2 mV above its target (554.0 and 585.0 mV against 534.3 mV), vdd - VP is
  80.0 mV at vd = +0.2 V, and a 1% step moves the ring by 0.85 to 1.09%. At tt with the same
  supply, temperature and passives it reads 0.30 to 0.38% at vd = +0.2 V. In both the VDD and ground
  figures have opposite signs, as a response of the rails must.
- At ss with x1.2 and 0.665 V, where the ripple rows at the headroom's worst point run today, the
  ground step reads 0.203 to 0.223% at both temperatures.
- Two cold points read far more than their rails explain: ss, 0.735 V, -40 °C, x0.8 at vd = -0.2 V
  gives +1.98% on VDD and +1.90% on ground, and ff, 0.735 V, -40 °C, x1.2 gives +0.38% and +0.36%.
  Both rails move the ring the same way, by nearly the same amount, while the rails have 140 mV and
  more of headroom and both amplifiers sit well inside their range. That is the start tail of the
  held operating point (note on the ripple bench's start tail), much larger at these points (about
  1.9% in 40 ns), and not the rails' response; the rails' own share is of order 0.04%. A quiet run
  from the same start, not made here, would separate the two. Until it is, the DC step figure at a
  point whose two rails read the same sign is not a measure of the regulator.
- VN stays within 7 mV of its target at every point (middle of its two control ends), and its
  amplifier's output keeps at least 60 mV above its load's source and 122 mV below its pair's tail.
  VN is least, 108.6 mV, at ff, 0.735 V, 125 °C, x1.2, vd = +0.2 V.

## Cause

At ss, 0.665 V, 125 °C and x0.8 the vp amplifier's PMOS loads took 278 mV of Vsg at their current,
which left the diode side of the NMOS pair 34 mV of drain-source voltage (pd1 - pta, held
operating point at vd = +0.2 V, run grid-1's point again as run var-old). The pair's inputs sit near
V0, about 0.49 V there, and its sources 0.18 V lower, so at 0.665 V the load and the pair could not
both stay in saturation. In triode the diode-side device passes less current for the same gate
voltage, and the loop made up for it with a sense voltage k 42.3 mV above vrefp, where the control
asks 14.4 mV (G vd scaled by the divider): VP sat 35 mV above its target. At 0.735 V or with slow
passives the pair had more room and the error was 12 to 17 mV; cold, with the pair's larger Vgs,
about 2 mV.

## Mend

The four loads of the vp amplifier are now l = 42 nm with 16 fins and nf = 6, four times the W/L of
the l = 84 nm, nf = 3 devices on the same gate area, so the pole at pd1 stays where it was. In weak
inversion the Vsg falls by about n Vt ln 4, 62 mV at 125 °C. At the same point the pair now keeps
135.5 mV (pd1 - pta), the output side 157.5 mV below po and 155.0 mV above it, and k sits 15.0 mV
above vrefp, as the control asks (run var-b42h).

Two sizes were tried at the failing point and at ss, 0.665 V, -40 °C, x0.8, vd = -0.2 V, where the
rails ring after the ring starts (see below). The ringing is read from a run without a step as
the peak-to-peak swing of the ring's period in 10 ns windows (runs var-*, schematic, grid deck on
copies of the project):

| Loads | VP's middle against its target, hot point (mV) | Period swing at 10-20, 20-30, 40-50, 70-80 ns, cold point (ps) |
|---|---|---|
| l = 84 nm, nf = 3 (as landed) | +35.2 | 13.6, 6.0, 1.07, 0.18 |
| l = 84 nm, nf = 12 | +1.7 | 18.6, 11.1, 4.1, 0.97 |
| l = 42 nm, nf = 6 (kept) | +2.4 | 14.7, 7.5, 2.1, 0.31 |

Four times the width at l = 84 nm mended the hot point as well, but its fourfold gate area slowed
the pole at pd1, and the cold ringing decayed about half as fast. The kept size leaves the ringing
close to the landed circuit's.

The shorter loads lower the amplifier's gain, so more of its drive chain's offsets reach VP: over
the spread bench's 16 seeds VP's three sigma went from 185.2 to 203.6 mV and VN's from 63.1 to 99.2
mV (run mend-spread-tt, schematic). Both rows were far from their allowances before and stay open.
The same change met three rows that stood open: headroom_offset (91.2 mV at ss_cold, 125 °C, x0.8,
against 52.1), ripple_headroom_gnd_offset (0.004 to 0.046% against 0.329%) and
band_overlap_offset_high (3.12% at ff_hot against 2.75%), and moved range_high_offset at ss_cold and
-40 °C from 5.253 to 5.216 GHz (runs mend-vco-*, mend-ripple-*, schematic). Random jitter at ss_cold
is 4.15 to 4.30 ps against 4.12 to 4.23 (run mend-model-ss_cold, an estimate).

## The DC step against a run without it

Run grid-2, on the mended circuits with the bench's DC case as it was, still flagged seven cold
points and the centre at vd = -0.2 V, with both rails reading the same sign (0.27 to 0.58%). A run
without a step from the same state shows why: after the held operating point is released the rails
ring near 550 MHz and the ring's period swings by 14.7 ps peak to peak at 10 to 20 ns, decaying with
a time constant of about 14 ns (Q near 20). The DC case read 20 cycles before the step against 20
cycles from 20 ns after it, and each window caught a different part of that ringing. At ss, 0.665 V,
-40 °C, x0.8 the step run and the run without a step differ by 0.01 to 0.02% in every 5 ns bin
from 20 to 90 ns, while the old figure read 0.54 to 0.76% (runs dv-step and dv-quiet). This, not the
regulator's start tail, is what grid-1's two cold points showed.

The bench now makes a third run without a step at DC and reads each rail's step against it, over
the same 20 cycles from 20 ns after the step (`step_against_quiet` in mallard/ripple.py). Both runs
carry the same ringing and drift, so their difference is the step's. It adds one run of 46 ns to
each DC case. At the three corners the DC rows read 0.010 to 0.018% on VDD and 0.007 to 0.016% on
ground (runs d-*, schematic), where the one-run figures read 0.005 to 0.032% and 0.030 to 0.090%
(CI-25).

The ringing itself is a lightly damped mode of the regulators with the ring, present before the
mend. It starts with the ring in every bench that releases a held operating point, and it does not
show in the ripple rows' response, which is read against it, but it is a weakness of the regulator's
compensation at cold with fast passives, not mended here and open as regulator-ringing.

## Run grid-3, on the mended circuits

Run grid-3 (`make grid` on the mended circuits with the DC case read against a run without a step,
2026-12-24) took 16 minutes 15 seconds of wall time and 123 CPU minutes on 8 cores, 50 bench runs
and 150 transients of 46 ns. Its table follows the one of grid-1 below. At every point VP's middle
lies within 2.6 mV of its target, every DC step moves the ring by at most 0.074% on VDD and 0.073% on
ground, and each pass device keeps at least 106.5 mV. The vp amplifier's output keeps at least 110.7
mV below vdd and 143.9 mV above its pair's tail.

The vn amplifier is not mended. At every point at 125 °C its output sits only 59 to 98 mV above its
load's source (58.5 mV at ff, 0.735 V, 125 °C, x1.2, vd = -0.2 V), where the load would need about
4 Vt, 137 mV, to stay saturated, and VN's middle lies up to 10.2 mV below its target (ss, 0.735 V,
125 °C, x0.8). The steps there stay under 0.07%.

Both rails' largest step is at ss, 0.735 V, 125 °C, x1.2, vd = -0.2 V. The ripple rows
ripple_headroom_vdd, ripple_headroom_gnd and ripple_headroom_gnd_offset now run there, DC and 10 MHz,
on band 5, in place of ss, 0.665 V, 125 °C, x1.2, vd = +0.2 V: 0.074, 0.073 and 0.063% at DC and
0.073, 0.081 and 0.070% at 10 MHz (run rows-ripple, schematic). The 1 MHz case at that point, outside
CI, reads 0.0741% on both rails at vd = -0.2 V and 0.0263% at +0.2 V (run worst-1m, schematic). The
headroom rows take the grid's two headroom points: headroom_offset stays at ss, 0.665 V, 125 °C, x0.8,
where vdd - VP is least, and headroom_offset_vn runs at ff, 0.665 V, 125 °C, x1.2, where VN is least
(100.1 mV with VP high and VN low by the allowances, run rows-vco-ff_hot, schematic).

## Still open

The vn amplifier's output range at 125 °C and the rails' ringing after the ring starts (above)
stand in `signoff/pending` as regulator-grid and regulator-ringing. The supply budget is written
with these runs' terms in the note on rows on offset parts and does not close on VP's side with the
plan's tracker; the allowances restated from it, the offsets that each row names (RV2, RV3, RQ3) and
V0's move with the passives (RQ4) are not built yet and stand there too.

## Table of run grid-1

Generated by `python3 -m mallard.grid` from run grid-1 (`make grid`, schematic). Every figure is from the ripple bench at a 1% DC step, band 5; the operating point is read over the 6 ns before the step. A rail's target is its value at vd = 0 (VP = vrefp over the divider's k/vp, VN = m/vp of that plus vosn), so the control's own share, G vd on VP and -0.27 G vd on VN, lies on top of it by design. A figure outside the ripple limit or under 80 mV of pass-device headroom is marked *.

| Worst | Figure | Point | vd (V) |
|---|---|---|---|
| largest step on VDD (%) | 1.976 | ss_hv_cold_rc08 | -0.2 |
| largest step on ground (%) | 1.902 | ss_hv_cold_rc08 | -0.2 |
| least vdd - VP (mV) | 80.029 | ss_lv_hot_rc08 | +0.2 |
| least VN (mV) | 108.642 | ff_hv_hot_rc12 | +0.2 |
| least room above po (mV) | 113.079 | ff_hv_hot_rc12 | -0.2 |
| least room below po (mV) | 122.387 | ss_lv_hot_rc08 | +0.2 |
| least room above no (mV) | 122.275 | ff_lv_hot_rc12 | +0.2 |
| least room below no (mV) | 59.885 | ff_hv_hot_rc12 | -0.2 |
| VP's middle furthest from its target (mV) | 35.151 | ss_lv_hot_rc08 | both ends |
| VN's middle furthest from its target (mV) | -6.703 | ss_hv_hot_rc12 | both ends |

| Point | Process | vdd (V) | T (C) | R, C | vd (V) | VP (target) mV | VN (target) mV | po above, below mV | no above, below mV | vdd-VP mV | VN mV | step VDD % | step gnd % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 0.700 | 25 | x1 | -0.2 | 492.0 (498.7) | 142.3 (134.5) | 182, 221 | 178, 118 | 208.049 | 142.278 | 0.150 | 0.086 |
| tt | tt | 0.700 | 25 | x1 | +0.2 | 510.1 (498.7) | 124.1 (134.5) | 196, 199 | 161, 129 | 189.941 | 124.128 | 0.106 | 0.038 |
| ss_lv_cold_rc08 | ss | 0.665 | -40 | x0.8 | -0.2 | 522.8 (528.4) | 149.7 (142.5) | 227, 161 | 197, 160 | 142.210 | 149.686 | 0.193 | 0.022 |
| ss_lv_cold_rc08 | ss | 0.665 | -40 | x0.8 | +0.2 | 539.1 (528.4) | 134.1 (142.5) | 239, 143 | 183, 168 | 125.947 | 134.144 | 0.060 | 0.223* |
| ss_lv_cold_rc12 | ss | 0.665 | -40 | x1.2 | -0.2 | 503.4 (509.2) | 144.3 (137.3) | 221, 174 | 179, 158 | 161.596 | 144.308 | 0.090 | 0.104 |
| ss_lv_cold_rc12 | ss | 0.665 | -40 | x1.2 | +0.2 | 517.9 (509.2) | 129.7 (137.3) | 232, 156 | 166, 165 | 147.139 | 129.700 | 0.086 | 0.223* |
| ss_lv_hot_rc08 | ss | 0.665 | 125 | x0.8 | -0.2 | 554.0 (534.3) | 157.6 (144.1) | 150, 169 | 194, 87 | 111.044 | 157.551 | 0.850* | 1.086* |
| ss_lv_hot_rc08 | ss | 0.665 | 125 | x0.8 | +0.2 | 585.0 (534.3) | 132.3 (144.1) | 187, 122 | 170, 103 | 80.029 | 132.299 | 0.901* | 0.871* |
| ss_lv_hot_rc12 | ss | 0.665 | 125 | x1.2 | -0.2 | 503.6 (503.4) | 143.1 (135.8) | 128, 199 | 164, 78 | 161.420 | 143.136 | 0.019 | 0.207* |
| ss_lv_hot_rc12 | ss | 0.665 | 125 | x1.2 | +0.2 | 527.9 (503.4) | 118.3 (135.8) | 151, 165 | 139, 94 | 137.138 | 118.328 | 0.131 | 0.203* |
| ss_hv_cold_rc08 | ss | 0.735 | -40 | x0.8 | -0.2 | 524.8 (528.6) | 154.0 (142.6) | 223, 231 | 199, 159 | 210.250 | 154.013 | 1.976* | 1.902* |
| ss_hv_cold_rc08 | ss | 0.735 | -40 | x0.8 | +0.2 | 537.5 (528.6) | 134.1 (142.6) | 235, 215 | 183, 167 | 197.473 | 134.146 | 0.010 | 0.140 |
| ss_hv_cold_rc12 | ss | 0.735 | -40 | x1.2 | -0.2 | 503.5 (509.4) | 143.8 (137.4) | 218, 245 | 179, 157 | 231.521 | 143.846 | 0.128 | 0.068 |
| ss_hv_cold_rc12 | ss | 0.735 | -40 | x1.2 | +0.2 | 517.2 (509.3) | 129.9 (137.4) | 229, 228 | 167, 164 | 217.826 | 129.904 | 0.114 | 0.207* |
| ss_hv_hot_rc08 | ss | 0.735 | 125 | x0.8 | -0.2 | 538.6 (534.9) | 151.9 (144.3) | 136, 247 | 191, 83 | 196.390 | 151.898 | 0.011 | 0.126 |
| ss_hv_hot_rc08 | ss | 0.735 | 125 | x0.8 | +0.2 | 561.7 (534.9) | 124.8 (144.3) | 157, 215 | 166, 98 | 173.329 | 124.833 | 0.114 | 0.170 |
| ss_hv_hot_rc12 | ss | 0.735 | 125 | x1.2 | -0.2 | 501.9 (503.7) | 140.7 (135.9) | 123, 271 | 162, 78 | 233.070 | 140.656 | 0.038 | 0.135 |
| ss_hv_hot_rc12 | ss | 0.735 | 125 | x1.2 | +0.2 | 524.4 (503.7) | 117.6 (135.9) | 143, 240 | 139, 92 | 210.646 | 117.647 | 0.026 | 0.074 |
| tt_lv_cold_rc08 | tt | 0.665 | -40 | x0.8 | -0.2 | 504.8 (510.8) | 145.0 (137.8) | 223, 168 | 192, 152 | 160.165 | 144.976 | 0.051 | 0.105 |
| tt_lv_cold_rc08 | tt | 0.665 | -40 | x0.8 | +0.2 | 519.9 (510.8) | 129.8 (137.8) | 235, 150 | 178, 160 | 145.084 | 129.846 | 0.034 | 0.143 |
| tt_lv_cold_rc12 | tt | 0.665 | -40 | x1.2 | -0.2 | 486.8 (493.3) | 139.2 (133.1) | 218, 178 | 176, 149 | 178.176 | 139.229 | 0.078 | 0.052 |
| tt_lv_cold_rc12 | tt | 0.665 | -40 | x1.2 | +0.2 | 501.4 (493.3) | 126.0 (133.1) | 229, 161 | 163, 157 | 163.577 | 126.001 | 0.043 | 0.166 |
| tt_lv_hot_rc08 | tt | 0.665 | 125 | x0.8 | -0.2 | 513.3 (509.0) | 145.4 (137.3) | 135, 188 | 180, 74 | 151.672 | 145.391 | 0.177 | 0.322* |
| tt_lv_hot_rc08 | tt | 0.665 | 125 | x0.8 | +0.2 | 539.1 (509.0) | 121.0 (137.3) | 159, 153 | 156, 90 | 125.911 | 120.991 | 0.304* | 0.377* |
| tt_lv_hot_rc12 | tt | 0.665 | 125 | x1.2 | -0.2 | 478.2 (480.8) | 135.6 (129.7) | 121, 209 | 154, 68 | 186.789 | 135.588 | 0.132 | 0.134 |
| tt_lv_hot_rc12 | tt | 0.665 | 125 | x1.2 | +0.2 | 501.5 (480.8) | 113.0 (129.7) | 143, 177 | 131, 84 | 163.484 | 112.975 | 0.084 | 0.099 |
| tt_hv_cold_rc08 | tt | 0.735 | -40 | x0.8 | -0.2 | 504.6 (511.0) | 144.2 (137.8) | 221, 239 | 191, 151 | 230.417 | 144.242 | 0.110 | 0.173 |
| tt_hv_cold_rc08 | tt | 0.735 | -40 | x0.8 | +0.2 | 518.9 (510.9) | 130.0 (137.8) | 231, 222 | 179, 158 | 216.054 | 129.962 | 0.031 | 0.129 |
| tt_hv_cold_rc12 | tt | 0.735 | -40 | x1.2 | -0.2 | 487.0 (493.4) | 138.9 (133.1) | 215, 250 | 176, 148 | 247.973 | 138.899 | 0.098 | 0.062 |
| tt_hv_cold_rc12 | tt | 0.735 | -40 | x1.2 | +0.2 | 501.0 (493.4) | 126.2 (133.1) | 226, 233 | 164, 156 | 234.019 | 126.216 | 0.097 | 0.157 |
| tt_hv_hot_rc08 | tt | 0.735 | 125 | x0.8 | -0.2 | 509.6 (509.4) | 143.1 (137.4) | 129, 260 | 179, 73 | 225.364 | 143.091 | 0.064 | 0.018 |
| tt_hv_hot_rc08 | tt | 0.735 | 125 | x0.8 | +0.2 | 531.7 (509.4) | 118.9 (137.4) | 149, 229 | 155, 87 | 203.276 | 118.876 | 0.056 | 0.082 |
| tt_hv_hot_rc12 | tt | 0.735 | 125 | x1.2 | -0.2 | 478.5 (481.0) | 134.5 (129.7) | 118, 279 | 153, 67 | 256.534 | 134.490 | 0.073 | 0.027 |
| tt_hv_hot_rc12 | tt | 0.735 | 125 | x1.2 | +0.2 | 499.8 (481.0) | 112.7 (129.7) | 137, 250 | 131, 82 | 235.217 | 112.666 | 0.021 | 0.031 |
| ff_lv_cold_rc08 | ff | 0.665 | -40 | x0.8 | -0.2 | 489.7 (496.0) | 140.7 (133.8) | 221, 172 | 187, 145 | 175.330 | 140.745 | 0.281* | 0.264* |
| ff_lv_cold_rc08 | ff | 0.665 | -40 | x0.8 | +0.2 | 504.2 (496.0) | 126.5 (133.8) | 232, 155 | 174, 153 | 160.775 | 126.456 | 0.003 | 0.144 |
| ff_lv_cold_rc12 | ff | 0.665 | -40 | x1.2 | -0.2 | 474.3 (479.8) | 137.4 (129.4) | 215, 182 | 173, 143 | 190.662 | 137.422 | 0.325* | 0.275* |
| ff_lv_cold_rc12 | ff | 0.665 | -40 | x1.2 | +0.2 | 487.4 (479.8) | 122.8 (129.4) | 227, 165 | 160, 151 | 177.608 | 122.763 | 0.042 | 0.151 |
| ff_lv_hot_rc08 | ff | 0.665 | 125 | x0.8 | -0.2 | 487.4 (488.4) | 137.8 (131.7) | 128, 198 | 168, 66 | 177.622 | 137.767 | 0.004 | 0.111 |
| ff_lv_hot_rc08 | ff | 0.665 | 125 | x0.8 | +0.2 | 511.3 (488.4) | 115.1 (131.7) | 150, 165 | 145, 82 | 153.679 | 115.114 | 0.123 | 0.164 |
| ff_lv_hot_rc12 | ff | 0.665 | 125 | x1.2 | -0.2 | 457.8 (462.3) | 129.4 (124.7) | 116, 216 | 145, 61 | 207.196 | 129.386 | 0.040 | 0.015 |
| ff_lv_hot_rc12 | ff | 0.665 | 125 | x1.2 | +0.2 | 480.7 (462.2) | 108.8 (124.7) | 137, 185 | 122, 76 | 184.337 | 108.850 | 0.051 | 0.054 |
| ff_hv_cold_rc08 | ff | 0.735 | -40 | x0.8 | -0.2 | 489.5 (496.2) | 139.9 (133.8) | 218, 244 | 187, 144 | 245.453 | 139.920 | 0.233* | 0.192 |
| ff_hv_cold_rc08 | ff | 0.735 | -40 | x0.8 | +0.2 | 503.6 (496.2) | 126.5 (133.8) | 228, 227 | 174, 152 | 231.430 | 126.522 | 0.015 | 0.050 |
| ff_hv_cold_rc12 | ff | 0.735 | -40 | x1.2 | -0.2 | 473.5 (479.9) | 135.5 (129.4) | 213, 254 | 173, 142 | 261.468 | 135.537 | 0.382* | 0.359* |
| ff_hv_cold_rc12 | ff | 0.735 | -40 | x1.2 | +0.2 | 486.9 (479.9) | 122.6 (129.4) | 223, 237 | 160, 150 | 248.132 | 122.594 | 0.011 | 0.033 |
| ff_hv_hot_rc08 | ff | 0.735 | 125 | x0.8 | -0.2 | 486.6 (488.8) | 136.4 (131.8) | 123, 269 | 167, 65 | 248.350 | 136.419 | 0.083 | 0.000 |
| ff_hv_hot_rc08 | ff | 0.735 | 125 | x0.8 | +0.2 | 508.2 (488.7) | 114.3 (131.8) | 143, 240 | 145, 80 | 226.761 | 114.343 | 0.027 | 0.035 |
| ff_hv_hot_rc12 | ff | 0.735 | 125 | x1.2 | -0.2 | 458.4 (462.5) | 128.6 (124.8) | 113, 287 | 145, 60 | 276.605 | 128.641 | 0.063 | 0.034 |
| ff_hv_hot_rc12 | ff | 0.735 | 125 | x1.2 | +0.2 | 479.8 (462.5) | 108.6 (124.7) | 132, 258 | 123, 75 | 255.181 | 108.642 | 0.008 | 0.016 |

## Table of run grid-3

Generated by `python3 -m mallard.grid` from run grid-3 (`make grid`, schematic). Every figure is from the ripple bench at a 1% DC step, band 5; the operating point is read over the 6 ns before the step. A rail's target is its value at vd = 0 (VP = vrefp over the divider's k/vp, VN = m/vp of that plus vosn), so the control's own share, G vd on VP and -0.27 G vd on VN, lies on top of it by design. A figure outside the ripple limit or under 80 mV of pass-device headroom is marked *.

| Worst | Figure | Point | vd (V) |
|---|---|---|---|
| largest step on VDD (%) | 0.074 | ss_hv_hot_rc12 | -0.2 |
| largest step on ground (%) | 0.073 | ss_hv_hot_rc12 | -0.2 |
| least vdd - VP (mV) | 115.800 | ss_lv_hot_rc08 | +0.2 |
| least VN (mV) | 106.473 | ff_lv_hot_rc12 | +0.2 |
| least room above po (mV) | 110.736 | ff_hv_hot_rc12 | -0.2 |
| least room below po (mV) | 143.865 | ss_lv_cold_rc08 | +0.2 |
| least room above no (mV) | 121.586 | ff_lv_hot_rc12 | +0.2 |
| least room below no (mV) | 58.527 | ff_hv_hot_rc12 | -0.2 |
| VP's middle furthest from its target (mV) | 2.581 | ss_hv_hot_rc08 | both ends |
| VN's middle furthest from its target (mV) | -10.200 | ss_hv_hot_rc08 | both ends |

| Point | Process | vdd (V) | T (C) | R, C | vd (V) | VP (target) mV | VN (target) mV | po above, below mV | no above, below mV | vdd-VP mV | VN mV | step VDD % | step gnd % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 0.700 | 25 | x1 | -0.2 | 490.6 (498.7) | 143.4 (134.5) | 181, 222 | 178, 118 | 209.350 | 143.363 | 0.057 | 0.059 |
| tt | tt | 0.700 | 25 | x1 | +0.2 | 507.6 (498.7) | 123.5 (134.5) | 196, 200 | 160, 129 | 192.377 | 123.517 | 0.047 | 0.045 |
| ss_lv_cold_rc08 | ss | 0.665 | -40 | x0.8 | -0.2 | 521.2 (528.4) | 150.5 (142.5) | 226, 162 | 197, 159 | 143.827 | 150.531 | 0.006 | 0.001 |
| ss_lv_cold_rc08 | ss | 0.665 | -40 | x0.8 | +0.2 | 536.0 (528.4) | 133.3 (142.5) | 238, 144 | 183, 168 | 128.978 | 133.306 | 0.021 | 0.014 |
| ss_lv_cold_rc12 | ss | 0.665 | -40 | x1.2 | -0.2 | 501.9 (509.2) | 143.9 (137.3) | 221, 174 | 179, 157 | 163.141 | 143.943 | 0.031 | 0.025 |
| ss_lv_cold_rc12 | ss | 0.665 | -40 | x1.2 | +0.2 | 516.2 (509.2) | 129.1 (137.3) | 232, 157 | 166, 165 | 148.818 | 129.091 | 0.033 | 0.026 |
| ss_lv_hot_rc08 | ss | 0.665 | 125 | x0.8 | -0.2 | 524.3 (534.3) | 147.7 (144.1) | 137, 184 | 191, 81 | 140.661 | 147.709 | 0.009 | 0.008 |
| ss_lv_hot_rc08 | ss | 0.665 | 125 | x0.8 | +0.2 | 549.2 (534.3) | 120.4 (144.1) | 163, 148 | 166, 98 | 115.800 | 120.370 | 0.008 | 0.017 |
| ss_lv_hot_rc12 | ss | 0.665 | 125 | x1.2 | -0.2 | 491.4 (503.4) | 138.2 (135.8) | 124, 207 | 162, 76 | 173.550 | 138.225 | 0.048 | 0.043 |
| ss_lv_hot_rc12 | ss | 0.665 | 125 | x1.2 | +0.2 | 516.6 (503.4) | 114.5 (135.8) | 147, 172 | 138, 93 | 148.436 | 114.508 | 0.017 | 0.016 |
| ss_hv_cold_rc08 | ss | 0.735 | -40 | x0.8 | -0.2 | 522.0 (528.6) | 150.6 (142.6) | 224, 233 | 197, 159 | 213.044 | 150.645 | 0.052 | 0.050 |
| ss_hv_cold_rc08 | ss | 0.735 | -40 | x0.8 | +0.2 | 535.9 (528.6) | 133.7 (142.6) | 234, 216 | 183, 167 | 199.100 | 133.700 | 0.047 | 0.046 |
| ss_hv_cold_rc12 | ss | 0.735 | -40 | x1.2 | -0.2 | 502.4 (509.4) | 143.5 (137.4) | 218, 245 | 179, 156 | 232.641 | 143.523 | 0.038 | 0.045 |
| ss_hv_cold_rc12 | ss | 0.735 | -40 | x1.2 | +0.2 | 516.1 (509.3) | 129.6 (137.4) | 228, 229 | 167, 164 | 218.946 | 129.602 | 0.038 | 0.039 |
| ss_hv_hot_rc08 | ss | 0.735 | 125 | x0.8 | -0.2 | 525.7 (534.9) | 147.5 (144.3) | 132, 255 | 189, 81 | 209.296 | 147.522 | 0.055 | 0.051 |
| ss_hv_hot_rc08 | ss | 0.735 | 125 | x0.8 | +0.2 | 549.2 (534.9) | 120.6 (144.3) | 153, 223 | 165, 96 | 185.824 | 120.598 | 0.023 | 0.023 |
| ss_hv_hot_rc12 | ss | 0.735 | 125 | x1.2 | -0.2 | 493.6 (503.7) | 138.6 (135.9) | 121, 276 | 161, 76 | 241.383 | 138.551 | 0.074 | 0.073 |
| ss_hv_hot_rc12 | ss | 0.735 | 125 | x1.2 | +0.2 | 516.3 (503.7) | 114.9 (135.9) | 141, 246 | 138, 91 | 218.657 | 114.907 | 0.023 | 0.026 |
| tt_lv_cold_rc08 | tt | 0.665 | -40 | x0.8 | -0.2 | 503.2 (510.8) | 145.0 (137.8) | 223, 168 | 192, 151 | 161.846 | 144.958 | 0.028 | 0.020 |
| tt_lv_cold_rc08 | tt | 0.665 | -40 | x0.8 | +0.2 | 517.9 (510.8) | 129.3 (137.8) | 234, 150 | 178, 159 | 147.112 | 129.274 | 0.033 | 0.027 |
| tt_lv_cold_rc12 | tt | 0.665 | -40 | x1.2 | -0.2 | 485.6 (493.3) | 138.9 (133.1) | 218, 179 | 175, 149 | 179.381 | 138.888 | 0.043 | 0.034 |
| tt_lv_cold_rc12 | tt | 0.665 | -40 | x1.2 | +0.2 | 500.1 (493.3) | 125.7 (133.1) | 229, 162 | 163, 157 | 164.866 | 125.652 | 0.038 | 0.036 |
| tt_lv_hot_rc08 | tt | 0.665 | 125 | x0.8 | -0.2 | 498.3 (509.0) | 140.3 (137.3) | 129, 196 | 179, 71 | 166.732 | 140.273 | 0.034 | 0.029 |
| tt_lv_hot_rc08 | tt | 0.665 | 125 | x0.8 | +0.2 | 522.7 (509.0) | 115.5 (137.3) | 152, 162 | 154, 87 | 142.293 | 115.531 | 0.013 | 0.009 |
| tt_lv_hot_rc12 | tt | 0.665 | 125 | x1.2 | -0.2 | 469.3 (480.8) | 132.4 (129.7) | 118, 214 | 153, 66 | 195.672 | 132.408 | 0.068 | 0.064 |
| tt_lv_hot_rc12 | tt | 0.665 | 125 | x1.2 | +0.2 | 493.0 (480.8) | 110.1 (129.7) | 140, 182 | 130, 82 | 172.041 | 110.101 | 0.020 | 0.019 |
| tt_hv_cold_rc08 | tt | 0.735 | -40 | x0.8 | -0.2 | 503.3 (510.9) | 143.9 (137.8) | 220, 240 | 191, 151 | 231.703 | 143.879 | 0.043 | 0.046 |
| tt_hv_cold_rc08 | tt | 0.735 | -40 | x0.8 | +0.2 | 517.7 (511.0) | 129.6 (137.8) | 231, 223 | 179, 158 | 217.316 | 129.625 | 0.040 | 0.036 |
| tt_hv_cold_rc12 | tt | 0.735 | -40 | x1.2 | -0.2 | 486.1 (493.4) | 138.6 (133.1) | 215, 250 | 176, 148 | 248.917 | 138.634 | 0.026 | 0.032 |
| tt_hv_cold_rc12 | tt | 0.735 | -40 | x1.2 | +0.2 | 499.8 (493.4) | 125.6 (133.1) | 225, 234 | 164, 156 | 235.193 | 125.630 | 0.025 | 0.025 |
| tt_hv_hot_rc08 | tt | 0.735 | 125 | x0.8 | -0.2 | 499.7 (509.4) | 139.7 (137.4) | 126, 266 | 178, 71 | 235.345 | 139.677 | 0.067 | 0.067 |
| tt_hv_hot_rc08 | tt | 0.735 | 125 | x0.8 | +0.2 | 522.5 (509.4) | 115.8 (137.4) | 146, 235 | 154, 86 | 212.491 | 115.780 | 0.023 | 0.021 |
| tt_hv_hot_rc12 | tt | 0.735 | 125 | x1.2 | -0.2 | 470.7 (481.1) | 131.7 (129.7) | 115, 285 | 153, 66 | 264.327 | 131.740 | 0.063 | 0.067 |
| tt_hv_hot_rc12 | tt | 0.735 | 125 | x1.2 | +0.2 | 492.8 (481.0) | 110.3 (129.7) | 135, 255 | 130, 81 | 242.186 | 110.306 | 0.012 | 0.012 |
| ff_lv_cold_rc08 | ff | 0.665 | -40 | x0.8 | -0.2 | 488.0 (496.0) | 139.9 (133.8) | 220, 173 | 187, 145 | 176.987 | 139.932 | 0.044 | 0.040 |
| ff_lv_cold_rc08 | ff | 0.665 | -40 | x0.8 | +0.2 | 502.7 (496.0) | 126.0 (133.8) | 232, 155 | 173, 153 | 162.344 | 125.964 | 0.041 | 0.040 |
| ff_lv_cold_rc12 | ff | 0.665 | -40 | x1.2 | -0.2 | 472.7 (479.8) | 136.1 (129.4) | 215, 183 | 172, 143 | 192.255 | 136.149 | 0.038 | 0.042 |
| ff_lv_cold_rc12 | ff | 0.665 | -40 | x1.2 | +0.2 | 486.1 (479.8) | 122.2 (129.4) | 226, 165 | 160, 150 | 178.915 | 122.209 | 0.033 | 0.033 |
| ff_lv_hot_rc08 | ff | 0.665 | 125 | x0.8 | -0.2 | 477.0 (488.4) | 134.2 (131.7) | 124, 204 | 168, 64 | 187.972 | 134.196 | 0.058 | 0.052 |
| ff_lv_hot_rc08 | ff | 0.665 | 125 | x0.8 | +0.2 | 501.0 (488.4) | 111.7 (131.7) | 146, 172 | 144, 80 | 164.044 | 111.673 | 0.016 | 0.015 |
| ff_lv_hot_rc12 | ff | 0.665 | 125 | x1.2 | -0.2 | 450.2 (462.3) | 126.6 (124.7) | 114, 221 | 144, 59 | 214.814 | 126.643 | 0.065 | 0.066 |
| ff_lv_hot_rc12 | ff | 0.665 | 125 | x1.2 | +0.2 | 473.6 (462.2) | 106.5 (124.7) | 134, 190 | 122, 75 | 191.436 | 106.473 | 0.013 | 0.013 |
| ff_hv_cold_rc08 | ff | 0.735 | -40 | x0.8 | -0.2 | 488.7 (496.2) | 140.0 (133.8) | 218, 244 | 187, 144 | 246.333 | 139.953 | 0.034 | 0.028 |
| ff_hv_cold_rc08 | ff | 0.735 | -40 | x0.8 | +0.2 | 502.5 (496.2) | 126.2 (133.8) | 228, 228 | 174, 152 | 232.502 | 126.229 | 0.025 | 0.025 |
| ff_hv_cold_rc12 | ff | 0.735 | -40 | x1.2 | -0.2 | 472.7 (479.9) | 135.3 (129.4) | 213, 254 | 173, 142 | 262.317 | 135.281 | 0.024 | 0.018 |
| ff_hv_cold_rc12 | ff | 0.735 | -40 | x1.2 | +0.2 | 486.3 (479.9) | 122.7 (129.4) | 223, 238 | 161, 150 | 248.694 | 122.685 | 0.016 | 0.017 |
| ff_hv_hot_rc08 | ff | 0.735 | 125 | x0.8 | -0.2 | 478.4 (488.8) | 133.6 (131.8) | 121, 274 | 167, 64 | 256.555 | 133.561 | 0.065 | 0.064 |
| ff_hv_hot_rc08 | ff | 0.735 | 125 | x0.8 | +0.2 | 500.8 (488.7) | 111.9 (131.8) | 140, 245 | 144, 79 | 234.189 | 111.859 | 0.015 | 0.013 |
| ff_hv_hot_rc12 | ff | 0.735 | 125 | x1.2 | -0.2 | 451.4 (462.5) | 126.1 (124.8) | 111, 292 | 144, 59 | 283.554 | 126.124 | 0.056 | 0.059 |
| ff_hv_hot_rc12 | ff | 0.735 | 125 | x1.2 | +0.2 | 473.6 (462.5) | 106.6 (124.8) | 130, 262 | 122, 74 | 261.389 | 106.551 | 0.004 | 0.001 |
