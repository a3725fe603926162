# Ripple bench at 1 MHz: half a period against a quiet run (tried, not kept)

The ripple bench runs bias, regulator and ring from their operating point, found with the ring
held at one node, and starts a 1% sine on VDD or on ground after a 20 ns lead. At 1 MHz each rail
runs 1046 ns, and the deck fits 16 windows of 20 cycles over one whole ripple period with an offset
and a sine. That is what the bench did until its 1 MHz case moved to a rising and a falling step on
each rail (note on the ripple bench's step response), which also leaves the tail out; its DC and
10 MHz cases still run as below.

To cut its cost we tried, on a branch copy of the project, three runs side by side: one with the
ripple on VDD, one on ground, and a quiet run from the same start without ripple. Each lasted 20
ns of lead, 20 ns of settling, half a ripple period and 6 ns (546 ns at a 10 ps ceiling). The
bench read the rising crossings of ph1 through the ring's mid level, took windows of 100 cycles
(about 21 ns) over the half period, divided each window's frequency in a ripple run by the same
window's frequency in the quiet run, and fitted that ratio with an offset and sines at the ripple
frequency and at twice it. It moved the figures by more than the 0.005 points that a cheaper
method of the same measurement may move them, so it was not put into the bench. What it showed
about the start is below.

## Cost

The 1 MHz case is the bench's costly one. Each rail's run covers 1046 ns, about 7.5 minutes of
ngspice CPU on a quiet machine (run loop-ripple-tt) and 14 to 16 minutes with 9 to 14 runs
sharing the 8 cores. The ngspice statistics of run rip1m-wave-tt show where it goes. Every one
of its 104,616 time points sits at the 10 ps ceiling, each takes 3.9 Newton iterations on
average, and 884 s of its 965 s are spent loading the matrix, that is in the BSIM-CMG models.
The cost is therefore set by the length of the transient, and a shorter span is the only large
saving that keeps the step.
Saving only the vectors that the measurement reads cut the run's memory from 390 MB to 20 MB,
with no CPU saving that could be told apart from the load on the shared machine.

## The start tail

A fit over part of a period first gave figures far from the old ones, and a run without ripple
showed why. After the held operating point is released, the regulator's output creeps up by
about 0.3 mV of VP-VN and the ring's frequency rises with it, by 0.16% at tt and 0.21% at
ss_cold between 40 ns and 1 us, most of it with a time constant near 80 ns. V0 moves by less
than 0.06 mV in that time, so this is not the slow drift of the reference seen before. Read
with the old plan (16 windows of 20 cycles over one whole period, fitted with an offset and a
sine), the quiet run alone gives 0.041% at tt and 0.063% at ss_cold, as large as the ripple
response itself. The old 1 MHz figures are therefore the sum of the ripple and a part of this
tail. A shorter span reads a different part of the tail, so it cannot reproduce them.

Dividing by the quiet run removes the tail, because both runs take the same steps from the same
state until the ripple starts. What is left at 1 MHz over one whole period is close to an equal
and opposite response on the two rails, as expected of a chip that sits between vddc and vssc.
There is also a small rectified part, up to 0.004% at twice the ripple frequency, that has the
same sign on both rails. Over a whole period it is orthogonal to the sine, but over half a period
it is not, so the fit carries the second harmonic as well.

## Figures

Every figure is from the schematic, band 4 and vd = +0.03 V. The runs named rip1m-wave and
rip1m-quiet are the old deck over one whole period with the waveform written out, with the
ripple on and off. The rows marked "from the first 546 ns" apply the new measurement to the
start of those runs, which hold the same steps as a 546 ns run. CPU is the ngspice CPU of each
run, with 9 to 14 runs sharing the machine except in rip1m-half-tt and rip1m-half-ss (3 to 6).

| Corner | Method | Runs | vdd_pct | gnd_pct | CPU a run |
|---|---|---|---|---|---|
| tt | old, whole period in the deck | base-ripple1m-tt | 0.0625 | 0.0454 | 859 and 851 s |
| tt | old, repeated with the waveform | rip1m-wave-tt | 0.0625 | 0.0454 | 956 and 952 s |
| tt | old plan on the quiet run | rip1m-quiet-tt | 0.0407 | | 854 s |
| tt | whole period against the quiet run | rip1m-wave-tt, rip1m-quiet-tt | 0.0353 | 0.0354 | |
| tt | new, from the first 546 ns | rip1m-wave-tt, rip1m-quiet-tt | 0.0350 | 0.0324 | |
| tt | new, on the branch copy | rip1m-half-tt | 0.0350 | 0.0324 | 412, 371 and 414 s |
| ss_cold | old, whole period in the deck | rip1m-wave-ss | 0.0982 | 0.0516 | 911 and 861 s |
| ss_cold | old plan on the quiet run | rip1m-quiet-ss | 0.0635 | | 792 s |
| ss_cold | whole period against the quiet run | rip1m-wave-ss, rip1m-quiet-ss | 0.0536 | 0.0539 | |
| ss_cold | new, from the first 546 ns | rip1m-wave-ss, rip1m-quiet-ss | 0.0540 | 0.0551 | |
| ss_cold | new, on the branch copy | rip1m-half-ss | 0.0540 | 0.0551 | 366, 355 and 297 s |

Against the old method the new figures move by -0.028 and -0.013 points at tt and by -0.044 and
+0.004 points at ss_cold, which is the tail's share and not a change of the circuit. Against the
whole period measured the same way they agree within 0.003 points at both corners. A quarter
period with a first harmonic alone was also tried on the same runs, and it missed the whole
period by up to 0.007 points at ss_cold (0.047 and 0.061), because of the rectified part. A
quarter period with the second harmonic is too poorly conditioned to use (condition number 570
against 23 for half a period).

Runs rip1m-half-tt and rip1m-half-ss, the new bench on the copy, gave the same figures as the
first 546 ns of the longer runs to the fourth digit. A 1 MHz case would cost three transients of
546 ns against two of 1046 ns, 22% less CPU, and its wall time would be about half the old one
when the three runs go side by side. Run rip1m-half-tt took 1197 s of CPU in all against 1710 s for
base-ripple1m-tt, on a machine that was less loaded by then, and 13.1 minutes of wall time with
two runs at once (rip1m-half-ss 1018 s and 11.0 minutes).

## Why it is not in the bench

A cost cut must leave the figures where they were. This one moves them by up to 0.044 points,
because the old figures hold part of the start tail and the new ones do not. Removing the tail is
a change of the measurement, which the locked ripple rows and the open item on ripple at the
headroom's worst point must see in whole runs at both wire loads. The bench therefore keeps its
whole period, and the 1 MHz cases keep their cost.

## The DC and 10 MHz cases

Both start from the same held operating point and carry the same tail. Read with their plans at
a 10 ps step, run rip1m-quiet-tt gives 0.039% for the 10 MHz fit and 0.090% for the DC step, and
run rip1m-quiet-ss gives 0.039% and 0.050%, while those cases run at 5 ps. For a step the tail
adds to one rail and takes away from the other. At tt the two DC figures, 0.050% and 0.123% (runs
rip-dc-old-tt, schematic), fit a response near 0.036% on each rail plus or minus 0.086% of tail.
That is an estimate and was not measured. The open item on ripple at the headroom's worst point
(0.218% on ground, 0.139% on VDD, DC, ss_cold, 125 C, vd = +0.2 V) may hold the same tail, and a
quiet run for each case, or a start that leaves no tail, would settle it. Neither was run at that
point.
