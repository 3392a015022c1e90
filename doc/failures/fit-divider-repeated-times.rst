Fit of the divider reads repeated times
=======================================

What failed
-----------
With the fitted divider's delays made short, its check run at N = 10 and
2.5 GHz (tt) wrote a waveform file whose time column repeated one value over
many rows, and the waveform reader refused it. The transistor run of the same
fit stopped on "Timestep too small" at a 2 ps step at the same ratio.

Cause
-----
An event of the divider's digital models at the end of an ideal clock ramp
made the solver restart with steps near 1e-20 s, which ``wrdata`` prints as
equal times at ten digits. The transistor stall is of the kind that the loop
decks meet (design failure "Loop decks stall on the time step").

Fix
---
The divider runs of the fit resample ``ck`` and ``fb`` on a uniform 0.25 ps
grid with ``linearize`` before they are written, load ``ck`` with 2 fF (about
the divider's own clock load) in both runs, and run once more at 0.6 times
the step when a run stalls.
