Loop decks stall on the time step
=================================

What failed
-----------
Open-loop runs of the whole loop, and the ring with its converter alone,
stopped with "Timestep too small" at a maximum step of 5 ps (transistors, tt,
ngspice 45). The node that ngspice named changed from run to run (``ref``,
``en``, ``xring.p1``, ``xpll.ckn``), and the stop moved when an unrelated block
was replaced, so the node named was not the cause. Newton's iteration failed
at one time point down to a step of 6e-24 s, and neither ``itl4=100``,
``gmin``, ``rshunt`` nor Gear integration carried the run past it.

Cause
-----
The dummy inverter in ``r2c`` drove a node that carried only ``cwire``
(0.15 fF) against four fins. Such a stiff node, switching at every ring edge,
left Newton's iteration with no convergent step at isolated points. With a
3 fF load on that node, equal to the clock's own load, the ring and converter
run at 5 ps with no stall.

Fix
---
``r2c`` loads its dummy output like its clock output, and the loop decks load
every output of ``pll`` (``q0`` to ``q3`` and ``inphase`` too) with its next
stage. Runs with the transistor ring still stall now and then at the fast
corner with a 5 ps step, as the divider and prescaler benches also found, so
the loop decks use a maximum step of 3 ps wherever the ring runs as
transistors, and a loop deck that stalls is run once more at 3 ps. A second
stall fails the bench.

The fitted loop of the settle bench (ring and dividers behavioural, the rest
transistors) stalls the same way at ff: in the CI run of the schematic at a
5 ps step it stopped 8 ns after release (time 56.667 ns, step 6.25e-24 s,
"cause unrecorded"), and ran through at 3 ps. The cause is not found yet. A
retry now keeps the stalled attempt's log as ``run.stalled.log`` beside the
retry's, and the stall costs the ff corner about a quarter of its settle time.
