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
