Holdover starts a few percent off after the reference stops
===========================================================

What failed
-----------

In the dead-reference case of the logic bench (N = 16, locked, model with the
plan's parameters), the ring ran 2.7 % below its locked frequency once
``ref_dead`` had held the detector reset. The flag itself came 73 ns after the
last reference edge, within the specification's 1 us.

Cause
-----

Until the watchdog fires, the feedback edges find no reference edge, so the
detector holds DN on. For the 8 reference periods that the watchdog waits and
its synchroniser (about 36 ns), the integral pump at code 15 discharges ``vi``
by about 10 mV, and the ring follows at about 10 GHz/V from ``vi``.

Fix
---

None is applied. The watchdog waits the 8 expected periods that the
architecture sets, and the sequencer calibrates and locks again when the
reference returns (1.81 us later in the same case). A shorter wait, or a
detector that drops DN when no reference edge follows within one period, would
shorten the offset.
