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

## On a slower machine

A clean-clone run of CI-9's commit on another machine of the same kind took 112 minutes, 8 under
CI's cut-off, where CI-9 took 44. That machine ran the bias bench at tt alone in 29 s against 12 s,
so machines of this kind differ in speed by about 2.4 times, and the mismatch bench timed out at
its 40 minutes there. The load average stood near 21 on 8 cores. signoff runs corners and benches
side by side, one core each by its own count, and every command bench started a pool of its own
on top, so each of the longest runs got about 0.38 of a core. The CPU table did not show it,
because it read ngspice's "Total analysis time", which follows elapsed time on a loaded machine.

### Measurement

Every run now notes its own CPU from the kernel's accounting. A deck calls `bench/cputime.sh` at
the end of its control section, which reads the user and system time of its ngspice process from
/proc. A command bench notes at exit the CPU of its own process and of every child it waited for
(`getrusage`), and the flow script does the same from /proc. `python3 -m mallard.cputable` reads
only these notes, fails on a run without one, and also gives the faults' runs and the longest wall
time of one run of each bench against its allowance. `.ci/run` runs the bias bench at tt alone
before the sign-off and prints its time as the machine's yardstick.

### Cores

A command bench's ngspice runs now start only while fewer ngspice runs (and flow and logic tools)
run on the machine than it has cores, whoever started them, signoff's own decks included
(`mallard/cores.py`). The count and the start happen under one file lock, so two benches never
take the same core. A run of a more urgent bench that is waiting goes first: the loop bench, then
the mismatch and ripple benches, then the model bench, then the rest. Each bench keeps its own
limit on runs at once (five for the loop bench, four for the mismatch bench, two for the ripple
bench). The machine then holds about as many runs as it has cores, and every run that goes gets a
whole core. A waiting run leaves a ticket named with its process's start time, so a ticket left by
a bench that was killed never holds the others back.

### Cut by method

Each change was checked against the old method at tt, with both figures in its note.

| Bench | Change | Check at tt | CPU |
|---|---|---|---|
| loop, transistor runs | one run times the first fb edge and the reference drivers for both runs in place of three, and KLU (note on the transistor runs' time) | every figure the same to 0.002 ps and 0.1 uV | 23% less, 1869 to 1439 s |
| mismatch | every case starts in the detector's reset overlap, and the buffer runs are made only at tt, where their row is read (note on the mismatch bench's start) | seeds that started in the overlap before within 0.7 ps; seeds 4, 8 and 16 moved by up to 162.6 ps, since they started with the common-mode loop open | the same at tt, and no buffer runs at ss_cold and ff_hot |
| ripple, 1 MHz | half a period against a run without ripple (note on the ripple bench's start tail) | moved by up to 0.044 points, because the old figure holds a start tail of the regulator | not kept |
| mismatch | a 2 ps step in the charge runs (note on the mismatch bench's start) | moved by up to 1.03 ps against the 0.5 ps allowed | not kept |
| loop, transistor runs | steps set by truncation error, or a fixed 2.5 or 3 ps (note on the transistor runs' time) | aborted, or took more Newton iterations than the fixed 2 ps | not kept |

Nothing was dropped. Every corner, ratio, seed, case and cycle that a row needs still runs, and the
mismatch bench now also runs at ss_cold and ff_hot for its locked row.

## Truncation-error steps where the circuit rests

A profile of the loop, mismatch, ripple and model benches at tt (run prof, schematic, this
machine quiet, each ngspice run timed by the kernel) found four fifths of ngspice's time in the
kit's BSIM-CMG evaluation, so a run costs in proportion to its time points and Newton iterations.
KLU cut a charge run by 7% only, and the bypass option changed nothing.

| Run | Change | Check | CPU | Kept |
|---|---|---|---|---|
| mismatch, charge runs | steps set by truncation error with a 1e-18 C charge tolerance, trtol 3 and a 10 ps ceiling, in place of fixed 1 ps steps (note on the mismatch bench's start) | every seed that meets the row within 0.13 ps of fixed 0.5 ps steps, where 1 ps steps lay up to 0.58 ps from them | 1380 to 543 s at tt, 1693 to 580 s at ss_cold, 1636 to 466 s at ff_hot | yes |
| charge bench | the same stepping | aborted at the reference driver within 90 ps of the start at every corner, also with abstol 1e-10 (runs ch-lte) | 178 to about 40 s where it ran | no |
| loop, settling runs | a charge tolerance of 1e-17 in place of 1e-18, falling back to 1e-18 on an abort | tt: static phase error within 0.02 ps, spur within 0.8 dB and model agreement within 0.1 points; ss_cold: all three settling runs aborted within 15 ns, and with the alignment runs at 1e-17 the ÷16 run's phase error rose from +53 to +169 ps before it settled, so the model agreement read 265.6% (run lp17) | 18% less at tt, none at ss_cold | no |
| loop, settling runs | the reference's and fb's falling edges at 60, 120 or 400 ps in place of 20 ps (a 40 ns piece at tt) | 400 ps aborted at the first falling edge | 8% less at 60 and 120 ps | no |

The ÷16 settling run at ss_cold thus leaves its lock when its reference edge moves by a few ps
from where the alignment runs at the bench's own stepping put it. With the bench's own stepping
its model agreement is 6.54% in CI-17, CI-18 and CI-19. The loop bench's figures still move a
little from one whole run to the next (by up to 0.04 ps of static phase error and 0.04 points of
model agreement at tt between run prof and CI-19), since a settling run's start state can come from
whichever ratio's run found one first.

Whole runs CI-19 (commit f1f7087, the new stepping) and CI-20 (commit 78f891b, also the settling
runs' detector hold of the note on the loop's operating point) took 4056 s with the yardstick at
14.1 s and 3128 s with it at 13.1 s: about 58 and 48 minutes at 12 s. On the same circuits CI-20
spent 330 CPU minutes on the configuration against CI-19's 437, every bench 17 to 39% less, while
the yardstick moved by 7%. The bias bench at tt is a short run on a quiet machine and does not
follow the host's speed under a full load, so the proportion to 12 s carries that spread too.

## The kick runs side by side, and three whole runs of one day

A planted fault reruns its row at every corner two corners at a time, so the filter fault's model
bench runs in two rounds and its longest chain sets most of the faults' wall time. In that chain the
model bench's three ISF kick runs went two at a time (at tt alone: a 56 s lead, then two kick runs
of 60 s, then the third for another 60 s; the bench took 4 minutes 54 seconds of wall time). They
now go side by side, as do the loop bench's sweeps of its three bands. No run changed, so no figure
can move, and CPU is the same.

| Run | Commit | Yardstick | Wall time | Spec | Faults | At 12 s |
|---|---|---|---|---|---|---|
| CI-20 | 78f891b | 13.1 s | 3128 s | 42 min | 10 min | about 48 min |
| CI-21 | 88eae2d, the kick runs side by side | 14.3 s | 3092 s | 2554 s | 511 s | not a measure |
| CI-22 | 0934f31 | 18.1 s | stopped | 3436 s | not run | |
| CI-23 | 4fb27cb | 14.4 s | 3668 s | 3025 s | 612 s | about 51 min |

CI-21 is not a measure: a development run on the same machine stopped its ripple bench's processes
at about six minutes, so five of its nine ripple cases gave no figure, and the spec check ended in
ERROR with less work done. CI-22 failed ripple_headroom_gnd at 0.2006% through three printing sources
in the ripple deck (note on the regulator's grid) and was stopped in its faults; its spec check took
3436 s with the yardstick at 18.1 s. CI-23, on the same circuits as CI-20, gave the same figures and
took 395.6 CPU minutes for the configuration against CI-20's 330.1, every bench 10 to 40% more, so
the host ran slower that hour by more than its yardstick shows, and its faults took 10 minutes as
CI-20's did. The side-by-side kick runs therefore show no gain that can be told apart from the
host's speed, and the 45 minutes stay open.


## The 1 MHz ripple cases from steps, and progress lines

The ripple bench's 1 MHz cases were its longest runs, two runs of 1046 ns at a 10 ps step for each
corner. They now read the response from a rising and a falling 1% step on each rail, four runs of
86 ns at 5 ps side by side (note on the ripple bench's step response). Their figures moved by up to
0.112 points, because the old ones held the regulator's start tail and the noise of 4 ns windows.
A whole sine period read by the ring's phase agrees with the new figures within 0.0015 points at
every corner, and that note gives both figures at every corner. The case now takes 5 to 6 CPU
minutes a corner in CI-24 against about 14 before.

Each bench now writes a progress line to its log as each ngspice run starts and ends, with the time
of day, its name, its corner and settings, and its CPU, so a run that waits for a core shows as a
gap between one run's end and the next one's start.

The vco bench's measurement window was also tried at 3 ns in place of 6 ns, as the sweeps of the
other benches use (runs vco_old and vco_new, every corner and row setting of the vco bench,
schematic). It took 20 to 25% less CPU, but at ss_cold and -40 °C a segment of band 0 held fewer
than the 8 whole cycles that the bench asks, and at the headroom's worst crossing (ss_cold, 125 °C,
R and C x0.8, offset part) the overlap moved from 1.47 to 0.99% and one band's frequency by 0.41%,
since the regulator there is out of its range and still moving after 4 ns. It was not kept.

| Run | Commit | Yardstick | Wall time | Spec | Faults | At 12 s | CPU, configuration and faults |
|---|---|---|---|---|---|---|---|
| CI-23 | 4fb27cb | 14.4 s | 3668 s | 3025 s | 612 s | about 51 min | 395.6 and 45.7 min |
| CI-24 | 08e49de, 1 MHz ripple from steps | 19.4 s | 4171 s | 3466 s | 629 s | about 43 min | 450.8 and 49.3 min |

The host ran about a third slower in CI-24 than in CI-23 by the loop bench's CPU (157.1 against
117.1 minutes for the same runs), a little more than its yardstick shows (19.4 against 14.4 s). Its
spec check ended 85 s after its CPU over the 8 cores, so the order in which runs start no longer
adds to it, and what is left is CPU. CI-24 is within the 45 minutes in proportion. It is not within
the 18 minutes aimed at for one run when a bench's run is counted from its start to its end,
because the model bench's runs waited about 25 minutes for their first core. Counted by ngspice run,
from the progress lines, none took over 9.2 minutes. Its 500 CPU minutes are far from the 280 aimed
at. The filter fault's model
bench cannot drop its jitter estimate while the locked rows name random jitter as a figure of the
model bench.

## Where the settling run's time points go

The loop bench's settling runs are the largest part of CI's CPU (three a corner, 8 to 9 CPU minutes
each in CI-24). The first 60 ns of CI-24's settle15 deck at tt, run again with only its stop moved
(run prof-settle15-tt, schematic), took 6408 time points, a mean step of 9.4 ps. Between edges the
run steps at its 200 ps ceiling, and 248 such steps cover 46.5 of the 60 ns. The rest comes in
bursts of 120 to 190 points within a quarter of a nanosecond at each rising edge of ref and fb and
again at each falling edge, half a reference period later, and 5230 of the 6408 steps are shorter
than 2 ps. The falling edges cost nearly as much as the rising ones although the detector acts only
on rising edges. Cutting the settling runs is therefore a matter of the edges' cost, not of the
quiet intervals. This was measured and not yet changed; slower falling edges were tried before
and gave 8% (section on truncation-error steps above).

## The wait of the model bench

In CI-24 signoff started the model bench at its three corners between 00:09 and 00:10, about eleven
minutes into the spec check, and its first ngspice run started at 00:35, after the loop bench's
settling and transistor runs and the mismatch and ripple benches' runs, which go first by the urgency of `mallard/cores.py`. Its own
chain then took 12 minutes. Giving it the loop bench's urgency would move the wait onto the ripple
and mismatch benches (the ripple bench's 1 MHz case at ss_cold already waited 18 minutes for its
two falling-step runs behind the loop bench), and serving benches in the order signoff starts them
would put the model bench behind every mismatch run. Neither was tried in a whole run.

## Only the written columns kept

The loop bench's transients write seven or eight columns with wrdata, but ngspice kept every node
of the deck in memory at every time point. With a save line for the written columns alone, the
first 6 ns of CI-24's cycles_lag deck at tt took 78.2 and 77.5 s of CPU against 84.0 and 84.0 s,
and the first 60 ns of its settle15 deck 66.4 and 59.9 s against 70.0 and 66.7 s (runs
prof-cycles-tt and prof-settle15-tt, schematic, the machine otherwise idle), and both wrote the
same table to the last digit. A run that captures the whole state still keeps every node.

| Run | Commit | Yardstick | Wall time | Spec | Faults | At 12 s | CPU, configuration and faults |
|---|---|---|---|---|---|---|---|
| CI-24 | 08e49de | 19.4 s | 4171 s | 3466 s | 629 s | about 43 min | 450.8 and 49.3 min |
| CI-25 | 763478a, saved columns | 14.6 s | 3416 s | 2800 s | 548 s | about 47 min | 366.7 and 42.5 min |

The host ran faster in CI-25 (the loop bench took 129.4 CPU minutes against 157.1, more than the
saved columns account for), and its yardstick fell further, from 19.4 to 14.6 s, so CI-25 reads
about 47 minutes at 12 s where CI-24 read about 43. Its figures are CI-24's but for the loop bench's
settling runs, which moved by up to 0.004 ps, 0.46 dB and 0.07 points, as their start state does
from one whole run to the next. The 45 minutes therefore stay open.

## Attempts on the loop bench's two largest parts

The settling runs (58 CPU minutes in CI-25) and the ten-cycle transistor runs (42) were tried once
more, each on a piece of CI-25's own deck at tt, run again with only its stop moved (runs prof-*,
schematic, the machine otherwise idle). None was kept.

| Run | Change | Result |
|---|---|---|
| settle15, first 60 ns | reference drivers as two plain inverters of the kit's devices, without the cell's extracted resistors and capacitors | 6272 time points against 6408 and 60.8 s against 62.4 s: the bursts come from the detector, pump and filter, not the drivers |
| settle15, first 60 ns | gear integration | 9522 points, 101.5 s |
| settle15, first 60 ns | KLU | refused the node set (an element the matrix does not hold); without the node set, 6388 points and 92.9 s |
| cycles_lag, first 6 ns | vntol 1e-5, reltol 2e-3, or both with reltol 3e-3 | 9714 to 9899 Newton iterations against 10012, 76 to 81 s against 83 s |
| cycles_lag, first 6 ns | a fixed 3 ps step | aborts at 1.602 ns with "timestep too small", also without KLU, with itl4 40, abstol 1e-9 or gmin 1e-11, with 40 ps reference edges, with plain-device drivers, and with no drivers at all (the node named then moves to a clock load); with gear it aborts at 4.41 ns |

The transistor runs abort at 3 ps at the same time point whichever node ngspice names, so the cause
lies in the whole circuit at that step and not in the reference drivers, as the earlier note had
it; a fixed 2 ps step stays. Keeping only the measured vectors in the vco bench's deck took 110.9
in place of 113.4 s for its first 102 ns (run prof-vco), 2%, against 5 to 10% in the loop bench's
runs, whose decks hold far more nodes; it was not applied.

## CI-27, on the mended regulator

| Run | Commit | Yardstick | Wall time | Spec | Faults | At 12 s | CPU, configuration and faults |
|---|---|---|---|---|---|---|---|
| CI-25 | 763478a | 14.6 s | 3416 s | 2800 s | 548 s | about 47 min | 366.7 and 42.5 min |
| CI-27 | 41b7991, vp amplifier's loads, DC ripple against a run without a step, rearm bench, headroom_offset_vn | 16.3 s | 4793 s | 4036 s | 685 s | about 59 min | 524.9 and 53.9 min |

The benches whose runs CI-27 did not change took 35 to 59% more CPU than in CI-25: mismatch 54.6
against 34.3 minutes, charge 14.4 against 9.9, flow 13.2 against 8.7, buf 10.2 against 7.5, div 9.8
against 6.9. The host therefore ran about 45% slower that hour, where the yardstick rose 12%. What
CI-27 added costs about 14 CPU minutes at CI-25's rates: a run without a step for each of the
ripple bench's five DC cases (46 ns each, about 36 s of CPU at CI-25's rates),
the rearm bench (2.5 minutes here) and one vco run for headroom_offset_vn.
The 45 minutes stay open.

## CI-32 and CI-33, one commit run twice

| Run | Commit | Yardstick | Wall time | Spec | Faults | At 12 s | CPU, configuration and faults |
|---|---|---|---|---|---|---|---|
| CI-32 | 9f804b4, documents only | 25.7 s | 3851 s | 3191 s | 581 s | about 30 min | 413.7 and 46.2 min |
| CI-33 | 9f804b4, the same commit | 16.5 s | 3823 s | 3228 s | 520 s | about 46 min | 420.7 and 42.0 min |

Both runs started from a clean clone with an empty HOME, and their 70 figures in the sign-off
report are the same. Their wall time and CPU agree within 2%, while the yardstick read 25.7 s in one
and 16.5 s in the other, so one reading of the bias bench does not tell the host's speed. Against
CI-27 (commit 41b7991), whose benches differ from these only in the ripple bench, the
benches took about 20% less CPU (420.7 against 524.9 configuration minutes; mismatch 38.8 against
54.6, loop 152.5 against 171.5), so the host ran faster that hour. The 45 minutes stay open.

