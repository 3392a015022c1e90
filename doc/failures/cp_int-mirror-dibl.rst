Integral pump current high from drain-induced barrier lowering
==============================================================

What failed
-----------
With 1:1 ratios through the chain, the integral pump gave 1.29 uA at code 16
instead of 1.0 uA at tt, and 1.37 uA at ss (DC sweep, schematic).

Cause
-----
At 62.5 nA a fin every mirror runs in weak inversion, where drain voltage
raises the current. Each copy's drain sits 0.2 to 0.3 V above its diode: the
DAC devices at 0.39 V against 0.20 V, the PMOS copy at 0.50 V against 0.20 V
and the sink at 0.36 V against 0.20 V. A sweep at ``l=42n`` gives 7 % more
current from 0.2 V to 0.4 V of drain voltage.

Fix
---
The PMOS copy feeding the sink's diode has 12 fins against the 16 of the DAC's
diode, and the sink's diode is the same size as the sink. The pump gives
1.00 uA at tt, 1.07 uA at ss and 1.01 uA at ff, at code 16 and vx = 0.45 V (DC
sweep, schematic).
