Integral pump operating point failed at ff
==========================================

What failed
-----------
At ff (-40 C) the operating point of the integral pump failed at code 16 with
"trouble with node" on the ``ibi`` input and a time step too small. Code 31
converged.

Cause
-----
The code switches sat in the sources of the DAC devices. An off bit left that
source node joined only through off devices, whose leakage at -40 C is near
1e-15 A, so the matrix was close to singular.

Fix
---
The switches of the integral pump now sit in the drains. An off DAC device
then holds its drain at vss, and no node is left floating. The proportional
pump keeps its source switches, because their current needs the full gate
drive, and its operating point converges at every corner and at codes 1, 16
and 31.
