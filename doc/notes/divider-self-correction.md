# Self-correcting divider

## Failure

The feedback of mr_div was d1 = not((q7 or s16) and (q8 or s14)), which at 16 and 14 is a plain
twisted ring. Started from q1..q8 = 10100000 at 16 with rstb high, fb gave gaps of 7, 7 and 2
clocks, over and over, so three fb edges came every 16 clocks (design review, finding AR3). A
runt clkp edge during band switching or a supply dip can leave the chain in such a state, and
the loop then drives the ring to its slowest band and stays there.

The div bench shows the same on the previous netlist at tt and 12.5 GHz (a copy of the bench
with the previous mr_div, schematic). From 10100000 at 16 the fb periods after clock 17 were
7.0 clocks, with three q1 edges in the last 16 clocks. From the slowest states of the new bench
it printed no recovery figure at any ratio, and its largest ratio error was 9 to 13 clocks.

## Cause

Nothing in the feedback looks inside the chain. Whatever pattern sits in q1 to q8 moves along
and comes back inverted, so a second run of ones circulates for ever. The NAND of q7 and q8 at
15 only shortens a run. Enumerating the old equation over all 256 states, 240 never reach the
steady sequence at 16, 228 at 14 and 124 at 15.

## Fix

The feedback now has a second factor:

```
d1 = not((q7 or s16) and (q8 or s14)) and (q1 or not (q4 or q5 or q6 or (q7 and s16)))
```

While q1 is high a run is still entering, and d1 is the plain feedback. Once q1 is low, a new
run can start only when q4 to q7 are clear, so zeros fill the chain behind the last run and a
second run dies out. For example, 10000110 at 15 goes through 11000011, 01100001 and 10110000
to 11111011, where a single zero still splits the ones. Once q1 falls, block holds d1 low, so
01111101 and 00111110 push the stray one out, and 00011111, on the steady sequence, comes 10
clocks after the start. Every state reaches the steady sequence within 10 clocks at each ratio.

The second factor is built as two static gates, clear = not (q4 or q5 or q6 or (q7 and s16))
and block = not (q1 or clear), and block drives a third series PMOS (Np11) and a parallel NMOS
in the d1 gate. That adds 16 devices.

q7 enters the term only at 16. At 14 and 15, q7 falls in the same clock in which d1 must rise
(00000011 to 00000001), so a term fed by q7 would put clear's four-high PMOS stack and block
on the one path that must settle within a clock. Gated by s16, clear and block never change in
a cycle where d1 rises on the steady sequence, and they settle a clock ahead. Np11 is already
on at every rise of d1 and is tripled so that it costs little. The recovery is the same as with
q7 at every ratio, with the same slowest states and counts.

Smaller terms recover more slowly or not at all:

| Term in the second factor | 14 | 15 | 16 |
|---|---|---|---|
| q1 or not (q4 or q5 or q6 or (q7 and s16)), built | 10 | 10 | 10 |
| q1 or not (q4 or q5 or q6 or q7) | 10 | 10 | 10 |
| q1 or not (q5 or q6 or q7) | 15 | 11 | 11 |
| q1 or not (q4 or q5 or q6) | 10 | 10 | 19 |
| q1 or not qk, any single k | never | never, except 15 with q5 | never |

The figures are the clocks from the slowest state to the steady sequence.

## Checks

The divider test reads the equation from the netlist comment and enumerates it over all 256
states at each ratio. It checks that the steady sequence lasts exactly the ratio with one fb
edge, that every state reaches it within 16 clocks, and that the div bench starts from the
slowest state of each ratio (the lowest one where states tie). It fails on the old equation.

The div bench starts the transistor divider from those states with rstb high at 12.5 GHz and
reads q1 to q8 just before every clock edge. The recovery figure is the first clock from which
the state repeats every ratio clocks with one q1 edge in each repeat, and the ratio error is
taken from three fb edges after clock 17. Started from six other states whose enumerated
recovery is 0, 2, 6, 6, 7 and 8 clocks, the same code measured exactly those counts at tt.

Results of the div bench, schematic (runs div-tt-final, div-ss_cold-final, div-ff_hot-final,
div-ss_cold-t125-final and div-ff_hot-t-40-final):

| Corner | Recovery at 14, 15, 16 (clocks) | Largest ratio error (clocks) | clk to fb (ps) | Power (uW) |
|---|---|---|---|---|
| tt | 10, 10, 10 | 0.0055 | 11.64 | 7.76 |
| ss_cold | 10, 10, 10 | 0.0058 | 13.27 | 6.07 |
| ff_hot | 10, 10, 10 | 0.0053 | 10.42 | 12.02 |
| ss, 125 C | 10, 10, 10 | 0.0067 | 15.06 | 7.57 |
| ff, -40 C | 10, 10, 10 | 0.0046 | 9.25 | 9.20 |

The largest ratio errors come from the sweep after reset at 12.5 GHz. After recovery they are
below 0.002 clocks. At tt the power went from 7.53 to 7.76 uW and the delay did not move.

ss at 125 C is the divider's slowest point. Copies of the recovery runs at higher clocks
counted and recovered at 25 GHz there and failed at 27.5 GHz, as did the previous netlist
started from all zeros. At ss_cold they still passed at 27.5 GHz. The 12.5 GHz of the bench,
above the ring's highest clock, therefore has twice the margin at every corner.

## Starting the bench from a chosen state

The first recovery runs set every flop node with `.ic` and started with `uic`, as the sweep
did. At tt clk then crossed mid-rail 1 ps into the run, long before the first edge of the clock
source. At the first time point clk was at 0.31 V and clkb at 0.06 V against 0 and 0.7 V set,
and q1 at 0.79 V. With `uic` the kit's
devices start without the charge that the set voltages imply, and the inner pieces of the kit
cells' nets start at 0 V, so the nodes move within the first femtosecond.

The bench now solves the operating point with `.ic` holding every flop node that can float, and
starts the transient from it. Held this way, the chain has an operating point at every corner
run, which it had not when these nodes were free (see the note on the operating point of the
TSPC clock chain). The sweep starts the same way, from all zeros.

At 20 GHz and above the first clock edge left the operating point up to 2.7 ps later than the
steady edges, so a period taken from edges 1 to 11 was short by up to 0.6%. At 22.5 GHz this
moved the sampling instants onto the q edges. The period now comes from edges 2 to 42.
