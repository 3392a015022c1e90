The band search counted the band above a second time
====================================================

What failed
-----------

In the first closed-loop run of the logic around the z-domain model (N = 16,
plan parameters, Icarus), the sequencer counted bands 8, 12, 10 and 9 in its
binary search and then band 10 once more before it chose between bands 9 and
10. Band 10 counted 264 the first time and 265 the second, against a target of
256, so the choice fell on band 9 by a tie where the first count gave band 10.
The calibration model counts each band once and reuses the count.

Cause
-----

The sequencer kept the count of a refused band only when it was refused at
bit 0. The band above the band found is always the last band that the search
refused, at whatever bit, so it had been counted already in every case but
the one where every bit was kept.

Fix
---

``seq`` keeps the count of every refused band, so the last one is the count of
the band above. The search now takes four counts, or five when every bit is
refused and band 0 must be counted, and the bands it counts are exactly those
of the calibration model. The mirror test compares the list of counted bands
as well as the band, code and failure code.
