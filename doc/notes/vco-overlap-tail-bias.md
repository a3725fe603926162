# Band overlap in the vco bench while the vd-tail bias settles

## Failure

With the regulator's filtered vd-tail bias, the vco bench at ss_cold and -40 C gives an overlap
of 0.64% with VP 30 mV low and VN 15 mV high (run base-offtop, schematic) and -1.05% on nominal
parts (run base-ss-m40, schematic), against 8.4 to 11.7% before the filter. We first suspected
the fixed MOS load, whose capacitance falls at a low swing (see the note on the passive spread of
the bands), so that the band steps would grow. They do not: band 7 at vd = 0 runs 1.506 times
band 0 with the parts offset and 1.529 times on nominal parts, so the steps are slightly smaller
at the lower swing.

## Cause

The overlap is lost in bands 0 and 1, whose spans are 2.5% (offset) and 1.8% (nominal), against
27% and 18% in band 7. The ring is not the cause. VP-VN hardly follows vd in the first segments,
and how far it moves grows along the run (swing at vd = +0.2 V minus swing at -0.2 V, from the
segments' rail figures):

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| base-ss-m40, nominal (mV) | 3.0 | 6.9 | 12.4 | 17.6 | 21.0 | 23.6 | 24.9 | 26.6 |
| base-offtop, offset (mV) | 3.0 | 7.1 | 12.8 | 18.2 | 21.7 | 24.5 | 25.7 | 27.6 |
| diag-offtop-lead, offset, 262 ns lead (mV) | 27.7 | 29.3 | 29.2 | 30.4 | 29.9 | 30.9 | 30.3 | 31.2 |

The gate of the vd tails is filtered by Rnbf and Cnbf (50 ns at tt, 72 ns at ss with rscale and
cscale at 1.2), and nbias itself only settles about 50 ns after the start. The bench opens its
first window at 66 ns, so the control gain is a fraction of its final value in the low bands and
reaches it only near band 7. At ff_hot the time constant is 32 ns, which is why the offset
bottom there still showed 6.35% (run base-offbot).

The same deck with a 262 ns lead (diag-offtop-lead, a scratch copy of the base-offtop deck) gives
the ring's real figures for the offset top: overlap 18.6%, band 0 from 2.423 to 3.033 GHz and
band 7 from 3.540 to 4.620 GHz.

## Fix

The regulator bypasses Rnbf until a timer on en runs out (2 Mohm and 0.1 pF into an inverter,
about 140 ns at tt), through an NMOS of about 10 kohm, as mr_bias bypasses its V0 filter. The
filter still acts at the operating point of the noise runs. With the bypass the vco bench at ss_cold
and -40 C gives 12.15% overlap on nominal parts (run byp-ss, schematic), against -1.05% without it.
