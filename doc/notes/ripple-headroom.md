# Ripple at the headroom's worst point

## Failure

The project rows ripple_headroom_vdd and ripple_headroom_gnd run the ripple bench at ss, 0.665 V,
125 C and vd = +0.2 V, where the pass devices have least headroom. A 1% step on ground moved the
ring by 0.218% against the 0.2% limit (run rip-ss0, schematic, band 4). The other three cases
pass, two of them with little margin (CI-4 gave the same figures):

| Case | VDD | Ground |
|---|---|---|
| DC, 1% step (run rip-ss0) | 0.139% | 0.218% |
| 10 MHz, 1% sine (run rip-ss10) | 0.183% | 0.191% |
| locked ripple rows at ss_cold, -40 C, vd = +0.03 V, DC (run rip-ss0) | 0.005% | 0.100% |

## What is known

The ripple bench puts bias, regulator, ring and control between vddc and vssc, so a 1% step up on
ground is a 1% step down of the supply that all of them see, and the VDD case a step up. Only
vdd - VP changes, so only the VP side is stressed. In the operating point of that case VP sits at
0.528 V and VN at 0.114 V, so the pass devices keep 137 and 114 mV. V0 itself is clean there: the
bias bench at ss_cold and 125 C gives 0.0027 V/V from either rail at DC (run bias-ss125). A ring
gain near 29 GHz/V puts the ground case at about 0.37 mV of VP-VN for the 6.65 mV step, 0.055 V/V.
The PMOS pass device runs in weak inversion, where it needs a few kT/q of drain voltage to
saturate, about 100 to 140 mV at 125 C, so its output conductance and the regulator's sensitivity
rise quickly as vdd - VP falls. The two cases bracket it: 0.139% with vdd - VP near 144 mV and
0.218% near 130 mV, about 0.006% a millivolt.

## Status

No change to the regulator has been tried for this case yet. The first candidate moves both rails
down by about 10 mV at the same VP-VN, which the sense divider can do alone: Rd1 6.65k, Rd2 76.8k
and Rd3 28.5k (k = 0.9406 VP and m = 0.2545 VP, with the capacitors scaled for equal time
constants) give VP near 0.485 V and VN near 0.123 V at tt and vd = 0. That gives the VP side about
10 mV more and, by the slope above, should bring the ground case near 0.16%, while the headroom
row's worst point (ff_hot, 125 C, 111.9 mV in CI-4) falls to about 102 mV. It changes every bench
that holds the regulator, so it needs a whole sign-off run. The ground row stands in
`signoff/pending` with its figure.
