Divider operating point
=======================

What failed
-----------
With N = 17 the div bench stopped in the operating point at tt. Dynamic gmin
stepping, true gmin stepping and source stepping all failed, every node
voltage came out as NaN, and the transient did not start (schematic,
ngspice 45 with KLU). The other eight values of N ran.

Cause
-----
At DC the clock is low, so the output of every TSPC flop floats and the
ripple bits and the toggle loops have no unique solution. Whether the solver
finds one depends on N, which only changes the detector's gate inputs.

Fix
---
The div bench ramps the supply from 0 V in 100 ps and starts the transient
with ``uic``, so no operating point is needed. ``rstb`` is held low for the
first 3.75 clock cycles, which loads the counter before the measurement
starts. A deck that contains the whole loop must either start the same way
or hold ``rstb`` low until the divider is loaded.
