Prescaler and divider benches stopped on a too small time step
==============================================================

What failed
-----------
Started from the invalid Johnson state 0100, the presc bench stopped at
0.48 ns with "Timestep too small" (5e-24 s) and trouble reported at the
driver's first inverter (tt, schematic, 4 ps maximum step). A relative
tolerance of 1e-4 let that case run, but at ff both the presc and the div
bench then stopped the same way within the first few nanoseconds. At ff the
operating point of the presc bench from state 1010 also failed, after gmin
stepping, source stepping and the transient operating point.

Cause
-----
The exact cause was not isolated. The failure depended on the maximum step
alone, as in the detector bench, since steps of 3 ps, 2.5 ps and 2 ps ran
through at ff while 4 ps, 4.04 ps and 5 ps did not, with the same edges. The
operating point failed because only the stage outputs were held by ``.ic``,
so the inner nodes of the stacks floated.

Fix
---
Both benches step at most 1/80 of the input period (2.5 ps at 4.95 GHz),
which keeps 80 steps a cycle, and put the first clock edge 1.3 ps off that
grid. The presc bench keeps ``reltol=1e-4`` and sets ``.ic`` on every net of
the prescaler and its driver, so the operating point converges without gmin
stepping at every start state and corner.
