Held ring without an operating point
====================================

What failed
-----------
The noise model holds the ring's eight nodes by sources at evenly spaced
states of its cycle and runs ``.noise`` and ``.ac`` at each. At some states
the operating point reported a singular matrix at ``ck`` or at the
converter's gates, and at the start state that sets the ring's capacitance
on ``vreg`` both gmin stepping methods failed before source stepping found a
solution (ss, band 14, schematic).

Cause
-----
The converter's input inverters bias themselves at their trip point through
100 kOhm, and its output inverter then sits near its own trip point. With
the ring's nodes held, nothing else sets those nodes, and Newton's method
has no good start there.

Fix
---
The deck holds the converter's inverter outputs, ``ck`` and the dummy
output as well, at their values in the same state of the transient. The
converter's gates follow through their bias resistors, and every analysis at
every state then converges, through gmin stepping where needed, with no
singular matrix. The converter's own noise reaches the ring only through its
20 fF coupling capacitors into held nodes, so it drops out of the ring's
noise.
