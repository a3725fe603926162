# CI time

## Failure

The first loop's configuration took 58 to 62 minutes of CI on 8 cores, against 30 minutes aimed
at then and 35 now. With the range rows at two temperatures, band_hold at every corner, the
settling run at three ratios and every block bench, CI-4 took 61 minutes (3654 s) and 440 minutes
of ngspice CPU. The README gives the table by bench and corner.

## Where the time goes

| Part | CPU minutes in CI-4 | Share |
|---|---|---|
| loop bench: nine settling runs | 101 | 23% |
| loop bench: transistor runs at ÷15 | 77 | 17% |
| loop bench: vco fit | 25 | 6% |
| ripple bench, 1 MHz cases | 68 | 15% |
| ripple bench, DC and 10 MHz cases | 29 | 7% |
| vco, band_hold and startup | 100 | 23% |
| block benches and spread | 40 | 9% |

The loop bench runs were the critical path: each started at once and ended after about 58 minutes
of wall time, three minutes before the end, because up to 17 ngspice runs shared the 8 cores. A run
also cost more CPU in CI than in lighter development runs. cycles_lag at ff_hot took 370 s in a
lighter development run (loop-full-ff_hot) and 649 s in CI-4, and the startup bench at ff_hot 5.4
minutes in run su-ff against 9.5 in CI-4.

## Attempts

1. The settling run's oscillator model runs at the fb rate and the run steps by its own edges
   (note on the settling run's time). One run fell from about 27 to about 10 minutes of CPU, so
   the three ratios together cost what ÷15 alone did before.
2. The ripple bench runs its VDD and ground cases as two runs side by side, each started from an
   operating point with a 20 ns lead in place of a 60 ns power-up (note on bench run time). The
   1 MHz case fell from 25 to 36 minutes of wall time to about 11 minutes of CPU a rail.
3. The vco bench steps at 5 ps in place of 2.5 ps (every frequency moved by at most 0.25%, see
   the note on bench run time), the loop bench's vco fit at 3 ps in place of 2 ps, and its band
   scan counts 5 cycles in 4.2 ns segments. The fit at both steps, from one checkout at tt (run
   fitcheck, a private check through the bench's own fit, schematic):

   | Ratio | Lock vd at 2 ps | at 3 ps | Kvco at 2 ps | at 3 ps |
   |---|---|---|---|---|
   | 14 | -42.54 mV | -42.23 mV | 2.080 GHz/V | 2.079 GHz/V |
   | 15 | -38.92 mV | -38.33 mV | 2.210 GHz/V | 2.204 GHz/V |
   | 16 | -35.07 mV | -34.37 mV | 2.356 GHz/V | 2.350 GHz/V |

   No swept frequency moved by more than 0.04%, and the fit's CPU fell from 650 to 396 s.

Together these held CI near its earlier time while the work in it roughly doubled, but not
within 35 minutes.

## Still open

The settling runs cannot be shortened without moving the static phase error: at tt the phase
error still creeps from -2.72 to -2.58 ps over the last 40 of 141 cycles (CI-4, settle15). Steps
that have not been tried yet are one vco sweep shared by the loop and vco benches and a shorter
start-up run. The transistor runs were tried at 3 ps in place of 2 ps in a scratch copy (run
step3, every corner): cycles_feedback aborted at 3.6 ns at all three corners, just after the
divider's reset is released, with "Timestep too small" at the reference driver, so they keep
2 ps. The loop bench used to report such an abort in a run started with uic as a run that found
no initial solution, and now reports ngspice's own reason. None of them brings 440 minutes of CPU near the 280 that 35 minutes on
8 cores hold, so the CI time stands in `signoff/pending`.

The final whole run, CI-5, repeated CI-4 on the same circuits with every figure unchanged. It
took 62 minutes (3702 s) and 471 minutes of ngspice CPU, 214 of them in the loop bench, which
shows how much the CPU of the same runs moves from one whole run to the next.

## Why 35 minutes is out of reach as the benches stand

In one measurement CPU per run did not grow with our own concurrency. One 30 ns piece of the
settling run at ss_cold (run speed, schematic, ngspice alone on the machine and then as 4 and 8
copies side by side) took 48 s alone, 48 to 61 s as one of 4 and 44 to 48 s as one of 8, and the
same deck had taken 36 s earlier in the day. So the spread between CI-4, CI-5 and the quiet runs
comes from the host's speed at the time, not from the loop bench's jobs, and running fewer jobs at
once would only leave cores idle.

At CI-5's rates, 35 minutes on 8 cores hold 280 minutes of CPU. The loop bench (214) and the
ripple bench's 1 MHz cases (about 68) fill that alone, and every run in them is one that a row
needs: a settling run for each ratio at each corner, the two ten-cycle transistor runs that show
the count and the sign of the correction, and a whole ripple period at 1 MHz for each rail. The
settling run already steps by its own edges. Looser stepping was tried on the same 30 ns piece
at ss_cold (run speed). A charge tolerance of 1e-17 or 1e-16 in place of 1e-18, a reltol of 2e-3,
and gear integration at 1e-16 all aborted with "Timestep too small" between 1.7 and 27 ns, mostly
at the reference driver. Of the mixes that ran through, 1e-17 with trtol 5 needed 28% fewer Newton
iterations than the bench's own stepping, and trtol 10 16% fewer (it had already aborted at
ss_cold in a whole run). Even 28% of the nine settling runs is only about 30 CPU minutes. The CI
time therefore stays open, with CI-5's 62 minutes as its best figure, until the rest of the
specification is built.

## With the logic, the model and the flow

CI-7 added the model bench at each corner, the block measurements inside the loop bench, the
logic bench, the flow and three planted faults. It took 66 minutes (3970 s), 438 CPU minutes for
the configuration and 28.5 for the faults, which ran after it in 6.7 minutes of wall time. The
whole run is within the 80 minutes allowed for CI, not within the 35 aimed at.

## With jitter, mismatch and the fourth fault

CI-8 added the ring's kicks and the blocks' `.noise` to the model bench at each corner, the
mismatch bench at tt and the detector fault. It took 54 minutes (3233 s), 299 CPU minutes for the
configuration, and 8.1 minutes of wall time for the four faults. The same runs that CI-7 made took
about a third less CPU on this machine (the loop bench 114 minutes against 196), so the host's
speed again moved the wall time more than the new benches did. The mismatch bench took 29.6 CPU
minutes against the 10 projected, and is the third largest after the loop and ripple benches.
