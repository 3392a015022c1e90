Lock at the ends of the range
=============================

The divide ratio runs from 10 to 18, so the loop must lock at 2.5 GHz and at
4.5 GHz at every corner. The two ends are hardest where the ring's bands run
out. At ff even band 0, the slowest, runs at 3.13 GHz at ``vpre_lo``, and at
ss band 15, the fastest, reaches only 4.53 GHz at ``vpre_hi``. The sequencer
keeps an end band when its target lies within one and a half preset spans of
the band's counts, and the bias cell's preset string continues one span below
``vpre_lo`` in eight more taps, so that ``vi`` can start near such a lock
point. The two runs on this page close the loop at those ends: N = 10 at ff
and N = 18 at ss.

How the runs start
------------------

You run each end with ``make lock N=10 CORNER=ff`` or ``make lock N=18
CORNER=ss``, which runs the settle bench outside signoff and plots its loop.
The bench calibrates as the sequencer does, on open-loop transistor runs:
band search at ``vpre_mid``, then the counts at ``vpre_lo`` and ``vpre_hi``,
with the sequencer's own arithmetic for the band's step, the end bands'
reach, the pump code and the preset tap. It then fits the ring and converter
at the corner about the ``vreg`` that the tap should give (30 mV each side),
and the divider at N.

The deck starts from its operating point with ``vi`` held at ``vpre_lo`` by
the preset switch (``psel`` 0, ``ptap`` at tap 12), as after the sequencer's
second count. At the fourth reference edge the sequencer selects the tap
(``ptap``, and ``psel`` 1, or ``psel`` 2 for tap 16), and 32 reference cycles
later it releases ``rstb`` on a rising edge and the detector and preset switch
on the falling edge after it. Bias, preset tree, filter, pumps, detector and
regulator are transistors throughout. The ring, converter and dividers are
the fitted phase-domain models.

The tap's settling runs as its own deck up to 1 ns before the release, and
the loop's deck continues from its node voltages. The fitted ring's phase is
moved there so that ``rstb`` rises 0.2 ring cycles ahead of a ring edge. The
tap's deck holds the detector, so only the preset moves, and it runs with
``chgtol=1e-17 trtol=2`` at a 50 ps maximum step. At tt that deck took
58 CPU seconds, against 217 at the loop's own 5 ps step with ``trtol=1``, and
the two ended within 1 uV in ``vi``, ``vp``, ``vreg`` and ``vpre_tap`` and
within 0.001 ring cycles in phase (the tap's deck of the settle bench at tt,
commit 2d2748f, and the same deck run again at the loop's step). ``vx``,
which the hold switch parts from ``vi`` until release, differed by 4.9 mV. A
200 ps maximum step stalled 72 ns into that deck. A single run through the
release would have taken the loop's step for the whole stretch, and it could
not place ``rstb`` against a ring phase that it had not yet computed.

Results
-------

Both runs come from commit f1195e0 (``make lock N=10 CORNER=ff`` and ``make
lock N=18 CORNER=ss`` side by side, 23 December 2026), on the ring with held
band loads and the stiffer preset path, with the ring, converter and dividers
fitted and every other block as transistors (schematic, ngspice 45). The
error at release is the ring's frequency 1 ns before ``rstb`` rises, against
N times 250 MHz. The time to settle counts from the detector's release to the
first reference edge after which the phase error stays within 60 ps.

.. table:: Lock at the ends of the range (settle bench, commit f1195e0)

   ================================ ==================== ====================
   Figure                           N = 10, ff           N = 18, ss
   ================================ ==================== ====================
   Band                             0                    15
   Band's span over the presets     3.1458 to 3.7114 GHz 4.0482 to 4.5299 GHz
   Counts at vpre_lo and vpre_hi    402 and 475          518 and 579
   Target count (32 N)              320                  576
   Pump code                        11                   23
   Tap (psel, ptap)                 0 (1, 0)             16 (2, 12)
   vi 1 ns before release           0.3769 V             0.4444 V
   Error at release                 +1.15 %              +1.05 %
   Phase error at the first fb edge +489.8 ps            +290.5 ps
   Final error, last 10 cycles      20.6 ps              39.0 ps
   Time to settle within 60 ps      242 ns               402 ns
   Run after release                360 ns               520 ns
   vi at the end                    0.3740 V             0.4395 V
   ================================ ==================== ====================

At N = 10 and ff the target lies 82 counts below ``vpre_lo``'s, more than a
span (73 counts) and within the one and a half spans that band 0 keeps, so
the sequencer takes tap 0. ``vi`` had settled onto that tap by the release
(``vpre_tap`` 0.3769 V, within 1 uV), 5.4 mV below the line through the runs
at ``vpre_lo`` and ``vpre_hi``. The ring still ran 1.15 % fast there, so the
loop pulled ``vi`` a further 2.9 mV below tap 0, and the error stayed within
60 ps from 242 ns after release. At this end the taps below ``vpre_lo`` do
what they are for, and the loop locks with 21 ps left.

At N = 18 and ss the target lies 3 counts under ``vpre_hi``'s, which rounds
to tap 16, ``vpre_hi`` itself. The fitted ring ran 1.05 % fast at the
release, and ``vi`` ended 4.9 mV under where it started. The first feedback
edge came 290 ps late, as the divider's latency of 20 cycles puts it, and
the phase error then decayed with a time constant near the integral zero's,
as in the design failure "Slow settling from the worst band landing". It
stayed within 60 ps from 402 ns after release.

Runs of commit 3b5abd7, before the ring's band loads were held and the preset
path made stiffer, gave 16.9 ps after 238 ns at N = 10, ff (tap 0, +0.89 %
at release) and 33.4 ps after 370 ns at N = 18, ss (+0.83 %).

.. image:: lock_n10_ff.png

.. image:: lock_n18_ss.png

The same start at N = 16
------------------------

The settle bench of the whole run of f1195e0 (``.ci/run`` on a clean clone)
gave these figures from the same start.

.. table:: settle at N = 16 from the tap's own settling (whole run of f1195e0)

   =================================== ========== ========== =========
   Figure                              tt         ss         ff
   =================================== ========== ========== =========
   Band, code, tap                     10, 16, 13 14, 21, 14 3, 15, 11
   vi 1 ns before release, to vpre_tap -0.002 mV  -0.14 mV   +0.001 mV
   Error at release                    +1.61 %    +1.24 %    -0.41 %
   Phase error at the first fb edge    +296.2 ps  +315.2 ps  +378.2 ps
   Final error, last 10 cycles         28.2 ps    40.3 ps    8.3 ps
   Time to settle within 60 ps         354 ns     442 ns     66 ns
   Run after release                   480 ns     560 ns     200 ns
   =================================== ========== ========== =========

``vi`` reaches its tap within 0.14 mV at every corner, so the start is set by
the tap's place and not by its settling. At tt the counts, 467 and 545
against 512, put the target 4.6 steps above ``vpre_lo``, which rounds to tap
13, and the band bows above the line through its presets, so the ring ran
1.61 % fast at the release, about a tap step. The loop then took 354 ns to
settle within 60 ps. At ss the same rounding and bow left it 1.24 % fast.
The taps are placed on the line through two counts, so a start of up to about
a tap step from the lock point remains, and the loop's integral path removes
it.
