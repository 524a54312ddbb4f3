.. ----------------------------------------------------------------------------
.. random_jitter.rst   Random-jitter estimate of the clock outputs
.. ----------------------------------------------------------------------------

=========================
1. Random-jitter estimate
=========================

ngspice has no periodic noise analysis and its devices are silent in transient, so the
random jitter of ILCM4 is an estimate from simulated sensitivities and device noise. It
is never taken from a noiseless run. The ring's impulse sensitivity function (ISF) comes
from small charge kicks in one transient, and the noise of every source comes from
``.noise`` with the circuit frozen at bias points read from a transient. The phase
noise of each source is shaped by injection and integrated from 10 kHz to 500 MHz into
rj_ps, the rms jitter of ck0. ``model.noise.rj_estimate`` gives the figure with each
source's share, and ``make rj`` runs it by hand at one corner.

1.1 Ring sensitivity
====================

The ring deck with every load that the ring carries in the top (converters, output swap,
lane loads, ring divider and detector, injection off) is tuned to 4 f_in, with the band
and code from the corner's parameters or from a short tuning run. The running state is
carried on for 10 ns, and a bias run of a little over one cycle from there writes every
node. A second run from the same state puts triangular charge kicks into s2p and reads
the phase after each kick from the zero crossings of stages 0 and 2. They are fitted
with one period for the whole run, a drift of the crossings in time squared, and one
offset for each interval between kicks. Gamma is the phase advance per coulomb. The
kicks are placed against the bias run's crossings so that they cover one cycle in steps
of 1/20, visited 7/20 of a cycle apart rather than in order, so that what the drift term
leaves of a creeping period does not become a slope of Gamma over the cycle. The
restarted ring deck creeps by about 0.1% in period over 18 ns even without kicks, after
a settle of 4 ns (tt, hand run). The last kick carries twice the charge at the phase of
the first, and Gamma from it must agree with the others within 20% of the largest, so
the kicks are linear. A run whose period creeps more than 0.3% from the free cycles
before the first kick to those after the last fails. A run started 2.5 ns after rest
crept 0.38% and, fitted without the drift term, read Gamma's rms 57% high at tt.

The table gives the settings of the kicked run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Setting
     - Value
     - Reason
   * - Kicks
     - 20, then one of twice the charge
     - one a 1/20 step of phase, 7/20 of a cycle apart
   * - Charge a kick
     - 150 aC
     - about 4% of the node's charge swing, and a phase step ten times the fit residual
   * - Kick width
     - 2 ps
     - short against the 300 ps ring cycle
   * - Ring cycles between kicks
     - 3.35
     - crossings in the first cycle after a kick are not fitted
   * - Time steps a ring cycle
     - 80
     - 2.8 CPU minutes for the kicked run at 3.2 GHz

Every ring node carries the same load, so the ISF and the noise of s2p stand for all
eight nodes, and their contributions add in power.

1.2 Device noise
================

Every node of the deck is held by a voltage source at its value at one instant, and the
node of interest is held through a 0 V source whose current a noiseless transresistance
reads. ``.noise`` on that output gives the short-circuit noise current into the node,
which is fitted as a white part plus a flicker part over 1 kHz to 1 GHz. The current
through the hold source is the node's charging current at that instant, and a second
operating point 2 mV higher gives the node's own conductance. KLU breaks ``.noise``, so
these decks keep the default solver.

The ring's noise is taken at 12 points of one cycle of the bias run. Its white part
enters through the rms of Gamma weighted by the noise at each phase, its flicker part
through their mean, which is why the large DC part of Gamma matters for close-in noise.

The input path (receiver, the three skew cells and the outputs of dcc_skew, the
doubler's delay lines, XOR, gate and pulse driver, with the corrector's detector, the
reference divider and the ring's injector gate as loads) runs for four input periods at
0.8 GHz from a 50 ohm source with 30 ps edges. The converter and output swap of ck0
are read from the ring's bias run. For each node on the path of an edge, held at its
crossing, a charge put on the node moves the crossing by the charge over the charging
current, and decays with the node's own time constant over the time since the node left
its rail. For an RC node this is kT/C over the slope squared. Each edge's white variance
is spread evenly up to half its edge rate.

1.3 Injection shaping and integration
=====================================

Each injected pulse removes a share beta of the ring's phase error, so the ring's own
noise reaches the output through the per-pulse map's high-pass and the pulse timing
through its low-pass. Both come from the model's injection transfer functions, taken
once a pulse (f_p = 2 f_in) because the map sampled once a ck_ref4 period has its
Nyquist frequency below 500 MHz. Beta is the slope of the corner's phase-response curve
at its restoring zero, 0.80 to 0.83 at 0.8 GHz input, and 0.8 where no parameters are
given. The converters add at the output without shaping. The estimate is made at
0.8 GHz input, the longest ring cycle and the lowest pulse rate.

1.4 Results
===========

The table gives the estimate at each corner from hand runs of ``model/noise.py`` through
``tools/run_bench.py`` (``make rj``), with the corner's typed parameters for the band,
code and beta, on the schematic. Every rj_ps figure is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - Ring at 4 f_in (GHz), band, code
     - 3.2032, 14, 480
     - 3.2067, 22, 491
     - 3.2099, 0, 512
   * - Gamma of s2p, rms and DC (1e14 rad/C)
     - 0.995, 0.475
     - 1.256, 0.504
     - 0.749, 0.377
   * - Doubled kick against the others, period creep (%)
     - +9.1, 0.15
     - +9.3, 0.20
     - +13.1, 0.12
   * - Free-running ring L(f) at 1 MHz (dBc/Hz)
     - -80.5
     - -79.3
     - -81.8
   * - Pulse jitter after a rising and a falling input edge (ps rms)
     - 2.46, 2.72
     - 3.28, 3.62
     - 1.99, 2.04
   * - Converter and output swap jitter of a ck0 edge (ps rms)
     - 0.146
     - 0.199
     - 0.115
   * - Beta at 0.8 GHz input
     - 0.80
     - 0.84
     - 0.91
   * - rj_ps, 10 kHz to 500 MHz (estimate)
     - 1.915
     - 2.568
     - 1.586
   * - Share: ring white, ring flicker (%)
     - 9.65, 0.02
     - 7.07, 0.01
     - 9.20, 0.02
   * - Share: corrector, doubler, converters (%)
     - 89.57, 0.58, 0.18
     - 92.06, 0.68, 0.19
     - 89.97, 0.64, 0.16
   * - CPU minutes
     - 3.43
     - 3.49
     - 3.44

The specification's limit is 4 ps (3 ps stretch), and the architecture's target is
2.5 ps, split as 1.5 ps for the ring after injection, 1.5 ps for the corrector and
doubler and 1.0 ps for the converters. The ring's part is 0.60, 0.68 and 0.48 ps at tt,
ss and ff, and the converters' 0.08, 0.11 and 0.06 ps. The corrector's part is 1.81,
2.46 and 1.50 ps, above its share at tt and ss. Each of the skew cells' RC nodes
(340 kohm into about 1 fF) carries about 2 mV of kT/C noise on a ramp of about
1.2 mV/ps, so each cell adds 1.2 to 1.5 ps to every edge at tt (design failures,
section 1.10). Runs with a settle of 4 ns in place of 10 ns gave 1.919, 2.572 and
1.588 ps, and a repeat of that tt run gave 1.919 ps again.

.. image:: plots/phase_noise_tt.png

The plot is made by ``tools/plot_phase_noise.py`` (``make phase-noise``) from the
estimate that the model bench left at tt in the clean-clone CI run on the ring with its
start-up hold (1.941 ps), not from the tt run of the table, which ran on the ring before
the hold.

1.5 Not counted
===============

The following are left out of the estimate:

* the ring DAC's noise on vtop, which is held in every ring deck, and which injection
  high-passes as it does the ring's own noise,
* the injector's channel noise while it conducts,
* the skipped pulse, one in eight, which lengthens the free-running interval once,
* induced gate noise, and noise correlated between the nodes of one stage.
