Ring falls 15 % before the watchdog fires and holds 2.8 % low
============================================================

What failed
-----------

In the holdover bench at tt (N = 16, every block as transistors), the ring
did not keep its locked frequency when the reference stopped. Over the
40.6 ns that ``ref_dead`` took to rise, the ring fell to 15.0 % below its
locked 4.005 GHz. Once the detector was held it recovered, but only to
2.8 % below, and it stayed there until the reference returned. That is
beyond the monitor's 2 % loss-of-lock threshold for the whole hold.

Cause
-----

The first feedback edge after the last reference edge sets DN, and with no
reference edge to reset the detector DN stays on for 36.7 ns, until
``pfdrst`` rises. Both pumps sink for that time. The proportional pump pulls
``vp`` 48 mV down, which the ring follows through the regulator, and the
integral pump discharges ``vi`` by 10.8 mV. When the detector is held,
``vp`` returns to its locked value within about 40 ns, but the charge taken
from ``vi`` stays, and that sets the 2.8 % offset. The model's dead-reference
case gave the same offset (2.7 %). Leakage plays no part at this scale:
with the detector held, ``vi`` moved by 0.02 mV/us in the loop run and by at
most 0.012 mV/us over 2 us at ss without the ring.

Fix
---

None is applied. The watchdog's wait of N cycles of ``ck8`` and its
synchroniser set the charge lost. A shorter wait, a detector that drops DN
when no reference edge follows within one period, or a sequencer that
restores ``vi`` from the last calibration's tap on the flag would each
reduce the offset. The sequencer calibrates again when the reference
returns in every case, so lock itself is not affected.
