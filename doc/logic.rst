.. ----------------------------------------------------------------------------
.. logic.rst   Start-up, tracking and register logic of ILCM4
.. ----------------------------------------------------------------------------

==========
1. Logic
==========

The logic (``rtl/ilcm_logic.sv``) calibrates the ring and the duty-cycle corrector at
start-up, tracks the zero-correction point with a bang-bang integrator, hops band near
an end of the DAC, and flags lock, loss of lock and a failed calibration. It runs on
ck_ref4 (200 to 300 MHz). A Gray counter on ck_ring4 is read into ck_ref4 through two
flops, and a register block runs on the host's pclk (up to 100 MHz). rst_n is asserted
asynchronously and released through two flops in each domain.

1.1 Start-up
============

After reset the ring is enabled and the sequencer waits 32 ck_ref4 cycles (107 to 160
ns) for the ring DAC's bias. Two legs then run together with injection off.

The duty-correction leg runs a 9-bit successive approximation in each chop state, with
30 ck_ref4 cycles (100 ns or more) of detector settling before each decision, and
applies the mean of the two codes, so the comparator's offset cancels in the code. It
then tracks with one decision in each chop state every 30 cycles: when the two agree
the code steps, and when they disagree the comparator's offset trim (dcc_trim) steps.
The comparator decides at each ck_ref4 edge with the chop state that held before it,
and the logic reads that decision at the next edge, so the chop-1 decision of a pair is
read two edges after chop is set.

The acquisition leg sets the DAC to mid-scale and runs a 5-bit successive
approximation on the band with 16-cycle count windows. It counts the found band and
its neighbour on 64 cycles each and keeps the nearer, then counts the kept band at DAC
code 896 or 128 (whichever lies towards the target) on 64 cycles, which gives the DAC
gain, and divides once for the code of the target. The target is 4 f_in raised by the
aim register (0.66% fast at reset). Meanwhile the detector's offset trim (bb_trim)
steps against each decision of the four-input comparator until the decisions reverse
four times in a row. A code outside the DAC's range means that no band brackets the
target, and sets cal_fail at once.

The leg then counts the kept band at the other DAC end and the band on its other side,
so that it holds both neighbours at mid-scale and both halves of the DAC, and divides
for the band step up and the band step down. These steps use fine counts. Each
64-cycle window also sums the count read at every cycle, the second half's less the
first half's, which gives the window's count in sixteenths with the ring's phase
averaged over 64 reads. A step is the neighbour's distance at mid-scale over the gain
of the half in which the hop lands, times the count at that DAC end over the
neighbour's count. The calculated code keeps the end counts. Two more divisions give
the ratio of the upper half's fractional gain to the lower half's and its inverse
(Q10). Tracking starts while they run, since they are first needed at a hop.

The divisions run on one restoring divider, a quotient bit a cycle. The products of
the leg and of the hop learning run on one shared multiplier, a multiplier bit a
cycle (12 cycles for 21 by 11 bits). The product of each band step is formed while
the division before it runs, so the steps take no extra cycle, and the ratio's
scaling adds 12 cycles after tracking has started. Multiplications by constants are
shifts and adds.

Every count starts 4 cycles after its code changes. The two legs take about the same
time. The slowest start-up, at 0.8 GHz, takes 584 cycles from reset release to
injection (2.92 us).

1.2 Tracking and lock
=====================

Injection and tracking start when both legs are done. Early is bb_cross XOR
bb_polarity, and an early decision lowers the DAC by one code. Where the DAC's latency
is longer than one decision (register ``dac_wait``), the code is held for
``dac_wait - 1`` decisions after each move, and a move every decision returns after
12 ``dac_wait`` agreeing decisions. out_swap follows bb_polarity after two equal
decisions.

When the DAC passes code 895 (or falls below 128) the band hops up (down) with
injection on and the DAC moves the other way by the band step up (down). The first hop
each way takes the step from the acquisition. Each hop then learns its own step, which
is stored for its band pair in upper-half codes and used again whenever that pair is
crossed. A pair not yet crossed takes the last learned step, because the bank's binary
weights make the step uneven from one pair to the next and an extrapolation would
double that. A hop up starts at the top of the DAC and spans the upper half first, a
hop down the lower half first. A step is therefore turned between the two ends as the
frequency ratio it spans, with each half of the DAC taken at its own gain. A
filter with a time constant of 64 decisions follows the code during tracking, and
after the hop the code is summed over decisions 64 to 127 and 128 to 191, clear of the
pull-in. The two sums give the code's line after the hop and its slope, and the same
slope carries the filter's value (63 decisions behind the code on a steady drift)
forward to the hop. The learned step is the difference of the two lines at the hop, so
neither the drift nor the dither enters it. No hop is made while one is pending.

The steps of the next hop up and down are registered, so a hop decision never waits
on a multiplication. They are set at the start of tracking, and again after each hop
once the learned step is turned and the step down of the new band is turned from its
pair, both on the shared multiplier, which takes at most 60 cycles after the learning
ends. No hop is made until they are set, while lock may be declared in the meantime.

The table gives the learning in units of one code summed over 64 decisions.

============================ ===========================================
Quantity                     Value
============================ ===========================================
filter P at the hop          P + code - round(P / 64) every decision
sum A                        code over decisions 64 to 127 after the hop
sum B                        code over decisions 128 to 191 after the hop
step up, times 64            P - 3.5 A + 2.5 B
step down, times 64          3.5 A - 2.5 B - P
accepted range               64 to 960 codes
============================ ===========================================

Each window holds 64 decisions and 64 cycles of ring count, 256 counts at lock. Lock
is declared at the end of a window whose decisions sum within +/-40, with no slip and
no hop pending, and then holds until loss of lock. A slip is a running count error of
two, since a count read at a ck_ring4 edge can come out one high. Loss of lock is a
window two or more counts off. It sets lol, and with auto-restart set the sequence
starts again. A loss of lock after the third restart, or 16 windows without lock,
sets cal_fail with injection off.

1.3 Ports
=========

The ports are those of the architecture, section 4, with the two offset trims added.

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

A higher trim code takes out a positive offset: bb_cross high with injection off, or a
duty comparator that reads high in chop state 0 and low in chop state 1.

1.4 Registers
=============

The table gives the register map. The pclk side asks for a status snapshot with a
toggle and the ck_ref4 side answers with a frozen copy, taking the configuration at the
same handshake, so no field is read while it changes. Reading the low byte of the DAC
or duty code holds its high byte for the next read.

======= ============ ====== ======== ======================================================
Address Name         Access Reset    Fields
======= ============ ====== ======== ======================================================
0x0     control      rw     0x01     [0] auto-restart, [1] freeze tracking, [2] manual codes
0x1     aim          rw     27       signed aim offset, 2^-12 of 4 f_in an LSB
0x2     manual_band  rw     16       band used with manual codes
0x3-4   manual_dac   rw     512      DAC code used with manual codes (low, high byte)
0x5     dac_wait     rw     DAC_WAIT DAC latency in decisions, 1 to 15
0x6     state        r      0        [3:2] sequencer state, [1:0] restarts
0x7     bb_trim      r      16       detector trim
0x8     flags        r      0        ring_en, inj_en, bb_sel, lock, lol, cal_fail, out_swap
0x9     band         r      16       band
0xA-B   dac          r      512      DAC code (low byte, then held high byte)
0xC-D   dcc_code     r      256      duty code (low byte, then held high byte)
0xE     dcc_trim     r      16       duty comparator trim
======= ============ ====== ======== ======================================================

With manual codes set, the acquisition leg applies manual_band and manual_dac and
skips its counts and the detector trim.

1.5 Preset start
================

The transistor loop bench runs the logic in d_cosim through ``rtl/ilcm_cosim.sv``,
which sets PRESET_START. The logic then holds the preset band, DAC and duty codes with
the ring on, starts injection INJ_DELAY cycles after reset (or at reset release with
START_LOCKED), pulls in with a step that halves from ACQ_STEP to TRACK_STEP, waits
DAC_WAIT agreeing decisions before a move, and flags lock by the decision sum alone.
Its packed outputs are cycle-identical to the logic before the sequencer was added,
which ``tools/cosim_equivalence.py`` shows by simulating both side by side in Icarus
over random inputs in each parameter set of the loop bench and the co-simulation test.

2. Verification
===============

The logic bench (``benches/logic.py``) runs the RTL under cocotb on Verilator with the
phase-domain model as its analog, at the typical corner's parameters, and then the
Icarus reset test. Every case checks known answers from the parameters, and the bench
prints each missed check. The table gives the cases and the figures of a hand run
(model, typical parameters).

=========================== ================================================= ==============================================
Case                        Checks                                            Hand run
=========================== ================================================= ==============================================
cold start, 24 runs         lock within 4 us, no restart, nearest band,       lock at 3.565, 2.852 and 2.377 us worst at
                            code within 0.5% of the aim, duty code within     0.8, 1.0 and 1.2 GHz, tracking +0.026 to
                            one LSB, detector trim, tracking within 0.1% of   +0.094% against the +0.082% zero-correction
                            the zero-correction point                         point
detector_offset_1ps         as a cold start, trim at 26                       bb_trim 25
dac_latency                 dither with the wait at most 4 codes, without     3 and 8 codes peak to peak
                            it at least 6
lock_points                 injection at each lock point: both lock, out_swap both lock, ck0 within 5 ps
                            differs, ck0 phase within 5 ps
step_plus/minus_100ps       relock within 50 ns with ck0 kept, out_swap       7.0 and 6.8 ns
                            toggles
drift_1pct_per_us           two hops, no loss of lock, free-running error     0.069% worst, -0.028% at the second hop
                            0.5% or less, second hop within 0.15%
drift_minus_1pct_per_us     as drift_1pct_per_us, ramp down to 0.89 GHz       0.145% worst, -0.022% at the second hop
dcc_offset_plus/minus15mv   duty code within one LSB, trim at 31 or 1         met
duty_step_up/down           input duty 40 to 42% and 60 to 58% at 3.6 us:     codes 380 against 381.0 and 129 against
                            code within two codes of the new input, trim      129.0, trim 16 in both
                            within two codes of its ideal
count_rounding              counts forced one high or low move the start by   +0.089 and +0.859% against +0.461%
                            one count, same band, start fast of the zero
band_edge                   target 0.2% above band 24, counts low: band 24    band 24, start +1.138%
loss_and_restart            4% input jump: lol, one restart, lock again       one restart, relocked
ring_short                  ring 10% short: cal_fail by 2.5 us, no lock       cal_fail, no lock
restart_limit               four 4% jumps: three restarts, then cal_fail      three restarts, cal_fail
=========================== ================================================= ==============================================

In the drift case the first hop took a step of 335 codes where 337 keeps the
frequency, and the learned step read 336. Note that a learned step is applied to the
next band pair the same way, whose own step can differ by several codes.

Both drift cases were also run by hand with the ss and ff parameter sets through the
model's runner. The table gives the figures (model). Tracking sits 0.520% slow of 4
f_in at ss and 0.361% fast at ff before any hop (+0.041% at tt), because it follows
the detector's zero in those sets.

====== ===== ================== ======================== ====================
Corner Drift Free-running error Second hop against zero  First hop step
                                correction               (codes, exact)
====== ===== ================== ======================== ====================
tt     up    0.069%             -0.028%                  335 (337)
tt     down  0.145%             -0.022%                  270 (273)
ss     up    0.621% (missed)    no second hop            531 (528)
ss     down  0.710% (missed)    -0.646% (missed)         413 (429)
ff     up    0.392%             +0.179% (missed)         214 (217)
ff     down  0.497%             +0.274% (missed)         183 (180)
====== ===== ================== ======================== ====================

At ss a band step exceeds 384 codes, so a hop lands beyond mid-scale in the other half
of the DAC, whose gain the step does not use. This costs 16 codes on the way down.

The tests in ``tests/test_logic_rtl.py`` run the sequencer's legs, register reads
across the DAC's 511/512 carry and a short ring on an Icarus stand-in of the analog,
and ``tests/test_logic_bench.py`` shows the bench missing on an inverted decision and
on a decision without bb_polarity. ``tests/test_logic_multiplier.py`` checks the shared
multiplier's products, including both full-scale operands, and its 12-cycle latency.

3. Physical flow
================

The logic is placed and routed by the stock OpenROAD flow scripts on their asap7
platform (RVT cells). The flow bench (``benches/flow.py``, ``make flow``) runs the flow
single-threaded on ``rtl/ilcm_logic.sv`` with the settings, constraints and hooks in
``flow/``, and reads its figures from the flow's final session, after extraction.
Yosys reads the SystemVerilog through its built-in read_slang
(``SYNTH_HDL_FRONTEND = slang``). Every ORFS output stays in the bench's run folder.

3.1 Settings
============

The table gives the settings of the flow.

========================== ===========================================================
Setting                    Value
========================== ===========================================================
ck_ref4                    3333 ps (300 MHz)
ck_ring4                   833 ps (1.2 GHz), the band-search Gray counter only
pclk                       10000 ps (100 MHz)
Clock relation             three asynchronous groups, uncertainty 25 ps (setup) and
                           10 ps (hold)
Synchronisers              no path timed into the D pins of gray_meta, request_sync[0]
                           and acknowledge_sync[0], 300 ps at most to the second stage,
                           rst_n untimed
Port budgets               20% of the period at most and 5% at least, counted from the
                           mean clock arrival, BUFx2 drivers, 4 fF loads
Synthesis corner           WC (SS, 0.63 V)
Repair and timing corners  slow (SS, 0.63 V) and fast (FF, 0.77 V), in one session
Derate                     0.95 early and 1.05 late, on cells and nets
Hold margin                20 ps
Power                      TT (0.70 V), every net but the clocks toggling in one cycle
                           of ten of its own clock
Floorplan                  core utilisation 40%, aspect ratio 1, margin 2 um,
                           placement density 0.60
Routing                    M2 to M7, clocks from M4 (platform)
========================== ===========================================================

The SDC is read again once the clock tree is built, so that the port budgets count
from the mean clock arrival, and hold is then repaired at both corners. Setup is met
after the tree without repair (section 3.2), so repair is cut to save run time. The
floorplan's repair is left out (ABC's buffers are removed instead), placement is not
timing driven, setup repair after the tree stops after 20 iterations, and the repair
after global routing is skipped. Detailed routing reuses the pin access of global
routing, since no cell moves in between.

3.2 Figures
===========

The table gives the figures of the flow bench in the clean-clone CI run and in a hand
run of ``benches/flow.py`` (the same figures, 33.1 CPU minutes), on the logic with
registered hop steps, the shared multiplier and the two-edge duty tracking
(section 1.2).

=================== ============================================ ==========
Figure              Flow bench                                   Limit
=================== ============================================ ==========
violations          0 (no DRC violation, no unrouted net)        0
setup_slack_ns      0.1039 (slow, ck_ref4, at gray_sync[7])      0 or more
hold_slack_ns       0.0178 (fast, ck_ref4, at request_sync[1])   0 or more
power_mw            2.1480 (typical)                             (goal)
Cells               11,420 with 638 taps, fillers aside
Core area           3292 um2
CPU minutes         33.1, missed                                 10
=================== ============================================ ==========

Setup and hold are met at both corners. The worst setup path of ck_ref4 ends at the
Gray counter's synchroniser, whose 300 ps budget binds before any path of the
integrator, and ck_ring4 (+0.167 ns) and pclk (+0.110 ns) pass at the slow corner.
Detailed routing took 22.2 of the 29.1 CPU minutes (four iterations, 1,494 violations
after the first) and global routing 3.4 more, on a netlist of 9,826 cells after
synthesis (248 full and 607 half adders). Power divides into 0.71 mW in the
registers, 0.95 mW in the other cells and 0.48 mW in the clock trees.

The planted fault writes ck_ring4's period in ns (0.833). The bench's run on a copy of
the tree with it (``build/runs/fault_ring_ns``) reads -0.6454 ns of setup slack in
ck_ring4 at the slow corner, at ring_binary[9], as its only miss, and exits 1. Its
power figure (1298.6 mW) is the fault's too, since the activity follows the period.

.. image:: plots/logic_routed.png
   :width: 60%
   :alt: Routing layers (V1 and M2 up) of the routed logic from the flow bench's run
         in build/runs/flow (make flow-plot)

3.3 Left out
============

``make lvs`` is not run. The flow's asap7 platform sets no ``CDL_FILE`` and no KLayout
LVS deck, so the target stops while writing the netlist's CDL (``cdl.tcl`` cannot read
``CDL_FILE``). The bench says so in its output.
