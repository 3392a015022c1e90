Integral pump lost DN charge from the dummy follower's offset
=============================================================

What failed
-----------
At ss a 20 ps DN pulse of the integral pump gave the charge of about 10 ps,
and the net charge for a 30 ps overlap of both pumps was 6.6 to 11 aC, or 6 to
11 ps of static phase error at code 16 (charge-per-pulse testbench, ss,
schematic). Making the steering switches ``lvt`` did not change it.

Cause
-----
The dummy follower held dum 11.6 mV above vx at ss (operating point, code 16,
vx = 0.45 V). Its ``pmos_slvt`` load ran at 62 nA a fin, so the diode's
source-drain voltage was only 60 mV, under two thermal voltages at 125 C, and
the mirror lost 17 %. Each time a pump steers between dum and vx, the nodes
under the switches (sup, sdn) move by that offset, and their charge goes into
vx as UP charge or is taken from the DN current.

Fix
---
The follower's load is ``pmos_lvt`` with one fin in the integral pump and four
fins in the proportional pump, which puts the diode node near dum. The offset
at code 16 and vx = 0.45 V is now 1.6 mV at tt, 5.3 mV at ss and 1.1 mV at ff,
and stays within 9.4 mV from vx 0.3 to 0.55 V (operating point, schematic).
