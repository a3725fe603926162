# Pump trim steps and span

The 4-bit code picks a tap of the trim ladder, and each code raises the pump current by the
same ratio. The plan asks for geometric steps of at most 6% over a span of at least 2.4 times.
Fifteen steps cannot give both, because 1.06^15 = 2.397, and a span of 2.4 needs 2.4^(1/15) =
1.0601, a step of 6.01%. The previous ladder took the span, with 6.01% steps at tt and up to
6.028% at ss_cold, so the step row failed there.

We keep the step rule, because the step sets the bandwidth's trim error (half a step), while
the span only sets how far the trim reaches. The span row stays open with its figure.

## Ladder

The steps grow when cold, where the n mirror compresses least, by up to 0.03% against tt at 25
C. The ladder therefore aims at equal steps of 5.965% at tt, which leaves every corner and
temperature under 6.00%. Two passes of the pump bench at tt set the resistors, each scaling the
tap voltages by the ratio of the target current to the measured one.

| Point | Smallest step (%) | Largest step (%) | Span |
|---|---|---|---|
| tt | 5.965 | 5.966 | 2.385 |
| tt, -40 C | 5.979 | 5.991 | 2.391 |
| tt, 125 C | 5.922 | 5.960 | 2.377 |
| ss_cold | 5.973 | 5.983 | 2.389 |
| ss_cold, 125 C | 5.907 | 5.949 | 2.373 |
| ff_hot | 5.928 | 5.963 | 2.378 |
| ff_hot, -40 C | 5.981 | 5.994 | 2.392 |

The figures come from the schematic (runs pump-g-pump-tt, pump-g-pump-ss_cold,
pump-g-pump-ff_hot, pump-g-pump-tt-m40, pump-g-pump-tt-125, pump-g-pump-ss_cold-125 and
pump-g-pump-ff_hot-m40).

## Span

The span is 2.373 to 2.392 against 2.4, so the trim reaches about 1% less far than the plan
assumed, and the pump_span row stays open with its worst figure. The logic's trim window must
use the measured span, not 2.4.
