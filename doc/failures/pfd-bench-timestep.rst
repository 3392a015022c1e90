Detector bench stopped on a too small time step
===============================================

What failed
-----------
With a maximum step of 2 ps, ngspice stopped with "Timestep too small"
(2.5e-24 s) at the start of a falling input edge in several cases of the pfd
bench (tt, schematic). Steps of 1 ps and 5 ps ran through, and moving every
edge by 1.3 ps did not help.

Cause
-----
Not found. The stop came only at the start of a falling pulse edge with a
pulse width of 1.985 ns, and it depended on the step, which points at the
breakpoints of the pulse sources rather than at the detector.

Fix
---
The sources have a pulse width of 1.98 ns. All eleven cases then run with a
2 ps step at tt, ss and ff. A 1 ps step gave the same figures within 0.2 ps
at tt.

The first version of the bench also put eleven detectors in one deck, and its
operating point did not converge. Each case now runs on its own, one after
another, with ``alterparam`` and ``reset``. At ff the operating point of a
single detector failed too (gmin and source stepping), so every transient
starts with ``uic`` from 0 V on every node. The first reference cycle clears
whatever state that leaves, and the figures come from the second.
