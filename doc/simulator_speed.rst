Simulator speed
===============

The loop benches are bound by the cost of evaluating the BSIM-CMG model, which
ngspice loads through OSDI. Every device is evaluated at every time point and
every Newton iteration, whether it switches or not, so the cost of a run is
close to devices x time points x iterations x the cost of one evaluation.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - Run
     - Devices
     - Time points
     - Iterations
     - CPU
     - One evaluation
     - Simulated ns per CPU s
   * - Ring alone at 4.05 GHz, band 10, vreg 0.45 V, 20 ns, 5 ps step
       (``make speed``, tt, transistors)
     - 68
     - 4,008
     - 16,019
     - 11.9 s
     - 10.6 us
     - 1.68
   * - Whole loop held open, 12 ns, 5 ps step (tt, transistors)
     - 479
     - 3,125
     - 12,984
     - 88 s
     - 14 us
     - 0.14
   * - settle's closed loop with the ring and dividers fitted, 650 ns, 3 ps
       step (tt; 275 transistors and behavioural ring and dividers)
     - 275
     - 231,831
     - 732,342
     - 2,427 s
     - 11 us
     - 0.27

The first row is the ring alone driven from an ideal ``vreg``, which
``scripts/sim_speed.py`` runs and reports. The other two were read from
ngspice's own accounting (``rusage``) in the logs of a development run of the
settle bench, before the converter's dummy load was fixed, which is why that
run took a 3 ps step.

Consequences
------------

The settle bench must run a few hundred ns after the loop closes. The first
estimate was 600 ns, because the integral path's zero sits near 1 MHz and a
start in a band 3 % off target leaves a phase excursion that decays with a
time constant of roughly 200 ns. Runs of the settle bench with the fitted ring
and dividers (``signoff sim signoff/puttick.toml settle``, schematic, 600 ns
after release) came within 60 ps and stayed there 48 ns after release at tt,
44 ns at ss and 160 ns at ff, from bands that landed close to their target.
From the worst band landing, half a band step off target, the error decays
with the integral zero's time constant (about 180 ns), and at tt it settled
546 ns after release (``signoff sim signoff/puttick.toml settle --corner tt``,
fitted ring and dividers). The bench therefore runs until its error has stayed
within 60 ps for 30 reference cycles, checked every 10 cycles, and 800 ns after
release at most. That run took 30 minutes on a loaded host. With every block as
transistors 800 ns would take 800 ns / 0.14 ns per CPU second, about 95
minutes at each corner, which is over the 30 minutes that a corner may take. settle therefore runs the ring and both counters as
behavioural models fitted at its own corner (Architecture, Benches):

* the ring's frequency is a quadratic and its supply current a line in
  ``vreg``, both fitted to three transistor runs of the ring with its
  converter at the chosen band, and the converter's delay is taken from the
  middle one of those runs;
* the divider's clock-to-output delay and its latency after ``rstb`` are
  taken from a transistor run of ``divn``, and the fitted divider must give
  the same latency and a delay within 1 ps in a run of its own;
* the prescaler and the output buffer, which the loop does not use, are left
  out.

The three fitted blocks work in the phase domain (``ring_fit``, ``r2c_fit``
and ``divn_fit`` in ``benches/behavioural.sp``). The ring integrates its
frequency into a phase in cycles, the converter passes that phase on less
its own delay, and the divider holds the phase at the release of ``rstb``
and raises ``fb`` when the phase has moved on by its latency, and by N
after that. Nothing in the deck then toggles at the ring's frequency, so
ngspice steps at the reference's and the pumps' edges and at its maximum
step in between, rather than at every ring edge.

The band and the pump code come from transistor runs of bias, filter,
regulator, ring and converter held open at the presets, as the sequencer's
band search and gain calibration would set them. The inlock bench carries the
evidence on transistors alone: ten reference cycles with every block as
transistors, about 50 ns a run, at the 3 ps step of every loop deck whose ring
runs as transistors. At a 1 ps step each of its three 50 ns runs took about
1550 CPU seconds (CI run of the schematic, all three corners), which made CI
take 58 minutes. At 3 ps the whole bench took 29 CPU minutes at tt
(``signoff sim signoff/puttick.toml inlock --corner tt``, schematic), and its
figures moved by little against the 1 ps run of the same corner: static offset
-7.18 against -6.98 ps, corrections 0.188 and 0.178 against 0.184 and
0.177 mV, spur -55.3 against -57.8 dBc, power 1.6967 against 1.6958 mW, count
error 0 in both. The largest phase error over the ten cycles, which no row
reads, moved most: 17.7 against 21.8 ps.

Fitted models in the phase domain
---------------------------------

The earlier fitted ring drove ``ckp`` and ``ckn`` at 4 GHz through the
transistor converter, and the divider and prescaler counted ``ck`` as digital
events. A run of that settle deck took 877 CPU seconds for 200 ns at tt, with
49,570 time points and 3.4 Newton iterations a point. The same deck with the
phase-domain models took 425 CPU seconds, with 40,635 points and 2.5
iterations a point (both runs by hand from the deck of a CI run of the settle
bench at tt, 5 ps maximum step, on a host with seven other ngspice runs). The
phase error per reference cycle of the two runs differed by 21 ps at the
first cycle, the converter's delay that the first version of the new model
left out and that the fit now measures, and by less than 4 ps from the 14th
cycle on, about as much as 3, 4 and 5 ps steps move the old deck against each
other.

A larger maximum step does not help. The old deck stalled on the time step
within 15 ns of release at every step from 6 to 12 ps, 91 to 97 ps after a
feedback edge, and the phase-domain deck stalled at 10 and 20 ps at the first
reference edges after release, where the detector starts to switch. Both
decks therefore keep 5 ps.


Runs side by side
-----------------

The host's eight cores do not give eight times the work of one. The pfdcp
bench's deck for seed 1001 at tt (28.7 ns, 3 ps step, transistors) was run by
hand as copies side by side on an otherwise idle host: one copy took 78 and
81 CPU seconds (two runs); seven copies beside a settle loop, eight busy
cores in all, 107 CPU seconds each; fourteen copies, 111 CPU seconds each and
199 seconds for all fourteen. Eight busy cores thus give about 5.5 times the
work of one, and more runs than cores cost little more than eight. The same
deck had taken 47 to 53 CPU seconds in a pfdcp run at tt two hours earlier on
the same host, with some fifteen other ngspice runs beside it, so the host's
own speed moved by half as much again within the session; every CPU figure
on this page and under design failure "Sign-off run over CI's time" carries
that spread.


Cost of a whole run
-------------------

Every ngspice process that a bench starts ends its log with the CPU seconds
that the kernel accounted to it (``scripts/spice.py``), and the decks that
signoff runs itself end with ``rusage totalcputime``, which ngspice 45
answers with its own elapsed time. ``make cost`` reads every run's log under
``build/signoff/puttick`` and sums them by bench and corner for the spec
checks and by fault for the faults. A log without its figure fails it. This
is its output for the whole run of f1195e0 (``.ci/run`` on a clean clone with
an empty HOME, 33 minutes on 8 cores, SIGNOFF OPEN, schematic):

::

   Spec checks, ngspice seconds (runs) by bench and corner

   bench         time                  tt           ss           ff         total
   agree         CPU             687 (50)     575 (54)     743 (54)   2,005 (158)
   div           elapsed          294 (1)      307 (1)      287 (1)       889 (3)
   inlock        CPU             754 (27)     685 (26)   1,255 (33)    2,695 (86)
   model         CPU            674 (105)    721 (120)    708 (105)   2,103 (330)
   osc           CPU             679 (24)     655 (24)     712 (24)    2,046 (72)
   pfd           elapsed           62 (1)       63 (1)       60 (1)       186 (3)
   pfdcp         CPU             362 (64)     319 (64)     438 (65)   1,120 (193)
   presc         elapsed           30 (1)       34 (1)       33 (1)        97 (3)
   reg           elapsed           42 (1)       32 (1)       40 (1)       115 (3)
   ring_history  elapsed                -       57 (1)       66 (1)       123 (2)
   settle        CPU             556 (25)     610 (24)     606 (32)    1,772 (81)
   all           CPU+elapsed  4,141 (299)  4,060 (317)  4,948 (318)  13,148 (934)

   13,148 s against 12,000 s: over (110 %)

   Faults, ngspice seconds (runs) by fault and corner

   fault                        time                tt      ss      ff      total
   cp_prop_dac_top_bit (model)  CPU          670 (105)       -       -  670 (105)
   pfd_set_without_rst (pfd)    elapsed         55 (1)  56 (1)  55 (1)    166 (3)
   all                          CPU+elapsed  725 (106)  56 (1)  55 (1)  836 (108)

   836 s against 2,000 s: within (42 %)

   CPU: the kernel's CPU seconds of each ngspice process that a bench started.
   elapsed: ngspice's own wall time of each deck that signoff ran (rusage), waits for a core included.

   On 8 cores at least 29.1 minutes of ngspice
   On 2 cores at least 116.5 minutes of ngspice
   (spec checks, then faults: each group's seconds over the cores, or its longest run where that is longer; the longest is 445 s, settle at ss; chains of runs, the benches' own Python and waits are not in it)

The estimate for 2 cores is a floor: the seconds over the cores, without the
chains of runs, the benches' own Python and the logic's simulators. At 117
minutes of ngspice alone, a 2-core host would not end a whole run within
CI's 120 minutes. The deck benches' figures are elapsed times on a loaded
host, so they hold waits for a core: div's deck took 289 to 307 s in this
run.

The figures repeat from run to run: the whole run before it, of 74f3c78,
which lacked the Kv runs' longer waits and the load nodes' start in the
model's ring runs, gave identical settle, inlock, pfdcp and osc figures to
the last printed digit. agree, whose model parameters come from those ring
runs, moved by up to 0.04 points in its figures. The benches' CPU seconds
lay within 0.3 to 4 % of these, apart from the model bench, which stopped
early at tt and ff there.

What moved the cost, each measured on its own bench at one corner against
the figures before it:

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Bench
     - Change
     - Measured
   * - pfdcp
     - The main transient steps at up to 50 ps with ``chgtol=1e-17 trtol=2``;
       a stalled run is run again at 2 ps with the default tolerances.
     - 480 against 1,063 CPU s at ss and 504 against 1,079 at tt (20
       seeds); each zero within 0.04 ps of a 1 ps run at ff and tt, where
       the 3 ps step was up to 0.65 ps off.
   * - agree
     - Offset runs at 50 ps and the align run at 20 ps with ``chgtol=1e-17``;
       step runs at 20 ps with ``trtol=2``, ending once their figure can no
       longer grow (Model agreement, The loop in ngspice).
     - 710 against 1,279 CPU s at ss, 932 against 1,032 at tt; figures
       within 0.4 points.
   * - inlock
     - Offset runs at 50 ps with ``chgtol=1e-17 trtol=2``; band search counts
       only the sequencer's own bands; the align run stops at 2.25
       reference periods.
     - About 9 % at ss by its parts. The loop runs keep 3 ps: at 5 ps every
       loop deck stalled at tt, at 4 ps every one at ff, and with
       ``chgtol=1e-17`` the truncation test asks for steps under 3 ps at
       every ring edge.
   * - model
     - The noise model's detector runs at 20 ps with ``chgtol=1e-17
       trtol=1``; the pump-DAC fault is caught at tt alone by pump_dac_carry.
     - 9.7 and 4.9 against 36.7 and 71.6 CPU s at ss, jitter 4.9274 against
       4.9276 ps; the fault 670 CPU s against about 2,300 at three corners.
   * - settle
     - The tap's settling runs as its own deck with ``chgtol=1e-17 trtol=2``
       at 50 ps, and the loop continues from its state.
     - 58 against 217 CPU s for that stretch at tt, within 1 uV.
   * - osc
     - Unchanged in cost. A 3 ps maximum stalled at ff; a 1.0 ns wait after
       a band step read bands up to 0.13 % high. The waits after band steps
       that connect loads add 14 % to a tuning run.
     - 755 CPU s at ss before, 655 in this run.

The slot scheduler (``scripts/slots.py``) still orders every ngspice run of
the benches, settle's first. A whole run without it was not made, so which
benches need it is not measured; it stays for all of them.

Cuts for a two-core host
------------------------

A build host may have two cores, and past 120 minutes of CI nothing lands.
The whole run of 8fb93ef took 166 minutes under ``taskset -c 0,1``, with
17,613 CPU seconds of ngspice in the spec checks and 1,138 in the faults
(Design review, DR-35). Its benches at tt, in CPU seconds: agree 882, inlock
990, model 946, osc 994, settle 765, pfdcp 511, div 441 (elapsed). These are
the cuts made since, each measured on its own bench at one corner against
the figures before it.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Bench
     - Change
     - Measured
   * - loop (settle, inlock and agree before)
     - One calibration a corner from the bench's own block runs at N = 16,
       at the presets alone (the loop stays between them, and the bench
       fails where its tap does not): band, code, tap, static offset and
       alignment once, where agree made its own tuning and pump runs and
       settle its own band, code, offset and alignment runs.
     - Block runs 366 CPU s at tt with the ends of ``vi``, about 290
       without, against agree's own tuning and pumps of about 450 and
       settle's 200.
   * - loop
     - The static, late and early in-lock cases in one all-transistor
       transient, the reference's pulse moved at pauses while it is low.
     - 790 CPU s and 151 for its two align runs at tt (development run on
       5f6b411), against inlock's 990 for three runs.
   * - loop
     - The lock from the tap at a fixed 150 cycles, the first 40 at 5 ps
       and the rest from that run's last node voltages at 20 ps.
     - 701 CPU s at tt (lead-in 51, release 185, the rest 465), against
       settle's 765, which ended on its own figure.
   * - loop
     - Both steps in one fitted transient, each ending once it has settled
       or after three integral time constants (DR-33; Model agreement).
     - 914 CPU s at tt for 110 and 124 cycles, against agree's two runs of
       about 350 for 50 and 60 cycles: the rule that can be shown runs
       longer, because both models' tails stay above 2 % of the step
       until cycle 98 (phase) and through 124 (frequency).
   * - model
     - Each tuning run's maximum step from its fastest band's period
       (50 points a cycle, 3 ps at most), a stall run again at 2 ps.
     - 706 CPU s at tt against 946 (CI of 2f39765); at ff every tuning and
       Kv run stalled at 3 ps within its first 7 ns (design failure "Model
       tuning runs stalled at ff at a 3 ps step").
   * - pfdcp, osc
     - KLU in pfdcp's transients and osc's tuning runs.
     - 15 % and 3 % at one corner each, the same figures.
   * - reg
     - The ring transient at 3 ps with an end check.
     - The same figures at tt.

The fitted runs were tried at 80 and 50 ps. They stalled at the first wide
detector pulses (design failure "Fitted loop runs stalled at the first wide
detector pulses"), and a run that stalls is run again from its start, so
they take 20 ps.

Attempts
~~~~~~~~

1. 8fb93ef: 166 minutes under ``taskset -c 0,1``, 17,613 CPU s in the spec
   checks, SIGNOFF OPEN.
2. 2f39765, CI's own run on its host (43 minutes on that host's cores): the
   model bench stopped at ff on the 3 ps stall and the loop bench's in-lock
   run stopped at every corner on a fault in the bench's code, so its
   15,000 CPU s in the spec checks left out about 3,500.
3. 9ce907f, ``.ci/run`` on a clean clone under ``taskset -c 2-7`` (six
   cores, beside the 2-core run below): the spec checks took 19,051 CPU s,
   60 minutes, with every row measured. By bench over the three corners:
   loop 9,845, osc 2,893, model 2,733, pfdcp 1,599, div 1,291 (elapsed)
   and the other decks 690. ``make cost`` puts that at 159 minutes of
   ngspice on 2 cores at least. The same commit under ``taskset -c 0,1``
   started beside it on a clean clone; its result is under attempt 5.
4. 3c4a538, the whole run that the README's table comes from (``.ci/run``
   on a clean clone with an empty HOME under ``taskset -c 2-7``, 68
   minutes, SIGNOFF OPEN, faults 5 of 5): 17,707 CPU s in the spec checks
   and 847 in the faults, the reference deck 8.224 CPU s (2,153 and 103
   reference decks). By bench: loop 8,889 (tt 2,857, ss 2,735, ff 3,297),
   osc 2,979, model 2,559, pfdcp 1,534, div 1,170 and the other decks 575.
   ``make cost`` puts that at 155 minutes of ngspice on 2 cores at least.
5. 9ce907f, ``.ci/run`` on a clean clone with an empty HOME under
   ``taskset -c 0,1``, from 16:30 UTC, beside attempts 3 and 4 on the other
   six cores: the spec checks alone took 9,505 s (158 minutes), and ended
   FAIL on inlock_correction_up at ss, as attempt 3 did (design failure
   "Late in-lock edge came 65 ps late at ss, not 100"). Past 120 minutes
   nothing lands, so the faults that followed were not waited for.

The loop bench is now the largest, 2,735 to 3,297 CPU s a corner in
attempt 4, and within it the step run (914 at tt), the in-lock run (790)
and the lock (701). The cuts that remain, none of them made or measured yet:

* The fitted runs at a longer step where they do not stall, continuing
  from the stalled point at 20 ps rather than from the start: the 80 ps
  deck took 77 % of the 20 ps deck's CPU time where it ran through.
* The frequency step over fewer cycles: its models' tails stay above 2 %
  of the peak through three integral time constants, so the rule cannot
  end it sooner; a smaller share needs a quieter fitted loop.
* Band search's visits alone in the loop's block runs, one band at a time
  (about 90 CPU s a corner of the 135 of its runs at ``vpre_mid``).
* One align run of the loop in lock where the first correction is taken
  on trust (76 CPU s a corner).

Holding the bias cell at its operating point in the fitted decks would save
about a quarter of their cost, but the proportional path's gain depends on
the source impedance of ``vcm`` (design failure "Loop faster than the model
by the source impedance of vcm"), so that cut is not open.
