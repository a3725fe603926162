# Transient aborts with a long maximum step

## Failure

The first closed-loop runs with the transistor PFD stopped with "Timestep too small" a few tens
of picoseconds into the run whenever the maximum step was 10 ps or more. ngspice still exited
with code 0, and the log blamed a node that was not switching at all (the PFD's input inverter,
or the reference driver). With a 5 ps maximum step the same decks ran to the end.

## Cause

The BSIM-CMG devices of the kit, compiled through OSDI, lose convergence at a switching edge when
the previous step was long. A chain of three plain inverters driven by a pulse shows it on its own:
at 10 ps it aborts at an edge, and with 0.15 fF on each node it runs at any step. In the PFD the
wire load on every net, stack nodes included, was not enough, because the operating point puts the
reset loop at its metastable point and the first edges leave it with a long step. The kit's own
cells carry extracted capacitance on every node and run at any step.

## Fix

The runner treats a "Timestep too small" line in the log as a failed run, whatever the exit code.
The settling run, whose ring, buffer, divider and counter are one fitted model, capped its step at
3 ps; the transistor runs, which hold the real ring, cap it at 2 ps. At 5 ps both still aborted
now and then at some corner, at 3 ps and 2 ps none of the runs made since has. The loop bench was
shortened to fit the smaller step: the settling run lasts 0.45 us after the phase step and judges
the last 24 reference cycles, and the transistor runs last ten reference cycles.

## Aborts once the settling run steps by its own edges

The settling run now lets truncation error pick its steps (see the note on the settling run's
time). The first tries aborted in the ways below. Each was shown on a copy of the loop bench's
settling deck at tt, cut to 20 to 40 ns, with fb 50 ps behind the reference; the copies were not
kept. The aborts at ss_cold came from the loop bench itself (run loop-full-ss_cold, first try, all
three ratios), and a copy of its deck at ratio 15 aborted at the same 33.68 ns.

| Run | Stepping | Where it aborted |
|---|---|---|
| default charge tolerance, 5 to 20 ps ceiling | no truncation-error control on femtofarad nodes | 0.1 to 1.8 ns, at the first edges |
| chgtol 1e-18, xtrtol 20 to 50 | steps of 4 to 5 ps inside the detector's switching | 1.72 ns, the first fb edge |
| chgtol 1e-18, xtrtol 14 at tt, 10 at ss_cold | steps of 3 to 4 ps when the detector's delayed reset (rstd) falls | 30.5 ns at tt, 34 to 53 ns at ss_cold |
| chgtol 1e-18, xtrtol 10, no breakpoints ahead of the reference | a 47 to 70 ps step landing on the corner of the reference source | 4.77 and 8.04 ns, the ramp's first corner |
| chgtol 1e-18, xtrtol 20, start not paced | the detector leaving its metastable operating point within a long step | 0.11 to 0.17 ns |

Once a step fails, ngspice cuts it down to 1e-22 s and still finds no solution, so a shorter step
alone never recovers, and allowing 50 iterations a time point (itl4) changed nothing. The log
named the first reference driver (xrefdrive1.n_m0_d) at ss_cold, but a record of every node showed
the detector's reset path switching in the last 30 ps. With the default charge tolerance of 10 fC
the truncation error never acts
on nodes of a few femtofarads. A pair of the kit's inverters driven by the reference pulse rang
from step to step by up to 20 mV at a 100 ps step, and the detector's nodes moved in single long
steps.

The same kind of abort met a vco sweep at a fixed 2 ps step, at the breakpoint where the control
steps from 0 to +0.1 V ("trouble with node ecn#branch", vco_b1_sweep of the loop bench at tt
while the ring and regulator were being reworked). It ran with abstol raised from 1 pA to 100 pA,
and with 1 nA.

## Fix

The settling run keeps these settings together:

| Setting | Value | Reason |
|---|---|---|
| chgtol | 1e-18 C | truncation error acts on femtofarad nodes |
| xtrtol | 7 | steps stay under 3 ps inside an edge; 10 aborted at ss_cold, 14 at tt |
| abstol | 100 pA | the gate currents of the kit's devices pass the convergence test at a breakpoint |
| start | a breakpoint every 5 ps for 0.5 ns | the detector leaves its operating point in short steps |
| heralds | breakpoints 30 and 5 ps ahead of each edge of the reference source and of fb | no long step lands on an edge |
| ceiling | 200 ps | 16 points a reference period between the edges |

A run that still aborts is made again once with the tolerance that ngspice sets for XSPICE decks
(trtol 1), and the bench's log says so. The vco fit and the transistor runs keep their fixed steps
and take abstol of 100 pA as well. An error of 100 pA over a reference period is 0.3 aC, against
the pump's 19 uA, so it moves the phase error by under 0.02 ps.

## Start-up bench at ff and -40 C

The startup bench stopped at 20.03 ns with "Timestep too small" at the kit inverter that drives
en (`xdrv1.n_m0_d`) when run at ff_hot with the temperature moved to -40 C (run
build/dev/base-startup-ffm40, schematic). It is the same abort as above, a long step just past the
enable edge. The deck now holds a pulse source of zero amplitude whose corners put a breakpoint
every 0.5 ps from 20 ps ahead of the edge to 200 ps past it, so the step stays short there and
nowhere else. With it the run at ff and -40 C gives started = 1, V0 at 0.4535 V, VP - VN at
0.361 V, the ring at 4.856 GHz and a settling time of 11.3 ns (run build/dev/pace-startup-ffm40).
At tt the figures are those of the bench before (43.68 against 43.68 ns, V0 0.45717 V, ring
4.418 GHz, run build/dev/pace-startup-tt against build/dev/base-startup-tt), in 157 s of ngspice
CPU against 172 s. At ss_cold and ff_hot the settling times are unchanged too, 58.68 and 22.93 ns
(runs build/dev/pace-startup-ss_cold and build/dev/pace-startup-ff_hot). A copy with breakpoints
every 2 ps from a PWL source gave the same figures at ff and -40 C.

Note that at tt and ss_cold the bench's `ten` falls in the first picosecond of the run, because en
crosses 0.35 V once while the driver inverters leave their all-zero initial state. The settling
time is then counted from the start of the run rather than from the enable edge at 20 ns, so at
those corners `startup_v0_settle` is 20 ns longer than the time from enable.
