Oscillator bench waves with repeated times
==========================================

What failed
-----------
A tuning run of the osc bench at ff -40 C with ``vi`` at 0.55 V (schematic
of ring, reg, r2c and bias, 2 ps maximum step) finished without a message,
but the wave reader refused its ``waves.dat``. The time 18.000 ns, where a
band bit begins to move, appeared on several lines in a row.

Cause
-----
After a breakpoint ngspice takes a few very short steps. The deck wrote its
vectors with 8 digits (``option numdgt=8``), so these time points printed
as the same number and time no longer increased. The earlier reader of the
bench did not check time, so such files had passed unnoticed.

Fix
---
The tuning and start decks now write 15 digits (``option numdgt=15``), and
the bench reads every file with the project's wave reader, which fails a
file whose time does not increase or that ends before the stop time. With
15 digits, the tuning runs at tt, ss and ff and -40, 25 and 125 C gave files
that the reader accepted.
