# Control logic

The control logic calibrates mallard-ring after reset, releases the loop and then watches it for
loss of lock. Everything runs on the reference clock `ref_clk` (312.5 MHz, 3.2 ns) with the
asynchronous active-low reset `rst_n`, except one small counter clocked by the divider output `fb`.
Calibration measures the ring through the counter mr_cnt, which counts clk/2 while `win` is high,
so a window of W reference cycles counts W N / 2 at the target ratio N.

| Module | Contains | Job |
|---|---|---|
| `mr_ctrl` | `mr_regs`, `mr_seq`, `mr_lock_detect` | top level |
| `mr_regs` | | register block |
| `mr_seq` | `mr_window`, `mr_band_search`, `mr_kvco_trim` | calibration sequence and the registered outputs to the analog blocks |
| `mr_window` | | one count window of mr_cnt: counter clear, settle, `win`, read |
| `mr_band_search` | | binary band search on the nearest-sum rule |
| `mr_kvco_trim` | | Kvco check, pump code and release tap |
| `mr_lock_detect` | | exact fb count over windows of 64 cycles, `locked` and `lol` |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `ref_clk`, `rst_n` | in | reference clock, asynchronous active-low reset |
| `fb` | in | divider output |
| `cnt[9:0]` | in | static count of mr_cnt |
| `reg_we`, `reg_addr[3:0]`, `reg_wdata[7:0]` | in | register write port, sampled on `ref_clk` |
| `reg_rdata[7:0]` | out | register read data, a decode of `reg_addr` |
| `en` | out | bias, regulator and pump enable |
| `rstb` | out | active-low reset of the divider and of mr_cnt |
| `band[2:0]` | out | ring capacitor band, 0 slowest |
| `icp[3:0]` | out | pump code, 5.965% a code, 15 highest |
| `preset`, `psel[2:0]` | out | filter control held at ladder tap `psel`, which gives vd = (2 psel − 7) × 28.6 mV |
| `nsel[1:0]` | out | ratio, 0 for ÷14, 1 for ÷15, 2 for ÷16 |
| `win` | out | count window of mr_cnt |
| `locked`, `lol`, `cal_fail`, `trim_limit` | out | status |

Every output to the analog blocks comes straight from a flop, so none of them can glitch.

## Calibration sequence

The sequence starts by itself when reset is released, because the enable bit resets to 1. The
steps and their lengths as run in the sequence testbench are:

| Step | State | What happens | Cycles | Time |
|---|---|---|---|---|
| bias | 1 | `en` high, preset at tap 3 | 32 | 0.10 µs |
| band search | 2 | three or four bands, each counted at taps 3 and 4 for 32 cycles | 316 to 421 | 1.01 to 1.35 µs |
| Kvco | 3, 4 | the chosen band counted at taps 0 and 7 for 64 cycles each | 166 | 0.53 µs |
| trim | 5 | pump code and release tap, one compare a cycle | 20 | 0.06 µs |
| place | 6 | preset moved to the release tap | 16 | 0.05 µs |
| release | 7 | `preset` low, `rstb` high | | |

Release therefore comes 1.76 to 2.10 µs after enable, which leaves 0.9 µs or more of the 3 µs
cold start for the loop to settle. The band search is longer than the line in the plan
(Mallard-ring architecture, section Control logic), because the band is now chosen from two
counts a band (Design review of the architecture plan, PR4).

Every count window has the same shape. When a window starts, the tap and band for it are set in
the same cycle and `rstb` is held low for two cycles to clear mr_cnt. The window then waits out the
rest of 16 cycles (50 ns, the preset move budget of DR8) before `win` is raised for 32 or 64
cycles. `cnt` is taken two cycles after `win` falls, once the count has stopped in the counter's
own clock domain. Note that `rstb` also holds the divider in reset between windows, so `fb` is
only meaningful once the loop has been released.

### Band search

A band b is judged by the sum of its counts at taps 3 and 4, which is 32 N at the target, and we
keep the band whose sum lies nearest 32 N, the slower one on a tie. This is exactly the rule of
the band_hold bench. Because the sums rise with the band, we binary-search for the first band
whose sum reaches 32 N and compare it with the band below. Both of those sums are measured by the
search itself, so no band is counted twice. If no band reaches 32 N, band 7 is kept. The search
counts three bands, or four when the first band that reaches 32 N is band 0 or 1. With the manual band
override set, the search is skipped and the sequence goes straight to the Kvco step.

### Kvco and trim

In the chosen band the counts c0 at tap 0 and c7 at tap 7 cover the whole control range. If the
target count 32 N lies outside c0 to c7, the ring cannot reach the target in this band, and
because the search already picked the nearest band, in no band at all (DR1). `cal_fail` is then
raised and the sequence stays open-loop with the preset held at the end tap nearer the target
(tap 0 when the ring is too fast, tap 7 when it is too slow) and `rstb` low.

Otherwise D = c7 − c0 is the band's gain in counts, and the pump code is

    code = 8 − round(ln(D / N / (79 / 15)) / ln(1.05965))

so that icp × Kvco / N stays constant. We evaluate it by counting how many of 17 boundaries D
reaches, from a table for each ratio in `mr_kvco_trim` that `rtl/trim_table.py` writes. A code
outside 0 to 15 is saturated and raises `trim_limit`. For example, at N = 15 a D of 79 gives code
8, 52 gives 15, 115 gives 2, and 50 gives 15 with `trim_limit` set. The centre of 79 / 15 puts the
plan's Kvco window of 1.4 to 2.8 GHz/V (D of 57 to 115) inside the codes at every ratio, with
about 0.85 of a code to spare at each end. The release tap is round(7 (32 N − c0) / D), rounded half up.

### Lock detection

Once released, the lock detector counts `fb` rising edges in windows of 64 reference cycles that
open and close on the falling edge of `ref_clk`, so a locked fb edge is half a period away from
either end of a window. The window flag is resampled once on `fb` before it gates the counter,
which leaves the count unchanged. The fb counter is never cleared, and each window's count is the
difference of two samples taken 3.5 cycles after a window closes, when the counter is still.
Windows repeat every 68 cycles.

Four consecutive windows of exactly 64 set `locked`. After that any other count clears `locked`
and sets `lol`, which stays set until it is cleared through the control register or by a requested
recalibration. With auto recalibration on, a loss of lock restarts the sequence at the band
search and leaves `lol` set, so the event can still be seen. A loop that sits 0.5% off its target
never shows four exact windows in a row, because its count slips once every 200 cycles (DR11).

## Registers

The register map is in the project's overview (mallard-ring, section Control logic).

## Checks

The make fragment `rtl/logic.mk` holds three targets, run from the top of the repository.

| Target | What it runs | Result |
|---|---|---|
| `rtl-synth` | Yosys with `read_slang`, `synth -top mr_ctrl`, `check -assert`, no latch cells allowed | 1433 cells, 238 of them flops, no latches |
| `rtl-reset` | `bench/logic/reset_tb.sv` in Icarus: reset with `ref_clk` and `fb` running and `cnt` unknown, then every output and the read data of all 16 addresses | `reset_unknown = 0` |
| `rtl-test` | `tests/logic/seq_tb.sv` in Icarus around a behavioural ring, counter and divider | `failures = 0` |

The sequence testbench models the ring as f = f0 × 1.083^band × (1 + slope × vd / 0.2). It checks
the band against the band_hold rule at each ratio (including searches that end at bands 0 and 7),
`cal_fail` with the target above band 7 and below band 0, the trim code and release tap against
the formulas at D of 38, 58 and 116, lock after release, `lol` after a 0.5% step of fb, the
auto and requested recalibrations, no lock with fb 0.5% off, and the overrides. Its counter model
returns an unknown count for the first two cycles after `win` falls and flags any tap or band
move less than 16 cycles before a window or during one.

The only message Yosys prints that looks like a warning is ABC's "The network is combinational",
which ABC gives for every purely combinational netlist it is handed.
