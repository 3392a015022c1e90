Divider counting 17 at N = 16 with doubled wire loads
=====================================================

What failed
-----------
In the first wire-load run (``make wireload`` on 0a003b3, every bench at tt,
ss and ff with ``cwire`` at 0.3 fF), the div bench at ss counted 17 input
cycles for N = 16 at 4.95 GHz, so ``tr3`` fell outside the run and the run
gave divider_ratios and div_runts no figure there (transistors). Every other
N, and N = 16 at tt and ff, counted correctly. Runs of the div deck with only
N, the frequency and ``cwire`` changed (ss, 0.665 V, 125 C) found N = 16
correct up to 6 GHz at 0.15 fF, but at 0.3 fF correct at 4.5 GHz and 17 at
4.95, 5.2 and 5.5 GHz.

Cause
-----
N = 16 is the one ratio whose terminal count waits for a carry through all
five bits (Feedback divider and prescaler, Divider). From the ``ck`` edge that
starts it, the carry rippled through ``cb0`` to ``cb4``, ``hithigh`` rose and
``hitb`` fell; the load flop's first stage can take ``hitb`` only while
``ck`` is low. At 0.15 fF ``hitb`` fell 132 ps after that edge, and at
0.3 fF 180 ps after it, 22 ps before the next rising ``ck`` edge, too late
for the load flop's first stage to rise. Each ripple bit's output rose
through one 2-fin PMOS into the next bit's four clock gates, its own first
stage and the detector, where the wire is a large share of the load, so the
doubled wire added about 7 ps a bit. Read from the nodes' crossings in the
runs above, at N = 16.

Fix
---
The output PMOS of each ripple bit has 4 fins and its two NMOS stacks 3, the
first and second bits' output PMOS 3 and 4 fins, and the last-carry pull-up
of ``hithigh`` 3 fins (``cells/divn.sp``). With them the div deck at N = 10
to 18 counted every N at ss at 4.95 and 6 GHz with 0.3 fF and at 4.95 GHz
with 0.15 fF, at ss -40 C, tt and ff -40 C at 4.95 GHz with 0.3 fF, and at
ff 125 C and 0.665 V at 2 GHz (2.5 ps step), where the dynamic nodes leak
most, with both loads. The div bench through ``signoff sim`` at ss then met
divider_ratios and div_runts at 0.15 and 0.3 fF, and the rows at every
corner and both loads are in the wire-load report (Margin to wiring).
