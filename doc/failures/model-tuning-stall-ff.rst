Model tuning runs stalled at ff at a 3 ps step
==============================================

What failed
-----------
With each tuning run's maximum step set from its fastest band (50 points a
cycle, 3 ps at most), the model bench failed at ff: "Timestep too small; time
= 7.55621e-10 ... trouble with node xbias.vd" in ``tune_mid_0to7``, and no
model row was measured at ff (whole run of 2f39765, CI). At tt and ss the same
rule had run through.

Cause
-----
At ff the bias cell's divider node moves fastest in the runs' first few ns,
while the ring starts from its operating point, and at 3 ps Newton's
iteration failed there. In a single ff run of the model bench that retried
each stall at 1.8 ps, every tuning and Kv run at 3 ps stalled within its
first 7 ns, which cost about 70 CPU s of its 1,340 (single bench at ff,
commit 9b771ff, schematic).

Fix
---
A ring transient that stalls runs again from its start at 2 ps, the step
at which every corner's tuning runs ran before (``RETRY_STEP`` in
``model/params.py``); the stalled log is kept as ``run.stalled.log``.
