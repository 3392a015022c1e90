Fitted loop runs stalled at the first wide detector pulses
==========================================================

What failed
-----------
At an 80 ps maximum step with ``trtol=2 chgtol=1e-17``, two of the loop
bench's fitted runs at tt stopped with "Timestep too small ... trouble with
node ref": the lock's continuation 0.7 ns after it took over from the release
run, and the step run at the phase step, 25.4 ns into it. A second attempt at
50 ps stopped at the same points. The stalled runs then fell back to the 5 ps
release step or the 20 ps align step for their whole length, which cost more
than the 80 ps step had saved (development runs of the loop bench at tt,
transistors with the ring, converter and dividers fitted).

Cause
-----
Both points are the first cycles in which the detector's pulses are hundreds
of ps wide: the loop pulled in from the tap's start, and the 200 ps phase
step. ngspice's Newton iteration then failed to converge on the reference's
input node, a 500 Ohm source into the detector's gates, at steps that the
long flat stretches of the fitted loop had let grow. At 20 ps the same decks
ran through as the step runs of the earlier model-agreement bench had at
every corner.

Fix
---
The fitted runs take a 20 ps maximum step with ``trtol=2 chgtol=1e-17``
(``FITTED_STEP`` in ``scripts/loop_bench.py``). A stall is run again at 20 ps
with ``trtol=1``, and then at the release's 5 ps (one retry helper,
``spice.retry_stall``, for every loop deck, fit and model ring transient).
The lock's first 40 cycles after the release keep the 5 ps step.
