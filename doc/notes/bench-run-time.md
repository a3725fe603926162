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

The ripple bench runs its 10 MHz and DC cases at a 5 ps maximum step and its 1 MHz case, two
microseconds long, at 10 ps. At 10 MHz and tt a 5 ps step changed the result by 1% and a
10 ps step by 7% against 2.5 ps, while the result sits ten times below its limit. The vco bench
keeps 2.5 ps, 50 steps a cycle at 8 GHz.

## Time-out on a busy machine

In one whole sign-off run the three 1 MHz cases stopped at the default 30-minute limit, while
another long run shared the machine and more ngspice runs than cores were going. A 1 MHz case
took more than 20 minutes of CPU in a later run. The vco and ripple benches now have 60-minute limits; the
step and the length of the run are unchanged.
