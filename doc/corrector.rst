.. ----------------------------------------------------------------------------
.. corrector.rst   Duty-cycle corrector and its bench
.. ----------------------------------------------------------------------------

=======================
1. Duty-cycle corrector
=======================

The forwarded clock arrives at 0.8 to 1.2 GHz with 40 to 60% duty through 50 ohm. Each
falling input edge makes an injection pulse, so a duty error delta moves every second
pulse by delta times the input period. The corrector (``circuits/dcc.sp``) brings ck to
50% before the edge doubler. Three RC skew cells shift ck's edges by a 9-bit code, a
two-pole detector filters ck and ckb, and a chopped StrongARM clocked by ck_ref4 compares
the two filter outputs. A 5-bit varactor trim on the comparator's integrating nodes
takes out its offset. The logic searches the code in each chop state, applies the mean
and then tracks.

1.1 Blocks and ports
====================

The corrector's ports are listed in the table below. The top passes ``dcc_trim[4:0]``
of the logic to ``trim0`` to ``trim4``, next to ``dcc_chop``. A deck without the logic
holds the trim at code 16, where both varactor ladders are balanced.

=====================  =====  =========  =================================================
Port                   Width  Direction  Function
=====================  =====  =========  =================================================
ck_in                  1      in         forwarded clock, after the 50 ohm source
code0 to code8         9      in         skew code, dcc_code of the logic
chop                   1      in         swaps the detector outputs at the comparator
trim0 to trim4         5      in         comparator offset trim, dcc_trim of the logic
clk_cmp                1      in         comparator clock, ck_ref4 from the divider
ck_rx                  1      out        received clock, into the reference divider
ck, ckb                2      out        corrected clock pair, into the doubler
dcc_cmp                1      out        comparator decision, high when ck's duty lies
                                         above the zero with chop low
=====================  =====  =========  =================================================

The StrongARM brings its integrating nodes x_p and x_n out as ports. In the detector of
the ring (``circuits/bbpd.sp``) they stay local nets with nothing added.

1.2 Detector
============

Two equal taps, each two inverters, drive the filters from ck and ckb. The filters then
draw their 2 uA from the taps, whose drops are alike, instead of from ck and ckb, whose
pull-ups and pull-downs differ. Each side has 150 kohm and 92 fF, then 400 kohm and
25 fF. The comparator's kickback returns to the taps through both resistors, so the
second section is kept low in resistance. The chopper sits between the filters and the
comparator, so a chop change is seen at the next decision. It cancels the comparator's
offset in the search, but not an offset of the taps and filters.

1.3 Search and tracking
=======================

The logic runs a 9-step successive approximation in each chop state with DCC_SETTLE
(30) ck_ref4 cycles a decision, and applies the mean of the two codes. Tracking then
takes one decision in each chop state. When they agree the code steps, and when they
disagree the trim steps and the next pair follows after three cycles. A trim step moves
the zero up in chop 0 and down in chop 1.

2. Corrector bench
==================

``benches/corrector.py`` is a command bench at every corner (``make corrector
CORNER=tt``). It measures on transistors what the corrector does with the loads it has in
the top, runs the logic's duty leg around those measurements, and confirms the logic's
last decisions on the whole corrector.

2.1 Transfer
============

A transfer run holds the corrector (``dcc``) with the reference divider on ck_rx and its
output as the comparator clock, the doubler on ck and ckb with the injector on its pulse,
the top's 0.5 fF wires on every net between blocks and on every logic pin, and the input
through 50 ohm with 30 ps edges. The code steps every six input periods over three
consecutive codes, and ck's duty at its vdd/2 crossings is read over the last four
periods of each code, since the divider loads ck_rx in a pattern that repeats every four
periods. Each period's duty and the rise of ckb after the rise of ck, which places the
falling-edge pulse, are kept. The first run is placed by the model's corrector step from
the code of the 50% input at the same frequency, and a second run follows until two
neighbouring codes bracket 50%.

2.2 Zero
========

A zero run holds the detector, comparator and trim of the corrector on ideal ck and ckb
trapezoids with the crossings and 10-90% edges measured at a code. Codes between the
measured ones are read on straight lines. The comparator clock has the divider's edge at
f_in/4, placed against ck as measured. The filters are preset to each tap's duty times
vdd, and the decision is judged on the last three of six clocks. The zero is the code,
found by bisection to a quarter code, at which the logic's duty_high changes sign. It is
found in both chop states at trim 16 at each frequency on the 50% input, and with 1.2 GHz
input, the fastest clock, also at trims 15 and 17 in chop 0 and with one rare decision at
the end of a run that is otherwise not clocked. Their difference is the kickback shift.

2.3 Tracking on the logic
=========================

The RTL (``rtl/ilcm_logic.sv``) runs under cocotb through ``model/runner.py`` with the
model's analog, whose duty path is replaced by the measured tables: ck's duty against the
code, and each zero as a ck duty at trims 15 to 17 in both chop states, with the
measured trim step applied in opposite senses in the two chop states. Each input's zero is
taken from its frequency's 50% input as a ck duty. After the search, 16 tracking pairs
are read. The residual is the worst distance of a single period from 50% over the codes
that tracking visits, for ck's own duty (residual_duty_pct) and for the ckb rise after the
ck rise (interval_residual_pct). dj_left_ps is the larger times the input period, with
each pulse's displacement taken whole into the ring, so it is an upper bound. The worst
input is run again with half the trim step, as a sixth trim bit would give.

2.4 Confirming run
==================

The whole corrector with its top loads runs at the worst input with the code and trim
where tracking ended, the comparator clocked by the divider and the filters preset. Five
decisions in chop 0 and three in chop 1 must give the duty_high that the tracking model
gives there.

2.5 Figures and cost
====================

The bench prints the figures in the table below. At tt it also runs the 20 mismatch
seeds of the outputs bench at the worst nominal input, each seed with its own transfer
and clocked zeros in both chop states and the nominal trim step. ``make corrector-seeds
CORNER=tt`` runs every input at every seed.

=========================  =====================================================
Figure                     Meaning
=========================  =====================================================
residual_duty_pct          worst single-period |ck duty - 50%| in tracking
interval_residual_pct      the same for the ckb rise after the ck rise
dj_left_ps                 the larger of the two times the input period
kickback_shift_codes       clocked zero less the rare zero, larger chop state
trim_step_codes            zero shift of one trim step at 1.2 GHz, in codes
half_trim_dj_left_ps       dj_left_ps of the worst input with half the trim step
confirm_agrees             1 when the confirming run gives the tracking's decisions
seed_dj_left_ps            worst dj_left_ps over the seeds (tt)
=========================  =====================================================

3. Results
==========

@RESULTS@
