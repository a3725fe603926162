# Static phase error of the detector and pump under mismatch

## Failure

A run outside signoff gave every device of mr_pfd and mr_cp its own delvtrand (15 mV
sigma, seeds 1 to 8) and measured the pump's net charge per reference cycle at zero phase
error, code 7, vd of 0 and tt. Converted to phase with the 20 uA gain, the spread was 11 ps
rms, with one seed at -23 ps against the +-40 ps static phase error row.

## Cause

In lock both outputs pulse for the 50 ps reset, and any difference between the up current
(p source 1 plus n source 2) and the down current (p source 2 plus n source 1) is pumped for
that time. The sources run in moderate inversion with little headroom, so 15 mV on one of them
moves its current by about 20%. Runs with the offsets in one block only showed the pump at 11
to 16 ps and the detector at 2 ps.

## Fix

Each source is now four 4-fin units, as it would be placed in a common-centroid array, with
the same 16 fins in all. Since the offset is drawn per device, one unit's offset moves the
source by a quarter. The same eight seeds give 8 ps rms and at most 10.8 ps. The nominal
figures did not change.

Note that the per-device rule gives a single 16-fin device the offset of a single fin, so a
block that draws its large devices as one instance looks worse under it than it would be.
