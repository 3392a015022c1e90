Regulator bandwidth and gain at ss with heavy load
==================================================

What failed
-----------
At ss (0.665 V, 125 C) with a 5 mA load the closed-loop bandwidth from ``vi``
to ``vreg`` is 58 MHz, below the 80 MHz limit, and the DC loop gain is 3.9
(schematic, ``.ac`` on the broken loop). With ``vi`` at 0.55 V and ``vp`` at
0.45 V, ``vreg`` is 0.456 V at 4.8 mA instead of 0.5 V. Supply rejection at
10 MHz is 13.2 dB at ss with the 3 mA stand-in, below the 20 dB stretch goal.

Cause
-----
At 0.2 V of dropout and 125 C the pass device is near triode, so its gain to
``vreg`` is low. The drive stage must also carry up to 0.25 mA at ss, which
lifts ``out`` to 0.56 V and leaves the mirror load only 0.1 V of headroom.

Fix
---
None yet. At the bench's 3 mA stand-in the bandwidth at ss is 101 MHz. The
drive stage named in the note on light-load regulation lets ``out`` stay
centred at every corner. It is proposed and has not been simulated.

With the PMOS drive stage and the ring as the load at ss (schematic, 2 ps
transient, bands 0, 8 and 15), ``vreg`` is 0.499 V with ``vi`` at 0.55 V at
2.4 to 2.5 mA, and 0.452 V with ``vi`` at 0.45 V. The bench's ``.ac`` with
the band-8 stand-in gives 133 MHz at ss. The open items at ss are now the low
end of ``vi`` and the loop gain of about 20 (see the note on regulation lost
with the ring as load).
