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

The ripple bench puts bias, regulator, ring and control between vddc and vssc, so to first order a
1% step up on ground is a 1% step down of the supply that all of them see, and the VDD case a step
up. Of the two pass devices, only the PMOS sees its headroom change. In the operating point of that case VP sits at
0.528 V and VN at 0.114 V, so the pass devices keep 137 and 114 mV. V0 itself is clean there: the
bias bench at ss_cold and 125 C gives 0.0027 V/V from either rail at DC (run bias-ss125). A ring
gain near 29 GHz/V puts the ground case at about 0.37 mV of VP-VN for the 6.65 mV step, 0.055 V/V.
The PMOS pass device runs in weak inversion, where it needs a few kT/q of drain voltage to
saturate, about 100 to 140 mV at 125 C, so a first guess was that the VP side's headroom sets the
figure.

## Attempts

1. Both rails moved down by about 10 mV at the same VP-VN, through the sense divider alone
   (Rd1 6.65k, Rd2 76.8k, Rd3 28.5k, k = 0.9406 VP and m = 0.2545 VP, capacitors scaled for equal
   time constants), in a scratch copy. The ground case fell only from 0.218% to 0.213% and the VDD
   case rose from 0.139% to 0.147%, while the headroom row's worst point (ff_hot, 125 C) fell from
   111.9 to 101.0 mV. Headroom is not the main cause, and the change was not kept.

The same case at other controls (runs rip-ss125-vd0 and rip-ss125-vdm, ss_cold, 125 C, DC) shows
that the figure follows the control and that the ground case is near its limit at vd = 0 too:

| vd | VDD | Ground |
|---|---|---|
| -0.2 V | 0.031% | 0.110% |
| 0 | 0.089% | 0.197% |
| +0.2 V | 0.139% | 0.218% |

The two rails' figures are not equal and opposite, so the response 20 ns after a step is not a
plain change of the supply. Three diagnostic runs in scratch copies of the ripple deck (ss_cold,
125 C, vd = +0.2 V, DC) each held one of the bias block's outputs at its operating-point value
with an ideal source on vssc:

| Held | VDD | Ground |
|---|---|---|
| nothing (CI-4) | 0.139% | 0.218% |
| V0 | 0.136% | 0.218% |
| nbias, the tails of the vd pairs | 0.120% | 0.200% |
| vcm, the common mode of the control | 0.083% | 0.161% |

V0 plays no part. Most of the figure comes in through the control's common mode: vcm sits near
half the supply and moves with it, and the regulator's vd pairs, which run further off balance as
vd grows, pass part of that common-mode step on to VP. The locked ripple rows run ss_cold at
-40 C only, where the ground case reads 0.100%, and do not see this.

2. The vd pairs' four tails (Npt1, Npt2, Nnt1, Nnt2) were made stiffer in scratch copies, same
   case. Ideal 10 uA sources in their place gave 0.101% and 0.154%, so the tails carry much of
   it. Longer tails at the same gate bias (l = 84n with 16 fins, and l = 168n with 32 fins) gave
   0.174% and 0.244%, and 0.172% and 0.270%, worse, because they also drew more current, which
   raised the control gain (the ring ran at 4.945 and 4.971 GHz against 4.898). Not kept.
3. Each tail became a self-cascode, a 32-fin device on nbias above the tail (8 or 10 fins), in
   scratch copies, same case. With 8 fins below, 0.104% and 0.206% at 4.813 GHz; with 10 fins,
   0.130% and 0.241% at 4.866 GHz. At the same ring frequency, that is at the same control gain,
   neither is better than the present tails. Not kept.

Across the three attempts the ground figure follows the ring's frequency at vd = +0.2 V, that is
the control gain, more than anything done to the tails. The control's contribution to VP, not
the headroom, carries the supply step, so the next step is a control path whose gain does not
move with its common mode (for example a vd pair whose tails and degeneration are referred to a
common mode that the pump's loop holds), or a common-mode reference for the pump that does not
follow the supply.

## Status

The ground row stands in `signoff/pending` with its figure, after three recorded attempts.
