Ring latched with equal phases
==============================

What failed
-----------
With the cross-coupled inverters at a third of the main inverters' strength
(64 fins against 192), the ring never started from the equal-phase state.
The runs were the osc bench's start decks (schematic, ring and r2c, one fixed
mismatch seed of 20 mV/sqrt(nfin)). With ``vreg`` held at 0.45 V from the
start, neither band 0 nor band 15 reached full swing within 8 ns at tt 25 C,
ss 125 C or ff 125 C. With ``vreg`` ramped from 0 in 1 ns, only band 0 at tt
started. An earlier ring of half the size (96 fins) behaved the same way with
a third of the strength and started at every corner with half of it.

Cause
-----
Each stage's two phases pass through four inversions and one uncrossed pair
of wires when they are equal, so the common mode sees a loop that does not
invert. The cross-coupled pair acts on that mode as a load that pulls the two
phases apart. When it is weak, the common-mode loop gain stays above one and
the equal-phase state is a stable latch.

Fix
---
The cross-coupled inverters are now as strong as the main inverters, about
twice the strength at which the latch was seen to release. In the same runs
the ring reaches full swing within 0.2 ns with ``vreg`` held and within
0.96 ns of the start of the ramp, in both bands, at tt 25 C, ss 125 C and
ff 125 C. The osc bench prints both times (``latch_ns`` and ``start_ns``) at
every corner.
