Reference filter slows and rings the bias start-up
==================================================

What failed
-----------

``Rf`` and ``Cf`` settle in 16 us, so ``vf`` needs a pre-charge after ``en``
rises. A pass gate that shorted ``Rf`` for about 0.4 us loaded the core's node
``x`` with ``Cf`` directly. The core then rang for 200 to 300 ns (``x`` from
0.41 to 0.50 V at tt with 2 pF, compressed bias bench, schematic), and where
the timer released the gate near a peak ``vf`` kept a 50 mV error for tens of
microseconds. An earlier form with 16 pF behind 1 kOhm took 0.64 us to start.
A low-impedance divider of the same ratio as a pre-charge source avoids the
core, but its pass gate then sees up to 0.25 V when open, and at ss 125 C an
open gate of the kit leaks 0.1 to 4 nA a fin, tens of millivolts through
``Rf``.

Cause
-----

The core's loop crosses over at tens of megahertz. ``Cf`` on ``x`` puts a
pole there, at 1/(2*pi*45 kOhm*Cf), well inside the loop's bandwidth.

Fix
---

The pass gate reaches ``Cf`` through ``Rb`` (10 kOhm), whose zero at
1/(2*pi*Rb*Cf) restores the phase, and ``Cf`` is small (2 pF) with ``Rf``
large (8 MOhm). The start-up device ``Nst`` has two fins and ``Nsn`` one, so
the core is well on before the start-up lets go of it. The core then starts
without ringing, ``vf`` follows ``x`` with a 20 ns time constant, and the
timer opens the gate about 0.6 us after ``en`` rises, once ``x`` has settled.
The open gate then sees ``x - vf``, which is near zero, so it leaks nothing
into ``vf``.

The ``bias`` bench gives ``vf - x`` of 0.014 mV at tt and 0.017 mV at ss
after the gate opens. The outputs and ``vcm`` settle (1 % and 1 mV) in
364 ns at tt and 584 ns at ss from the supply ramp, and 162 and 290 ns after
``en`` rises again (first cut 169 and 53 ns at tt). The sequencer's preset
wait of 50 reference cycles (200 ns) is shorter than either start-up.
