# Settling run stepped by its own edges

## Failure

The settling run held detector, pump, filter, references and regulator as transistors and ring,
buffer, divider and counter as one oscillator model, yet it stepped at a fixed 3 ps for 0.45 us.
It took about 27 minutes of CPU a corner in the whole sign-off runs and 19.7 minutes at tt on a
quieter machine (run settle of the loop bench at tt, 1182 s), the largest part of CI's 58 to 62
minutes. Showing lock at ratios 14 and 16 as well would have tripled it.

## Cause

Only the detector and pump switch quickly, and only around the reference and fb edges, but a
fixed step pays for every picosecond of the 3.2 ns period. The model also ran at the ring's rate,
so its divider forced a time point at every ring edge.

A longer step does not work on its own. The kit's devices abort when a long step meets an edge
(see the note on transient aborts), and with ngspice's default charge tolerance of 10 fC the
truncation error never acts on nodes of a few femtofarads, so nothing shortens the step at an
edge.

## Fix

The oscillator model (`bench/behav/mr_osc_beh.sp`) now runs at the fb rate. Its phase integrates
the fitted ring frequency divided by the ratio, and fb follows it after the divider's delay, with
the same 20 ps edges as before. The detector acts on rising edges only, so fb has a 50% duty cycle
and falls with the reference, which leaves one cluster of fine steps at each falling edge in place
of two. The earlier model stays as `mr_osc_ring_beh` for checks like the one below
(`python3 -m mallard.loop --ring-rate`).

The run then lets truncation error pick its steps, with the charge tolerance at 1e-18 C, xtrtol
at 7, abstol at 100 pA, a 200 ps ceiling, breakpoints every 5 ps through the first 0.5 ns and
breakpoints 30 and 5 ps ahead of every reference and fb edge. The note on transient aborts gives
the reason for each. At tt a 0.45 us run now has about 34,500 time points, 240 a reference
period: about 140 at the rising edges, 90 at the falling edges and 16 between them.

## Check against the fixed step

Both forms ran from one fit at tt, ratio 15, on the circuits of the same checkout (band 4, lock
at 4.6875 GHz, ring gain 23.0 GHz/V, run compare at tt, a private check through the loop bench's
own functions). Figures are from the schematic.

| Settling run | Static phase error | Spur | Spread, last 24 cycles | Time points | ngspice CPU |
|---|---|---|---|---|---|
| ring-rate model, fixed 3 ps (settle15_ring) | -2.347 ps | -106.79 dBc | 0.12 ps | 152,738 | 1286 s |
| fb-rate model, own edges (settle15) | -2.627 ps | -105.16 dBc | 0.15 ps | 34,529 | 461 s |
| difference | 0.28 ps | 1.63 dB | | | 2.8 times less |

The static phase error agrees within 0.5 ps and the spur within 3 dB. Both runs settled from the
50 ps step. The spur moves with VP-VN ripple of 0.12 against 0.15 uV, far inside the -32 dBc
limit either way.

At ratios 14, 15 and 16 the three settling runs of one corner take about 6.5 minutes of CPU each
at tt on a quiet machine, so all three together take about what one run took before. Under CI's
full load each took 10.1 to 11.4 minutes (CI-4).
