Proportional pump stayed on with en low
=======================================

What failed
-----------
With en low and the 8 uA bias still applied, the proportional pump sank 7.8
uA during a DN pulse (charge-per-pulse testbench, tt, schematic).

Cause
-----
The only off path was a one-fin PMOS pulling the DAC's PMOS diode to vdd. It
could not hold that node against the 32 uA DAC, so the sink's mirror stayed
partly on.

Fix
---
A local inverter makes enb. With en low, one NMOS shorts the bias input to vss,
which turns off the DAC and the amplifier tails, and another holds the sink's
gate at vss. The integral pump has the same devices.
