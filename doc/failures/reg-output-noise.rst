Regulator output noise
======================

What failed
-----------

With ``vp`` and ``vi`` driven from noiseless sources and the ring's stand-in
as the load, ``vreg`` carried 14.2 to 14.6 nV/rtHz from 1 to 100 MHz at ss
125 C and 11.0 to 11.7 nV/rtHz at tt (``.noise``, default solver,
schematic). At the measured Kv of 15 to 25 GHz/V, 3.7 nV/rtHz at ``vreg``
flat above the loop's bandwidth costs about 1 ps rms, so the regulator alone
took about 4 ps of the 5 ps jitter limit at ss.

Cause
-----

The two summing pairs ran at 10 uA each, 0.63 uA a fin on 8-fin devices,
so their transconductance of about 0.14 mS a device set an input noise near
the whole output noise of a unity-gain follower.

Fix
---

The tails are 40 uA each from the same 20 uA bias line, the pairs 32 fins
and the mirror loads 64 fins, all at the first cut's current densities, so
every node keeps its voltage. ``Cc`` grows from 0.3 to 1.2 pF with the
transconductance, which keeps the regulator's bandwidth. The output noise is
now 7.2 to 7.7 nV/rtHz from 1 to 31.6 MHz at ss (10.3 at 100 MHz) and 5.5 to
5.7 nV/rtHz at tt, about 2 ps at ss. The ``reg`` bench gives the same
bandwidth (354 MHz at tt, 133 MHz at ss) and supply rejection as before. The
regulator draws 60 uA more.
