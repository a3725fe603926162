# Whole loop on transistors at tt

`make loop-full` runs every block as transistors at tt, from the lock voltage that the corner's
vco fit finds, with fb 50 ps behind the reference, for 141 reference cycles (0.45 us) at a 2 ps
maximum step. It was run once on 2026-12-20, from the design as it stood before the loop bench
took its node sets from the corner (that change does not touch tt's circuits or its start).

| Figure | Value |
|---|---|
| Settled (last 24 cycles spread under 2 ps) | yes, spread 0.47 ps |
| Static phase error | -1.00 ps |
| Reference spur (VP-VN ripple 1.31 uV, ring gain 14.5 GHz/V) | -90.3 dBc |
| Divide count | 15 clkp cycles in each of the 141 fb periods |
| Supply power over the last 8 cycles | 1.089 mW |
| ngspice CPU of the 0.45 us run | 9888 s |
| CPU of the job after the vco fit | 169 minutes |

The phase error fell from +50 ps to -0.8 ps, and the control rose from 15.0 to 19.2 mV, because
the fit's lock voltage is about 0.2% off the whole loop. The run agrees with the split runs of
the loop bench at tt (settling run -1.9 ps and -103 dBc, transistor run 1.09 mW). The spur is
about 13 dB higher than the settling run's but still 58 dB inside its limit. We take the
difference to come from the switching current of the real ring, buffer and divider, which the
oscillator model lacks; no separate run has isolated it.

At 169 minutes of CPU the whole run is far over 30 minutes a corner, so the loop bench keeps the
two split runs of the specification and this run stays a make target outside CI.

## Run on the present circuits

The same target ran again on 2026-12-21 (run loop-full-tt, schematic), after the ring moved to
MOS band capacitors at its zero-temperature-coefficient swing, the regulator to VP-VN = 0.792 V0
and the pump to per-side dump followers.

| Figure | Value |
|---|---|
| Settled (last 24 cycles spread under 2 ps) | yes, spread 1.40 ps |
| Static phase error | -4.46 ps |
| Reference spur (VP-VN ripple 1.92 uV, ring gain 23.0 GHz/V) | -83.0 dBc |
| Divide count | 15 clkp cycles in each of the 141 fb periods |
| Supply power over the last 8 cycles | 0.767 mW |
| ngspice CPU of the 0.45 us run | 7348 s |
| CPU of the job | 130 minutes |

The vco fit put the lock at vd = -38.4 mV, and the whole loop settled at -33.2 mV, about 0.23%
of frequency away, so the phase error first rose to about 105 ps before it fell. The settling
run at tt and ÷15 in CI-4 gave -2.66 ps and -105.0 dBc. The static phase error is 1.8 ps further
from zero on the whole loop, and the spur is 22 dB higher, still 51 dB inside its limit. As
before, we take the spur's difference to come from the real ring, buffer and divider, which the
oscillator model lacks.

