Cold start past its limit at ff with a weak integral pump
=========================================================

What failed
-----------
The model bench at ff, with the cold start taken over the seeds of least and
greatest alpha, Ip unit and preset span, ended the case of N = 10 and seed
4104 (alpha 0.47 of nominal) in ``FAIL_NO_LOCK``, and the same seed took
3.40 us at N = 11, against the 3 us of cold_start (time-stepped model with the
logic, parameters from the bench's own schematic runs).

Cause
-----
The loop was released with ``vi`` at ``vpre_mid``. Band search leaves the ring
up to half a band step (about 3.5 %) from its target there, and at N = 10 to
12 at ff the target lies below band 0's low preset, so the loop must move
``vi`` by 60 mV or more. The integral path does that at a rate set by alpha,
so with alpha at half its nominal value the phase error kept ``inphase`` low
past the lock detector's bound.

Fix
---
The bias cell's preset resistors became a string of eight equal taps from
``vpre_lo`` to ``vpre_hi``, with a three-level select on ``ptap``. After the
two gain counts the sequencer interpolates the lock point between them and
presets ``vi`` to the nearest tap, or to ``vpre_hi``, 32 reference cycles
before release (Logic, Sequencer). The loop then starts within half a tap
step of its lock point by the counts (0.8 to 1.1 % of frequency in the settle
bench at the three corners, against 4.1 % from the worst band landing).

The model bench then gave at tt a longest cold start of 2.435 us (2.707 us
before) and at ff 3.459 us, N = 10, seed 4104, now locked (``signoff sim
signoff/puttick.toml model`` at each corner, schematic parameters). The ff
case is still over the limit. At N = 10 to 12 the target lies below band 0
at ``vpre_lo`` at ff, so the tap is tap 0 and the loop still moves ``vi``
from 0.438 V to its lock point at 0.372 V on the integral path alone. That
needs taps, or a band, below the present preset span at the fast corner, or
the integral pump's matching, and cold_start stays in the open items.
