.. ----------------------------------------------------------------------------
.. power.rst   Analog supply power of the top by block
.. ----------------------------------------------------------------------------

================
1. Supply power
================

The analog top draws 0.673 mW from vdd at tt over the loop bench's reference cycles of
the 1.2 GHz input with 60% duty, where the ring runs at 4.8 GHz and every output drives
its lane load (``make power-split CORNER=tt``, section 1.1). Seven tenths of it goes to
the eight CML-to-CMOS converters and the output swap, and a fifth to the ring, whose
stages run on vtop from the ring DAC. Every figure below comes from the schematic
(hand-written SPICE on the kit's BSIM-CMG models, with junction areas and estimated wire
loads).

1.1 Power by block
==================

``make power-split`` runs the reference-cycle deck of the loop bench's 1.2 GHz case
twice, side by side. The first run is the deck as the loop bench runs it, on one
supply. The second is a copy in which the vdd pin of every block instance is moved to a
global net of its own, fed by its own source at vdd (``check_split.sp`` in the run
folder). The circuit files are not changed. Each block's figure is the mean power of
its source over the ten judged input cycles, and what no block takes stays on the top's
own vdd as the rest of the top. The blocks must sum to the single-supply figure within
1%, or the run fails. Both runs kept their count with no output swap and read a
peak-to-peak time-interval error of 1.472 ps, and the single supply read 0.6726 mW.

The table gives the power of each block from ``make power-split CORNER=tt`` on the
circuits of this revision (hand run in ``build/runs/power_split_tt``, 12.14 CPU minutes on a loaded machine
and 32.7 million priced transistor time points, schematic; band 23, DAC code 658,
corrector code 119).

======================= ====================================== =========
Group                   Block (instances)                      mW
======================= ====================================== =========
Corrector               skew stage (Xskew)                     0.0194
\                       duty detector (Xdetect)                0.0032
\                       duty comparator (Xcompare)             0.0029
Reference div4          div4 of ck_rx (Xdiv_ref)               0.0011
Doubler                 doubler (Xdoubler)                     0.0193
Ring                    stages (Xstage0 to Xstage3)            0.0000
\                       band banks (eight)                     0.0041
\                       start-up holds (Xstart0 to Xstart3)    0.0011
\                       DAC and its reference (Xdac)           0.1408
\                       injector (Xinjector)                   0.0000
Converters and out_swap output converters (Xout0 to Xout270)   0.2041
\                       output swap (Xswap)                    0.0611
\                       dummy converters (Xdum45 to Xdum315)   0.2008
Ring divider            div4 of ck135 (Xdiv_ring)              0.0041
Detector path           bb_gate (Xgate)                        0.0063
\                       comparators (Xcross, Xpolarity)        0.0041
Rest of the top         left on vdd                            0.0001
**Sum of the blocks**                                          **0.6726**
Single supply           the same deck on one source            0.6726
======================= ====================================== =========

The blocks sum to the single-supply figure within 0.001%. The ring's stages carry only
leakage on their own vdd pins, because their current comes through vtop and reads on
the DAC's supply. The band banks' figure is mostly the plate hold resistors, and it
moves with the band, here 23. The start-up holds draw only leakage once the ring runs.

The lane loads are the receiver's and sit on a supply of their own (vdd_lane), so they
are outside the sum. They draw 0.0000 mW from it, because the charge of their clock
pins comes from the output swap's drivers and is counted there. The logic's power
comes from the stock OpenROAD flow, so the table ends with the analog total.

1.2 Against the budget
======================

The table compares each group with its share of the 7.0 mW design target (ILCM4
architecture, section 6, "Budgets"), from the same run.

=================================== ========== =========== =================================
Budget share                        Budget mW  tt mW       Rows
=================================== ========== =========== =================================
DCC                                 0.8        0.0256      corrector
Doubler                             0.5        0.0193      doubler
Ring                                2.0        0.1461      stages, banks, holds, DAC, injector
bbpd with its two stage copies      0.5        0.0104      detector path (no copies built)
Two div4                            0.4        0.0052      reference div4 and ring divider
Eight cml2cmos                      2.0        0.4660      converters and out_swap
Logic                               0.3        --          OpenROAD flow
Bias                                0.5        --          in the DAC's row
**Analog, logic left out**          **6.7**    **0.6726**
=================================== ========== =========== =================================

Every group draws a tenth of its share or less, except the converters with the output
swap at 23% of theirs. There is no separate bias block, because the ring DAC's
resistor reference sits inside the DAC and is counted in the ring. The detector's
replica and free copies of stage 1 are not in the top yet, so its row holds bb_gate
and the two comparators alone.
