Loop model
==========

The loop model predicts the closed loop that gain calibration leaves at each
divide ratio, corner and mismatch seed. It is linear and continuous in time,
and every parameter in it comes from simulations of the cells, run at the
corner by the ``model`` bench itself. No value is typed in and no result is
kept between runs, so the model follows the cells as they change.

Loop gain
---------

``model/loop.py`` evaluates the loop gain of Architecture, Loop:

.. code-block:: text

   L(s) = Ip*Kv/(N*s) * [gP*Rp/(1 + s*Rp*Cp) + gI*a/(s*Ci)] * Hreg(s) * exp(-s*Td)

   Rp(s)   = R + Zvcm(s)
   Hreg(s) = 1 / (1 + s/(2*pi*f_reg))
   Td      = Tref/2 + t_div

``Kv`` is in Hz per volt of ``vreg`` and ``Ip`` is the proportional pump's
current, so the factors of 2*pi of the detector and the oscillator cancel.
The proportional pump's current returns to ground through R and then through
the source impedance of ``vcm``, ``Zvcm``, so both carry it. ``Td`` adds the
divider's clock-to-output delay to the detector's half-period sampling delay.
The closed loop is ``L/(1+L)``.

The bandwidth is the first frequency at which ``|L/(1+L)|`` falls to
1/sqrt(2), and the phase margin is 180 degrees plus the phase of ``L`` at the
first frequency where ``|L|`` falls to 1. Both are found on a logarithmic grid
from 10 kHz to 3 GHz and refined by root finding.

Parameters and their runs
-------------------------

``model/params.py`` measures every parameter at the bench's corner, through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` under sign-off, or through the
corner's header and ``cells/*.sp`` with ``--corner``. It returns a dictionary
that can be written as JSON, and the bench writes it to ``params.json`` in its
work folder.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Key
     - Quantity
     - Run
   * - ``ring``
     - Tuning by band
     - Transients of ``bias``, ``reg``, ``ring`` and ``r2c``, with ``vp`` on
       ``vcm`` and the clock loaded by the input stages of the counters and
       the buffer. One run holds ``vi`` and steps through the bands, waiting
       2.5 ns after each step and counting 3 cycles of ``ck``. Every band is
       run at ``vpre_mid``. The bands that band search counts at some N with
       either rounding of its counts, and the neighbours of those it ends
       in, also run at ``vpre_lo`` and ``vpre_hi``, and the bands it ends in
       with their neighbours at 0.30 V and 0.55 V. A band that calibration
       never counts keeps its ``vpre_mid`` point alone, and a run of the
       time-stepped model in it fails. A band whose frequency drifts by more than 0.2 %
       within its window fails the run. Each point keeps the frequency, the
       mean ``vreg``, ``vi`` and the ring's mean current.
   * - ``vcm``, ``vpre_lo``, ``vpre_mid``, ``vpre_hi``, ``vpre_taps``
     - Bias outputs
     - Operating point of ``bias`` with the pumps and the regulator as its
       loads. ``vpre_taps`` holds the sixteen preset taps from one span below
       ``vpre_lo`` up (tap 8 is ``vpre_lo``), read on the bias cell's tap string.
   * - ``ip_code_a``, ``ii_code_a``, ``ip_unit_a``, ``alpha``
     - Pump currents
     - DC sweeps of the code with UP held and with DN held, each pump fed
       by ``bias`` and driving a source that follows ``vcm``. The sweeps run
       from code 16 to the codes that calibration gives at N = 10 to 18 over
       the nominal parts and every seed, and two codes beyond, because the
       cold start counts while ``vi`` still settles; every other code is
       not measured, and a read of it fails the bench.
       The current at a code is the mean of UP and DN, for the proportional
       (``ip_code_a``) and the integral pump (``ii_code_a``). ``ip_unit_a``
       is the proportional current at code 16 over 16, and ``alpha`` the
       integral pump's current over the proportional pump's at code 16. The
       loop takes ``Ip`` and ``a`` at the code that calibration picks from
       the two lists.
   * - ``g_p``, ``g_i``
     - Regulator weights
     - Two operating points each, ``vp`` or ``vi`` 5 mV either side of its
       rest value, with ``vreg`` loaded by the ring's mean current and its
       slope from the tuning runs of the band nearest 4.0 GHz.
   * - ``reg_pole_hz``
     - Regulator pole
     - ``.ac`` from ``vi`` to ``vreg`` with that load and the ring's
       capacitance on ``vreg``, which an ``.ac`` of the ring at its balanced
       operating point gives (found with a 100 MOhm shunt on every node,
       which leaves the imaginary part of the admittance as it is). The -3 dB frequency is the pole.
   * - ``r_ohm``, ``cp_f``, ``ci_f``
     - Filter
     - Read from the ``lpf`` subcircuit: the one resistor from ``vp`` to
       ``vcm``, and the sum of the capacitors from ``vp`` and from ``vi`` to
       ground (wire load excluded), each times ``rscale`` or ``cscale``. The
       bench fails when it finds none, or more than one resistor.
   * - ``vcm_z``
     - Source impedance of ``vcm``
     - ``.ac`` of ``bias`` with 1 A injected into ``vcm``, from 10 kHz to
       3 GHz, its real and imaginary parts. The loop interpolates it in log
       frequency.
   * - ``div_delay_s``
     - Divider delay
     - Transient of ``divn`` at N = 16 and 4.0 GHz after its release, from
       the last clock edge before the first ``fb`` edge to that edge.
   * - ``seeds``
     - Mismatch
     - The pump runs at code 16 again for 20 fixed seeds, with a threshold
       offset drawn from N(0, 20 mV/sqrt(nfin)) on every device of ``bias``,
       ``cp_prop`` and ``cp_int``. Each seed gives its unit current, its
       alpha and its preset span ``vpre_hi - vpre_lo``. Every operating point
       of a seed starts from the nominal solution.

Calibration in the model
------------------------

At each N from 10 to 18 the model calibrates as the sequencer does, with the
arithmetic of ``model/calibration.py``, which the logic shares. A count over
W reference cycles is ``floor(W*f/f_ref + phase)`` for an unknown phase of
the window, so it is the floor or the ceiling of ``W*f/f_ref``. The model
takes band search with both roundings, and the preset counts with the two
roundings that give the narrowest and the widest span. That gives four
outcomes for each N and seed.

The frequency at a preset is read from the tuning table by a parabola through
the three nearest points. For a seed, the presets are placed about
``vpre_mid`` with that seed's span, so the counts, and with them the code,
move as the seed's span moves. The seed's unit current scales the pump
current at the code, and its alpha over the nominal alpha scales ``a``.

In lock ``vp`` returns to ``vcm``, and the band runs at N times the reference
at the ``vi`` where the table's parabola meets that frequency. ``Kv`` is the
parabola's slope there divided by ``gI``. A lock point outside 0.30 to
0.55 V, or a calibration that ends above band 15 or below band 0, fails the
bench.

Parameters at the lock point
----------------------------

The regulator's gains and pole and the pump currents are measured about
``vpre_mid``, and ``Kv`` is read from the tuning table, while a loop locks
elsewhere (49 mV off ``vpre_mid`` at ff, N = 10). The bench therefore
measures them again at the points of least and greatest bandwidth and of
least margin, once calibration has found them. At each lock point (N, band
and ``vi``) the regulator's gains and pole are taken with ``vi`` at the lock
point and that band's ring as the load at its ``vreg``, and both pumps run at
the point's code with the integral pump's output at the lock point's ``vi``.

``Kv`` comes from a transient of the ring alone in the point's band, with the
converter and the clock load, and ``vreg`` from an ideal source 5 mV below,
5 mV above and again 5 mV below the lock point's ``vreg``. The run waits
1.5 ns after its start and 0.4 ns after each step, and counts 4 cycles at
each level. ``Kv`` is the change of frequency over the change of ``vreg``
from the mean of the two readings below to the reading above, so that a
steady drift of the band falls out. The run fails when the two readings below
differ by more than 3 % of that change, when the frequency does not rise with
``vreg``, or when the ring runs more than 5 % off N times the reference. In
the bench's copy of the parameters the band's tuning curve becomes the line
through the lock point with that slope, so the point keeps its ``vi`` and
takes this ``Kv``. The point is then judged again with its band and code
kept. The three runs take about 6 CPU seconds each.

The tuning table's slope is not used there. The points of one band come from
different runs, and each run leaves the loads that the band switches off with
another charge, which moves the band by up to 3 % at one ``vreg`` (design
failure "Band frequency follows the charge of its switched-off loads"). The
ring alone reads both levels in one state. Its ``Kv`` lies within 0.7 % of
runs of the band alone with the regulator and ``vi`` stepped 10 mV either
side (schematic runs at tt in bands 6, 7 and 12, and at ff in bands 0 and 5).
The frequency at one ``vreg`` still depends on the state, so you should read
a lock point's ``Kv`` as good to about 3 %.

Beside each point's operating point the bench prints where its ``Kv`` comes
from: the band, the run's frequencies at its two levels of ``vreg``, and the
table's slope at the same point. It also prints both as figures
(``bw_min_kv_ghz_per_v``, ``bw_min_kv_table_ghz_per_v`` and so on).

Each of ``bw_min_mhz``, ``bw_max_mhz`` and ``pm_min_deg`` is the worse of the
two rounds. The bench prints both (``*_mid_*`` and ``*_lock_*``), and for
each the N, band, ``vi`` and ``vreg`` of its operating point (``bw_min_n``,
``bw_min_band``, ``bw_min_vi_v``, ``bw_min_vreg_v`` and so on).

The table below comes from ``signoff sim signoff/puttick.toml model --corner
tt`` on commit a65cae8 with the changes that add this measurement, from the
loop model with parameters from schematic runs. The column with the table's ``Kv`` judges the
same lock-point runs again with the band's tuning curve from the table.

.. list-table::
   :header-rows: 1

   * - Point
     - N, band
     - ``Kv``, ring alone (table)
     - Lock round, ring alone (table)
     - About ``vpre_mid``
   * - Least bandwidth
     - 13, 7
     - 17.45 (17.25) GHz/V
     - 6.622 (6.533) MHz
     - 6.546 MHz
   * - Greatest bandwidth
     - 10, 3
     - 13.82 (14.17) GHz/V
     - 9.770 (10.051) MHz
     - 10.084 MHz
   * - Least margin
     - 12, 6
     - 16.37 (16.21) GHz/V
     - 55.80 (55.78) deg
     - 55.81 deg

So at tt ``bw_min_mhz`` reads 6.546 MHz against 6.533 with the table's
``Kv``, ``bw_max_mhz`` stays 10.084 MHz and ``pm_min_deg`` reads 55.80
against 55.78 degrees.

At ff the table reads further off. With the tuning table of the model bench
of commit 2160d05 at ff, band 0 at N = 10 locks at ``vi`` 0.372 V, in the gap
between 0.30 V and ``vpre_lo``, where the table's parabola gives 18.55 GHz/V
and the ring alone 19.80 (19.84 with the regulator). Band 5 at N = 18 gives
25.06 GHz/V from the table and 23.84 from the ring alone (24.02 with the
regulator). With only ``Kv`` replaced in the parameters about ``vpre_mid``,
the loop model moves ``bw_min_mhz`` from 6.09 to 6.92 MHz, ``bw_max_mhz``
from 10.22 to 9.74 MHz and ``pm_min_deg`` from 48.2 to 49.4 degrees. The
lock round's figures in Results (6.63 MHz, 10.21 MHz and 50.9 degrees)
already lie on the better side of these, and the same changes of ``Kv`` move
them further that way. Each row at ff therefore still comes from the round
about ``vpre_mid``, which keeps the table's ``Kv``.

Cold start
----------

The cold start runs the logic's testbench (``test_cold_start`` in
``tb/test_logic.py``) on Icarus around the time-stepped model of
``model/zdomain.py``, from reset release through band search, gain
calibration and loop closure to lock. Its time runs from reset release to the
later of the lock flag and the first feedback edge after which the phase error
stays within 60 ps.

The time-stepped model takes the pump currents at the code from
``ip_code_a`` and ``ii_code_a``. A seed scales both by its unit current over
the nominal one and the integral current also by its alpha over the nominal
alpha, as the loop model does, and its presets lie about ``vpre_mid`` with
its own span, and the preset taps lie about it in the same way. While
``preset`` is high, ``vi`` moves toward the selected preset with a time
constant of 9.3 kOhm times Ci (32 ns at tt), so the gain counts start from
where ``vi`` has got to. The 9.3 kOhm was taken from the lpf bench at ss
(38 ns on 4.08 pF) before the preset path was made stiffer, so it is now
on the slow side (settle_hi 110 ns against 136 ns in that bench at ss after
the change). The step from ``vpre_lo``, where the sequencer holds
``vi`` while it computes the tap, to the tap itself follows the bench's own
transistor run instead (``tap_settling`` in ``model/params.py``): one
transient holds a bias cell and a filter for each tap that calibration picks
over N, the seeds and the roundings, and for its neighbours, steps each from
``vpre_lo`` to its tap, and gives the share of the step still to go at every
nanosecond for 200 ns. The kick of Ci's charge on the tap itself is in that
run. A tap within 1 mV of ``vpre_lo`` (tap 8) settles through the 9.3 kOhm.
The run took 116 to 146 CPU seconds at ff with taps 0 to 14 (``signoff sim``
of the model bench, schematic). Parameters without code tables, such as the
plan's values that the logic bench uses, take the code times ``ip_unit_a``.

The bench runs each N from 10 to 18 with nominal parts and with the seeds of
least and greatest alpha, unit current and preset span, each seed once, so up
to 63 cases. They run side by side, at most 8 at a time, each in its own
folder. A case that ends with a failure code, or without lock or a settled
phase error within the 6 us watchdog, counts as 6 us, so that it fails the
row, and the log says so. The log lists every case, and for each figure the
case that sets it: N, the seed and why it was chosen, band, code and time.

``--params FILE`` reads the parameters of an earlier run from ``FILE`` and
makes no block runs. It is for development only.

The figures below come from ``benches/model.py --params`` with 3 cases side
by side, on the parameters that the model bench wrote on 22 December 2026:
at tt in a sign-off run, at ss and ff in runs with ``--corner``. The least
alpha among the seeds (seed 4104) sets the longest cold start at every
corner. At ff it ends with ``FAIL_NO_LOCK`` at N = 10 (band 0, code 9) and
locks after 3.403 us at N = 11, so cold_start is missed at ff.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - ``coldstart_max_us``
     - 2.707
     - 2.911
     - 6.0 (failure)
     - at most 3
   * - Case
     - N = 18, band 12, code 14, alpha 0.55 of nominal
     - N = 18, band 15, code 21, alpha 0.64 of nominal
     - N = 10, band 0, code 9, alpha 0.47 of nominal
     -
   * - ``coldstart_nominal_max_us``
     - 2.411 (N = 10)
     - 2.599 (N = 15)
     - 2.899 (N = 10)
     -

The 63 cases took 35 s at tt, 34 s at ss and 64 s at ff on a host shared
with other runs.

Figures of the bench
--------------------

``signoff sim signoff/puttick.toml model --corner tt`` runs the bench at one
corner. ``build/venv/bin/python benches/model.py --corner tt`` runs it outside
sign-off, and ``build/venv/bin/python -m model.params --corner tt`` runs the
parameter measurement alone.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``bw_min_mhz``, ``bw_max_mhz``
     - Least and greatest closed-loop bandwidth over N = 10 to 18, the
       nominal case and every seed, and the four count roundings, the worse
       of the parameters about ``vpre_mid`` and those at the point's own lock
       point
   * - ``pm_min_deg``
     - Least phase margin over the same cases, in the same way
   * - ``*_mid_*``, ``*_lock_*``, ``*_n``, ``*_band``, ``*_vi_v``, ``*_vreg_v``
     - The two rounds of each of those three figures, and its operating point
   * - ``cal_fail_count``
     - Cases in which the code clamped at 1 or 31
   * - ``band_nN``, ``code_nN``, ``kv_nN_ghz_per_v``, ``bw_nN_mhz``, ``pm_nN_deg``
     - Nominal case at each N (first rounding)
   * - ``code_min_nN``, ``code_max_nN``
     - Range of the code over seeds and roundings at each N
   * - ``coldstart_max_us``
     - Longest cold start over N, nominal parts and the chosen seeds, from the
       logic's testbench around the time-stepped model with these parameters
   * - ``coldstart_nominal_max_us``
     - Longest cold start over N with nominal parts
   * - ``monitor_err_pct``
     - Worst monitor error at the band edges of the tuning table and 20
       frequencies drawn from a fixed seed across its range
   * - ``jitter_rms_ps``, ``jitter_SOURCE_ps``
     - At ss only, from the noise model at N = 16, the worse of the nominal
       lock and the seed of least bandwidth (Random jitter)
   * - ``ip_top_step_pct``, ``ii_top_step_pct``
     - Step of the proportional and the integral pump's current from code 15
       to 16, as a share of the mean step below (the current at code 15 over
       15), from the pump sweeps (row pump_dac_carry reads the first, at tt)

Code 16 turns the four lower bits of a pump's DAC off and its top bit on
alone, so a top bit drawn at the wrong width shows at once there: at half its
width the step reads about -700 %, and at twice its width about +1700 %. The
row pump_dac_carry holds the proportional pump's step between 50 and 150 % at
tt. The weights are stacks of one device in one mirror, so the corners move
them together. The model bench gave 97.4 % at tt, 95.8 % at ss and 97.9 % at
ff before the ring's band loads were held (``signoff sim`` of the model bench
on each corner, schematic). The integral pump's step (92.5, 90.5 and 93.1 %)
is printed, and no row judges it.

Results
-------

The whole run of commit f1195e0 (``.ci/run`` on a clean clone, 23 December
2026) gave these figures from the loop model, with parameters from the
schematic runs of the cells that the bench made at each corner, on the ring
with held band loads and the stiffer preset path. ``Kv`` at the lock points
comes from the ring alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - ``bw_min_mhz`` (about ``vpre_mid``, at the lock point)
     - 6.58 (6.58, 6.64)
     - 7.34 (7.34, 7.42)
     - 6.10 (6.10, 7.13)
     - at least 5.6
   * - ``bw_max_mhz``
     - 9.53 (9.44, 9.53)
     - 10.11 (10.03, 10.11)
     - 9.89 (9.81, 9.89)
     - at most 10.4
   * - ``pm_min_deg``
     - 55.8 (55.9, 55.8)
     - 54.8 (54.8, 54.9)
     - 48.2 (48.2, 51.6)
     - at least 50
   * - ``Kv`` at the least margin, ring alone (table), GHz/V
     - 16.39 (16.33)
     - 15.37 (15.44)
     - 19.86 (18.59)
     -
   * - ``coldstart_max_us``
     - 2.52
     - 2.48
     - 2.75
     - at most 3
   * - ``monitor_err_pct``
     - 0.033
     - 0.053
     - 0.020
     - at most 0.5
   * - ``jitter_rms_ps``
     -
     - 4.93 (nominal 4.74)
     -
     - at most 5

The least margin at ff falls at N = 10 in band 0 with ``vi`` at 0.371 V, and
the longest cold start at ff at N = 10 with seed 4104 (least alpha), in
band 0 with code 9. The earlier runs below came before the preset taps
and the second round at the lock points.

The figures below come from an earlier run of the loop model, with parameters from the
schematic runs of the cells as they stood at each run. The tt run is
``signoff sim signoff/puttick.toml model --corner tt`` started at 03:50 UTC
on 21 December 2026, and the ss run the same command at ss, started when the
tt run ended. The ss run printed the figures below and then stopped in the
noise model, at a singular matrix in its ``.noise`` run of the supply path,
so it gave no jitter figure and exited with an error. At ff the bench stops
before the loop figures, because calibration ends below band 0 at N = 10 and
11 (band 0 runs at 3.09 GHz at ``vpre_lo``), which the design failure
"Calibration out of band at ff for N = 10 and 11" describes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - ``bw_min_mhz``
     - 8.45
     - 9.60
     - at least 5.6
   * - ``bw_max_mhz``
     - 12.33
     - 11.93
     - at most 10.4
   * - ``pm_min_deg``
     - 52.8
     - 40.3
     - at least 50
   * - ``coldstart_max_us``
     - 1.80
     - 2.62
     - at most 3
   * - ``monitor_err_pct``
     - 0.048
     - 0.045
     - at most 0.5

Calibration picks codes 15 and 16 at tt and 19 to 22 at ss for N = 10 to
18 in the nominal case, and 12 to 19 at tt and 16 to 26 at ss over the
seeds and roundings, so the codes lie in the middle of 1 to 31.

The source impedance of ``vcm`` is 408 Ohm at tt and 926 Ohm at ss (real
part at 4.8 MHz), and it adds to R = 1.5 kOhm (1.8 kOhm at ss) in the
proportional path. Calibration does not see it, because the preset replicas
drive equal and opposite currents into ``vcm``. The nominal loop therefore
reads 10.3 to 10.8 MHz at tt and 10.6 to 11.0 MHz at ss, and 58 and 43
degrees, where the same loop with a stiff ``vcm`` reads about 8 MHz and 60
degrees (runs of the same command at 03:24 UTC at tt and 03:40 UTC at ss,
before the bench measured ``vcm_z``). The widest bandwidth
and the least margin then come from mismatch seeds, so bandwidth_high fails
at both corners and phase_margin at ss.
