Integral pump mirrors leaked at code 1 once widened
===================================================

What failed
-----------
With every mirror of the integral pump widened for matching (128-fin
``nmos_lvt`` sink and diode, 64-fin ``pmos_lvt`` diode), the pump gave 285 nA
at code 1 at ss and 125 C instead of 62.5 nA, and 1.31 uA at code 16 (DC
operating point, schematic).

Cause
-----
At ss and 125 C the devices leak, with the gate at the source, 0.77 nA a fin
(``nmos_lvt``) and 2.1 nA a fin (``pmos_lvt``) at 42 nm. At code 1 the wide
PMOS diode carried under 1 nA a fin, less than its own leakage, so its gate
rose to vdd and the chain passed leakage instead of the code's current.

Fix
---
Every device whose current follows the code (the PMOS diode and its copy,
the sink, its diode and replica, the UP source and its replica, and the
replica amplifier's tail) is ``rvt``, which leaks 0.10 nA a fin (NMOS) and
0.37 nA a fin (PMOS) there, and is sized so that code 1 still runs at several
times that leakage (32 PMOS and 64 NMOS fins). The DAC keeps ``lvt``, because
its units carry 15.6 nA a fin at every code. The pump now gives 92 nA at code
1 and 1.08 uA at code 16 at ss, vx 0.45 V (against 120 nA and 1.06 uA
before the change).
