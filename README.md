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

Every figure below comes from the schematic (no layout is drawn yet). They were made by one
whole sign-off run, `bash .ci/run` on a clean clone on 2026-12-21 (run "CI-7"), except where a row
names another run. Every figure that CI-4 and CI-5 also gave came out unchanged. The range rows run
at -40 and 125 °C at every corner, and the table gives the worse of the two. The loop figures come
from the loop bench at each corner: a settling run at each of the ratios 14, 15 and 16, whose ring,
buffer, divider and counter are one model fitted at that corner, and two transistor runs at ÷15
that hold every block as transistors for ten reference cycles (see "Loop bench" below). The model
figures come from the loop model with the blocks measured at each corner (see "Loop model"), and
the logic figures from the logic bench and the flow, which have no process corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Lowest band, lowest frequency (GHz) | at most 4.3 | 3.532 | 3.251 | 3.820 |
| Highest band, highest frequency (GHz) | at least 5.2 | 6.385 | 5.859 | 6.919 |
| Overlap of adjacent bands (%) | at least 3 | 10.2 | 11.7 | 8.4 |
| Ring frequency change, 1% ripple on VDD, worst of DC, 1 and 10 MHz (%) | at most 0.2 | 0.075 | 0.098 | 0.060 |
| Ring frequency change, 1% ripple on ground, worst of DC, 1 and 10 MHz (%) | at most 0.2 | 0.123 | 0.100 | 0.084 |
| Lock, ratios 14, 15 and 16 | 1 | 1 | 1 | 1 |
| Static phase error, worst ratio (ps) | -40 to 40 | -2.72 | -3.28 | -1.78 |
| Reference spur, worst ratio (dBc) | at most -32 | -104.5 | -105.5 | -114.5 |
| Supply power in lock (mW) | at most 12 | 0.766 | | |
| Model against the settling run on a 50 ps step, worst ratio (%) | at most 20 | 5.6 | 6.5 | 3.8 |
| Loop bandwidth after trim, ratios 14 to 16 (MHz) | 6 to 12 | 7.16 to 7.69 | 7.80 to 7.85 | 8.60 to 8.80 |
| Phase margin after trim, worst ratio (deg) | at least 50 | 62.7 | 61.0 | 60.4 |
| Cold start to under 10 ps, worst ratio (us) | at most 3 | 2.13 | 2.56 | 2.04 |
| Failed checks of the logic bench, 49 cases | 0 | 0 | | |
| Outputs unknown after reset | 0 | 0 | | |
| Setup slack of the routed logic, slow and fast (ns) | at least 0 | 1.094, 1.304 | | |
| Hold slack of the routed logic, slow and fast (ns) | at least 0 | 0.072, 0.009 | | |
| Router violations | 0 | 0 | | |

At every corner the transistor runs counted exactly 15 ring cycles in each fb period, and the
control moved further up with fb 50 ps late than with fb 50 ps early, which is the right sign. The
random jitter and mismatch rows are not measured, because the ISF and .noise estimate and the
mismatch bench are not built yet. They stand in `signoff/pending` with every other open item.

Each of the three planted faults is caught by the sign-off run (CI-7): the band search keeping the
farther band fails 52 checks of the logic bench, the filter's zero resistors at a tenth of their
value drop the phase margin to 7.0° at tt, 11.5° at ss_cold and 9.2° at ff_hot, and a hold
uncertainty written in ns in the flow's own constraints leaves the routed logic with -0.024 and
-0.040 ns of hold slack at the slow and fast corners.

The project's own rows hold the fixes of the design review (see `doc/design_review.rst`):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Headroom, smaller of vdd - VP and VN at vd = ±0.2 V, -40 and 125 °C (mV) | at least 80 | 113.2 | 116.3 | 111.9 |
| Ripple at ss, 125 °C and vd = +0.2 V, VDD, DC and 10 MHz (%) | at most 0.2 | | 0.183 | |
| Ripple at ss, 125 °C and vd = +0.2 V, ground, DC and 10 MHz (%) | at most 0.2 | | 0.218, not met | |
| Band hold from one end of -40 to 125 °C to the other, share of a band's span | at least 0 | 0.231 | 0.350 | 0.307 |
| Three sigma of ring frequency from VP-VN mismatch (%) | at most 11 | 101, not met | | |
| Start-up of V0 and ring from discharged nodes | 1 | 1 | 1 | 1 |
| V0 settling after enable (ns) | at most 100 | 43.7 | 58.7 | 22.9 |
| V0 coupling from either rail, DC to 10 MHz (V/V) | at most 0.05 | 0.0008 | 0.0007 | 0.0021 |
| Detector reset delay, -40 and 125 °C (ps) | at least 25 | 33.2 | 41.4 | 27.6 |
| Narrower detector pulse, -40 and 125 °C (ps) | at least 25 | 43.9 | 54.6 | 36.5 |
| Static phase error from detector and pump charge, vd = -0.2 to 0.2 V, codes 0 and 15 (ps) | -16 to 16 | ±3.39 | ±3.31 | ±3.87 |
| Largest pump trim step (%) | at most 6 | 5.97 | 5.98 | 5.96 |
| Pump current, code 15 over code 0 | at least 2.4 | 2.385, not met | 2.389, not met | 2.378, not met |
| Pump output common mode error (mV) | at most 10 | 3.5 | 4.2 | 1.5 |
| Pump common-mode step overshoot, code 15 (%) | at most 10 | 1.8 | 1.6 | 1.2 |
| Divider recovery from the slowest state, each ratio, 12.5 GHz (clocks) | at most 16 | 10 | 10 | 10 |
| Divider period error (clocks) | at most 0.05 | 0.006 | 0.006 | 0.005 |
| Buffer duty cycle at 4.375 and 5.0 GHz, -40 and 125 °C (%) | 49 to 51 | 49.6 to 50.2 | 49.2 to 50.4 | 49.6 to 50.2 |
| Buffer slowest 20 to 80% edge (ps) | at most 15 | 11.0 | 13.3 | 9.3 |
| Counter errors, reset and unsettled bits | 0 | 0 | 0 | 0 |
| Filter preset settling (ns) | at most 50 | 26.3 | 41.1 | 16.7 |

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

Addresses not listed read as 0 and ignore writes.

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | control | 0 | RW | 1 | enable the sequence (0 returns to idle with `en` low) |
| | | 1 | W | | recalibrate: restart at the band search, clear `lol` (self-clearing, reads 0) |
| | | 2 | RW | 0 | auto recalibrate on loss of lock |
| | | 3 | W | | clear `lol` (self-clearing, reads 0) |
| 0x1 | ratio | 1:0 | RW | 1 | `nsel`, 0 for ÷14, 1 for ÷15, 2 for ÷16 (a write of 3 is kept as 2) |
| 0x2 | band override | 7 | RW | 0 | drive `band` from bits 2:0 and skip the band search |
| | | 2:0 | RW | 0 | band |
| 0x3 | icp override | 7 | RW | 0 | drive `icp` from bits 3:0 and skip the trim |
| | | 3:0 | RW | 8 | pump code |
| 0x4 | preset override | 7 | RW | 0 | after calibration, hold the preset at the tap in bits 2:0 instead of releasing |
| | | 2:0 | RW | 0 | tap |
| 0x5 | status | 0 | R | 0 | `locked` |
| | | 1 | R | 0 | `lol` |
| | | 2 | R | 0 | `cal_fail` |
| | | 3 | R | 0 | `trim_limit` |
| | | 7:4 | R | 0 | sequencer state |
| 0x6 | trim | 6:4 | R | 0 | band in use |
| | | 3:0 | R | 8 | pump code in use |
| 0x7 | gain | 7:0 | R | 0 | D, bits 7:0 |
| 0x8 | gain high | 1:0 | R | 0 | D, bits 9:8 |
| | | 7:5 | R | 0 | release tap |
| 0x9 | fb count | 7:0 | R | 0 | fb edges in the last lock window |

The sequencer states in the status register are:

| Code | State | Outputs |
|---|---|---|
| 0 | idle | `en`, `preset` and `rstb` low |
| 1 | bias | `en` high, preset at tap 3 |
| 2 | band search | count windows at taps 3 and 4 |
| 3, 4 | Kvco | count windows at taps 0 and 7 |
| 5 | trim | preset at tap 7 |
| 6 | place | preset at the release tap |
| 7 | run | `preset` low, `rstb` high, lock detector on |
| 8 | hold | preset override tap, `rstb` high, lock detector off |
| 9 | fail | `cal_fail`, preset at the end tap (or the override tap), `rstb` low |

The band and icp overrides act on the outputs at once. The preset override only takes over once
calibration has finished, so that the counts are still taken at the sequencer's own taps. Setting
it in run moves to hold, and clearing it in hold releases the loop again. A ratio change takes
effect at the next calibration, so it should be followed by a recalibrate.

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
take about twice CI-7's time (see below), past the time that CI allows. It runs whole as
`make wire2`, and `make margins` then writes `doc/wire_margins.md` from the two runs' reports, each
row's figure and margin at both wire loads at every corner. It has not been run whole yet, so the
margin report and the wire-2 column of the results are still open (`signoff/pending`).

### CI time

CI-7, the final whole run, took 66 minutes of wall time on 8 cores, against the 35 minutes
aimed at and the 80 allowed with both configurations. The table gives the CPU minutes of every
bench and corner in CI-7, generated by `python3 -m mallard.cputable` from the run's logs: ngspice's
own CPU for the analog benches, the flow's CPU as its bench notes it, and the logic bench's whole
CPU. The three planted faults then took 6.7 more minutes of wall time and 28.5 CPU
minutes (the model bench again at each corner, the flow and the logic bench). CPU per run moves
between whole runs, by up to about twice for the same runs (note on CI time), so the table reads
high against a quiet machine.

| Bench | tt | ss_cold | ff_hot | All |
|---|---|---|---|---|
| loop | 65.5 | 68.2 | 62.5 | 196.3 |
| ripple | 28.5 | 35.8 | 29.6 | 93.9 |
| vco | 10.9 | 10.4 | 11.5 | 32.9 |
| band_hold | 9.8 | 9.2 | 9.6 | 28.5 |
| model | 7.1 | 7.5 | 7.1 | 21.7 |
| startup | 6.6 | 6.1 | 4.2 | 16.9 |
| flow | 10.9 |  |  | 10.9 |
| lf | 3.3 | 3.5 | 3.4 | 10.2 |
| buf | 1.9 | 1.7 | 2.0 | 5.6 |
| cnt | 1.8 | 1.6 | 1.5 | 5.0 |
| spread | 4.6 |  |  | 4.6 |
| pfd | 1.0 | 1.0 | 0.9 | 2.9 |
| charge | 0.9 | 0.8 | 0.8 | 2.6 |
| pump | 0.6 | 1.1 | 0.8 | 2.5 |
| div | 0.4 | 0.5 | 0.5 | 1.4 |
| bias | 0.5 | 0.4 | 0.3 | 1.2 |
| logic | 0.9 |  |  | 0.9 |
| all | 155.3 | 148.0 | 134.7 | 438.0 |

The longest single ngspice runs are the ripple bench's 1 MHz cases (up to 11.0 minutes a rail)
and the loop bench's settling and transistor runs (up to 10.3 minutes). Within the loop bench, the
settling runs take 28 to 32 minutes of CPU a corner, the transistor runs 23 to 24, the vco fit
about 8.3 and the block measurements for the model 3 to 4.

The projection below adds what is still to come, at CI-7's rates. The figures for parts that do
not exist yet are estimates from their planned runs, not measurements.

| Part still to come | Runs | CPU minutes, estimated |
|---|---|---|
| ISF of the ring and .noise of regulator, references and pump, in the model bench | 3 corners | 30 |
| Mismatch bench of detector, pump and buffer over 16 seeds | 16 at tt | 30 |
| Second circuit fault, on a short bench | 3 corners | 5 |
| One configuration in all, with its faults | | about 530 |
| Doubled-wire configuration, everything but the faults again | | about 500 |

One configuration then needs about 73 minutes of wall time on 8 cores, and both together about
twice that, past the 80 minutes allowed. The doubled-wire configuration therefore
stays outside CI as `make wire2`. The 35 minutes aimed at stay open in `signoff/pending`.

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
| `mallard/` | the loop, model, logic, ripple, band-hold and spread benches, the loop model and the block measurements behind it, the oscillator fit, the waveform measurements, the CPU table and the plots |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | design review table, design notes and plots |
| `tests/` | pytest tests of the measurement code and the model, the logic's sequence testbench (`tests/logic/`), case figures (`tests/cases/`) and planted faults (`tests/faults/`) |
