# Model agreement and the settling run's start

The loop bench compares the loop model, with the corner's blocks measured by `mallard.blocks`,
with each settling run on its 50 ps phase step. The figure is the largest difference between the
two phase-error responses, one value a reference cycle, as a share of the step.

## Failure

The first comparison started the model exactly in lock. At ff_hot it read 22.6 to 23.5% against
the 20% limit (run loop7-ff, schematic), and 9.8 to 10.1% at tt (run loop7-tt). The settling run's
error fell more slowly than the model's and undershot by about 3 ps where the model undershot by
about 10 ps.

## Cause

The settling run starts at the lock voltage that the vco fit gives, and its own loop settles 0.26
to 1.42 mV of vd away from it (0.55 mV at tt, 1.4 mV at ff_hot, where the band's gain is lowest
in VP-VN). That start is a small frequency step of about 0.05% at ff_hot on top of the phase
step, and it drifts the phase by about 2 ps a cycle at first, which the model did not see.

## Fix

The bench now reads the run's start offset (vd at the start less its mean over the settled
window) and starts the model the same distance from its own lock. Recomputed from the same
settling runs, with the blocks measured at each corner in runs blocks-tt, model-ss2 and model-ff,
the figure falls to 4.2 to 4.3% at tt, 4.1 to 4.7% at ss_cold (run loop7-ss) and 1.4 to 2.9% at
ff_hot. The settling runs themselves are unchanged.
