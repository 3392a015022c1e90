Pump current and preset span from separate mirror chains
========================================================

What failed
-----------

Gain calibration measures Kv times the preset span, while the loop gain is
Kv times Ip times R, so any mismatch between Ip and the span reaches the loop
gain untouched. In the first cut, Ip came from the bias cell's 8 uA output
through the pump's DAC and mirrors, and the span from separate 10 uA preset
sources through 3 kOhm replicas, all of them mirrors of 1 to 16 fins at
gm/ID 15 to 38. Over 20 fixed seeds of ``delvtrand`` at 20 mV/sqrt(nfin)
(bias and ``cp_prop`` at tt, code 16, ``.op``, schematic), Ip*R/span had a
sigma of 41 % and a worst seed 110 % off its mean. Ip alone had 34 % and the
span 23 %.

Cause
-----

At a fixed current, a mirror device's sigma in strong inversion barely moves
with its fin count, because the fins lower its gm/ID only as fast as their
square root. At 20 mV per fin a single 42 nm device at 8 to 32 uA keeps 6 to
15 %, whatever its size. Only a longer channel at the same current lowers it.

Fix
---

Every mirror in the current path of the pump and the presets is a stack of
four 42 nm devices at about 1 uA a fin (0.5 uA for the pump's PMOS diode),
which acts as one 168 nm device. The pump's input is 32 uA (16 code units),
so the input diode and the bias output carry more current. The presets are 20
uA each side (10 code units) from the same core through 1.5 kOhm replicas of
R1, so vpre_hi - vpre_lo is 20 units times R1, 60 mV at nominal. Over the
same 20 seeds, Ip*R/span now has a sigma of 5.3 % at code 16 (worst seed
9.1 % off the mean), 8.3 % at code 4 (16.3 %) and 5.3 % at code 31 (8.8 %).
At code 16 Ip alone has 6.9 % and the span 6.1 %, and the two partly cancel
because they share the V/R core.

This is still above the 5 % that the loop-gain budget gives pumps and mirrors
(as a worst case). The estimates beside the devices add up to about 7 % in
quadrature, spread over a dozen stacks of 2 to 4 % each, with the largest in
the pump's UP source and its replica, which stay in weak inversion for
headroom. A further halving needs stacks of eight, or four times the current.
