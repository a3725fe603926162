# Crossings of process, supply, temperature and passives

The three sign-off corners pair each process with one supply, one temperature and one passive
spread: tt (0.70 V, 25 °C, R and C ×1), ss_cold (ss, 0.665 V, -40 °C, ×1.2) and ff_hot (ff, 0.735
V, 125 °C, ×0.8). The specification's ranges allow other pairings that no corner reaches. Before
the corners count as closed, we run each block's shortest bench once at these crossings, outside
CI:

| Crossing | Corner name | Process | Supply | Temperature | R and C |
|---|---|---|---|---|---|
| 1, ss hot | ss_hot | ss | 0.665 V | 125 °C | ×1.2 |
| 2, ff cold | ff_cold | ff | 0.735 V | -40 °C | ×0.8 |
| 3, ff hot at the low supply | ff_hot_low | ff | 0.665 V | 125 °C | ×0.8 |
| 4a, slow devices, fast passives | ss_cold_rc_low | ss | 0.665 V | -40 °C | ×0.8 |
| 4b, fast devices, slow passives | ff_hot_rc_high | ff | 0.735 V | 125 °C | ×1.2 |

## Why they matter here

The ring runs at a swing of about 0.36 V, where its frequency hardly follows temperature, but it
ran 13.7% slower hot than cold before that swing was chosen. At this supply the detector is also
fastest cold (its reset delay at ff is 27.6 ps at -40 °C and 36.2 ps at 125 °C in CI-7). The range,
headroom, detector and buffer rows therefore run at -40 and 125 °C at every corner, which already
covers crossings 1 and 2 for those rows. Every other row sees ss hot and ff cold only here.

The regulator's pass devices have the least headroom at ss, hot and at the low supply, where V0 and
with it VP are highest. Anything that raises V0 further, such as fast passives, eats into the 80 mV
that the headroom row asks for.

The pump's current is a fraction of vdd over Rvi, a resistor of the filter's kind, so Icp × R holds
over the passive spread. The pump, the buffer's tails, the references and the regulator's pairs all
take their currents from resistors, while the devices that carry those currents follow the process.
Crossing 4 moves the two apart and shows whether those blocks keep their operating points.

Leakage is largest at ff and 125 °C. At 0.665 V every device that is held off by a fraction of the
supply is held off by less, which is what crossing 3 checks.

## How the runs are made

`signoff sim` moves a run to another supply or temperature with `--at vdd=...` or `--at temp=...`,
but it sets another parameter only where the deck itself names it. The block decks leave `rscale`
and `cscale` to the subcircuits, so `--at rscale=0.8` stops with "the deck of bench bias never uses
{rscale}". The crossings are therefore extra corners in a development configuration,
`signoff/dev-cross.toml`, which git ignores:

```toml
include = ["signoff/mallard.toml"]
name = "mallard"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125
params = {rscale = 1.2, cscale = 1.2}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.735
temp = -40
params = {rscale = 0.8, cscale = 0.8}

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 0.665
temp = 125
params = {rscale = 0.8, cscale = 0.8}

[[corner]]
name = "ss_cold_rc_low"
process = "ss"
vdd = 0.665
temp = -40
params = {rscale = 0.8, cscale = 0.8}

[[corner]]
name = "ff_hot_rc_high"
process = "ff"
vdd = 0.735
temp = 125
params = {rscale = 1.2, cscale = 1.2}
```

Each bench ran on its own, on one core, into its own folder:

```
signoff sim signoff/dev-cross.toml BENCH --corner CORNER -j 1 --out build/dev/cross-CORNER-BENCH
```

At ff_hot_low the command also takes `--at temp=125`, because the rows that sweep temperature would
otherwise run at -40 °C as well. At crossing 4 those rows run at both temperatures, as they do at
the corners. The benches were:

| Crossing | Benches |
|---|---|
| ss_hot, ff_cold | charge, pump, div, cnt, lf, bias, startup |
| ff_hot_low | pfd, charge, pump, div, buf, cnt, lf, bias, startup, vco |
| ss_cold_rc_low, ff_hot_rc_high | pfd, charge, pump, div, buf, cnt, lf, bias, startup, vco |

For example, the filter at crossing 3 ran as

```
signoff sim signoff/dev-cross.toml lf --corner ff_hot_low --at temp=125 -j 1 --out build/dev/cross-ff_hot_low-lf
```

## Results

Every figure below comes from the schematic at wire = 1, from the run folder
`build/dev/cross-CORNER-BENCH`. A value is the worst of the row's cases, the margin is its distance
to the nearer limit in the row's unit, and a negative margin is a miss. The rows `pump_power` and
`div_power` are judged at tt only and are given for reference. Nothing in the detector, divider or
counter scales with `rscale` or `cscale`, so at crossing 4 they repeat their corners' figures from
CI-7 exactly.

### Crossing 1, ss hot (ss_hot)

| Bench | Row | Value | Limit | Met | Margin |
|---|---|---|---|---|---|
| charge | charge_balance | 7.217 ps | -16 to 16 ps | met | 8.783 |
| pump | pump_step | 5.949 % | at most 6 % | met | 0.051 |
| pump | pump_span | 2.373 | at least 2.4 | missed | -0.027 |
| pump | pump_cm_error | 2.520 mV | at most 10 mV | met | 7.480 |
| pump | pump_cm_step | 1.228 % | at most 10 % | met | 8.772 |
| pump | pump_power | 59.87 uW | at most 150 uW | met (tt row) | 90.13 |
| div | div_ratio | 0.0067 clocks | at most 0.05 clocks | met | 0.0433 |
| div | div_recovery14, 15, 16 | 10 clocks | at most 16 clocks | met | 6 |
| div | div_power | 7.574 uW | at most 400 uW | met (tt row) | 392.4 |
| cnt | cnt_count | 0 | 0 | met | 0 |
| cnt | cnt_reset | 0 | at most 0 | met | 0 |
| cnt | cnt_levels | 0 | at most 0 | met | 0 |
| cnt | cnt_idle_power | 0.502 uW | at most 5 uW | met | 4.498 |
| lf | lf_preset_settle | 44.12 ns | at most 50 ns | met | 5.88 |
| lf | lf_preset_error | 0.0219 mV | at most 1 mV | met | 0.978 |
| lf | lf_leakage | 0.568 ps | at most 1 ps | met | 0.432 |
| bias | v0_rail_vdd | 0.00274 V/V | at most 0.05 V/V | met | 0.0473 |
| bias | v0_rail_gnd | 0.00274 V/V | at most 0.05 V/V | met | 0.0473 |
| startup | startup | 1 | at least 1 | met | 0 |
| startup | startup_v0_settle | 71.45 ns | at most 100 ns | met | 28.55 |

Note that the charge balance doubles from ±3.3 ps at ss_cold to ±7.2 ps here, and the filter's
preset settling is at 44.1 ns of its 50 ns.

### Crossing 2, ff cold (ff_cold)

| Bench | Row | Value | Limit | Met | Margin |
|---|---|---|---|---|---|
| charge | charge_balance | -2.065 ps | -16 to 16 ps | met | 13.93 |
| pump | pump_step | 5.994 % | at most 6 % | met | 0.006 |
| pump | pump_span | 2.392 | at least 2.4 | missed | -0.008 |
| pump | pump_cm_error | 5.232 mV | at most 10 mV | met | 4.768 |
| pump | pump_cm_step | 1.716 % | at most 10 % | met | 8.284 |
| pump | pump_power | 111.0 uW | at most 150 uW | met (tt row) | 38.95 |
| div | div_ratio | 0.0046 clocks | at most 0.05 clocks | met | 0.0454 |
| div | div_recovery14, 15, 16 | 10 clocks | at most 16 clocks | met | 6 |
| div | div_power | 9.203 uW | at most 400 uW | met (tt row) | 390.8 |
| cnt | cnt_count | 0 | 0 | met | 0 |
| cnt | cnt_reset | 0 | at most 0 | met | 0 |
| cnt | cnt_levels | 0 | at most 0 | met | 0 |
| cnt | cnt_idle_power | 0.056 uW | at most 5 uW | met | 4.944 |
| lf | lf_preset_settle | 14.75 ns | at most 50 ns | met | 35.25 |
| lf | lf_preset_error | 0.0001 mV | at most 1 mV | met | 1.000 |
| lf | lf_leakage | 0.018 ps | at most 1 ps | met | 0.982 |
| bias | v0_rail_vdd | 0.00053 V/V | at most 0.05 V/V | met | 0.0495 |
| bias | v0_rail_gnd | 0.00054 V/V | at most 0.05 V/V | met | 0.0495 |
| startup | startup | no figure | at least 1 | not measured | |
| startup | startup_v0_settle | no figure | at most 100 ns | not measured | |

### Crossing 3, ff hot at 0.665 V (ff_hot_low)

| Bench | Row | Value | Limit | Met | Margin |
|---|---|---|---|---|---|
| pfd | pfd_reset_delay | 40.09 ps | at least 25 ps | met | 15.09 |
| pfd | pfd_reset_pulse | 51.78 ps | at least 25 ps | met | 26.78 |
| pfd | pfd_pulse_height | 101.2 % | at least 90 % | met | 11.18 |
| charge | charge_balance | 5.308 ps | -16 to 16 ps | met | 10.69 |
| pump | pump_step | 5.962 % | at most 6 % | met | 0.038 |
| pump | pump_span | 2.375 | at least 2.4 | missed | -0.025 |
| pump | pump_cm_error | 1.977 mV | at most 10 mV | met | 8.023 |
| pump | pump_cm_step | 1.537 % | at most 10 % | met | 8.463 |
| pump | pump_power | 91.26 uW | at most 150 uW | met (tt row) | 58.74 |
| div | div_ratio | 0.0059 clocks | at most 0.05 clocks | met | 0.0441 |
| div | div_recovery14, 15, 16 | 10 clocks | at most 16 clocks | met | 6 |
| div | div_power | 9.596 uW | at most 400 uW | met (tt row) | 390.4 |
| buf | buf_duty | 49.62 % | 49 to 51 % | met | 0.620 |
| buf | buf_duty_range | 49.36 % | 40 to 60 % | met | 9.361 |
| buf | buf_period | 0.9989 | 0.98 to 1.02 | met | 0.0189 |
| buf | buf_edge | 9.763 ps | at most 15 ps | met | 5.237 |
| cnt | cnt_count | 0 | 0 | met | 0 |
| cnt | cnt_reset | 0 | at most 0 | met | 0 |
| cnt | cnt_levels | 0 | at most 0 | met | 0 |
| cnt | cnt_idle_power | 0.927 uW | at most 5 uW | met | 4.073 |
| lf | lf_preset_settle | 18.49 ns | at most 50 ns | met | 31.51 |
| lf | lf_preset_error | 0.0016 mV | at most 1 mV | met | 0.998 |
| lf | lf_leakage | 1.031 ps | at most 1 ps | missed | -0.031 |
| bias | v0_rail_vdd | 0.00241 V/V | at most 0.05 V/V | met | 0.0476 |
| bias | v0_rail_gnd | 0.00242 V/V | at most 0.05 V/V | met | 0.0476 |
| startup | startup | 1 | at least 1 | met | 0 |
| startup | startup_v0_settle | 46.26 ns | at most 100 ns | met | 53.74 |
| vco | range_low | 3.810 GHz | at most 4.3 GHz | met | 0.490 |
| vco | range_high | 7.033 GHz | at least 5.2 GHz | met | 1.833 |
| vco | band_overlap | 9.603 % | at least 3 % | met | 6.603 |
| vco | headroom | 112.2 mV | at least 80 mV | met | 32.25 |

### Crossing 4a, ss with R and C ×0.8 (ss_cold_rc_low)

| Bench | Row | Value | Limit | Met | Margin |
|---|---|---|---|---|---|
| pfd | pfd_reset_delay | 41.36 ps at -40 °C | at least 25 ps | met | 16.36 |
| pfd | pfd_reset_pulse | 54.56 ps at -40 °C | at least 25 ps | met | 29.56 |
| pfd | pfd_pulse_height | 101.2 % at 125 °C | at least 90 % | met | 11.15 |
| charge | charge_balance | 3.711 ps | -16 to 16 ps | met | 12.29 |
| pump | pump_step | 5.968 % | at most 6 % | met | 0.032 |
| pump | pump_span | 2.378 | at least 2.4 | missed | -0.022 |
| pump | pump_cm_error | 6.365 mV | at most 10 mV | met | 3.635 |
| pump | pump_cm_step | 2.549 % | at most 10 % | met | 7.451 |
| pump | pump_power | 82.86 uW | at most 150 uW | met (tt row) | 67.14 |
| div | div_ratio | 0.0058 clocks | at most 0.05 clocks | met | 0.0442 |
| div | div_recovery14, 15, 16 | 10 clocks | at most 16 clocks | met | 6 |
| div | div_power | 6.071 uW | at most 400 uW | met (tt row) | 393.9 |
| buf | buf_duty | 48.25 % at 125 °C | 49 to 51 % | missed | -0.751 |
| buf | buf_duty_range | 47.42 % at 125 °C | 40 to 60 % | met | 7.419 |
| buf | buf_period | 0.9987 at 125 °C | 0.98 to 1.02 | met | 0.0187 |
| buf | buf_edge | 13.18 ps at 125 °C | at most 15 ps | met | 1.816 |
| cnt | cnt_count | 0 | 0 | met | 0 |
| cnt | cnt_reset | 0 | at most 0 | met | 0 |
| cnt | cnt_levels | 0 | at most 0 | met | 0 |
| cnt | cnt_idle_power | 0.038 uW | at most 5 uW | met | 4.962 |
| lf | lf_preset_settle | 25.05 ns | at most 50 ns | met | 24.95 |
| lf | lf_preset_error | 0.0001 mV | at most 1 mV | met | 1.000 |
| lf | lf_leakage | 0.0061 ps | at most 1 ps | met | 0.994 |
| bias | v0_rail_vdd | 0.00123 V/V | at most 0.05 V/V | met | 0.0488 |
| bias | v0_rail_gnd | 0.00123 V/V | at most 0.05 V/V | met | 0.0488 |
| startup | startup | 1 | at least 1 | met | 0 |
| startup | startup_v0_settle | 47.43 ns | at most 100 ns | met | 52.57 |
| vco | range_low | 3.658 GHz at 125 °C | at most 4.3 GHz | met | 0.642 |
| vco | range_high | 6.385 GHz at -40 °C | at least 5.2 GHz | met | 1.185 |
| vco | band_overlap | 11.39 % at 125 °C | at least 3 % | met | 8.388 |
| vco | headroom | 85.49 mV at 125 °C | at least 80 mV | met | 5.49 |

### Crossing 4b, ff with R and C ×1.2 (ff_hot_rc_high)

| Bench | Row | Value | Limit | Met | Margin |
|---|---|---|---|---|---|
| pfd | pfd_reset_delay | 27.56 ps at -40 °C | at least 25 ps | met | 2.56 |
| pfd | pfd_reset_pulse | 36.49 ps at -40 °C | at least 25 ps | met | 11.49 |
| pfd | pfd_pulse_height | 101.1 % at 125 °C | at least 90 % | met | 11.11 |
| charge | charge_balance | -3.827 ps | -16 to 16 ps | met | 12.17 |
| pump | pump_step | 5.983 % | at most 6 % | met | 0.017 |
| pump | pump_span | 2.389 | at least 2.4 | missed | -0.011 |
| pump | pump_cm_error | 1.333 mV | at most 10 mV | met | 8.667 |
| pump | pump_cm_step | 0.609 % | at most 10 % | met | 9.391 |
| pump | pump_power | 77.50 uW | at most 150 uW | met (tt row) | 72.50 |
| div | div_ratio | 0.0053 clocks | at most 0.05 clocks | met | 0.0447 |
| div | div_recovery14, 15, 16 | 10 clocks | at most 16 clocks | met | 6 |
| div | div_power | 12.02 uW | at most 400 uW | met (tt row) | 388.0 |
| buf | buf_duty | 50.76 % at 125 °C | 49 to 51 % | met | 0.239 |
| buf | buf_duty_range | 51.29 % at 125 °C | 40 to 60 % | met | 8.71 |
| buf | buf_period | 0.9990 at -40 °C | 0.98 to 1.02 | met | 0.0190 |
| buf | buf_edge | 9.343 ps at 125 °C | at most 15 ps | met | 5.657 |
| cnt | cnt_count | 0 | 0 | met | 0 |
| cnt | cnt_reset | 0 | at most 0 | met | 0 |
| cnt | cnt_levels | 0 | at most 0 | met | 0 |
| cnt | cnt_idle_power | 1.077 uW | at most 5 uW | met | 3.923 |
| lf | lf_preset_settle | 28.10 ns | at most 50 ns | met | 21.90 |
| lf | lf_preset_error | 0.0011 mV | at most 1 mV | met | 0.999 |
| lf | lf_leakage | 0.547 ps | at most 1 ps | met | 0.453 |
| bias | v0_rail_vdd | 0.00189 V/V | at most 0.05 V/V | met | 0.0481 |
| bias | v0_rail_gnd | 0.00189 V/V | at most 0.05 V/V | met | 0.0481 |
| startup | startup | 1 | at least 1 | met | 0 |
| startup | startup_v0_settle | 37.41 ns | at most 100 ns | met | 62.59 |
| vco | range_low | 3.541 GHz at 125 °C | at most 4.3 GHz | met | 0.759 |
| vco | range_high | 6.458 GHz at -40 °C | at least 5.2 GHz | met | 1.258 |
| vco | band_overlap | 9.262 % at 125 °C | at least 3 % | met | 6.262 |
| vco | headroom | 107.3 mV at 125 °C | at least 80 mV | met | 27.29 |

## Misses and their causes

Five rows are missed or not measured at one or more crossings. We changed none of the circuits or
benches for these runs. The causes below come from operating points and probes on copies of the run
decks in a scratch folder, at the crossing's own models and parameters.

### Pump span at every crossing

`pump_span` reads 2.373 (ss_hot), 2.392 (ff_cold), 2.375 (ff_hot_low), 2.378 (ss_cold_rc_low) and
2.389 (ff_hot_rc_high). This is the miss that the open list already holds for the three corners.
Fifteen trim steps of at most 6% give at most 1.06^15 = 2.397, so the span stays under 2.4 however
the crossing moves the steps. ss_hot gives the lowest figure, against 2.378 at ff_hot in CI-7.

### Filter leakage at ff, 125 °C and 0.665 V

`lf_leakage` reads 1.031 ps against 1 ps (run cross-ff_hot_low-lf). The vcp side of the held copy
takes 4.20 nA, against 2.26 nA at ff_hot in CI-7. With preset low, each output device of the preset
has its gate at a rail and its source at the held node. On the vcp side the PMOS output device
(`Nop1` in `mr_lf_side`, 64 fins of pmos_slvt) has its gate at vdd and its source at the node held
at 0.45/0.7 of vdd, so it is held off by only vdd - vcp. That is 0.238 V at 0.665 V against 0.263 V
at 0.735 V, and 25 mV less at 125 °C nearly doubles its subthreshold current. An operating point of
the leakage copy shows:

| Device | Current at 0.665 V |
|---|---|
| `xsp.Nop1` (vcp side, C1 node) | 3.66 nA |
| `xsp.Nop2` (vcp side, control node) | 0.46 nA |
| `xsn.Non1` (vcn side, C1 node) | 2.01 nA |

The vcn side is the mirror image through its NMOS output device, whose gate is at ground and whose
source sits at vcn. The two sides leak in opposite directions, and the row takes their difference,
6.4 nA. Note also that the taps float to 13 to 19 mV with the ladder off, so the off NMOS tap
switches pull busn down to 0.613 V, 52 mV under vdd.

The output devices need more off-state margin at the low supply, for example a longer channel, a
higher threshold flavour or a stack of two for `Non1` and `Nop1`. The preset settles in 44.1 ns of
its 50 ns at ss_hot, so a slower output device must be checked there as well.

### Buffer duty cycle at ss with fast passives

`buf_duty` reads 48.25% at 125 °C and 48.42% at -40 °C against 49 to 51% (run
cross-ss_cold_rc_low-buf). Only clkn misses, at 4.375 and 5.0 GHz and both swings, and clkp stays
within 49.7 to 50.6%. With the passives at ×1.2 (ss_cold in CI-7) clkn reads 49.19% at the same
points, so the passive spread alone moves clkn by about 1%.

A probe of the bench deck at ss and 125 °C (5 GHz, 0.34 V swing) gives:

| Node | R and C ×0.8 | R and C ×1.2 |
|---|---|---|
| o1, ph1 side of the first pair | 0.219 to 0.648 V | 0.196 to 0.646 V |
| o2, vmid side of the first pair | 0.321 to 0.542 V | 0.232 to 0.509 V |
| p1, second pair | 0.219 to 0.589 V | 0.177 to 0.635 V |
| p2, second pair | 0.218 to 0.647 V | 0.163 to 0.648 V |
| t1, first tail, mean and lowest | 96 and 57 mV | 106 and 67 mV |
| duty cycle of a1 and a2 | 47.0 and 46.0% | 47.9 and 47.6% |
| duty cycle of clkp and clkn | 49.74 and 48.25% | 49.81 and 49.30% |

The tails are mirrored from `Rbias` and the loads are resistors of the same kind, so the swing
should not follow the passive spread. That holds only while the tails carry their mirrored current.
With ph1 low at ss the first tail node falls to about 60 mV and the vmid side's current is set by
its own overdrive. It swings from 38 to 108 uA with the passives at ×0.8, against 32 to 90 uA at
×1.2, which is 20% more current into a load that is 33% smaller, so o2 swings 0.22 V against 0.28
V. The second pair, biased 50% higher than at ×1.2, no longer steers fully on that input. p1 stops
at 0.589 V, and p1 and p2 swing 0.37 and 0.43 V. The cross-coupled inverters that follow switch at
their own thresholds, so unequal swings turn into a duty error, as in the note on the buffer's duty
cycle. The buffer needs a first stage whose vmid side keeps its swing when the tails ask for more
current, or tails that stay in saturation at ss with fast passives.

### Start-up at ff cold

The startup bench stopped at 20.03 ns with "Timestep too small", naming the kit inverter that
drives en (`xdrv1.n_m0_d`), and printed no figure (run cross-ff_cold-startup). `startup` and
`startup_v0_settle` are therefore not measured at ff_cold, which counts as a miss. The abort comes
12.5 ps after the enable source ends its 20 ps edge, while the kit inverter pair passes the edge on
to the references, the regulator and the ring. A copy of the deck with abstol at 100 pA, which the
loop bench keeps against this class of abort (note on transient aborts), stopped at the same time
point. A copy with the maximum step cut from 5 ps to 1 ps ran to the end and gave started = 1, V0
at 0.4535 V and VP - VN at 0.361 V, with the ring at 4.86 GHz. The circuit therefore starts at ff
cold, and the failure is the bench's time step at the enable edge. The copy took 11.8 CPU minutes
against 2.4 for the bench at the other crossings, so a finer step around the edge alone (for
example breakpoints just ahead of it, as the loop bench places them) is worth trying before a finer
step over the whole run. Its settling figure (11.3 ns) is not the bench's and is not entered above.

The bench now puts breakpoints every 0.5 ps from 20 ps ahead of the enable edge to 200 ps past it
(note on transient aborts). It then runs at ff and -40 C and gives started = 1 and V0 settled in
11.3 ns (run pace-startup-ffm40, schematic), and the same figures as before at tt, ss_cold and
ff_hot (43.68, 58.68 and 22.93 ns, runs pace-startup-tt, pace-startup-ss_cold and
pace-startup-ff_hot). The case now stands as the rows startup_ff_cold and startup_v0_settle_ff_cold,
at ff_hot with `at = {temp = -40}`.

## Keeping the cases

The lf deck takes its supply from `{vdd}`, so the filter's case can stand as a row at ff_hot with
`at = {vdd = 0.665}`. A development configuration with such a row gave the same 1.031 ps (run
cross-rows-lf, 3.2 CPU minutes for that row and the three filter rows at ff_hot). The start-up case
can likewise stand as a row at ff_hot with `at = {temp = -40}`, once the bench runs there. The
buffer's case cannot be written as a row, because `at` reaches a passive scale only where the deck
names it, and the buffer deck leaves it to `mr_buf`. It stays on the open list until the buffer is
mended.

## Smallest margins that are met

The headroom at ss with fast passives and 125 °C is 85.5 mV against 80 mV, against 116.3 mV at
ss_cold and 125 °C in CI-7. VP reaches 0.579 V at vd = +0.2 V, 53 mV higher than with the passives
at ×1.2. V0 from the bias bench at the same point is 0.489 V against 0.462 V at ss_hot (run
cross-ss_cold_rc_low_125-bias, `--at temp=125`). The rails at vd = 0 spread to 0.422 V against
0.385 V, 38 mV further, which is more than 0.792 times V0's 27 mV rise, so the regulator adds to
the rise as well. This is the worst point of the pass devices found so far, and any move of V0 or
of the regulator's ratio must be checked here.

The other small margins are the detector's reset delay at ff and -40 °C (27.6 ps against 25 ps, the
same as ff_hot at -40 °C in CI-7), the buffer's duty cycle at ff with slow passives (50.76% against
51%) and the buffer's edge at ss with fast passives (13.2 ps against 15 ps).

## What was not run

The long command benches were left out: loop, model, ripple, band_hold and spread. In CI-7 they
took 62.5 to 68.2 (loop), 28.5 to 35.8 (ripple), 9.2 to 9.8 (band_hold) and 7.1 to 7.5 (model) CPU
minutes a corner, and 4.6 minutes at tt (spread), about two hours a crossing against the single
core that was free. They hold these rows:

| Bench | Rows |
|---|---|
| loop | lock, lock_tt, static_phase_error, reference_spur, power, power_stretch, model_agreement |
| model | bandwidth, phase_margin, cold_start, random_jitter, random_jitter_stretch |
| ripple | ripple_vdd, ripple_gnd, ripple_headroom_vdd, ripple_headroom_gnd |
| band_hold | band_hold |
| spread | v0_spread |

The ripple rows at the headroom's worst point already run at ss, 0.665 V and 125 °C, and band_hold
runs from each end of the temperature range at every corner. Neither covers fast passives at ss,
where the headroom is now smallest.

The flow and logic benches have no process corner. The pfd and buf benches were not run at
crossings 1 and 2, nor the vco bench, because every row they hold already runs at ss_cold with 125
°C and at ff_hot with -40 °C, which are exactly these crossings.

## CPU time

Each run used one core and one ngspice thread. The table gives the CPU minutes (user and system) of
each `signoff sim` command, which include its netlist preparation. ngspice's own analysis time
reads 6 to 9 times lower for the charge and div decks, which reset between cases.

| Bench | ss_hot | ff_cold | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| pfd |  |  | 0.35 | 0.70 | 0.73 |
| charge | 2.79 | 2.90 | 2.78 | 2.68 | 2.75 |
| pump | 0.41 | 0.59 | 0.37 | 0.57 | 0.39 |
| div | 2.35 | 2.27 | 2.07 | 2.06 | 2.16 |
| buf |  |  | 0.98 | 1.94 | 1.99 |
| cnt | 1.37 | 1.32 | 1.29 | 1.29 | 1.36 |
| lf | 1.77 | 1.72 | 1.57 | 1.83 | 1.70 |
| bias | 0.22 | 0.22 | 0.22 | 0.25 | 0.25 |
| startup | 2.39 | 0.16 | 2.42 | 2.49 | 2.33 |
| vco |  |  | 2.27 | 4.42 | 4.42 |
| all | 11.3 | 9.2 | 14.3 | 18.2 | 18.1 |

The runs came to 71 CPU minutes in all. The extra bias run at ss, 125 °C and fast passives took 0.2
minutes and the filter row's run (cross-rows-lf) 3.2 minutes. The probes of the buffer, the
filter's leakage and the start-up on scratch copies took 0.9, under 0.1 and 12.0 minutes.
