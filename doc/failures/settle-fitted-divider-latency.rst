Fitted divider released too early
=================================

What failed
-----------
The first settle run at tt with the ring and dividers fitted slipped a whole
cycle after release. The phase error went from +277 ps to +2.2 ns and then
to -1.8 ns before it settled (settle bench, tt, behavioural ring and
dividers with every other block as transistors). Its last ten cycles still
met lock_typical at 26.7 ps, but only after 420 ns.

Cause
-----
The fitted divider gated its clock with ``rstb`` and counted from
``i_count = 0``. For ngspice's ``d_fdiv`` that count raises the output on
the first clock edge after release, and the gate itself made that edge when
``rstb`` rose while the clock was high. The first feedback edge therefore came
37 ps after release instead of N cycles later. The detector saw it before the
next reference edge, set DN, and held DN on for most of a reference period.

Fix
---
The fitted divider samples ``rstb`` on the clock's rising edge, as the
transistor divider's load flop does, and takes its start count from the
measured latency. The fit then runs the behavioural divider once with those
parameters and fails unless it starts after the same number of cycles as the
transistor divider. At tt both start on edge N for N = 10 and 16.
