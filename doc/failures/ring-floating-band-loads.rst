Band frequency follows the charge of its switched-off loads
===========================================================

What failed
-----------
Runs of one band alone, at ``vi`` 10 mV either side of a lock point, read up
to 4 % faster than the tuning table at the same ``vreg`` (tt, band 7), so
their ``Kv`` was not taken for the loop model (Loop model, Parameters at the
lock point).

Cause
-----
Each band load of the ring returns to ``vreg`` through PMOS switches that
the band bits drive. When a switch opens, the far plate of its load keeps
the charge it had at that instant and then follows its ring node. Where that
plate swings sets the load: a plate that swings up near the switch's gate,
at ``vdd``, opens the switch's channel for part of each cycle and adds load.
The band's frequency at one ``vreg`` therefore depends on when each of its
switches last opened.

Schematic runs at tt, band 7, ``vreg`` 0.4465 V, show it:

.. list-table::
   :header-rows: 1

   * - Run
     - Frequency
   * - The tuning table's run at ``vpre_mid``, band 7 reached from band 6
     - 3.192 GHz
   * - Band 7 alone from its own operating point, as the trial ran it
     - 3.236 GHz
   * - Band 7 alone, every floating plate started at its ring node plus 0,
       0.5 or 1 times ``vreg``
     - 3.286, 3.205 and 3.184 GHz

``vreg`` agreed within 0.05 mV across these runs. The table's reading moved
by 0.04 % over the 50 ns after its window, and ``vi`` behind its 10 kOhm
settled within 0.02 mV 3.5 ns after the start, so neither the settling
times nor the frequency estimate explain the difference. The band order and
the starting point matter only through the charge that they leave on the
plates. The dropped runs' own reading, 3.209 GHz at 0.4404 V, lies beyond
this spread, and its ``vreg`` lies 4.5 mV below the 0.4449 V that ``vi``
10 mV under the lock point gives here. Their deck was not kept, so that part
is not traced.

The difference lasts. Held for 400 ns on an ideal ``vreg``, band 7 went
from 3.2415 to 3.2359 GHz from its own operating point and from 3.2901 to
3.2843 GHz with every plate started low. A plate that swings above the gate
discharges over hundreds of ns (its top fell from 0.77 to 0.64 V in 400 ns),
and one below it keeps its level. A locked loop, which holds its band for
microseconds, therefore runs each band at whatever charge its last switching
left, within about 3 %. The slope of the frequency against ``vreg``, over
the frequency, stayed within 1 % across those states (5.29 to 5.34 per V).

Each run of the tuning table leaves its own charge, so the points of one band
at different presets come from different states. At ff, in the model bench of
commit 2160d05, the slopes between the points of band 5 read 25.0, 21.2, 26.8
and 22.7 GHz/V of ``vreg``, and the table's parabola gave ``Kv`` 25.06 GHz/V
at the greatest bandwidth (N = 18, band 5). Band 5 alone with the regulator
gives 24.02 GHz/V there.

Fix
---
The model takes ``Kv`` at each lock point that it judges again from a run of
the ring alone in that band, which reads both levels of ``vreg`` in one state
(Loop model, Parameters at the lock point).

The ring cell now has a resistor across each of its 26 band loads, from the
plate to the load's own ring node, and one from each of the 10 middle nodes
of the series switch pairs to the same ring node. An open switch's far side
then keeps no charge of its own. The plate swings with its ring node between
``vss`` and ``vreg``, so it stays at least ``vdd`` - ``vreg`` below the
switch's gate at every corner, and a middle node sits at the node's mean.
Each resistor makes 4 ns with its load (45 kOhm for 88.1 fF up to 320 kOhm
for 12.5 fF, and each middle node through its load's value), so that a plate
settles over about eight time constants in the 32 ns that the sequencer
gives a band before it counts (8 reference cycles). At ss, where resistors
and capacitors both scale by 1.2, the time constant is 5.8 ns. With a closed
switch the resistor lies across the load, where it draws ``vreg``/2 over its
value from ``vreg`` and adds a conductance of 1/(2 pi f x 4 ns) of the load's
susceptance, 1.6 % at 2.5 GHz.

The hand trial of 300 kOhm from each plate to ``vreg`` was not taken. It
holds the plate's mean at ``vreg`` while the plate still follows its ring
node, so the plate's peak reaches the switch's gate once ``vreg`` passes
about 0.465 V at ss, which the ring needs near the top of its range.

The deck bench ``ring_history`` checks the fix. It runs the ring alone on
``vreg`` held at 0.5 V, the top of the regulator's range at ss 125 C and
ff -40 C, in bands 0, 7 and 15, each once with every load plate and middle
node started at 0 V and once with every one at ``vdd``, and counts 8 cycles
from 32 ns. Band 7 is the middle band because it leaves three series loads
on the middle nodes of their pairs with the ``vreg`` side open. Band 8 opens
only single switches, and it moved by 0.0024 % at ss and 0.0008 % at ff on
the old cell (a first version of the deck with the converter and a 2 ps
step). The row ``band_history`` allows 0.1 % at ss and ff. These are
schematic runs of ``signoff sim signoff/puttick.toml ring_history --corner
ss`` and ``--corner ff``, on commit 1c495af (old cell) and 7aa57e6 (the
cell with the resistors):

.. list-table::
   :header-rows: 1

   * - Corner, band
     - Old cell, low and high start
     - Old cell, difference
     - New cell, low and high start
     - New cell, difference
   * - ss 125 C, band 0
     - 1.7917, 1.7917 GHz
     - 0.0004 %
     - 1.8001, 1.8001 GHz
     - 0.0000 %
   * - ss 125 C, band 7
     - 3.1444, 3.0270 GHz
     - 3.73 %
     - 3.0510, 3.0510 GHz
     - 0.0004 %
   * - ss 125 C, band 15
     - 5.6902, 5.6904 GHz
     - 0.0036 %
     - 5.6923, 5.6925 GHz
     - 0.0028 %
   * - ff -40 C, band 0
     - 3.9616, 3.9616 GHz
     - 0.0010 %
     - 3.9725, 3.9726 GHz
     - 0.0025 %
   * - ff -40 C, band 7
     - 5.9595, 5.5953 GHz
     - 6.11 %
     - 5.7672, 5.7676 GHz
     - 0.0058 %
   * - ff -40 C, band 15
     - 8.6147, 8.6138 GHz
     - 0.011 %
     - 8.6170, 8.6175 GHz
     - 0.0065 %

Band 0 holds every switch closed, so its differences show the deck's own
resolution at a 4 ps step. In band 7 at ff the new cell's two starts differed
by 3.7 % over the first nanoseconds and by 0.006 % after 30 ns, so the band
settles with a time constant of about 4.3 ns there. Each run took 72 to 92 s
by ngspice's own clock on a loaded host, and 70 CPU s (ss) and 90 CPU s (ff)
by ``time`` for the same decks run alone.

Band 0 with every load on, on ``vreg`` held at 0.5 V with the converter
(schematic, both cells in one deck), shows what the resistors cost a band:

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency
     - Swing of ``ckp``
     - Current from ``vreg``
   * - ss 125 C
     - 1.7917 to 1.8001 GHz
     - 503.4 to 503.0 mV
     - 2.473 to 2.540 mA
   * - ff -40 C
     - 3.9654 to 3.9764 GHz
     - 509.7 to 509.3 mV
     - 4.135 to 4.235 mA

The osc bench (``signoff sim signoff/puttick.toml osc --corner ss`` and
``--corner ff``, schematic, commit 54a8dd7 against the cell of 7aa57e6)
read, before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``f_low_ghz``
     - ``f_high_ghz``
     - ``overlap_min_pct``
     - ``start_ns``
     - ``latch_ns``
   * - ss -40 C
     - 0.7711, stopped
     - 6.6933, stopped
     - 90.3, stopped
     - 0.871, (0.92)
     - 0.191, (0.19)
   * - ss 25 C
     - 0.8586, stopped
     - 6.1398, stopped
     - 87.8, stopped
     - 0.842, (0.84)
     - 0.198, (0.20)
   * - ss 125 C
     - 1.0359, 1.0400
     - 5.6812, 5.6839
     - 82.83, 82.92
     - 0.959, 0.821
     - 0.197, 0.196
   * - ff -40 C
     - 1.6493, 1.6566
     - 8.6501, 8.6525
     - 92.94, 94.07
     - 0.818, 0.834
     - 0.109, 0.110
   * - ff 25 C
     - 1.8181, 1.8264
     - 7.9241, 7.9275
     - 90.86, 92.44
     - 0.815, 0.816
     - 0.116, 0.116
   * - ff 125 C
     - 2.1222, 2.1295
     - 7.2494, 7.2524
     - 86.40, 88.45
     - 0.876, 0.882
     - 0.119, 0.119

Every band ran up to 1.1 % faster at ss 125 C and up to 3.7 % at ff -40 C
(band 7 at ``vi`` 0.3 V), and the ring drew up to 4.5 % (ss) and 6.4 % (ff)
more current, both in band 0 at ``vi`` 0.3 V. The start times in brackets
are the latest of the stopped runs' own logs, which the bench did not print
as figures. The bench's CPU time was 757 s before and 781 s after at ss, and
826 s and 791 s at ff (24 ngspice runs each).

At ss -40 C and 25 C the bench stopped on its own drift check in band 8,
-0.80 % and -0.52 % from the first half of the band's window to the second
(band 4 read -0.41 % and band 12 -0.20 % at -40 C). The run at tt 25 C that
redraws the tuning curves stopped the same way (band 8, -0.61 %), so the
curves were not redrawn. The bench gives each band 1.5 ns after its step.
The band itself settles fast. The ring alone on ``vreg`` held at 0.38 V and
at 0.45 V, stepped from a settled band 7 to band 8 at ss -40 C (schematic),
ran within 0.003 % of its final frequency 2 ns after the step. What moves is
``vreg``. In the bench's run at ``vi`` 0.3 V it fell from 383.00 to
382.30 mV between the two halves of band 8's window, against 381.47 and
381.40 mV before the change. The twelve loads that the step connects now
start from their ring node's mean rather than from ``vreg``, so they draw
their charge from ``vreg`` at once. Its lowest point after the step fell
from 363.1 to 336.3 mV, and it then overshot to 384.4 mV (mean over 0.5 ns)
and recovered through the regulator over several nanoseconds, against
381.8 mV before. A copy of that deck stopped after band 8, with every new
resistor four times larger (16 ns), still read -0.53 % in band 8, against
-0.80 % for the same copy with the cell's values. The same copy held in
band 8 for 21 ns after the step read the band 1.3 % above its final
1.4775 GHz 2.3 ns after the step, 0.17 % above 6.3 ns after it and 0.02 %
above 10.4 ns after it, while ``vreg`` fell from 382.8 to 381.2 mV. The old
cell's table gave 1.4764 GHz there.

The regulator bench (``signoff sim signoff/puttick.toml reg --corner ss``
and ``--corner ff``, schematic, the ring in band 8) read, before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth
     - Supply rejection
     - Ring current
     - Ring's capacitance on ``vreg``
   * - ss
     - 186.6, 189.0 MHz
     - 31.71, 31.70 dB
     - 1.784, 1.817 mA
     - 0.455, 0.579 pF
   * - ff
     - 715.1, 848.9 MHz
     - 38.89, 38.87 dB
     - 2.682, 2.730 mA
     - 0.479, 1.744 pF

The bench takes the ring's capacitance from an ``.ac`` of the ring at its
balanced operating point, where the new resistors now tie the load plates to
the ring nodes. Why it rose to 3.6 times its old value at ff was not traced.

At tt the osc bench (``--corner tt``) stopped in band 8 at -40 C and 25 C as
well (-0.73 % and -0.61 %). At 125 C it read ``f_low_ghz`` 1.4942,
``f_high_ghz`` 6.4778, ``overlap_min_pct`` 86.31, ``start_ns`` 0.927 and
``latch_ns`` 0.150 on the new cell, in 928 CPU s for the three temperatures.
The old cell was not run at tt.

The tuning sweeps' wait after a band step
-----------------------------------------

A step connects the loads whose bits all go low, and each connected plate
then draws its charge from ``vreg``. These are the loads that each step of
the code order connects (fF before ``cscale``, both phases; every other step
connects none):

.. list-table::
   :header-rows: 1

   * - Step
     - Load connected
   * - 1 to 2
     - 126.8 fF
   * - 3 to 4
     - 293.4 fF
   * - 5 to 6
     - 101.8 fF
   * - 7 to 8
     - 418.0 fF
   * - 9 to 10
     - 74.4 fF
   * - 11 to 12
     - 150.8 fF
   * - 13 to 14
     - 49.4 fF

A copy of the osc bench's tuning deck at ss -40 C, with 12 ns after each of
these steps and 1.5 ns after every other (schematic, the cell of 7aa57e6),
shows how the band after the largest step recovers. The drift is the bench's
own check over the window that opens at that wait. The error is against the
band's last three cycles, 12 to 14 ns after its step.

.. list-table::
   :header-rows: 1

   * - Wait after 7 to 8
     - Drift, ``vi`` 0.3 V
     - Error, ``vi`` 0.3 V
     - Drift, ``vi`` 0.55 V
     - Error, ``vi`` 0.55 V
   * - 1.5 ns
     - -1.01 %
     - +2.28 %
     - -0.20 %
     - +0.49 %
   * - 2.5 ns
     - -0.55 %
     - +1.18 %
     - -0.07 %
     - +0.15 %
   * - 4.0 ns
     - -0.28 %
     - +0.61 %
     - -0.03 %
     - +0.04 %
   * - 5.0 ns
     - -0.14 %
     - +0.31 %
     - -0.03 %
     - +0.01 %
   * - 6.0 ns
     - -0.11 %
     - +0.22 %
     - -0.02 %
     - +0.01 %
   * - 8.0 ns
     - -0.05 %
     - +0.07 %
     - +0.02 %
     - +0.00 %

At 1.5 ns the other steps' drifts at ``vi`` 0.3 V grew with the load
connected, from -0.05 % (13 to 14) and -0.07 % (9 to 10) through -0.11 %,
-0.13 % and -0.18 % (1 to 2, 5 to 6, 11 to 12) to -0.34 % (3 to 4). At
``vi`` 0.45 V and 0.55 V none reached 0.20 %.

Both sweeps now wait 8 ps for each fF that a step connects, on top of their
own settling time (1.5 ns in the osc bench, 2.5 ns in the model's tuning
runs), so a band after 7 to 8 waits 4.8 ns and 5.8 ns. The first band of a
run waits its lead alone. The figures keep their definitions, and every band
keeps its own window of three cycles. The waits add 9.7 ns to a run through
all 16 bands. The tests check the table of loads against the ring cell.

The osc bench (``signoff sim signoff/puttick.toml osc``, schematic, commit
d8d4122) now reads every band at ss and tt:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``f_low_ghz``
     - ``f_high_ghz``
     - ``overlap_min_pct``
     - ``start_ns``
     - ``latch_ns``
   * - ss -40 C
     - 0.7743
     - 6.6948
     - 90.37
     - 0.922
     - 0.191
   * - ss 25 C
     - 0.8627
     - 6.1424
     - 87.85
     - 0.843
     - 0.198
   * - ss 125 C
     - 1.0400
     - 5.6835
     - 82.88
     - 0.821
     - 0.196
   * - tt -40 C
     - 1.1319
     - 7.6739
     - 92.31
     - 0.886
     - 0.145
   * - tt 25 C
     - 1.2579
     - 7.0383
     - 90.28
     - 0.825
     - 0.151
   * - tt 125 C
     - 1.4942
     - 6.4777
     - 86.29
     - 0.927
     - 0.150

Band 0 has no step before it and reads as before. Band 15 moved by 0.02 %
at most. Band 8 at ``vi`` 0.3 V now reads 1.4816 GHz at ss -40 C, against
1.5037 GHz at the old wait (from the same run's waves, drift check off) and
1.4777 GHz 12 ns after its step. The tuning curves at tt 25 C were redrawn
from ``benches/osc.py --corner tt --plot``, with band steps of 6.18 to
8.19 % and ``Kv`` 20.51 GHz/V at band 10.

The tuning runs alone at ss -40 C, old and new wait side by side on the same
host load, took 203 and 231 CPU s (``vi`` 0.3 V and 0.55 V, +14 %), with
12 % and 19 % more simulated time. The whole bench took 781 CPU s at the
old wait and 765 CPU s at the new one at ss, 928 and 724 CPU s at tt, and
791 and 722 CPU s at ff, each pair on a different host load, so those
totals show the load rather than the waits.

The model's tuning runs alone at ss 125 C, as its bench starts them (every
band at ``vpre_mid``, bands 8 to 15 at the ends of ``vi`` and the presets,
each in two halves), passed their 0.2 % drift check at either wait. They
took 342 and 350 CPU s side by side. Each half starts at band 8 or 12 from
its own operating point, so the step 7 to 8 falls between halves and the
largest steps within one are 3 to 4 and 11 to 12. No band moved by more than
0.06 % (band 12 at ``vpre_mid``). At tt 25 C (bands 2 to 13 at the ends of
``vi`` and the presets) they passed at either wait too, in 459 and 494 CPU s
side by side, and band 4 read 0.22 % faster at ``vpre_mid`` and 0.17 % at
``vi`` 0.55 V with the longer wait.

At ff the osc bench passed at either wait. The longer one moved
``f_high_ghz`` by 0.01 % at most and ``overlap_min_pct`` from 94.07, 92.44
and 88.45 to 94.04, 92.53 and 88.72 (-40 C, 25 C, 125 C), and band 4 at
``vi`` 0.55 V, -40 C, read 4.8814 GHz against 4.8606 GHz.

What remains
------------
A step that sets a bit disconnects that bit's loads, and their plates start
from ``vreg`` and not from their ring node's mean. The band then runs slow
and recovers over several ns, about as fast as the plate resistors (5.8 ns
at ss) bring the plates to their mean. The plates' swing was not traced, so
this cause is inferred. In the deck with 12 ns waits at ss -40 C, ``vi``
0.45 V, bands 2, 4, 6 and 10 read 0.49, 0.62, 0.57 and 0.36 % below their
late reading 1.5 ns after their step, and 0.11, 0.16, 0.12 and 0.08 % below
it after 8 ns. Within a window of three cycles this moves the frequency by
under 0.08 %, so the drift checks do not see it. The same recovery moved
band 4 at tt and ff above, where the step 3 to 4 now waits 2.3 ns longer.
Every band after a step that sets a bit therefore reads up to about 0.6 %
slow in both sweeps at ss -40 C, and perhaps more at ff -40 C. Waiting it
out, five time constants after each such step, would add some 27 ns to each
of 15 bands at ss and make each run about five times as long.

Kv at the lock points
---------------------
The first whole run on the new cell (``.ci/run`` of 74f3c78 on a clean
clone) stopped the model bench at tt and ff in its runs of the ring
alone at the lock points: band 7 at tt moved by +4.5 % of the step's change
between its two readings below ``vreg``, against the 3 % that the Kv run
allows. Those runs waited 0.4 ns after each 10 mV step of ``vreg`` and 1.5 ns
before the first, because on the old cell an open plate kept its charge and
the band answered a step of ``vreg`` at once. On the new cell an open load's
plate follows its ring node's mean through its resistor, so the band settles
after a step of ``vreg`` over a few ns. Hand runs of the same deck (band 7,
tt, schematic) drifted by -3.1 % with a 5 ns lead and a 4 ns wait, -0.55 %
with 10 and 8 ns, and +0.02 % with 20 and 15 ns, where Kv read 17.49 and
17.52 GHz/V. The Kv runs now take 10 ns before the first level and 8 ns
after each step, about 35 CPU seconds more a run. Every ring run of the model
bench and the osc bench now also starts each open load node at its ring
node's voltage, which leaves no charge across its load, rather than at
``vreg``.

The loop sees this as a slow part of ``Kv`` with a time constant of a few ns,
near 30 MHz, above the loop's 6 to 10 MHz, and the Kv runs now measure it
settled. Its phase lag at the loop's crossover was not measured.

The whole run of f1195e0 (``.ci/run`` on a clean clone) ran every bench on
the new cell and ended SIGNOFF OPEN, with every row met that was met before
and band_history at 0.0028 % (ss) and 0.0065 % (ff).
