.. ----------------------------------------------------------------------------
.. failures.rst   Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

====================
1. Design failures
====================

Each note gives what failed, its cause and the fix. They are kept in the order in
which they were met. Every figure comes from the schematic (hand-written SPICE on the
kit's BSIM-CMG models with junction areas and estimated wire loads). A note that names
no bench comes from development runs of its block's own bench: the ring bench and the
tuning deck in section 1.1, the doubler, strobe and injection benches in section 1.2,
the comparator and converter benches in section 1.3, the corrector search in section
1.4 and the loop bench in section 1.5.

1.1 Oscillator
==============

DAC current pushed vtop above vdd
   A first DAC of 0.6 mA fed a ring that draws only about 260 uA at vdd in any band.
   The main source and the DAC were resized for about 90 uA.

DAC went backwards at the MSB
   A one-fin switch starved bit 9, so code 512 ran slower than 511. Bits 7 to 9 have
   switches of 2, 4 and 8 fins.

Lower DAC bits heavy at ss
   The lower five bits ran 3 to 10% heavy through the drain voltage of their nfet
   mirrors, so carries went backwards at ss. The lower bias diode is 76 fins, so the
   lower bits sum slightly short of one upper LSB, and lvt mirrors replaced slvt.

Converter load pulled the ring 12% low
   The converters' 8-fin inputs doubled the gate load on every ring node. The ring
   current and the unit bank capacitor were raised.

Band bank transistor count
   Two inverters a bit on each of the eight banks cost 160 static transistors in every
   closed-loop step. One inverter a bit is used, so a high band bit opens its switch and a
   higher band code runs faster.

Ring bench read fast and missed loads
   The first ring bench counted periods before the DAC bias had settled after start-up,
   left out the detector's load that the top has, and wrote a failed measure as 0 GHz.
   At ss the DAC settles with a time constant of about 0.7 ns after the ring starts,
   because the ring's starting current kicks pbias. The bench now runs the ring inside
   ``clock_core.sp`` with every load of the top, starts each point from the settled node
   voltages of its neighbour band, checks that two counted windows agree within 0.1%,
   and raises on any failed measure.

Short band overlap in the fastest bands
   An open bank switch leaves its capacitor in series with the plate wire and the drain
   (about 0.155 fF plus 0.02 fF a fin), which takes a larger share of the small
   capacitors. The effective bit weights were 1 : 2.45 : 5.45 : 11.5 : 23.7 and carries
   stepped up to 9% at tt. The lower bits were enlarged (0.42, 0.73, 1.35, 2.58 and
   5.03 fF), so the switched capacitance is binary.

Top band short at ss with the top's loads
   With the converters, the output swap and the detector behind the ring, band 31 at
   DAC 1023 reached 5.29 GHz at ss with 4-fin stages. Six fins give 6.04 GHz. Eight
   fins gave 6.37 GHz but pulled vtop down to 0.38 V.

Time step too small at a code source
   At ss a tuning run stopped at 8 ps with a time step too small at the source of DAC
   bit 9. The operating point had come through gmin stepping, which fails on singular
   device-internal nodes. The tuning deck skips gmin stepping (``gminsteps=0``) and
   keeps the 10 Gohm node shunt, falling back to gmin stepping, then source stepping,
   then a start from rest. ``tests/test_tuning.py`` keeps the failing point as a
   regression run.

Time step too small from a snapshot
   In a clean-clone CI run the ring bench at tt stopped at band 0, DAC 0 with a time step
   too small at ring node s0n, 0.73 ns into a run started from the snapshot of its
   neighbour point. The same deck ran from rest, and the gear method did not help. A run
   from a snapshot that stops this way is run again from rest. The hand runs had used two
   jobs, so their chains of snapshots differed and never met it.

Loop tuning stopped at ss and ff
   In the clean-clone CI run the loop bench's tuning at 0.8 GHz stopped at ss (band 22,
   DAC 0) and at ff (band 0, DAC 0), because a run that ended before its count windows
   failed its measures, and the log check stopped the bench before the tuning could run
   it again longer. Such a run is now read on as one that counted too few periods.

Floating plates of open bank switches
   An open switch leaves its plate floating, so a frequency depends on how the run
   started, by about 0.1% between starts. Mended by a resistor to vdd on every plate
   (see "Floating plates mended" below).

Tuning run from rest stopped at ff
   At ff the tuning run of band 0 at DAC 502, started from rest with vtop set to 0.69
   vdd, stopped twice on a time step too small at s0n near 0.3 ns, so the loop bench
   stopped at ff (clean-clone run of ``.ci/run``). The same deck ran to its end without
   the vtop start value, or with a 2 ps largest step. A run from rest that stops this
   way is now run again with vtop at rest, which a unit test covers.

Floating plates mended
   Each bank plate is held at vdd through 1 Mohm, so an open switch sits reverse-biased
   and the bank's load follows the code alone. A run that starts from the snapshot of
   another band sets the plates of the switches that change to their new level, because
   a plate takes about 5 ns to charge through its resistor. At tt, band 24, DAC 503 the
   start from another band's snapshot reads +0.0026% and the whole top -0.0042% against
   the start from rest (``benches/ring.py --compare 24 503``, schematic), where the top
   read +0.78% before.

Tuning run from rest stopped at ff, band 0, DAC 509
   The injection bench's tuning at ff stopped three times on a time step too small at
   s0n, the first at 42 ps. A run from a snapshot that stops is run again from rest,
   but the run from rest kept the neighbour's time step, 1/(52 x 1.1 f), which is 5.9 ps
   at band 0 of ff. The deck from rest on that step stops at 37 ps, on a 6.5 ps step at
   0.9 ns, with or without the vtop start value and with the damped trapezoidal rule
   (hand runs of the tuning deck at ff, schematic). The plates were not the cause,
   because band 0 closes every switch. A start from rest now takes a largest step of
   2 ps whatever the neighbour gave, and ``tests/test_tuning.py`` runs that deck. The
   cap was later raised to 4.17 ps, the step that never stopped a whole-top run at ff
   (see "Whole-top runs in band 0 at ff stopped"), because a start from rest on 2 ps
   cost as much as seven runs from a snapshot. The same deck from rest ran to 2.5 ns on
   4.17 ps and on 3 ps (hand runs of the tuning deck at ff, schematic).

Ring bench over its CPU budget
   In the clean-clone CI run the ring bench took 13.55 CPU minutes at tt, 13.80 at ss,
   15.17 at ff and 12.28 at ss with doubled wires against a share of 8. It runs four
   chains of 16 points, each head from rest on a 2 ps step (2075 time points) and every
   other point from the band above with 0.3 ns of settling and a run long enough for a
   ring 7% slower, which came to 25,400 time points at tt. A hand run of that revision
   at tt took 11.15 CPU minutes on a machine that ran other benches beside it and gave
   f_min 2.0385 GHz, f_max 7.8345 GHz and 47.37% least overlap (``tools/run_bench.py``,
   schematic).

   First attempt: one head from rest, the other DAC end started from it at its own
   code, and 0.1 ns of settling for every band below. It took 8.31 CPU minutes at tt,
   but the far end's head read 0.15% low after its 1.5 ns of settling, points after a
   carry read up to 0.25% off, and the least overlap read 46.88%. A start that opens
   bank switches sets each opened plate to vdd, while an open plate runs off vdd by its
   switch's leakage and its coupling to the ring node and returns through 1 Mohm in
   about 5 ns. Second attempt: starts that only close switches (band 15 from band 31).
   It took 8.60 CPU minutes, but band 15 read 0.35% below its start from rest, because
   a jump of 16 bands did not settle in 0.3 ns, and the error ran on down its chain.

   Third attempt, kept: the four heads from rest as before, on the 4.17 ps step that
   the whole-top runs at ff showed safe (section 1.2), and then 0.1 ns of settling where
   the band above differs in two bank bits or fewer, 0.3 ns at a wider carry, and a run
   that ends 3% after the last counted edge that the line of periods through the two
   bands above predicts. Sizing the steps on that line as well put band 0 on a 9.4 ps
   step, which stopped with a time step too small, so the steps stay sized on the band
   above. At tt this took 18,150 time points and 7.62 CPU minutes (hand run, schematic)
   and gave f_min 2.0385 GHz, f_max 7.8352 GHz and 47.49% least overlap. Every point lay
   within 0.11% of the earlier run (median 0.027%), and the heads moved by 0.009% with
   their step. Hand runs at ss, ff and ss with doubled wires took 7.74, 9.15 and 9.05
   CPU minutes and gave f_min 1.4417, 2.9719 and 1.3858 GHz, f_max 6.0459, 10.1063 and
   4.6705 GHz and 35.64, 54.86 and 50.45% least overlap, against 1.44, 2.97 GHz, 6.05,
   10.11 GHz and 35.6, 54.7% at ss and ff in the CI run. CI took 1.2 times the CPU of a
   hand run, so the share of 8 is not yet met. Not mended.

Reference chain set the ring by 9% sigma
   The chain of 1 to 4 fins at 100 nm gave 6.7 mV rss. The reference now runs about
   30 uA through 32-fin nfets at 400 nm and a 64-fin pfet diode at 200 nm, with the main
   source at 520 fins, which gives 1.02, 0.90 and 1.08% sigma of ring current over 20
   seeds at tt, ss and ff, seed 16 the worst at +1.6% (``make dac-mismatch``,
   schematic).

Longer mirrors alone did not set bit 5
   With bit 5 at exactly 32 LSBs by fin count, lengthening the pfet mirrors from 100 to
   200 and 400 nm at the same current made the 32-code carries worse (bit 5 at 29.7,
   29.5 and 28.6 LSBs at tt), because the longer diodes need more gate voltage and so
   sit further from the sources' drain voltage. The upper diode's drain is raised by
   the drop on a 3 kohm resistor to the sources' level, and a 13 kohm resistor brings
   the lower feed's drain down to the upper feed's, which puts every 32-code step at
   1.06 to 1.48 mean steps at tt, 0.42 to 1.02 at ss and 1.47 to 1.82 at ff (carry
   bench with the detector's stand-in load, bands 0 and 31, schematic).

Reference current held down at ss by its enable switch
   An nfet enable between Rref and the diode had only vdd less the diode voltage of gate
   drive, about 0.27 V at ss, so lowering Rref barely raised the ss current. The enable
   is a pfet at the supply end.

DAC carry kick at ss with the larger switches
   With six stages' current the upper switches had grown to 1 to 16 fins at 40 nm, and
   the 511/512 step moved the ring phase by 0.528 ps at ss, band 31, with the detector's
   stand-in load (carry bench, schematic). At 20 nm and half the fins the switches carry
   the same current with a quarter of the gate charge, and the kick fell to 0.336 ps,
   still over 0.3 ps. Not mended further.

Six-stage DAC kept off the main line
   The DAC of the four notes above carries six stages' current, for the detector's
   replica and free copy of stage 1 on vtop. Without those copies its ring bench puts
   the lowest frequency at ff at 4.21 GHz against 3.2 GHz (schematic), so the ring keeps
   its four-stage DAC until the replica detector lands with it (section 1.8), and the
   9% sigma reference chain and the 38-LSB bit 5 stay listed in ``signoff/pending``.

Top band short at ss with doubled wire loads
   With every wire load doubled, band 31 at DAC 1023 reached 4.6705 GHz at ss against
   4.8 GHz, and vtop sat at 0.385 V at DAC 0 and 0.417 V at DAC 1023 in every band
   (ring bench, hand run, schematic). The ring is starved by its DAC, so its frequency
   follows the current over the node capacitance. Rref is lowered from 62k to 52k,
   which raises the main source and every DAC source together, so the DAC keeps its
   share of the ring current and its span and one-LSB step keep their share of the
   frequency. Because the extra current lifts band 0 at ff as well, every bank
   capacitor is 8% larger, with the switches unchanged.

   Single points from rest on the tuning deck (hand runs, schematic) weighed the other
   ways. The main source alone at 150 fins raised band 31 at ss with doubled wires by
   8.7% but band 0 at DAC 0 at ff by 13.2%, and it shrinks the DAC's share of the
   current, while the DAC span in band 31 at ss with doubled wires was only 13.2%
   against 12%. A larger DAC span raises the one-LSB step, which already reads 0.0156%
   at ss_cold against 0.015%. A bank 10% larger with 52k put the lowest frequency at ff
   at 3.0251 GHz, but the overlap of bands 30 and 31 at ss fell to 24.83%, because bit 0
   takes a larger share of the top band's capacitance.

   The table gives the ring bench's figures before and after the change (hand runs,
   schematic). The figures before are those of "Ring bench over its CPU budget".

   =================  ========================  ========================
   Corner             Before: f_min, f_max,     After: f_min, f_max,
                      overlap                   overlap
   =================  ========================  ========================
   tt                 2.0385, 7.8352, 47.49%    2.0898, 8.4255, 40.73%
   ss                 1.4417, 6.0459, 35.64%    1.4589, 6.4324, 26.87%
   ff                 2.9719, 10.1063, 54.86%   3.0675, 10.8936, 49.00%
   ss, doubled wires  1.3858, 4.6705, 50.45%    1.4055, 4.9538, 47.58%
   =================  ========================  ========================

   The least DAC span read from the band ends is 12.53% at ss and 12.47% at ss with
   doubled wires. With the change the injection bench gives a lock range of 7.248% at
   tt and 7.526% at ss, with the zero-correction point at +0.090% and +0.077%. At ss
   with doubled wires it no longer stops in its tuning, but neither edge run of the
   0.8 GHz case held lock (the slow edge at -0.859% moved 11.25 ps against 8.59 ps, the
   fast edge at +4.512% slipped), so it gives no lock range there, while its curve puts
   the range at 7.673%. The loop bench at tt gives locked 1, dj_pp_ps 1.944 and
   power_mw 0.660 (0.624 before). After the 100 ps step of its whole loop the
   transistor ring moved to the adjacent lock point with the output swap (-155.6 ps),
   while the model's ring ran forward through a whole input period before it settled
   at the same point, so model_error_pct reads 779.50 at tt against 4.98 before. The
   clean-clone run of ``.ci/run`` on this revision reads 779.50, 773.14 and 722.77% at
   tt, ss and ff, with the same path at every corner, and locked 1 at ff, where the
   62k reference read 0. Not mended here, and section 1.7 traces the model's part.

   The carry bench at ss (hand run, schematic) puts the ring phase kick of a one-LSB
   step at 0.249 ps (511 to 512) and 0.156 ps (255 to 256) in band 16, and 0.245 and
   0.129 ps in band 31, with the frequency within 10% of its new value in 1.63 to
   1.73 ns, inside one strobe period of 3.33 ns. The steps across those carries read
   0.0188 to 0.0232% of frequency. The mean one-LSB step reads 0.0123 to 0.0132%, the
   span 12.62%, and every 32-code step 1.59 to 2.51 mean steps against 2 (1.98 to 2.68
   before), so the carry row stays open as before.

Ring latched at start-up
   Each stage is two inverters, so the four stages closed with one crossing are, taken
   single-ended, one loop of eight inverters (s0p, s1n, s2p, s3n, s0n, s1p, s2n, s3p).
   An even loop has a latched state, here with p equal to n in every stage, and the
   one-fin keepers do not make it unstable. Every deck that ran the ring set an initial
   condition or started from a snapshot of a running ring, so none saw it. The start
   bench starts the clock core with its top loads from ring_en and from a 1 ns supply
   ramp with no initial condition (hand runs, schematic, band 16, DAC 512). It counted
   no ck0 edge in the last 4 ns at tt and ff, 0 and 1 at ss, and none in 10 of the 20
   mismatch seeds at tt (2, 6, 9, 11, 12, 13, 16, 17, 18 and 20). Stronger keepers were
   not tried on the circuit: in the latched state every node sits near a rail, where
   only keepers about as strong as the main inverters could upset it, and a start
   without mismatch keeps p equal to n whatever the keepers.

   Five start-up holds were tried on the circuit, each a cell that senses vtop with a
   ratioed inverter (trip 0.25 to 0.28 V over corners) and holds ring nodes while vtop
   is low, with the same off drains on every other ring node. The fifth is landed.

   - Pulling s0p and s3n low through 1-fin rvt nfets, let go over about 3 ns as vtop
     rose: 21 of the 22 tt starts ran (4 ns windows of 6 to 15 edges) and seed 20
     stayed latched; tt, ss and ff ran without mismatch. The hold leaves stage 3 with p
     equal to n, so the ring leaves it with its two edges three stages apart, not four.
   - Pulling s0p low and s0n up to vdd, gated by ring_en so that the pull-up cannot feed
     the idle ring through stage 0's pfet, with the same slow release: every
     small-deck start (ring and converters) at tt and ss latched, because the ring
     followed its held state into the latched one as the hold weakened.
   - The same with two more inverters after the sense, so the hold lets go within tens
     of picoseconds at the trip: seeds 3, 13 and 15 at tt latched, on 0.27 V of vtop.
   - The same with an RC of 1 Mohm and 10 fF that delays the release about 7 ns, to a
     vtop near 0.36 V: seeds 6 and 11 at tt and the 100 ns ramp at tt latched. The run
     of seed 6 shows why: with vtop above 0.3 V stage 0's 6-fin slvt nfet overcame the
     1-fin rvt pull-up, and s0n fell to s0p's level while still held.

   - The fourth with 4-fin slvt force devices, the delay capacitor taken to vdd so that
     the hold is on from the start of a supply ramp, and a latch that keeps the hold let
     go until ring_en falls, with one 4-fin drain on every ring node (an nfet on p nodes,
     a pfet on n nodes; an nfet and a pfet on every node put the top band at ss with
     doubled wires at 4.6962 GHz against 4.8). Every start ran (start bench, hand runs,
     schematic): 12 to 15 edges over the 22 tt starts, 8 and 8 at ss, 20 and 20 at ff,
     the 100 ns ramp 14 at tt and 10 at ss. The ring bench read 2.0678, 1.4460 and
     3.0305 GHz at the bottom, 8.1175, 6.2043 and 10.4967 GHz at the top, 42.94, 29.33
     and 52.12% of least overlap at tt, ss and ff and 4.8232 GHz at the top at ss with
     doubled wires, and the injection bench's lock range 7.290, 7.540 and 7.301%; the
     model bench ran at every corner. In the clean-clone run of .ci/run three benches
     stopped on it, so it was first taken back off the main line: the outputs bench at
     tt (the lock run of the 4.8 GHz code at seed 3 found no operating point from its
     snapshot with any solver setting, "timestep too small" at the DAC's en_b), the loop
     bench at ss (the code search for 4 f_in took codes 371 and 374 of band 22 as its two
     nearest, whose periods differ by 0.03 ps, and stopped on a frequency that does not
     rise) and the loop bench at ff (the model's dac_settle_s came out not positive).
     While held, the pull-up on s0n lifts vtop to about 0.3 V through stage 0's pfet,
     so the sense trips within about 2 ns of ring_en, and at the release vtop falls to
     about 0.16 V at ss and climbs back over some 20 ns.

   The three stops were traced to the benches, and the fifth hold is landed with them
   mended:

   - Seed 3's lock run at tt found no operating point from scratch either: its deck run
     by hand failed in the same way with every initial condition removed, and with the
     four hold cells taken out of the netlist, so the hold was not the cause. A 1 Gohm
     node shunt found it (as did 100 Mohm, or a gmin of 1e-10), and the solver settings
     that every retried run walks through end in a 1 Gohm shunt with no gmin stepping.
     The outputs bench at tt then ran all 20 seeds (hand run, schematic).
   - The code search now takes its slope only from two points at least 32 codes apart
     (0.4% at the nominal gain), and from the nearest point and the nominal gain where
     there is none; a unit test keeps codes 371 and 374. The loop bench at ss ran
     through (hand run, schematic).
   - The DAC step at ff settled inside the first ring period after it (0.41 ns at ff in
     the run before). The settling now reads the time to the first period mean from which
     every mean stays within 10%, so a step settled at the first mean reads that time and
     not zero; a unit test keeps the case. The loop bench at ff read 0.30 ns (hand run,
     schematic).

   The outputs bench's seeds draw their offsets in netlist order, so the hold's 80
   devices give every device after them in the netlist another draw, and each seed is a
   new sample. Without mismatch the hand runs read +0.973 and -3.602 deg at tt (+1.034
   and -3.291 before) and -4.410 deg at ss (-5.775 before). The worst seeds read
   8.450 deg and 3.297% at tt and 18.634 deg and 5.593% at ss, both at seed 3 (6.540 deg,
   2.111%, 12.574 deg and 3.671% over the earlier draws), so the duty row now misses
   at tt as well. Split at tt (the outputs bench's --split, 3.2 GHz, hand runs), seed 3
   reads +3.297% in all, -2.670% with mismatch in the ring alone and +1.813% in the
   outputs alone, and +3.332% with every offset but the hold cells' (a split part added
   to a scratch copy of the bench for that run alone), so the hold's own offsets are not
   what moved it.

   The planted fault that halves the DAC's reference carried the comment above Rref as
   the context of its patch, so it stopped applying once that comment named the hold,
   and the faults group failed in the next clean-clone run; the patch carries the
   present context, with the same change.

   A release sensed on the DAC's bias, which the hold's own lift of vtop does not
   reach, is not built.

   The runs need a time step of 4 ps or less: with 20 ps the ring, started at a low
   vtop, stopped on "timestep too small" at s0n shortly after it left a hold. An
   operating point with ring_en low left the detector's latches and the ring divider at
   mid-rail, from where a run at ss crawled on steps of a few picoseconds, so every
   start ramps the supply from zero.

1.2 Injection path and dividers
===============================

Pulse width spread with the corners
   An inverter delay line spread 1.77 to 1 from ss to ff, too wide for 45 to 70 ps. The
   delay comes from a resistor into gate capacitance, which spreads about 1.16 to 1.

Divider lost its state at ss and 100 C
   An all-slvt TSPC divider divided by 2 below 0.4 GHz at ss and 100 C through
   leakage. Both stages use lvt devices.

Comparators on the ring nodes
   The first detector put two 40-fin StrongARMs directly on stages 1 and 3. Their
   kickback moved the free-running ring 14 to 18 ps at every strobe, and their internal
   clock rose 11.6 ps after clk_bb, when the injector had already pulled stage 1 through
   zero, so they decided early at every detuning. The comparators now sample the dummy
   converter outputs at the centre of a skipped pulse.

Pulses of 28 and 51 ps by parity
   Only the ck line's resistors were changed when the pulse was narrowed, so the ckb
   line kept 13.5 kohm. All four resistors are changed together.

Start-to-centre marker too narrow
   A marker from the pulse start to its centre is about 19 ps wide and reached only
   0.37 to 0.42 V at the bb_gate input, so the count latch never set. The marker is an
   XOR of the mid-line taps with an extended line, about 55 ps wide, with the strobe on
   its rising edge.

Counter clocked by the short phase
   Clocked by the 55 ps high phase of the marker, the first TSPC stage charged only to
   0.47 V. It is clocked by the inverted marker, so it evaluates in the long phase.

Strobe skew between parities
   The counter's clock load on the inverted marker depended on the count, which gave
   1.0 ps between the two skip parities. The counter has its own input inverter, which
   brought the skew to 0.76 ps. The rest comes from the marker following only ckb for
   rising-edge pulses and only ck for falling-edge ones, while the pulse centre averages
   both. Not mended. The replica detector matches no strobe delay, and its doubler
   drives pulse and pulse_all through identical paths (0 ps between their trailing edges
   for either parity at tt, ss and ff, doubler bench on its development line), but it
   has not landed (section 1.8).

Strobe 8.4 ps late at tt
   The comparator decides about 9.8 ps after its internal clock rises, which the first
   alignment left out. clk_bb is driven straight from the NOR gate (5.8 ps earlier) and
   the delay line is split unequally (2.7 ps earlier).

Strobe at the pulse centre decided 19 ps early
   The plan put the detector's sampling instant at the skipped pulse's centre plus the
   converter delay. A near-reset injector releases stage 1 at the end of the pulse, so
   in lock an injected stage 1 crosses about 37 ps after the pulse centre through the
   converter at tt, not 17 ps. Frozen runs at tt with 1.2 GHz input showed the detector
   deciding late up to 3% fast, well past the least-jitter point. The centre marker is
   taken after 17.2 of the line's 18 kohm, and two inverters follow the strobe NOR,
   which moves the comparators' decision 14 ps later.

Whole-top operating point with the detector counter
   With the pulse counter in bb_gate, the whole top no longer found its operating point
   with the 10 Gohm node shunt, through gmin stepping, source stepping or the transient
   operating point, while the same top with the earlier divider did. The whole-top decks
   use a 1 Gohm node shunt, which draws at most 0.7 nA a node.

Strobe bench operating point
   The strobe bench failed its operating point with a singular matrix, then stopped with
   a time step too small at ck_rx. It starts with ``uic`` and settles 1 ns before bb_sel
   rises.

Detector clock 7 ps late
   Three inverters from the delay line to bb_gate put clk_bb 7.3 ps after the pulse
   centre. tap_mid is taken from one inverter on the first RC node.

Injection bench over its CPU budget
   The injection bench took 27 CPU minutes at tt against a share of 8: twelve
   single-pulse runs an input at 100 time steps a ring cycle, two edge runs of 16 input
   cycles, a frozen sweep and a tuning-deck point for every detuning (hand run,
   schematic). The sweep is now ``make injection-sweep``. The curve runs at 50 steps a
   cycle and its first input edge comes at 20 ps, the edge runs hold 8 input cycles,
   and every locking run keeps the curve's code and sets its detuning by the input
   frequency, so only the two codes for four times the input are tuned. The bench then
   took 7.44 CPU minutes at tt and 8.29 at ss (7.53 in an earlier run that gave the same
   figures), and 11.21 at ff, where band 0 needs retries (below).

   With the detector's larger top the clean-clone CI run took 9.25 CPU minutes at tt,
   9.61 at ss and 14.14 at ff, where four runs stopped and were run again before the
   slow-edge run stopped for good; a hand run of that revision took 8.00 at tt on a
   machine that ran other benches beside it. Two changes took the retries and half the
   start from rest away: the steps at ff (see "Whole-top runs in band 0 at ff stopped")
   and the tuning deck's start from rest on a 4.17 ps step in place of 2 ps (section
   1.1, 36 in place of 59 CPU seconds with its continuation). Hand runs of the bench
   then took 7.25 CPU minutes at tt, 8.35 at ss and 7.77 at ff (``tools/run_bench.py``,
   schematic). At ss the lock range read 7.688% against 7.661% in CI and the
   zero-correction point +0.115% against +0.116%.
   At tt the lock range read 7.406% against 7.488% and the zero-correction point
   +0.082% against +0.085%. Both inputs kept their codes (band 14, DAC 459 and band 24,
   DAC 469) and the top's free-running ring moved by 0.001%, but the new start state
   puts the ring at another phase, so the eight curve runs sample the curve at other
   leads. The lock range comes from the curve's extremes between samples a sixteenth
   of a ring cycle apart, and its least correction moved from -0.0535 to -0.0481
   cycles, which is the resolution of an eight-point curve. The rest of the bench
   (curve runs 160, edge runs 150 to 180, tuning and corrector search 70 to 90 CPU
   seconds at tt) is the architecture's own list of runs, and CI took 1.16 times the CPU
   of a hand run, so the share is not yet held there. Not mended.

ck0 read at 50 time steps a cycle
   At 50 time steps a ring cycle, ck0 in a single-pulse run differed from the reference
   run by up to 1.25 ps before the pulse, where the two runs should agree, because its
   sharp edge interpolates differently on two time grids (development runs at tt, 0.8 GHz
   input). The differential crossings of stages 0 and 1 agreed within 0.05 ps on the
   same runs, so the correction is read on stage 1.

Correction read a cycle after the pulse
   Where the pulse lands close to a stage-1 crossing, the shift of stage 0 still grew
   from 24.05 to 26.67 ps between 0.65 and 1.65 ring cycles after the pulse (development
   run at tt, 0.8 GHz input, lead +0.22 cycles), because the pulse disturbs the ring's
   swing as well as its phase. The curve's extremes lie there and set the lock range, so
   the correction is read at the stage-1 crossing nearest two ring cycles after the
   pulse, where the next pulse would meet the ring.

Crossing inside the pulse's leading edge
   A stage-0 crossing 3.8 ps before the pulse centre had already moved 0.56 ps, so a
   curve run failed its check that the ring matches the reference before the pulse
   (tt, 1.2 GHz input). Only crossings before the pulse reaches a tenth of vdd are
   compared.

Tuning run sized for the wrong band
   The tuning deck sizes a run's time step and length from the point it starts from. Band
   14 started from band 28's state was sized for a ring 7% slower than band 28, ended
   before its windows and was run again at the 0.8 GHz floor, 46 CPU seconds for one
   point. The bench hands over the start point with the frequency that the band line
   predicts.

Lock test on edges four input cycles apart
   The first lock test compared the ck0 phase at input edges four input cycles apart.
   The skipped pulses lie seven and nine pulses apart, so one edge of each pair sat
   after a skip and the other did not, and a locked ring at the fast edge read a
   movement of 26.5 ps (tt, 0.8 GHz input, +4.25%). Edges one whole skip pattern apart
   (eight input cycles) moved 0.5 ps in the same run.

Whole-top runs in band 0 at ff stopped
   At ff the 0.8 GHz input tunes to band 0 (DAC 480). With the 1 Gohm node shunt its
   reference run stopped with a time step too small at 0.30 ns (node out_swap). With
   100 Mohm it ran, but curve runs and both edge runs then stopped the same way at
   logic pins (band0, dcc2, out_swap) between 0.07 and 1.1 ns, also with gmin at 1e-10,
   with trtol at 1, and with the 0.5 fF wire load that the logic pins now carry (hand
   runs of the injection bench, schematic). The 1.2 GHz input in band 16 ran clean.
   The reference run takes the first shunt that runs for its input and the other runs
   keep it, and a run that stops is run again with its input 0.5 ps later and then on a
   time step 1.25 times finer, which carried every run to its end. The retries took the
   bench to 11.2 CPU minutes at ff against its share of 8. In the clean-clone CI run of
   the revision with the bank plates held, the slow-edge run at 0.8 GHz stopped after
   every retry (at 7.05 ns, node ck_in), so ff gave no lock range.

   Cause: the kit's devices hold charges far below ngspice's charge tolerance of 10 fC,
   so the truncation-error control never rejects a step (none of 1908 in a locking run
   at tt) and every step of a run is its largest. At ff the pulse and converter edges
   then swing rail to rail within one 6.25 ps step of the 3.2 GHz ring in band 0 (the
   pulse went from 0.02 V to 0.46 V and 0.75 V in two steps before a stop at 0.417 ns),
   and the Newton iteration of the next step fails. The shortened steps that follow
   fail as well, with a singular matrix at the internal nodes of gate-capacitor
   devices, until the step is too small. The node that the error names is only the
   first non-converged node in the deck's order, which is why it moved between ck_in
   and the logic pins. Three stopped decks (the curve run at 0.417 ns and the slow-edge
   run at 5.38 and 7.05 ns) were run by hand with one change each. The 0.5 fF wire of
   a net between blocks on ck_in, a 20 fF pad, the damped trapezoidal rule (xmu 0.45),
   gear integration, a 10 uV voltage tolerance, a charge tolerance of 1 fC and the KLU
   solver each carried one deck past its stop, and each of these tried on a second deck
   (all but the wire and the damped rule) left that deck stopped. The damped rule also
   moved the locked ring by 2 to 3 ps against the input. A 100 pA current tolerance and
   40 Newton iterations a step changed nothing. On a 4.17 ps step all three decks ran
   to their ends.

   Fix: at ff the whole-top runs of the injection bench count their steps on the cycle
   of a 4.8 GHz ring when the ring runs slower, so no step exceeds 4.17 ps, the step of
   the 1.2 GHz runs, which never stopped at any corner. The whole bench at ff then ran
   with no retry, held both edge runs and gave a lock range of 7.343% (0.8 GHz, against
   8.148% at 1.2 GHz) and a zero-correction point of +0.084%, in 7.77 CPU minutes (hand
   run of ``benches/injection.py`` at ff, schematic). ``tests/test_injection.py`` keeps
   the curve run that stopped at 0.417 ns.

Edge runs with doubled wires at ss did not hold
   With every wire load doubled at ss, the 0.8 GHz curve gave a range of -1.882% to
   +5.891% (7.772%), but neither edge run 15% of the range inside it held lock: the run
   at +4.725% slipped one ring cycle, and the run at -0.716% moved 10.56 ps over one skip
   pattern against its limit of 7.16 ps (hand run of the injection bench with the
   0.8 GHz input alone, schematic). The curve comes from single pulses on a ring at its
   free-running swing, while a locked ring meets each pulse with its swing still
   disturbed by the one before, so the curve can overstate the range. The 1.2 GHz input
   cannot be tuned there at all, because the ring tops out at 4.635 GHz (band 31, DAC
   1023), so the stretch twin gives no figure. Not mended.

Sweep points at 1.2 GHz read unlocked near zero detuning
   In the detuning sweep at tt (``make injection-sweep``), the 1.2 GHz points from -1% to
   +0.5% kept every ring cycle but their ck0 phase moved 3.5 to 7.1 ps over one skip
   pattern, against a limit of 2 to 6.7 ps, so they read unlocked. Each run starts at the
   lead that the curve predicts and eight input cycles hold the pull-in from there, so
   the sweep's locked span at 1.2 GHz began at +0.75%, its least jitter read +0.814% and
   it found no sign change. The raw points put the least jitter (4.30 ps) and the
   detector's even split at +0.25% of the top's free-running ring. The 0.8 GHz points all
   held. Not mended: the sweep needs longer runs that read the movement after pull-in.

1.3 Comparators and converters
==============================

Comparator stuck at 1 mV
   A NAND latch directly on the StrongARM outputs loaded them by its state. Inverter
   buffers with a NOR latch behind them replaced it.

Converter mismatch took most of the quadrature budget
   With 2-fin inputs, converter mismatch alone gave 2.1% duty and 4.2 degrees of
   quadrature error. The inputs and mirror are 8 fins, and the rising output edge is
   taken through the direct input device.

Lane outputs ran 1.0 to 1.7% high in duty
   The outputs bench read +1.0 to +1.7% duty at tt without mismatch, while the converter
   alone read 50.04%. Its testbench had run the ring stages from 0.55 V and loaded the
   converter with a lane load directly. At the running swing (0.407 V at tt) and with
   out_swap between the converter and the lane load, the converter gave 50.72% and
   out_swap added 0.48% at 4.8 GHz (schematic). The first output inverter's nfet went
   from 3 to 4 fins, which lowers its trip point on the slow mirror output, and the
   input pfets of out_swap's stacks from 4 to 5 fins, which evens the stack's rise and
   fall into the output inverter. Widening both pfets of each stack overshot to 49.4%.
   The converter testbench now carries all four converters, out_swap and the lane
   loads, and runs its stages from the vtop that the tuning deck reads at the code for
   4.8 GHz at each corner. It reads 49.79 and 49.92% at tt, 49.22 and 49.40% at ss and
   49.88 and 49.94% at ff (3.2 and 4.8 GHz, schematic).

Seeds on another band never found their zero at ss and ff
   The outputs bench moves a seed whose DAC cannot give the nominal current to another
   band. The open bank plates of that band were left to the operating point, where the
   running ring never has them, so the ring started 7% fast and drifted through its
   window, and the step over the skipped pulse answered the DAC code at less than half
   the model's gain. The zero search ran out of runs on seed 1 at ss and ff. A moved
   bit now takes the nodes of a bit of the same bank that is in its new state, a moved
   seed takes the band whose code lies nearest mid-scale, and two runs a carry segment
   apart give the slope, held within 0.2 to 5 times the model's. Every seed then found
   its zero at tt, but at ss seed 7 (DAC current +24%, band 27) held no lock at any code
   the search tried, and at ff seed 1 (DAC current -20%) ran out of DAC codes in its new
   band, so the bench stops at both corners. A DAC reference that keeps every seed in
   the nominal band removes the band move altogether.

Seeds on another band retuned and locked there
   The DAC currents put seed 7 at ss on band 27 about 1.5% slow of the nominal ring's
   zero-correction point (4.717 against 4.791 GHz, free-running count at DAC 615), and
   the ring, started from the nominal band's locked state one pulse ahead of its window,
   did not lock there. The bench now does what the logic does. A seed that leaves its
   band is counted free-running with injection off, its code is calculated from the
   measured error and the band model's gain, and it is locked there from a pulse train
   timed to its free-running phase. Its zero search then starts from that locked state,
   as tracking would. One calculated code landed within 0.25% at ss (seeds 1, 7 and 8),
   inside the lock range. Every seed then found its zero at ss and ff (whole runs of
   ``tools/run_bench.py benches/outputs.py`` at ss and at ff, schematic): at ss seed 7
   locked at band 27, DAC 743, and nine seeds moved by up to two bands; at ff eleven
   seeds moved by up to five bands (seed 1 to band 20, seeds 7 and 15 to band 11). The
   whole runs read 15.824 deg and 5.011% at ss (seed 1) and 5.777 deg (seed 6) and
   1.731% (seed 4) at ff.

Nominal lock settled late at ss
   Started from the tuning run's own end state at band 29, DAC 364, the nominal ring at
   ss settled only from the fifth of seven pulses, where the bench needs two settled
   pulses before its snapshot, because the pull-in time depends on the phase at which
   the first pulse meets the free-running ring. A lock run that settles late is now run
   on from its end state, and the nominal ring at ss then settled from the second pulse
   of that run.

Zero inside a DAC carry at tt
   At tt, seed 7 of the 3.2 GHz code, retuned to band 10, had its zero-correction point
   inside the 511/512 carry of its mismatched DAC: the step over the skipped pulse read
   +2.05 ps at DAC 508 and -2.22 ps at DAC 512, with about 0.05 ps a code either side,
   so no code lay within the 1.5 ps that the search accepts and the bench stopped
   (hand run of the outputs bench at tt, schematic). Tracking would dither across that
   carry. Where the two locked runs nearest the zero bracket it within eight codes, the
   bench now takes the worse quadrature and the worse duty of the two. Four codes were
   too few: a later run of the same seed spent its search on DAC 511 (+1.58 ps) and 516
   (-2.38 ps).

Outputs bench over its CPU budget
   The clean-clone CI run took 26.0 CPU minutes at tt against a share of 20. Every
   locked run computed an operating point of the whole core, about 165 Newton
   iterations or a quarter of a short run, because the DAC's own nodes are left out of
   its start state; they are now given as a guess from the locked state (.nodeset),
   which brings it to 6 iterations with the same waveform. The tuning ran its last code
   twice, and the second run is gone. The retuning that lets ss and ff finish costs a
   free-running count and a lock run for every seed that leaves its band, 21 of 40 at
   tt, and with a lock of seven pulses the bench took 27.19 CPU minutes at tt (hand
   run, schematic). The lock of a moved seed now meets the ring at its own phase and
   runs four pulses, and a count holds one period a window. Lock runs and counts at 40
   time steps a cycle stopped with a time step too small at s0n in the 3.2 GHz lock at
   tt, so every run stays at 60. The whole hand run at tt then took 26.64 CPU minutes:
   3.25 in counts, 5.80 in lock runs, 10.61 in full runs, 2.03 in short runs and the
   rest in the tuning and the DAC operating points. Not met. The count and the lock of
   a moved seed remain the cost to cut, and a DAC reference that keeps every seed in
   its band removes both.

Quadrature at tt: third attempt, stronger keepers
   The split of the worst seeds at tt (``make outputs-split``) put the ring's share of
   the departure above the converters' on two of three seeds, and the ring stages'
   1-fin keepers are its smallest devices. With 2-fin keepers in every stage, seed 6,
   the worst at tt with 1-fin keepers (+5.511 deg at 4.8 GHz, +5.524 deg at 3.2 GHz),
   read -6.701 and +5.195 deg, and the nominal ring -2.383 and -2.125 deg (outputs bench
   at tt with that seed alone, schematic). A nominal run before it had read +1.203 and
   -1.580 deg at zero-correction codes 19 and 7 codes higher, so the departure moves by
   about 3 deg with the code that the zero search lands on. The keepers made the worst
   seed worse, slow every band and load the injector, so they were not kept. Not
   mended.

Injected cycle at ss leaves quadrature
   Without mismatch the outputs bench reads -7.3 deg between ck0 and ck90 and -1.8%
   duty on ck270 at ss, in every cycle that holds a pulse, while the cycles of the
   skipped interval stay within 1.6 deg and 0.2% (schematic, zero-correction point at
   DAC 404 in band 29). At tt every cycle reads within 1.8 deg and 0.4%. The departure
   follows the pulse on stage 1 (44 ps wide at ss against 40 ps at tt, in a ring cycle
   of 208 ps), which reaches stage 2 and the outputs even where it makes no net
   correction. Under mismatch the first six seeds read -9 to -14.6 deg and up to 4.1%
   duty at ss, and seed 7, moved to another band, holds no lock near its zero. The
   converters and out_swap cannot take this out. It is not mended here, because the
   pulse width and the injector are sized for the lock range, which binds at ss.

Injected cycle at ss: cause
   With the bank plates held the nominal zero-correction point at ss lies at band 29,
   DAC 353 (-0.139% from the code for 4 f_in), where the bench reads -7.108 deg and
   -1.809% (outputs bench at ss, schematic). Its deck, rerun with the ring nodes saved,
   shows that the ring itself carries the error. In the cycle that holds a pulse, stage
   1 crosses 7.4 deg after stage 0 where the other cycles give 46 deg, stage 2 crosses at
   83.0 deg against 91.5 and stage 3 at 128.8 against 135.6, while ck0 to ck90 reads
   -7.1 deg, so the converters pass on what the ring gives and their thresholds are not
   the cause. The injector holds stage 1 at zero differential for about 40 ps before its
   natural crossing, which the pulse's end meets at the zero-correction point, and
   stage 2, driven from mid-level for that long, decays towards its own mid-level and
   crosses early. The departure at a fixed code falls by about 0.1 deg a DAC code as the
   ring runs faster (-8.54, -7.11 and -5.89 deg at DAC 340, 353 and 366), so a change
   helps only where it keeps the zero-correction point and changes the ring's answer.

Injected cycle at ss: first attempt, stronger injector
   With 12 fins in place of 8, the zero-correction point moved with the extra load to
   band 29, DAC 418, still -0.125% from the code for 4 f_in, and the bench read -7.351
   deg and -2.103% without mismatch (outputs bench at ss, nominal ring only,
   schematic). The departure at the zero-correction point does not follow the
   injector's strength. Not kept.

Injected cycle at ss: second attempt, pulse width and edges
   With the bench's pulse made 8 ps narrower (36.1 ps at ss, doubler unchanged), the
   nominal ring at the code for 4 f_in was still moving 2% of a cycle after seven
   pulses, because the zero-correction point moves about 0.9% slow (reruns of the
   nominal deck with the narrower pulse: skip step -3.7 ps at DAC 353 and -7.8 to
   -5.0 deg over DAC 340 to 366, heading for about -13 deg at its zero). A pulse 8 ps
   wider moves it about 1.1% fast, where the departure would be near +2 deg, but the
   loop's presets and sign runs need the zero-correction point within 0.2% of 4 f_in.
   Edges 0.6 and 1.5 times as long moved it by +5 and -12 codes, with about -6.7 and
   -8.5 deg there. Not kept.

Injected cycle at ss: third attempt, stronger keepers
   With 2-fin keepers in every ring stage, which hold a stage's output while its input
   sits at mid-level, the bench read -5.995 deg and -1.349% at ss (band 30, DAC 504,
   -0.097% from the code for 4 f_in) and +1.203 deg at 4.8 GHz and -1.580 deg at 3.2 GHz
   at tt, without mismatch (outputs bench, nominal ring only, schematic). The gain is
   about 1 deg against a miss of 2 deg before mismatch, for a change that moves every
   band and the lock range, so it was not kept. Not mended: the pulse must clamp
   stage 1 for a shorter time before its crossing while the zero-correction point stays
   at 4 f_in, which the present doubler and injector cannot do.

1.4 Duty-cycle corrector
========================

Floating nodes in the binary legs
   The first skew stage put a code switch, a clock device and a resistor in series in
   each leg. The node between them floated while the leg was off, so small legs acted
   as DC sources with a 14 ns time constant and the step at ss reached 34 ps. The
   stage was redrawn with static DAC nodes, driven by the code inverters, that shift the
   mid level of three RC-filtered clock nodes. The step at ss is 0.84 ps at most.

One skew cell could not meet range and step together
   A single slow node whose pull-up and pull-down are set by the code needs a time
   constant near 550 ps at ss to reach +/-140 ps at ff with 1 ps steps. Three cells
   with a fixed time constant share the range.

Timestep too small at 1 ps
   A maximum step of exactly 1 ps aborted at one input PWL corner. The corrector's
   benches use 0.99 ps.

Duty trim off balance at code 16
   The first trim ladder drove every varactor from a minimum inverter. The 16-fin
   varactor on x_p then drew its channel charge through one fin, while on x_n the same
   capacitance was spread over four drivers and a dummy tied to vss, and code 16
   decided 1 at -1 mV and 0 at -4 mV (development run at tt, schematic) where it must
   sit at zero. Every driver now has one fin for each varactor fin behind it, and both
   dummies have drivers of their own, so code 16 reads 0.000 mV at tt and ss (duty trim
   bench, schematic).

Duty trim runs stopped with a time step too small
   Largest steps of 5 and 10 ps stopped some runs of the duty trim bench in the
   comparator's clock buffer just after a clock edge, and 4 ps stopped one run of 116
   clocks at ff. The bench runs at 4 ps with a 10 Gohm node shunt and repeats such a
   run once at 3 ps. At 1 ps codes 0 and 31 read -17.194 and +16.099 mV against
   -17.392 and +16.285 mV at 4 ps (hand runs of the bench at tt), so the bench reads
   the trim range 1.2% wide.

Duty trim step coarser than one corrector code
   First attempt. The trim must cover the comparator's offset at 3 sigma and step
   finer than one corrector code seen at the comparator input. Over the outputs
   bench's 20 seeds at tt the offset at code 16 has a sigma of 3.31 mV and reaches
   -7.33 mV (seed 15). The trim spans -15.10 to +14.12 mV at ss, its narrowest
   corner, so it covers 3 sigma (9.9 mV) with 4.2 mV to spare. Its step is 0.943 mV
   at ss, 1.086 mV at tt and 1.441 mV at ff (duty trim bench, schematic). One
   corrector code (about 0.55 ps at ff, where +/-140 ps spans 256 codes, and at most
   0.84 ps at ss) is 2 vdd times its share of the input period at the comparator
   input. That is 0.65 mV at ff and 0.89 mV at ss with 0.8 GHz input, and 0.97 and
   1.34 mV with 1.2 GHz input. The step therefore misses at ff with either input and
   at ss with 0.8 GHz input. A varactor step grows with the comparator's overdrive,
   which is largest at ff, where the corrector's step is smallest, and 31 steps of
   0.65 mV span only +/-10 mV, about 3 sigma with nothing to spare. Half a step left
   in the comparator is 0.72 mV at ff, which is 0.049% duty or 0.61 ps at 0.8 GHz.
   With passives at 0.85 at ss codes 0 and 31 read -15.69 and +14.70 mV, and with
   1.15 at ff -22.33 and +20.88 mV (hand runs of the bench on codes 0, 16 and 31), so
   the wire loads move the span by about 4%. Lvt varactors gave a step 6% finer
   (-16.355 to +15.309 mV at tt, development run). Not mended. A sixth trim bit would
   meet both.

Duty detector read its drivers' drops
   Each filter's 150 kohm input draws about 2.3 uA from ck or ckb while the clock sits
   at a rail. The ck pull-up dropped 6.5 mV under it and ckb's pull-down held
   3 to 7 mV, so the filters' means sat about 6 mV apart with ck at 50.01% duty at
   its vdd/2 crossings (corrector bench, development run at tt with 1.2 GHz input,
   schematic). The comparator's zero lay 2.9 codes above the code for 50% in both chop
   states, where the chop cannot remove it. Two equal inverter taps (4 against 3 fins,
   then 2 and 2) now drive the filters, so both sides drop alike.

Kickback moved the duty comparator's zero
   With 2 Mohm and 5 fF in the detector's second section, clocking the comparator at
   every ck_ref4 edge moved its zero 1.5 codes below that of one rare decision at tt
   with 1.2 GHz input (corrector bench, development run, schematic; that run read the
   rare decision 2 ns after the filter preset, a method since replaced). The mean of
   the kickback returns to the taps through both resistors, so the second section is
   now 400 kohm and 25 fF, with the same 10 ns. The shift reads 0.25 codes in a
   development run after the change and 0.000 codes in the bench's run at tt, both
   below one code and one trim step.

Zero runs started from the wrong clock state
   The first zero runs started every trapezoid low, so ckb, whose high phase wraps past
   the period, missed 0.3 ns of its first high phase. The charge this put on the filter
   took tens of nanoseconds to leave and moved the zero by about 2 codes (development
   runs at tt). A source whose high phase wraps now starts high.

Corrector without an operating point at some codes
   The corrector with its top loads found no operating point at codes 446 to 448 with
   0.8 GHz input (trouble with ck_in and ck_rx, corrector bench at tt), since the
   input is low at the start and ck, ckb, the divider and the comparator hold
   latches. A fallback to a 100 Mohm node shunt ran, but beside the skew cells' 5.6
   Mohm trim resistors it moved ck's duty by several codes between runs, so no line
   fitted the codes. A .nodeset on ck_in, ck_rx, ck and ckb finds the operating point
   at tt, and every run keeps the 1 Gohm shunt. At ff some transfer runs and the
   confirming run failed even without gmin stepping, and some seeds at tt did too, so
   the last fallback starts the run from its .ic values without an operating point.

Confirming run at ff disagreed with the tracking model
   At ff with 0.8 GHz and 40% input the whole corrector at code 476, trim 16, decided
   duty_high 1 in both chop states, where the tracking model, on zeros found with the
   50% input, puts the zero above that code (corrector bench at ff, schematic). The run
   had started without an operating point, so the taps powered up against the preset
   filters, which moved the zero runs by about 2 codes before their start was mended.
   Not traced further.

Detector zero away from 50% at 0.8 GHz
   After the taps, the clocked zero lies 0.1 to 0.2 codes from the code for 50% ck duty
   with 1.2 GHz input but about 0.9 codes above it at 1.0 GHz and 2.1 codes above it at
   0.8 GHz (corrector bench at tt, schematic), so tracking holds ck 0.1 to 0.15% above
   50% there. Ideal complementary ck and ckb with equal 20 ps edges at 50.05% duty
   give a sense difference of -0.92 mV 20 ns after the preset, against +0.70 mV for
   that duty (development run at tt, 1.2 GHz input, sampled at 0.3 ns after a ck
   rise), so the taps and filters hold an offset of their own that depends on the
   edges and the sampling phase. The cause is not isolated. Not mended.

Corrector search stopped at a spanning code with doubled wires
   At ss with every wire load doubled, the loop bench stopped in the corrector search
   of the 1.2 GHz, 60% duty case: at spanning code 448 the skew cell's output never
   toggled twice in the 2.9 input periods of the run, so its measures fell out of the
   run and ngspice reported errors (``make loop-wires2x``, hand run, schematic). The
   skew at that code swallows the input's 333 ps low phase, while codes 64, 192 and
   320 toggled. The spanning run now leaves out a copy whose every measure fell out of
   the run, when those are its only errors, and the search needs three toggling codes
   of four. Any other error, and such a copy outside the spanning run, still stops the
   search (``tests/test_dcc_search.py``). The run then found its code and went on.

Chopper moved ahead of the taps
   A seed's residual comes from the offset of its taps and filters, which lies ahead of
   the chopper, so neither the chop nor the trim removes it. In a third attempt on the
   residual two transmission-gate pairs of 2 fins swapped ck and ckb at the taps' inputs
   and the switches between the filters and the comparator were removed, so the taps,
   filters and comparator all sat inside the chopped path. With chop high sense_p
   followed ckb, as before, and the bench preset the filters by chop state. The
   corrector bench at tt (schematic, run with the input chopper) compares with the
   chopper after the filters as follows.

   =========================  ==================  ==============
   Figure                     Chopper at filters  Input chopper
   =========================  ==================  ==============
   residual_duty_pct          0.1135              0.1779
   interval_residual_pct      0.1620              0.2599
   dj_left_ps                 2.024               3.249
   kickback_shift_codes       0.250               0.250
   trim_step_codes            0.750               1.125
   half_trim_dj_left_ps       2.024               3.249
   confirm_agrees             1                   0
   =========================  ==================  ==============

   Without mismatch both chop states found the same zero (258.94 codes at 0.8 GHz,
   257.01 at 1.0 GHz and 255.69 at 1.2 GHz). At 0.8 GHz that is about 2.4 codes above
   the code for 50% ck duty, against 1.6 with the chopper at the filters, and the 40%
   input tracked codes 450 to 451 where its transfer crosses 50% near code 448. The
   gates load ck and ckb and moved the transfer up by about one code at every frequency.
   The confirming run at code 450, trim 16, decided 0 at all five chop-0 clocks and all
   three chop-1 clocks, so duty_high was 1 in chop 1 where tracking expects 0. Tracking
   takes its chop-1 decision one ck_ref4 period after the chop change, while a swap at
   the input must first pass the filters (13.8 and 10 ns), so the comparator still reads
   the chop-0 difference and every tracking pair would disagree and step the trim
   instead of the code. The chopper is back between the filters and the comparator. An
   input chopper needs the logic to wait for the filters after each chop change in
   tracking, as it already does in the search. On the settled zeros of the bench's
   tracking model the input chopper did take out the offset ahead of it. Over the
   outputs bench's 20 seeds at tt with 0.8 GHz and 40% input (the bench's seeds run on
   that input with the input chopper's trim step, schematic) the worst dj_left_ps was
   1.857 ps at seed 1 (residual 0.1485%) against 4.398 ps at seed 6, and seed 6 read
   0.1198%. Those figures hold only if the logic waits for the filters after each chop
   change in tracking.

1.5 Closed loop
===============

Operating point of the whole top failed
   Every block converged alone, but the top gave NaN node voltages in gmin and source
   stepping. The floating internal nodes of the gate-capacitor devices leave the matrix
   singular. A 10 Gohm shunt on every node (``rshunt``) lets the operating point
   converge and draws 70 pA a node.

Skipping the operating point was slower
   Starting with ``uic`` and a ramped supply took 77 to 177 s for the first
   nanosecond, with 11 to 17 Newton iterations a time point, and the ring stayed
   stuck near its common-mode point. The loop starts from a converged operating point
   with the ring nodes set by ``.ic``.

XSPICE time-step tolerance
   ngspice lowers trtol from 7 to 1 for the whole circuit when any XSPICE device is
   present. Setting ``xtrtol`` back to 7 cut a 3 ns test run from 99 to 83 s, but the
   0.8 GHz loop run at tt then stopped at 64 ns with a time step too small at the output
   of the DAC bridge. The loop deck keeps ngspice's default.

Tuning run without the node shunt
   The tuning deck at tt failed its operating point in band 18 with all DAC bits high,
   which stopped the loop bench before its loop runs. It carries the same 10 Gohm node
   shunt as the loop deck.

Relock window past the end of the run
   At ff the last input edge of the relock window had no ring/4 edge after it inside
   the run, and the slip count stopped the bench. The window ends one input cycle before
   the run.

Time step too small at the input edge after the step
   The 0.8 GHz loop run at tt stops at 64.05 ns, which is the first input edge after
   the 100 ps step, with a time step of 4e-24 s at the output of the DAC bridge for
   dac0. It happens with and without ``xtrtol``. The cause was not found. It has not
   been seen again: the whole loops at tt in the clean-clone CI runs of the loop bench
   since then ran through their step. A stop of this kind fails the loop bench through
   its log check.

Lock point at the edge of the lock range
   The shorting injector pulls the ring below its free-running frequency, so the lock
   range lies mostly below it (locking runs at tt held at -1% and -4% detuning and
   failed at +2%). The loop bench presets the ring exactly at four times the input,
   which puts it near the upper edge of that range, and the 1-LSB tracking integrator
   moves only about 0.3% in 100 ns. At ss with 0.8 GHz input the loop held without
   slips but its output phase still moved 6.5 ps over 16 input cycles and the jitter was
   22 ps. At tt with 1.2 GHz input the ring, preset at 4.811 GHz once settled, slipped
   one cycle in each window because injection pulled it below 4.8 GHz. Mended by
   tracking at the zero-correction point rather than at the centre of the lock range:
   the injection bench puts that point 0.06 to 0.11% from 4 f_in at tt, ss and ff, with
   the lock range -2.145% to +5.517% of it at 0.8 GHz at tt (schematic), and the loop
   presets there.

Injection came too late for a 100 ns run
   The reset synchroniser and INJ_DELAY take three ck_ref4 edges, 15 ns at 0.8 GHz, so
   a 10 ns settling time did not fit two 32-cycle windows in 100 ns. Reset is released
   at 0.2 ns, each window is preceded by 2.4 ns of settling, and the window itself
   carries the rest of the acquisition.

Ring preset 3.4% slow, loop slipped
   The first transistor loop at tt with 1.2 GHz input slipped three cycles in each
   window (4.39 GHz against 4.8 GHz) and never locked. Its tuning runs measured the
   ring between 0.5 and 1.5 ns, before the DAC output had settled, and read 4.80 GHz at
   a code that runs at 4.64 GHz once settled. The tuning runs now count periods after
   3 ns only (4.42 to 5.00 GHz over the DAC in band 27 at tt, settled).

Loop bench over its CPU budget
   One loop case at 1.2 GHz took 24.7 CPU minutes at 200 time steps a ring cycle with
   seven other simulations on the machine, and the tuning runs take about 8 minutes a
   case. With both cases and the other corners in parallel, CI would have passed its
   time limit. The largest time step is a hundredth of a ring cycle, half of what jitter
   figures need, so dj_pp_ps is coarse until the loop is made cheaper. The loop bench now
   runs at most two ngspice processes, starts every run at the logic's reset release,
   runs its reference cycles at 200 time steps a ring cycle, and prices each run before
   it starts; CI prints its CPU at each corner against the budget.

Repaired loop wandered before it locked
   In the loop bench at tt with 1.2 GHz input, preset at the detector's zero, the ck0
   phase against ck_in wandered from the start of injection until about 43 ns, the
   output swap toggled three times and the first window counted two slips. Cause: the
   logic's co-simulation holds every output low at the operating point (d_cosim sets
   its outputs to zero until the logic first runs), so ring_en was low there and the
   ring DAC's pbias sat at vdd. Fed by about 3 uA through its 200 fF of decoupling and
   the gates of the sources, pbias was still 0.47 V at 16 ns against its settled
   0.377 V, and the ring barely oscillated until about 14 ns while the tracking
   integrator acted on decisions of a stopped ring (hand run of the loop deck to 16 ns
   at tt, schematic). Fix: the loop deck starts the DAC's bias nodes at their values
   with ring_en high, read from the detector-zero runs at its corner, as after a
   start-up that the logic has waited out. The same presets then gave no slip in
   either window at 0.8 and 1.2 GHz and ck0 within 0.6 ps of its old phase plus the
   step (development run of the loop deck at tt, schematic). The DAC's own start-up
   time stays a figure for the sequencer's cold start.

Loop runs started near their lock point
   With the ring running from the start, the 0.8 GHz run at tt began 4.7% of a period
   from its settled phase, where the test asks for 30% or more. The loop bench now runs
   the loop deck up to injection once, reads the free-running ring's phase there, and
   delays the input so that the ring starts half a period (the other lock point) from
   its settled phase, which it reads from the detector-zero run nearest the zero. A run
   that still starts nearer than 30% is not counted as locked.

Phase dip after every eighth input cycle
   With the ring started biased, the loop at tt held without slips, but ck0 dipped by
   2.5 to 3 ps against its mean once every eight input cycles, at one skip parity, so
   the phase moved 2.5 to 3.2 ps over 16 cycles (limit 2). The detuning sweep put the
   detector's sign change at +1.55% and the least output jitter at +0.86%, so tracking
   held the ring 0.69% fast of the point where a skipped pulse costs nothing, and each
   skipped pulse left two ring periods of that error. Fix: an 11-fin gate load on the
   strobe path in ``bb_gate.sp`` delays the comparators' clock by 3.8 ps; the sweep then
   put the sign change at +0.866% against least jitter at +0.864%.

Preset 24 codes from the zero
   The three frozen runs of the zero search lay 0.5% slow, 1.25% fast and 3% fast of
   4 f_in, so the decision threshold, the midpoint between the largest late lead and the
   smallest early lead, was known only to within 10 ps (-4.65 ps, where the sweep shows
   about -6.3 ps). The loop was preset at DAC 533 where the zero lay near 509 and spent
   the first window slewing one code a strobe, which added a trend to the phase (2.12 ps
   over 16 cycles at 1.2 GHz, tt). The search now runs a second round of three frozen
   runs at its first estimate and 0.25% either side, and takes the threshold from all
   six runs and the slope from the fine round.

Zero search outside its coarse codes at ss
   At ss with 0.8 GHz input the three frozen runs at 0.5% slow, 1.25% fast and 3% fast
   of 4 f_in all decided early (leads -7.9, +5.5 and +17.7 ps), so the search had no
   bracket and the loop bench stopped (clean-clone run of ``.ci/run``). The frozen
   search also took two thirds of the loop bench's CPU time: six runs of 28 input
   cycles a case. It is replaced by an acquisition run of the loop itself: the logic
   starts at the code for 4 f_in with a DAC step of 64 codes that halves at every change
   of decision, and the zero is the mean of the last six codes, each one step from the
   one before. A run whose codes are still moving fails the bench.

Acquisition circled its zero at ss
   The first acquisition took its zero as the mean of its last codes once each lay one
   step from the one before. At ss with 1.2 GHz input the codes still swung 386 to 398
   after 22 decisions (first step 64 codes), because the detector answers a code change
   about five decisions late there, against about two at tt, so every halved step
   overshoots the zero by several steps (hand run of the loop bench). The zero is now
   the mean code over the last whole cycle round it, with steps of 8 codes or less, and
   the first step is 32 codes.

Frozen whole-top deck at ff found no operating point
   A development run of the whole top with static codes at ff, band 0, DAC 496 to 528,
   stopped on "Transient op failed" with both node shunts, where the loop deck with the
   logic at the same codes starts. The injection bench met it at ff and takes the first
   node shunt that runs, skips gmin stepping and retries a run that stops (see "Whole-top
   runs in band 0 at ff stopped").

Behavioural stand-ins slower than transistors
   The split of the specification gives the settling run to a behavioural oscillator.
   With the ring stages, bank, DAC and dividers replaced by the node-level stand-ins of
   ``benches/behavioural/``, the 0.8 GHz loop deck at tt had reached 3.2 ns after two to
   three minutes, where the transistor deck ran 12 ns in 110 s (hand runs of the same
   deck, one thread each; the stand-in run was stopped there). A settling run that
   saves time has to be the phase-domain model. The stand-ins were removed, since the
   loop bench runs the whole transistor loop of one case at every corner.

Jitter at ss and ff from the detector's alignment
   With the zero acquired at each corner, ten cycles started in lock gave 1.67 to 1.78
   ps of peak-to-peak jitter at tt, but 1.80 and 3.65 ps at ff and 6.32 and 6.09 ps at
   ss (clean-clone CI), and the whole loop held without a slip while ck0 moved 2.6 to
   3.9 ps over 16 cycles at ss and at ff with 0.8 GHz input (hand runs of ``make
   loop-whole``). The strobe path
   is a NOR, two inverters and a gate load, sized so that the comparators decide where
   an injected stage 1 crosses at tt; it does not track the converter between a ring
   node and the comparators over corners, so tracking holds the ring off the point where
   a skipped pulse costs nothing. Frozen runs of the whole top at ss with 1.2 GHz input
   (200 time steps a ring cycle, tracking off, gating on; development runs) confirm the
   direction: the peak-to-peak jitter falls from 7.87 ps at DAC 371 through 6.08 ps at
   the acquired zero (387) to 4.52 ps at 403, and the comparators decide early at 19 of
   the 20 strobes, so the least jitter lies more than 0.2% fast of the zero and the strobe
   comes late at ss. Not mended. The replica-injection detector is the fix (section
   1.8); it is built on its development line but has not landed.

Output phase ripples with the detector strobe
   At ss with 0.8 GHz input the loop held lock without slips, but the ck0 phase against
   the input rippled by about 6 ps with a period of four input cycles, the rate of the
   detector clock. Kickback from the two StrongARMs on stages 1 and 3 and the DAC
   dither both repeat at that rate. Mended: the comparators sample the dummy converters
   and never a ring node, and the kick bench at tt reads 0.000 ps (``make kick``, band
   24, DAC 540, schematic).

Slip count by edge counts
   Counting input and ring/4 edges in a window reads one slip when a steady edge sits
   at the window boundary and moves slightly. Slips are taken from the unwrapped phase
   of ring/4 against the input instead.

Runs started at reset release crept
   With the logic preset to inject from its reset release at 1 ns, and only the DAC's
   biases and vtop started at their running values, the injected ring's phase against
   the pulses crept by about 3 ps over a ten-cycle sign run at tt, and the reference
   cycles at 1.2 GHz read a mean output period 0.048% long. d_cosim holds every logic
   output low until the logic first runs, so ring_en and the DAC code were low for the
   first picoseconds and vtop fell below 0.35 V until 0.22 ns, and the rest of the clock
   core started from its operating point with the ring stopped (loop bench, integration
   runs at tt). The loop deck now starts the whole clock core from the running state of
   the tuning run nearest its code, and rst_n falls at 2 ps so that the logic runs once
   and drives its presets from the start; the reference cycles open two input cycles
   after injection starts. That still left about 15 ps in which ring_en and the band
   bits read low: the DAC's biases then took tens of nanoseconds to recover, and the open
   bank plates, discharged by the closed switches of band 0, recharged through their
   1 Mohm resistors with a time constant of about 5 ns, so vtop drifted 2.7 mV and the
   reference cycles at 1.2 GHz read a mean output period 0.040% long. The logic holds
   both constant in this revision, so the loop deck drives them from sources and leaves
   the logic's own outputs for them unconnected; the DAC code still comes from the logic.

Alternating skip parity leaves a dead band
   The skipped pulse alternates between the rising- and falling-edge pulses so that the
   loop would null the mean of both parities. In the model it does not: a spacing error
   between the two parities leaves a band of detuning in which the decisions simply
   alternate and the DAC holds wherever it entered. The band is about +/-0.1% for each
   picosecond of spacing error at tt (model, ``tests/test_model_analog.py``), so the
   0.7 ps of duty residual and doubler asymmetry in the jitter budget gives about
   +/-0.07% of detuning. Not mended. It is not in the jitter or drift budgets yet.

Jitter judged at a code that the loop does not hold
   The deterministic-jitter row took its figure from reference cycles started at the
   tuning deck's code for 4 f_in, and read 2.993 ps at ss, 0.007 ps inside the limit.
   The closed loop does not hold that code at ss. Tracking holds the ring at the strobe
   detector's zero, which the sign runs had already put 0.5% or more slow of 4 f_in
   there, and the bench never ran 1.2 GHz with 40% input or 0.8 GHz with 60%. The loop
   bench now runs each input frequency with its other input duty, and at ss 1.2 GHz
   with 40% input reads 3.361 ps at the code for 4 f_in (clean-clone CI, schematic).
   The first such run started on the 60% case's phases and fell to the other lock
   point, because the corrector moves the injection instants with its code, so each
   duty takes its phases from sign runs of its own.

   Two ways of finding the code where tracking holds the ring were tried, and neither
   is in sign-off. A tracking run from the sign run's preset 0.5% slow, with a first
   step of 8 codes, had not settled within its 15 strobes at ss: it fell past the zero
   and then climbed 4 codes a decision for some 20 codes, since the injected ring's
   phase answers a code change two to three decisions late (hand run). Bisected sign
   runs (``make loop-zero``) change direction at -0.341% of 4 f_in at tt, -0.974% at ss
   and -0.282% at ff at worst, where reference cycles with tracking on read 3.839,
   10.357 and 2.631 ps (clean-clone CI of the revision that ran the search at every
   corner). Each sign run is judged while the ring still pulls in from its start phase,
   so that code is not shown to be the loop's hold point, and with the search at every
   corner the loop bench took 89 minutes of wall time at tt in that CI run. Not mended.

1.6 Logic and co-simulation
===========================

vlnggen named the library after a .v source
   The build of the co-simulation library gave a bare ``.so`` for SystemVerilog
   sources, because vlnggen takes its output name from a ``.v`` file. The build in
   ``ilcm/cosim.py`` renames the file to ``ilcm_cosim.so``.

vlnggen returned 0 after a Verilator error
   A broken build looked like a good one. The build now lints with Verilator first and
   then checks the log and the output file.

Presets missing before the first clock
   rst_n is low from time zero, so Verilator saw no reset edge and the outputs read 0
   until the first ck_ref4 edge. The library is built with ``--x-initial-edge``.

Width warning on parameter overrides
   A ``-G`` value is 32 bits wide, and Verilator's lint stopped on a sized parameter.
   The parameters of ``ilcm_logic`` are ``int unsigned``.

Icarus reported an unknown on a wide concatenation
   Icarus 13 gives ``$isunknown`` as 1 for a concatenation wider than 32 bits even when
   every bit is known. The reset testbench gathers the outputs into one named vector
   first.

Offset trims stepped the wrong way
   The first sequencer raised the detector trim when bb_cross was low and the duty
   trim on a negative offset, while in the model a higher trim code takes out a
   positive offset. Both trims ran to an end code in every cold start of the logic
   bench. Both now step the model's way, and the cold-start cases check each trim
   against the offset that the parameters give.

Waiting for agreeing decisions kept the full dither
   The integrator's first answer to a DAC latency of D decisions moved the code only
   after D agreeing decisions. With a latency of three decisions in the model the code
   still swung over 7 codes (2D + 1), the same as with no wait. Tracking now holds the
   code for D - 1 decisions after each move, which gives 3 codes (4 codes peak to peak
   in the logic bench's case ``dac_latency``), and moves every decision again after 12 D
   agreeing decisions so that a drift of 1%/us is followed. The preset start of the
   co-simulation keeps the first rule, so the transistor loop runs as before.

Count monitor resolution
   The lock and loss-of-lock monitor counts ck_ring4, so it sees a slip only once the
   ring has gained or lost four ring cycles. A count read at a ck_ring4 edge can come
   out one high, so a slip is a running count error of two and loss of lock a window
   that is two counts off. Not mended, because a finer slip test would need a ring
   clock in the logic.

Band hop error under a 1%/us drift
   The logic bench's case ``drift_1pct_per_us`` read 0.530% free-running error against
   the 0.5% drift row, and the second hop landed -0.150% from the zero-correction point
   against 0.15% (model, typical parameters). The first hop took a step of 301 codes
   where 337 keeps the frequency, which left the ring 0.448% fast of the
   zero-correction point. The acquisition had measured the step between the found band
   and its neighbour at mid-scale and over the half of the DAC towards the target. In
   this run that was bands 19 and 20 on the lower half, while the hop went from band
   20 to 21 at the top. The second hop's figure held 0.109% of tracking lag at the hop
   and a learned step 3 codes large, read from two single codes after the hop and from
   the code at the hop itself, so it carried the dither.

   1. Learned step from two 64-decision sums of the code after the hop and a filter of
      the code before it, with the drift's slope taken out on both sides (hand runs of
      the drift case through the model runner, typed parameters): 0.530% and -0.070%
      at tt, learned step 334 codes against 337.
   2. Acquisition's step from fine counts (each 64-cycle window's reads summed, second
      half less first half, in sixteenths of a count) on the same counts: 0.945% at tt,
      step 270 codes. The fine counts were right to half a count, which showed that the
      step belonged to another band pair and another half of the DAC.
   3. Both neighbours of the kept band and both DAC ends counted, one step for each
      hop direction scaled to the half where the hop lands, and 16-cycle windows in the
      band search to pay for the two extra counts: 0.069% and -0.028% at tt (first hop
      335 codes against 337, learned 336), and every case of the logic bench met. The
      worst cold start at 0.8 GHz went from 3.53 to 3.565 us.

   At ss (0.621%, first hop 531 codes against 528) and ff (0.392%, second hop +0.179%
   from the zero-correction point) the hop errors are 3 to 7 codes, but tracking sits
   0.52% slow of 4 f_in at ss and 0.36% fast at ff before any hop. These offsets follow
   the detector's zero in the typed sets (-0.615% and +0.296%), so the drift row at ss
   is missed whatever the hop does. At ff the learned step of bands 10 and 11 (216
   codes) fell 7 codes short of the step of bands 11 and 12. At ss the case makes one
   hop only, because the ramp ends before a second. A new case ``drift_minus_1pct_per_us``
   drifts down across two hops: 0.145% and -0.022% at tt, 0.497% at ff, and 0.710% at
   ss, where the first hop down took 413 codes against 429 because a step over 384
   codes lands beyond mid-scale, in the half whose gain it does not use. Not mended at
   ss and ff, where the detector's zero sets the figure.

Duty tracking read one chop state twice
   The duty comparator decides at each ck_ref4 edge with the chop state that held
   before the edge, and the logic reads the decision at the next edge. Tracking set
   chop and read the very next decision as the chop-1 one, but that decision was taken
   in chop 0, so after the XOR every pair disagreed. The code never moved after the
   search and only the trim stepped, to an end code. The model took each decision after
   the edge with the new chop, so the logic bench could not see it, and no bench moved
   the input duty after the search. Since the code does not follow, a 1% change of
   input duty after the search stays in ck as duty error. The model now decides at the edge
   with the chop and trim held before it, and tracking reads its chop-1 decision two
   edges after setting chop. The logic bench's cases ``duty_step_up`` and
   ``duty_step_down`` step the input duty 2% after the search: before the fix the code
   stayed at 414 against 381 and 97 against 129 with the trim at 31 and 0, after it
   380 and 129 with the trim at 16 (model, typical parameters).

1.7 Measurement
===============

Repeated breakpoint rows
   ngspice writes a breakpoint twice with the same time, and the waveform reader
   rejected the file. It keeps the later of two rows with equal time and still rejects
   time that goes backwards.

Phase test on two time grids
   The first phase test built the delayed clock on another time grid, so the arrays
   differed in length. Each signal's crossings are now found on its own time array.

DAC step read on vtop overshoots
   A 32-code step from code 464 in band 20 at tt lifted vtop's period mean to 1.6 times
   its value 4 ns later, which it then approached over several nanoseconds, while the
   same step from code 485 in band 14 settled within 0.5 ns. The latency is read as the
   time to come within 10% of the value 4 ns after the step (3.11 and 0.48 ns), which
   stays inside one strobe period of 3.33 ns. The overshoot itself is not modelled.

Relock at the adjacent point counted as a slip
   The model counts ring cycles from a point a quarter cycle past its lock point, so a
   relock at the adjacent lock point below the old one reads as one cycle gained or
   lost. The model bench takes a single count with out_swap changed after the step as
   that relock and any other count as a slip.

Model step one pulse early
   The loop bench compares the ring's phase at ck_ring4 after the whole loop's 100 ps
   step with the model's analog part driven by the RTL's codes from the same run. A
   first comparison laid the model's ck_ref4 edges on rising input edges, so the model
   moved the falling edge just ahead of the step, one pulse before the transistor run
   did, and read 21.61% against 20 (loop bench, hand run at tt, on an earlier revision
   of the model). Where the step first moves a rising edge, the model's ck_ref4 edges
   now lie on falling edges with the duty and corrector code mirrored, so both runs
   move the same first pulse, and the loop bench reads 4.98% (hand run at tt). Both
   runs settle at the adjacent lock point, 56 ps from the old ring phase, within 3
   input cycles. The figure depends strongly on the curve, because the step leaves the
   ring 0.32 ring cycles from its lock point, near the curve's unstable zero: the same
   waveform compared with a curve characterised in a separate run (code 459 in place of
   485) read 40.8%. Met at tt, but with little margin against the curve's accuracy near
   that zero.

Model at the other lock point after the step at ff
   Hand runs of the loop bench on this revision (schematic against the model) read
   model_error_pct 8.50% at ss and 157.37% at ff. At ff the transistor ring takes the
   step to the adjacent lock point, its phase 156 ps (half a ring cycle) from the old
   one from the fourth input cycle on, while the model's ring returns to its old lock
   point (-0.1 ps). Both are relocks that the logic accepts, and out_swap keeps ck0's
   phase in each, but the ring phases that the figure compares differ by half a ring
   cycle. The step leaves the ring close to the curve's unstable zero, where a small
   error in the measured curve decides the lock point. Not mended. A comparison of
   ck0 after out_swap, or a curve measured more densely near that zero, are the next
   steps.

Model ring on the typed band law in the loop bench
   The loop bench characterises the model's curve and DAC latency only, so its band
   ends and bow kept the typed values, which come from ring bench hand runs of the ring
   before the 52k DAC reference and the larger bank. At the codes that the transistor
   run holds, the model's ring ran 3.2% slow at tt (3.099 GHz against 3.200 GHz on the
   tuning deck at band 13, DAC 467), 2.9% at ss and 3.1% at ff, beyond the curve's slow
   edge of -2.17%. It never locked, so its ck_ring4 phase walked about 40 ps an input
   cycle through the whole run, and the response read against its mean over the eight
   cycles before the step began at +132 ps. The characterisation now takes a band that
   the calling bench ran at both DAC ends from those runs, with the bow fitted to the
   codes run inside it, and the other bands keep the typed ends.

   The comparison was mended at the same time. The model's ck_ref4 periods had been
   laid from the step, which put its skipped pulses four pulses from the transistor
   run's, its pulses at the input crossings rather than 0.26 to 0.49 ns later, and its
   ck_ring4 divider on a seeded ring cycle (747 ps from the transistor run's at tt). The
   periods are now read from the pulses that bb_gate skipped in the transistor run, the
   step moves the model's pulses from the first one that follows a moved crossing, and
   the model's divider is set so that its ck_ring4 stands where the transistor run's
   stands before the step.

   With the band mended the model locks, and the step lands close to the unstable
   point of both runs (0.32 ring cycles at 3.2 GHz). At ff the straight lines between
   the curve's eight points ran up to 0.008 ring cycles above three more single-pulse
   runs between the two points around the unstable zero (hand runs on the clean-clone
   CI run's own curve decks at the quarter steps, schematic), which moved that zero
   1.8 ps nearer the lock point. At tt those runs lie within 0.0023 above the straight
   line, and at ss within 0.003 below it. The loop bench now adds those three runs to
   the curve of its model. The table gives model_error_pct recomputed from the
   clean-clone CI run's waveforms (schematic against the model), each column with the
   mends to its left.

   =======  ==================  ====================  ================  ===============
   Corner   As run (typed law)  Band from the tuning  Aligned periods   Eleven-point
                                                                        curve
   =======  ==================  ====================  ================  ===============
   tt       779.50%             157.55%               156.71%           156.71%
   ss       773.14%             158.61%               158.34%           158.34%
   ff       722.77%             44.93%                23.55%            1.60%
   =======  ==================  ====================  ================  ===============

   At ff both rings now move to the adjacent lock point within 1.6 ps of each other.
   At tt and ss the model's ring returns to its old lock point while the transistor
   ring moves on, so the responses differ by half a ring cycle. The transistor ring's
   lead (pulse centre against the rising crossing of stage 0's converter) starts 0.19,
   0.99 and 3.68 ps past its unstable point at tt, ss and ff and grows 2.5, 2.2 and 1.8
   times a pulse, while the model moves to the adjacent lock point only for steps of
   101.07, 103.23 and 97.65 ps. The model's unstable point therefore lies 1.3, 4.2 and
   1.3 ps further from its lock point than the transistor ring's, which at ff is still
   inside the step and at tt and ss is not. The same leads read the locked ring's
   correction directly, with the frame set by the lock point before the step: between
   leads of -0.224 and -0.19 ring cycles it runs 0.002 to 0.011 cycles below the
   eight-point curve, and from -0.16 on within 0.005 of it. Near its unstable zero the
   locked ring's correction is thus about 0.004 ring cycles more negative at tt than a
   single pulse on the free-running ring gives, which the per-pulse map does not hold.
   The single pulse's correction has settled by the next pulse: read 4 and 6 ring
   cycles after the pulse in place of 2, runs 5, 5.75 and 6 at tt move by 0.0007 at
   most (the CI run's curve decks run 2 ns longer, hand runs, schematic).

   Two further trials were not adopted. With the transistor run's own pulse spacing
   in the model (band and aligned periods) the figures read 157.15, 155.73 and
   157.01%, and ff also returns, so the spacing does not explain the gap. A smooth
   interpolation of the eight-point curve moved its unstable zero by 0.2 to 1.4 ps and
   brought ff to 3.05% (periodic spline) or 5.57% (monotone cubic), and left tt at
   156.62 and 156.59% and ss at 158.57 and 158.75%, but the measured runs between the
   points are the better mend. Not mended at tt and ss. A curve measured on the locked
   ring, with the pulse displaced from its lock point rather than placed on a
   free-running ring, is the next step.

Band law missed its points with doubled wires at ss
   The model bench at ss with every wire load doubled stopped in its characterisation,
   because the band law f = (a + b dac) / (1 + c n + d n^2) missed band 28 at DAC 512
   by -1.48% and band 14 by +1.46% against a limit of 1% (hand run at ss, wire 2,
   schematic). The doubled plate wire takes a larger share of the small bank
   capacitors, so the switched capacitance is no longer binary and the period is not a
   quadratic in n. The relative DAC span also falls from 0.139 at band 0 to 0.131 at
   band 31, where the law holds one span for every band. The law now solves the DAC-0
   period at each measured band and joins the bands by a monotone cubic in the log of
   the period, with the DAC span a line in the band fitted to the same points. The
   same run with the new law misses by 0.034% at most (band 29), and the tt run passes
   through its points to within 0.001%. Because every band with a point inside the
   DAC range now lies on its own straight line, dac_bow reads 0 (it read 0.049 at tt
   from the old law's misses).

   With the law passing, the bias run stopped next. At ss with doubled wires the ring
   DAC's current still moved 0.102% over the last 5 ns of the 80 ns run (time constant
   8.1 ns), so a bias run whose current still moves is now run once more to 160 ns.
   The bench then finishes at ss with doubled wires (hand run, model) with rj_ps 2.910,
   cold starts of 3.565 us at 0.8 GHz and 2.852 us at 1.0 GHz, and relocks within
   15.1 ns at those inputs. At 1.2 GHz the ring tops out at 4.667 GHz against 4.8 GHz,
   so the cold starts and relocks end in cal_fail and the drift run loses lock at
   45.3 us near the top of its ramp, which leaves those three figures unprinted. At tt
   the hand run reads 0.2561%, 3.245 us, 15.1 ns and 1.704 ps (model).

Relock read as a slip at ff
   In the clean-clone run of ``.ci/run`` after the model took its band from the
   calling bench's runs, the model bench at ff printed no relock_ns. The +100 ps step at
   0.8 GHz counted one cycle high in the period of the step and one low in the next,
   and the relock rule took any count after the step as a slip, although the ring
   was back within 0.7 ps of its old phase 5.3 ns after the step. The rule now takes
   only a net count as a slip, as the logic's own lock test does. Recomputed from that
   run's saved traces (model), the worst relock reads 15.1 ns at tt, ss and ff.

1.8 Replica detector
====================

The replica-injection detector of the architecture (section 1) was built on a
development line with the six-stage DAC: a replica and a free copy of stage 1 on stage
0 with stage 1's load, pulse_all from the doubler's one XOR output, and a four-input
StrongARM with a 5-bit trim. It has not landed, for the reasons in the last note.

Replica detector sampled 3 to 5 ps after the release
   With the strobe trim removed and the four-input comparator clocked through one
   inverter, the comparators sampled 5.0 and 3.2 ps after the replica's release (the two
   skip parities) in frozen runs at tt with 0.8 GHz input, where the copies' zero still
   moves with the sampling instant. An RC section of 6 kohm into gate capacitance behind
   the strobe NOR moved it to 13.2 and 11.5 ps. The same path gives 20.1 and 17.7 ps at
   ss and 9.5 and 8.4 ps at ff (short whole-top runs), because the gates of the strobe
   path and of the pulse driver spread with the corner while the pulse's own line
   spreads little. Not mended: the window is 10 to 20 ps at every corner.

Copies of stage 1 on the ring's DAC
   The replica, the free copy and their stage-2 inputs are four more stages on vtop,
   and the dummy stage inputs add gate load on every ring node. With the ring's DAC
   unchanged the top band at DAC 1023 fell to 4.11 GHz at tt and 3.30 GHz at ss (tuning
   deck, band 31). The six-stage DAC (section 1.1) restores it: 5.356 GHz at ss with a
   stand-in of the copies' load (ring bench).

Tuning points from snapshots at another code
   With the copies on vtop, tuning-deck points in band 28 at tt run from the snapshot of
   a point 10 codes away read within a few MHz of their start point, so seven codes read
   3.190 to 3.216 GHz out of order. The deck waits 1.5 ns after a code change, far less
   than the DAC then took to settle. The detector sweep reads its detunings from the code
   at the band's mean step instead.

vtop still settling in the frozen runs
   A frozen whole-top run starts from the tuning run at its own code, whose DAC had not
   settled: averaged over an input cycle, vtop rose 0.9 mV in the first 5 ns at DAC 479
   at tt, and it drifted 0.3 to 0.6 mV over the rest of the ss runs, against 1 mV
   between DAC 800 and 838 at ss. The detector sweep leaves out the strobes of the first
   12 ns and reads four strobes after them.

Replica detector's zero 0.11% below the least jitter at tt
   The frozen sweep at tt with 0.8 GHz input (``make detector-sweep`` on the development
   line, band 28, DAC 469 to 510, four strobes a code after the first 12 ns) put the
   copies' difference through zero at DAC 483.3 and the least ck0 jitter at DAC 491.1,
   0.113% apart, against 0.1%. The two skip parities read about 9 mV (1 ps) apart. A
   partial sweep at ss read its zero at least 0.39% below the least jitter; ff was not
   run. The copies' load differs from stage 1's in the comparator's input pfets and in
   the gate-only loads on the stage-2 copies' outputs, and the copies are read 12 ps
   after the release, before an injected stage regains its swing. Not mended.

Four-input comparator decided against the copies at 1.2 GHz
   In the loop bench's sign run at tt with 1.2 GHz input, preset 0.5% fast (band 29,
   DAC 666), the copies' difference read +29.6 and +22.9 mV at the comparator's sampling
   instant, yet the comparator decided late at every strobe, so the code rose where it
   had to fall; at 0.8 GHz its decisions followed the difference. At the sampling
   instant the free copy sat at -304 mV differential and the replica at -274 mV, far
   from their crossing, where both input pairs of the comparator are fully steered and
   its decision follows the pairs' imbalance rather than the difference between them
   (integration run of the loop bench with the detector and the six-stage DAC). A loop
   whose sign run fails is not locked, so the detector was not landed: the copies must
   be read near their crossing, or through a comparator that stays linear over the
   copies' swing. First attempt of the detector: 0.113% at tt.

Four-input comparator reset before it resolved
   The comparators' clock clk_bb is the doubler's marker gated by skip, 22.0 to 25.0 ps
   wide with 1.2 GHz input at tt, and the four-input comparator was reset before its
   outputs had resolved. Its set-reset latch then kept the decision before, so the
   frozen run at 0.5% fast (detector sweep at tt with 1.2 GHz input, band 29, DAC 667)
   decided late at all four strobes with the copies' difference at +15.9 to +22.4 mV,
   as the loop bench's sign run had. The copies' waveforms of that run were replayed
   into the comparator alone, with a differential offset added to the replica's inputs
   (hand runs at tt, schematic). The decision changed sign three to seven times over
   offsets of -60 to +60 mV, so it followed no threshold. At that instant the free copy
   sat at 323 and 31 mV and the replica at 302 and 31 mV, so the whole difference lay
   on the high nodes, where the pmos inputs conduct least.

   Second attempt. The comparator's clock buffer now pulls its clock up through
   12 kohm into the tail and reset gates, so the comparator evaluates for about 60 ps
   at tt whatever the strobe's width, and each pair of like nodes has its own tail
   (free_p with rep_p, rep_n with free_n). The load on the copies is unchanged. In the
   replay the decision then changed sign once, and a common-mode shift of the
   replica's inputs of -10 and +10 mV moved its threshold by 3.5 and 0 mV, against
   8.5 and 10.5 mV with the clock fix on the shared tail. The covering run (detector
   sweep at tt with 1.2 GHz input, codes 0.5% slow and fast, schematic) then decided
   late at all four strobes at -0.5% (difference -46.2 to -52.1 mV) and early at all
   four at +0.5% (+16.8 to +23.9 mV).

   The detector sweep at tt with 0.8 GHz input (``make detector-sweep``, band 20, DAC
   538 to 616 at -0.5 to +0.5%, schematic) decided late at every strobe below the code
   for 4 f_in and early at every strobe above it. At that code the two skip parities
   split (differences of -0.9 and +0.6 mV read late, +7.8 and +8.6 mV early), so the
   decision changed sign once, at 0.000%, against the least ck0 jitter at +0.056%
   (1.20 ps at 0.000%), 0.056% apart against 0.1%. The copies' difference itself
   crossed zero at -0.061%, 0.117% below the least jitter, so the comparator's own
   offset brought its zero nearer.

Replica detector's zero 0.18% below the least jitter at ss
   The detector sweep at ss with 0.8 GHz input (``make detector-sweep``, band 27, DAC
   581 to 665 at -0.5 to +0.5%, schematic), with the second attempt's comparator,
   decided late at every strobe at -0.5% and early at every strobe at +0.25 and +0.5%.
   Its decision changed sign once, at -0.084%, against the least ck0 jitter at +0.100%
   (1.36 ps at 0.000%), 0.184% apart against 0.1%. Three strobes with small positive
   differences (+0.25 and +1.24 mV at -0.25%, +5.78 mV at 0.000%) read late, so the
   comparator carries an offset of a few mV at ss. The copies' difference itself crossed
   zero at -0.198%, 0.298% below the least jitter. Read from the same runs at 4 to 28 ps
   after the replica's release, the difference crossed zero between -0.275% and
   -0.144%, so no sampling instant in that window brings the copies' zero within 0.1%
   (the comparators sample 19.0 and 16.6 ps after the release at ss). The gap lies in
   the copies, not in the comparator: their load differs from stage 1's in the
   gate-only loads on the stage-2 copies' outputs, and a trim stepped with injection
   off would set the decision onto the copies' zero. The third attempt (next note)
   mends the load.

   The same sweep at ff (band 8, DAC 504 to 580, schematic) decided with the sign of
   the difference at all 20 strobes and changed sign once, at -0.124%, against the
   least ck0 jitter at -0.026% (0.95 ps at 0.000%), 0.098% apart against 0.1%. The
   copies' difference crossed zero at -0.211%, 0.185% below the least jitter, and the
   comparators sampled 8.7 and 7.7 ps after the release, short of the 10 ps window.

Copies' load against stage 1's (third attempt)
   Short frozen runs at ss compared each copy with the ring. They are the second
   attempt's sweep decks at band 27, DAC 602, 623 and 644, cut to 9.4 ns so that they
   hold two skipped pulses, with every ring node and copy saved (hand runs,
   schematic). During a skipped pulse the free copy crossed zero 0.45 to 0.9 ps ahead
   of stage 1, and the stage-2 copies 0.8 to 0.9 ps ahead of stage 2. After an
   injected pulse the replica left its release within 0.1 ps of stage 1 and was
   0.45 ps ahead of it 19 ps later, so the free copy, whose delay the load sets, gained
   more than the replica, which the release pins. The load behind the lead was the
   comparator's input pfets. Each had taken the place of a dummy stage input's pfet,
   but it sits in reset until the strobe, with its drain held at vss and its tail
   off, and it carries far less gate capacitance than a pfet on vtop.

   The copies now carry what stage 1 carries, and the comparator's pfets come on top
   of it. Each copy node has both 12-fin dummy pfets, each stage-1 node carries a held
   copy of the comparator's input (its 6-fin pfet with the drain at vss, and a 4-fin
   tail pfet held off), and the stage-2 copies drive two real converters each, as
   stage 2 does, in place of gate-only nfets. Nothing on the ring samples or switches.
   In the same short runs the free copy and the replica then followed stage 1 within
   0.13 ps up to 19 ps after the release. The held copies slow the ring by about 1.2%
   at a given code (band 27 spans 2.919 to 3.313 GHz at ss, against 2.956 to
   3.350 GHz before).

   Two other mends were tried in short runs and dropped. A switching copy of the
   stage-3 input on each stage-2 copy lowered the ring's swing by 13 mV and pulled the
   ring out of lock at the code for 4 f_in, because the two extra stages draw on the
   ring DAC. The comparator moved onto the stage-2 copies, sampling 31.7 and 34.4 ps
   after the release through two more inverters in its clock, read -60 to -66 mV at
   0.000% and -34 to -41 mV at +0.253%, so its zero lay beyond +0.5%.

   The detector sweep at ss with 0.8 GHz input (its bench run by hand at the second
   attempt's five codes, band 27, DAC 684 to 768 at -0.5 to +0.5%, 45.6 CPU minutes,
   schematic) decided
   late at every strobe at -0.5 and -0.25%, late at three of four strobes at 0.000%,
   and early at every strobe at +0.25 and +0.5%. The decision changed sign once, at
   +0.084%, against the least ck0 jitter at +0.090% (1.34 ps at 0.000%), 0.006% apart
   against 0.1%, so the sweep passes at ss. The copies' difference itself crossed zero
   at -0.146%, 0.235% below the least jitter, against 0.298% in the second attempt, so
   the mended load moved the copies' zero by only 0.06%. The decision lands on the
   least jitter because the comparator read late at 0.000% with differences up to
   +9.5 mV (one skip parity) and early at +10.5 mV, an offset of about 10 mV that
   matches the copies' 10 mV at the least jitter. A trim stepped with injection off
   would remove that offset and move the decision back to the copies' zero, so the
   pass at ss does not rest on the detector's construction.

   With the comparator taken off the copies altogether (short runs at DAC 623 and
   644, the comparator on the stage-2 copies as above), the copies followed stage 1
   within 0.03 ps and their difference crossed zero at +0.13% at the release and
   +0.23% 19 ps after it. The comparator's presence therefore moves the copies' zero
   by some 0.4% at ss beyond what its load does. Each of its tails joins a free-copy
   node with a replica node (free_p with rep_p), so in reset the two copies are
   coupled through the tail, which the held copies on stage 1, each on its own tail,
   do not reproduce. This is the likely cause, and it is not shown.

   The same sweep at tt (band 21, DAC 339 to 415, 50.3 CPU minutes, schematic) decided
   late at every strobe at -0.5 and -0.25% and early at every strobe at +0.25 and
   +0.5%. At 0.000% the two skip parities split (differences of -1.8 and -2.9 mV read
   late, +6.0 and +6.9 mV early), so the decision changed sign once, at 0.000%,
   against the least ck0 jitter at +0.046% (1.25 ps at 0.000%), 0.046% apart against
   0.1% (0.056% in the second attempt). The copies' difference crossed zero at
   -0.031%, 0.077% below the least jitter, against 0.117% before. The third attempt
   was not run at ff.

1.9 Rows missed after their attempts
====================================

Each binding row that a run still misses is listed here with the attempts recorded
above, in order, and its best figure. Every figure is from a schematic run.

Lock at every corner and deterministic jitter at ss
   The loop locks at tt (clean-clone CI). Each attempt aimed at the detector's zero,
   which must sit at the point where a skipped pulse costs nothing.

   1. Zero acquired by the loop itself at each corner (section 1.5, "Acquisition
      circled its zero at ss"): runs started in lock at that zero gave 6.09 to 6.32 ps
      at ss and 1.80 to 3.65 ps at ff (clean-clone CI).
   2. Strobe path delayed by a gate load so that the decision's zero meets the least
      jitter (section 1.5, "Phase dip after every eighth input cycle"): it holds at tt
      only, because the strobe path does not track the converters over corners.
   3. Reference cycles and whole loop started at the tuning deck's code for 4 f_in at
      reset release (section 1.5, "Runs started at reset release crept"): at ss the sign
      run preset 0.5% slow fell and the 1.2 GHz reference cycles read 3.512 ps; at ff the
      whole loop's code rose one code a strobe from 496 to 512 over the whole run without
      settling, and ck0 moved 2.35 ps over the last 16 cycles after the step against 2
      (loop bench, clean-clone CI and a hand run at ff), so the zero of the present
      detector lies 0.26 to 0.5% fast of 4 f_in there.
   4. Replica detector, first, second and third attempts (section 1.8): 0.056% from the
      least jitter at tt, 0.184% at ss and 0.098% at ff with the second; with the third
      (the copies given stage 1's own load) 0.046% at tt and 0.006% at ss, but the pass
      at ss rests on a comparator offset of about 10 mV, while the copies' own zero lies
      0.235% below the least jitter and a trim stepped with injection off would move the
      decision onto it. Not landed.

   Best figures: locked and 1.788 ps at tt; 3.512 ps at ss; 1.733 ps at ff (hand run).
   On the ring with its start-up hold the reference cycles at the code for 4 f_in read
   2.013, 2.993 and 1.663 ps (clean-clone CI), but the loop does not hold that code at
   ss, and 1.2 GHz with 40% input reads 3.361 ps there (section 1.5, "Jitter judged at
   a code that the loop does not hold"), so deterministic jitter is missed at ss, as
   lock is. The best figure where the loop holds the ring at ss is the 6.09 ps of the
   acquired zero.
   The next step is the comparator's coupling of the two copies through its tails
   (section 1.8), then the landing of the replica detector with the six-stage DAC.

Quadrature and duty
   1. Output path centred on the lane load and the converter judged at the running vtop
      (section 1.3): 5.561 deg at tt in the clean-clone CI of the revision before.
   2. Worst seeds split into the ring's and the converters' shares (``make
      outputs-split``): the ring's share is the larger on two of three seeds.
   3. Stronger keepers in every ring stage (section 1.3, "Quadrature at tt: third
      attempt"): the worst seed read -6.701 deg; not kept.

   At ss every injected cycle leaves quadrature by about -7 deg and duty by -1.8%
   without mismatch, and three attempts on the injector, the pulse and the keepers
   (section 1.3) did not take it out, so the outputs bench reads 15.824 deg and 5.011%
   at ss (seed 1), and 5.777 deg at ff (seed 6). Best figures: 5.487 deg at tt; duty met
   at tt and ff.

Drift
   1. First attempt, the model with the RTL on parameters characterised in the same
      bench run (model bench, hand run at tt): drift_error_pct reads 0.5808 against
      0.5 over the ramp from 0.8 to 1.2 GHz and back at 1%/us, with 17 band hops and
      lock held throughout. The largest error comes at the first hop down (band 23 to
      22 at 1.092 GHz), whose code lands the ring 0.58% fast, and the first hop up
      (band 14 to 15) lands it 0.39% fast. Between hops the error has a median of
      0.12%. A hop takes its code from the band step, and the band law behind the
      model's ring misses its measured points by up to 0.35% at tt (band 28 at
      mid-scale), which is of the size of the miss.
   2. Second attempt, steps from both neighbours and both DAC ends in the acquisition
      (same bench run): 0.5033%. Every later figure of this note comes from hand runs
      of the model runner (model) on the parameters that run characterised, or on
      the typical sets where so named, and the first reproduced 0.5033%. Every hop up took the step learned at
      the hop before it, one band pair lower, and the step grows by 9 to 16 codes a
      band, so each landed 10 to 16 codes (about 0.15%) fast. The first hop down
      (band 23 to 22 at 57.0 us) took the step learned at the top end of the DAC,
      360 codes, where the bottom end needs 330 because the lower half has the larger
      fractional gain, so it landed 0.375% fast.
   3. Step per direction extrapolated by the growth between the last two learned
      steps, and the first hop of a turn scaled by the ratio of the two halves' gains
      (model runner, characterised tt parameters): 0.2427%. With the typical tt set
      it read 0.841%, because the bank's binary weights make the step uneven from
      one band pair to the next (256 to 287 codes between neighbours), and the
      extrapolation doubled that. Not kept.
   4. Steps learned per band pair, with no extrapolation, and a pair already
      crossed one way crossed the other way at its own step through the same ratio:
      0.2714% (characterised tt), 0.505%, 0.979% and 0.637% (typical tt, ss, ff). At ss
      the steps exceed 384 codes and cross mid-scale, where one ratio no longer holds.
   5. As 4, with the learning sums moved 128 decisions later: 0.2727%, 0.574%,
      1.010% and 0.675% (characterised tt, typical tt, ss, ff). Not kept.
   6. As 4, with the step turned through each half in turn (the half at the hop's
      start end first, the rest at the other half's gain): 0.2701% on the
      characterised tt parameters, 0.561% (typical tt), 0.746% (typical ss) and
      0.637% (typical ff), against 0.694%, 0.615% and 0.637% before. The hops down
      now land 2 to 6 codes fast. The hops up still land 12 to 16 codes fast at tt
      because each enters a band pair not yet crossed, and at typical tt up to 40
      codes either way, because of the uneven steps. At ss the first hop down lands
      20 codes short after the step learned at the hop up read 25 codes low, and
      tracking already sits 0.52% slow there. Kept. The drift row is met on the
      characterised tt parameters and not mended in the typical sets.

Model bench CPU
   The model bench's characterisation took 5.10 CPU minutes in a hand run of its own at
   tt, where its seven tuning points are priced at 2.0 CPU minutes, the curve's nine
   runs at 1.25 and the DAC step and bias runs at 0.74. With the random-jitter estimate
   and the scenarios of the model with the RTL, which take under a minute, the bench
   reads 7.82 CPU minutes against 6 in its hand run at tt. Not mended.

1.10 Random-jitter estimate
===========================

Corrector skew cells over their share of random jitter
   The random-jitter estimate (hand runs of ``model/noise.py`` at tt, ss and ff,
   schematic, an estimate from the ring's ISF and ``.noise``) puts rj_ps at 1.915 ps
   at tt, 2.568 ps at ss and 1.586 ps at ff, inside the specification's 4 ps and its
   3 ps stretch, but the corrector's part alone is 1.81 ps at tt and 2.46 ps at ss
   (1.50 ps at ff) against the 1.5 ps that the architecture gives the corrector and
   doubler together. Each skew cell's RC node (340 kohm into about 1 fF) holds about
   2 mV rms of kT/C noise on a ramp of about 1.2 mV/ps, so each cell adds 1.2 to
   1.5 ps to every edge at tt. The same time constant from a quarter of the
   resistance and four times the capacitance would halve each cell's jitter.
   Not mended.

ISF from a ring started too soon after rest
   A kicked run started 2.5 ns after the ring left rest read Gamma's rms 57% high at
   tt, because the ring's period crept 0.38% over the run and the crossing fit took
   the creep for kicks. The restarted deck still creeps about 0.1% over 18 ns without
   kicks after a settle of 4 ns. The state is now carried on for 10 ns before the bias
   and kicked runs, the kicks visit the cycle's phases out of order, the fit takes out
   a drift in time squared, and a run whose period creeps more than 0.3% fails. The
   kicked runs of the estimate crept 0.12 to 0.20%.

1.11 Physical flow of the logic
===============================

The figures of this section come from runs of the flow bench (``benches/flow.py``) and
from hand runs of the same ORFS settings on their intermediate databases, all
single-threaded.

Hop-step paths miss setup at the slow corner
   The flow bench's run in ``build/runs/flow`` reads -2.936 ns of setup
   slack at the slow corner, at dac[9], while ck_ring4 and pclk pass and every path
   passes at the fast corner (+0.097 ns at dac[9]). The worst paths run from bb_cross
   and bb_polarity through the step, the hop test and ``turned()``, whose two
   multipliers in series scale a learned band step through the gains of the DAC
   halves, into dac_code, band_code and code_filter in the same ck_ref4 cycle. The
   paths from the hop sums through hop_learned and ``turned()`` into pair_step and
   the hop steps are of the same kind. The synthesised netlist already read -2.603 ns
   with ideal clocks. In a hand run with the flow's full repair and timing-driven
   placement, repair gained 0.26 ns in 73 s in the floorplan and 0.14 ns in 158 s
   after the tree, which left -2.172 ns there. Not mended. The steps can be computed a
   cycle ahead, with hop_step_up and hop_step_down registered and the learned step
   turned over further cycles before hop_pending clears, or one multiplier can run in
   sequence, as the divider of the gain ratios does.

   Mended since. The hop steps up and down are registered and set again after each
   hop, once the learned step and the new band's step down are turned, and no hop is
   taken until they are in. One shared multiplier, a multiplier bit a cycle, forms the
   turns, the acquisition's band-step products and the gain ratio's scaling, so no
   ck_ref4 path holds a multiplier (logic, sections 1.1 and 1.2). Every function keeps
   its results bit for bit. The logic bench passes its 38 cases with no unknown output
   after reset, the drift cases read the same figures as before, and the co-simulated
   preset start matches the earlier revision output for output. The flow bench's run
   in ``build/runs/flow2`` reads +0.103 ns of setup slack at the slow corner, at the
   Gray counter's synchroniser in ck_ref4, +0.019 ns of hold slack at the fast corner
   and 0 violations.

Flow run time over its budget
   The flow bench's run took 42.2 CPU minutes against 10. The synthesised netlist
   holds 16,061 cells (1,157 full and 1,155 half adders among them), 17,695 after
   placement with 761 taps. Detailed routing took 30.6 minutes (seven iterations,
   3,141 violations after the first and none after the seventh), and pin access took
   227 to 267 s in global routing. Detailed routing first repeated that pin access
   (229 s) and now reuses it. A denser floorplan (65% utilisation, placement density
   0.80, hand run to pin access) made pin access slower, 275 s against 233 s, so the
   floorplan was kept. Repair without gain on the hop-step paths (73 s in the
   floorplan, 158 s after the tree) and timing-driven placement (35 s) were cut.
   Not mended: the bench stays over its budget until the netlist shrinks.

   With the multipliers shared the synthesised netlist holds 9,826 cells (248 full
   and 607 half adders), and the run in ``build/runs/flow2`` took 29.1 CPU minutes, of
   which detailed routing took 22.2 (four iterations, 1,494 violations after the
   first) and global routing 3.4. The cell count fell by 39% and the routing time
   by 27%, so the time per routing iteration does not follow the cell count
   closely. Still missed.

Activity propagated through the adders
   With OpenSTA's default activity, propagated from the inputs, the synthesised
   netlist read 25.8 mW at the typical corner, 97.9% of it combinational, because the
   density grows through the adders' XOR trees where no vector would drive it. With
   every net toggling in one cycle of ten of its own clock it read 2.05 mW. The flow
   bench sets the latter.

Fault on the synchronisers' exceptions
   The first slip considered for the layout's fault, the synchronisers' first flops
   left out of the exceptions, cannot show in the flow's figures, because the
   asynchronous clock groups already remove every path between the three clocks. It
   was not run. The planted fault writes ck_ring4's period in ns instead.
