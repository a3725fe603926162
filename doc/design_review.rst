Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic only. A second
reading of the plan against the specification added R1 to R3. The first loop as built was then
reviewed by reading its netlists and results and by short runs at single corners (AR1 to AR7),
and the plan as revised after that was reviewed by reading and arithmetic (PR1 to PR5). Each finding below has its failing
case, its severity, the fix taken and the test or run that covers it. Status is "built" where that
test or run exists in the project today and passes, "built, not met" where it exists and still
fails, and "to come" where the part it needs is not built yet. Every item that is not "built" stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - A binary band search from the middle preset keeps a band whose floor lies above the target
       (at N = 15 with band centres of 5.03 and 4.657 GHz it keeps the 5.03 GHz band, whose floor is
       4.73 GHz), so the control rails and lock never comes. Code 000 is never measured.
     - high
     - Search from the lowest preset tap and confirm the target between that band's low and high
       taps. Raise cal_fail when no band holds it, the end bands included.
     - Logic bench cases with the target just inside each band edge, both cal_fail cases, and the
       lock row at every corner.
     - built
   * - DR2
     - V0 taken from a vdd ladder makes VP-VN follow the supply, so 1% on VDD or ground moves the ring
       by about 1.35%, against 0.2%, and the loop cannot remove an error in its own setpoint.
     - high
     - V0 comes from a supply-independent, RC-filtered reference in mr_bias, and each pass device's
       gate driver is referenced to its own rail.
     - ripple_vdd and ripple_gnd at 0, 1 and 10 MHz on the vco-and-regulator bench, and the bias
       bench's rail coupling of V0.
     - built
   * - DR3
     - Kvco from two 128-cycle fb counts has a quantisation error near 20%, so the bandwidth spreads
       from 5.6 to 13.1 MHz. A linear pump trim also steps 13% at its low end.
     - high
     - Count clk/2 in the calibration counter mr_cnt, 7 to 8 times finer, and trim the pump in
       geometric steps of at most 6%.
     - Bandwidth row at each ratio and corner, and logic bench trim cases over a 40% Kvco spread.
     - built
   * - DR4
     - With the zero at fc/4 and the third pole at 4fc, the detector's sampling delay and a 200 MHz
       regulator pole leave 48° of phase margin at ss_cold.
     - high
     - Zero at fc/5 and pole at 5fc, with the sampling delay and the regulator pole in the model.
     - phase_margin and model_agreement rows.
     - built
   * - DR5
     - 8.5 MHz at the open-loop crossover gives a closed-loop bandwidth of 14.4 MHz.
     - high
     - The bandwidth row means the closed-loop -3 dB bandwidth, and the crossover sits near 5.3 MHz.
     - A model unit test against an analytic second-order loop, and the bandwidth row.
     - built
   * - DR6
     - With V0 fixed and VP-VN moving only a few tens of mV, the bands alone must absorb process,
       supply and temperature, and at ff_hot the plan could not reach 4.3 GHz.
     - high
     - Bands cover about 3.3 to 6.8 GHz at tt with V0's own spread counted, and a 2-bit V0 step is
       the fallback.
     - range_low and range_high at both extremes, and the crossings on the vco bench.
     - built
   * - DR7
     - A band spans Kvco times 0.4 V, which at 1 GHz/V is about the band step, so adjacent bands
       barely overlap.
     - high
     - Regulator gain chosen from the ring's measured sensitivity so that Kvco lies in 1.4 to
       2.8 GHz/V, and a band spans at least 14% at its lowest Kvco.
     - band_overlap at every corner.
     - built
   * - DR8
     - A preset moved through the filter resistor takes about 100 ns, and a weak ladder tap about
       30 ns a move.
     - medium
     - Preset switches drive the control nodes and the C1 nodes directly, taps are stiff only during
       calibration, and the release tap is the one nearest the lock point.
     - cold_start row, with the preset's time constant measured from mr_lf at each corner.
     - built
   * - DR9
     - A whole transistor loop at 5 GHz needs about 250,000 steps a microsecond, over 30 minutes a
       corner.
     - medium
     - The two runs of the specification from the start, the settling run preset to the corner's
       lock voltage, and a whole-transistor run at tt kept as a make target with its time recorded.
     - lock, static_phase_error and reference_spur rows, and ``make loop-full``.
     - built
   * - DR10
     - Loop and ripple runs alone came to 288 CPU-minutes at the plan's own rates, past 30 minutes
       of CI on 8 cores.
     - medium
     - A CPU budget for each bench and the split loop.
     - The CI wall time, recorded with each landing's results, and the README's CPU table. CI-8
       took 54 minutes on 8 cores and 299 minutes of ngspice CPU, 114 of them in the loop bench.
     - built, not met
   * - DR11
     - With a lock detector of one count and windows free against fb, a loop railed 0.86% off counts
       64.55 and is called locked.
     - high
     - Windows open and close on the reference's falling edge, lock is an exact count over four
       windows, and loss of lock is one count off.
     - Logic bench cases with a railed loop 0.5% off and with a reference step.
     - built
   * - R1
     - A band chosen at one temperature can lose lock as the die warms or cools, because the band is
       frozen in lock. On the schematic at tt the ring slows by 13.7% from -40 to 125 °C at a fixed
       swing, and a band spans about 15% over the control, so a band chosen at either end misses the
       target at the other by up to 0.42 of its span.
     - high
     - The band search picks the band whose middle lies nearest the target (the loop bench's own fit
       already does), and V0 gets a temperature slope near +0.29 mV/K that cancels the ring's.
     - The band_hold row of the project's configuration, which sweeps every band at -40 and 125 °C
       at tt, and the logic bench.
     - built, not met
   * - R2
     - A ripple bench that stops at the supply's peak sees only the in-phase part of the response, so
       a regulator whose rejection falls with frequency passes while missing the row.
     - high
     - After the sine's start-up has died away, simulate at least one whole ripple period and report
       the amplitude of the frequency deviation, whatever its phase.
     - ripple_vdd and ripple_gnd.
     - built
   * - R3
     - No transistor bench starts the bias, V0 and the regulator from off, so a reference stuck in
       its zero-current state, or V0 still settling when the band search starts, goes unseen.
     - high
     - V0 has a start-up circuit. A bench enables bias, regulator and ring from discharged nodes at
       every corner, and a failure to start fails its row.
     - The startup bench and its rows.
     - built
   * - AR1
     - The ring runs faster cold, so ss with 125 °C and ff with -40 °C bound its range. There the top
       of band 7 was 5.179 GHz against 5.2 and the bottom of band 0 4.417 GHz against 4.3, and two
       of the vco bench's fixed measurement windows found no 20 cycles.
     - high
     - Every ring load is MOS gate capacitance and the swing sits where the ring's frequency does
       not follow temperature, with the bands set afterwards for margin at both ends. The vco bench
       measures as many whole cycles as each window holds, counted from the ring's own period.
     - range_low, range_high and band_overlap at -40 and 125 °C at every corner.
     - built
   * - AR2
     - The static phase error followed the control: -0.13 ps at vd = 0 and about -10 ps at
       vd = -0.2 V at tt and code 0, because a source steered between an output and the shared dump
       node swings by the control voltage.
     - high
     - Each side dumps into its own node, held at that side's output by a follower.
     - The charge bench at vd of -0.2, 0 and +0.2 V and codes 0 and 15 at every corner, within
       ±16 ps to leave room for 3 sigma of mismatch (charge_balance), and the mismatch bench at the
       same controls over 16 seeds (mismatch_phase_error). In CI-8 four seeds fall outside ±40 ps,
       two because a follower loses its dump (see the note on the pump's dump followers under
       mismatch).
     - built, not met
   * - AR3
     - The divider's ÷16 and ÷14 feedback is a twisted ring, so from 10100000 at ÷16 fb gave three
       edges every 16 clocks for ever, and ÷15 locks up too.
     - high
     - A second factor on d1 holds a new run of ones out of q1 until q4 to q7 are clear.
     - An enumeration of the netlist's feedback equation over all 256 states at each ratio, and the
       div bench started from the slowest state of each ratio at 12.5 GHz at every corner.
     - built
   * - AR4
     - V0 spreads with about 57 mV sigma over 16 fixed mismatch seeds, and VP-VN with about 60 mV
       once the regulator's own offsets are added, far more than the bands' spare coverage.
     - high
     - Three attempts at a lower-offset reference are recorded, none taken yet (see the note on the
       spread of VP-VN).
     - The spread bench over 16 seeds of mr_bias and mr_reg, against the range's margin (v0_spread).
     - built, not met
   * - AR5
     - A band chosen at one end of -40 to 125 °C missed the target at the other end by up to 0.42 of
       its span.
     - high
     - The ring runs at the swing where its frequency does not follow temperature (see AR1), and
       V0 keeps its flat slope.
     - band_hold at every corner, chosen at each end of the temperature range.
     - built
   * - AR6
     - The bias, pump, detector, divider, buffer, counter and filter decks were in no
       configuration, and the loop bench showed lock at ÷15 only.
     - medium
     - Every block deck is in the configuration with rows for its finding, and the settling run
       covers ÷14, ÷15 and ÷16.
     - The block rows, and lock, static_phase_error and reference_spur at each ratio.
     - built
   * - AR7
     - CI took 58 to 62 minutes for one configuration, mostly in a settling run stepped at a fixed
       3 ps although its ring is a model.
     - high
     - The settling run's oscillator runs at the fb rate and the run steps by its own edges; the
       ripple bench runs its VDD and ground cases side by side; coarser steps where the figures
       showed no change.
     - The CI wall time and the README's table of CPU minutes per bench.
     - built, not met
   * - PR1
     - With everything this work adds, one configuration needs well over 200 CPU-minutes, and the
       1 MHz ripple case alone was a 25 to 36 minute run.
     - high
     - A measured table of CPU minutes per bench and corner, with a projection, decides what runs
       in CI. No single run over about 18 minutes.
     - The README's table. CI-8 took 54 minutes on 8 cores with every part of the specification,
       and the doubled-wire configuration, which needs about as much again, runs outside CI as
       ``make wire2`` (run W2-1).
     - built, not met
   * - PR2
     - A V0 slope or a wider control range put VP within 17 to 39 mV of the supply at ss, 125 °C and
       0.665 V, and no row saw it.
     - high
     - The lower swing puts VP near 0.50 V and VN near 0.13 V.
     - headroom (the smaller of vdd - VP and VN at vd = ±0.2 V over every band, at least 80 mV, at
       the six points), and the ripple rows at ss, 125 °C and vd = +0.2 V. The ground case at DC
       reads 0.218% against 0.2% (see the note on ripple at the headroom's worst point).
     - built, not met
   * - PR3
     - The bands could not be set before V0's spread and the temperature choice were known.
     - high
     - The bands were set last, and the spread row's limit is the range's smaller margin, 11%.
     - v0_spread and the range rows.
     - built, not met
   * - PR4
     - band_hold chose its band by the frequency at vd = 0, which the logic can't measure.
     - medium
     - band_hold counts at taps 3 and 4 as the band search will and keeps the band whose summed
       counts lie nearest the target's.
     - band_hold at every corner, and the logic bench's band-edge cases.
     - built
   * - PR5
     - A filter resistor at a tenth of its value leaves a model built from design values unchanged,
       and dropping a hold margin from the flow only raises its slack.
     - medium
     - The model takes R, C1, C2 and the preset settling from mr_lf at the corner; the flow bench
       times the routed logic against constraints it holds itself.
     - The circuit and layout faults, caught by ``signoff run``.
     - built
   * - SR1
     - The swing was right only on nominal parts. Over 16 seeds at tt V0 spread 57 mV sigma and
       VP-VN 60 mV, about 31% of frequency a sigma, against a range spare of 11 to 13% and a loop
       that commands about 16 mV of VP-VN. A part one sigma off misses the range and loses 60 to
       80 mV of the pass devices' headroom.
     - high
     - Allowances for VP and VN (``bench/allowances.toml``) of at least three sigma of each rail,
       checked by the spread bench, and rows on parts whose rails sit off by them. The reference core
       and the regulator are split where the offset enters, and the band capacitors re-weighted
       (45:94:196 over a 224-fin load) so that the bands cover the range on offset parts.
     - vp_spread, vn_spread and v0_spread on the spread bench; range_high_offset,
       band_overlap_offset_low, range_low_offset and band_overlap_offset_high on the vco bench.
     - built, not met
   * - SR2
     - Random jitter was 6.1 to 6.9 ps against 5 ps, most of it from the regulator's 8 to
       21 nV/rtHz on VP-VN at a raw ring gain near 25 GHz/V.
     - high
     - The regulator's amplifiers scaled as parallel copies, the sense divider doubled and the vd
       tails' bias filtered (attempt 3 of the note on random jitter and the regulator's noise), with
       the model bench's regulator steps held 15 ns.
     - random_jitter and random_jitter_stretch at every corner and ratio on the model bench, and
       ``doc/jitter_budget.md``.
     - built
   * - RP1
     - The headroom budget did not close on offset parts. Its worst point is ss, 125 °C, 0.665 V with
       R and C x0.8, and a source on vref0 moved VP-VN by only 0.792 of itself and could not reach
       the vn amplifier's offsets.
     - high
     - Sources vosp and vosn in series with the references of the vp and vn amplifiers, which move VP
       and VN by their own value, the vco deck's rscale and cscale, and VP and VN printed
       separately by the spread bench.
     - headroom_offset at that crossing with VP high and VN low by the allowances, and
       ripple_headroom_gnd_offset there with VP high.
     - built, not met
   * - RP5
     - The plan's CI budget was stale, and 64-unit splits multiply every deck that holds them.
     - high
     - Offset runs only where a row binds (one vco run at each of three points and the ground ripple
       case), units only where the group runs show that the offset enters, and the CPU table in the
       README from each whole run.
     - The README's CPU table and CI wall time at every landing.
     - built, not met

   * - RV1
     - At ss, 0.665 V and 125 °C the regulator holds its rails only with slow passives. On a nominal
       part a 1% DC step moves the ring by 0.141% (VDD) and 0.198% (ground) with R and C x1.2, but by
       0.304% and 0.401% with x1.0 and by 0.88 to 1.13% with x0.8, against 0.2%; the vp side cannot
       turn its pass device back (VP 573 mV against a 534 mV target at x0.8). Typical process fails
       at 0.665 V, 125 °C and x0.8 as well.
     - high
     - The regulator must regulate at every point of process, 0.665 to 0.735 V, -40 to 125 °C and
       passives x0.8 to x1.2, at both ends of the control; a grid outside CI finds the worst points,
       which then carry the ripple and headroom rows in CI.
     - The vp amplifier's loads made short and wide (note on the regulator's grid): at every point of
       run grid-3 VP lies within 2.6 mV of its target and every DC step is at most 0.074%. The ripple
       rows run at the grid's worst point (ss, 0.735 V, 125 °C, x1.2, vd = -0.2 V) and the headroom
       rows at its two headroom points, in CI. The vn amplifier's output still has too little room at
       125 °C (VN up to 10.2 mV low), open as regulator-grid.
     - built, not met
   * - RV2
     - The offset rows move VN by much less than they say: vosn is added to m, which follows 0.27 VP,
       so vosp = -30 mV with vosn = +15 mV moves VN by only +6.9 mV.
     - medium
     - vosn becomes VN's own total offset, and each row takes the offset that it is sensitive to
       (RQ3).
     - The offset rows at their points, with the offsets named in each row.
     - to come
   * - RV3
     - The 30 mV allowance on VP comes from no budget that holds: at the headroom's worst point a
       nominal part keeps 85.4 mV, so VP may sit only 5.4 mV high.
     - medium
     - Recover the room first (RV1), then state the allowances from the budget as built and cut the
       offsets to fit.
     - The spread rows against the restated allowances; headroom_offset at the grid's worst point.
     - to come
   * - RQ1
     - The supply budget at the worst point does not close: with the best offsets on record and the
       tracker's extra VP it needs 48 to 61 mV above 80 mV where about 41 mV are left.
     - high
     - One budget inequality a rail at its worst point, the tracker counted once, with the
       allowances stated from it.
     - The inequalities with measured terms in the note on rows on offset parts (run grid-3): VN's
       side closes, VP's leaves 35.8 mV for the tracker and dp together, so not the plan's tracker
       with dp = 30 mV; headroom_offset and headroom_offset_vn at each rail's worst point and the
       ripple rows at the grid's worst point run in CI. The allowances are not restated yet.
     - built, not met
   * - RQ2
     - A grid of 81 points needs 390 to 580 CPU-minutes, and a DC screen alone passes a failing
       point (both pass devices above 110 mV with the ground step at 0.218%); the ripple deck ran
       band 4 only and named no passives.
     - high
     - The extremes of each range plus the centre (25 points), a 1% DC step on each rail at both
       ends of the control on the band that draws the most ring current, as a recorded make target;
       the ripple deck names its band and passives.
     - ``make grid`` with its table from ``python3 -m mallard.grid``, recorded before the mend (run
       grid-1) and after it (run grid-3) in the note on the regulator's grid; each DC step is read
       against a run without it from the same start.
     - built
   * - RQ3
     - VP and VN are correlated (rho near 0.87), so VP at -3 sigma with VN at +3 sigma lies about 11.6
       sigma out, and the range rows judge a part that does not exist.
     - high
     - The range, overlap and band_hold rows judge the swing off by 3 sigma of VP-VN; the headroom
       and ripple rows judge VP at +3 sigma and VN at -3 sigma, each on its own.
     - The offset rows with the offset that each names.
     - to come
   * - RQ4
     - V0 cannot follow resistor ratios only: its Vgs term must move about 17 mV at 125 °C from x0.8
       to x1.2 (24.8 mV at tt, 27.4 mV at ss and 22.7 mV at ff measured at 125 °C, runs v0move-*, the
       bias bench on a copy with two more operating points).
     - medium
     - G and the I·R drops follow ratios; V0's move from x0.8 to x1.2 at 125 °C held to about 20 mV
       and printed by a bench.
     - Runs v0move-* outside CI; no bench in CI prints it yet, since two more operating points in the
       bias bench would nearly double the run that CI takes as its yardstick. G from the vco sweep at
       the grid's corners.
     - to come
   * - RQ5
     - The 45-minute condition could not hold while new rows only added runs.
     - medium
     - Rows at the worst points replace today's x1.2 cases, their 1 MHz cases go to the recorded
       grid, and CI may not grow.
     - The CPU table and CI wall time in the README.
     - to come
   * - RV-a
     - Noted with the third landing, not simulated then: mr_reg's bypass timer had no reset device,
       unlike mr_bias's, so an enable-low pulse shorter than about 0.6 to 0.9 us did not re-arm it and
       G rose only with the filter after a short disable.
     - low
     - A device empties the timer while disabled (note on the regulator's bypass timer).
     - The rearm bench and the row reg_bypass_rearm at every corner: the bypass holds as long after a
       50 ns disable as after the first enable.
     - built
