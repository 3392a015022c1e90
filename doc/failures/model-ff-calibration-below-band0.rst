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
Not made yet. The lowest band must reach 2.5 GHz at ``vpre_lo`` at ff, for
example with more bands below the present band 0 or a wider spread of the
band loads.
