Divider runt at the release of rstb
===================================

What failed
-----------
The div bench's release sweep found runts on ``fb`` at every corner when
``rstb`` rose just before a ``ck`` edge (transistors, 4.95 GHz, N = 10 and
18 alike). At tt, ``rstb`` crossing mid-rail 3.3 ps before the edge gave a
pulse to 0.57 V (82 %) that stayed above mid-rail for 10 ps, and 1.5 ps before
it a bump to 0.25 V. At ss the window reached from 21 ps to 0.3 ps before the
edge (pulses to 26 to 88 % of the supply, the widest 18 ps above mid-rail),
and at ff a pulse to 54 % came at 2.9 ps before it.

Cause
-----
``rstb`` reaches the first stage of the output flop directly, while the load
flop samples it on the same ``ck`` edge. A release inside the flops' sampling
window leaves the output flop part-way for one clock phase, which shows on
``fb``. This is read from ``fb`` and ``rstb`` alone; the flops' inner nodes
were not probed.

Fix
---
``divn`` now passes ``rstb`` through a two-flop synchroniser on ``ck`` before
its load and output flops, so the release reaches them just after a clock
edge and is taken cleanly on the next one. The first ``fb`` edge comes two
cycles later, on edge N + 2. The release sweep then finds no runt at tt, ss
or ff (div bench through ``signoff sim``, N = 10 and 18, 20 phases each).
The release order stays as well: the sequencer releases ``rstb`` at a
reference rising edge and the detector, with ``preset``, at the next falling
edge, 2 ns later (Architecture, Logic).
