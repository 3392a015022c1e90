Regulator and ring transient stops at ff, -40 C
===============================================

What failed
-----------
The transient of the regulator with the ring and ``r2c`` (2 ps step, ``ibr``
fed by an ideal 20 uA source) stopped with a time step too small at node
``ibr`` at ff, -40 C, in bands 0, 8 and 15. A 10 fF capacitor on ``ibr`` did
not help in band 8. The same deck ran at tt, ss and at ff, 125 C, 0.665 V.

Cause
-----
Not found. ``ibr`` carries only the diode ``Nbias``, ``cwire`` and the gate
of ``Noff_bias``, so it is a stiff node when fed from an ideal source.

Fix
---
None yet. Feeding ``ibr`` from the bias cell, as the osc bench does, is the
next thing to try. The ff, -40 C figures of the regulator come from the
bench's ``.ac`` stand-in only.
