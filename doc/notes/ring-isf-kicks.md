# Charge kicks for the ring's ISF

The ring's impulse sensitivity function comes from one transient per ring node, at the lock point
of the ÷15 band. The node gets 24 kicks of 1 fC, each a 2 ps triangle of current, spaced 3 cycles
and 1/24 of a cycle apart, and each kick's phase shift is read from the node's crossings 1.4 to 3
cycles after it, against its crossings before it, at the ring's free-running period. The first
three versions of this bench gave wrong answers, and each fix is kept in `mallard/isf.py`. All
figures below come from the schematic at tt.

## Failure

1. With 2 fC kicks, all of one sign and each injected from ground, ph1's kicks landed on phases
   2.0 to 3.8 rad only, around its falling edge, and the period drifted from 213.3 to 214.3 ps
   during the run (run isf-tt1).
2. With each kick run restarted from the settled state of one long run with `uic`, the rails
   jumped by up to 60 mV at the restart and the period swung from 199 to 223 ps (run isf-tt2).
3. With the restart fixed, the crossings after a kick still disagreed by up to 0.8 ps, and the
   shift grew by about 0.3 ps every cycle after a kick (run isf-tt3).

## Cause

1. Every kick delays the ring by up to 0.15 rad, which is more than half of the schedule's own
   step of 2π/24, so the ring locked onto the kick train near the edge where the two cancel.
   Separately, the rails ring at about 500 MHz for some 30 ns after the ring starts from its
   operating point, so the period is not settled at the first kick.
2. The models' internal nodes can't be given an `.ic`, and with `uic` they start at 0. The gate
   charge of the ring's MOS loads then moves when they snap to their rails.
3. A kick from ground leaves its charge on the rails' 2 pF of decoupling. 1 fC there moves VP-VN
   by about 0.5 mV, which changes the period for several cycles. The `.noise` runs hold the rails
   with ideal sources, so the ISF must be taken with VP-VN held as well. The path by which the
   ring's own device noise moves the rails through the regulator is therefore left out of this
   estimate.

## Fix

Kicks alternate in sign, so the ring's phase does not drift against the schedule. One lead-in of
30 ns runs once, and the three kick runs restart from its last point with every node held for the
operating point instead of `uic`. Half of each kick comes from VP and half from VN, so VP-VN is
not moved. The kick schedule uses the period measured at the end of the lead-in. With these, the
three nodes give the same ISF, the kick phases cover the cycle evenly, and a kick's crossings
agree within 0.15 ps (run isf-tt4). Kicks of 0.5 fC gave the same rms ISF within 0.3% (run
isf-lin-tt).
