.. ----------------------------------------------------------------------------
.. datasheet.rst   ILCM4 x4 injection-locked clock multiplier datasheet
.. ----------------------------------------------------------------------------

==========================================================
ILCM4, x4 injection-locked clock multiplier on ASAP7
==========================================================

1. Function
===========

ILCM4 is the receive-side clock multiplier of one die-to-die lane. It takes the lane's
forwarded clock of 0.8 to 1.2 GHz through a 50 ohm source, corrects its duty cycle to
50%, turns every edge into a short pulse with a delay-and-XOR doubler, and injects the
pulses into stage 1 of a four-stage pseudo-differential ring that runs at four times
the input. CML-to-CMOS converters give quadrature clocks of 3.2 to 4.8 GHz to the lane's
samplers. A 5-bit switched-capacitor band bank and a 10-bit current DAC tune the ring.
One pulse in eight is skipped, and a StrongARM bang-bang detector compares the
free-running ring with that slot, so a tracking integrator holds the ring where
injection adds least jitter. The logic runs on a quarter of the input rate and
calibrates, tracks, detects lock and exposes a register block.

The IP is a pre-layout design on the ASAP7 predictive FinFET PDK at 0.7 V. Every
analog block is a hand-written SPICE subcircuit on the kit's BSIM-CMG models with
junction areas and estimated wire loads, and the logic is synthesizable SystemVerilog,
which is also taken through the kit's stock OpenROAD flow (section 9).

1.1 Block diagram
=================

The diagram shows the signal path and the calibration paths.

::

    ck_in ─50Ω─► dcc_skew ─► doubler ──pulse──► injector ─► ring (4 stages) ─► cml2cmos ×4 ─► out_swap ─► ck0 ck90 ck180 ck270
                   │  │         ▲ │ tap_mid               ▲ band[4:0]  │ stages 1, 3 ─► dummy cml2cmos ×4
                   │  │    skip │ ▼                       │ dac[9:0]   │                 │            └─► div4 ─► ck_ring4
                   │  ▼         │ bb_gate ─clk_bb─► strongarm ×2 ◄─────┼─────────────────┘
                   │ duty_detect ─► strongarm + duty_trim    │ cross, polarity
                   ▼                 │ dcc_cmp               ▼
                 div4 ─ck_ref4─► logic (ilcm_logic) ─────────┴──► band, dac, inj_en, bb_sel, out_swap, dcc code, chop, trim

The comparators sample the dummy converters of stages 1 and 3, never a ring node. The
output swap after the converters keeps ck0 at its phase against ck_in when the ring
relocks at its other lock point.

1.2 Blocks
==========

The table lists the blocks. Each is one file in ``circuits/``.

============== ==================================================================
Block          Function
============== ==================================================================
dcc_skew       receiver inverter and a 9-bit digitally skewed inverter pair
duty_detect    two-pole RC duty detector (150 kohm, 92 fF; 2 Mohm, 5 fF) with chopper
strongarm      StrongARM comparator with output latch (duty and bang-bang detectors)
duty_trim      5-bit varactor offset trim on the duty comparator's integrating nodes
doubler        delay-and-XOR doubler, pulse drivers, injection enable, pulse skip
injector       nfet switch across ring stage 1
ring_stage     pseudo-differential delay stage with cross-coupled keepers
ring_start     start-up hold on one stage: holds it apart until vtop has risen
band_bank      5-bit switched-capacitor bank on one ring node
ring_dac       10-bit current DAC on the ring's top supply, with its 52 kohm reference
bb_gate        selects one pulse in eight with alternating edge parity
div4           TSPC divide-by-4 (reference and ring dividers)
cml2cmos       CML-to-CMOS output converter
out_swap       output swap for the ring's second lock point
============== ==================================================================

2. Pins and ports
=================

The analog top (``circuits/ilcm_top.sp``) has the following ports. Codes enter through
each block's own inverters, so the logic drives only gates.

=========================================== ======== ===================================================
Port                                        Dir      Meaning
=========================================== ======== ===================================================
ck_in                                       in       forwarded clock, 0.8 to 1.2 GHz, 40 to 60% duty
dcc0 to dcc8, dcc_chop, dcc_trim0 to 4      in       corrector code, detector chop, comparator trim
band0 to band4, dac0 to dac9                in       ring band and DAC codes
ring_en, inj_en, bb_sel, out_swap           in       ring enable, injection, detector gate, swap
ck0, ck90, ck180, ck270                     out      quadrature outputs, 3.2 to 4.8 GHz
ck_ref4, ck_ring4                           out      input / 4 (logic clock), ring / 4 (band count)
dcc_cmp, bb_cross, bb_polarity              out      comparator decisions
vdd, vss                                    supply   0.7 V +/- 5%
=========================================== ======== ===================================================

The logic (``rtl/ilcm_logic.sv``) has the following ports.

====================================== ============== ========= ==========================================
Port                                   Width          Direction Meaning
====================================== ============== ========= ==========================================
ck_ref4, ck_ring4, pclk                1 each         in        clocks
rst_n                                  1              in        asynchronous reset, active low
dcc_cmp, bb_cross, bb_polarity         1 each         in        comparator decisions
psel, penable, pwrite, paddr, pwdata   1, 1, 1, 4, 8  in        register port (two-cycle access)
prdata                                 8              out       read data while psel is high
dcc_code, dcc_chop, dcc_trim           9, 1, 5        out       duty code, chop state, duty comparator trim
bb_trim                                5              out       four-input comparator trim
band, dac                              5, 10          out       ring codes
inj_en, ring_en, bb_sel, out_swap      1 each         out       injection, ring enable, detector gate, swap
lock, lol, cal_fail                    1 each         out       status
====================================== ============== ========= ==========================================

The clocks are given in the next table.

========== ============================================ ===========================================
Clock      Rate                                         Use
========== ============================================ ===========================================
ck_in      0.8 to 1.2 GHz, 40 to 60% duty                input, 50 ohm source, 30 ps 10-90% edges
pulse      1.6 to 2.4 GHz                                injector gate
ck0..ck270 3.2 to 4.8 GHz                                lane samplers
ck_ref4    200 to 300 MHz                                logic, duty comparator, detector gate
ck_ring4   0.8 to 1.2 GHz in lock                        band-search Gray counter only
pclk       up to 100 MHz, asynchronous                   register port
========== ============================================ ===========================================

3. Registers
============

The host reads and writes the registers on pclk. The pclk side asks for a status
snapshot with a toggle and the ck_ref4 side answers with a frozen copy, so no field is
read while it changes. Reading the low byte of the DAC or duty code holds its high byte
for the next read.

======= ============ ====== ======== ======================================================
Address Name         Access Reset    Fields
======= ============ ====== ======== ======================================================
0x0     control      rw     0x01     [0] auto-restart, [1] freeze tracking, [2] manual codes
0x1     aim          rw     27       signed aim offset, 2^-12 of 4 f_in an LSB
0x2     manual_band  rw     16       band used with manual codes
0x3-4   manual_dac   rw     512      DAC code used with manual codes (low, high byte)
0x5     dac_wait     rw     1        DAC latency in decisions, 1 to 15
0x6     state        r      0        [3:2] sequencer state, [1:0] restarts
0x7     bb_trim      r      16       detector trim
0x8     flags        r      0        ring_en, inj_en, bb_sel, lock, lol, cal_fail, out_swap
0x9     band         r      16       band
0xA-B   dac          r      512      DAC code (low byte, then held high byte)
0xC-D   dcc_code     r      256      duty code (low byte, then held high byte)
0xE     dcc_trim     r      16       duty comparator trim
======= ============ ====== ======== ======================================================

4. Start-up sequence and timing
===============================

After rst_n is released the ring is enabled and the sequencer waits 32 ck_ref4 cycles
for the ring DAC's bias. Two legs then run together with injection off. The duty leg
runs a 9-bit successive approximation in each chop state, with 30 ck_ref4 cycles of
detector settling before each decision, and applies the mean of the two codes. The
acquisition leg finds the band by a 5-bit search on counts of ck_ring4, counts the
neighbour and two DAC codes for the gain, and calculates one DAC code aimed 0.66% fast
of 4 f_in. When both legs are done, injection and bang-bang tracking start, and lock
is declared at the end of a 64-decision window whose decisions sum within +/-40 with no
slip. The duty leg then tracks with one decision in each chop state, stepping the code
when they agree and the comparator's trim when they disagree. The chop-1 decision is
read two ck_ref4 edges after chop is set, because the comparator decides at the edge
with the chop state that held before it.

The table gives the sequence's timing at 0.8 GHz, the slowest input.

================================== ================ =====================================
Step                               Time             Source
================================== ================ =====================================
bias wait                          0.16 us          32 ck_ref4 cycles
duty leg                           about 1.8 us     18 decisions of 100 ns
acquisition leg                    about 1.76 us    count windows, logic bench
reset release to injection         2.92 us          584 ck_ref4 cycles (logic, RTL)
cold start to lock, worst phase    3.565 us         model with the RTL, tt (section 6)
relock after a 100 ps input step   15.1 ns          model with the RTL, tt (section 6)
================================== ================ =====================================

Loss of lock is a 64-cycle window two or more counts off. It sets lol and, with
auto-restart set, starts the sequence again. A loss of lock after the third restart, or
16 windows without lock, sets cal_fail with injection off.

5. Operating conditions
=======================

The IP is specified over the conditions in the table. The corners that verification
runs are given beside them.

==================== =========================================== ====================================
Condition            Range                                       Corner runs
==================== =========================================== ====================================
supply vdd           0.665 to 0.735 V                            ss 0.665 V, tt 0.70 V, ff 0.735 V
temperature          0 to 100 C                                  ss 100 C, tt 25 C, ff 0 C
process              ASAP7 ss, tt, ff                            as named
passives             +/-15%                                      rfac and cfac 1.15, 1.00, 0.85
input                0.8 to 1.2 GHz, 40 to 60% duty, 50 ohm      0.8, 1.0 and 1.2 GHz; 40, 50, 60%
output load          two StrongARM sampler clock pins and 2 fF   benches/lane_load.sp on every output
wire loads           0.15 fF local, 0.5 fF between blocks        doubled at ss in the wire study
mismatch             15 mV sigma per minimum device              20 named seeds
==================== =========================================== ====================================

6. Electrical characteristics
=============================

Every row of the specification is given in the table with its limit, its figure at
each corner, the worst margin (positive where the row is met) and the run that made
it. The figures come from the clean-clone run of ``.ci/run`` on the ring with its
start-up hold (revision ef899e8, whose circuits and logic this revision keeps), and
the two deterministic-jitter rows from the clean-clone run on acb31a0, read without the
runs of its search for the loop's zero, which sign-off no longer runs. Ring,
injection, outputs, loop and corrector figures are schematic (hand-written SPICE on the
kit's BSIM-CMG models). Drift, cold start, relock and random jitter come from the
phase-domain model with the RTL in the loop, on parameters measured on the schematic in
the same bench run. Random jitter is an estimate from the ring's impulse sensitivity
function and the devices' ``.noise``, not a transient measurement.

.. results table: tools and tests compare it with the README's table of results

================================= ============ ====== ====== ======= ========= ==========================
Row                               Limit        tt     ss     ff      Margin    Run
================================= ============ ====== ====== ======= ========= ==========================
Lowest ring frequency (GHz)       3.2 or less  2.0678 1.4460 3.0305  0.1695    ring bench, schematic
Highest ring frequency (GHz)      4.8 or more  8.1175 6.2043 10.4967 1.4043    ring bench, schematic
Least band overlap (%)            20 or more   42.94  29.33  52.12   9.33      ring bench, schematic
Ring start, ck0 edges in 4 ns     4 or more    12     8      20      4         start bench, schematic
Lock range, tracking frozen (%)   3 or more    7.290  7.540  7.301   4.290     injection bench, schematic
Quadrature error (deg)            5            8.450  18.634 6.342   -13.634   outputs bench, schematic
Output duty error (%)             3            3.297  5.593  2.313   -2.593    outputs bench, schematic
Free-running error, drift (%)     0.5          0.2392 0.6138 0.4539  -0.1138   model bench, model
Cold start (us)                   4            3.565  3.885  3.210   0.115     model bench, model
Relock after 100 ps (ns)          50           15.1   15.1   15.3    34.7      model bench, model
Random jitter, estimate (ps)      4 (3)        1.941  2.436  1.429   1.564     model bench, model
Loop locked                       1            1      0      1       missed ss loop bench, schematic
Deterministic jitter (ps)         3            2.180  3.361  1.663   -0.361    loop bench, schematic
DJ, other input duty (ps)         3            2.180  3.361  1.516   -0.361    loop bench, schematic
Corrector jitter left, bound (ps) 0.7 (budget) 2.024  2.348  2.611   -1.911    corrector bench, schematic
Analog power (mW)                 8 at tt      0.673  0.532  0.890   7.327     loop bench, schematic
Model against loop (%)            20           156.74 156.49 1.32    -136.74   loop bench, schematic
Logic bench failures              0            0                     0         logic bench, RTL
Logic bench cases                 6 or more    40                    34        logic bench, RTL
Reset unknowns                    0            0                     0         logic bench, Icarus
Routing violations                0            0                     0         flow bench, layout
Setup slack, slow and fast (ns)   0 or more    0.1039                0.1039    flow bench, layout
Hold slack, slow and fast (ns)    0 or more    0.0178                0.0178    flow bench, layout
Logic power (mW)                               2.1480                          flow bench, layout
Total power (mW)                  8            2.821                 5.179     loop and flow benches
================================= ============ ====== ====== ======= ========= ==========================

Six rows of the specification, one row of the project's own and one goal are missed at
one corner or more. Each
stands in ``signoff/pending`` with its reason, its attempts and its best figure, and
section 12 repeats them.

6.1 Ring
--------

The ring bench runs the ring with every load that it carries in the top and counts
periods after the DAC has settled at 50 steps a cycle. The DAC's reference resistor is
52 kohm and every bank plate is held at vdd through 1 Mohm while its switch is open. The
carry bench (``make carry``, hand runs) puts the DAC's settling after a one-LSB step at
1.15, 1.68 and 0.80 ns at tt, ss and ff, inside one strobe period of 3.33 ns or more, so
the loop's latency is one decision at every corner.

Taken single-ended, the ring's four stages closed with one crossing are one loop of
eight inverters, which has a latched state with p equal to n in every stage, and a ring
started from rest settles in it. A start-up hold (``ring_start``) on stage 0 therefore
pulls s0p low and s0n up to vdd through 4-fin slvt devices from ring_en rising, or from
power-up with ring_en high, until vtop has been above its sense trip (0.25 to 0.28 V
over corners) for about 7 ns, set by 1 Mohm and 10 fF. The ring then leaves the hold in
its differential mode. While held, the pull-up on s0n lifts vtop to about 0.29 to 0.31 V
through stage 0's pfet, so the sense trips within about 2 ns of ring_en. At the release
vtop falls to about 0.16 V and climbs to its running level over some 20 ns, under the
trip for up to 12 ns at ss (hand runs, schematic), while the ring runs. A latch
therefore keeps the hold let go until ring_en falls, and ring_en falling arms it again.
The hold is gated by ring_en, so its pull-up cannot feed the idle ring. Idle copies with
the same off drains sit on stages 1 to 3, so every p node carries one 4-fin nfet drain
and every n node one 4-fin pfet drain, and every force device's gate sits at a rail
while the ring runs. The logic's bias wait of 32 ck_ref4 cycles (107 ns or more) holds
the band search until long after the release.

The start bench starts the clock core with every load that it drives in the top, with
no initial condition, from ring_en rising after the supply and from a 1 ns supply ramp
with ring_en high, at band 16 and DAC code 512, and at tt also from ring_en over the
outputs bench's 20 mismatch seeds. It counts the ck0 rising edges in the last 4 ns of
each run, 30 ns after ring_en or the ramp, and the ring_start row takes the least
count. ``make start-slow`` adds a 100 ns supply ramp. The ring's first edge comes about
10.5 ns after ring_en at tt and 12.4 ns at ss (hand runs).
Every other bench starts the ring from an initial condition or from a snapshot of a
running ring.

.. image:: plots/ring_tuning.png
   :width: 70%

The tuning curves are drawn by ``tools/plot_tuning.py`` from the ring bench logs of the
clean-clone CI run.

6.2 Injection and outputs
-------------------------

The injection bench measures the phase-response curve of the injector on the whole top
from single-pulse runs, takes the lock range from the per-pulse map with one pulse in
eight skipped, and checks it with a locking run inside each edge. It also gives the
zero-correction point, where the free-running ring meets 4 f_in, at +0.085% (tt),
+0.093% (ss) and +0.067% (ff) of 4 f_in, within the 0.2% that the drift budget allows.
The outputs bench injects the clock core with its lane loads at that point over 20
named mismatch seeds and reads the worst single cycle over the skipped slot and the one
after it.

6.3 Closed loop
---------------

The loop bench tunes the ring at its corner and finds the corrector code for each input
duty. For each input frequency it runs two sign runs 0.5% either side of the code for
4 f_in and ten reference cycles started at that code with each input duty (0.8 GHz with
40% and 60%, 1.2 GHz with 60% and 40%), and the whole transistor loop of the 0.8 GHz
case runs through a 100 ps input step, with the logic in co-simulation. Each input duty
takes its start phase from sign runs of its own, because the corrector moves the
injection instants with its code. The deterministic-jitter row takes the worst of every
run. The table gives the bench's figures from the clean-clone CI run.

======================================================= =========== =========== =========== =========== =========== =========== =========
Figure                                                  tt 0.8 GHz  tt 1.2 GHz  ss 0.8 GHz  ss 1.2 GHz  ff 0.8 GHz  ff 1.2 GHz  Limit
======================================================= =========== =========== =========== =========== =========== =========== =========
Reference cycles: peak-to-peak interval error (ps)      1.11        1.47        1.58        2.99        1.51        1.05        3
Reference cycles, other input duty (ps)                 0.96        2.18        1.20        3.36        1.13        1.52        3
Reference cycles: mean period against T_in / 4 (%)      0.0023      0.0027      0.0022      0.0046      0.0030      0.0010      0.01
Whole loop: ck0 movement, last 16 cycles (ps)           0.95, 0.78              0.45, 0.85              1.53, 1.28              below 2
Whole loop: interval error before the step (ps)         2.01                    2.38                    1.66                    3
Analog power over the reference cycles (mW)             0.61        0.67        0.46        0.53        0.83        0.89        8 at tt
======================================================= =========== =========== =========== =========== =========== =========== =========

Deterministic jitter fails at ss. The 1.2 GHz reference cycles with 40% input read
3.361 ps there at the code for 4 f_in, and the closed loop does not hold that code at
ss. Tracking holds the ring at the present strobe detector's zero, which lies 0.5% or
more slow of 4 f_in at ss, since both sign runs preset 0.5% slow fall there where they
must rise, so locked reads 0. Runs started at the zero that the loop acquired read 6.09
to 6.32 ps at ss. The bench has no established read of the code where tracking holds
the ring, so the row ``deterministic_jitter_loop_zero`` prints no figure and stands in
``signoff/pending``. ``make loop-zero`` bisects sign runs for the code where their
decisions change direction, which lies -0.284 and -0.341% of 4 f_in from the code for
4 f_in at tt (1.2 and 0.8 GHz), -0.974 and -0.680% at ss and -0.282% at ff (1.2 GHz),
and reference cycles there read 3.430 and 3.839 ps at tt, 10.357 and 8.398 ps at ss and
2.631 ps at ff (clean-clone CI of the revision that ran it at every corner). The sign runs are judged while the ring
still pulls in, so that code is not shown to be where the loop holds the ring, but if
it is, deterministic jitter also fails at tt.

.. image:: plots/lock_transient_tt.png
   :width: 70%

The lock transient is the model's cold start at 0.8 GHz and tt with the RTL in the
loop, drawn by ``make lock-plot`` on the typed tt parameters, which were characterised
on the ring before its start-up hold and not since.

6.4 Random jitter
-----------------

The random-jitter estimate integrates the output phase noise from 10 kHz to 500 MHz with
a clean input. The ring's noise is shaped by injection, and the corrector, doubler and
converters add theirs at every edge. The estimate is described in the random-jitter
document.

.. image:: plots/phase_noise_tt.png
   :width: 70%

The plot is drawn by ``tools/plot_phase_noise.py`` from the estimate that the model
bench left at tt in the clean-clone CI run on the ring with its start-up hold (1.941 ps;
model, on parameters and device noise measured on the schematic). ``make rj`` and
``make phase-noise`` make the same estimate and plot by hand.

6.5 Logic and model
-------------------

The logic bench runs the RTL under cocotb on Verilator with the phase-domain model as
its analog, on the typed tt parameters, then a reset test in Icarus that fails on any
unknown output. Its 40 cases cover cold starts at 0.8, 1.0 and 1.2 GHz over eight ring
start phases, injection starting at each lock point, +100 and -100 ps steps, drift of
1%/us up and down across band hops, +/-15 mV of duty comparator offset, an input duty
step of 2% after the search, the count at its
worst rounding, a detector offset, a DAC latency of three decisions, loss of lock and
restart, and a ring 10% short of range that ends in cal_fail.

The model bench characterises the blocks on the schematic at its corner (tuning points,
the phase-response curve, the detector's step and latency) and then runs the model with
the RTL for drift, cold start, relock and the random-jitter estimate. At ss the drift
row is missed because tracking holds the present detector's zero, which the model takes
from the loop bench's sign runs (-0.615% of the zero-correction point). At every corner
the transistor ring takes the loop's 100 ps step to the adjacent lock point, while the
model's ring runs forward through a whole input period before it settles at the same
point, so the comparison over the 24 cycles after the step misses.

7. Power by block
=================

The analog power is measured over the loop bench's reference cycles of the 1.2 GHz
input at tt, where the ring runs at 4.8 GHz. The figures come from ``make power-split CORNER=tt`` (hand run, schematic), which runs
the loop bench's reference-cycle deck with every block on a supply of its own. The
blocks sum to the single-supply figure of 0.6726 mW within 0.001% (band 23, DAC code
658, corrector code 119). The ring's stages run on vtop, so the ring's current reads on the DAC's row.
The lane loads sit on a supply of their own and are left out. The power document gives
every instance. The table gives each block against its budget in the plan.

====================================== ========= =======
Block                                  Budget mW tt mW
====================================== ========= =======
Corrector (skew, detector, comparator) 0.8       0.0256
Doubler                                0.5       0.0193
Ring (stages, banks, holds, DAC, inj.) 2.0       0.1461
Detector path (bb_gate, comparators)   0.5       0.0104
Reference and ring div4                0.4       0.0052
Converters, dummies and out_swap       2.0       0.4660
Logic (stock flow, typical corner)     0.3       2.1480
Analog total                           6.7       0.6726
====================================== ========= =======

8. Duty-cycle corrector
=======================

The corrector is judged over its whole input range by the corrector bench.

The corrector bench measures on the schematic what the corrector does with every load
it has in the top (the doubler on ck and ckb, the reference divider on ck_rx, the
detector's taps and the wires), at 0.8, 1.0 and 1.2 GHz with 40, 50 and 60% input duty.
It finds the detector's and comparator's zero with the comparator clocked at every
ck_ref4 edge, in both chop states and at three trim codes, and runs the logic's duty
search and tracking (the RTL under cocotb) around those measured tables. The residual
is the worst single-period distance from 50% over the codes that tracking visits, and
the deterministic jitter it leaves is the residual times the input period. That takes
every displaced pulse whole into the ring, so it is an upper bound. A confirming run
of the whole corrector at the worst input checks the logic's last decisions.

The table gives the bench's figures at the worst input, 0.8 GHz with 40% duty at every
corner (hand runs of the bench, schematic).

.. corrector table

================================== ========= ========= ========= ==============
Figure                             tt        ss        ff        Budget
================================== ========= ========= ========= ==============
Residual ck duty (%)               0.1135    0.1151    0.1776
Residual ckb rise after ck (%)     0.1620    0.1878    0.2088
Jitter left, upper bound (ps)      2.024     2.348     2.611     0.7
Kickback shift of the zero (codes) 0.250     0.000     0.250     one code
One trim step (codes, 1.2 GHz)     0.750     0.625     1.125
Confirming run agrees              1         1         0         1
================================== ========= ========= ========= ==============

Over the outputs bench's 20 mismatch seeds at tt the worst input leaves 4.398 ps (seed
6, ``make corrector`` at tt, hand run). The residual has three parts: tracking dithers
over two neighbouring codes (0.05 to 0.1% of the period), the reference divider's load
on ck_rx gives consecutive ck periods a pattern of 0.025 to 0.05%, and the detector's
zero lies 0.1 to 2.9 codes above the code for 50% duty, most at 0.8 GHz and at ff.
That offset lies ahead of the chopper, so neither the chop nor the trim takes it out.
Kickback moves the zero by a quarter code or less, because the second filter section is
400 kohm and 25 fF and two equal inverter taps drive the filters. The loop bench
measures the deterministic jitter itself at the code that the corrector's static search
gives, so it does not carry this residual. The corrector document gives every input.

9. Logic implementation
=======================

The logic goes through the kit's stock OpenROAD flow by one script.

The flow bench runs the stock OpenROAD flow scripts on their asap7 platform (RVT cells)
single-threaded on the RTL, with ck_ref4 at 300 MHz, ck_ring4 at 1.2 GHz and pclk at
100 MHz in three asynchronous groups, the two-flop synchronisers declared, repair and
timing at the slow (SS, 0.63 V) and fast (FF, 0.77 V) Liberty corners in one session,
and a 5% derate on cells and nets. The flow's LVS step is left out, because the asap7
platform sets no CDL netlist and no LVS deck, so it stops as installed. The logic
document gives every setting.

The table gives the flow bench's figures (the clean-clone CI run, and a hand run of
``benches/flow.py`` on this revision with the same figures, routed layout with extracted
parasitics).

=================== ============================================ ==========
Figure              Flow bench                                   Limit
=================== ============================================ ==========
Routing violations  0 (no DRC violation, no unrouted net)        0
Setup slack (ns)    0.1039 (slow, ck_ref4, at gray_sync[7])      0 or more
Hold slack (ns)     0.0178 (fast, ck_ref4, at request_sync[1])   0 or more
Logic power (mW)    2.1480 at typical, one toggle in ten cycles
Cells               11,420 with 638 taps, fillers aside
Core area (um2)     3292
CPU minutes         33.1                                         10
=================== ============================================ ==========

The logic's power takes every net toggling once in ten cycles of its own clock, an
assumption, since no vector set drives the netlist. The planted layout fault writes
ck_ring4's period in ns, and the whole flow then read -0.645 ns of setup slack in
ck_ring4. Sign-off runs that fault through the clock tree alone (``benches/flow.py
--through-cts``), where the worst setup slack reads +0.1263 ns clean and -0.6705 ns
planted (hand runs), in 2.65 CPU minutes a run against about 30 for the whole flow.

.. image:: plots/logic_routed.png
   :width: 50%

The plot of the routed logic is drawn by ``make flow-plot`` from the run's GDS.

10. Doubled wire loads
======================

Every estimated wire load doubled at ss stands in for layout. The ring, injection and
model benches run so in CI, and ``make outputs-wires2x`` and ``make loop-wires2x`` run
the outputs and loop benches so outside it. The table gives the stretch rows at ss with
single and doubled wires (clean-clone CI run on the ring with its start-up hold, and the
hand runs of the two make targets on the ring before it, schematic, and model on
parameters characterised on the schematic).

==================================== ========================== ========================== ======================== =========
Row                                  ss                         ss, doubled wires          Limit                    Margin
==================================== ========================== ========================== ======================== =========
Lowest, highest ring frequency (GHz) 1.4460, 6.2043             1.3937, 4.8232             3.2 or less, 4.8 or more 0.023 GHz
Least band overlap (%)               29.33                      49.17                      20 or more               29.2
Lock range (%)                       7.540                      no figure                  3 or more                none
Quadrature, duty, worst seed         18.634 deg, 5.593%         no figure                  5 deg, 3%                none
Drift, cold start, relock (model)    0.6138%, 3.885 us, 15.1 ns 0.8461%, 3.885 us, 15.1 ns 0.5%, 4 us, 50 ns        -0.346%
Random jitter, estimate (ps)         2.436                      2.872                      4                        1.128
Lock, deterministic jitter           0, 2.993 ps                0, not printed             1, 3 ps                  none
Power (mW)                           0.532                      0.559                      8                        7.441
==================================== ========================== ========================== ======================== =========

The ring nodes' loads take the whole of the ring's loss (22% at the top band), the
injection path's loads take the lock range's edge runs, and the outputs' loads move
nothing that the ring and injection benches see. The study is described in the
wire-load document.

.. image:: plots/ring_tuning_wires_ss.png
   :width: 70%

11. Verification
================

CI builds everything from source and runs ``signoff run signoff/ilcm.toml`` on the
three corners, then prints the pending list, the doubled-wire twins and each bench's
CPU minutes and priced work against the budget of the plan. The table gives each
bench's CPU minutes at each corner.

===================== =============== ===== ===== ========== ============
Bench                 tt              ss    ff    ss, wire 2 Budget
===================== =============== ===== ===== ========== ============
ring                  7.65            7.64  8.19  5.93       8
start                 51.02           3.97  8.83             45 at tt, 4
injection             6.69            7.07  7.65  7.71       8
outputs               21.17           10.10 9.95             20 at tt, 11
model                 8.69            7.77  9.44  7.72       6
loop                  38.91           37.44 41.74            45
corrector             16.10           15.77 16.40            4
logic (no corners)    0.69                                   3
flow (no corners)     41.34                                  10
===================== =============== ===== ===== ========== ============

The figures come from the clean-clone run of ``.ci/run`` on the ring with its start-up
hold (418.89 CPU minutes in all, 75 minutes of wall time), on 8 cores, in which every
bench ran at once with others, so the flow's 41.34 minutes against 29.1 alone show the
machine's load, as do the outputs bench's 21.17 at tt against 18.05 in a hand run of
the same revision. The loop bench's line predates its reference cycles with the other
input duty, which add about 31 priced CPU minutes a corner (``loop_budget``). The start
bench's line is the project's own, since the plan has none. The corrector is over its budget at every corner and the flow bench at about four
times its budget, and both stand in ``signoff/pending``. The start bench's seeds and
the loop bench's reference cycles and whole loop are the largest shares. Priced work
(transistors times time points) is printed beside every figure, because CPU minutes
move with the machine's load. The sign-off spec group took 67 minutes of wall time in
that run and the faults group 6.1 minutes, the layout fault running the flow through
the clock tree alone.

12. Known limitations
=====================

The rows in the tables below are not met or not built. Each stands in
``signoff/pending``, which CI prints, with its attempts and its best figure. Rows keyed
``ilcm:CHECK:ITEM`` are sign-off items, and the others are the project's own.

The first table gives the specification's rows and goals.

=============================================== =====================================================================
Row                                             Reason
=============================================== =====================================================================
``ilcm:spec:lock_every_corner``                 at ss both sign runs preset 0.5% slow of 4 f_in fall, because the
                                                strobe detector's zero lies 0.5% or more slow there
``ilcm:spec:deterministic_jitter``              3.361 ps at ss with 1.2 GHz and 40% input, and the loop holds the
                                                ring at the strobe detector's zero, 0.5% or more slow of 4 f_in
``ilcm:spec:deterministic_jitter_loop_zero``    the bench has no established read of where tracking holds the ring
``ilcm:spec:deterministic_jitter_other_duty``   1.2 GHz with 40% input reads 3.361 ps at ss at the code for 4 f_in
``ilcm:spec:model_agreement``                   the 100 ps step lands the transistor ring within 0.2 to 3.7 ps of its
                                                unstable point, where the model's ring returns to its old lock point
                                                at tt and ss while the transistor ring moves to the adjacent one
``ilcm:spec:quadrature``                        seed 3 at every corner, the injected cycle at ss and the ring
                                                stages' own mismatch
``ilcm:spec:duty``                              3.297% at tt and 5.593% at ss, both at seed 3, and the injected
                                                cycle at ss
``ilcm:spec:drift``                             0.6138% at ss, where tracking holds the strobe detector's zero
``ilcm:goals:corrector.dj_left_ps``             the corrector's residual leaves up to 2.611 ps (upper bound) against
                                                its 0.7 ps budget, mostly from the detector's offset ahead of the
                                                chopper
=============================================== =====================================================================

The second table gives the project's own open items.

============================== =====================================================================
Item                           Reason
============================== =====================================================================
``ring_start_release``         the start-up hold lets go while vtop is still low, since its own
                               pull-up lifts the vtop that it senses
``start_budget``               the start bench costs 51.0 CPU minutes at tt and 8.8 at ff, over its
                               own lines of 45 and 4, since the plan's budget has no line for it
``duty_trim_step``             the trim step is coarser than one code at ff, though half the step
                               changes no residual
``flow_budget``                        the flow bench costs 29.1 CPU minutes against 10, most of it in
                                       detailed routing
``flow_fault_budget``                  the layout fault runs the flow through the clock tree twice, about
                                       5.3 CPU minutes against the 5 for every fault
``loop_budget``                the other input duty adds about 31 priced CPU minutes a corner to the
                               loop bench, over its 45
``ci_total_budget``            the whole of CI took 418.9 CPU minutes against 290, in 75 minutes of
                               wall time
``corrector_budget``           the corrector bench costs 11.6 to 12.6 CPU minutes a corner against 4
``corrector_worst_seed``       the 20-seed run at tt costs about 50 CPU minutes and runs in make
                               corrector only
``corrector_seeds_all_inputs`` every input at every seed was run at tt for one input only
``corrector_confirm_ff``       the confirming run at ff disagrees with the tracking model
``model_detector_typed``       the model's detector zero and offsets are typed from recorded runs
``model_parity_dead_band``     alternating skip parity leaves a dead band of about 0.1% per ps of
                               parity spacing error
``rj_corrector_share``         the corrector's skew cells exceed their random-jitter share
``replica_detector``           the replica-injection detector did not land after three attempts
``detector_zero_from_copies``  the loop bench cannot read the detector's own zero without the copies
``detector_alignment``         the strobe path matches the converter delay at tt only
``six_stage_dac``              built on the detector's development line, not landed
``dac_reference_mismatch``     the DAC reference's mismatch moves the ring by up to 15.8%
``dac_carry_step``             a 32-code carry steps up to 4 mean steps at tt and ff
``zero_correction_at_4fin``    the zero-correction point lies within 0.2%, but the sweep shows no
                               sign change at 1.2 GHz
``crossing_dac``               the DAC's band-0 step at ss_cold and ff_rc115 and its carry kick
``crossings_rerun``            the crossings were not rerun after the ring's last change
``outputs_detector_offset``    the detector's zero offset over seeds waits for the replica
``injected_cycle_ss``          every injected cycle at ss moves quadrature by about 7 deg
``wire_study``                 lock range, quadrature, duty and the loop rows at ss with doubled
                               wires
============================== =====================================================================

The deterministic jitter of the loop bench is measured at the corrector code that a
static search on the skew stage gives, so it does not carry the residual that the
logic's tracking leaves (section 8).
