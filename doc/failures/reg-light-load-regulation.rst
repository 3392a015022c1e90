Regulation lost at light load and 125 C
=======================================

What failed
-----------
With ``Ndrive`` as ``nmos_rvt`` of 24 fins at ``l=21n`` and no bleed on the
gate, the regulator lost regulation at 1 mA at ff, 125 C and 0.665 V. The
broken-loop DC gain fell to 0.2 and ``vreg`` settled at 0.57 V with both
inputs at 0.45 V (schematic, ``.op`` and ``.ac``). At 1 mA and ss the loop
gain was 9.

Cause
-----
The node ``out`` cannot fall below the pairs' tails, and the tails follow
``vreg``. At 125 C the drive device still conducts at that floor, and the
1:32 mirror turns its current into more than 1 mA of pass current.

Fix
---
``Ndrive`` is now ``l=42n``, and ``Rsrc`` (4 kOhm to ``vdd``) takes 50 to
75 uA of its current before the mirror. At ff, 125 C and 0.665 V the loop gain
at 1 mA is now 26 and ``vreg`` is 0.458 V with a 450 Ohm load.

Still open
----------
Below about 0.5 mA at ff, 125 C and 0.665 V the regulator still lost control
(0.645 V with a 10 kOhm load). This drive stage has since been replaced by a
PMOS from ``vdd`` feeding the pass mirror through an NMOS mirror, which the
first stage can switch fully off, and ``Rsrc`` was removed with it (see the
note on regulation lost with the ring as load).
