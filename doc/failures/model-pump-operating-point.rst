Model bench: pump operating points not found
============================================

What failed
-----------
The model bench measures the pumps' currents from DC runs with UP or DN held.
With DN held, the operating point of ``bias``, ``cp_prop`` and ``cp_int``
stopped after dynamic gmin stepping, true gmin stepping and source stepping
had all failed, first with a singular matrix at ``xcpi.su2`` (tt, schematic).
With the first-cut cells, two of the 20 mismatch seeds failed the same way
with UP held, and separate operating points for each code took about 1 s
each, 5 s with the bias cell's filter. At ss the sweep with DN held stopped
at code 2, and the operating point at code 2 alone then failed from rest,
at ``xbias.vd``.

Cause
-----
With DN held, ``cp_int``'s node ``su2`` has no DC path, so the matrix is
singular however the solver starts. The other failures started from rest or
from a distant code, and each stopped at the bias cell's divider node ``vd``.

Fix
---
Every DC deck of the bench sets ``rshunt=1e12``, a 1 TOhm conductance from
every node to ground. It moves a pump's current by a few pA at most, against the
integral pump's 60 nA at code 1. The nominal operating point at code 16 is
found first, and every other pump run (the code sweeps and each seed) starts
from it through ``.nodeset``. The codes are a DC sweep, which starts each
point from the one before. A sweep can still stop at one code, so each half
of its codes is then swept again from its own operating point, down to
single codes. Dynamic gmin stepping can still meet a singular step at a
device's internal node and then complete, and the bench accepts that warning
only when the stepping completed.
