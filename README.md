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
blocks measured on the schematic. They were made by one whole sign-off run, `bash .ci/run` on a
clean clone on 2026-12-21 (run "CI-8", commit bee1bb6), except where a row names another run.
Every figure that CI-7 also gave came out exactly as in CI-7. The wire-2 column is the worst corner
of run W2-1 of the doubled-wire configuration (see "Doubled wire loads"), and
`doc/wire_margins.md` gives every row at every corner at both wire loads. The range rows run at
-40 and 125 °C at every corner, and the table gives the worse of the two. The loop figures come
from the loop bench at each corner: a settling run at each of the ratios 14, 15 and 16, whose ring,
buffer, divider and counter are one model fitted at that corner, and two transistor runs at ÷15
that hold every block as transistors for ten reference cycles (see "Loop bench" below). The model
figures come from the loop model with the blocks measured at each corner (see "Loop model"), and
the logic figures from the logic bench and the flow, which have no process corner.

| Row | Limit | tt | ss_cold | ff_hot | Wire 2 |
|---|---|---|---|---|---|
| Lowest band, lowest frequency (GHz) | at most 4.3 | 3.532 | 3.251 | 3.820 | 3.800 |
| Highest band, highest frequency (GHz) | at least 5.2 | 6.385 | 5.859 | 6.919 | 5.697 |
| Overlap of adjacent bands (%) | at least 3 | 10.2 | 11.7 | 8.4 | 8.8 |
| Ring frequency change, 1% ripple on VDD, worst of DC, 1 and 10 MHz (%) | at most 0.2 | 0.075 | 0.098 | 0.060 | 0.108 |
| Ring frequency change, 1% ripple on ground, worst of DC, 1 and 10 MHz (%) | at most 0.2 | 0.123 | 0.100 | 0.084 | 0.128 |
| Lock, ratios 14, 15 and 16 | 1 | 1 | 1 | 1 | 1 |
| Static phase error, worst ratio (ps) | -40 to 40 | -2.72 | -3.28 | -1.78 | -3.05 |
| Reference spur, worst ratio (dBc) | at most -32 | -104.5 | -105.5 | -114.5 | -103.8 |
| Supply power in lock (mW) | at most 12 | 0.766 | | | 0.780 |
| Model against the settling run on a 50 ps step, worst ratio (%) | at most 20 | 5.6 | 6.5 | 3.8 | 5.7 |
| Loop bandwidth after trim, ratios 14 to 16 (MHz) | 6 to 12 | 7.16 to 7.69 | 7.80 to 7.85 | 8.60 to 8.80 | 7.51 to 8.78 |
| Phase margin after trim, worst ratio (deg) | at least 50 | 62.7 | 61.0 | 60.4 | 60.4 |
| Cold start to under 10 ps, worst ratio (us) | at most 3 | 2.13 | 2.56 | 2.04 | 2.59 |
| Random jitter, 1 to 156 MHz, worst ratio, an estimate (ps rms) | at most 5 | 6.32, not met | 6.89, not met | 6.47, not met | not run |
| Static phase error over 16 mismatch seeds, vd = -0.2 to 0.2 V (ps) | -40 to 40 | -57.0 to +167.7, not met | | | not run |
| Output duty cycle over 16 mismatch seeds, stretch (%) | 48 to 52 | 47.18 to 52.57, not met | | | not run |
| Failed checks of the logic bench, 49 cases | 0 | 0 | | | 0 |
| Outputs unknown after reset | 0 | 0 | | | 0 |
| Setup slack of the routed logic, slow and fast (ns) | at least 0 | 1.094, 1.304 | | | same |
| Hold slack of the routed logic, slow and fast (ns) | at least 0 | 0.072, 0.009 | | | same |
| Router violations | 0 | 0 | | | 0 |

At every corner the transistor runs counted exactly 15 ring cycles in each fb period, and the
control moved further up with fb 50 ps late than with fb 50 ps early, which is the right sign.
Random jitter misses at every corner, mostly from the regulator and V0 (see "Random jitter"), and
the mismatch bench finds four seeds outside ±40 ps (see "Mismatch"). Both stand in
`signoff/pending` with every other open item.

Each of the four planted faults is caught by the sign-off run (CI-8): the band search keeping the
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
hardly follows temperature (about 0.36 V), so it now runs 0.8 to 2.5% faster at 125 °C than at
-40 °C, where it ran 13.7% slower before.

Three rows are not met. The pump's span needs 1.06^15 = 2.397 from 15 trim steps of at most 6%,
just under 2.4. V0's mismatch moves the ring's frequency by about ten times what the range's
spare allows, and three recorded attempts at a lower-offset reference were not kept (note on the
spread of VP-VN). A 1% step on ground at ss, 125 °C and the top of the control moves the ring by
0.218% (note on ripple at the headroom's worst point).

![Tuning of every band at tt, at -40 and 125 C](doc/plots/tuning.png)

![Settling run at tt](doc/plots/lock.png)

![Whole loop on transistors at tt](doc/plots/lock-full.png)

![Control logic routed on ASAP7 by the stock flow](doc/plots/logic_layout.png)

The whole loop on transistors at tt (`make loop-full`, run loop-full-tt on 2026-12-21, schematic)
settled from a 50 ps step in 0.45 us with a static phase error of -4.46 ps, a reference spur of
-83.0 dBc, 15 clkp cycles in every one of its 141 fb periods and 0.767 mW. It took 130 minutes of
CPU, so it stays outside CI (see the note on the whole loop).

The plots are generated by `python3 -m mallard.plots` (the `make plots` target) from the vco and
loop folders of CI-4 and from run loop-full-tt, and the layout by `flow/plot_layout.py` from the
flow's final GDS in run flow-1.

### Loop bench

The loop bench (`python3 -m mallard.loop`) first steps regulator, bias and ring through every
band at vd = 0, picks for each ratio the band whose middle lies nearest the target, and fits the
model of ring and divider over that band. The settling runs then start at the lock voltage of
each ratio with a 50 ps phase step and run 0.45 us, and the loop counts as settled when the phase
error of the last 24 reference cycles spreads by less than 2 ps. The model runs at the fb rate,
so the settling run steps by its own edges rather than at the ring's rate. The two transistor
runs start at ÷15 from the same lock voltage with fb 50 ps late and 50 ps early. Up to four
ngspice runs go on side by side. The run that made each printed figure is named in the bench's
log.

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

In CI-8 the estimate is 6.14 to 6.89 ps over the corners and ratios, against 5 ps, worst at
ss_cold and ÷16. The regulator and V0 give 6.47 ps of that worst case, the ring's own devices 2.26 ps
(thermal) and 0.36 ps (flicker), the filter resistors 0.63 ps, and the pump, the reference path with
detector and divider, and the buffer 0.13, 0.11 and 0.08 ps (`doc/jitter_budget.md`). The regulator
and V0 put 8 to 21 nV/rtHz on VP-VN from 1 to 10 MHz, where the plan allows 4 nV/rtHz, and the ring
takes VP-VN at its raw gain of about 25 GHz/V, twelve times the loop's Kvco from vd. The loop's
crossover near 4.6 MHz corrects little of it above 3 MHz. The note on random jitter and the
regulator's noise gives the cause and three attempts made on a copy of the project. The chosen one
scales the regulator's amplifiers as parallel copies (three times on the vn side, twice on the vp
side), doubles the sense divider and filters the bias of the vd pairs' tails, for about 0.19 mW
more at tt. It brings the estimate to 4.31 ps at ss_cold, 3.91 ps at tt and 3.56 ps at ff_hot
(runs rn-a3c-ss, rn-a3c-tt and rn-a3c-ff, schematic) with the rows at risk still met, but it is not
in mr_reg yet. It needs the model bench's regulator step held 15 ns in place of 10 (note on the
regulator step window) and whole runs at both wire loads.

The ring's impulse sensitivity is linear in the kick's size: kicks of 0.5 fC gave the same rms ISF
as kicks of 1 fC within 0.3% (runs isf-tt4 and isf-lin-tt, schematic). The estimate leaves out the
ring's own noise reaching VP-VN through the regulator and the gate-current noise of the next stage.

### Mismatch

The mismatch bench (`python3 -m mallard.mismatch`) gives every transistor of mr_pfd, mr_cp, mr_lf
and mr_buf its own threshold offset of 15 mV sigma, seeds 1 to 16, at tt. It reads the static phase
error from the charge bench's circuit at code 0 (the least current against the same offsets) and
vd of -0.2, 0 and +0.2 V, and the duty cycle of the buffer at the ÷15 lock point.

In CI-8 twelve of the sixteen seeds stay within -27.6 and +24.7 ps, about 10 ps rms at each vd,
and seeds 4, 5, 8 and 16 fall outside ±40 ps, up to +167.7 ps (seed 4, vd = +0.2 V). Seeds 4, 8
and 16 start from an operating point with up and dn low, so the pump's common-mode loop is open and
the pump has not settled within the run. A version of the bench that starts every case with the
detector just past both edges, so that the loop is closed from the start, was run on a copy
(note on the mismatch bench's start). It leaves only seed 5 out, at +97.3 ps, where a dump follower
of mr_cp loses its dump, because its tail carries half the pump current against the difference
between the p and n sources of its side. Three attempts at the followers are recorded in the note
on the pump's dump followers under mismatch. With the chosen one (tails at twice the source current
in four units, 57 uW more pump power at code 15) and the locked start, every seed lies within -12.3
and +31.8 ps on the copy. Neither change is in the project yet, because each needs a whole run
(and the pump's, a doubled-wire run too). The duty cycle spreads 1.0% rms, and seeds 6 and 16 fall
outside the stretch row's 48 to 52% (note on the buffer's duty cycle under mismatch).

### CI time

CI-9, the final whole run (`bash .ci/run` on a clean clone of commit 63c5b7f with an empty HOME),
took 44 minutes (2654 s) of wall time on 8 cores, against the 35 minutes aimed at and the 80
allowed, and ended SIGNOFF OPEN. Its worst figure of every row at every corner matches CI-8's to four digits (doc/wire_margins.md), so the figures above name CI-8.
CI-8 took 54 minutes and CI-7, with less to run, 66 minutes on the same kind of machine, so wall
time moves with the machine by about as much as the new benches added. The table gives the CPU
minutes of every bench and corner in CI-9, generated by `python3 -m mallard.cputable` from the
run's logs: ngspice's own CPU for the analog benches (a command bench's own total where it notes
one), the flow's CPU as its bench notes it, and the logic bench's whole CPU, 269.6 minutes in all.
The four planted faults then took 8.2 more minutes of wall time (the model bench again at each
corner, the detector bench, the flow and the logic bench). CPU per run moves between whole runs by
up to about twice for the same runs (note on CI time).

| Bench | tt | ss_cold | ff_hot | All |
|---|---|---|---|---|
| loop | 34.3 | 35.5 | 32.5 | 102.3 |
| ripple | 14.4 | 18.8 | 15.2 | 48.3 |
| mismatch | 27.6 |  |  | 27.6 |
| model | 7.9 | 8.7 | 7.7 | 24.3 |
| vco | 5.4 | 5.3 | 5.6 | 16.2 |
| band_hold | 5.3 | 5.1 | 5.5 | 15.9 |
| startup | 2.9 | 2.8 | 2.7 | 8.4 |
| flow | 6.6 |  |  | 6.6 |
| lf | 1.6 | 1.6 | 1.5 | 4.7 |
| buf | 1.0 | 1.1 | 1.0 | 3.1 |
| cnt | 0.8 | 0.8 | 0.8 | 2.4 |
| spread | 2.4 |  |  | 2.4 |
| pfd | 0.7 | 0.8 | 0.8 | 2.3 |
| pump | 0.5 | 0.6 | 0.4 | 1.5 |
| charge | 0.5 | 0.5 | 0.5 | 1.5 |
| div | 0.3 | 0.3 | 0.2 | 0.8 |
| bias | 0.2 | 0.3 | 0.2 | 0.8 |
| logic | 0.5 |  |  | 0.5 |
| all | 113.0 | 82.1 | 74.5 | 269.6 |

The longest single runs are the loop bench's settling and transistor runs and the ripple bench's
1 MHz cases. The mismatch bench, new in CI-8, took 29.6 minutes of CPU at tt there, three times what was
projected. Its 48 detector and pump cases took 25.4 minutes of that and its 16 buffer runs 4.2, and
it runs its seeds two at a time beside the loop bench. The ISF and `.noise`
runs add about 4 minutes a corner to the model bench.

Everything of the specification now runs in CI. The doubled-wire configuration needs about as
much again (run W2-1 took 68 minutes on a shared machine), so both together would take about twice
CI-8's time, past the 80 minutes allowed. It therefore stays outside CI as `make wire2`, run at each
landing that changes a circuit. The 35 minutes aimed at stay open in `signoff/pending`.

## Tools

The project needs these on the PATH: `ngspice` (45), Icarus Verilog (`iverilog` and `vvp`, 13),
`yosys` with its built-in `read_slang`, `make`, `python3` with pip, and `signoff`, the sign-off
command of this design flow (`signoff help`). Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the open list in
`signoff/pending`. Python packages are pinned in `requirements.txt` and installed by the make
targets.

Two commands do all the set-up on a fresh machine:

```
make loop     # the closed loop at tt, with its figures
make test     # the tests of the measurement code and the model, then the logic's synthesis and testbenches
```

Other targets: `make bench BENCH=vco CORNER=ss_cold` runs one bench at one corner,
`make signoff` runs every check, and `make loop-full` runs the whole loop on transistors at tt
(long, kept out of CI). `.ci/run` is what CI runs on every landing.

## Layout

| Path | Contents |
|---|---|
| `analog/` | one subcircuit a block (`mr_pfd` ... `mr_cnt`), `mr_pll` that connects them, wire scale |
| `rtl/` | the control logic in SystemVerilog, its make fragment and the generator of its trim table |
| `bench/` | block and closed-loop benches; `bench/behav/` holds the behavioural models, `bench/logic/` the reset test and the cocotb cases |
| `mallard/` | the loop, model, logic, ripple, band-hold, spread and mismatch benches, the loop model and the block measurements behind it, the ring's ISF, the blocks' noise and the jitter estimate, the oscillator fit, the waveform measurements, the CPU table, the margin report and the plots |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `wire2/` | the doubled-wire configuration, run by `make wire2` |
| `doc/` | datasheet, jitter budget, margins at doubled wire load, crossings, design review table, design notes and plots |
| `tests/` | pytest tests of the measurement code and the model, the logic's sequence testbench (`tests/logic/`), case figures (`tests/cases/`) and planted faults (`tests/faults/`) |
