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

Second fix
----------
The sequencer now presets ``vi`` to the tap of the bias cell's preset string
nearest the lock point that its two gain counts give (design failure "Cold
start past its limit at ff with a weak integral pump"). The settle bench
starts from the worst release that the tap leaves: half a tap step from the
lock point, or the distance from the tap to the lock point where the ring's
curvature puts it further, on the side that adds to the divider's latency.
That start is 0.94 % slow at tt (tap 4), 0.80 % slow at ss (tap 6) and
1.05 % slow at ff (tap 3), in the numbering of eight taps from ``vpre_lo``, and the loop stayed within 60 ps from 186, 122
and 178 ns after release (``signoff sim signoff/puttick.toml settle`` at each
corner, fitted ring and dividers), against 546 ns at tt from the worst band
landing. The runs ended at 320, 240 and 320 ns, where they had run 560 to
720 ns.

Third fix
---------
The settle bench no longer starts from an assumed worst release. It holds
``vi`` at ``vpre_lo``, as the sequencer does after its second count, selects
the tap that its own counts give, and releases the loop 32 reference cycles
later, with bias, preset tree, filter, pumps, detector and regulator on
transistors throughout (Lock at the ends of the range). The start is then
whatever the tap and its settling leave. At ss that was 0.92 % fast (tap 14),
more than half a tap step, because the floored counts round the tap up and
the band bows 4.7 MHz above the line through its presets, and the loop took
402 ns to stay within 60 ps (``signoff sim`` of settle at ss on the lock
branch's commit 3b5abd7, fitted ring and dividers), where the assumed start
had taken 126 ns. The final error there was 39.8 ps against 28.4 ps.
