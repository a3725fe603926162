# The ring runs faster cold

## Failure

The corners pair slow process with cold and fast process with hot, on the plan's expectation that
the ring's reduced swing runs slower cold on FinFETs, so that ss_cold and ff_hot bound the ring's
frequency. The band_hold bench shows the opposite at tt: at a fixed VP-VN of about 0.46 V, band 4
runs 5.052 GHz at -40 C and 4.360 GHz at 125 C.

## Cause

The usual reading is that at a 0.46 V swing the ring's devices sit above their
zero-temperature-coefficient point, so the fall of mobility with temperature outweighs the fall
of threshold voltage. We have not swept the swing to find that point. Either way the ring slows
when hot, by about 0.08% a kelvin.

## Consequence

Slow process with hot and fast process with cold are the ring's real extremes. The locked range
rows now run at both -40 and 125 C at every corner, which reaches both. The ring has since been
moved to the swing at which its frequency does not follow temperature (see the note on the ring's
zero-temperature-coefficient swing).
