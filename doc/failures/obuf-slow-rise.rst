Output buffer rise time at the slow corner
==========================================

What failed
-----------
The first output buffer, with a 24-fin output stage, rose in 27.1 ps into
20 fF at 4.5 GHz at ss (obuf bench, schematic), above the 25 ps aim. The fall
time was 20.5 ps.

Cause
-----
An slvt PMOS fin carries 28 uA at ss against 34 uA for the NMOS (gm/ID
tables, vgs = vds = 0.665 V), so an equal fin count leaves the rising edge
slow.

Fix
---
The output PMOS has 32 fins and the stage before it 12. The rise time at ss is
now 20.9 ps and the fall time 20.6 ps.
