Integral pump charge from the dummy follower's offset
=====================================================

What failed
-----------
With the gated steering of the previous failure, seed 1004 of the pfdcp
bench still gave -31.2 ps of static phase error at tt (transistors, code 16,
vi 0.45 V), and its DN charge was nearly lost: a DN pulse of 20 ps gave
+4.2 aC instead of about -20 aC.

Cause
-----
Probes inside the pump showed dum at 0.491 V with vx at 0.454 V, an offset of
37 mV from the mismatch of the follower's 4-fin input pair and 4-fin loads
(about 20 mV sigma). Each time a path steers from the dummy to vx, the nodes
under the switches (sup, sdn and the nodes between the series switches)
move by that offset, and their charge goes into vx.

Fix
---
The follower's input pair and its loads have 32 fins, which gives about 7 mV
sigma. The input's gate capacitance (about 2 fF) hangs on vx, which is
harmless now that the bench's operating point starts the pump settled. Seed
1004 moved to -12.3 ps and seed 1003 from +15.3 ps to +7.7 ps (pfdcp bench,
tt, transistors, offsets of -40 to +40 ps). In the final bench they read
-13.2 ps and +7.2 ps.
