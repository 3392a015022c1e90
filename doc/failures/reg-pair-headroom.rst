Regulator pairs in triode
=========================

What failed
-----------
In the first sizing the mirror load was ``pmos_lvt`` with two fins at 5 uA
each. Its source-gate drop of 0.41 V put the mirror node at 0.29 V, only 80 mV
above the tails at 0.21 V, so the pairs' drains sat near triode. The gain of
the first stage was 1.4 to 2.4 and the regulator's DC loop gain was 2 to 15 at
tt with a 1 to 5 mA resistive load (schematic, ``.ac`` on the broken loop).

Cause
-----
A low-threshold NMOS pair at its working inputs leaves its tails near 0.22 V,
and an ``lvt`` PMOS needs about 0.4 V of source-gate drop at that current.

Fix
---
The load is ``pmos_slvt`` with four fins at ``l=42n``. The mirror node now
sits at 0.41 V at tt and 0.38 V at ss, and the first stage gains 10 to 35.

With the PMOS drive stage the pairs' drains must also stay out of triode
with 0.55 V on ``vi`` at ss, where the tail of that pair rises to 0.34 V.
The load is therefore 16 fins at 0.63 uA per fin, which puts the mirror node
at 0.49 V at tt and ss (schematic, ``.op``).
