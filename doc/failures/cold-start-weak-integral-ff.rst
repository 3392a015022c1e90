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

Second fix
----------
The bias cell's string continues eight taps below ``vpre_lo``, one more
preset span, so the select has sixteen taps from ``vpre_lo`` minus a span up
to one step below ``vpre_hi`` (tap 8 is ``vpre_lo`` and tap 12 ``vcm``). The
sequencer extrapolates the line through its two gain counts that far, as
``8 + round(8*(32*N - count_lo)/span)``, in five restoring steps (Logic,
Sequencer). The lower eight taps pass 0.33 to 0.38 V at ss, so their select
is built of slvt devices. The sink at the foot of the string keeps 0.33 V at
ss and stays saturated: in the model bench's pump run at ss of the whole run
of e475275 (schematic, vdd 0.665 V) taps 0 to 12 lie 7.13 mV apart within
0.01 mV, the eight below ``vpre_lo`` among them.

A preset from ``vpre_hi`` to tap 0 at ss (hand run of the bias cell and the
filter, 119 mV) settles with a time constant of 41 ns and comes within 1 mV
after 207 ns; to tap 12 (29 mV) it takes 25 ns and 85 ns. The time-stepped
model's preset path of 9.3 kOhm on Ci gives 38 ns at ss.

The model bench at ff (``signoff sim signoff/puttick.toml model --corner
ff``, schematic parameters) then gave a longest cold start of 2.723 us, at
N = 10 with seed 4110 (least preset span), and 2.699 us for seed 4104, which
had taken 3.46 us. The longest nominal case is 2.455 us. At ss the longest is
2.543 us, and settle at tt starts from tap 12 with the figures it had before
(25.53 ps). cold_start is met at ff and ss.
