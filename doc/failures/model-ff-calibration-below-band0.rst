Calibration out of band at ff for N = 10 and 11
===============================================

What failed
-----------
At ff the model bench (``signoff sim signoff/puttick.toml model --corner
ff``, schematic runs of every block) stopped with calibration ending below
band 0 at N = 10, and the same holds at N = 11. Band 0 runs at 3.09 GHz at
``vpre_lo`` and 3.40 GHz at ``vpre_mid``, against targets of 2.50 and
2.75 GHz. At 0.30 V on ``vi`` the same band runs at 1.89 GHz, so the loop
could hold both targets, but the sequencer counts band 0 only at ``vpre_lo``
and reports the target as below the range.

Cause
-----
At ff and -40 C the ring's bands sit about 25 % above their tt frequencies
(band 0 at ``vpre_mid``: 3.40 GHz against 2.00 GHz at tt), and the presets
span only 63 mV of ``vi``.

Fix
---
Band 0 and band 15 now keep a target up to 1.5 preset spans beyond their
counts, because no band lies further out and the loop can hold ``vi`` beyond
the presets. The reach ends about 95 mV from ``vpre_lo`` at ff (``vi`` near
0.34 V), inside the 0.3 to 0.55 V that the pumps and the regulator are
designed for. The sequencer (``rtl/seq.sv``) and its mirror
(``model/calibration.py``) make the same test, and a target beyond the reach
still ends with ABOVE or BELOW. The model's tuning runs also cover the
neighbours of every band that band search finds at 0.30 and 0.55 V, because
gain calibration can move one band and a mismatch seed's presets lie outside
the nominal ones.

With this, the model bench at ff (``signoff sim signoff/puttick.toml model
--corner ff``, schematic runs of every block) calibrated every N and seed
with no failure code. N = 10 locks in band 0 at ``vi`` = 0.372 V, with a
cold start of 2.92 us, the slowest of N = 10 to 18, because ``vi`` still
starts from ``vpre_mid``. Bandwidth was 6.09 to 10.09 MHz and the least phase
margin 48.2 degrees, which misses its 50 degree limit at the mismatch seed
whose integral pump runs at twice its nominal share of the proportional
current (design failure "Integral pump current mismatch").

The root stays open: at ff and -40 C the ring runs so far above its tt
frequency at the presets that band 0 reaches 2.5 GHz only below them, and
``vcm`` follows the supply (0.64 of ``vdd``), which adds 25 mV at ff.
