Detector inphase low at zero error at the fast corner
=====================================================

What failed
-----------
At ff the pfd bench read ``inphase`` low at zero and at +30 ps of phase error
(schematic, 2 ps step). The sample clocks came 82 ps after each input edge,
and ``hold`` rose again only 95 ps after the edge, so each sampler caught
``hold`` still low. At tt and ss every case passed.

Cause
-----
The sample delay was a one-fin rvt inverter into an 8 fF capacitor scaled by
``cscale``. Its delay ran from 82 ps at ff to 236 ps at ss, a ratio of 2.9,
while the detector's own time from an edge to ``hold`` high (set, reset pulse
and hold lag, about 95 ps at ff and 150 ps at ss) moves by a ratio of about
1.6. A delay of about 150 ps at tt leaves no margin at ff.

Fix
---
The delay capacitor is now the gate of a 130-fin lvt NMOS at 42 nm. Its
capacitance is largest at ff, where the drive current is also largest, so the
delay spreads much less. The delay is about 210 ps at tt, which is longer
than the architecture's 150 ps. At every corner a 30 ps error then reads in
phase and a 300 ps error does not.
