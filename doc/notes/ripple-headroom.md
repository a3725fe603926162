# Ripple at the headroom's worst point

## Failure

The project rows ripple_headroom_vdd and ripple_headroom_gnd run the ripple bench at ss, 0.665 V,
125 C and vd = +0.2 V, where the pass devices have least headroom. A 1% step on ground moved the
ring by 0.218% against the 0.2% limit (run rip-ss0, schematic, band 4). The other three cases
pass, two of them with little margin:

| Case | VDD | Ground |
|---|---|---|
| DC, 1% step (run rip-ss0) | 0.139% | 0.218% |
| 10 MHz, 1% sine (run rip-ss10) | 0.183% | 0.191% |
| locked ripple rows at ss_cold, -40 C, vd = +0.03 V, DC (run rip-ss0) | 0.005% | 0.100% |

## What is known

In the operating point of that case VP sits at 0.528 V and VN at 0.114 V, so the pass devices keep
137 and 114 mV. V0 itself is clean there: the bias bench at ss_cold and 125 C gives 0.0027 V/V from
either rail at DC (run bias-ss125). A ring gain near 29 GHz/V puts the DC ground case at about
0.37 mV of VP-VN for the 6.65 mV step, 0.055 V/V, so the loss is in the regulator's two loops,
whose gain falls as the pass devices near the edge of saturation when hot.

## Status

No change to the regulator has been tried for this case yet, since its loops also set the step
response that the settling and transistor runs were checked with. The ground row stands in
`signoff/pending` with its figure. Raising the loop gain of the VN side, or moving the swing's
centre up by a few millivolts to share the headroom more evenly, are the first two candidates.
