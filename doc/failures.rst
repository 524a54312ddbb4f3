.. ----------------------------------------------------------------------------
.. failures.rst   Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

====================
1. Design failures
====================

Each note gives what failed, its cause and the fix. They are kept in the order in
which they were met.

1.1 Logic and co-simulation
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

1.2 Measurement
===============

Phase test on two time grids
   The first phase test built the delayed clock on another time grid, so the arrays
   differed in length. Each signal's crossings are now found on its own time array.
