Inverter bench stopped on a singular matrix
===========================================

What failed
-----------

The FO4 bench of scripts/inverter_delay.py stopped at the tt corner, rvt
flavour, 0.675 V supply. ngspice wrote its waveform, but the log held
"singular matrix: check node npfosidefo1#di", so the run was rejected as a
fatal one.

Cause
-----

The warning came from the initial operating point, not from the transient.
Without a starting guess the solver fell back on dynamic gmin stepping, and
while it stepped it met a singular matrix at an internal drain node of the
twelve-fin side load. Gmin stepping then completed, which is why the run
still produced data.

Fix
---

Every net of the inverter chain now carries a ``.nodeset`` at the logic level
it settles to with the source low, so the operating point converges at once
without gmin stepping. The rejection of the warning was kept. After the fix
every supply at every corner ran with no singular matrix in its log.
