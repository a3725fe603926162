# Ripple bench at 1 MHz: the response from a rising and a falling step

The 1 MHz cases of the ripple bench used to run one whole ripple period on each rail (1046 ns at
a 10 ps step) and fit 16 windows of 20 cycles with an offset and a sine. They were the bench's
longest runs, about 9 minutes of ngspice CPU a rail, and their figures were not what the rows ask.

## What was wrong with the whole period

Two things sat in the old figures besides the ring's response. The first is the start tail of the
note on the ripple bench's start tail: after the held operating point is released the regulator
creeps, and the old plan reads part of that creep as ripple (0.071% at ss_cold and 0.047% at ff_hot
on a run without any ripple). The second is the windows themselves. A window of 20 cycles is about
4.2 ns, and at a 10 ps step a rising crossing is interpolated from two or three points, so a
window's frequency carries an error of a few hundredths of a percent. The windows of a run without
ripple scatter by up to 0.13% from one to the next at ss_cold. A fit of 16 such windows is then as
much noise as response.

## The method

At 1 MHz a ripple period is long against the regulator's settling, which is over within about
15 ns. We therefore start four runs from the same held operating point: a rising and a falling 1%
step on VDD, and the same on ground, each 20 ns of lead and 60 ns after the step at a 5 ps step.
Both runs of a rail are the same run until the step. From then on the rising run's edges lead the
falling run's by twice the integral D(t) of the ring's linear response y(t) to a 1% step. Taking
half the difference leaves out the start tail, which both runs carry, and the part that a one-sided
step rectifies, which has the same sign in both.

The final value y_inf is the slope of D over the span's second half. With E = D - y_inf t, the
response at the ripple frequency is

    H(jw) = y_inf + jw (E(T) e^-jwT + jw integral_0^T E(t) e^-jwt dt)

which is exact for a response that has settled by T. The bench fails the case when the slope of D
over the span's third quarter differs from that over its fourth by more than 0.005 points, a
quarter of what the figures may move between methods. The edges are read from ph1 through the
rails' mid level, and D is read edge by edge, so no window's timing error enters the slope.

## Check against a whole period read by phase

To see which figures are right we ran, outside the project, one whole 1 MHz sine period on each
rail and one without ripple from the same start, at a 5 ps step with ph1 written out (runs
sine-tt, sine-ss_cold and sine-ff_hot, schematic, band 4, vd = +0.03 V). The ring's phase against
the quiet run was fitted with an offset, a slope, and the sine and cosine at the ripple frequency
and at twice it. The first harmonic of that fit is the row's figure without the start tail and
without window noise. The old figures come from the old bench on the same circuits (runs old-tt,
old-ss_cold and old-ff_hot), and the new ones from the bench as it is now (runs new-tt,
new-ss_cold and new-ff_hot, read at the 60 ns span).

| Corner | Rail | Old bench (%) | Whole period by phase (%) | New bench (%) |
|---|---|---|---|---|
| tt | VDD | 0.1116 | 0.0388 | 0.0386 |
| tt | ground | 0.0450 | 0.0387 | 0.0385 |
| ss_cold | VDD | 0.1692 | 0.0581 | 0.0574 |
| ss_cold | ground | 0.0348 | 0.0587 | 0.0573 |
| ff_hot | VDD | 0.0633 | 0.0151 | 0.0144 |
| ff_hot | ground | 0.0449 | 0.0153 | 0.0144 |

The new bench lies within 0.0015 points of the whole period read by phase at every corner, and the
two rails now read nearly alike, as they should for a chip that sits between its two supplies.
Against the old bench the figures move by up to 0.112 points, far outside the 0.02 points or 10%
that a cheaper method may move them. The old figures are the ones that are wrong there, since they
hold the start tail and the window noise. The locked rows ripple_vdd and ripple_gnd are judged at
1 MHz on the new figures from now on. Their DC and 10 MHz cases are as before.

A one-sided step against a run without ripple was tried first (runs step-tt, step-ss_cold and
step-ff_hot). It read VDD low and ground high by up to 0.0055 points at ss_cold, which is the
rectified part of the response: the whole-period fit gives a second harmonic of 0.0025 points on VDD
there. The rising and falling pair removes it.

The figures settle within 0.001 points by 60 ns at every corner. At ff_hot a slow part remains,
0.0139% at a 40 ns span, 0.0144% at 60, 0.0148% at 100 and 0.0151% for the whole period, well
inside what the rows allow.

## Cost

A 1 MHz case now holds four runs of 86 ns at 5 ps in place of two of 1046 ns at 10 ps, about 69,000
time points against 210,000. At tt the bench as it is now took 83 to 94 s of ngspice CPU a run and
373 s for the case (run new60-tt, the machine otherwise idle), against 535 to 568 s a run for the
old bench on the same machine with other runs beside it (runs old-*), about 1100 s for its two runs.
