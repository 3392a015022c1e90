Converter operating point at the slow corner
============================================

What failed
-----------
At ss the r2c bench stopped in the operating point. Dynamic gmin stepping
failed with a singular matrix at the thermal node of a cross-coupled device,
and the transient did not start (schematic, ngspice 45).

Cause
-----
Both self-biased inverters sit at their trip point, where the gain is high,
and the weak cross-coupled pair between their outputs joins them. The solver
starts from 0 V on every node and cannot reach that point.

Fix
---
The bench sets ``.nodeset`` at half the supply on the gates and outputs of the
two input inverters. The operating point then converges at tt, ss and ff with
no warning. A deck that contains the whole loop needs the same four nodesets
on its r2c instance.
