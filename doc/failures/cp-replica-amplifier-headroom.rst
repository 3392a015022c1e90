Replica amplifier output below its tail
=======================================

What failed
-----------
The replica amplifier of both pumps was a five-transistor OTA with an NMOS
pair, its output driving the UP sources' gate. At ss and vp = 0.55 V the
replica node settled 5 mV off vp and the UP/DN mismatch reached 2.8 % at code
16 (DC sweep, schematic). In the integral pump the output had to reach 0.46 V
at code 31 while the tail sat near 0.45 V.

Cause
-----
With inputs at 0.55 V the pair's common source sits near 0.37 V in the
proportional pump, and the output of a five-transistor OTA cannot go below it.
The UP sources' gate must sit at 0.43 to 0.47 V.

Fix
---
Both replica amplifiers are symmetric OTAs. Two PMOS copies and an NMOS mirror
form the output, which can then swing to within about 0.1 V of either rail.
The mismatch at ss and vp = 0.55 V is still above 2 %, because the UP source
there has 0.115 V of supply headroom less its switch's drop.
