Sign-off run over CI's time
===========================

What failed
-----------
The whole sign-off (``signoff run signoff/puttick.toml``) did not end within
CI's 120 minutes on 8 cores. The run before it had taken 75 minutes, and the
model bench then failed early at ss and ff. Once the model bench ran to its end
at every corner, it ran six times a run (three corners, and again for the pump
DAC fault), and the sum of the benches' work no longer fitted.

A CI run of the same commit on a host shared with other work showed where
the time went (elapsed seconds of every ngspice run, by bench, summed): osc
34,000, agree 19,700 before its step runs had ended, model 18,400, inlock
18,200, settle 11,400 before its loop had ended, pfdcp 10,700, div 3,900, and
the other benches 2,100. One run of that host's loop decks took 4.1 times its
CPU time.

Cause
-----
Three things. The settle bench's closed loop cost 4.4 CPU seconds per
simulated ns, because the fitted ring drove the transistor converter at 4 GHz
and the divider counted its edges as digital events, so ngspice stepped at
every ring edge. It runs 360 to 720 ns after release, it starts only after
about 20 other bench runs have ended, and the faults start only after it, so
it set the run's length. The agree bench measured every band at all five
tuning points although it locks at N = 16 alone. The osc bench measured every
band at ``vi`` = ``vcm`` too, which no row reads.

Fix
---
The ring, converter and divider of the fitted loop decks work in the phase
domain (Simulator speed, Fitted models in the phase domain), which halves the
cost of a settle or agree run at the same 5 ps step. agree measures the presets
only in the bands that calibration counts at N = 16, and their neighbours.
osc measures ``vi`` = ``vcm`` only in ``make osc-plot``. inlock runs its three
cases side by side, because they end its longest chain.

A whole run after these changes (commit e94a485, on 8 cores) took 111
minutes, 91 for the spec checks and 20 for the faults. It still put settle's
loop at 3.6 to 4.6 CPU seconds a ns, because it shared the cores
with agree, inlock, pfdcp and the logic bench, and settle at ss runs 720 ns.
The same run showed pfdcp stopped by its 30-minute time-out at every corner
(20 seeds and two more cases, two at a time, beside the osc, model and
inlock runs), as agree had been by its 45 minutes in the run before. Each
command bench therefore sets its own scheduling priority
(``spice.lower_priority``): settle and pfdcp keep the default, agree runs 3
below it and every other command bench 8 below it, so that settle's loop
keeps a core and pfdcp ends in time. The deck benches that signoff runs
itself keep the default too. pfdcp's time-out is 45 minutes and agree's 60.

Second attempt: slots for ngspice runs
--------------------------------------
CI's own run of aa9fe84, with the priorities above, took 6440 s (107
minutes). A whole run of the same commit on this project's host, with every
ngspice process's CPU time sampled every 10 s and stopped at 21 minutes,
showed the cores busy throughout (7.2 of 8 on average) and only the nine osc
runs ended by then. The last of them (ff, 125 C) took 15 minutes and held its
bench slot while it ran 8 below the default beside pfdcp at the default, so
that pfdcp at ss waited for that slot. The model's tuning runs at ff took
300 CPU seconds each, twice those at tt.

Each command bench at tt on aa9fe84, all side by side (``signoff sim``, CPU
seconds of their ngspice runs): agree 1518, inlock 1272, pfdcp 1253, model
1035, settle 929, osc 881 for its three temperatures, and logic 115 of its
own. Three corners of that, ss dearer than tt, and the model bench three times
more for the pump DAC fault, come to about 27,000 CPU seconds: some 56
minutes of all eight cores at once before any wait for a chain, at the host's
speed of that hour. Eight runs side by side give about 5.5 times the work of
one, and more runs than cores cost little more (Simulator speed, Runs side by
side).

Changes (commits d3df782 and 3cc7b84):

* Every ngspice run of the benches waits for one of eight slots shared by the
  whole machine, fault copies included (``scripts/slots.py``): settle first,
  then agree, inlock, osc and model, then pfdcp, with one step up for each
  minute of waiting, and every run without a transient ahead of them all.
  settle's loop then keeps a core of its own from its start.
* osc and pfdcp keep the default scheduling priority, model and inlock run 4
  below it; pfdcp runs four seeds at once, the model eight runs, with each
  tuning run's bands in two halves side by side.
* Band search counts two bits a round (three runs side by side where the
  sequencer counts two), in settle and inlock.
* Runs that do not depend on each other run side by side: inlock's alignment
  beside its static offsets, agree's alignments beside its static offsets, the
  three static-offset runs, and the ring and divider fits of settle and agree.

The single benches at tt on d3df782 (``signoff sim``, one corner each) gave the
figures of aa9fe84: settle 27.059 ps after 560 ns, inlock count error 0,
corrections 0.2264 and 0.1776 mV, pfdcp 22.04 ps, agree 4.02 and 8.35 %
(4.03 and 8.33 before), model bandwidth 6.557 to 9.796 MHz, margin 55.81 deg
(6.559, 9.790 and 55.82 before).

A whole run of d3df782 on this host ran its spec checks in 5256 s and ended
with the model bench at ss stopped by its 40-minute time-out: its tuning runs
had ended at 25.6 minutes, and its 40 mismatch operating points, each a few
seconds, then waited 21 minutes for slots behind the long transients of
inlock, pfdcp and agree, so its noise runs had not ended. The host ran at
about half its earlier speed in that hour: the osc runs took 535 to 600 CPU
seconds a temperature against 285 to 334 in the run of aa9fe84 an hour before.
In that run settle's loops kept their cores (1033, 1225 and 1131 s for the
loops at tt, ss and ff) and the pump DAC fault ran the model bench at tt and
ss in 9 minutes side by side. Runs without a transient now go first, and the
model bench's time-out is 60 minutes (3cc7b84).

The whole run of 3cc7b84 (``.ci/run`` on a clean clone with an empty HOME,
no other work on the host) took 82 minutes: the spec checks 4330 s, ending
SIGNOFF OPEN with every row met or pending, and the faults 582 s (3 of 3
caught). The host ran at about its speed of the aa9fe84 run (osc 303 to 384
CPU seconds a temperature). settle started at 38 to 40 minutes (55 to 57 in
the run of d3df782) and its loops took 1015, 1404 and 1206 s at tt, ss and
ff; the model bench ended in 16, 20 and 12 minutes at tt, ss and ff, and the
pump DAC fault's three model runs within 9 minutes.

What remains
------------
Scheduling alone cannot bring a whole run to 60 minutes, because the work
itself fills the cores for about that long. The largest single runs are
settle's loop at ss (720 ns, from the worst band landing; DR-22's finer
preset of ``vi`` from the calibration counts would shorten it) and agree's two
step runs, which ran all 60 cycles at every corner in the whole run of
d3df782: neither response stayed within 2 % of its scale for 10 cycles (2.6 ps
for the frequency step at tt), while the locked loop's error wandered by 3.5,
4.3 and 7.3 ps from cycle to cycle before the step (tt, ss, ff).

Third attempt: work that no row reads
-------------------------------------
Each ngspice run of the benches was timed with the CPU time that it took
(``signoff sim`` at one corner, every ngspice process under ``time``). Three
pieces of that work were read by no row:

* The block benches of r2c, obuf, bias, lpf and cp, which no row reads, took
  2, 17, 426, 403 and 355 CPU seconds at ss, about 1,200 a corner. They now
  live in ``benches/blocks.toml``, which includes the sign-off configuration,
  and run in ``make blocks`` and ``make crossings``.
* The agree bench swept both pumps through all 31 codes (about 375 CPU
  seconds at tt, of which the first sweep of DN from code 16 down stopped at
  code 1 after 115 seconds and was run again in halves), although it reads
  the pumps at the code that calibration gives at N = 16 alone. It now sweeps
  only from code 16 to that code (none at tt, 16 to 21 at ss, 14 to 16 at
  ff), after its tuning runs, and marks every other code as not measured. Its
  block runs took 180 s at tt against 315 s, with the same figures (4.0239 %
  and 8.3470 %).
* pfdcp ran one sample without mismatch (about 80 CPU seconds a corner),
  which no row reads.

The rest was read. ``.options klu`` saved 5 % on a tuning run and nothing on
a pfdcp run, and made a pump sweep report singular matrices that the runs
refuse, so it was not taken. ``itl2=200`` let the tt pump sweep through code
1 in one run, but made the ff sweep 30 % slower, so it was not taken either.

Fourth attempt: shorter loops and fewer block runs
--------------------------------------------------
The whole run of ad6f5dc (``.ci/run`` on a clean clone with an empty HOME)
took 94 minutes, and CI's own run of the next commit 105. settle started
about 40 minutes in and its loops took 1068 s at tt and 1333 s at ss and ff,
and the faults took 15 minutes after the spec checks.

* The sequencer now presets ``vi`` to the tap nearest the lock point (design
  failure "Cold start past its limit at ff with a weak integral pump"), so
  settle starts within about 1 % of its frequency rather than half a band
  step off. Its loops ran 320, 240 and 320 ns at tt, ss and ff, against 560
  to 720 ns, and took 445, 375 and 796 CPU seconds (``signoff sim`` at each
  corner, the ff loop with the smaller step after a stall).
* The model bench sweeps the pumps only from code 16 to the codes that
  calibration gives over N, the nominal parts and every seed, with two codes
  to spare, and runs ``vpre_lo`` and ``vpre_hi`` only in the bands that
  calibration counts (2 to 13 at tt, 0 to 6 and 8 at ff). Its ngspice runs
  took about 900 CPU seconds at tt against 1358. The second round at the lock
  points (DR-25) adds about 30 CPU seconds a corner.
* The reg bench's load step, which no row reads, moved to the block bench
  ``reg_step``; the ring's load measured in its place keeps the deck at
  51 CPU seconds at tt against 72.

The whole run of 2160d05 (``.ci/run`` on a clean clone with an empty HOME,
with no other work on the host but one osc run during its faults) took 91
minutes: the spec checks 4342 s and the faults 1062 s. settle started about
45 minutes in, behind the model, inlock and pfdcp runs, and its loops took
780, 665 and 1041 s at tt, ss and ff as the bench logged them. The model
bench took 769, 2019 and 1609 s at tt, ss and ff, and the pump DAC fault ran
it again in 544, 802 and 509 s. The shorter loops therefore saved little of
the whole run: the chain before settle and the fault's model runs set it,
and 60 minutes still needs less work in the model, inlock and pfdcp runs.

Fifth attempt: the noise runs side by side
------------------------------------------
The five command benches of the slow corner, run side by side with every
ngspice process timed (``signoff sim`` on 11a06d7, one corner each), took
1711 CPU seconds in agree, 1656 in inlock, 1556 in pfdcp, 1349 in the model
and 771 in settle. The model bench at ss ended after 11 minutes, 7 of them in
its noise runs, although those took only about 530 CPU seconds: the runs
that need the ring's impulse sensitivity waited for it, and the detector,
pump and divider runs then went two at a time behind them. The detector's
two runs alone took 190 CPU seconds and started last.

The detector, pump and pump on-time runs, which need no ring run, now start
with the ring's two operating points, and the rest of the noise runs go six
at a time once the impulse sensitivity is known. The noise section at ss
then took 218 s against 7 minutes, with the same jitter (4.93 ps), in a run
that shared the host with the model at ff and settle at tt and ff. This
shortens the model bench at ss, which also sets the length of the faults,
where the pump DAC fault runs it again.

The work itself is unchanged. The corners of every row in the limits file
were read against the corners at which each bench runs, and every bench and
corner that runs is read by a row, so the spec checks still need about
25,000 CPU seconds. The runs of the ring alone that now give ``Kv`` at the lock points
(Loop model, Parameters at the lock point) add about 18 CPU seconds a corner.

The whole run of e475275 (``.ci/run`` on a clean clone with an empty HOME,
no other work on the host) took 97 minutes: the spec checks 4759 s, ending
SIGNOFF OPEN, and the faults 986 s (4 of 4 caught). The model bench ended in
19, 20 and 19 minutes at tt, ss and ff (13, 34 and 27 in the run of
2160d05), and the pump DAC fault's three model runs in 568, 707 and 408 s.
settle still started 44 minutes in, while inlock at ff (46 minutes) and
pfdcp (35 to 37 minutes a corner) still ran, and its bench at ff, which
ended the spec checks, took 32 minutes against 15 at tt and ss. The sixteen taps add 24 devices to the bias cell, which
every loop, pump and tuning deck holds. The spec checks took 7 minutes
longer than in the run of 2160d05, and no single change here was timed on
its own against that run.

Sixth attempt: half the work
----------------------------
Every ngspice run's log now ends with its CPU seconds, and ``make cost``
sums a whole run's logs by bench and corner (Simulator speed, Cost of a
whole run). The work was cut where a deck has long quiet stretches or a run
read more than its figure needs: pfdcp, agree's offset, align and step runs,
inlock's offset runs, settle's tap lead-in and the noise model's detector
runs take ``chgtol=1e-17`` with a larger maximum step; agree's step runs end
once their figure can no longer grow; inlock counts only the sequencer's own
bands; and the pump-DAC fault is caught by pump_dac_carry, a row judged at
tt alone, so it reruns the model bench once instead of three times.

The whole run of f1195e0 (``.ci/run`` on a clean clone with an empty HOME,
no other work on the host) took 33 minutes: the spec checks 1,728 s, ending
SIGNOFF OPEN, and the faults 250 s (4 of 4 caught). Its spec checks took
13,148 CPU seconds of ngspice, against the 12,000 they should, and its
faults 836, against 2,000. inlock's three locked-loop runs a corner, which
keep their 3 ps step because every larger step stalled at tt or ff, are the
largest part left (2,695 CPU s over the three corners), then the model bench
(2,103), osc (2,046) and agree (2,005). On 2 cores the spec checks alone
would take at least 117 minutes of ngspice, so a 2-core host would not end a
whole run within CI's 120 minutes.

Seventh record: the same work on a slower day
---------------------------------------------
The whole run of 4416329 (``.ci/run`` on a clean clone with an empty HOME,
no other work on the host but the writing of documents) took 49 minutes,
over CI's 45: the spec checks 2,552 s, ending SIGNOFF OPEN, and the faults
374 s (4 of 4 caught). Its spec checks took 19,082 CPU seconds of ngspice
(``make cost``), against 13,148 for f1195e0. Between the two commits only the
divider's ripple devices grew (Divider counting 17 at N = 16 with doubled
wire loads) and the noise model's buffer run lets a completed gmin stepping
through; the osc bench, whose cells and deck did not change, took 2,488 CPU
seconds against 2,046, and two runs of the same divider deck, one after the
other on the otherwise idle host, took 9.3 and 9.9 s. The two wire-load runs
of that day took 17,825 and 14,187 CPU s for the same kind of work. Most of
the rise is therefore the host's speed, which the CPU seconds of a process
include, and not the design; the divider's wider devices were not timed
apart from it. No step was cut after this run: the 12,000 s target and the
45 minutes stay unmet here, with the largest parts as before (inlock 3,856,
agree 3,417, settle 3,065 CPU s over the three corners).

The whole run of 9cc6668 after it (the same cells and benches; only the
wire-load report script and documents differ), again on a clean clone with an
empty HOME, took 36 minutes: spec checks 1,897 s, ending SIGNOFF OPEN, faults
273 s (4 of 4). Its spec checks took 14,366 CPU seconds of ngspice (inlock
2,644, osc 2,661, model 2,377, agree 2,092, settle 1,862, pfdcp 1,216, div 950,
the other decks 566) and its faults 903. The 12,000 s target stays missed by
2,366 s; on 2 cores the spec checks would take at least 127 minutes.

Eighth record: the flow and a slower host
-----------------------------------------
The whole run of f3ea9c7 (``.ci/run`` on a clean clone with an empty HOME,
started 2026-12-24 00:48 UTC, no other work on the host) took 90 minutes:
the spec checks 4,799 s, ending OPEN on phase_margin alone, and the faults
507 s, where the flow fault of that commit was not counted as caught
(Implementation of the logic), so the run ended SIGNOFF FAIL. Its spec
checks took 33,234 CPU seconds of ngspice (``make cost``: inlock 6,265,
model 5,513, osc 5,177, agree 5,156, settle 4,674, pfdcp 2,976, div 2,106,
the other decks 1,367) against 14,366 for the same benches in the whole run
of 9cc6668, and its faults 1,790 against 2,000. The osc bench, whose cells
and deck did not change between the two commits, took 5,177 CPU seconds
against 2,661, so the host ran about twice as slow per run that day. The
flow bench started 54 to 64 minutes in, when a slot freed, and ran beside settle
and agree at the end. On 8 cores that is at least 73 minutes of ngspice,
and on 2 cores 292. CI's 45 minutes and the 12,000 s target stay unmet,
and no step was cut after this run.
