Proportional pump short of current at code 31
=============================================

What failed
-----------
At code 31 the proportional pump gave 58.8 uA at tt and 53.3 uA at ss
instead of 62 uA, at vp = 0.45 V (DC sweep, schematic).

Cause
-----
The DN steering switch had four fins. At 53 uA and ss it dropped 0.27 V, so
the sink's drain sat at 0.18 V against 0.36 V on its diode, and the sink lost
current.

Fix
---
The DN switches and their replica have eight fins. The sink's drain now sits
at 0.27 V at code 31 and ss, and the pump gives 60.6 uA at tt and 57.1 uA at
ss (DC sweep, schematic). The rest of the shortfall at ss comes from the
mirror chain.
