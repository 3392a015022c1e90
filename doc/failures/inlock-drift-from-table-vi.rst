Loop in lock drifted from the tuning table's lock point
=======================================================

What failed
-----------
In the first run of the loop bench's in-lock deck (tt, single bench, commit
9f04c1e, transistors) the static segment drifted 70 ps over its ten
reference cycles, and ``correction_up`` read -0.002 mV against its 0.1 mV
limit: the integral path was still pulling the loop in when the late
segment began, so the late edge's correction was lost in the drift.

Cause
-----
The segment started at ``vi`` of the lock point, interpolated from the model's
tuning table. That table comes from the ring with its own load, and the loop
deck's ring, with the whole loop around it, ran 0.18 % fast at that ``vi``.
At N = 16 that is 7 ps a reference cycle of drift, which the proportional path
answers with a standing error and the integral path with a slow ramp.

Fix
---
Before the in-lock run, the transistor loop runs with its detector held from
that ``vi``; its ring's frequency after 10 ns corrects ``vi`` by the band's
gain (Kv g_I), and the run repeats until it lies within 0.02 % of N f_ref,
three runs at most (``aligned_lock`` in ``scripts/loop_bench.py``). At tt the
first run read +0.335 % and the second -0.002 % (development run of the loop
bench at tt, transistors). The fitted step runs are aligned the same way on
the fitted ring.
