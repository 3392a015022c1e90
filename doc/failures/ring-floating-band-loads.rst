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

What remains
------------
The ring cell keeps its floating loads, so a band step still moves the band
by up to 3 % at one ``vreg``. Band search and gain calibration count each band
in the state that their own steps leave, and the tuning table carries the
same spread into every figure that reads a band's frequency. A weak path
from each switched-off plate to a fixed level sets the plate's mean and so
the band's frequency. A hand run at tt, band 7, ``vi`` at ``vpre_mid``, of a
copy of the ring with 300 kOhm from each of its 36 load plates to ``vreg``
gave 3.1867 GHz after 80 ns with every plate started low and 3.1865 GHz with
every plate started high, against 3.286 and 3.184 GHz without the
resistors. The band then no longer depends on its history (within 0.01 %),
it runs 0.2 % below the table's 3.192 GHz at the same ``vreg``, and a plate
started low settles with about 20 ns. The cell is not changed yet, because
that changes every bench's ring and needs every row measured again.
