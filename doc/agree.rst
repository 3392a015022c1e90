Model agreement
===============

The agree bench checks the loop model against the loop in ngspice. Both are
locked at N = 16 in the band and with the pump code that the model's
calibration picks at the corner, and both are given the same two steps of the
reference: a phase step and a frequency step. The phase error of every
reference cycle after the step is compared, and the largest difference is the
bench's figure for that step.

Steps
-----

Each step is applied to the reference source from one rising edge on, after
four locked cycles.

.. table:: Steps

   ============== ================================================ =========================
   Step           Reference from the stepped edge on                Phase error at that edge
   ============== ================================================ =========================
   Phase          Every edge 200 ps late                            -200 ps (feedback early)
   Frequency      Period T/(1 + 0.005), 0.5 % above 250 MHz         0, then rising
   ============== ================================================ =========================

The phase error of a cycle is the time of the feedback edge at the detector
minus that of the nearest reference edge, so a positive error is a late
feedback edge. The loop is type 2, so both errors return to the locked value.

Error figure
------------

Let e(k) be the phase error at the k-th reference edge from the stepped one
(k = 0, 1, ...), less the mean error of the four locked edges before the step.
With e_loop from ngspice and e_model from the model at the same edges, the
figure is

    err = max over k of |e_loop(k) - e_model(k)| / S x 100 %

where S is the phase step (200 ps) for the phase step, and the model's largest
\|e_model(k)\| for the frequency step. The specification's limit is 20 % for
both (rows model_phase_step and model_freq_step). The signed errors are
compared, so a response of the wrong sign reads 200 %.

The figure fails a loop whose bandwidth is off by a factor of 2, or whose
stabilising zero is missing. The bench's tests (``tests/test_agree.py``)
show this on the closed forms of a second-order type-2 loop at 5 MHz with a
damping of 0.7, sampled every 4 ns:

.. table:: Error figure on second-order loops

   =========================== ============ ================
   Loop against the nominal    Phase step   Frequency step
   =========================== ============ ================
   Bandwidth x 2               36.6 %       78.3 %
   Bandwidth / 2               36.7 %       156.8 %
   Zero left out (type 1)      64.2 %       319.4 %
   Bandwidth x 1.05            2.7 %        7.9 %
   =========================== ============ ================

The model
---------

The model's parameters come from the same block runs that the model bench
makes at the corner (``model/params.py``). The model's calibration then sets
the band and the code at N = 16 (``model/loop.py``), with the lock point vi
and Kv of that band.

Two models are held against the loop: the time-stepped loop
(``model/zdomain.py``), which charges the filter with the pump's pulses at
each detector event and runs the ring's phase from the tuning table, and the
continuous loop gain L(s) of ``model/loop.py``, which sets the bandwidth and
phase-margin rows. Each row reads the worse of the two, and the bench prints
both (``*_err_zdomain_pct``, ``*_err_laplace_pct``).

The time-stepped loop is started at the lock point, run 2 us to lock, and
then stepped at a reference edge as the ngspice run is. The response of L(s)
is the inverse transform of 1/(1 + L) times the step, taken on a 20 kHz grid
up to 2 GHz. Note that L(s) models the detector's sampling by a delay of half
a reference period, so its phase-step response lags the time-stepped loop's
by about one cycle. With the plan's parameters (``zdomain.plan_params``) the
two models differ by 9.7 % of the phase step and 3.4 % of the frequency
step's peak over 60 cycles.

The loop in ngspice
-------------------

Detector, pumps, filter, regulator, bias, converter and output buffer run as
transistors. The ring and both counters are the behavioural models that the
settle bench uses, fitted at the corner to transistor runs of the ring in the
chosen band and of the divider at N = 16, because the two step runs with the
ring as transistors would take about an hour a corner (Simulator speed). Each
figure from such a run says "fitted loop". ``--transistors`` runs the ring and
counters as transistors too.

The run starts in lock, as the inlock bench starts:

1. The static offset is found with the detector, pumps and filter on their
   own (inlock's method), at the model's lock point.
2. The loop is run with the detector held, from vi at the lock point. The
   ring's frequency is measured, and vi is corrected by the model's Kv until
   the ring runs within 0.1 % of 4 GHz (three runs at most). The same run
   gives the time of the first feedback edge, and the delay from the
   reference source's edge to its crossing at the detector's input.
3. The reference source is placed so that the reference crosses at the
   detector's input one static offset before that feedback edge, and the
   detector is released half a reference period earlier.

The static offset is found with both detector inputs driven from like
sources, so it leaves out the reference's own delay of about 10 ps. Without
step 3's correction the loop would start that far from its equilibrium and
drift back during the comparison.

The static offset's three runs take ``chgtol=1e-17 trtol=2`` and a 50 ps
maximum step, because between the detector's edges only leakage moves and the
step can grow there. At ss the offset moved from -3.778 to -3.770 ps, and the
three runs took 50 CPU s in place of 108 (hand runs of the same decks side by
side, schematic). The align run takes ``chgtol=1e-17 trtol=1`` and a 20 ps
maximum step. At ss its first feedback edge moved by 0.09 ps and its
frequency by 0.0004 %. With ``trtol=2``, or at a 50 ps maximum, it stalled on
the time step at a feedback edge.

The two step runs then go side by side, with ``chgtol=1e-17 trtol=2`` and a
maximum step of 20 ps. Each is read every 10 reference cycles. It ends once
its error has stayed within 2 % of S for the last 10 cycles, or once the
figure holds against both models, or after 60 cycles from the step. The
figure holds against a model when the largest difference of the last 20
cycles, raised by the slope of a line fitted to those 20 differences (where
it rises) times the cycles left to the 60th, stays under the largest
difference before them. The locked loop wanders by 3.5 to 7.3 ps, more than
2 % of the step, so the first rule seldom ends a run. The second ends a run
once both differences have passed their peak and stopped growing, and it
never ends one within 20 cycles of a model's largest difference. A
difference that still grows, as the time-stepped model's phase-step
difference at tt does up to cycle 53, keeps the run going to 60 cycles.
``phase_step_figure_held`` and ``freq_step_figure_held`` are 1 where the rule
held at the end.

The truncation test places time points at the fitted divider's edges. Over
the first 23 reference edges of the phase-step run at ss, the phase errors
with these options lay within 0.26 ps of the same deck at a 5 ps maximum
step with the loop decks' options, and the run took 80 CPU s in place of 98
(both by hand, side by side). Over the 40 cycles of each step in the bench
run at ss, the loop's response lay within 0.27 ps of the earlier run's. The
fitted divider turns the clock into a digital event at a time point, so its
feedback edges come in steps of up to the time step at that point, and that
is part of each figure.

Running it
----------

::

   signoff sim signoff/puttick.toml agree --corner tt
   build/venv/bin/python benches/agree.py --corner tt

The second form works in ``build/work/agree/tt``. Both write each step's
response, with the loop, the time-stepped model and L(s) side by side, to
``loop/step_phase/response.csv`` and ``loop/step_freq/response.csv`` in the
work folder.

.. table:: Figures printed

   ============================== =====================================================
   Figure                         Meaning
   ============================== =====================================================
   phase_step_err_pct             Error figure, phase step, worse model (row model_phase_step)
   freq_step_err_pct              Error figure, frequency step, worse model (row model_freq_step)
   \*_err_zdomain_pct             The same for the time-stepped model
   \*_err_laplace_pct             The same for L(s)
   band, code, kv_ghz_per_v       The model's calibration at N = 16
   bandwidth_mhz, margin_deg      The model's closed-loop bandwidth and phase margin there
   fitted_loop                    1 when the ring and counters are fitted
   static_offset_ps, vi_start_v   The start in lock
   \*_step_cycles                 Cycles compared after the step
   \*_step_settled                1 when the run ended within 2 %
   \*_step_figure_held            1 when the largest difference held against both models
   \*_step_peak_ps                Largest error of the loop after the step
   \*_step_model_peak_ps          The same for the model
   ============================== =====================================================

Results
-------

The whole run of commit f1195e0 (``.ci/run`` on a clean clone, schematic,
fitted loop, 23 December 2026) gave these figures at each corner, with the
step options and the end rule above and the ring with held band loads. Each
row reads the worse of the two models.

.. table:: Agreement in the whole run of f1195e0

   ======= ================= ================= ================= =================
   Corner  Phase step, z     Phase step, L(s)  Frequency step, z Frequency step,
                                                                 L(s)
   ======= ================= ================= ================= =================
   tt      3.13 %            6.33 %            6.92 %            7.93 %
   ss      6.41 %            4.83 %            7.51 %            10.61 %
   ff      6.68 %            6.54 %            13.34 %           16.47 %
   ======= ================= ================= ================= =================

model_freq_step at ff reads 16.5 % from L(s), against the 20 % limit, where
the time-stepped model gives 13.3 %. In the whole run of e475275, before the
step options, the end rule and the new ring, the same figures read 4.05,
6.09, 8.42 and 9.92 % at tt, 5.45, 4.91, 7.23 and 10.36 % at ss, and 8.18,
7.35, 11.28 and 18.76 % at ff. The earlier runs below came before each row
read the worse model.

An earlier run at tt (``signoff sim signoff/puttick.toml agree --corner tt``,
schematic, fitted loop) gave these figures. It took 22 minutes on 2 ngspice
processes: 7 for the model's block runs, 5 for the fits, the static offset
and the start, and 10 for the two step runs. The ss and ff corners have not
been run.

.. table:: Agreement at tt

   ================================== ========== ==========================================
   Figure                             Value      Note
   ================================== ========== ==========================================
   band, code                         10, 16     The model's calibration at N = 16
   bandwidth_mhz, margin_deg          8.13, 63.3 The model at that code
   static_offset_ps                   +5.09      Loop's baseline before the step +4.23 ps
   phase_step_err_pct                 9.84       Limit 20 %, met; largest at cycle 33
   phase_step_err_laplace_pct         10.36      L(s), printed only
   freq_step_err_pct                  28.53      Limit 20 %, missed; largest at cycle 25
   freq_step_err_laplace_pct          28.19      L(s), printed only
   freq_step_peak_ps                  101.9      The model's peak is 131.0 ps
   phase_step_cycles, settled         50, 1      Within 2 % of the step from cycle 40
   freq_step_cycles, settled          60, 0      Still 32 ps at cycle 60
   ================================== ========== ==========================================

The loop corrects a frequency step faster than the model, because the
source impedance of ``vcm`` (418 Ohm) adds to R1 in the proportional path,
which the model leaves out. With R1 + 418 Ohm in the model's parameters, the
time-stepped model's figures against the same run's responses are 6.3 % and
12.6 %. The design failure "Loop faster than the model by the source impedance
of vcm" gives the evidence and the fix that it needs.
