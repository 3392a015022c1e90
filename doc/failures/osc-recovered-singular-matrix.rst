Oscillator bench stopped by a recovered singular matrix
========================================================

What failed
-----------

In a CI run of ``signoff run signoff/puttick.toml`` after the ``vcm`` driver
became two-stage, the osc bench stopped at ff 25 C and at tt -40 C in the
operating point of its ``vi`` = 0.55 V sweep, so range_low, range_high,
band_overlap, ring_start and ring_latch had no figure there. The other seven
corner and temperature pairs ran.

Cause
-----

The log shows ``Warning: singular matrix: check nodes xr2c.gate_p and
vsup#branch`` between ``Starting dynamic gmin stepping`` and ``Dynamic gmin
stepping completed``. The converter's self-biased inverters sit at their trip
point, and the stepping passed through a singular point on its way, then
converged. ``scripts/spice.py`` took any ``singular matrix`` in a log as a
failed run, so a solved operating point was reported as a failure.

Fix
---

The osc bench's operating point now fails on a singular matrix only where no
gmin or source stepping that was under way completed after it
(``spice.run`` with ``recovered=True``, ``tests/test_spice.py``). A singular
matrix outside stepping, or one whose stepping failed, still fails it. Every
other run still fails on any singular matrix, because several benches fall
back to another start when their operating point fails, and their results
were taken with that behaviour.

Second occurrence
-----------------

After the bias cell gained its preset tap string, the whole run of 2160d05
stopped the osc bench at ss 125 C in the same operating point. There the
singular matrix at ``xr2c.gate_p`` fell inside a dynamic gmin stepping that
failed, true gmin stepping failed too, and source stepping then completed,
so the operating point was solved. ``spice.run`` now counts a singular
matrix as recovered where every line from it to a stepping's completion is a
stepping note or another singular-matrix warning, so a chain of steppings
that ends in a completion recovers it, and one that ends without one still
fails the run (``tests/test_spice.py``).
