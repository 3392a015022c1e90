Pump DAC switches starved at high codes
=======================================

What failed
-----------
The first proportional pump had a PMOS DAC whose code switches were NMOS
devices between each DAC drain and the sink's diode. At code 31 the pump gave
46 uA instead of 62 uA (DC sweep of the pump alone, tt, schematic), and every
DAC drain above the least significant bit sat at 0.60 V.

Cause
-----
The diode node rises to 0.39 V at 62 uA, so an NMOS switch with its gate at
vdd has only 0.31 V of gate drive and limits the current.

Fix
---
The DAC is now NMOS, mirrored from the ``ibp`` diode, and each code switch sits
in the source of its DAC device with the full supply on its gate. A PMOS diode
collects the sum and a quarter-size PMOS copy feeds the sink's diode.
