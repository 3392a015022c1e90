Holdover bench stopped on its last frequency window
===================================================

What failed
-----------

The first ``make holdover`` at tt ran both loop decks to their end and then
stopped in its measurement with "a window of 8e-09 s does not fit between
2.31346e-07 and 2.39346e-07 s". No figures were written.

Cause
-----

The window check compared the span with the window's width exactly, and
the span of two reference periods, computed from the run's end, came out one
rounding step short of 8 ns.

Fix
---

The check allows a relative shortfall of 1e-9, and a test holds that span.
The relock's last phase error had also paired the reference edge at the
run's very end with the feedback edge before it, which gave -3.3 ns. Edges
less than half a period before the end are no longer paired. Both runs were
measured again from their waveforms, and then the whole target was run
again on the corrected bench.
