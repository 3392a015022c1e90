gm/ID undefined in deep weak inversion
======================================

What failed
-----------

The first gm/ID table at the ff corner held ``nan`` and ``inf`` for
pmos_rvt at l = 42 nm and Vds = 0.735 V, at Vgs of 0 to 10 mV. The drain
current read at 0 and 5 mV was exactly zero.

Cause
-----

The table took the drain current from the current of the voltage source on
the drain. At -40 C that device carries about 0.05 pA at Vgs = 0, and the
source current is resolved only in steps of about 0.2 pA, so the lowest
points read zero and their derivative was noise. A tighter absolute
tolerance (``abstol=1e-16``) kept the sweep from finishing within ten
minutes, so that run was stopped and the option dropped.

Fix
---

The table now uses the model's channel current (the ``ids`` operating-point
value), which is exact at every bias. Each sweep checks it against the drain
source's current wherever the current exceeds 10 nA and fails if they differ
by more than 1 %. The largest difference in the runs at tt, ss and ff was
0.10 %.
