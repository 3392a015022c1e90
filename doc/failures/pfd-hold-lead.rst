Detector hold fell too late for a single pump
=============================================

What failed
-----------
With the reference 100 ps ahead of the feedback, ``hold`` fell only 1.9 ps
before ``upb`` (pfd bench, tt, schematic, 2 ps maximum step). The aim is 5 to
15 ps, so that the integral path's series switches close before a pump turns
on. At zero error the lead was 7.9 ps, because both latches then pull ``hold``
down together.

Cause
-----
The four-input NOR that makes ``hold`` had one-fin NMOS devices, so a single
latch discharged it slowly. The pass gate on the ``upb`` path had two fins and
ran 3 ps ahead of the two-inverter ``up`` path, which took away the rest of
the margin.

Fix
---
The NOR's NMOS devices have three fins and its PMOS stack six, and the pass
gate has one fin. At tt the lead is now 7.8 ps at +100 ps and 12.6 ps at zero
error, the lag after the last pump edge is 12 to 14 ps, and the skew between
``up`` and ``upb`` is under 2 ps (pfd bench, schematic). The smallest lead is
6.0 ps at ff and 10.5 ps at ss. The lag reaches 18.2 ps at ss, above the aim,
which keeps the series switches closed a little longer after the pumps turn off.
