Late in-lock edge came 65 ps late at ss, not 100
================================================

What failed
-----------
In the whole run of 9ce907f on six cores (``taskset -c 2-7``, schematic,
transistors), ``inlock_correction_up`` read 0.0991 mV at ss against its
0.1 mV limit, where it had read 0.1989 mV in the inlock bench before. The
loop bench's first late edge at ss came only 64.9 ps late
(``late_start_ps``), and the early segment's first edge 109.9 ps early.

Cause
-----
The in-lock run holds its static, late and early segments in one transient,
and the static segment starts at the detector's release. At ss the loop was
still moving there: its error reached 34 ps over the static segment and
ended it about 31 ps from the static offset. The reference then moved a
plain 100 ps earlier, so the late segment started 65 ps late of the offset,
and its ten cycles of integral charge moved ``vi`` by about two thirds of a
100 ps step's. The early segment already moved the reference from where the
late segment had left it, which is why it read 0.257 mV.

Fix
---
The late segment's move is taken from the static segment's last error as
the early one's is from the late segment's: the reference moves earlier by
100 ps plus the static offset less that error, so the first late edge comes
100 ps late of the static offset (``in_lock`` in ``scripts/loop_bench.py``).
