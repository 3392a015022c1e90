Slow settling from the worst band landing
=========================================

What failed
-----------
Started from the worst frequency error that band search can leave (half the
step between bands 10 and 11, 4.1 % at tt), the loop took 546 ns after the
detector's release to come within 60 ps and stay there (settle bench at tt
through ``signoff sim``, ring and dividers fitted, ring 4.1 % slow at the
start) and 634 ns in an earlier run on earlier versions of ``bias`` and
``divn`` (``make lock``, ring 4.1 % fast). The first settle runs had met the
same limit 48 ns after release, because band 10 lands within 0.01 % of
4.0 GHz at tt and no run started from a worse landing.

Cause
-----
The proportional path holds the frequency error with a standing phase error
of 0.5 to 1 ns while the integral path moves ``vi`` by 15 to 16 mV, and the
remaining error decays with a time constant of about 180 ns, near the
integral zero's 163 ns. The earlier run also stood still twice, at -520 ps
for 150 ns and at -85 ps for 120 ns, while ``vi`` kept falling and ``vp``
rose. That fits ``vcm`` being pulled by the pumps' average current through
R1 and recovering slowly, but ``vcm`` was not probed, so this is not shown.

Fix
---
The settle bench now starts from the worst landing, on the side whose error
adds to the divider's sub-cycle latency, and runs until the error has stayed
within 60 ps for 30 reference cycles, up to 800 ns after release. The tail
itself is the design's to shorten: preset ``vi`` from the calibration counts
to within a fraction of a band step, or place the integral zero higher where
the phase margin allows.
