# Measurement windows of the vco bench

## Failure

The vco bench measured 20 cycles in each of 24 fixed windows, sized for a lowest frequency of
2.6 GHz and 7% more a band. At ss and 125 C the ring went below that, and two windows found no
20 cycles, so the range rows there had no figure. With the new ring the first transient at tt
found no cycle at all in its first window, and a later run at ss and 125 C lost the last edge of
one window (runs core-vco1, core-vco2 and core-vco3, schematic).

## Cause

A window's length was set from an assumed period, not the ring's own. The deck also relied on
numerical noise to move the noiseless ring off its metastable point after power-up, which the
new ring, with its switched MOS capacitors, did not do within 60 ns. Finally, a count taken from
the first period alone overran the window when the following periods were a little longer.

## Fix

Every segment settles for 2.5 ns and is then measured over as many whole cycles as fit in its
window, counted from the first period, with a tenth of the window kept spare; a segment with fewer
than 8 cycles, or whose edges are not found, stops the run with an error. The transient starts
with one ring node 0.1 V apart. The bench now runs 24 segments of 6 ns after a 62 ns lead, 206 ns
in all against 272 ns, and also prints the pass devices' headroom.

## Slow bands on offset parts

With VP 30 mV low and VN 15 mV high at ss and -40 C, band 0 at vd = -0.2 V runs at 1.88 GHz
(run byp-top, schematic), and a 3.5 ns window holds only 7 whole cycles after the first, so the
run stopped before it gave any figure. Each segment is now 10 ns, a 6 ns window after the 4 ns of
settling, which holds 8 cycles down to about 1.65 GHz. The run is about 30% longer.
