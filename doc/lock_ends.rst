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

Both runs come from commit 3b5abd7, with the ring, converter and dividers
fitted and every other block as transistors (schematic, ngspice 45). The
error at release is the ring's frequency 1 ns before ``rstb`` rises, against
N times 250 MHz. The time to settle counts from the detector's release to the
first reference edge after which the phase error stays within 60 ps.

.. table:: Lock at the ends of the range (settle bench, commit 3b5abd7)

   ================================ ==================== ====================
   Figure                           N = 10, ff           N = 18, ss
   ================================ ==================== ====================
   Band                             0                    15
   Band's span over the presets     3.1263 to 3.7051 GHz 4.0470 to 4.5308 GHz
   Counts at vpre_lo and vpre_hi    400 and 474          518 and 579
   Target count (32 N)              320                  576
   Pump code                        10                   23
   Tap (psel, ptap)                 0 (1, 0)             16 (2, 12)
   vi 1 ns before release           0.3771 V             0.4435 V
   Error at release                 +0.89 %              +0.83 %
   Phase error at the first fb edge +502.0 ps            +298.9 ps
   Final error, last 10 cycles      16.9 ps              33.4 ps
   Time to settle within 60 ps      238 ns               370 ns
   Run after release                360 ns               520 ns
   vi at the end                    0.3749 V             0.4396 V
   ================================ ==================== ====================

At N = 10 and ff the target lies 80 counts below ``vpre_lo``'s, more than a
span (74 counts) and within the one and a half spans that band 0 keeps, so
the sequencer takes tap 0. ``vi`` had settled onto that tap by the release
(``vpre_tap`` 0.3771 V, within 0.1 mV), 2.9 mV below the line through the
runs at ``vpre_lo`` and ``vpre_hi``. The ring still ran 0.89 % fast there, so
the loop pulled ``vi`` a further 2.2 mV below tap 0. The first feedback edge
came 502 ps late, the phase error reached -252 ps at 80 ns, and it stayed
within 60 ps from 238 ns after release. At this end the taps below ``vpre_lo``
do what they are for, and the loop locks with 17 ps left.

At N = 18 and ss the target lies 3 counts under ``vpre_hi``'s, which rounds
to tap 16, ``vpre_hi`` itself. ``vi`` was still 0.5 mV under the mean that the
open-loop run at ``vpre_hi`` had held, and rising at 40 uV/ns. The fitted ring
ran 0.83 % fast there, where that open-loop run had counted 0.68 % fast
(4.5308 GHz); the fit's own point at the same ``vreg`` (4.537 GHz, from the
ring on an ideal ``vreg``) is 0.14 % faster than the regulated run. ``vi``
ended 4.3 mV under ``vpre_hi``. The first feedback edge came 299 ps late, as
the divider's latency of 20 cycles puts it, so the detector first pushed
``vi`` up by 0.6 mV before the error turned. The phase error then reached
-276 ps at 76 ns and decayed with a time constant of about 180 ns, near the
integral zero's, as in the design failure "Slow settling from the worst band
landing".

.. image:: lock_n10_ff.png

.. image:: lock_n18_ss.png

The same start at N = 16
------------------------

The settle bench under signoff (``signoff sim signoff/puttick.toml settle
--corner C``, commit 3b5abd7) gave these figures from the same start.

.. table:: settle at N = 16 from the tap's own settling

   =================================== ========== ========== =========
   Figure                              tt         ss         ff
   =================================== ========== ========== =========
   Band, code, tap                     10, 16, 12 14, 21, 14 3, 15, 11
   vi 1 ns before release, to vpre_tap -0.02 mV   -0.81 mV   +0.00 mV
   Error at release                    -0.41 %    +0.92 %    -0.51 %
   Phase error at the first fb edge    +382.2 ps  +328.2 ps  +382.7 ps
   Final error, last 10 cycles         13.6 ps    39.8 ps    2.1 ps
   Time to settle within 60 ps         90 ns      402 ns     78 ns
   Run after release                   240 ns     520 ns     200 ns
   =================================== ========== ========== =========

At ss the tap leaves the ring 0.92 % fast, more than half a tap step (about
0.7 %). The counts, 472 and 530 against 512, put the target 5.52 steps above
``vpre_lo``, just over the rounding to tap 14, where the unrounded frequencies
put it 5.43 steps up. The band also bows 4.7 MHz above the line through its
presets at ``vpre_mid``, which moves the lock point further down, and ``vi``
was still 0.8 mV short of its tap at the release. That start took 402 ns to
settle, where the earlier start from an ideal ``vi`` 0.80 % slow took 126 ns.

The ring and bias cells may change on other branches after these runs. Every
figure on this page belongs to commit 3b5abd7.
