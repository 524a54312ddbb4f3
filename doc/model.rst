.. ----------------------------------------------------------------------------
.. model.rst   Phase-domain model of ILCM4
.. ----------------------------------------------------------------------------

=====================
1. Phase-domain model
=====================

The model (``model/``) describes the injected ring once per pulse. Between two pulses
the free-running ring runs N = 2 ring cycles, and each pulse shifts its phase by the
measured phase-response curve g:

    phi[n+1] = phi[n] + 2 pi N (f_free / f_target - 1) - g(phi[n])

with f_target = 4 f_in. The shorting injector pulls the ring toward a crossing every half
ring cycle, so g repeats every half cycle and the map holds both lock points. Near its
zero, g(phi) = beta phi, and the phase error falls by (1 - beta) a pulse. The curve is
far from a sine, so the model uses the measured points, linear between them, and takes
the lock range from the curve's extremes with one pulse in eight skipped. Pulses come
from both input edges, so the input duty after the corrector and the doubler's
asymmetry give the two parities unequal spacing. The skipped pulse alternates between
the parities, 9 and 7 pulses apart, as ``bb_gate`` does.

The tracking loop is a bang-bang integrator at f_in/4. At the skipped pulse the
detector compares the free-running ring with where the pulse would have been, with its
zero, offset and trim, and the logic moves the DAC one code a decision after the DAC's
measured latency. The ring's free-running frequency runs between two ends in each
band, with a linear and a quadratic term in the DAC code. The ends come from a band
law fitted to measured tuning points. Its DAC-0 period passes through every measured
band and follows a monotone cubic in the log of the period between them, and its
relative DAC span is a line in the band.

1.1 Parameters
==============

Every parameter is measured at the model's corner. ``ilcm/characterise.py`` runs the
transistor decks through the corner's header and netlist, and the model bench and the
loop bench both call it, so the model and the transistor loop read one set of measured
parameters. The table lists what it measures.

============================= ================================================ ===============
Parameter                     Run                                              CPU at tt
============================= ================================================ ===============
band law                      tuning deck at 7 band and code points            about 2 min
phase-response curve          8 single-pulse runs of the whole top at 1.0 GHz  about 1.3 min
DAC latency                   32-code step on the ring deck                    about 0.5 min
ring bias after ring_en       bias deck from ring_en                           about 0.3 min
corrector step                skew stage code search                           under 0.5 min
============================= ================================================ ===============

The loop bench measures the curve and the DAC latency only. Its own tuning runs give
the band that its whole loop runs in at both DAC ends and at codes inside, and that
band takes those ends with the bow fitted to the codes inside, so the model's ring runs
at the transistor ring's frequency at the codes of the comparison. The other bands keep
their typed ends there. Its curve holds three more single-pulse runs, evenly between the
two runs that the curve's unstable zero lies between, because its 100 ps step lands
there.

The detector's zero, offset and trim step and the duty comparator's offset and trim
step are not measured on transistors yet. They keep the values of ``Params.typed``,
which are typed from recorded runs of the present strobe detector, and each names its
run. ``make model-params`` writes ``tests/cases/model_params_tt.json`` from the
characterisation at tt.

1.2 Transfer functions
======================

Each pulse takes beta of the phase error out, so the input phase reaches the output
through a first-order low-pass at the pulse rate (2 f_in), and the ring's own phase
noise through the complementary high-pass. ``model/transfer.py`` gives both with
python-control, the tracking loop's linearised response, and the shaping that
``model/noise.py`` applies to each noise source. The table gives beta and the input
low-pass's corner from the curves typed from the injection bench's hand runs at tt.

============== ======= ==========================
Input          beta    Corner of the low-pass
============== ======= ==========================
0.8 GHz        0.803   575 MHz
1.2 GHz        0.656   453 MHz
============== ======= ==========================

1.3 Fit to Adler's relation
===========================

Adler's relation, delta-omega = (omega0 / 2Q)(I_inj,2 / I_osc), is the fit. The
injected second-harmonic current against the stage current comes from the injection
bench's locking runs 15% inside each edge of the lock range (``tools/injector_current.py``,
0.8 GHz input, hand runs, schematic). The table gives the fitted Q from the measured
lock range and the mean current ratio of both edges.

======= ============ ============ ======= =========
Corner  Slow edge    Fast edge    Mean    Fitted Q
======= ============ ============ ======= =========
tt      0.0612       0.1836       0.122   1.65
ss      0.0727       0.1971       0.135   1.76
ff      0.0606       0.1777       0.119   1.62
======= ============ ============ ======= =========

The measured range departs from Adler's in its shape more than in its width. About 72%
of it lies on the fast side, where Adler's relation puts half, and its width is 0.94 to
0.95 of the range of a sine with the curve's first harmonic. Each side fitted on its own
gives a Q of 1.46 (slow) and 1.70 (fast) at tt.

1.4 The model with the logic
============================

The model's analog part (``model/analog.py``) advances one ck_ref4 period at a time and
returns the comparator decisions, the ck_ring4 edges and the ring's free-running
frequency to the RTL, which runs unchanged under cocotb on Verilator
(``model/rtl_loop.py``, ``model/runner.py``). The model never re-implements the logic.
The logic bench runs its cases this way on the typed tt parameters (``doc/logic.rst``),
and the model bench on the parameters it has just characterised.

The model bench prints four figures. drift_error_pct is the largest error of the
free-running ring from 4 f_in while lock holds, over a ramp from 0.8 to 1.2 GHz and back
at 1%/us, band hops included. cold_start_us is the time from reset release to lock,
worst of eight ring start phases at 0.8, 1.0 and 1.2 GHz. relock_ns is the time after
a +100 or -100 ps input step until ck0's phase error against the input stays within 5
ps of its value before the step with no slip, worst of the three inputs. rj_ps is the random-jitter estimate of
``doc/random_jitter.rst``. The loop bench runs the model on its whole transistor loop's
100 ps step, with the RTL's codes read from the transistor run, and prints
model_error_pct, the largest difference between the two ring phases at ck_ring4 over the
24 input cycles after the step, as a share of the step. The model's ck_ref4 periods are
read from the pulses that bb_gate skipped in the transistor run, its step moves the
pulses from the first one that follows a moved input crossing, and its ring divider is
set so that ck_ring4 stands where the transistor run's stands before the step.

The figure below shows a cold start at 0.8 GHz through the RTL on the typed tt
parameters (``make lock-plot``, model). The band search and the neighbour count keep
band 13 at 1.1 us. The counts at DAC codes 128 and 896 and of band 14 at mid-scale
follow, and the calculated code 503 puts the ring 0.74% fast of 4 f_in at 2.66 us.
Injection starts at 2.92 us, once the duty leg has finished both of its searches, and
tracking takes the DAC down to 457, 0.09% fast of 4 f_in, where lock is declared 3.565
us after reset release. All eight ring start phases lock at the same time.

.. figure:: plots/lock_transient_tt.png

   Cold start at 0.8 GHz: band, DAC code, duty code, free-running frequency against
   4 f_in and the lock and injection flags against time (``make lock-plot``, model on
   the typed tt parameters of ``make model-params``).

1.5 Limits of the model
=======================

A bang-bang detector whose skipped pulse alternates parity does not null the mean of the
two parities. A spacing error between the rising- and falling-edge pulses leaves a band
in which the decisions simply alternate and the DAC holds wherever it entered. The band
is about +/-0.1% of detuning for each picosecond of spacing error at tt (model), so the
0.7 ps of the jitter budget gives about +/-0.07%.

The model applies each pulse's whole shift at the pulse, while the curve is read two
ring cycles after it. A 100 ps step leaves the ring about 0.32 ring cycles from its lock
point, near the curve's unstable zero, so model_error_pct depends strongly on the
curve there. The same transistor waveform compared with a curve measured in a separate
run read 40.8% (loop bench, hand run at tt). In the clean-clone CI run the step left
the transistor ring 0.2 ps (tt), 1.0 ps (ss) and 3.7 ps (ff) past its unstable point,
while the model's unstable point lies 1.3, 4.2 and 1.3 ps further out with the
eleven-point curve (schematic against the model). Near that point the locked ring takes
a correction about 0.004 ring cycles more negative at tt than a single pulse on the
free-running ring, and the per-pulse map, which holds no memory from one pulse to the
next, cannot show it.
