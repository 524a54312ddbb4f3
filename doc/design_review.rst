.. ----------------------------------------------------------------------------
.. design_review.rst   Review findings against the plan and their cover
.. ----------------------------------------------------------------------------

===================
1. Design review
===================

The plan was checked against the requirements before design work, and again after the
first transistor loop and after its third revision. Each finding below gives the failing
case, its severity, the fix in the design and the test or run that covers it. Where the
covering part is not built yet, the row says so and the item stands in
``signoff/pending``. Every figure is from the schematic (hand-written SPICE on the kit's
BSIM-CMG models, with junction areas and estimated wire loads) and names its run.

1.1 Findings on the plan
========================

The table lists the findings on the first plan and the cases S1 to S4 of its second
reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A shorting injector has a lock point every half ring period, and the stage-1
       sign reverses at the second one. A 100 ps input step moves the ring to that point
       at every input frequency, so a detector on stage 1 alone turns the tracking loop
       into positive feedback.
     - high
     - A second comparator samples stage 3, which peaks when stage 1 crosses. The logic
       takes early as ``bb_cross ^ bb_polarity`` (``bbpd.sp``, ``ilcm_logic.sv``).
     - Loop bench: the 100 ps step on transistors at 0.8 and 1.2 GHz. Logic bench cases
       ``lock_points``, ``step_plus_100ps`` and ``step_minus_100ps``; model bench
       relock_ns.
   * - R2
     - At ss and 1.2 GHz a plain 5-bit band search returns the bracketing band and a
       short window, which leaves the DAC pinned at an end. An MSB decided on eight
       cycles misses by 2 to 2.5% in a quarter of starts.
     - high
     - Band search on 32-cycle windows with a 64-cycle neighbour check, DAC span of 12%
       or more, cal_fail after three restarts.
     - Logic bench cases ``count_rounding``, ``band_edge`` and ``restart_limit``. The DAC
       span is measured by the carry bench (section 1.5).
   * - R3
     - A 1%/us drift rails the DAC after about 4 us and forces a restart, with no clock
       for about 2 us, ten times over a sweep from 0.8 to 1.2 GHz.
     - high
     - Band hop with injection kept on, near an end of the DAC, offset by the measured
       band step.
     - Logic bench cases ``drift_1pct_per_us`` and ``drift_minus_1pct_per_us``; model
       bench drift_error_pct at every corner.
   * - R4
     - An 8-bit DAC step with a per-pulse correction of 0.5 gives 1.3 to 2.4 ps of
       limit-cycle jitter, and a detector clock on one pulse in four gave two decisions a
       logic cycle.
     - high
     - 10-bit DAC, each decision on the DAC before the next strobe, one strobe a ck_ref4
       cycle.
     - Carry bench for the DAC step, strobe bench for the strobe timing, loop bench
       dj_pp_ps (section 1.5).
   * - R5
     - An 8-bit corrector sized for its step at ss reaches only +/-86 ps at ff, and a
       0.8 GHz input at 40% duty needs +125 ps.
     - high
     - 9-bit code, range stated at ff (+/-140 ps) and step at ss (1.0 ps).
     - Corrector code search in the loop bench at 0.8 GHz with 40% duty and 1.2 GHz with
       60% duty. The skew bench over corners is part of the corrector bench, not built
       yet.
   * - R6
     - Chopping with a majority vote leaves a dead zone as wide as the comparator
       offset, 1.6 to 1.9 ps of jitter at 5 mV.
     - high
     - Search once in each chop state and apply the mean code.
     - Logic bench cases ``dcc_offset_plus15mv`` and ``dcc_offset_minus15mv`` (model).
   * - R7
     - Declaring lock by the 64-decision window on transistors needs about 600 ns of
       simulated time, 59 to 119 CPU minutes a corner.
     - medium
     - Two transistor runs of at most 100 ns a corner. Lock on transistors means no slip,
       a settled phase and the polarity kept. The 64-decision window is judged by the
       logic bench and the model.
     - Loop bench and CI print each bench's CPU time.
   * - S1
     - Duty tracking with chopped decisions cannot cancel a 15 mV comparator offset, and
       the duty error drifts to the full offset (about 13 ps at 0.8 GHz).
     - high
     - An offset trim on the duty comparator, stepped when the chop states disagree,
       with one shared duty code stepped when they agree.
     - Logic bench cases ``dcc_offset_plus15mv`` and ``dcc_offset_minus15mv`` (model);
       duty trim bench (``make duty-trim``). The trim block is not yet wired into the
       corrector of the top.
   * - S2
     - A 100 ps input step moves the ring to the other lock point, so ck0 takes the
       phase of ck180 against ck_in while lock stays asserted.
     - high
     - out_swap (R14).
     - As R14.
   * - S3
     - With equal capacitor steps one band is 3.7 to 5.5% wide, and a hop by a band step
       measured once misses by about 1.5%. A short drift run never hops.
     - high
     - Band step learned from the settled codes around each hop, drift run over a ramp
       from 0.8 to 1.2 GHz and back.
     - Logic bench drift cases (learned step within 0.15% at the second hop); model
       bench drift_error_pct.
   * - S4
     - Five DAC-bit trials of 64 cycles make the acquisition leg 3.4 us, and cold start
       reaches about 4.2 us against 4 us.
     - high
     - One calculated DAC code from counts at two codes.
     - Logic bench cold starts at 0.8, 1.0 and 1.2 GHz over eight ring phases; model
       bench cold_start_us.

1.2 Findings on the first transistor loop
=========================================

The first closed loop on transistors could not hold lock or jitter. The table lists what
its runs showed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R8
     - The comparators sampled stage 1 after the injector had pulled it through zero,
       so they decided early at every detuning from 8% fast to 2% slow, and tracking
       walked the ring out of lock.
     - high
     - Pulse gating. bb_gate counts the doubler's centre markers, skips one pulse in
       eight (9 and 7 pulses apart, so the skipped pulse alternates between the two
       input edges) and clocks the comparators at the skipped pulse's centre. The
       comparators sample the dummy converters on stages 1 and 3.
     - Injection bench at tt, ss and ff in sign-off and its sweep at tt
       (``make injection-sweep``); strobe bench at tt, ss and ff (section 1.5).
   * - R9
     - Comparator kickback on the ring nodes moved the ring 14 to 18 ps at every strobe.
     - high
     - The comparators take the dummy converter outputs, never a ring node
       (``clock_core.sp``).
     - Kick bench at tt (section 1.5).
   * - R10
     - Tracking aimed at the centre of the lock range, where a near-reset injector gives
       5 to 13 ps of jitter.
     - high
     - Tracking holds the detector's zero. The loop bench presets the DAC at the code
       for 4 f_in, which the injection bench puts 0.06 to 0.11% from the zero-correction
       point at every corner; no transistor run acquires the zero. The injection pulse is
       38 ps.
     - Injection bench in sign-off (zero_correction_pct) and loop bench at every corner
       (section 1.5).
   * - R11
     - The ring bench left out the detector's load and read a failed measure as 0 GHz.
     - high
     - One tuning deck (``ilcm/tuning.py``) with every load of the top serves the ring
       bench and the loop's tuning, counts after the DAC has settled and raises on a
       failed measure.
     - Ring bench at tt, ss and ff (section 1.5).
   * - R12
     - A major DAC carry moved the ring phase by 1.5 to 2.3 ps.
     - medium
     - Each DAC cell steers its current to a dump node held near vtop when off, and
       vtop, pbias, pbias_lo and the dump node are decoupled.
     - Carry bench at tt and ss (section 1.5).
   * - R13
     - Quadrature alternates from cycle to cycle away from the zero-correction point,
       which a free-running outputs bench cannot see.
     - medium
     - The outputs bench injects at the code where a skipped pulse moves ck0 least, found
       for each mismatch seed.
     - Outputs bench in sign-off at every corner (section 1.5): 5.487 deg and 1.851% at
       tt, quadrature missed.

1.3 Findings on plan revision 3
===============================

The table lists the findings on the third revision of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R14
     - After a 100 ps step at 1.2 GHz the ring relocks at the other lock point, and ck0
       sits half a ring period from its old phase.
     - high
     - ``out_swap.sp`` swaps the converter outputs. The logic sets out_swap to
       bb_polarity after two equal decisions in a row.
     - Loop bench polarity rule (ck0 within 5 ps of its old phase plus the step),
       ``tests/test_loop.py`` and ``tests/test_cosim.py``; logic bench cases
       ``step_plus_100ps`` and ``step_minus_100ps`` (out_swap after the relock).
   * - R15
     - A fixed skip parity doubles the edge errors, and a detector offset t costs 1.5
       to 1.9 t of jitter.
     - high
     - The skip parity alternates. The detector's alignment budget is 0.25 ps.
     - Strobe bench (section 1.5).
   * - R16
     - Cold start was budgeted at a third of the acquisition and aimed where a start
       can land beyond the slow edge.
     - high
     - One calculated DAC code, an aim offset of 0.65% fast.
     - Logic bench cold starts and ``count_rounding``; model bench cold_start_us.
   * - R17
     - The drift row counts the zero-correction offset, and a hop can miss by 0.78%.
     - high
     - Zero-correction point within 0.2% of 4 f_in, band step learned at each hop.
     - Injection sweep prints the zero-correction detuning (section 1.5); logic bench
       drift cases; model bench drift_error_pct.
   * - R18
     - The whole transistor loop cannot fit 30 minutes a corner.
     - medium
     - Every run starts at the logic's reset release from the tuning run's running
       state, no run acquires the zero, and the whole loop of the 0.8 GHz case runs at
       every corner beside ten reference cycles and two sign runs of each case, so the
       split is not needed. The 1.2 GHz whole loop is ``make loop-whole``.
     - Loop bench at every corner in CI with its CPU against the budget (section 1.5).

1.4 Findings on the loop at the corners and on plan revision 4
==============================================================

The table lists the findings on the loop at the corners (R19 to R26) and on the fourth
revision of the plan (R27 to R31). Figures of the covering runs are in section 1.5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - The strobe path of the first detector follows gates and the comparator's clock lag,
       not the ring, so its zero leaves the least-jitter point by 2 to 4 ps at ss and ff
       (6.1 to 6.3 ps of jitter at ss, 3.65 ps at ff).
     - high
     - Replica-injection detector: a replica and a free copy of stage 1 on stage 0 with
       stage 1's load, the replica injected by pulse_all, compared by a four-input
       StrongARM after the replica's release (``bbpd.sp``, ``strongarm4.sp``).
     - Detector sweep (``make detector-sweep``) and injection sweep
       (``make injection-sweep``) at tt, ss and ff; loop bench reference cycles at every
       corner.
   * - R20
     - Quadrature and duty miss under mismatch at 4.8 GHz (6.44 deg, 3.19%), with the
       nominal duty already 1.0 to 1.7% high.
     - high
     - Output path centred on the lane load; ring stages with more area where the split
       run shows the ring dominates.
     - Outputs bench at every corner in sign-off, and its split run of the worst seeds
       (ring alone, converters and out_swap alone).
   * - R21
     - The DAC reference chain of 1 to 4 fins moves the ring by 9% sigma under mismatch.
     - high
     - Reference and mirror devices sized for about 2% sigma of ring current.
     - DAC mismatch bench over 20 seeds (``make dac-mismatch``).
   * - R22
     - Open bank plates float, so a frequency depends on how the run started (0.1% between
       starts, 0.78% between the whole top and the tuning deck).
     - high
     - A high-value resistor from each plate to vdd.
     - Tuning deck from rest and from a snapshot within 0.01%; whole top's free-running
       count within 0.05% of the ring bench.
   * - R23
     - Bit 5 of the DAC carries 38 LSBs by fin count, so a 32-code carry is 3 to 4 mean
       steps.
     - medium
     - Bit 5 equal to 32 LSBs by fin count, longer sources and diodes.
     - Carry bench at tt, ss and ff (``make carry``): every 32-code step within 2 times the
       mean, never backwards.
   * - R24
     - The strobe bench and the converter bench drove their stages from vdd, not the ring's
       running vtop.
     - medium
     - Block benches run at the vtop that the tuning deck reads at the code for 4 f_in at
       their corner. The strobe bench is removed with the strobe.
     - The converter and detector benches name the tuning run of their vtop.
   * - R25
     - The split's jitter figure fitted its own period, so a ring 2% off passed, and the
       sign run tested one direction.
     - high
     - dj_pp_ps is printed only where the count was kept and the mean output period is a
       quarter of the input period within 0.01%; sign runs go 0.5% fast and slow.
     - ``tests/test_loop.py``: a ring 2% off and a slip of either sign fail, the slip
       count is asserted exactly; both sign runs in the loop bench at every corner.
   * - R26
     - CI took 409 CPU minutes and 85 minutes of wall time on 8 cores.
     - high
     - A budget of 290 CPU minutes split by bench, two ngspice runs a bench, no transistor
       acquisition, runs started at reset release, sweeps as make targets.
     - ``tools/cpu_report.py`` in CI: each bench's CPU at each corner against the
       architecture's table (section 7) and the total.
   * - R27
     - The ring's pulse and the replica's pulse may end 0.58 to 0.9 ps apart.
     - medium
     - pulse and pulse_all from the one XOR output through identical paths with equal
       loads.
     - Doubler bench: trailing-edge difference of each parity at tt, ss and ff, 0.1 ps.
   * - R28
     - Copies without stage 1's whole load move the zero 2 to 2.6 ps, and mismatch about
       1.1 ps sigma.
     - high
     - Copies carry all of stage 1's load; the comparator has a 5-bit offset trim.
     - Detector sweep at every corner; logic bench case ``detector_offset_1ps`` (trim
       stepped with injection off, model). The outputs bench's worst detector offset
       over its seeds is not built yet.
   * - R29
     - A behavioural settling run never checks the transistor zero.
     - high
     - The whole transistor loop of one case at every corner; reference cycles start at
       the detector's own zero and read its distance at every strobe (0.25 ps).
     - Loop bench at every corner.
   * - R30
     - A loop latency of 2 to 5 decisions makes tracking dither 0.6 to 3.2 ps.
     - high
     - The DAC settles before the next strobe at every corner, or the integrator waits.
     - Carry bench settling against the strobe period; loop bench dj_pp_ps over the whole
       loop's last 16 input cycles; logic bench case ``dac_latency`` (dither within
       D + 1 codes with the wait, 2D or more without it, model).
   * - R31
     - The 200-minute budget recounts at 333 to 352 CPU minutes.
     - high
     - A budget of 290 CPU minutes; doubled-wire loop and outputs runs and every sweep as
       make targets; each fault a short test.
     - As R26.

1.5 Runs that cover findings
============================

The table gives the figure of each covering run with its command. Runs named by a make
target were made outside CI on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 10 40 30 20

   * - Finding
     - Run
     - Figure
     - Budget
   * - R8, R17
     - Detuning sweep at tt, 1.2 GHz input at 50% duty, tracking frozen, gating on, with
       the strobe's gate load (the earlier, sweep-only version of ``benches/injection.py``
       with ``--input 1p2``, through ``tools/run_bench.py --corner tt``), each point's
       detuning read on the whole top's free-running count after a cold start
     - held lock at every point from -1.24% to +4.78% of 4 f_in (free-running count of
       each run); least output jitter at +0.864% (parabola; 1.29 ps at +0.78%); the
       decision changed sign once, at +0.866%
     - one sign change within 0.1% of the least-jitter point; zero-correction point within
       0.2% of 4 f_in (missed)
   * - R10, R17
     - Injection bench at tt (``tools/run_bench.py --corner tt benches/injection.py``, the
       short sweep of sign-off): phase-response curve from 12 single-pulse runs at each
       input, lock range from the per-pulse map with one pulse in eight skipped, locking
       runs 15% inside each edge of the narrower range, three sweep points; every
       detuning on the tuning deck's settled count at that code
     - lock range -2.145% to +5.517% (7.662%) at 0.8 GHz and 8.393% at 1.2 GHz, both
       edge runs held (no slip); least jitter at -0.020% (0.63 ps at -0.074%); the
       detector's decision at one half from -0.17% to -0.07%; 27 CPU minutes
     - 3% lock range; zero-correction within 0.2% of 4 f_in; 15 CPU minutes
   * - R8
     - The same sweep before the strobe's gate load, strobe already moved to where an
       injected stage 1 crosses (same command)
     - one sign change, at +1.55%, 0.69% fast of the least-jitter point; the lead at
       DAC 503 read 3.76 ps earlier than with the load
     - as above
   * - R8, R15
     - Strobe bench (``make strobe``), zero against the skipped pulse's centre plus the
       converter delay, by parity, before the strobe was moved
     - tt -0.23 / +0.68 ps, ss +2.5 / +3.8 ps, ff -1.7 / -0.95 ps; strobes 1.47 input
       cycles or more from a ck_ref4 edge
     - 0.25 ps; one input cycle
   * - R9
     - Kick bench at tt, band 24, DAC 540, comparators clocked against clocks held low
       (``make kick CORNER=tt``)
     - 0.000 ps
     - 0.3 ps
   * - R11
     - Ring bench at tt (hand run of ``benches/ring.py``), ss and ff (clean-clone run of
       ``.ci/run``); ring bench against a tuning run at ss, band 16, DAC 0 (hand runs)
     - 2.04 to 7.77, 1.44 to 5.99, 2.97 to 10.01 GHz, least overlap 47.9, 36.3, 56.3%;
       2.312 GHz against 2.313 GHz settled
     - 3.2 and 4.8 GHz, 20%; 0.5%
   * - R4, R12
     - Carry bench at tt, bands 16 and 31 (``make carry CORNER=tt``), and at ss
     - kick 0.210 ps at 511/512 and 0.123 ps at 255/256 at tt, 0.235 and 0.186 ps at ss;
       span 15.25% in band 0 and 14.37% in band 31, mean step 0.0145% at tt
     - 0.3 ps; 12%, 0.006 to 0.015%
   * - R14, R1, R10
     - Loop bench at tt, both cases, each started half a period from its settled phase
       (hand run of ``benches/loop.py`` with six jobs through ``tools/run_bench.py``, the
       corner laid as signoff lays it)
     - locked in both cases: no slip in either window; phase movement over the last 16
       cycles 1.02 and 1.13 ps at 0.8 GHz, 1.45 and 1.02 ps at 1.2 GHz; start error
       -49.9% and -48.4%; ck0 +0.12 and -0.83 ps from its old phase plus the step, with
       out_swap changing at the start and after the step; preset DAC 482 and 484
     - no slip; 2 ps; 30% or more; 5 ps
   * - R18
     - Loop bench at tt with the frozen zero search, the same hand run
     - 172 CPU minutes, 47 minutes of wall time
     - 30 minutes of wall time a corner
   * - R10, R15, R18
     - Loop bench with the acquired zero at every corner, in a clean-clone run of
       ``.ci/run``; whole loop at ss and ff by hand (``make loop-whole`` through
       ``tools/run_bench.py``)
     - no slip in any run; ten cycles started in lock 1.78 and 1.67 ps at tt, 6.09 and
       6.32 ps at ss, 3.65 and 1.80 ps at ff (0.8 and 1.2 GHz); the DAC falls from every
       preset 0.5% fast; whole loop locked at tt (phase movement 0.58 to 1.13 ps) and at
       ff with 1.2 GHz, 2.60 to 3.92 ps elsewhere; 145.6, 101.4 and 107.2 CPU minutes at
       tt, ss and ff, 85 minutes of wall time for CI
     - 3 ps; 2 ps; 30 minutes of wall time a corner
   * - R10, R17, R26
     - Injection bench in sign-off: phase-response curve from 8 single-pulse runs at
       each input (12 at ss) at 50 steps a ring cycle, lock range from the per-pulse map,
       a locking run of 8 input cycles 15% inside each edge of the narrower range; tt on
       this revision (``tools/run_bench.py benches/injection.py --corner tt``), ss and ff
       on the revision before its band bank and converter changes
     - lock range 7.488, 7.654 and 7.254% at tt, ss and ff, both edge runs held;
       zero-correction point +0.085, +0.070 and +0.113% of 4 f_in; 8.05, 8.29 and 11.21
       CPU minutes
     - 3%; 0.2%; 8 CPU minutes a corner
   * - R8, R17
     - Injection sweep at tt (``make injection-sweep CORNER=tt``), revision before the
       band bank and converter changes
     - 0.8 GHz: least jitter at +0.054%, the decision's one sign change at +0.056%;
       1.2 GHz: the points from -1% to +0.5% moved 3.5 to 7.1 ps over one skip pattern
       without a slip and read unlocked, so no sign change was found; 42.1 CPU minutes
     - one sign change within 0.1% of least jitter
   * - R20
     - Outputs bench in sign-off at tt (hand run, 20 seeds, 60 steps a ring cycle), and
       its split run of the three worst seeds (``make outputs-split``)
     - 5.487 deg (4.8 GHz, seed 6) and 1.851% (4.8 GHz, seed 14); without mismatch
       1.74 deg and +0.34%; split: the ring's share is the larger on two of three seeds;
       25.2 CPU minutes; at ss and ff the bench stops at a seed that must leave its band
     - 5 deg, 3%; 20 CPU minutes at tt
   * - R11
     - Ring bench on this revision (``tools/run_bench.py benches/ring.py`` at tt and ss,
       ``signoff sim signoff/ilcm.toml ring --corner ff``)
     - 2.04 to 7.83, 1.44 to 6.05 and 2.97 to 10.11 GHz, least overlap 47.4, 35.6 and
       54.7%; 11.1, 10.9 and 12.7 CPU minutes
     - 3.2 and 4.8 GHz, 20%; 8 CPU minutes
   * - R22
     - Ring bench comparing one code from rest, from another band's snapshot and in the
       whole top (``benches/ring.py --compare 24 503`` at tt, with the six-stage DAC of
       the detector's development line)
     - +0.0026% from the snapshot and -0.0042% in the whole top against the start from
       rest (the top read +0.78% before the plates were held)
     - 0.01%; 0.05%
   * - R21
     - DAC mismatch bench over 20 seeds (``make dac-mismatch``, six-stage DAC of the
       development line)
     - ring current 1.02, 0.90 and 1.08% sigma at tt, ss and ff
     - 2% sigma
   * - R23, R30
     - Carry bench on this revision (``make carry`` at tt, ss and ff, landed four-stage
       DAC, bands 0, 16 and 31)
     - one-LSB settling 1.15, 1.68 and 0.80 ns against a strobe period of 3.33 ns or more,
       so a latency of one decision at every corner; 32-code steps 3.39 to 3.84, 1.98 to
       2.68 and 3.67 to 4.02 mean steps, none backwards; 511/512 kick 0.202, 0.255 and
       0.135 ps; 37.6, 38.6 and 44.7 CPU minutes
     - one decision; 2 mean steps; 0.3 ps
   * - R23, R30
     - Carry bench with a stand-in of the detector's copies on vtop (``make carry``,
       six-stage DAC of the development line)
     - 32-code steps 1.06 to 1.49 (tt), 0.42 to 1.02 (ss) and 1.47 to 1.82 (ff) mean
       steps, none backwards; latency one decision at every corner (one-LSB settling 0.84,
       2.98 and 0.53 ns against a strobe period of 3.33 ns or more); 511/512 kick 0.228,
       0.336 and 0.149 ps
     - 2 mean steps; one decision; 0.3 ps
   * - R27
     - Doubler bench with pulse and pulse_all each on an 8-fin injector (development line)
     - 0 ps between the trailing edges for either input edge at tt, ss and ff
     - 0.1 ps
   * - R19, R28
     - Detector sweep (``make detector-sweep``, development line), frozen whole-top runs
       at tt with 0.8 GHz input, band 28, DAC 469 to 510; loop bench sign run at tt,
       1.2 GHz, preset 0.5% fast, on the development line
     - copies' zero at DAC 483.3 against least jitter at 491.1, 0.113% apart; partial ss
       sweep at least 0.39% apart; at 1.2 GHz the four-input comparator decided late at
       every strobe with the copies' difference at +29.6 and +22.9 mV, so the detector
       did not land
     - 0.1%
   * - R19, R28
     - Second attempt on the development line: four-input comparator with like nodes on
       separate tails and its evaluation held about 60 ps; covering runs at tt with
       1.2 GHz input 0.5% slow and fast, and ``make detector-sweep`` at tt, ss and ff
       with 0.8 GHz input (hand runs)
     - decisions follow the copies' difference at every strobe of the covering runs; one
       sign change at 0.056% (tt), 0.184% (ss) and 0.098% (ff) from the least jitter;
       the copies' own zero 0.117, 0.298 and 0.185% below it; sampling 7.7 to 19.0 ps
       after the release; not landed, because ss misses
     - 0.1%; 10 to 20 ps
   * - R19, R24, R28
     - Third attempt on the development line: the copies carry stage 1's own load with
       the comparator's pfets on top; ``make detector-sweep`` at ss and tt with 0.8 GHz
       input (hand runs)
     - one sign change 0.006% (ss) and 0.046% (tt) from the least jitter, the ss pass
       through a comparator offset of about 10 mV; the copies' own zero 0.235% and 0.077%
       below it; ff not run; not landed
     - 0.1%
   * - R20, R21
     - Outputs bench that retunes a seed leaving its band (hand runs at tt, ss and ff,
       ``tools/run_bench.py benches/outputs.py``)
     - 5.524, 15.824 and 5.777 deg; 1.806, 5.011 and 1.731%; without mismatch 1.760,
       -6.990 and -0.770 deg; 21, 9 and 11 of 40 or 20 seeds retuned; 26.64, 13.82 and
       14.47 CPU minutes
     - 5 deg, 3%; 20 CPU minutes at tt and 11 at ss and ff
   * - R22, R26
     - Ring and injection benches after the tuning deck's chain trim and the 4.17 ps
       step at ff (hand runs at tt, ss and ff)
     - ring 2.0385 to 7.8352 GHz, 47.49% at tt in 7.62 CPU minutes (7.74 at ss, 9.15 at
       ff, 9.05 at ss with doubled wires); lock range 7.406, 7.688 and 7.343% at tt, ss and
       ff, ff without a stop; injection 7.25, 8.35 and 7.77 CPU minutes
     - 8 CPU minutes a corner each
   * - R18, R25, R26, R29
     - Loop bench at every corner in the clean-clone run of ``.ci/run`` on this revision:
       runs started at reset release from the tuning run's running state, sign runs 0.5%
       either side of 4 f_in judged from their second strobe, ten reference cycles of each
       case at 200 steps a ring cycle, the 0.8 GHz whole loop
     - tt: locked 1, dj_pp_ps 1.788, 0.624 mW, 45.6 CPU minutes; ss: whole loop held
       (0.76 and 1.22 ps over 16 cycles), reference cycles passed, dj_pp_ps 3.514, the
       sign run 0.5% slow at 0.8 GHz kept its code, so locked 0, 43.1 CPU minutes; ff:
       sign runs and reference cycles passed, dj_pp_ps 1.740, the whole loop's code still
       rising one code a strobe and ck0 moving 2.35 ps over 16 cycles after the step, so
       locked 0, 48.0 CPU minutes; CI 253.7 CPU minutes, 47 minutes of wall time (a second
       clean-clone run of the same benches: the same figures, 40.9, 38.7 and 42.6 CPU
       minutes, CI 246.8)
     - lock; 3 ps; 45 CPU minutes a corner; 290 CPU minutes
   * - R1 to R3, R6, R14, R16, R17, R28, R30, S1, S3, S4
     - Logic bench (``benches/logic.py``, hand run on this revision): the RTL under cocotb
       on Verilator around the model on the typed tt parameters, 38 cases, then the reset
       test in Icarus
     - failures 0, cases 38, reset_unknowns 0; cold start 3.565, 2.852 and 2.377 us worst
       at 0.8, 1.0 and 1.2 GHz; drift up 0.069% and down 0.145%; relock after +/-100 ps
       7.0 and 6.8 ns at 1.2 GHz with ck0 kept; 0.78 CPU minutes
     - 0 failures, 6 cases or more, 0 unknowns; 3 CPU minutes
   * - R3, R16, R17, S3, S4
     - Model bench (``tools/run_bench.py benches/model.py``, hand runs at tt, ss and ff):
       characterisation on the schematic, then the model with the RTL; drift rerun on the
       tt parameters after the per-pair band steps (``model/runner.py``)
     - drift 0.5033, 0.5703 and 0.7885% before the per-pair steps, 0.2701% at tt after;
       cold start 3.565, 3.565 and 3.210 us; relock 15.1 ns; random jitter 1.707, 2.508
       and 1.550 ps (estimate); 8.16, 7.70 and 9.25 CPU minutes
     - 0.5%, 4 us, 50 ns, 4 ps; 6 CPU minutes a corner

The strobe bench runs above predate two changes to the strobe: it was moved 14 ps later,
to where an injected stage 1 crosses, and an 11-fin gate load then delayed it a further
3.8 ps, which put the decision's sign change at the least-jitter point in the sweep at
tt. Rerun on the present strobe (``make strobe`` at each corner, hand runs), the bench
puts the decision's zero 26.95 and 27.58 ps after the skipped pulse's centre at tt (the
two skip parities), 33.21 and 34.02 ps at ss and 23.43 and 24.18 ps at ff, against ring
stage delays of 17.23, 22.30 and 13.94 ps. Against the stage delay the detector alone
sits 1.2 ps later at ss and 0.2 ps earlier at ff than at tt, and its parities differ by
0.6 to 0.8 ps; strobes lie 1.44 input cycles or more from a ck_ref4 edge.

1.6 Findings on the logic and model landing
===========================================

The table lists the findings on the clean-clone run of ``.ci/run`` that landed the logic
and the model, on a second run of the model bench at ss alone, and on a reading of the
tuning code.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R32
     - The tuning chains shared one set of estimates between threads, and their split
       followed the worker count, so a chain's first snapshot depended on which chain
       finished first. The model bench at ss read drift_error_pct 0.9303 in the whole CI
       run and 0.8093 alone, with another band law and other cold-start codes.
     - high
     - Chains are split from the point list alone (four chains whatever the worker
       count). Each chain starts from the points known before the call and then from its
       own, never from another chain's (``ilcm/tuning.py``). The injection bench's
       tuning-deck points run beside each other start from the line points and their own
       chain's points only (``benches/injection.py``).
     - ``tests/test_tuning.py``: ``frequencies()`` with a stand-in measurement whose
       figure carries its start, with one worker and with four finishing in two forced
       orders, same starts and figures; ``tests/test_injection.py``: two chains of
       tuning-deck points in either finishing order. Model bench at ss with one worker
       and with two (section 1.6.1).
   * - R33
     - The same revision took 144 CPU minutes of bench and test time on one 8-core
       machine and 311 on another, so a budget in minutes moves with the machine.
     - medium
     - Every ngspice run is priced from its transistors and time points, each bench
       prints the sum as priced_work beside cpu_minutes, and the budget rows quote both.
       The minutes still gate nothing.
     - ``tools/cpu_report.py`` in CI prints both columns for every bench at every corner.

1.6.1 Runs that cover R32
-------------------------

The model bench at ss was run twice on the revision that carries the fix and the ring's
resized reference and bank, first with one ngspice run at a time and then with two
(``ILCM_JOBS=1`` and ``ILCM_JOBS=2``, ``tools/run_bench.py benches/model.py --corner ss``,
hand runs, model on parameters characterised on the schematic). The table gives the
figures of both runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - One run at a time
     - Two runs at a time
   * - drift_error_pct
     - 0.8283
     - 0.8283
   * - cold_start_us
     - 3.565
     - 3.565
   * - relock_ns
     - 15.1
     - 15.1
   * - rj_ps (estimate)
     - 2.258
     - 2.258
   * - band law, DAC-0 periods of bands 0, 14, 25, 28 and 31 (ps)
     - 685.230, 451.508, 269.997, 221.795, 175.090
     - the same
   * - CPU minutes, priced work (millions of transistor time points)
     - 6.16, 12.122
     - 6.10, 12.122

The same pair of runs on the fix with the earlier ring, before its reference and bank
were resized, also agreed (drift_error_pct 0.8093 in both). Before the fix, two ring bench runs at ss with doubled wires on one
revision, with four and with two workers, read f_min 1.3858 and 1.3857 GHz and least
overlap 50.45 and 50.54 %.

1.7 Findings after the datasheet
================================

The table lists the findings on the landed design after its datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R39
     - From rest the ring's eight-inverter loop latches with p equal to n; every deck
       started it from an initial condition.
     - high
     - A hold on stage 0 until vtop has been up about 7 ns.
     - Start bench, row ``ring_start``.
   * - R40
     - Tracking read a chop-0 decision as its chop-1 one, so pairs always disagreed and
       only the trim moved.
     - high
     - The chop-1 decision is read two edges after chop is set.
     - Logic bench cases ``duty_step_up`` and ``duty_step_down``.
   * - R41
     - Jitter was judged at the code for 4 f_in, which the loop leaves at ss, and never
       at 1.2 GHz 40% or 0.8 GHz 60%.
     - high
     - Reference cycles with the other duty; the loop's hold point is not read yet.
     - Loop bench, rows ``deterministic_jitter_other_duty``, ``deterministic_jitter_loop_zero``.
