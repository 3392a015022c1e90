Operating point failed with a pump held off
===========================================

What failed
-----------
At ff the charge-per-pulse testbench could not find its operating point at
vout = 0.45 V and 0.55 V ("trouble with node bp", time step too small). The
testbench holds one pair of pumps off with en low. Either pair alone
converged.

Cause
-----
With en low the tails and the replica branch carry no current, so the
replica node and the dummy node were joined to the rest of the circuit only
through off devices. At -40 C their leakage is near 1e-15 A, and the solver
could not settle those nodes together with the live pumps.

Fix
---
Two NMOS devices driven by the local enb now hold the replica node and the
dummy node at vss while en is low. They are ``rvt`` with ``l=42n`` in the
integral pump, so their leakage into the replica node stays near 0.1 nA at
ss and 125 C. Any deck that starts a pump with en low depends on this.
