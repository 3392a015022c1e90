Regulator kick where the loop takes over the tap's state
========================================================

What failed
-----------
The settle bench runs the tap's settling as one deck and continues the
closed loop from its node voltages, 1 ns before the release. In the first
runs of that start (N = 18 at ss and N = 16 at tt, fitted ring and dividers),
``vreg`` jumped from 0.432 V to 0.644 V in the loop deck's first time point,
fell to 0.30 V and came back within 0.5 ns, while ``vi`` moved by 0.1 mV.
The fitted ring turned that swing into a phase step, so the first feedback
edge came 20 to 30 ps away from the one that the alignment had predicted.

Cause
-----
The kit's BSIM-CMG devices, loaded through OSDI, have internal drain nodes
that ngspice saves (``#di``) but that ``.ic`` cannot set: ngspice ignores
such a line as an initial condition on a node that does not exist. With
``uic`` those nodes start at 0 V, and the first step charges them through
their drain resistances from every device at once. The loop decks that start
from an operating point with ``uic`` show the same kick at their own first
time point (``vreg`` at 0.637 V in the loop run of dd827f3's settle bench at
ss), where it is over long before anything is measured.

Fix
---
A loop deck that continues another run's state now starts without ``uic``.
Its transient's operating point holds every node at its state and solves the
internal nodes around them, and the run then goes on where the other ended.
In a 1 ns trial from the N = 18, ss state, the first point held ``vreg``,
``vi`` and ``vp`` within 10 uV of the state, and ``vi`` went on rising at
42 uV/ns, as it did at the end of the tap's run (45 uV/ns).
