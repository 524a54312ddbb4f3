.. ----------------------------------------------------------------------------
.. wires.rst   Margins with every estimated wire load doubled
.. ----------------------------------------------------------------------------

=========================
1. Doubled wire loads
=========================

Nothing analog is drawn on the ASAP7 PDK, so every net carries an estimated wire load
(0.15 fF on a local net, 0.5 fF on a net between blocks) and layout is stood in for by
a study with every one of them doubled. The study runs at ss, where speed is shortest,
with the corner parameter wire at 2. Every figure below comes from the schematic
(hand-written SPICE on the kit's BSIM-CMG models with junction areas), or from the
model on parameters characterised on the schematic in the same run, and names its run.
Random jitter is an estimate from the ring's impulse sensitivity function and
``.noise``.

1.1 Margins of every analog row
===============================

The ring, injection and model benches run at ss with doubled wires in CI, beside their
single-wire runs. The outputs and loop benches with doubled wires cost more than the CI
budget holds, so they run as ``make outputs-wires2x`` and ``make loop-wires2x`` and CI
prints where they are measured. The table gives each analog row at ss with single and
doubled wires and the margin with doubled wires. The single-wire figures and the
doubled-wire figures of the ring, injection and model benches come from the
clean-clone run of ``.ci/run`` on the ring with its start-up hold, the others from the
hand runs named in the last column, which ran on the ring before the hold.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 14 26

   * - Row (limit)
     - wire = 1
     - wire = 2
     - Margin at wire = 2
     - Where it goes
     - Run of the doubled-wire figure
   * - Lowest ring frequency (3.2 GHz or less)
     - 1.4460 GHz
     - 1.3937 GHz
     - 1.81 GHz
     - ring nodes
     - CI, ring bench at ss_wire_2
   * - Highest ring frequency (4.8 GHz or more)
     - 6.2043 GHz
     - 4.8232 GHz
     - 0.023 GHz
     - ring nodes
     - CI, ring bench at ss_wire_2
   * - Least band overlap (20% or more)
     - 29.33%
     - 49.17%
     - 29.2 points
     - ring nodes
     - CI, ring bench at ss_wire_2
   * - Lock range (3% or more)
     - 7.540
     - no figure
     - none
     - injection path
     - CI, injection bench at ss_wire_2
   * - Zero-correction point (within 0.2% of 4 f_in)
     - +0.093
     - +0.070
     - 0.130 points
     - none found
     - CI, injection bench at ss_wire_2
   * - Quadrature, worst of 20 seeds (5 deg)
     - 18.634 deg
     - no figure; -9.520 deg without mismatch
     - none; -4.52 deg without mismatch
     - ring's top, injected cycle
     - ``make outputs-wires2x`` (hand run)
   * - Duty, worst of 20 seeds (3%)
     - 5.593%
     - no figure; -2.161% without mismatch
     - none; 0.84% without mismatch
     - ring's top, injected cycle
     - ``make outputs-wires2x`` (hand run)
   * - Free-running error under 1%/us drift (0.5%, model)
     - 0.6138%
     - 0.8461%
     - -0.346 points
     - detector's zero
     - CI, model bench at ss_wire_2
   * - Cold start (4 us, model)
     - 3.885 us
     - 3.885 us
     - 0.115 us
     -
     - CI, model bench at ss_wire_2
   * - Relock after 100 ps (50 ns, model)
     - 15.1 ns
     - 15.1 ns
     - 34.9 ns
     -
     - CI, model bench at ss_wire_2
   * - Random jitter (4 ps rms, estimate)
     - 2.436 ps
     - 2.872 ps
     - 1.128 ps
     - ring nodes
     - CI, model bench at ss_wire_2
   * - Lock on transistors
     - 0
     - 0
     - none
     - detector's zero, injection path
     - ``make loop-wires2x`` (hand run)
   * - Deterministic jitter (3 ps)
     - 2.993 ps
     - not printed (2.30 ps at 0.8 GHz, 14.41 ps at 1.2 GHz)
     - none
     - injection path at 4.8 GHz
     - ``make loop-wires2x`` (hand run)
   * - Power (8 mW)
     - 0.532 mW
     - 0.559 mW
     - 7.44 mW
     -
     - ``make loop-wires2x`` (hand run)
   * - Model against the transistor step (20%)
     - 156.49%
     - 734.91%
     - none
     - other lock point
     - ``make loop-wires2x`` (hand run)

At ss the detector's zero, quadrature and duty miss their rows with single wires
already (lock, quadrature, duty and drift), so the study reads how far doubled wires
move them. The free-running error under drift reads 0.8461% with doubled wires against
0.6138%, and both miss the 0.5% row. The binding margins that doubled wires break are the ring's top, which only the
reference and bank resizing of this revision holds (section 1.3), the lock range's
edge runs, the outputs bench's seeds and the transistor loop at 1.2 GHz. Power barely
moves, because the ring is starved by its DAC and draws the DAC's current whatever its
load.

1.2 Which wire loads matter
===========================

``tools/wire_study.py`` copies the tree, doubles the wire loads of one group in the
copy and runs a bench there with wire = 1 (``make wires-group``). The groups are the
ring nodes (stage nodes, vtop, band bits, banks and DAC), the injection path (input,
corrector, doubler, injector and the nets from ck_in to the pulse), the detector path
(bbpd, bb_gate, the comparators, the ring divider and their nets) and the outputs
(converters, out_swap, lane load and output nets). Every wire load of the tree falls in
exactly one group, and doubling all four reads the same as wire = 2 (unit test, and a
ring bench at ss that agreed on all 64 points). The table gives the ring and injection
benches at ss with one group doubled (hand runs, schematic, on the ring before its
start-up hold, which adds a 4-fin drain to every ring node; not rerun since).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Group doubled
     - f_min (GHz)
     - f_max (GHz)
     - Overlap (%)
     - Lock range, zero-correction (%)
     - Note
   * - none (ring bench, ``make wires-plot``)
     - 1.4589
     - 6.4324
     - 26.87
     - 7.495, +0.068
     - injection bench from CI
   * - ring nodes
     - 1.4053
     - 4.9527
     - 48.18
     - 7.561, +0.070
     -
   * - injection path
     - 1.4589
     - 6.4324
     - 26.87
     - no figure, +0.068
     - an edge run of the 0.8 GHz input did not hold lock
   * - detector path
     - 1.4589
     - 6.4324
     - 26.87
     - stopped
     - fewer than two strobes read in a curve run
   * - outputs
     - 1.4592
     - 6.4438
     - 26.70
     - 7.504, +0.073
     -
   * - all (ring bench, ``make wires-plot``)
     - 1.4055
     - 4.9586
     - 48.12
     - no figure, +0.067
     - injection bench from CI

The ring nodes take the whole of the ring's loss: 23% at the top band and 4% at band
0, where the bank's own capacitance dominates. The injection path takes the lock
range, because with its loads doubled the pulse is slower and an edge run 15% inside
the curve's range no longer holds. With the detector path doubled, the injection
bench stopped reading the detector's strobes in a single-pulse run, which was not
traced further. The outputs move nothing that the ring and injection benches see.

.. figure:: plots/ring_tuning_wires_ss.png

   Ring range over DAC codes 0 to 1023 in each band at ss with single and doubled wire
   loads (ring bench logs of the clean-clone CI run on the ring with its start-up hold,
   drawn by ``tools/plot_tuning.py``, schematic; ``make wires-plot`` runs both and draws
   the same plot).

1.3 Extraction
==============

An extracted ring runs at 0.45 to 0.8 of its bare schematic. Doubled estimates put the
top band at ss at 0.771 of its single-wire figure and band 0 at 0.963, so they cover
the mild end of that range at the top band and little of it at the bottom, where the
bank's capacitors dominate and layout would add mostly to the plate wires. The
reference of this revision (52k, from 62k) and its 8% larger bank keep the doubled-wire
top at 4.959 GHz, 3.3% over 4.8 GHz. A drawn ring at 0.45 of its schematic would need a
top band of about 10.7 GHz at ss on the schematic with single wires, against 6.43 GHz,
so it would need about 1.7 times the ring current at the same node capacitance, which
the DAC's starving headroom (vtop at 0.43 V of 0.665 V at the top) can give only in
part, and a bank and converters sized again for it.

1.4 Not mended
==============

- Lock range at ss with doubled wires: the curve gives the range, but an edge run of
  the 0.8 GHz input does not hold lock (injection path).
- Outputs bench with doubled wires: without mismatch quadrature reads -9.520 deg and
  duty -2.161% in the injected cycle. The seeds are not run, because a seed whose DAC
  reference mismatch slows its ring needs more than band 31 at the 4.8 GHz code (DAC
  706) gives, and the landed DAC reference moves the ring by up to 15.8% over the seeds.
- Loop bench with doubled wires: the 0.8 GHz whole loop holds lock (2.03 ps over its
  last cycles before the step) and its reference cycles pass (2.30 ps), but the 1.2 GHz
  reference cycles keep the count with a mean period 0.074% off and 14.41 ps of
  jitter, and the sign runs preset 0.5% slow fall at both inputs, as at ss with single
  wires, because the present detector's zero lies beyond 0.5% slow there.
- The corrector's spanning code 448 no longer toggles its output at ss with doubled
  wires, 1.2 GHz and 60% duty; the search now leaves such a code out of its span.
