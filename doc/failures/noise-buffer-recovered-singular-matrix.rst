Noise model stopped by a recovered singular matrix in the buffer run
====================================================================

What failed
-----------
In the first wire-load run (``make wireload`` on 0a003b3), the model bench
at ss with ``cwire`` at 0.3 fF stopped in the noise model's run of the
output buffer on the ring's clock, so bandwidth_low, bandwidth_high,
phase_margin, cold_start, monitor and pump_dac_carry had no figure at ss
(the jitter row is read at ss only, so it had none at all).

Cause
-----
The log shows ``Warning: singular matrix: check nodes xobuf.stage1 and
vck#branch`` followed by ``Dynamic gmin stepping completed``: the operating
point of the buffer chain, with its input held low by the clock's first
point, passed a singular point while gmin stepping solved it, and the
transient then ran to its end. ``spice.run`` fails any run whose log holds a
singular matrix unless it is told that a completed stepping may be let
through, as in the osc bench's operating point (Oscillator bench stopped by
a recovered singular matrix).

Fix
---
The buffer run lets a completed stepping through (``recovered=True`` in
``model/noise.py``); a singular matrix outside stepping, or one whose
stepping fails, still fails it. The deck of the failed run, run again
through ``spice.run``, failed as before without that setting and ran with
it. The ss model bench at 0.3 fF was run again in the second wire-load run.
