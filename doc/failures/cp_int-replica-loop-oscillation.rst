Integral pump replica loop oscillated
=====================================

What failed
-----------
After the first UP pulse in the charge-per-pulse testbench, the integral
pump's replica node rang near 3 GHz with a growing amplitude of 2 to 5 mV (tt,
vx = 0.45 V, schematic).

Cause
-----
The loop had Miller compensation of 100 fF with a 500 kOhm nulling resistor,
sized for the replica's transconductance at code 1. At code 16 the
transconductance is 16 times larger, so the zero fell to 3.4 MHz, below the
crossover. The loop gain then stayed flat up to the parasitic poles.

Fix
---
The amplifier's tail is now mirrored from the sink's gate, so its
transconductance scales with the code and stays a fixed fraction of the
replica's. Each input device carries Ip/32 in the proportional pump and Ip/8
in the integral pump, so the right-half-plane zero lies 8 to 32 times above
the crossover at every code, and the resistor is gone. The proportional pump
has the same change.
