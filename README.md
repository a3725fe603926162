# mallard-ring

Mallard-ring is a 4.375 to 5.0 GHz integer-N ring PLL on ASAP7 at 0.7 V, the half-rate transmit
clock of a forwarded-clock die-to-die PHY at 8.75 to 10 Gb/s a lane. It is tuned through its
supply. The loop filter's differential output sets both virtual rails of a three-stage inverter
ring, VP through a PMOS pass device and VN through an NMOS pass device, so ground bounce is
rejected as well as supply noise. It is pre-layout IP: hand-written SPICE simulated in ngspice,
SystemVerilog control logic on the reference clock, and a Python loop bench and loop model. The
model bench gives the model its parameters from block benches at each corner.

```
 ref ─► PFD ─► CP (4b trim, CMFB) ─► split diff RC filter ─► vcp/vcn ─► regulator ─► VP/VN
         ▲                            ▲ preset taps psel[2:0]                        │
         │ fb                         │                                              ▼
         └── TSPC divider ÷14/15/16 ◄── buffer ◄─────────── ring (3 stages, 3b cap bands)
                        ▲                 │
  control logic ◄── cal counter (clk/2) ◄─┘    logic sets band, icp, psel, preset, nsel, win
```

## Results

Every figure below comes from the schematic (no layout is drawn yet) or from the loop model with
blocks measured on the schematic. The tt, ss_cold and ff_hot columns come from one whole sign-off
run, `bash .ci/run` on a clean clone with an empty HOME on 2026-12-24 (run "CI-27", commit
41b7991), which ended SIGNOFF OPEN with the four faults caught. CI-27 holds the regulator's mended
vp amplifier (see "The regulator over its operating space"), so every figure that depends on the
regulator moved from CI-25's: the ring's range by up to 0.09 GHz, the loop's static phase error
(now -1.31 to -3.20 ps) and model agreement (now at most 9.8%), random jitter by up to 0.3 ps, and
the ripple rows, whose DC cases are now read against a run without a step (0.007 to 0.018% where
one run had read 0.005 to 0.090%). The wire-2 column is the worst
corner of run W2-1 of the doubled-wire configuration (see "Doubled wire loads"), made on the
circuits of CI-8, before the regulator's noise fix, its split pairs and loads, the mended vp
amplifier and the ring's new band weights, so it describes the earlier circuits and was not run
again (its ripple figures also hold the old 1 MHz fit); `doc/wire_margins.md`
gives every row at every corner at both wire loads from those earlier runs. The range rows run at
-40 and 125 °C at every corner, and the table gives the worse of the two. The loop figures come
from the loop bench at each corner: a settling run at each of the ratios 14, 15 and 16, whose ring,
buffer, divider and counter are one model fitted at that corner, and two transistor runs at ÷15
that hold every block as transistors for ten reference cycles (see "Loop bench" below). The model
figures come from the loop model with the blocks measured at each corner (see "Loop model"), and
the logic figures from the logic bench and the flow, which have no process corner.

| Row | Limit | tt | ss_cold | ff_hot | Wire 2 |
|---|---|---|---|---|---|
| Lowest band, lowest frequency (GHz) | at most 4.3 | 3.440 | 3.140 | 3.730 | 3.800 |
| Highest band, highest frequency (GHz) | at least 5.2 | 7.242 | 6.623 | 7.867 | 5.697 |
| Overlap of adjacent bands (%) | at least 3 | 6.4 | 8.0 | 5.0 | 8.8 |
| Ring frequency change, 1% ripple on VDD, worst of DC, 1 and 10 MHz (%) | at most 0.2 | 0.038 | 0.044 | 0.030 | 0.108 |
| Ring frequency change, 1% ripple on ground, worst of DC, 1 and 10 MHz (%) | at most 0.2 | 0.011 | 0.018 | 0.021 | 0.128 |
| Lock, ratios 14, 15 and 16 | 1 | 1 | 1 | 1 | 1 |
| Static phase error, worst ratio (ps) | -40 to 40 | -2.40 | -3.20 | -1.90 | -3.05 |
| Reference spur, worst ratio (dBc) | at most -32 | -110.9 | -111.6 | -119.6 | -103.8 |
| Supply power in lock (mW) | at most 12 | 0.982 | | | 0.780 |
| Model against the settling run on a 50 ps step, worst ratio (%) | at most 20 | 5.1 | 9.8 | 4.1 | 5.7 |
| Loop bandwidth after trim, closed-loop -3 dB, ratios 14 to 16 (MHz) | 6 to 12 | 7.68 to 8.16 | 6.89 to 7.68 | 8.62 to 9.14 | 7.51 to 8.78 |
| Phase margin after trim, worst ratio (deg) | at least 50 | 62.3 | 61.7 | 60.5 | 60.4 |
| Cold start to under 10 ps, worst ratio (us) | at most 3 | 2.26 | 2.16 | 2.02 | 2.59 |
| Random jitter, 1 to 156 MHz, worst ratio, an estimate (ps rms) | at most 5 | 4.28 | 4.30 | 3.69 | not run |
| Static phase error over 16 mismatch seeds, vd = -0.2 to 0.2 V (ps) | -40 to 40 | -15.4 to +97.1, not met | -18.0 to +201.2, not met | -17.5 to +42.1, not met | not run |
| Output duty cycle over 16 mismatch seeds, stretch (%) | 48 to 52 | 47.18 to 52.57, not met | | | not run |
| Failed checks of the logic bench, 49 cases | 0 | 0 | | | 0 |
| Outputs unknown after reset | 0 | 0 | | | 0 |
| Setup slack of the routed logic, slow and fast (ns) | at least 0 | 1.094, 1.304 | | | same |
| Hold slack of the routed logic, slow and fast (ns) | at least 0 | 0.072, 0.009 | | | same |
| Router violations | 0 | 0 | | | 0 |

At every corner the transistor runs counted exactly 15 ring cycles in each fb period, and the
control moved further up with fb 50 ps late than with fb 50 ps early, which is the right sign.
Random jitter is met at every corner and ratio (see "Random jitter"). The mismatch bench finds
seed 5 outside ±40 ps at every corner (see "Mismatch"), and with the other open items it stands in
`signoff/pending`.

Each of the four planted faults is caught by the sign-off run (caught again in CI-27; the figures
that follow are CI-8's): the band search keeping the
farther band fails 52 checks of the logic bench, the filter's zero resistors at a tenth of their
value drop the phase margin to 6.95° to 11.5° over the corners, the detector's reset delay built
from the plain inverter in place of the long-channel one brings the reset delay down to 10.3 to
16.5 ps against 25, and a hold uncertainty written in ns in the flow's own constraints leaves the
routed logic with -0.024 and -0.040 ns of hold slack at the slow and fast corners.

The project's own rows hold the fixes of the design review (see `doc/design_review.rst`). Their
figures, with the wire-2 column, are in the datasheet (`doc/datasheet.md`).

Band hold chooses its band as the band search will: it counts clk/2 over 32 reference cycles at
preset taps 3 and 4 (vd = -28.6 and +28.6 mV), keeps the band whose two counts sum nearest 32 N,
and measures that band at both ends of the control at the other end of the temperature range.
The ring's load is MOS gate capacitance throughout and it runs at the swing where its frequency
hardly follows temperature (about 0.36 V), so it ran 0.8 to 2.5% faster at 125 °C than at
-40 °C in CI-8, where it ran 13.7% slower before. With the new band weights band_hold is met at
every corner since CI-17; in CI-27, with the mended vp amplifier, its smallest margin is 0.23 of a
band's span (ss_cold at 125 °C), against 0.10 before.

The pump's span needs 1.06^15 = 2.397 from 15 trim steps of at most 6%, just under 2.4. V0's
mismatch moves the ring's frequency by several times what the range's spare allows, and four
recorded attempts at a lower-offset reference were not kept (note on the spread of VP-VN).

### Offset parts

A part's rails sit off by the offsets of mr_bias and mr_reg, which calibration cannot tell from
process. `bench/allowances.toml` states an allowance for each rail (30 mV on VP, 15 mV on VN), the
spread bench checks three sigma of each rail against it, and the range, overlap, headroom and
ground-ripple rows also run on parts whose rails sit off by the allowances, where each binds
(note on rows on offset parts). The regulator's sources vosp and vosn, zero in the product, set
those parts. From whole run CI-27 (schematic):

| Row | Point | Limit | Figure |
|---|---|---|---|
| vp_spread (mV) | tt | at most 30 | 203.6, not met |
| vn_spread (mV) | tt | at most 15 | 99.2, not met |
| v0_spread (%) | tt | at most 11 | 84.1, not met |
| range_high_offset (GHz) | ss_cold, -40 °C, swing low | at least 5.2 | 5.216 |
| band_overlap_offset_low (%) | the same | at least 3 | 15.06 |
| range_low_offset (GHz) | ff_hot, 125 °C, swing high | at most 4.3 | 4.189 |
| band_overlap_offset_high (%) | the same | at least 3 | 3.12 |
| headroom_offset (mV) | ss_cold, 125 °C, R and C x0.8, VP high, VN low | at least 80 | 91.2 |
| headroom_offset_vn (mV) | ff, 0.665 V, 125 °C, R and C x1.2, VP high, VN low | at least 80 | 100.1 |
| ripple_headroom_gnd_offset (%) | ss, 0.735 V, 125 °C, R and C x1.2, vd -0.2 V, VP high | at most 0.2 | 0.070 |

The ring's band capacitors are weighted 45:94:196 over a 224-fin fixed load, so that an offset
part with its swing low reaches 5.2 GHz at ss and -40 °C. With the vp amplifier mended, VP sits on
its target at ss, 125 °C and fast passives, and the three offset rows that stood open there are met:
the headroom (91.2 mV against 52.1 before), the ground ripple (0.070% against 0.329%) and the
overlap at ff and 125 °C with the swing high (3.12% against 2.75%), while the top at ss and -40 °C
with the swing low fell from 5.253 to 5.216 GHz. The spread rows stay open: V0's core still sets
most of the spread, and the shorter loads, which lower the vp amplifier's gain, raised VP's three
sigma from 185.2 to 203.6 mV and VN's from 63.1 to 99.2 mV (note on the regulator's grid). The
arithmetic of the note on rows on offset parts shows that the core and both amplifiers would have
to fall by about three together to meet the spread rows, and its supply budget, now written with
measured terms, does not close on VP's side with the plan's tracker. Centring the rails was tried
three times and not kept (note on regulator offset).

### The regulator over its operating space

`make grid` runs the ripple bench at the extremes of every range the specification allows
(process ss, tt and ff, 0.665 and 0.735 V, -40 and 125 °C, passives x0.8 and x1.2) and the centre,
at both ends of the control, a 1% DC step on each rail (note on the regulator's grid). Before the
mend (run grid-1) VP sat 35 mV above its target at ss, 0.665 V, 125 °C and x0.8, because the vp
amplifier's PMOS loads left its pair 34 mV of drain-source voltage there, and a step moved the ring
by up to 1.09%. The four loads are now l = 42 nm with twice the fins of the former l = 84 nm devices,
on the same gate area: after the mend (run grid-3) VP lies within 2.6 mV of its target at every
point, every DC step moves the ring by at most 0.074% and each pass device keeps at least 106.5 mV.
The vn amplifier is not mended: at 125 °C its output keeps only 59 to 98 mV above its load's source,
and VN lies up to 10.2 mV below its target (open as regulator-grid).

The bench now reads each DC step against a run without a step from the same start. After the held
operating point is released the rails ring near 550 MHz at cold with fast passives (a Q near 20,
open as regulator-ringing), and one run's before-and-after windows had read that ringing as up to
0.58%. The ripple rows that ran at the headroom's old worst point now run at the grid's worst point
for both rails (ss, 0.735 V, 125 °C, x1.2, vd = -0.2 V, band 5), and a second headroom row,
headroom_offset_vn, runs at VN's worst point (ff, 0.665 V, 125 °C, x1.2). mr_reg's filter bypass
timer is emptied while the regulator is disabled, so a 50 ns enable-low pulse re-arms it (rearm
bench, note on the regulator's bypass timer). V0 still moves by 22.7 to 27.4 mV at 125 °C between
passives x0.8 and x1.2 (runs v0move-*, against 20 mV asked; open as v0-passive-move).

![Tuning of every band at tt, at -40 and 125 C](doc/plots/tuning.png)

![Settling run at tt](doc/plots/lock.png)

![Whole loop on transistors at tt](doc/plots/lock-full.png)

![Control logic routed on ASAP7 by the stock flow](doc/plots/logic_layout.png)

The whole loop on transistors at tt (`make loop-full`, run loop-full-tt on 2026-12-21, schematic)
settled from a 50 ps step in 0.45 us with a static phase error of -4.46 ps, a reference spur of
-83.0 dBc, 15 clkp cycles in every one of its 141 fb periods and 0.767 mW. It took 130 minutes of
CPU, so it stays outside CI (see the note on the whole loop).

The tuning and settling plots are generated by `python3 -m mallard.plots` (the `make plots`
target) from the vco and loop folders of CI-17, the whole loop on transistors from run
loop-full-tt (the ring before its new band weights), and the layout by `flow/plot_layout.py` from
the flow's final GDS in run flow-1.

### Loop bench

The loop bench (`python3 -m mallard.loop`) first steps regulator, bias and ring through every
band at vd = 0, picks for each ratio the band whose middle lies nearest the target, and fits the
model of ring and divider over that band. The settling runs then start at the lock voltage of
each ratio with a 50 ps phase step and run 0.45 us, and the loop counts as settled when the phase
error of the last 24 reference cycles spreads by less than 2 ps. The model runs at the fb rate,
so the settling run steps by its own edges rather than at the ring's rate. The two transistor
runs start at ÷15 from the same lock voltage with fb 50 ps late and 50 ps early. One run with
the reference held low finds the first fb edge after the divider's reset and the delay of the
reference drivers, which places the reference edge of both runs. The transistor runs step at a
fixed 2 ps with KLU as the solver (note on the transistor runs' time). With the filter's nodes
held, Newton finds the closed loop's operating point at some control voltages and not at others,
so the short run that reads the rails at each ratio also writes every node, and every later run at
the corner starts from all of them (note on the loop's operating point). The settling runs also
hold the detector in its reset overlap while their operating point is solved, since with ref and fb
low it otherwise sits at a metastable reset that a run resolved either way (same note, section on
the detector's start). Up to five ngspice runs of
the bench go on side by side, each once the machine has a core free (see "CI time"). The run that
made each printed figure is named in the bench's log.

### Control logic

The control logic (`rtl/`, top `mr_ctrl`) runs on the reference clock. After reset it enables the
analog blocks, waits 0.10 us for V0, searches the band from clk/2 counts of 32 reference cycles at
preset taps 3 and 4 (the rule of the band_hold bench), measures the band's gain from 64-cycle
counts at taps 0 and 7, sets the pump code so that icp × Kvco / N stays constant, presets the tap
nearest the lock point and releases the loop, 1.76 to 2.10 us after enable in the sequence
testbench (`make rtl-test`, RTL with a behavioural ring). Lock is an exact count of 64 fb edges in
each of four windows that open and close on the reference's falling edge, and one count off sets
the sticky loss-of-lock flag. The design notes of the logic are in its own document (Control logic,
in `rtl/`).

The logic bench (`python3 -m mallard.logic`) runs the reset test in Icarus and 49 cocotb cases
that close the logic around the loop model, with the typical corner's figures typed in
`tests/cases/logic_tt.json` from recorded runs. The model bench runs the three cold-start cases
again at each corner with figures that it measures there.

The pins, modes and register map are in the datasheet (`doc/datasheet.md`).

### Loop model

`mallard/model.py` holds the loop's linear gain and an edge-by-edge model of the sampled loop.
Between detector events the filter, the regulator's pole and V0 evolve exactly by a matrix
exponential, and each fb edge is solved for on that trajectory. The model bench
(`python3 -m mallard.model_bench`) measures the blocks at its corner (`mallard/blocks.py`: the
detector's reset overlap, the pump current of every code, R, C1 and C2 from an AC run of mr_lf,
the preset and V0 time constants, the regulator's pole and the buffer and divider delay), takes
the ring from the vco fit, runs the logic from reset around the model at each ratio, and gives
the bandwidth and phase margin at the band and pump code that the logic chose. The loop bench
compares the same model with each settling run on its 50 ps step (`step_error_pct`, the largest
difference between the two phase-error responses as a share of the step). A settling run starts at
the fit's lock voltage, a fraction of a millivolt from where its own loop settles, so the model
starts as far from its own lock. Without that the figure read up to 23.5% at ff_hot (runs
loop7-ff and model-ff, schematic), because the start offset acts as a small frequency step.

### Doubled wire loads

Nothing analog is drawn, so the layout's effect is bounded by a second configuration,
`wire2/mallard-wire2.toml`, which runs every bench and row of `signoff/mallard.toml` with every wire
load of the netlists doubled (`analog/wire2.toml` in place of `analog/wire1.toml`). The vco bench
prints the wire scale it ran with. CI does not run it, because both configurations together would
take about twice CI's time, past the 80 minutes that CI allows. It runs whole as `make wire2` at
each landing that changes a circuit, and `make margins` then writes `doc/wire_margins.md` from the
two runs' reports, each row's figure and margin at both wire loads at every corner.

Run W2-1 (`make wire2` on commit 0c09382, 2026-12-21, 68 minutes on a shared machine) holds the
circuits of CI-8. Every row met at wire 1 is met at wire 2. The largest moves are the top of band
7, down by 0.16 GHz (5.697 GHz at ss_cold against 5.2), the reference spur at ff_hot, up by 3.6 dB
to -110.9 dBc, and the detector's reset delay, up by 5 to 11 ps. The ground ripple at the
headroom's worst point goes from 0.218 to 0.224%. W2-1 was made before the model bench printed
rj_ps and before the mismatch bench was built, so those rows stand open under `mallard-wire2`
with the rows that miss at both wire loads. Its verdict reads FAIL, because no row of the open
list named `mallard-wire2` when it ran. Its five failures are exactly the five rows listed under
that name since.

### Random jitter

The model bench estimates random jitter at every corner and ratio (`rj_ps`). ngspice's devices
are silent in transient, so the estimate comes from simulated sensitivities and device noise.
The ring's impulse sensitivity function is read from 24 alternating charge kicks of 1 fC on each
ring node in one transient (`mallard/isf.py`), and its device noise from `.noise` on one stage
biased at 16 points of its cycle. The regulator and V0, the filter resistors, the pump (weighted
by its on-time in the reset overlap), the reference path with detector and divider, and the
output buffer each run `.noise` at their own bias points (`mallard/noise.py`). Each source is
shaped by the loop model's transfer at the band and pump code that the logic chose, and integrated
from 1 to 156 MHz (`mallard/jitter.py`). `make budget RUN=name` writes `doc/jitter_budget.md` and
the plot of phase noise by source from a whole run's model bench folders.

In CI-27 (schematic and model) the estimate is 3.57 to 4.30 ps over the corners and ratios, met
against 5 ps everywhere and against the 4 ps stretch row only at ff_hot (tt 4.03 to 4.28 ps,
ss_cold 4.15 to 4.30 ps), worst at ss_cold and ÷15. The regulator and V0 give 3.61 ps of that worst
case, the ring's own devices 2.22 ps (thermal) and 0.37 ps (flicker), and the filter resistors
0.61 ps (`doc/jitter_budget.md`, generated from CI-27). CI-17 to CI-25, before the vp amplifier's
mend, gave 3.52 to 4.23 ps.
In CI-8, before the regulator's noise fix (attempt 3 of the note on random jitter and the
regulator's noise: amplifiers scaled as parallel copies, the sense divider doubled and the vd
tails' bias filtered, with the model bench's regulator steps held 15 ns), it was 6.14 to 6.89 ps.

On a part with VP 30 mV low and VN 15 mV high the estimate at ss_cold is 5.83 to 6.72 ps (run
rjo-ss-2, the model bench on a copy of commit 41b7991 with vosp and vosn set in mr_reg, schematic
and model), of which the regulator and V0 give 6.13 ps; before the mend it was 6.14 to 6.37 ps
(run rjo-ss). The random jitter row judges nominal parts, and this stands in `signoff/pending` as
offset-jitter, with no mend tried yet.

The ring's impulse sensitivity is linear in the kick's size: kicks of 0.5 fC gave the same rms ISF
as kicks of 1 fC within 0.3% (runs isf-tt4 and isf-lin-tt, schematic). The estimate leaves out the
ring's own noise reaching VP-VN through the regulator and the gate-current noise of the next stage.

### Mismatch

The mismatch bench (`python3 -m mallard.mismatch`) gives every transistor of mr_pfd, mr_cp, mr_lf
and mr_buf its own threshold offset of 15 mV sigma, seeds 1 to 16. At every corner it reads the
static phase error from the charge bench's circuit at code 0 (the least current against the same
offsets) and vd of -0.2, 0 and +0.2 V, and at tt the duty cycle of the buffer at the ÷15 lock
point, which only the typical corner's stretch row reads. Every case starts with the detector held
in its reset overlap while the operating point is solved, so up and dn are high and the pump's
common-mode loop is closed from the start (note on the mismatch bench's start). Truncation error
sets the charge runs' steps, at most 10 ps with a charge tolerance of 1e-18 C; against fixed 0.5 ps
steps this lies within 0.13 ps for every seed that meets the row, where the fixed 1 ps steps used
before lay up to 0.58 ps off, and the bench's CPU fell from 91.8 minutes in CI-17 to 42.8 in CI-19.

Fifteen of the sixteen seeds stay within -18.0 and +23.3 ps at every corner in CI-19 and CI-20.
Seed 5 falls outside ±40 ps at each, at +97.1 ps at tt, +201.2 ps at ss_cold and +42.1 ps at ff_hot
(CI-19 and CI-20, schematic; +97.3, +226.5 and +43.2 ps at 1 ps steps), where a dump follower of mr_cp loses its dump,
because its tail carries half the pump current against the difference between the p and n sources
of its side. Three attempts at the followers are recorded in the note on the pump's dump followers
under mismatch. With the chosen one (tails at twice the source current in four units, 57 uW more
pump power at code 15) every seed lies within -12.3 and +31.8 ps at tt on a copy. It is not in
mr_cp yet, because it needs whole runs at both wire loads. Before the start was held, seeds 4, 8
and 16 also fell outside, since they started with up and dn low and the common-mode loop open. The
duty cycle spreads 1.0% rms, and seeds 6 and 16 fall outside the stretch row's 48 to 52% (note on
the buffer's duty cycle under mismatch).

### CI time

CI-33, the last whole run (`bash .ci/run` on a clean clone of commit 9f804b4 with an empty HOME),
took 64 minutes (3823 s) of wall time on 8 cores and ended SIGNOFF OPEN with the faults 4 of 4
caught and 62 of 67 spec items passed. The machine's yardstick, the bias bench at tt alone, took
16.5 s there, so CI-33 stands for about 46 minutes at 12 s, against the 45 allowed, and for about
112 minutes on the slowest machine of this kind seen (29 s), under CI's 120. The spec check took
54 minutes (3228 s) and the faults 9 (520 s). Nothing else ran on the machine but a few seconds
of reading CI-32's logs. CI-32, an earlier whole run of the same commit, gave the same 70 figures,
took 3851 s and read 25.7 s on the yardstick, so one yardstick reading does not tell the host's
speed well (note on CI time).

Every command bench's ngspice runs take only cores that no other run holds, the loop bench's first
(`mallard/cores.py`), and each run writes a progress line to its bench's log as it starts and ends.
The CPU below is each process's own, from the kernel's accounting, generated by
`python3 -m mallard.cputable` from CI-33's folders: the configuration, the faults, and the longest
wall time of one run of each bench against its allowance.

| Bench | tt | ss_cold | ff_hot | All |
|---|---|---|---|---|
| loop | 52.0 | 52.0 | 48.5 | 152.5 |
| ripple | 11.4 | 27.3 | 13.3 | 51.9 |
| vco | 9.0 | 17.7 | 18.5 | 45.2 |
| model | 14.9 | 14.1 | 12.7 | 41.6 |
| mismatch | 17.0 | 11.7 | 10.1 | 38.8 |
| band_hold | 8.1 | 7.5 | 8.2 | 23.8 |
| startup | 3.3 | 3.3 | 6.7 | 13.3 |
| charge | 3.1 | 3.1 | 3.0 | 9.3 |
| flow | 8.7 |  |  | 8.7 |
| buf | 2.3 | 2.5 | 2.7 | 7.5 |
| div | 2.1 | 2.3 | 2.2 | 6.7 |
| lf | 2.1 | 2.1 | 1.9 | 6.1 |
| cnt | 1.6 | 1.7 | 1.8 | 5.1 |
| spread | 3.2 |  |  | 3.2 |
| pfd | 0.9 | 0.8 | 0.8 | 2.4 |
| rearm | 0.6 | 0.6 | 0.6 | 1.8 |
| pump | 0.5 | 0.6 | 0.4 | 1.5 |
| bias | 0.3 | 0.3 | 0.3 | 0.8 |
| logic | 0.5 |  |  | 0.5 |
| all | 141.7 | 147.4 | 131.6 | 420.7 |

| Bench | tt | ss_cold | ff_hot | All |
|---|---|---|---|---|
| fault filter_zero_resistor | 10.2 | 10.9 | 9.9 | 31.1 |
| fault flow_hold_uncertainty_unit | 7.7 |  |  | 7.7 |
| fault pfd_reset_delay_cell | 0.9 | 0.9 | 0.9 | 2.7 |
| fault band_search_farther | 0.5 |  |  | 0.5 |
| all | 19.3 | 11.9 | 10.8 | 42.0 |

| Bench | Longest run (min) | Allowance (min) | Ratio |
|---|---|---|---|
| model | 35.7 | 240 | 6.7 |
| loop | 23.1 | 150 | 6.5 |
| ripple | 23.0 | 180 | 7.8 |
| mismatch | 8.5 | 120 | 14.1 |
| flow | 7.6 | 45 | 5.9 |
| band_hold | 7.2 | 60 | 8.4 |
| vco | 5.3 | 60 | 11.4 |
| startup | 3.5 | 45 | 12.9 |
| charge | 3.1 | 30 | 9.6 |
| spread | 2.9 | 60 | 20.5 |
| div | 2.4 | 30 | 12.7 |
| lf | 2.1 | 30 | 14.1 |
| cnt | 1.8 | 30 | 16.9 |
| buf | 1.4 | 30 | 21.8 |
| rearm | 0.6 | 30 | 47.0 |
| logic | 0.6 | 30 | 47.9 |
| pump | 0.6 | 30 | 49.8 |
| pfd | 0.5 | 30 | 65.9 |
| bias | 0.3 | 30 | 109.6 |

A bench's longest run includes the time its ngspice runs waited for a core. The model bench's runs
wait behind the loop, mismatch and ripple benches' runs before their first one starts (3 to 25
minutes in CI-33), which makes its longest run (35.7 minutes here, about 26 at 12 s). No single
ngspice run took longer than 9.1 minutes from its start to its end in CI-33 (cycles_lag of the loop
bench at ss_cold, 8.7 CPU minutes), read from the progress lines.

The 45 minutes, the single run's 18 and CI's CPU stay open in `signoff/pending`, with the attempts of the
note on CI time. The doubled-wire configuration stays outside CI as `make wire2`, since both
configurations together would take about twice CI's time.

## Tools

The project needs these on the PATH: `ngspice` (45), Icarus Verilog (`iverilog` and `vvp`, 13),
`yosys` with its built-in `read_slang`, `make`, `patch`, `python3` with pip, and `signoff`, the sign-off
command of this design flow (`signoff help`). Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the open list in
`signoff/pending`. Python packages are pinned in `requirements.txt` and installed by the make
targets.

Two commands do all the set-up on a fresh machine:

```
make loop     # the closed loop at tt, with its figures
make test     # the tests of the measurement code and the model, the planted mutations that they must catch, then the logic's synthesis and testbenches
```

`make loop` prints its figures only when it ends, after about ten minutes. While it runs, each
ngspice run writes a line as it starts and as it ends, with its name, corner and CPU, to the bench's
log: `grep progress build/signoff/mallard.sim.loop/spec/loop/tt/command.log` (any bench: its
`command.log`, or for a deck bench `run.log`, under `build/signoff/mallard.sim.BENCH/spec/BENCH/`
and the corner's folder; a whole run's under `build/signoff/mallard/`).

Other targets: `make bench BENCH=vco CORNER=ss_cold` runs one bench at one corner,
`make signoff` runs every check, `make loop-full` runs the whole loop on transistors at tt
(long, kept out of CI), and `make grid` runs the regulator at the extremes of every range with
`make grid-table RUN=name` printing its table (outside CI; note on the regulator's grid). `.ci/run` is what CI runs on every landing.

## Layout

| Path | Contents |
|---|---|
| `analog/` | one subcircuit a block (`mr_pfd` ... `mr_cnt`), `mr_pll` that connects them, wire scale |
| `rtl/` | the control logic in SystemVerilog, its make fragment and the generator of its trim table |
| `dev/` | development decks that no configuration runs (the ring alone on ideal rails) |
| `bench/` | block and closed-loop benches; `bench/behav/` holds the behavioural models, `bench/logic/` the reset test and the cocotb cases |
| `mallard/` | the loop, model, logic, ripple, band-hold, spread and mismatch benches, the loop model and the block measurements behind it, the ring's ISF, the blocks' noise and the jitter estimate, the oscillator fit, the waveform measurements, the CPU table, the margin report, the table of the regulator's grid and the plots |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `wire2/` | the doubled-wire configuration, run by `make wire2` |
| `grid/` | the regulator's grid, 25 points at the extremes of every range, run by `make grid` |
| `doc/` | datasheet, jitter budget, margins at doubled wire load, crossings, design review table, design notes and plots |
| `tests/` | pytest tests of the measurement code and the model, the logic's sequence testbench (`tests/logic/`), case figures (`tests/cases/`), planted faults (`tests/faults/`), and mutations of the measurement code that some test must catch (`tests/mutations/`, applied to copies by `tests/mutations.py`) |
