# mallard-ring

Mallard-ring is a 4.375 to 5.0 GHz integer-N ring PLL on ASAP7 at 0.7 V, the half-rate transmit
clock of a forwarded-clock die-to-die PHY at 8.75 to 10 Gb/s a lane. It is tuned through its
supply. The loop filter's differential output sets both virtual rails of a three-stage inverter
ring, VP through a PMOS pass device and VN through an NMOS pass device, so ground bounce is
rejected as well as supply noise. It is pre-layout IP: hand-written SPICE simulated in ngspice,
with a Python loop bench. The SystemVerilog control logic and the loop model are not built yet.

```
 ref ─► PFD ─► CP (4b trim, CMFB) ─► split diff RC filter ─► vcp/vcn ─► regulator ─► VP/VN
         ▲                            ▲ preset taps psel[2:0]                        │
         │ fb                         │                                              ▼
         └── TSPC divider ÷14/15/16 ◄── buffer ◄─────────── ring (3 stages, 3b cap bands)
                        ▲                 │
            cal counter (clk/2) ◄─────────┘
```

## Results

RESULTS

## Tools

The project needs these on the PATH: `ngspice` (45), `make`, `python3` with pip, and `signoff`,
the sign-off command of this design flow (`signoff help`). Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the open list in
`signoff/pending`. Python packages are pinned in `requirements.txt` and installed by the make
targets.

Two commands do all the set-up on a fresh machine:

```
make loop     # the closed loop at tt, with its figures
make test     # the tests of the project's measurement code
```

Other targets: `make bench BENCH=vco CORNER=ss_cold` runs one bench at one corner,
`make signoff` runs every check, and `make loop-full` runs the whole loop on transistors at tt
(long, kept out of CI). `.ci/run` is what CI runs on every landing.

## Layout

| Path | Contents |
|---|---|
| `analog/` | one subcircuit a block (`mr_pfd` ... `mr_cnt`), `mr_pll` that connects them, wire scale |
| `bench/` | block and closed-loop benches; `bench/behav/` holds the behavioural models |
| `mallard/` | the loop and band-hold benches, the oscillator fit, the waveform measurements and the plots |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | design review table, design notes and plots |
| `tests/` | pytest tests of the measurement code |
