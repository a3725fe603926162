# Pump trim centre

The trim in `mr_kvco_trim` picks the pump code from D = c7 − c0, the band's gain in counts over
the control range, so that icp × Kvco / N stays constant. Its first table put code 8 at D = 86
for N = 15, which is the typical Kvco of about 2.1 GHz/V.

## Failure

The logic bench's case kvco_1p4_n16 (Kvco 1.4 GHz/V at ÷16, model figures of the typical
corner) failed two checks: the trim saturated at code 15 with `trim_limit` set, and icp × Kvco / N
came out 1.09 trim steps from the centre. The plan's window of 1.4 to 2.8 GHz/V at ratios 14 to
16 spans D / N from 3.58 to 8.19, a factor of 2.29, inside the codes' 1.05965^15 = 2.38. So the
window fits, but the table was centred on the typical part, not on the window, and needed
code 16 at the slow end.

## Fix

Code 8 now sits at D / N = 79 / 15, the middle of the window in trim steps once the codes'
own offset is counted (codes 0 to 15 reach 8.5 steps up and 7.5 down). Each end of the window
then keeps about 0.85 of a code. `rtl/trim_table.py` writes the table into `mr_kvco_trim.sv`,
and a test checks the file against it. With the new centre all 49 cases of the logic bench pass
(`python3 -m mallard.logic`), and a cold start at the typical corner picks code 5 at D = 92 for
÷15.

## Cost

The constant that the trim holds is now lower. With the typical figures of the logic bench
(tests/cases/logic_tt.json, whose regulator pole is an assumed 300 MHz), the model gives a
bandwidth of 7.04 MHz and a margin of 63.6° at code 5, where code 8 gave 8.52 MHz and 63.2°. That
is inside the specification's 6 to 12 MHz but below the plan's 8.5 MHz. Holding 8.5 MHz over the
whole window would need the pump's current scale about 16% higher, because the slow end of the
window (1.4 GHz/V at ÷16) then asks for 35 uA, past code 15's 30.8 uA. The pump's scale is not
changed here.
