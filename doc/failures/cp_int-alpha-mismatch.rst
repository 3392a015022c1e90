Integral pump current mismatch
==============================

What failed
-----------
The model bench at ff (``signoff sim signoff/puttick.toml model --corner
ff``, schematic runs of every block) found a least phase margin of
48.2 degrees at N = 10, against the 50 degree limit. It falls at mismatch
seed 4113, whose integral pump runs at 0.063 of the proportional pump's
current against 0.031 nominal, which doubles the integral zero's
frequency. Over the 20 seeds that share ran from 0.014 to 0.063 at ff and
from 0.017 to 0.056 at tt, while the proportional unit current spread by
about 18 % either way. At tt and ss the least margins were 55.8 and
54.9 degrees.

Cause
-----
Every mirror of ``cp_int`` carries 16 to 31 nA a fin at code 16, in weak
inversion at gm/ID 30 to 38. With 20 mV of threshold mismatch per one-fin
device, its chain from ``ibi`` through the code DAC, the PMOS turn-around
and the sink mirror adds up to about 26 % sigma, against the few percent
that the architecture asks of the mirrors ("Changes after the first loop").
The output sources cannot leave weak inversion, because ``vx`` runs up to
0.55 V at a 0.665 V supply.

Fix
---
Not made yet. The mirrors that set the share (the DAC against its diode,
the PMOS turn-around and the sink against its diode) need about four times
their fins to halve the spread, with the ratios kept.
