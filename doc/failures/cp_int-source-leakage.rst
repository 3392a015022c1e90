Integral pump UP source leaked above its smallest current
=========================================================

What failed
-----------
At ss and 125 C with code 1, the integral pump's UP current was 0.19 uA while
the DN current was 0.11 uA, so the net current with both pumps on was 79 % of
the DN current (DC sweep, schematic).

Cause
-----
The UP source was ``pmos_slvt`` with 16 fins. At ss and 125 C it leaks about
12 nA a fin with its gate at vdd, so the replica amplifier could not turn it
down to the 62.5 nA of code 1.

Fix
---
The UP source and its replica are ``pmos_lvt``, which leaks about 2 nA a fin
at ss and 125 C. With 8 fins the mismatch at code 1, ss and vx = 0.45 V fell
to 0.9 % (DC sweep, schematic). The final size of 16 fins, chosen for random
matching, leaks about 33 nA, so code 1 is the least code that the replica loop
can still hold at ss and 125 C.
