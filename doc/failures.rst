.. ----------------------------------------------------------------------------
.. failures.rst   Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

====================
1. Design failures
====================

Each note gives what failed, its cause and the fix. They are kept in the order in
which they were met.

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

1.2 Injection path and dividers
===============================

Pulse width spread with the corners
   An inverter delay line spread 1.77 to 1 from ss to ff, too wide for 45 to 70 ps. The
   delay comes from a resistor into gate capacitance, which spreads about 1.16 to 1.

Divider lost its state at ss and 100 C
   An all-slvt TSPC divider divided by 2 below 0.4 GHz at ss and 100 C through
   leakage. Both stages use lvt devices.

Detector clock 7 ps late
   Three inverters from the delay line to bb_gate put clk_bb 7.3 ps after the pulse
   centre. tap_mid is taken from one inverter on the first RC node.

1.3 Comparators and converters
==============================

Comparator stuck at 1 mV
   A NAND latch directly on the StrongARM outputs loaded them by its state. Inverter
   buffers with a NOR latch behind them replaced it.

Converter mismatch took most of the quadrature budget
   With 2-fin inputs, converter mismatch alone gave 2.1% duty and 4.2 degrees of
   quadrature error. The inputs and mirror are 8 fins, and the rising output edge is
   taken through the direct input device.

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
   dac0. It happens with and without ``xtrtol``. Not mended yet.

Lock point at the edge of the lock range
   The shorting injector pulls the ring below its free-running frequency, so the lock
   range lies mostly below it (locking runs at tt held at -1% and -4% detuning and
   failed at +2%). The loop bench presets the ring exactly at four times the input,
   which puts it near the upper edge of that range, and the 1-LSB tracking integrator
   moves only about 0.3% in 100 ns. At ss with 0.8 GHz input the loop held without
   slips but its output phase still moved 6.5 ps over 16 input cycles and the jitter was
   22 ps. At tt with 1.2 GHz input the ring, preset at 4.811 GHz once settled, slipped
   one cycle in each window because injection pulled it below 4.8 GHz. Not fixed yet:
   the preset must aim at the centre of the measured lock range.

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
   figures need, so dj_pp_ps is coarse until the loop is made cheaper.

Output phase ripples with the detector strobe
   At ss with 0.8 GHz input the loop held lock without slips, but the ck0 phase against
   the input rippled by about 6 ps with a period of four input cycles, the rate of the
   detector clock. Kickback from the two StrongARMs on stages 1 and 3 and the DAC
   dither both repeat at that rate. Not mended yet.

Slip count by edge counts
   Counting input and ring/4 edges in a window reads one slip when a steady edge sits
   at the window boundary and moves slightly. Slips are taken from the unwrapped phase
   of ring/4 against the input instead.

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

1.7 Measurement
===============

Repeated breakpoint rows
   ngspice writes a breakpoint twice with the same time, and the waveform reader
   rejected the file. It keeps the later of two rows with equal time and still rejects
   time that goes backwards.

Phase test on two time grids
   The first phase test built the delayed clock on another time grid, so the arrays
   differed in length. Each signal's crossings are now found on its own time array.
