Regulator phase margin at light load
====================================

What failed
-----------
With 1 pF on ``out`` and 0.5 pF on ``vreg``, the phase margin at ff and 1 mA
was 38 to 45 degrees, with the crossover at 400 to 630 MHz and 2.5 to 3.5 dB
of closed-loop peaking (schematic, ``.ac`` on the broken loop).

Cause
-----
At light load the stage from ``out`` to ``vreg`` has its highest gain, and
the gate and ``vreg`` poles lie near 600 MHz.

Fix
---
``Cx`` (0.5 pF) now has ``Rx`` (400 Ohm) in series, which places a zero near
800 MHz, and ``Creg`` is 0.1 pF. The margin is now 71 degrees or more at
every corner and load from 1 to 5 mA, with at most 0.08 dB of peaking.

The drive stage has since been replaced (see the note on regulation lost
with the ring as load). ``Rx``, ``Cx`` and ``Creg`` are gone, and ``Cc``
(0.3 pF from ``out`` to ``vdd``) sets a single dominant pole, because the
gate, mirror and ``vreg`` poles of the new stage lie well above the
crossover. With a linear stand-in for the ring (1 to 4 mA, 11 to 20 mA/V,
1 pF), the margin on the broken loop is 74 degrees or more at tt, ss and ff
(schematic, ``.ac``).
