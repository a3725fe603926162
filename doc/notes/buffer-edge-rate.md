# Output edges of mr_buf at ss and 125 C

## Failure

The buffer bench drives ph1 with a trapezoid at 3.0, 4.375, 5.0 and 8.0 GHz, at ring swings of
0.34 and 0.45 V, into the real loads (two kit INVx4_ASAP7_75t_R on each output, and the divider
and counter clocks on clkp). It runs at -40 and 125 C at every corner. The slowest 20 to 80% edge
of clkp and clkn was 15.2 to 15.8 ps at ss_cold with 125 C, against the 15 ps that the output
stage was sized for. Every other case stayed at or below 13.0 ps (runs `blocks-v2-buf-tt`,
`blocks-v2-buf-ss_cold` and `blocks-v2-buf-ff_hot`, schematic).

## Cause

The output stage was sized at the three corners' own temperatures. The slow process at 0.665 V
and 125 C is the slowest case for the output inverters, and the bench did not reach it until
the buffer rows ran at both ends of the temperature range.

## Fix

The output drivers went from 12 and 10 fins (PMOS and NMOS) to 15 and 12, and the stage before
them from 4 to 5 fins, so the fan-out stays near three. The cross-coupled devices between the
outputs were left at 2 fins. A scratch copy of the buffer with these sizes gave 12.7 to 13.3 ps
at ss and 125 C (run `blocks-bufx-o15b5`, schematic).

| Case | Slowest edge before (ps) | After (ps) | Duty cycle after, 4.375 and 5.0 GHz (%) |
|---|---|---|---|
| tt, -40 and 125 C | 13.0 | 11.0 | 49.63 to 50.24 |
| ss_cold, -40 and 125 C | 15.8 | 13.3 | 49.19 to 50.38 |
| ff_hot, -40 and 125 C | 11.0 | 9.3 | 49.56 to 50.20 |

The "after" figures come from runs `blocks-v3-buf-tt`, `blocks-v3-buf-ss_cold` and
`blocks-v3-buf-ff_hot` (schematic). The supply power of the buffer rose by about 1.5% (212 against
209 uW at 5 GHz, ss and 125 C). The lowest duty cycle, clkn at ss and -40 C, moved from 49.33 to
49.19%.

## Duty cycle and the divider's load

The bench reads each duty cycle from one period near the end of each frequency step. A run with
a longer first step moved clkp's figures by up to 0.25% while clkn's stayed within 0.1% (run
`blocks-buflong-ss`), because clkp's load changes with the state of the divider and counter that
it clocks. So clkp's duty cycle differs from period to period by a few tenths of a percent, and
one period is a sample of that spread, not its worst case.
