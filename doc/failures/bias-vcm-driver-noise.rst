Noise of vcm from its driver
============================

What failed
-----------

With the supply divider's noise filtered (30 pF on ``vd`` as a trial),
``vcm`` still carried 64, 47, 31 and 17 nV/rtHz at 0.1, 1, 10 and 31.6 MHz
(``.noise`` at ss 125 C with the loop filter on ``vcm``, default solver,
schematic). The inputs and loads of the
common-mode driver gave almost all of it, each device about 25 nV/rtHz at
1 MHz. Through R1, ``vp`` and gP = 0.5 at Kv = 20 GHz/V, with the loop at its
4.8 MHz crossover, a flat 10 nV/rtHz on ``vcm`` costs about 2.5 ps rms from
10 kHz to 100 MHz (numpy on the loop equations of Architecture, Loop, not a
transistor run). Three quarters of that comes from 1 to 10 MHz.

Cause
-----

The driver's pair ran at 1 uA a side with two-fin, 21 nm devices, so its
input noise was set by a transconductance of about 30 uS. ``vcm`` cannot be
filtered after the driver, because it is the return of R1, and any impedance
that it shows from fc/5 to 5*fc adds to R1 or to the integral path.

Fix
---

The pair is two 32-fin ``nmos_slvt`` devices at 32 uA a side with 16-fin
loads. With the reference filter in place (an 8 MOhm and 2 pF pole near 10
kHz) ``vcm`` now carries 35, 11, 6.3 and 3.7 nV/rtHz at 0.1, 1, 10 and 31.6
MHz (the same ``.noise`` at ss), where the first cut gave 137, 129, 89 and 49.
By the same estimate that is about 1.9 ps instead of 25 ps, against the 1.0 ps
that the jitter budget gives the loop resistor and ``vcm`` together, while the
loop resistor alone takes about 1.4 ps at Kv = 20 GHz/V. Halving the driver's
part again would take four times its current, about 0.13 mW more. The gap is
open.

The driver was later made two-stage with 100 pF of decoupling, to take its
source impedance out of the proportional path (design failure "Loop faster
than the model by the source impedance of vcm"). Its pair is now a stack of
two 64-fin devices, and ``vcm`` carries 34, 11, 9.6 and 6.7 nV/rtHz at 0.1,
1, 10 and 31.6 MHz (the same ``.noise`` at ss), because the stiffer loop no
longer filters the pair's own noise above a few MHz. The noise model gives
1.9 ps from ``vcm`` at ss with this driver (Noise model, Results at ss).
