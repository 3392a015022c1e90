Integral pump mismatch over the detector's reset overlap
========================================================

What failed
-----------
The first pfdcp run at tt (detector, both pumps, filter and bias as
transistors, code 16, vi held at 0.45 V) gave -39.1 ps of static phase error
on its first mismatch seed (1001), against 60 ps for the worst of 20 seeds.
That seed's integral pump gave 1.86 uA of net current per unit of phase error
against 1.09 uA without mismatch.

Cause
-----
Both integral pumps were on for the detector's whole reset overlap, about
55 ps, so any difference between the UP and DN currents left a net charge of
(Iup - Idn) times 55 ps on every cycle at zero phase error. The UP source,
the DN sink and their replicas had 16 and 32 fins in weak inversion (gm/ID 34
to 38), which at 20 mV/sqrt(nfin) gives about 31 % sigma between UP and DN,
and the replica amplifier's and dummy follower's 4-fin pairs added to it.

Fix
---
The integral pump now reaches vx only while one pump is on alone. Each
output path has two series switches (UP on up and not dn, DN on dn and not
up), and the dummy path takes the current otherwise, through one switch on
each of the two conditions and one that is always on, so that both paths
drop the same voltage. While both pumps are on, both currents go to the
dummy, so their mismatch multiplies only the skew between the detector's two
outputs instead of the reset overlap. The mirrors were also made larger
(no one-fin device carries the pump's current). The seed-1001 error fell to
-13.2 ps with the gating alone, and to -3.4 ps in the final cell with the
larger dummy follower of the next failure and the bench's final start and
offsets (pfdcp bench, tt, transistors). The worst of the 20 seeds is now
22.0 ps at tt, 25.3 ps at ss and 21.8 ps at ff.
