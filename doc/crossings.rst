.. ----------------------------------------------------------------------------
.. crossings.rst   Block benches at the corner crossings
.. ----------------------------------------------------------------------------

=====================
1. Corner crossings
=====================

The sign-off corners pair slow models with a hot, low supply and fast models with a
cold, high supply, and spread the passives the same way as the transistors. The
specification's ranges also allow the crossings of those pairs. Each leaf block's
shortest existing testbench was run once at four such crossings, outside CI, on the
schematic (hand-written SPICE on the kit's BSIM-CMG models, with junction areas and
estimated wire loads at their normal value). No circuit was changed for these runs.

1.1 Crossings
=============

The table gives the four crossings. Each is laid as signoff lays a corner, by
``ilcm.spice.hand_corner`` with the supply, temperature, rfac and cfac overridden.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 14 12 40

   * - Name
     - Models
     - Supply
     - Temperature
     - rfac, cfac
     - Crossing
   * - ss_cold
     - ss
     - 0.665 V
     - 0 C
     - 1.15
     - slow and cold
   * - ff_hot
     - ff
     - 0.665 V
     - 100 C
     - 0.85
     - fast and hot at low supply
   * - ss_rc085
     - ss
     - 0.665 V
     - 100 C
     - 0.85
     - slow transistors with fast passives
   * - ff_rc115
     - ff
     - 0.735 V
     - 0 C
     - 1.15
     - fast transistors with slow passives

1.2 Benches and budgets
=======================

The table gives the bench that runs for each block and the figure that it is held to.
The budgets are the block budgets of the ILCM4 architecture (section 3, Blocks and
ports) and the specification's output range for the ring. When these runs were made,
the architecture held the converter's duty to 50 +/- 2 % at typical only, so at the
crossings it was held to the specification's 50 +/- 3 %. Revision 4 of the
architecture holds it to 50 +/- 1 % at every corner, and these runs have not been
repeated against that budget.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Block
     - Bench
     - Budget
   * - ring_dac
     - ``benches/carry.py`` as in ``make carry``: one-LSB steps across the 511/512 and
       255/256 carries in bands 16 and 31, and both DAC ends in bands 0 and 31
     - kick 0.3 ps or less, span 12 % or more, mean step 0.006 to 0.015 %
   * - ring
     - ``ilcm.tuning.tune`` for 3.2 and 4.8 GHz on the tuning deck (ring_stage, band_bank
       and ring_dac in the clock core with every load), then
       ``ilcm.tuning.ring_frequency`` at the band and code found
     - both targets inside one band's DAC range
   * - dcc_skew
     - ``ilcm.dcc_search.find_code`` at 0.8 GHz with 40 % and 1.2 GHz with 60 % input
       duty
     - 50 % ck duty inside the code range
   * - doubler
     - ``benches/doubler.sp``
     - 4, 0, 3 and 0 pulses (enabled, disabled, skip window, under skip), neighbours of
       the skipped pulse within 1 ps of the width, spacing 0.4 ps, 0.5 mW
   * - cml2cmos
     - ``benches/cml2cmos.sp``
     - output at the input rate, duty 50 +/- 3 %, 0.25 mW at 4.8 GHz
   * - strongarm
     - ``benches/strongarm.sp``
     - resolves 1 mV in 150 ps

The pulse width is recorded but not judged. Its budget is set with the injector through
the lock range at ss, which only the injection sweep measures. The unit test of the
doubler holds it to 38 +/- 4 ps at tt.

1.3 Results
===========

The table gives every block at every crossing. All rows come from one run of
``make crossings`` (``tools/crossings.py``, run name ``blocks``), whose decks, logs and
record (``results.txt``) are in ``build/runs/crossings_blocks/``, one folder a crossing
and block.

.. list-table::
   :header-rows: 1
   :widths: 12 12 56 10

   * - Block
     - Crossing
     - Figure
     - Result
   * - ring_dac
     - ss_cold
     - kick 0.317 ps (511/512, band 16), span 15.16 % (band 31), mean step 0.0148 to
       0.0156 %
     - missed
   * - ring_dac
     - ff_hot
     - kick 0.165 ps (255/256, band 16), span 13.16 %, mean step 0.0129 to 0.0138 %
     - met
   * - ring_dac
     - ss_rc085
     - kick 0.199 ps (511/512, band 16), span 12.04 % (band 31), mean step 0.0118 to
       0.0125 %
     - met
   * - ring_dac
     - ff_rc115
     - kick 0.155 ps (511/512, band 16), span 15.37 %, mean step 0.0150 to 0.0160 %
     - missed
   * - ring
     - ss_cold
     - 3.2 GHz in band 23 (3.031 to 3.499 GHz), code 360 runs at 3.208 GHz; 4.8 GHz in
       band 29 (4.387 to 5.058 GHz), code 615 runs at 4.809 GHz
     - met
   * - ring
     - ff_hot
     - 3.2 GHz in band 4 (3.000 to 3.415 GHz), code 477 runs at 3.211 GHz; 4.8 GHz in
       band 18 (4.445 to 5.057 GHz), code 572 runs at 4.811 GHz
     - met
   * - ring
     - ss_rc085
     - 3.2 GHz in band 14 (3.037 to 3.419 GHz), code 410 runs at 3.205 GHz; 4.8 GHz in
       band 24 (4.455 to 5.011 GHz), code 609 runs at 4.804 GHz
     - met
   * - ring
     - ff_rc115
     - 3.2 GHz in band 14 (2.911 to 3.377 GHz), code 619 runs at 3.217 GHz; 4.8 GHz in
       band 24 (4.415 to 5.107 GHz), code 561 runs at 4.825 GHz
     - met
   * - dcc_skew
     - ss_cold
     - code 418 gives 49.98 % at 40 %, 0.8 GHz; code 124 gives 50.04 % at 60 %, 1.2 GHz
     - met
   * - dcc_skew
     - ff_hot
     - code 468 gives 50.01 %; code 103 gives 50.00 %
     - met
   * - dcc_skew
     - ss_rc085
     - code 491 gives 50.02 %; code 79 gives 50.00 %
     - met
   * - dcc_skew
     - ff_rc115
     - code 411 gives 49.97 %; code 141 gives 49.99 %
     - met
   * - doubler
     - ss_cold
     - width 43.01 ps, spacing 0.000 ps, 4/0/3/0 pulses, 0.012 mW
     - met
   * - doubler
     - ff_hot
     - width 38.10 ps, spacing 0.000 ps, 4/0/3/0 pulses, 0.017 mW
     - met
   * - doubler
     - ss_rc085
     - width 35.09 ps, spacing 0.000 ps, 4/0/3/0 pulses, 0.013 mW
     - met
   * - doubler
     - ff_rc115
     - width 47.25 ps, spacing 0.000 ps, 4/0/3/0 pulses, 0.022 mW
     - met
   * - cml2cmos
     - ss_cold
     - worst duty 49.89 %, 61.1 uW at 4.8 GHz
     - met
   * - cml2cmos
     - ff_hot
     - worst duty 49.91 %, 87.9 uW at 4.8 GHz
     - met
   * - cml2cmos
     - ss_rc085
     - worst duty 49.72 %, 58.3 uW at 4.8 GHz
     - met
   * - cml2cmos
     - ff_rc115
     - worst duty 50.09 %, 114.8 uW at 4.8 GHz
     - met
   * - strongarm
     - ss_cold
     - 68.7 ps
     - met
   * - strongarm
     - ff_hot
     - 50.7 ps
     - met
   * - strongarm
     - ss_rc085
     - 69.1 ps
     - met
   * - strongarm
     - ff_rc115
     - 47.5 ps
     - met

No block stops working at any crossing. Every bench ran to its end with every measure
found, the doubler gave its pulses and skipped the right one, the converters followed
3.2 and 4.8 GHz, and the bank and DAC reached both output frequencies with the codes
between 360 and 619. The DAC is the one block that misses its budget, at the two
crossings with cfac at 1.15. At ss_cold the 511/512 carry moves the ring phase by
0.317 ps in band 16 and 0.316 ps in band 31, against 0.210 ps at tt and 0.235 ps at ss
in the carry bench (design review, section 1.4), and the mean step in band 0 is
0.0156 % (span 15.97 %). At ff_rc115 the mean step in band 0 is 0.0160 % (span
16.39 %). The span follows cfac at both model corners, 15.2 to 16.4 % with cfac at 1.15
against 12.0 to 14.2 % with 0.85, and ss_rc085 holds the 12 % floor with only 0.04 % to
spare in band 31. The local step across the two carries, which the carry bench prints
but does not judge, reads 0.0125 to 0.063 % over the four crossings, against the
0.006 to 0.015 % of the mean step.

Three other figures lie close to a limit or are not judged here. The corrector at
ss_rc085 needs code 491 of 511 for a 40 % input at 0.8 GHz, 20 codes from the top of its
range. The pulse width follows rfac, from 35.09 ps at ss_rc085 to 47.25 ps at ff_rc115.
At ss_cold and ff_rc115 it lies outside the 38 +/- 4 ps that the doubler's unit test
holds at tt, and the injection sweep, which alone judges the width, has not been run at
a crossing. The ring, started from rest at the code that ``tune`` computed from runs
started at a neighbour's state, runs 0.08 to 0.54 % fast of its target.

1.4 Blocks without a bench
==========================

The table lists the leaf blocks that have no testbench of their own. They were not run
at the crossings. The ring rows switch band_bank and carry div4, out_swap, bb_gate and
the converters as loads, but judge none of them on its own.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Covered at tt, ss and ff by
   * - duty_detect
     - loop bench (the corrector of the whole top)
   * - injector
     - loop bench, and the injection sweep outside CI
   * - band_bank
     - ring bench
   * - bb_gate
     - loop bench, and the strobe bench outside CI
   * - div4
     - loop bench (ck_ref4)
   * - out_swap
     - loop bench

Some budgets of the benched blocks are not measured by their benches and so were not
checked at the crossings: the comparator offset (5 mV sigma), the corrector's range at
ff and step at ss, and the placement of the detector's sampling instant.

1.5 Run time
============

The run took 112.0 CPU minutes and 56.7 minutes of wall time, with two ngspice runs at a
time, each on one thread. The table gives the share of each block.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Block
     - Minutes at each crossing
     - Minutes over the four
   * - ring_dac
     - 18.1 to 23.6 (CPU)
     - 83.6 (CPU)
   * - ring
     - 4.9 to 6.6 (wall)
     - 22.2 (wall)
   * - dcc_skew
     - 0.5 to 0.9 (wall)
     - 2.8 (wall)
   * - doubler, cml2cmos, strongarm
     - 0.1 to 0.5 (wall)
     - 3.2 (wall)
