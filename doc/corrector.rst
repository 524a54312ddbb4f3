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

A chopper at the taps' inputs would also take the taps and filters into the chop, but a
swap there reaches the comparator only through the filters' 13.8 and 10 ns sections.
Tracking takes its chop-1 decision at the first ck_ref4 edge after the chop change,
so with that chopper a tracking pair would disagree and step the trim instead of the
code. Even
on settled zeros, the corrector bench at tt read dj_left_ps 3.249 ps with it against
2.024 ps (run with the input chopper, schematic, design failures, section 1.4). The
chopper therefore stays after the filters. On the same settled zeros the input chopper
brought the worst of the 20 seeds at tt with 0.8 GHz and 40% input to 1.857 ps, against
4.398 ps, so it is worth taking up again once tracking waits for the filters after each
chop change.

1.3 Search and tracking
=======================

The logic runs a 9-step successive approximation in each chop state with DCC_SETTLE
(30) ck_ref4 cycles a decision, and applies the mean of the two codes. Tracking then
takes one decision in each chop state. The comparator decides at each ck_ref4 edge
with the chop state that held before it, and the logic reads the decision at the next
edge, so the chop-1 decision is read two edges after chop is set. When the two agree
the code steps, and when they disagree the trim steps and the next pair follows after
three cycles. A trim step moves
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
where tracking ended, the comparator clocked by the divider and the filters preset. Chop
rises after five or six decisions, and the last three decisions of each chop state must
give the duty_high that the tracking model gives there.

2.5 Figures and cost
====================

The bench prints the figures in the table below. At tt it also runs the 20 mismatch
seeds of the outputs bench at the worst nominal input, each seed with its own transfer
and clocked zeros in both chop states and the nominal trim step. ``make corrector-seeds
CORNER=tt`` runs every input at every seed.

=========================  =====================================================
Figure                     Meaning
=========================  =====================================================
residual_duty_pct          worst single-period distance of ck duty from 50%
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

The figures below come from hand runs of the bench on this revision (``python3
tools/run_bench.py benches/corrector.py --corner C --out build/runs/corrector_C``,
schematic). Every input's tracking is shown in the first table, with the codes and trims
that the 16 tracking pairs visit and the two residuals, and dj_left_ps is the larger
residual times the input period.

======  =====  ====  ==========  =====  ===============  ==================  ==========
Corner  f_in   Duty  Codes       Trims  ck duty (%)      ckb after ck (%)    DJ (ps)
======  =====  ====  ==========  =====  ===============  ==================  ==========
tt      0.8    40%   448 to 449  16     0.1135           0.1620              2.025
tt      0.8    50%   257 to 258  16     0.1407           0.1531              1.914
tt      0.8    60%   64 to 65    16     0.1102           0.1083              1.378
tt      1.0    40%   412 to 413  16     0.0785           0.1295              1.295
tt      1.0    50%   256 to 257  16     0.1205           0.1447              1.447
tt      1.0    60%   98 to 99    16     0.0791           0.0704              0.791
tt      1.2    40%   390 to 391  16     0.0734           0.1153              0.961
tt      1.2    50%   255 to 256  16     0.0942           0.1208              1.007
tt      1.2    60%   119 to 120  16     0.0893           0.0837              0.744
ss      0.8    40%   417 to 418  16     0.1151           0.1878              2.347
ss      0.8    50%   248 to 249  16     0.0846           0.1191              1.489
ss      0.8    60%   79 to 80    16     0.1147           0.1225              1.531
ss      1.0    40%   387 to 388  16     0.0948           0.1755              1.755
ss      1.0    50%   247 to 248  16     0.0947           0.1391              1.391
ss      1.0    60%   107 to 108  16     0.0912           0.1038              1.038
ss      1.2    40%   370 to 371  16     0.1205           0.2119              1.766
ss      1.2    50%   246 to 247  16     0.1043           0.0974              0.869
ss      1.2    60%   123 to 124  16     0.1621           0.1809              1.508
ff      0.8    40%   476 to 477  16     0.1776           0.2088              2.610
ff      0.8    50%   261 to 262  16     0.1532           0.1560              1.950
ff      0.8    60%   45 to 46    16     0.1463           0.1251              1.829
ff      1.0    40%   434 to 435  16     0.1150           0.1403              1.403
ff      1.0    50%   260 to 261  16     0.1419           0.1390              1.419
ff      1.0    60%   85 to 86    16     0.1624           0.1350              1.624
ff      1.2    40%   408 to 409  16     0.1158           0.1519              1.266
ff      1.2    50%   259 to 260  16     0.1139           0.1187              0.989
ff      1.2    60%   109 to 110  16     0.0853           0.0583              0.711
======  =====  ====  ==========  =====  ===============  ==================  ==========

The corner figures are listed in the next table.

===========================  ========  ========  ========
Figure                       tt        ss        ff
===========================  ========  ========  ========
residual_duty_pct            0.1135    0.1151    0.1776
interval_residual_pct        0.1620    0.1878    0.2088
dj_left_ps                   2.024     2.348     2.611
kickback_shift_codes         0.250     0.000     0.250
trim_step_codes              0.750     0.625     1.125
half_trim_dj_left_ps         2.024     2.348     2.611
confirm_agrees               1         1         0
===========================  ========  ========  ========

The zeros at trim 16, clocked at every edge, are compared with the code that gives 50%
ck duty on the 50% input in the table below. Both are fractional codes, the zero to a
quarter code.

======  =====  ===========  =============  =============  ==========
Corner  f_in   50% code     Zero, chop 0   Zero, chop 1   Offset
======  =====  ===========  =============  =============  ==========
tt      0.8    255.58       257.20         257.45         +1.63
tt      1.0    255.43       256.06         256.31         +0.63
tt      1.2    255.14       255.26         255.26         +0.12
ss      0.8    247.72       248.88         248.88         +1.16
ss      1.0    247.18       247.40         247.40         +0.22
ss      1.2    246.70       246.87         246.87         +0.17
ff      0.8    259.00       261.88         261.88         +2.88
ff      1.0    258.90       260.52         260.52         +1.62
ff      1.2    258.76       259.38         259.38         +0.62
======  =====  ===========  =============  =============  ==========

With no mismatch the comparator's zero is the same in both chop states, so tracking never
steps the trim and the code dithers over two neighbouring codes. The residual then has
three parts: the dither of one code (0.05 to 0.1% of the period), the pattern that the
reference divider's load on ck_rx puts on consecutive periods (0.025 to 0.05% at the
tracked codes), and the detector's own offset, which holds ck 1 to 2 codes above 50% at
0.8 GHz (design failures, section 1.4). Kickback moves the zero by 0.25 codes or less,
below one code and one trim step. The goal of 0.7 ps is missed at every corner
(``signoff/pending``).

At ff the confirming run found no operating point and started without one, and its
comparator decided duty_high 1 in both chop states at code 476 with 0.8 GHz and 40%
input, where the tracking model puts the zero above that code (``miss:`` in its log).
The power-up of the taps puts a charge on the preset filters, as the zero runs' first
start did, and the 40% input's zero is taken from the 50% input's, so the disagreement
is not yet traced to either.

Under mismatch the chop states' zeros part by up to 27 codes, and tracking steps the
trim to bring them together. The seed figures at tt are listed in the table below: the
bench's own run at its worst nominal input and the seeds target run on the 1.2 GHz, 40%
input alone (``make corrector-seeds`` with that input, folder
``build/runs/corrector_seeds_tt``), both schematic with the nominal trim step. The other
inputs and corners of the seeds target were not run.

==============================  ==========  ===========  ==========  ==============
Run                             Input       Worst seed   DJ (ps)     Half trim (ps)
==============================  ==========  ===========  ==========  ==============
bench, tt                       f0p8_d40    6            4.398       4.398
seeds target, tt                f1p2_d40    3            3.510       3.510
==============================  ==========  ===========  ==========  ==============

A seed's tracking does not end near 50% when the taps and filters of its detector hold an
offset, which lies before the chopper, so neither the chop nor the trim removes it. Seed 6
at 0.8 GHz has its chop states' zeros one code apart, so its trim moves one step, and its
tracking holds code 446 with 0.3518% of single-period residual. Half the trim
step changes no worst seed's figure.

3.1 Cost
========

The bench is priced before each run at 50 us a transistor a time point and its CPU time
is measured. Both are far over the 4 CPU minutes a corner that the architecture gives
it (section 7), as the table below shows. Most of the work lies in the zero runs, each
about six ck_ref4 periods of the detector and comparator, and in the seed runs at tt.

======  ===================  ===================  =====================
Corner  Priced (CPU min)     Measured (CPU min)   Priced work (M)
======  ===================  ===================  =====================
tt      371.68 with seeds    73.97 with seeds     446.0 with seeds
ss      42.11                11.65                50.5
ff      58.33                12.67                70.0
======  ===================  ===================  =====================
