Loop faster than the model by the source impedance of vcm
=========================================================

What failed
-----------
In the agree bench at tt (``signoff sim signoff/puttick.toml agree --corner
tt``, fitted loop, band 10, code 16), the loop's phase error after a 0.5 %
frequency step peaked at 102 ps against the model's 131 ps, and its tail
decayed faster, so ``freq_step_err_pct`` read 28.5 % against the limit of 20 %.
The phase step read 9.8 %. The first six cycles after the phase step agreed
within 5 ps, and the two responses then drew apart.

Over the frequency step ``vi`` moved as the model's did (0.56 mV against
0.58 mV after 20 cycles), so the integral path was not the cause. The mean of
``vp`` over a reference cycle stood 0.3 to 0.4 mV above the value that the
pump's mean current through R1 gives at the measured phase error
(R1 x Ip x error / Tref).

Cause
-----
``vcm`` comes from the common-mode driver in ``bias``, whose output
impedance is 418 Ohm from 100 kHz to 4 MHz and 374 Ohm at 12.6 MHz (``.ac``
of ``bias`` alone with 1 A injected into ``vcm``, tt, schematic). The
proportional pump's current returns through R1 and then through this
impedance, so the proportional path sees 1.92 kOhm where the model has R1 =
1.5 kOhm, and the loop's gain is 28 % above the model's. The ratio of the two
peaks, 131 / 102 = 1.28, is the same. With R1 set to 1.918 kOhm in the
model's parameters of the same run, and the loop's responses of that run
kept, the time-stepped model's figures fall to 6.3 % for the phase step and
12.6 % for the frequency step. Calibration does not see it, because
the preset replicas drive equal and opposite currents into ``vcm`` and so
leave ``vpre_hi - vpre_lo`` unchanged.

Fix
---
Not made yet. Either ``vcm`` must be made stiff well below R1 across the
loop's band (its driver's loop gain, or its decoupling), or the model must
take the measured impedance of ``vcm`` in series with R1, and calibration
must then account for it. The first keeps the loop gain within the
calibration's budget, which the 28 % here alone exceeds.
