# mallard-ring datasheet

Mallard-ring is an integer-N ring PLL that makes the half-rate transmit clock of a forwarded-clock
die-to-die PHY, 4.375, 4.6875 or 5.0 GHz from a 312.5 MHz reference, on ASAP7 at 0.7 V. Its ring
is tuned through its supply: the loop filter's differential output sets both virtual rails of a
three-stage inverter ring, VP through a PMOS pass device and VN through an NMOS pass device, so
ground bounce is rejected as well as supply noise. A 3-bit bank of switched capacitors picks the
band, and control logic on the reference clock calibrates band and pump current after reset and
watches lock.

The IP is pre-layout. Every analog block is a hand-written SPICE subcircuit simulated in ngspice,
the control logic is synthesisable SystemVerilog, and the loop model is Python. Nothing analog is
drawn, so the doubled-wire configuration stands in for layout parasitics. The logic alone has been
placed and routed, by the stock ASAP7 flow.

```
 ref ─► PFD ─► CP (4b trim, CMFB) ─► split diff RC filter ─► vcp/vcn ─► regulator ─► VP/VN
         ▲                            ▲ preset taps psel[2:0]                        │
         │ fb                         │                                              ▼
         └── TSPC divider ÷14/15/16 ◄── buffer ◄─────────── ring (3 stages, 3b cap bands)
                        ▲                 │
  control logic ◄── cal counter (clk/2) ◄─┘    logic sets band, icp, psel, preset, nsel, win
```

## Pins

The analog macro is `mr_pll` (`analog/mr_pll.sp`) and the logic is `mr_ctrl` (`rtl/`). They
connect by name, except the logic's `cnt` bus, which takes the counter's `cnt0` to `cnt9`.

| Pin | Block | Direction | Function |
|---|---|---|---|
| vdd, vss | mr_pll | supply | 0.7 V ±5% and ground |
| ref | mr_pll | in | 312.5 MHz reference, full swing |
| clkp, clkn | mr_pll | out | differential output clock at N × 312.5 MHz, full swing |
| fb | mr_pll | out | divided clock, to the logic |
| en | mr_pll | in | enables references, pump and regulator |
| rstb | mr_pll | in | low holds the divider and counter in reset |
| band0 to band2 | mr_pll | in | ring band, 0 lowest |
| icp0 to icp3 | mr_pll | in | pump trim code, steps of about 6% |
| preset, psel0 to psel2 | mr_pll | in | drives the filter to one of eight ladder taps while high |
| nsel0, nsel1 | mr_pll | in | ratio, 0 for ÷14, 1 for ÷15, 2 for ÷16 |
| win, cnt0 to cnt9 | mr_pll | in, out | calibration counter of clk/2, counting while win is high |
| ref_clk, rst_n | mr_ctrl | in | the reference and an asynchronous active-low reset |
| reg_we, reg_addr[3:0], reg_wdata[7:0], reg_rdata[7:0] | mr_ctrl | in, out | register port on ref_clk |
| locked, lol, cal_fail, trim_limit | mr_ctrl | out | status, also in the status register |

## Operation

After reset the logic raises `en`, waits 0.10 µs for V0, and then calibrates. It searches the
band from clk/2 counts of 32 reference cycles at preset taps 3 and 4 and keeps the band whose two
counts sum nearest 32 N. It measures that band's gain from 64-cycle counts at taps 0 and 7 and sets
the pump code so that Icp × Kvco / N stays near its design value, which holds the bandwidth as the
ring's gain spreads. It then presets the filter to the tap nearest the lock point and releases the
loop. Lock is an exact count of 64 fb edges in each of four windows, and one count off sets the
sticky loss-of-lock flag `lol`. When no band holds the target, `cal_fail` is raised and the loop
stays open. The band, pump code and preset can each be overridden from the registers.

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

## Registers

Addresses not listed read as 0 and ignore writes. A ratio change takes effect at the next
calibration, so it should be followed by a recalibrate.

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

## Performance

Corners are tt (0.70 V, 25 °C, R and C nominal), ss_cold (0.665 V, −40 °C, R and C +20%) and
ff_hot (0.735 V, 125 °C, R and C −20%). The range rows also run at −40 and 125 °C at every
corner, and the table gives the worse. The source column says where each figure comes from:
"schematic" is the transistor netlist with estimated wire loads, "model" is the loop model with
blocks measured on the schematic at that corner, and "logic" is the RTL or the routed logic. Every
figure in the tt, ss_cold and ff_hot columns is from whole run CI-27 (commit 41b7991), the first on
the regulator whose vp amplifier keeps VP on its target over the whole operating space; every
figure that depends on the regulator moved from the runs before it, and the ripple rows' DC cases
are now read against a run without a step. The wire-2
column is from run W2-1 of the doubled-wire configuration (commit 0c09382), worst over its
corners, made on the circuits of CI-8, before the regulator's noise fix, its split pairs and loads,
the vp amplifier's mend and the ring's new band weights, so it describes the earlier circuits and
was not run again.

| Parameter | Limit | tt | ss_cold | ff_hot | Wire 2 | Source |
|---|---|---|---|---|---|---|
| Lowest frequency of band 0 (GHz) | at most 4.3 | 3.440 | 3.140 | 3.730 | 3.800 | schematic |
| Highest frequency of band 7 (GHz) | at least 5.2 | 7.242 | 6.623 | 7.867 | 5.697 | schematic |
| Overlap of adjacent bands (%) | at least 3 | 6.4 | 8.0 | 5.0 | 8.8 | schematic |
| Frequency change for 1% VDD ripple, DC to 10 MHz (%) | at most 0.2 | 0.038 | 0.044 | 0.030 | 0.108 | schematic |
| Frequency change for 1% ground ripple, DC to 10 MHz (%) | at most 0.2 | 0.011 | 0.018 | 0.021 | 0.128 | schematic |
| Lock at ÷14, ÷15 and ÷16 | locks | yes | yes | yes | yes | schematic |
| Static phase error, worst ratio (ps) | −40 to 40 | −2.40 | −3.20 | −1.90 | −3.05 | schematic |
| Reference spur, worst ratio (dBc) | at most −32 | −110.9 | −111.6 | −119.6 | −103.8 | schematic |
| Supply power in lock (mW) | at most 12 | 0.982 | | | 0.780 | schematic |
| Loop bandwidth after trim, closed-loop -3 dB of the phase transfer (MHz) | 6 to 12 | 7.68 to 8.16 | 6.89 to 7.68 | 8.62 to 9.14 | 7.51 to 8.78 | model |
| Phase margin after trim (°) | at least 50 | 62.3 | 61.7 | 60.5 | 60.4 | model |
| Cold start to under 10 ps (µs) | at most 3 | 2.26 | 2.16 | 2.02 | 2.59 | model |
| Random jitter, 1 to 156 MHz (ps rms), an estimate | at most 5 | 4.28 | 4.30 | 3.69 | not run | model |
| Model against the settling run on a 50 ps step (%) | at most 20 | 5.1 | 9.8 | 4.1 | 5.7 | model, schematic |
| Static phase error over 16 mismatch seeds (ps) | −40 to 40 | −15.4 to +97.1, not met | −18.0 to +201.2, not met | −17.5 to +42.1, not met | not run | schematic |
| Output duty cycle over 16 mismatch seeds (%), stretch | 48 to 52 | 47.18 to 52.57, not met | | | not run | schematic |
| Setup and hold slack of the routed logic, slow and fast (ns) | at least 0 | setup 1.094, 1.304; hold 0.072, 0.009 | | | same | logic |

The project's own rows hold each block to the figure that its design review finding names. The
same runs made them (CI-27 and W2-1, schematic; the wire-2 column is from the circuits before the
vp amplifier's mend, and its ripple rows from the old point).

| Row | Limit | tt | ss_cold | ff_hot | Wire 2 |
|---|---|---|---|---|---|
| Headroom, smaller of vdd - VP and VN at vd = ±0.2 V, -40 and 125 °C (mV) | at least 80 | 111.1 | 113.6 | 110.3 | 111.9 |
| Ripple at the grid's worst point (ss, 0.735 V, 125 °C, R and C ×1.2, vd = −0.2 V), VDD, DC and 10 MHz (%) | at most 0.2 | | 0.074 | | 0.174 |
| Ripple at the grid's worst point, ground, DC and 10 MHz (%) | at most 0.2 | | 0.081 | | 0.224, not met |
| Band hold from one end of -40 to 125 °C to the other, share of a band's span | at least 0 | 0.340 | 0.231 | 0.377 | 0.224 |
| Three sigma of ring frequency from VP-VN mismatch (%) | at most 11 | 84.1, not met | | | 102, not met |
| Start-up of V0 and ring from discharged nodes | 1 | 1 | 1 | 1 | 1 |
| Regulator's filter bypass after a 50 ns disable, share of its first hold | at least 0.9 | 1.000 | 1.000 | 1.000 | not run |
| V0 settling after enable (ns) | at most 100 | 62.1 | 79.6 | 33.4 | 58.9 |
| V0 coupling from either rail, DC to 10 MHz (V/V) | at most 0.05 | 0.0008 | 0.0007 | 0.0021 | 0.0021 |
| Detector reset delay, -40 and 125 °C (ps) | at least 25 | 33.2 | 41.4 | 27.6 | 32.9 |
| Narrower detector pulse, -40 and 125 °C (ps) | at least 25 | 43.9 | 54.6 | 36.5 | 42.9 |
| Static phase error from detector and pump charge, vd = -0.2 to 0.2 V, codes 0 and 15 (ps) | -16 to 16 | ±3.39 | ±3.31 | ±3.87 | ±4.60 |
| Largest pump trim step (%) | at most 6 | 5.97 | 5.98 | 5.96 | 5.98 |
| Pump current, code 15 over code 0 | at least 2.4 | 2.385, not met | 2.389, not met | 2.378, not met | 2.378, not met |
| Pump output common mode error (mV) | at most 10 | 3.5 | 4.2 | 1.5 | 4.2 |
| Pump common-mode step overshoot, code 15 (%) | at most 10 | 1.8 | 1.6 | 1.2 | 1.8 |
| Divider recovery from the slowest state, each ratio, 12.5 GHz (clocks) | at most 16 | 10 | 10 | 10 | 10 |
| Divider period error (clocks) | at most 0.05 | 0.006 | 0.006 | 0.005 | 0.006 |
| Buffer duty cycle at 4.375 and 5.0 GHz, -40 and 125 °C (%) | 49 to 51 | 49.6 to 50.2 | 49.2 to 50.4 | 49.6 to 50.2 | 49.0 to 50.4 |
| Buffer slowest 20 to 80% edge (ps) | at most 15 | 11.0 | 13.3 | 9.3 | 14.0 |
| Counter errors, reset and unsettled bits | 0 | 0 | 0 | 0 | 0 |
| Filter preset settling (ns) | at most 50 | 26.3 | 41.1 | 16.7 | 41.2 |

Offset parts, whose rails sit off by the allowances of `bench/allowances.toml` (30 mV on VP,
15 mV on VN), from the same run CI-27 (schematic):

| Row | Point | Limit | Figure |
|---|---|---|---|
| Three sigma of VP over 16 seeds (mV) | tt | at most 30 | 203.6, not met |
| Three sigma of VN over 16 seeds (mV) | tt | at most 15 | 99.2, not met |
| Highest frequency of band 7, swing low (GHz) | ss_cold, −40 °C | at least 5.2 | 5.216 |
| Overlap of adjacent bands, swing low (%) | ss_cold, −40 °C | at least 3 | 15.06 |
| Lowest frequency of band 0, swing high (GHz) | ff_hot, 125 °C | at most 4.3 | 4.189 |
| Overlap of adjacent bands, swing high (%) | ff_hot, 125 °C | at least 3 | 3.12 |
| Headroom, VP high and VN low (mV) | ss_cold, 125 °C, R and C ×0.8 | at least 80 | 91.2 |
| Headroom, VP high and VN low (mV) | ff, 0.665 V, 125 °C, R and C ×1.2 | at least 80 | 100.1 |
| Ground ripple at the grid's worst point, VP high (%) | ss, 0.735 V, 125 °C, R and C ×1.2, vd = −0.2 V | at most 0.2 | 0.070 |

Rows not met stand in the list of open items (`signoff/pending`) with their best figure: the
static phase error over mismatch, the spread rows above, and the pump's trim
span. The notes in `doc/notes/`
give each cause and the attempts made. The spur and static phase error come from the loop bench's settling runs, and lock also
from ten reference cycles on transistors at ÷15 (see the README's section on the loop bench).

## Jitter

Random jitter is an estimate, because ngspice's devices are silent in transient. Each block's
noise is taken from `.noise` at its bias points and the ring's from its impulse sensitivity
function (charge kicks on each ring node in one transient), shaped by the loop model at the corner
and integrated from 1 to 156 MHz. In run CI-27 the estimate is 3.57 to 4.30 ps over the corners and
ratios, worst at ss_cold and ÷15, against the specification's 5 ps. The regulator and V0 give
3.61 ps of the worst case, the ring's own devices 2.22 ps (thermal), and every other block less
than 0.7 ps. On a part with VP 30 mV low and VN 15 mV high the estimate at ss_cold is 5.83 to
6.72 ps (run rjo-ss-2, schematic and model), over the 5 ps, with 6.13 ps from the regulator and V0.
The jitter budget by block at the worst corner, and on that part, is in `doc/jitter_budget.md`,
generated from those runs.

![Phase noise by source](plots/phase_noise.png)

## Plots

Tuning at tt, every band, at −40 and 125 °C (run CI-17, schematic):

![Tuning curves](plots/tuning.png)

Lock transient of the settling run at ÷15, tt, from a 50 ps step (run CI-17, schematic blocks with the fitted ring and divider):

![Lock transient](plots/lock.png)

The routed control logic, drawn by `flow/plot_layout.py` from a run of the stock ASAP7 flow on the same RTL and flow script as CI-17:

![Logic layout](plots/logic_layout.png)
