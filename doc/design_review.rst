.. ----------------------------------------------------------------------------
.. design_review.rst   Review findings against the plan and their cover
.. ----------------------------------------------------------------------------

===================
1. Design review
===================

The plan was reviewed before design work by reviewers who had no part in it and who
were given only the requirements and the plan. They worked concrete cases through it and
reported only faults that they could show. A second reading of the plan against the
specification added cases S1 to S4. Each finding below gives the failing case, its
severity, the fix in the design, and the test or run that covers it. Where the covering
part is not built yet, the row says so and the item stands in ``signoff/pending``.

1.1 Findings
============

The table lists every finding with its cover as of the current design.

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
     - A second StrongARM samples stage 3, which peaks when stage 1 crosses. The logic
       takes early as ``bb_cross ^ bb_polarity`` (``bbpd.sp``, ``ilcm_logic.sv``).
     - Loop bench: the 100 ps step on transistors at 0.8 and 1.2 GHz, relock figures of
       each run. Model relock at +/-100 ps and a logic case at each lock point are not
       built yet.
   * - R2
     - At ss and 1.2 GHz a plain 5-bit band search returns the bracketing band and a
       short window, which leaves the DAC pinned at an end. An MSB decided on eight
       cycles misses by 2 to 2.5% in a quarter of starts.
     - high
     - Band search on 32-cycle windows with a 64-cycle neighbour check, 64-cycle DAC
       windows, DAC span of 12% or more, cal_fail after three restarts.
     - Not built yet: band search and sequencer. The DAC span is measured by the ring
       bench.
   * - R3
     - A 1%/us drift rails the DAC after about 4 us and forces a restart, with no clock
       for about 2 us, ten times over a sweep from 0.8 to 1.2 GHz.
     - high
     - Band hop with injection kept on, near an end of the DAC, offset by the measured
       band step.
     - Not built yet: band hop, model drift run and its logic case.
   * - R4
     - An 8-bit DAC step with a per-pulse correction of 0.5 gives 1.3 to 2.4 ps of
       limit-cycle jitter, and a detector clock on one pulse in four gave two decisions a
       logic cycle.
     - high
     - 10-bit DAC (step 0.006 to 0.015%), each decision on the DAC before the next
       strobe, integrator step 1 LSB, detector clock on one pulse in eight with its edge
       within 1 ps of the pulse centre.
     - Loop bench dj_pp_ps at 0.8 GHz with 40% duty. DAC step from the ring bench, clock
       skew from the bb_gate bench at tt.
   * - R5
     - An 8-bit corrector sized for its step at ss reaches only +/-86 ps at ff, and a
       0.8 GHz input at 40% duty needs +125 ps.
     - high
     - 9-bit code, range stated at ff (+/-140 ps) and step at ss (1.0 ps).
     - Corrector search in the loop bench at 0.8 GHz with 40% duty and 1.2 GHz with 60%
       duty. The skew bench at ss and ff is a hand run (section 1.2).
   * - R6
     - Chopping with a majority vote leaves a dead zone as wide as the comparator
       offset, 1.6 to 1.9 ps of jitter at 5 mV.
     - high
     - Search once in each chop state, apply the mean code, track each state with its
       own counter.
     - Not built yet: corrector search and tracking in the logic.
   * - R7
     - Declaring lock by the 64-decision window on transistors needs about 600 ns of
       simulated time, 59 to 119 CPU minutes a corner.
     - medium
     - Two transistor runs of at most 100 ns a corner. Lock on transistors means no slip
       and a settled phase. The 64-decision window is judged by the logic bench and the
       model.
     - Loop bench prints its CPU minutes, and CI prints every bench's CPU time.
   * - S1
     - Duty tracking with chopped decisions cannot cancel a 15 mV comparator offset: the
       two chop codes part until one rails, and the duty error drifts to the full offset
       (about 13 ps at 0.8 GHz).
     - high
     - An offset trim on the duty comparator, stepped when the chop states disagree,
       with one shared duty code stepped when they agree.
     - Not built yet: duty tracking. The rule is part of the corrector leg's description
       and the case is in ``signoff/pending``.
   * - S2
     - A 100 ps input step moves the ring to the other lock point, so ck0 takes the
       phase of ck180 relative to ck_in while lock stays asserted. Cold start picks either
       point at random.
     - high
     - Still open. The loop bench prints the output phase before and after the step, so
       the swap is visible.
     - Loop bench figures lock_phase_ps and relock_phase_ps. Listed in
       ``signoff/pending``.
   * - S3
     - With equal capacitor steps one band is 3.7 to 5.5% wide, and a hop by a band step
       measured once misses by about 1.5%. A short drift run never hops.
     - high
     - Band step measured for each band, hop error within 0.3%, drift run over a ramp
       from 0.8 to 1.2 GHz and back.
     - Not built yet: band hop and the model drift run.
   * - S4
     - Five DAC-bit trials of 64 cycles make the acquisition leg 3.4 us, and with
       settling and synchroniser cycles cold start reaches about 4.2 us against 4 us.
     - high
     - One calculated DAC code from counts at two codes, then a cold-start budget with
       settling and synchroniser cycles.
     - Not built yet: the acquisition leg and the model cold-start run.

1.2 Runs that cover findings
============================

The figures below were measured on the schematic at tt unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 10 40 30 20

   * - Finding
     - Run
     - Figure
     - Budget
   * - R4
     - DAC step, ring bench at tt (band spans over the full code range)
     - 0.013 to 0.014% a code, span 13.7 to 14.5%
     - 0.006 to 0.015%, 12% or more
   * - R4
     - bb_gate with the doubler at 1.2 GHz, hand bench at tt, ss, ff
     - clk_bb rise -0.11, -0.05, -0.24 ps from the pulse centre
     - within 1 ps
   * - R5
     - dcc_skew skew bench at 0.8 GHz
     - range -150/+151 ps at ff, largest step 0.84 ps at ss
     - +/-140 ps at ff, 1.0 ps at ss
   * - R5
     - corrector code search at tt, 0.8 GHz with 40% duty and 1.2 GHz with 60% duty
     - codes 447 and 119, residual -0.022% and -0.039% duty
     - reaches 50%
   * - R7
     - loop bench at tt, one case at 1.2 GHz (68 ns simulated)
     - 24.7 CPU minutes for the transistor run alone, with seven other simulations on
       the machine
     - 35 minutes for the whole bench

The ss figure of the DAC span is 11.5% in the fastest band, short of the 12% budget. The
hand runs above were made outside CI and are not repeated by it.
