Regulation lost with the ring as load
=====================================

What failed
-----------
In open-loop runs of the whole loop at tt, band 8, with ``vp`` and ``vi`` at
0.446 V, ``vreg`` sat near 0.476 V and moved only about 0.22 V per volt of
``vi`` (schematic, transient). The ring drew about 2.6 mA with an incremental
conductance of about 20 mA/V.

Cause
-----
The drive stage was an NMOS (``Ndrive``) from ``out`` into the diode of the
pass mirror. ``out`` cannot fall below the pairs' tails, so the first stage
could not cut the pass current below what ``Ndrive`` carries at that floor,
and the bleed resistor on the gate took gain at heavy load. The loop then
had little gain left in both directions.

Fix
---
The drive stage is now a PMOS (``Ndrive``) from ``vdd`` with its gate on
``out``, feeding the pass mirror through a 1:4 NMOS mirror (``Nsink_d``,
``Nsink_o``). A high ``out`` turns the pass device fully off, and the NMOS
mirror can pull the pass gate to within 0.1 V of ground. The pairs' drains
were swapped so that ``out`` rises with ``vreg``. The gate bleed, ``Rx`` and
``Creg`` were removed, and ``Cc`` (0.3 pF from ``out`` to ``vdd``) sets the
dominant pole. The mirror load is 16 fins at 0.63 uA per fin, and ``Ndrive``
runs at the same density at 2.5 mA of pass current, so ``out`` sits at the
mirror node in the middle of the load range.

With the real ring and ``r2c`` as the load at tt (schematic, 2 ps transient,
``vp`` at 0.45 V), ``vreg`` is 0.4503 V with ``vi`` at 0.45 V and 0.4997 V
with ``vi`` at 0.55 V in band 8, and the slope on 5 mV steps of ``vi`` is
0.48 to 0.50 in bands 0, 8 and 15.

Still open
----------
With ``vi`` at 0.3 V, ``vreg`` is about 5 mV above 0.375 V at tt (ring
transient), and the small-signal weight of ``vi`` drops at that end. The
pairs then sit 75 mV off balance, in weak inversion, so their gm falls to
about 0.4 of its centre value and the loop gain falls with it. Tails of
unequal drain voltage also make the two pairs' gm unequal there. Pairs of
lower gm/ID at more tail current, or degenerated pairs, would widen their
linear range. At ss the loop gain in the middle of the range is about 20
(``.ac`` on the broken loop with a linear stand-in for the ring), so that
corner has the least margin.
