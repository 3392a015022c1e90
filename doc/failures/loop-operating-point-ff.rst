Loop decks find no operating point at ff
========================================

What failed
-----------
At ff (0.735 V, -40 C) the operating point that starts every loop deck
failed: gmin stepping and source stepping both failed and ngspice stopped
with "Timestep too small" (bias, pumps, filter and regulator as transistors,
the oscillator and counters stubbed, settle and inlock benches). tt and ss
converged. Nodesets taken from the tt solution did not help unless that
solution was computed with ff's own resistor and capacitor scales.

Cause
-----
Not isolated. The regulator's and the bias cell's high-impedance nodes (the
bias divider behind 1 and 1.8 MOhm) leave the DC solver with a poorly
conditioned start at -40 C.

Fix
---
When the DC solution fails, the deck ramps the supply from 0 V over 100 ns
with ``uic`` and takes the state 400 ns later, as a power-on reaches it. At
ff that state gives vcm 0.4698 V and vreg 0.4700 V, the same values that the
DC solution gives when it does converge.
