Model agreement
===============

The loop bench (``loop``) checks the loop model against the loop in ngspice.
Both are locked at N = 16 in the band and with the pump code that the
sequencer's arithmetic picks from the bench's own block runs at the corner,
and both are given the same two steps of the reference: a phase step and a
frequency step. The phase error of every reference cycle after the step is
compared, and the largest difference is the bench's figure for that step.
Up to 8fb93ef the same comparison was its own bench, ``agree``, with its own
calibration; its method and results are kept below where they still hold.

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
stabilising zero is missing. The tests of ``scripts/steps.py`` (``tests/test_steps.py``)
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

Detector, pumps, filter, regulator and bias run as transistors. The ring,
its converter and the divider are the behavioural models of the fitted lock,
fitted at the corner to transistor runs of the ring in the chosen band and
of the divider at N = 16 (Simulator speed, Fitted models in the phase
domain). Each figure from such a run says "fitted loop".

The run starts in lock:

1. The static offset is found with the detector, pumps and filter on their
   own, at the calibration's lock point (``inlock_run.static_offset``).
2. The loop is run with the detector held, from vi at the lock point. The
   fitted ring's frequency is measured, and vi is corrected by Kv g_I until
   the ring runs within 0.02 % of 4 GHz (three runs at most). The same run
   gives the time of the first feedback edge, and the delay from the
   reference source's edge to its crossing at the detector's input.
3. The reference source is placed so that the reference crosses at the
   detector's input one static offset before that feedback edge, and the
   detector is released half a reference period earlier.

Both steps then run in one transient (``fitted_steps`` in
``scripts/loop_bench.py``), at a 20 ps maximum step with ``chgtol=1e-17
trtol=2``. The run pauses every 10 reference cycles while the reference is
low. Four locked edges after the release the reference's pulse is moved so
that its next edge comes 200 ps late. Each later pause reads the response so
far. The phase step ends once it has settled (below), or after three
integral time constants, R Ci gP / (gI alpha) at the corner's code (about
164 ns, 123 to 124 cycles, at tt, 157 at ss). The pulse's period then shortens by 0.5 % from its next
edge on, and the frequency step ends by the same rule. Its baseline is the
mean error of the four edges before it.

A step has settled once no later cycle can raise its figure
(``steps.settled``): over the last 10 cycles the loop and both models lie
within 2 % of the step's scale, and each model's largest value over the
cycles still to come, plus that 2 %, lies below the figure so far. A later
difference is then at most the 2 % plus that largest value, as long as the
settled loop stays within the 2 %. The models' responses are computed
before the run, for every cycle that it may reach. At tt the models stay
above 2 % of the phase step until cycle 98 and above 2 % of the frequency
step's peak for all 124 cycles, so the phase step ended at 110 cycles and
the frequency step ran its full length (development run below).

The fitted runs stalled at 80 and 50 ps at the phase step, on the
reference's input node (design failure "Fitted loop runs stalled at the
first wide detector pulses"). A stall runs the whole transient again at
20 ps with ``trtol=1``, and then at 5 ps.

Running it
----------

::

   signoff sim signoff/puttick.toml loop --corner tt
   build/venv/bin/python benches/model.py --loop --corner tt

The second form works in ``build/work/loop/n16/tt``. Both write each step's
response, with the loop, the time-stepped model and L(s) side by side, to
``steps/phase.csv`` and ``steps/freq.csv`` in the work folder.

.. table:: Step figures printed by the loop bench

   ============================== =====================================================
   Figure                         Meaning
   ============================== =====================================================
   phase_step_err_pct             Error figure, phase step, worse model (row model_phase_step)
   freq_step_err_pct              Error figure, frequency step, worse model (row model_freq_step)
   \*_err_zdomain_pct             The same for the time-stepped model
   \*_err_laplace_pct             The same for L(s)
   band, code, kv_ghz_per_v       The calibration at N = 16
   tail_cycles                    Three integral time constants, in reference cycles
   static_offset_ps, step_vi_v    The start in lock
   \*_step_cycles                 Cycles compared after the step
   \*_step_baseline_ps            Mean error of the four edges before the step
   \*_step_peak_ps                Largest error of the loop after the step
   \*_step_model_peak_ps          The same for the time-stepped model
   ============================== =====================================================

A development run of the loop bench at tt on 5f6b411 (``benches/model.py
--loop --corner tt`` with the block runs' parameters of an earlier run of the
same code, schematic, fitted loop) gave 6.38 % for the phase step (z-domain
3.62 %, L(s) 6.38 %) over 110 cycles and 6.48 % for the frequency step
(6.48 % and 6.48 %) over 124, against 6.33 % and 7.93 % from the agree bench
of the whole run of f1195e0 below. Its step run took 914 CPU s.

Results of the loop bench
-------------------------

The whole run of 3c4a538 (``.ci/run`` on a clean clone under ``taskset -c
2-7``, schematic, fitted loop) gave these figures; each row reads the worse
of the two models.

.. table:: Agreement in the whole run of 3c4a538

   ======= ============ ============ ============ ============ ==============
   Corner  Phase, z     Phase, L(s)  Freq., z     Freq., L(s)  Cycles
   ======= ============ ============ ============ ============ ==============
   tt      3.64 %       6.53 %       6.43 %       6.32 %       110 and 123
   ss      5.51 %       4.35 %       6.14 %       6.09 %       130 and 157
   ff      7.80 %       7.42 %       6.97 %       6.14 %       80 and 80
   ======= ============ ============ ============ ============ ==============

tt and ss lie within about a point of the agree bench's figures below, but
the frequency step at ff reads 6.97 % where agree read 16.47 % (L(s)) and
13.34 % (z). The loop's own calibration at ff gives band 3 and code 14,
where settle's calibration in the whole run of f1195e0 gave code 15, and the step now runs
its full 80 cycles from a lock aligned on the fitted ring; which of these
moved the figure was not run apart in this session.

Results of the agree bench
--------------------------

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
