Fitted divider right at N = 16 alone
====================================

What failed
-----------
The fit of settle's behavioural divider failed at every divide ratio but 16.
At N = 11 the fitted divider gave its first feedback edge after 10 clock
cycles and the transistor divider after 11, and at N = 18 after 19 against
18 (the fit's own check, ``scripts/fit.py``, at tt).

Cause
-----
ngspice's ``d_dff`` adds its ``rise_delay`` and ``fall_delay`` to
``clk_delay``, and both default to 1 ns. The flip-flop that samples ``rstb``
therefore opened the counter's clock gate 1 ns after the clock edge that took
the release, which is 3 to 5 clock cycles depending on the clock's frequency.
The start count had been set from one run at 4 GHz, where 1 ns is 4 cycles,
so the fit was right there alone. The bridges and gate also added 11 ps to
the fitted clock-to-output delay.

Fix
---
The flip-flop's output delays are set to 1 ps. ``d_fdiv`` raises its output
when its count passes N, so a start count of ``N + 1 - latency`` gives the
first edge on the measured latency's clock edge. The fit runs the
behavioural divider once, takes the difference from the transistor divider's
delay off the counter's own delay, runs it again, and fails unless the
latency, the ratio and the delay (within 1 ps) all match. The fit then
matches ``divn`` with latency N and start count 1 at N = 10, 11, 16 and 18
at tt (delay 15.0 ps), at N = 10, 16 and 18 at ff and at N = 10 and 18 at ss
(``fit.fit_divider`` run alone at N times 250 MHz, transistors against the
behavioural divider). A later ``divn`` that takes ``rstb`` through a
synchroniser starts on edge N + 2, beyond what a start count can give, so
the fitted divider passes ``rstb`` through one to three flops
(``beh_fit_stages``) before its clock gate. The fit then matched that
version at N = 10 and 16 at tt with three flops and start count 1. The
development model of the detector had the same 1 ns in its flip-flops, and
is set the same way.
