# Transistor run time

## Failure

The loop bench's ten-cycle runs with every block as transistors, at ÷15 with fb 50 ps late
(cycles_lag) and 50 ps early (cycles_lead), are the most expensive runs of the bench after the
settling runs. At tt (run base-loop-tt, the loop bench on the main checkout, schematic) they and
the three runs that aligned them took 1,869 s of ngspice CPU, 31 of the bench's 90 minutes, while
the three settling runs took 42.

## Where the time goes

Every run starts from the same operating point (cycles_state), with the ring held and the
divider in reset. The ring starts, the reset is released at 3 ns, and the first fb edge comes a
few clocks later, at 3.30 ns at tt. The runs at tt in the loop bench as it stood (run
base-loop-tt, schematic, with a load average of about 12 on 8 cores):

| Run | Simulated | Time points | ngspice CPU |
|---|---|---|---|
| cycles_feedback, reference held low | 9.0 ns | 4,520 | 197 s |
| cycles_lag_reference | 3.4 ns | 1,703 | 68 s |
| cycles_lead_reference | 3.5 ns | 1,753 | 76 s |
| cycles_lag | 35.4 ns | 17,862 | 764 s |
| cycles_lead | 35.5 ns | 17,912 | 764 s |
| all five | 86.8 ns | 43,750 | 1,869 s |

A copy of the cycles_feedback deck with `rusage all` (run step-2p) shows 3,113 circuit
equations, 4,521 accepted time points and one rejected, and 15,024 Newton iterations (3.3 a
point). Device evaluation took 88% of the analysis time and the matrix factorisation 6%. The cost
is therefore the number of time points, and every run pays about 21 s of CPU a nanosecond.

Part of the work was repeated:

- Each of the five runs simulated the same first 3.3 ns, from the operating point to the first
  fb edge.
- The two reference-timing runs measured the same thing. The reference drivers delivered their
  edge 22.979 ps after the source's in both, whether the detector had seen fb yet or not.
- The feedback run went on for 5.7 ns past the edge it was made for.

## Stepping

The settling run became 2.8 times cheaper when truncation error picked its steps, because its
oscillator model left long quiet stretches between the detector's edges. Here the ring, buffer,
divider and counter switch all through the period. Copies of the 9 ns cycles_feedback deck at tt
(schematic) were run with other stepping:

| Run | Stepping | Outcome | Accepted / rejected points | Newton iterations | ngspice CPU |
|---|---|---|---|---|---|
| step-2p | fixed 2 ps, as the bench | ran through | 4,521 / 1 | 15,024 | 206 s |
| step-2.5p | fixed 2.5 ps | "Timestep too small" at 7.30 ns | | | 164 s |
| step-3p | fixed 3 ps | "Timestep too small" at 3.65 ns, as in run step3 (note on CI time) | | | 71 s |
| step-lte-18 | chgtol 1e-18, trtol 7, 10 ps ceiling | ran through | 4,379 / 1,805 | 20,462 | 250 s |
| step-lte-17 | chgtol 1e-17, trtol 7, 3 ps ceiling | ran through | 3,759 / 684 | 15,118 | 197 s |
| step-lte-17-2.5p | chgtol 1e-17, trtol 7, 2.5 ps ceiling | ran through | 4,199 / 606 | 16,199 | 215 s |
| step-lte-16 | chgtol 1e-16, trtol 7, 3 ps ceiling | "Timestep too small" at 0.95 ns | | | 30 s |
| step-lte-16-4p | chgtol 1e-16, trtol 7, 4 ps ceiling | "Timestep too small" at 0.95 ns | | | 31 s |
| step-klu | fixed 2 ps, KLU | ran through | 4,521 / 1 | 15,024 | 165 s |

The runs went on three at a time beside other work. The device load time of the same 15,024
iterations ranged from 186 to 251 s between the runs with a fixed 2 ps step, so the CPU figures
scatter by about a third from the machine's load alone, and the iterations are the firmer figure.

Every abort named a node that was not switching (the reference driver or an output load). Where
truncation error ran through, the points it saved were lost again in rejected ones, and no
setting needed fewer Newton iterations than the fixed 2 ps step. `set xtrtol` made no
difference on these decks, which hold no XSPICE model (run step-lte-17-x14, with xtrtol 14, gave
exactly the figures of step-lte-17), so their trtol was ngspice's default of 7. The transistor
runs therefore keep the fixed 2 ps step.

## Method

The bench now makes three runs after the operating point in place of five:

1. cycles_feedback holds the reference low until half a reference period after the reset is
   released (4.6 ns), and stops 0.1 ns later. It gives the first fb edge after the release and
   then the delay of the reference drivers, so one run serves both phase steps.
2. cycles_lag and cycles_lead place the reference source's edge at the fb edge less the drivers'
   delay, 50 ps earlier for cycles_lag and 50 ps later for cycles_lead. Until that edge arrives
   both runs repeat cycles_feedback, so fb starts 50.0 ps behind or ahead of the reference.
3. All three runs use KLU as the matrix solver. It needs the same time points and iterations as
   ngspice's default solver (run step-klu, 15,024 iterations) and about half the factorisation
   time (9.3 s against 18.0 s). A run that aborts is made again once with the default solver,
   which is the old stepping.

The bench fails if the first fb edge does not come before the timing edge of the reference, or
if the reference never reaches the detector. The ten cycles, both phase steps, ÷15 and every
block as transistors are unchanged.

## Check at tt

Both sets of figures are from the schematic: the old method in run base-loop-tt, the new one in
run tr-new-tt (the transistor runs alone, `--skip-settle`, on the same circuits).

| Figure | Old method (base-loop-tt) | New method (tr-new-tt) |
|---|---|---|
| First fb edge after the reset | 3.3049 ns | 3.3049 ns |
| Delay of the reference drivers | 22.98 ps, in both timing runs | 22.98 ps, in cycles_feedback |
| clkp cycles in each fb period, cycles_lag | 15 in each of 10 | 15 in each of 10 |
| clkp cycles in each fb period, cycles_lead | 15 in each of 10 | 15 in each of 10 |
| Phase error, cycles_lag, first to last edge | +50.0 to +103.3 ps | +50.0 to +103.3 ps |
| Phase error, cycles_lead, first to last edge | -50.0 to +78.3 ps | -50.0 to +78.3 ps |
| vd, cycles_lag | -38.37 to -31.86 mV | -38.37 to -31.86 mV |
| vd, cycles_lead | -38.32 to -35.30 mV | -38.32 to -35.30 mV |
| Rise of vd, lagging less leading | +3.49 mV | +3.49 mV |
| Move of the phase error, lagging less leading | -75.03 ps | -75.03 ps |
| power_mw, from cycles_lag | 0.7655 | 0.7655 |
| ngspice CPU, cycles_feedback | 197 s (9.0 ns) | 86 s (4.7 ns) |
| ngspice CPU, the two timing runs | 68 s and 76 s | none |
| ngspice CPU, cycles_lag | 764 s (17,862 points) | 656 s (17,862 points) |
| ngspice CPU, cycles_lead | 764 s (17,912 points) | 697 s (17,912 points) |
| ngspice CPU, all transistor runs | 1,869 s (86.8 ns) | 1,439 s (75.6 ns) |

At each of the eleven reference edges of both runs the phase error agrees within 0.002 ps and vd
within 0.1 uV, and the two power figures are 0.76551 mW. Both lagging and leading runs take the
same time points as before, so KLU changed nothing but the solver's own time.

The transistor runs took 23% less CPU. The three runs that were removed or shortened account
for 255 s of the 430 s, or 14% of the old total. The rest is the 11% that cycles_lag and
cycles_lead took less from the same points. KLU accounts for about a third of that in the
step-klu copy, and the rest is scatter from the machine's load (see the stepping trials). The
bench itself took 52 minutes of wall time and 90.0 minutes of ngspice CPU in base-loop-tt, with
the vco fit, the block measurements and the three settling runs, and 34 minutes and 30.2 minutes
in tr-new-tt, with the vco fit, the transistor runs and one ngspice run at a time.

## Other corners

The transistor runs alone ran with the new method at ss_cold and ff_hot (runs tr-new-ss_cold and
tr-new-ff_hot, `--skip-settle`, schematic, one ngspice run at a time). Every run went through at
KLU and a fixed 2 ps step, and none fell back.

| Figure | ss_cold | ff_hot |
|---|---|---|
| Lock point at ÷15 | band 5, vd -15.8 mV | band 2, vd +19.2 mV |
| First fb edge after the reset | 3.3917 ns | 3.2802 ns |
| Delay of the reference drivers | 25.63 ps | 20.93 ps |
| clkp cycles in each fb period, both runs | 15 in each of 10 | 15 in each of 10 |
| Phase error, cycles_lag | +50.0 to +128.1 ps | +50.0 to +38.9 ps |
| Phase error, cycles_lead | -50.0 to +95.8 ps | -50.0 to +12.1 ps |
| Rise of vd, lagging less leading | +3.72 mV | +3.85 mV |
| Move of the phase error, lagging less leading | -67.74 ps | -73.18 ps |
| power_mw | 0.5707 | 1.2050 |
| ngspice CPU, cycles_feedback, cycles_lag, cycles_lead | 85, 703, 662 s | 92, 658, 661 s |
| Bench wall time and ngspice CPU, with the vco fit | 35 min, 31.2 min | 33 min, 29.2 min |

Both corners show the right count and a correction of the right sign. The old method was not run
again at these corners.

## Not tried

The three runs still each simulate the first 3.3 ns. Starting cycles_lag and cycles_lead from a
state written by cycles_feedback just after the reset's release would save about 6.5 ns of 75,
but with `uic` the kit's devices start without the charge that their node voltages imply (see
the note on the self-correcting divider), and the clocked stages would restart mid-edge. It was
not tried.
