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
The common-mode driver in ``bias`` now has two stages. The pair and its
loads are stacked for gain, and the pair's output drives an NMOS stage into a
4 uA diode that the output device ``Npv`` mirrors ten times (40 uA standing,
with a 40 uA sink). ``Cdec`` is 100 pF with 3 Ohm in series and sets the
dominant pole. The table gives ``|Z(vcm)|`` from the ``.ac`` of ``bias``
alone with 1 A injected into ``vcm`` (schematic), before and after.

======  ==============  ==============  ==============  ===============
Corner  10 kHz          5 MHz           25 MHz          100 MHz
======  ==============  ==============  ==============  ===============
tt      418 to 13 Ohm   410 to 13 Ohm   307 to 13 Ohm   194 to 10 Ohm
ss      1111 to 40 Ohm  981 to 40 Ohm   456 to 32 Ohm   289 to 12 Ohm
ff      179 to 7 Ohm    179 to 7 Ohm    166 to 7 Ohm    121 to 6 Ohm
======  ==============  ==============  ==============  ===============

``|Z|`` has no peak above its low-frequency value up to 5 GHz. The driver's
loop, broken at the gate of the pair's ``vcm`` side, crosses unity at 126,
36 and 316 MHz with 95, 93 and 92 degrees of phase margin (tt, ss, ff). The
series impedance is now 0.9 % of R1 at tt and 2.7 % at ss. The cost is 35 uW
at tt and more noise on ``vcm`` above a few megahertz, because the wider loop
no longer filters the pair's own noise there (``.noise`` at ss with the loop
filter on ``vcm``, default solver: 34.1, 11.0, 9.6 and 6.7 nV/rtHz at 0.1, 1,
10 and 31.6 MHz, against 34.8, 11.2, 6.3 and 3.7 before).
