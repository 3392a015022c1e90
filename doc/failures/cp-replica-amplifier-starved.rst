Replica amplifier stuck in one mismatch sample
==============================================

What failed
-----------
In one of 20 fixed-seed mismatch samples at ss (delvtrand from N(0, 20 mV
divided by the square root of nfin) on every device), the integral pump's
operating point put the replica node at 0.65 V and vbp at 0.04 V, and the net
current with both pumps on was 13 uA against an expected 1 uA. A second case
left the replica node 150 mV above vx.

Cause
-----
The amplifier's tail was Ip/16, 62 nA at code 16, and its mirrors had one fin
each. At 125 C a one-fin ``pmos_lvt`` leaks about 2 nA, and a 20 mV threshold
error changes a weak-inversion current by a factor of 1.6, so the output
mirrors could be off by more than the whole tail current.

Fix
---
The tail is now Ip/4 and every mirror device of the amplifier has four fins,
in both pumps. Over the same 20 samples the worst UP/DN mismatch at ss is
37 %, with no stuck case.
