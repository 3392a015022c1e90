Pump current low by the code switches' drop
===========================================

What failed
-----------
With the code switches in the sources of the DAC devices, the proportional
pump gave 27.7 uA at code 16 instead of 32 uA (DC sweep, tt, schematic).

Cause
-----
The switch of the 16 weight dropped 9 mV at 32 uA. That drop degenerates the
DAC device, which works near weak inversion, and the ``ibp`` diode had no
matching drop.

Fix
---
An always-on switch (``Ncb``) of the same current density now sits under the
``ibp`` diode, so the diode and every DAC branch see the same drop. The pump
gives 32.6 uA at code 16 and vp = 0.45 V (DC sweep, tt, schematic).
