# The regulator's bypass timer after a short disable

## Failure

mr_reg bypasses the filter on the gate of its vd tails until a timer on en runs out (Rtm 2 Mohm,
Ctm 0.1 pF), so that the control gain G is not held low for a few hundred nanoseconds after an
enable. The timer had no reset: when en fell, tm discharged only back through Rtm, with a time
constant of about 200 ns. After a disable shorter than about 0.6 to 0.9 us, tm was still above the
inverter's threshold when en rose again, so the bypass never came on and G rose only with the
filter. mr_bias's own timer has a reset device (Ndlyoff) for this reason. The review of the third
landing noted it without a simulation.

The new rearm bench (`bench/rearm.sp`: mr_bias and mr_reg with a resistor for the ring, en high at
10 ns, low from 400 to 450 ns, high again) shows it. On the circuit without the reset (run
rearm-old-tt, schematic, on a copy) the bypass holds for 128.6 ns after the first enable and does not
come on at all after the second: the bench finds no fall of byp after 450 ns and gives no figure.

## Fix

Ntmoff, an nmos_rvt with l = 42 nm and one fin, empties tm whenever enb is high. It is rvt and long
so that its leakage, hot, draws little from tm through the 2 Mohm of Rtm while enabled. With it the
bypass holds for the same time after both enables (rearm bench, schematic, before the whole run):

| Corner | First hold (ns) | Hold after the 50 ns disable (ns) | Ratio |
|---|---|---|---|
| tt | 128.62 | 128.62 | 1.000 |
| ss_cold | 186.0 | 186.0 | 1.000 |
| ff_hot | 83.11 | 83.11 | 1.000 |

The project row reg_bypass_rearm asks at least 0.9 at every corner. The ground-ripple row at the
headroom's worst point, which sits near its limit, read 0.198113% at DC and 0.180872% at 10 MHz with
the new device (ripple bench at ss_cold, 125 °C, vd = +0.2 V, schematic), as before it.
