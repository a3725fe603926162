# Random jitter and the regulator's noise

## Failure

The first estimate of random jitter misses the specification's 5 ps. At tt the model bench gives
rj_ps = 6.32 ps at ÷15 (run model-int-tt, model with schematic noise sources; an estimate), and
the regulator and V0 alone give 5.92 ps of it. The ring's own devices give 2.12 ps (thermal) and
0.29 ps (flicker), the filter resistors 0.59 ps, and the pump, the reference path with detector
and divider, and the output buffer 0.11, 0.10 and 0.08 ps.

## Cause

The regulator and V0 put 21 nV/rtHz on VP-VN at 1 MHz, 10 nV/rtHz at 10 MHz and 13 nV/rtHz at
100 MHz at tt (62 nV/rtHz near 100 MHz at ff_hot), against the plan's line of 4 nV/rtHz. The ring
takes VP-VN at its raw gain, about 25 GHz/V at the ÷15 lock, which is twelve times the loop's
Kvco of 1.98 GHz/V from vd. The loop's crossover is 4.6 MHz, so it corrects little of this noise
above 3 MHz, and its peaking near 10 MHz adds to it.

The earlier arithmetic in the note on regulator noise (2 to 2.6 ps) took a ring gain of 16 GHz/V,
the 10 MHz density alone and a sharp corner at the loop's bandwidth. The spectrum is higher below
3 MHz, where the sense divider of mr_reg dominates (its resistors are filtered only above
1.6 MHz), and at ff_hot near 100 MHz, where the V0 core reaches the regulator through nbias. The
note on the regulator and V0 noise sources gives each device's share.

## Fix

Attempt 3 below is chosen and is now in mr_reg, with the model bench's regulator step levels held
15 ns (note on the regulator step window). As built it gives 4.21 to 4.26 ps at ss_cold over the
three ratios (run model-ss, schematic, an estimate), with bandwidth 6.95 to 7.31 MHz, phase margin
at least 62.0° and cold start within 2.56 us there.

The candidates, with their effect measured on copies of the noise deck:
Cnb at 2 pF in place of 0.2 pF brings the ff_hot peak from 62 to 15 nV/rtHz at 100 MHz; a
lower-resistance sense divider or larger Cd1 to Cd3 lowers the noise below 3 MHz (four times the
capacitance halves its power); the first stages need more current, as before. At the plan's
4 nV/rtHz the regulator's share would fall to about 2 ps and the total to about 3 ps. The attempts
below were made on a copy of the project.

## Attempts

We made three attempts on a copy of the project, each a change to mr_reg or mr_bias. Each change was
first screened on a copy of the regulator's noise deck from the CI-8 model bench at every corner,
with the spectrum weighted by the CI-8 loop, and then measured with the model bench at ss_cold and
tt, and for attempt 3 at ff_hot as well. Every figure comes from the schematic, and the jitter is an
estimate. Attempts 2 and 3 were measured with the regulator's step levels held 15 ns in place of 10,
because their regulator pole no longer fits the 10 ns window (note on the regulator step window).
Run names below are the folders under `build/dev/` of the copy that held each attempt.

| Attempt | Change |
|---|---|
| 1 | Rd1 to Rd3 four times larger (35.08, 292 and 120.8 kohm), Cd1 to Cd3 kept. Cnb 2 pF in place of 0.2 pF. |
| 2 | Attempt 1, with both amplifiers scaled as parallel copies, the vn side three times and the vp side twice. Every device of a side gets the factor in its fingers, Cnc and Cpc grow by it and Rnb and Rpb shrink by it, so G and the bias points stay as they were. |
| 3 | Amplifiers as in attempt 2. Rd1 to Rd3 and Cd1 to Cd3 all doubled. Cnb back at 0.2 pF, and the nbias of the vd tails (Npt1, Npt2, Nnt1, Nnt2) filtered by 100 kohm and 0.5 pF inside mr_reg. |

The divider's noise above its corner falls as 1/(R C^2), so more resistance helps as well as more
capacitance, up to the point where it loads the solver (note on the ring-held operating point of the ISF run).
Scaling a side as parallel copies halves its noise power for twice its current without moving
G. Most of the noise near 10 MHz comes from the vn side's PMOS pair and NMOS loads, so that side
gets the larger factor.

### Noise on VP-VN

From the regulator's noise deck at the ÷15 lock point of CI-8, in nV/rtHz.

| Attempt | tt, 1 / 10 / 100 MHz | ss_cold, 1 / 10 / 100 MHz | ff_hot, 1 / 10 / 100 MHz |
|---|---|---|---|
| CI-8 | 21.1 / 10.1 / 13.0 | 17.9 / 8.2 / 12.4 | 24.2 / 15.0 / 62.1 |
| 1 | 19.0 / 9.7 / 12.9 | 14.1 / 8.0 / 12.3 | 26.5 / 13.7 / 15.1 |
| 2 | 17.4 / 6.1 / 9.9 | 12.5 / 5.0 / 9.8 | 24.7 / 9.9 / 11.7 |
| 3 | 13.1 / 6.0 / 10.1 | 9.6 / 4.9 / 10.1 | 19.5 / 8.5 / 10.4 |

### Random jitter

Worst ratio at each corner from the model bench, in ps rms.

| Attempt | Run | Corner | rj_ps | Regulator and V0 | Ring, thermal | Filter resistors |
|---|---|---|---|---|---|---|
| CI-8 | CI-8 | ss_cold | 6.89 (÷16) | 6.47 | 2.26 | 0.63 |
| CI-8 | CI-8 | tt | 6.32 (÷15) | 5.92 | 2.12 | 0.59 |
| CI-8 | CI-8 | ff_hot | 6.47 (÷14) | 6.21 | 1.72 | 0.51 |
| 1 | rn-a1-ss | ss_cold | 6.21 (÷14) | 5.72 | 2.31 | 0.62 |
| 1 | rn-a1-tt | tt | 5.64 (÷15) | 5.20 | 2.08 | 0.61 |
| 2 | rn-a2-ss | ss_cold | 4.63 (÷14) | 3.92 | 2.35 | 0.62 |
| 2 | rn-a2-tt | tt | 4.29 (÷16) | 3.67 | 2.13 | 0.59 |
| 3 | rn-a3c-ss | ss_cold | 4.31 (÷14) | 3.61 | 2.24 | 0.62 |
| 3 | rn-a3c-tt | tt | 3.91 (÷16) | 3.26 | 2.07 | 0.58 |
| 3 | rn-a3c-ff | ff_hot | 3.56 (÷14) | 3.06 | 1.73 | 0.50 |

The screen on the noise deck came within 0.1 ps of the model bench for attempts 2 and 3 at every
corner run (4.32, 3.97 and 3.64 ps for attempt 3 at ss_cold, tt and ff_hot). In the same runs
attempt 3 keeps the loop's own rows: bandwidth 7.59 to 7.64 MHz at ss_cold, 7.78 to 7.81 MHz at tt
and 8.52 to 8.69 MHz at ff_hot, phase margin at least 60.5°, and cold start within 2.57 us. The
CI-8 circuit run with 15 ns levels gives 6.88 ps at ss_cold (run rn-b15-ss), so the longer levels
alone do not move the estimate.

### Rows at risk

| Row | Bench, corner | Limit | CI-8 | Attempt 3 | Run |
|---|---|---|---|---|---|
| startup | startup, ss_cold | at least 1 | 1 | 1 | rn-a3c-startup-ss |
| startup_v0_settle (ns) | startup, ss_cold | at most 100 | 58.7 | 60.96 | rn-a3c-startup-ss |
| v0_rail_vdd, v0_rail_gnd (V/V) | bias, ff_hot | at most 0.05 | 0.00209, 0.00209 | mr_bias unchanged | |
| headroom (mV) | vco, ff_hot, 125 °C | at least 80 | 111.855 | 111.827 | rn-a3c-vco-ff125 |
| ripple_vdd, worst of DC, 1 and 10 MHz (%) | ripple, ss_cold | at most 0.2 | 0.0982 | 0.1252 | rn-a3c-ripple-ss |
| ripple_gnd, worst of DC, 1 and 10 MHz (%) | ripple, ss_cold | at most 0.2 | 0.0997 | 0.1124 | rn-a3c-ripple-ss |
| ripple_headroom_vdd (%) | ripple, ss_cold, 125 °C, vd = +0.2 V | at most 0.2 | 0.1827 | 0.1539 | rn-a3c-ripple-ss |
| ripple_headroom_gnd (%) | ripple, ss_cold, 125 °C, vd = +0.2 V | at most 0.2 | 0.2182 | 0.1921 | rn-a3c-ripple-ss |

The CI-8 column gives each row's figure at the same corner. The worst VDD ripple moved from 10 MHz to
1 MHz and rose from 0.098 to 0.125%. The open ground ripple row at the headroom's worst point
came under its limit (0.192% against 0.2) in this one run. We did not look into why either moved.

Attempts 1 and 2 carry Cnb at 2 pF, which leaves V0's rails as in CI-8 (0.00209 V/V on both at
ff_hot, run rn-a1-bias-ff) but settles V0 in 101.6 ns at ss_cold against 100 (run
rn-a1-startup-ss), and in 101.7 ns with the larger amplifiers as well (run rn-a3-startup-ss). The
note on nbias filtering and V0 settling gives the cause.

### Supply current

From the operating point of the noise deck at the ÷15 lock point, in uA. The regulator's figure
leaves out the ring's own current through the pass devices.

| Block | Corner | CI-8 | Attempt 1 | Attempts 2 and 3 |
|---|---|---|---|---|
| mr_reg | tt | 299.8 | 295.9 | 575.2, 576.5 |
| mr_reg | ss_cold | 241.6 | 238.3 | 455.6, 456.7 |
| mr_reg | ff_hot | 423.0 | 418.3 | 810.5, 812.0 |
| mr_bias | tt, ss_cold, ff_hot | 20.7, 13.8, 52.0 | same | same |

Attempt 3 adds about 0.19 mW at tt, which leaves the regulator near 0.4 mW against the plan's
0.6 mW. It also adds 16 pF of divider capacitance and 4 pF of compensation and filter capacitance.

### Versions of attempt 3 that were not kept

| Version | Result | Run |
|---|---|---|
| Divider R four times and C twice, Cnb 2 pF | the regulator's pole fit 2.26 ns and stopped the model bench at ss_cold, and with 15 ns levels no ring-held state of the ISF run solved | rn-a3-ss in the first copy (the ISF run's folder was reused) |
| Divider R and C twice, Cnb 2 pF | 4.31 ps at ss_cold and 4.08 ps at tt, headroom 111.7 mV, but startup_v0_settle 101.7 ns | rn-a3-ss, rn-a3-tt, rn-a3-vco-ff125, rn-a3-startup-ss |
| As above, Cnb 0.2 pF, every nbias gate of mr_reg through 20 kohm and 2 pF | startup_v0_settle 126.4 ns | rn-a3f-startup-ss |

### Recommendation

Attempt 3 was the one to take. It brings the estimate to 4.31 ps at ss_cold, 3.91 ps at tt and 3.56 ps at ff_hot,
with the regulator and V0 still the largest source, and keeps the rows above. The regulator's
noise is still 4.9 to 8.5 nV/rtHz at 10 MHz against the plan's 4 nV/rtHz, and halving its power
there again would cost about twice the amplifiers' current once more.
