# Headroom of the regulator amplifiers

## Failure

Three versions of the regulator lost their loop gain at one corner:

- With the vn loop sensing a tap between vp and vn (so that an NMOS pair could be used), the
  error and the noise of the vn amplifier reached vn multiplied by 4.6.
- With the vd pair sharing the NMOS load of the PMOS-input vn amplifier, its drains sat 30 mV
  above its sources at ff_hot, and vn no longer followed vd.
- At ss_cold the vp amplifier's output fell to 80 mV above its tail, because the pass device,
  with 90 mV across it, needs more gate drive than the mirror ratio predicts. The DC rejection
  of VDD ripple dropped from 0.5% to 3.6%.

## Cause

At 0.665 V an amplifier whose inputs sit near 0.1 V or 0.45 V has about 100 mV for each device
between its tail and its output, and each of the fixes above took that margin from a device
that then left saturation.

## Fix

The vn amplifier compares vn directly with a tap of the vp divider through a PMOS pair, and the
vd pair is folded into its load through PMOS mirrors. The second-stage drives are sized so that
the first-stage outputs stay centred at ss_cold, where the margin is smallest (five times the
load current on the vp side, four on the vn side). The remaining systematic offset is about
1 mV at tt and at ss_cold and 6 mV on VP-VN at ff_hot.
