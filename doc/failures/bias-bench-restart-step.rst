Bias bench stalls at the rising edge of en
==========================================

What failed
-----------

With the stacked mirrors and the reference filter in the bias cell, the
``bias`` bench stopped at the restart, when ``en`` rises again after 200 ns
low: "Timestep too small ... trouble with node xen.mid" at tt. The stall came
while ``en`` crossed 0.37 to 0.43 V, whether its source edge took 20 ps,
100 ps or 1 ns, and it came and went with unrelated changes (the divider
switch at one fin or two, the pre-charge present or not). Neither
``trtol=1`` nor ``rshunt`` removed it reliably.

Cause
-----

The solver names a node of the bench's own two-inverter driver of ``en``
(``xen``), whose first stage has one fin and only the wire load on its
output. With a resistive source in its place the same cell and edges run
through. The cause inside the device models was not found.

Fix
---

The bench drives ``en`` as the loop decks do, from a 20 ps source edge
through 1 kOhm. The start-up and restart then run at tt and ss with the
default ``trtol``.
