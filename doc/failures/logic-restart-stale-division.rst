A restart during the division kept the old pump code
====================================================

What failed
-----------

In a short Icarus run of ``seq``, a ``start`` with N changed from 16 to 10,
given while the division ran (``divide_step`` = 20), ended the next calibration
with ``icp`` = 15, the code of N = 16, and no failure code. A clean calibration
at N = 10 gives 10 on the same counts. The loop would then close with 1.5 times
its bandwidth and still raise lock.

The restart test of the logic bench (``tb/test_restart.py``) shows the same on
both simulators. On a copy of ``seq`` without the fix, a start and a reference
stop halfway through DIVIDE each released the loop with the band of N = 10
(band 3) and the code of N = 16 (20, where the clean calibration gives 19).
The other 24 cases on each simulator agreed, so ``restart_misses`` read 4.

Cause
-----

``seq`` loads the numerator and divisor of the division only while
``divide_step`` is 0, and nothing but the reference-domain reset cleared
``divide_step``. A ``start``, or the return from NO_REF after a reference loss,
sent the sequencer back to PRESET with the step still counting. The next
calibration's DIVIDE then skipped its load and finished the old division, whose
quotient was the old N's code.

Fix
---

``seq`` clears all of its working state (the division's step, numerator,
divisor, quotient and remainder, the gain counts, the band move, the search's
bands and counts, and the copies of the overrides) on ``start``, while
``ref_dead`` is high, in NO_REF and throughout PRESET, and sets the pump code
back to 16 on a restart. With the fix the logic bench gives ``restart_misses``
= 0 over the 52 cases of Icarus and Verilator (56 since the preset tap
added a state). The deliberate fault
``tests/faults/seq_restart_division_step.patch`` leaves only the division's
step uncleared, and the two DIVIDE cases then end in CLAMP on each simulator.
