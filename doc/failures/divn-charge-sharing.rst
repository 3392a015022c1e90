Divider bit lost by charge sharing
==================================

What failed
-----------
In the first version of the divider, the count ran 2, 2, 3, 4, then jumped to 1
and 10, so the divide ratio was wrong for every N (div bench at 4.95 GHz, tt,
schematic). The third bit's output drifted from 0 V to 0.55 V within 150 ps
while its clock stayed high.

Cause
-----
The first stage of each TSPC flop had its clock PMOS at the supply and the
data PMOS next to the output. While the clock was high, the node between the
two stayed charged to the supply. When the flop's own output fell, the data
PMOS turned on and shared that charge with the output of the first stage,
which rose to 0.22 V. The second stage then discharged slowly through its
input device, and the output stage pulled the bit back up.

Fix
---
The clock PMOS now sits next to the output of the first stage in every flop
of the divider and the prescaler, with the data or logic PMOS on the supply
side. While the clock is high, the output of the first stage is isolated from
the inner node. The div bench then counts every N from 10 to 18 correctly at
tt, ss and ff.
