# Run time of the vco and ripple benches

## Failure

With mr_buf driving two kit INVx4_ASAP7_75t_R on each output, 20 ns of the regulated ring took
87 s against 31 s with a plain capacitor on the ring node. The vco bench would have taken
about 25 minutes a corner and the ripple bench at 1 MHz more than three hours.

## Cause

The kit cells carry their extracted resistor networks, and mr_buf splits its devices into
single-fin instances, 110 in all. ngspice spends about 10 us per device and iteration on the
kit's BSIM-CMG models, at about 2.6 iterations per 2.5 ps step.

## Fix

Neither bench can see through the buffer, so both load the ring node with a pair of kit
INVx1_ASAP7_75t_R, whose input is close to mr_buf's (24 fins, about 1 fF). mr_buf itself and
its INVx4 loads are left out, which is a deliberate departure from the plan's bench list. The
buffer's own bench covers it with its real loads.

The ripple bench runs its 10 MHz and DC cases at a 5 ps maximum step and its 1 MHz case, one
microsecond long, at 10 ps. At 10 MHz and tt a 5 ps step changed the result by 1% and a
10 ps step by 7% against 2.5 ps, while the result sits ten times below its limit. The vco bench
kept 2.5 ps at first, 50 steps a cycle at 8 GHz (see below for its change to 5 ps).

## Time-out on a busy machine

In one whole sign-off run the three 1 MHz cases stopped at the default 30-minute limit, while
another long run shared the machine and more ngspice runs than cores were going. A 1 MHz case
took more than 20 minutes of CPU in a later run, 25 to 36 minutes of wall time, because it held
the VDD case and then the ground case in one transient of 2.1 us.

The ripple bench is now a command bench (`python3 -m mallard.ripple`). It writes
`bench/ripple.sp` twice, once with the ripple on VDD and once on ground, and runs the two side by
side. It takes ripple_hz, the band and the control vd from `SIGNOFF_RIPPLE_HZ`, `SIGNOFF_BAND`
and `SIGNOFF_VDCTL` (band 4 and +0.03 V when the last two are not set), and prints `vdd_pct`,
`gnd_pct`, `f_vdd_ghz` and `f_gnd_ghz` as the deck did. The measurement is unchanged: 16 windows
of 20 cycles over one whole ripple period after settling, fitted with an offset and a sine at the
ripple frequency, and for ripple_hz = 0 a 1% step.

On the first split, at tt and 1 MHz (run loop-ripple1m-tt), each rail took 12 to 13 minutes of CPU
and the pair 12.6 minutes of wall time. That run also read 0.75% on VDD and 0.78% on ground, with
the regulator and references then being reworked. The same netlist through the earlier single
deck at 10 MHz gave the same VDD figure, 2.098%, so the split was not the cause. A power-up of the
reworked references showed V0 overshooting to 0.505 V at 80 ns, settling near 0.489 V after
150 ns and still drifting by 0.01% of ring frequency in 20 ns at 0.3 us. A drift that slow reads
as ripple in a fit over one period, and no lead that a run can afford removes it.

Both runs therefore start from the operating point of bias, regulator and ring, found with the
ring held at one node (as the loop bench's vco fit finds it), and the ripple starts after a
20 ns lead in place of a 60 ns power-up. The operating point puts V0 at 0.457 V, where the
reference's filter ends up once its bypass has opened, and the ring then runs at the frequency
that the vco fit finds for the same band and control. At tt (run loop-ripple-tt, schematic):

| ripple_hz | vdd_pct | gnd_pct | Ring | CPU of each rail's run |
|---|---|---|---|---|
| 0 (1% step) | 0.0091 | 0.0631 | 4.797 GHz | 41 s and 37 s |
| 1 MHz | 0.0695 | 0.0528 | 4.788 GHz | 440 s and 455 s |
| 10 MHz | 0.0741 | 0.0231 | 4.802 GHz | 113 s and 113 s |

The longest run is now 7.6 minutes of CPU, against more than 20 minutes for the 1 MHz case in one
transient, and the three cases of a corner take 20 minutes of CPU together.

## The vco bench at 5 ps

Once the ring ran at a lower swing with MOS band capacitors, the vco bench took about 8 minutes of
CPU a run at 2.5 ps. It now steps at 5 ps, 35 to 60 steps a cycle. Run core-vco6 (2.5 ps) and
CI-4 (5 ps) hold the same circuits, schematic:

| Figure | Largest change at 5 ps over the six corner and temperature points |
|---|---|
| Lowest band, lowest frequency | -0.07% (ff_hot, 125 C) |
| Highest band, highest frequency | -0.25% (ff_hot, 125 C) |
| Overlap of adjacent bands | -0.08 points of 8.4 to 12.2% (tt, -40 C) |
| Headroom | -0.07 mV (ff_hot, -40 C) |

Every frequency reads a little low at 5 ps, by far less than any margin, and the run takes about
4 minutes of CPU on a quiet machine.

