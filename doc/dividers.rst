Feedback divider and prescaler
==============================

Both counters are built from true single-phase clock (TSPC) flops clocked by
the full-swing ring clock ``ck`` from ``r2c``. ``divn`` divides ``ck`` by N
for the phase detector, and ``presc`` divides it by 8 for the logic, with its
state brought out so that the frequency monitor can resolve single ring
cycles. Every figure on this page comes from transistor-level runs of the
schematic (BSIM-CMG through OSDI, ngspice 45) of the div and presc benches,
unless it says otherwise.

Divider
-------

``divn`` is a five-bit up counter. The first bit is a synchronous TSPC flop
on ``ck``, and the upper four bits ripple, each toggling when the bit below it
falls. A static detector finds the first count that holds every bit that is
set in N. Because the count rises from a value below N, that count is N
itself, so the detector needs no comparator. The load flop samples the
detector on the next ``ck`` edge and loads the count with 2, which takes two
cycles (the load cycle and the one after it) and so closes a period of exactly
N cycles. The output flop raises ``fb`` on the same edge as the load and
holds it for two cycles.

The first bit is held at 0 during the load and during the cycle before it. Its
falling edge, which clocks the second bit, therefore never coincides with the
release of the load. The second bit is loaded with 1 and is built so that a
release while its clock is high takes no edge.

.. table:: Ports of divn

   ========= ========= =====================================================
   Port      Direction Function
   ========= ========= =====================================================
   ck        in        Ring clock, full swing, up to 4.95 GHz
   n0..n4    in        Divide ratio N in binary, 10 to 18, held static
   rstb      in        Low holds the counter loaded and ``fb`` low
   fb        out       Feedback clock, high for two ``ck`` cycles per period
   vdd, vss  supply
   ========= ========= =====================================================

Restart
~~~~~~~

While ``rstb`` is low, the load flop keeps the counter at 2 and the output
flop keeps ``fb`` low. ``rstb`` reaches both flops through a two-flop
synchroniser on ``ck``, so its release is taken on a clean clock edge. If you
count the first rising edge of ``ck`` after ``rstb`` rises as edge 1, ``fb``
rises on edge N + 2, one clock-to-output delay later, for every N. An
``rstb`` edge that lands within the setup time of a ``ck`` edge may be taken
on that edge or on the next, which moves the first ``fb`` edge by one ``ck``
cycle. The sequencer releases ``rstb`` at a reference rising edge and the
detector half a reference period later, at the falling edge, so that nothing
that ``fb`` does at the release reaches the detector while the first true
``fb`` edge, one reference period and two ``ck`` cycles after ``rstb``, still
does.

Loading
~~~~~~~

``ck`` drives 27 fins of gate in ``divn`` and 32 in ``presc``, about 3.7 fF
together at about 0.062 fF a fin (tt, lvt, 21 nm, device tables), before
wiring. ``fb`` is driven by an inverter of 3 fins and is tested with the
detector's input modelled as an inverter of 2 fins.

Prescaler
---------

``presc`` is a four-stage Johnson counter. Each TSPC stage inverts, so the
ring is closed through the ``q3`` buffer, and the stage outputs alternate in
sense. Every state bit and ``ck8`` leave through their own inverter, so a
load on a port never touches a dynamic node. The first stage of stage 1
computes ``s0 & (s2 | s3)`` in place of ``s0`` alone. In the valid cycle both
give the same next state, while from any of the eight invalid states the
counter returns to the valid cycle within five input cycles.

.. table:: Port states of presc in counting order (``ck8`` equals ``q3``)

   ===== === === === ===
   Cycle q0  q1  q2  q3
   ===== === === === ===
   0     1   0   1   0
   1     0   0   1   0
   2     0   1   1   0
   3     0   1   0   0
   4     0   1   0   1
   5     1   1   0   1
   6     1   0   0   1
   7     1   0   1   1
   ===== === === === ===

Note that ``q0`` and ``q2`` carry their Johnson bits inverted. The port state
is the Johnson state Q0..Q3, which runs 0000, 1000, 1100, 1110, 1111, 0111,
0011 and 0001, with ``q0`` and ``q2`` complemented. Exactly one port changes on
each input cycle, so the logic can sample the ports at any time and still read
one of two neighbouring states.

Benches
-------

The div bench drives ``ck`` through two inverters from a pulse with 15 ps
edges at 4.95 GHz, loads ``fb`` with an inverter of 2 fins, puts a wire load
``{cwire}`` on each net between the driver, the restart inverter, the
counter and that load, and runs every N
from 10 to 18. It holds ``rstb`` low for 3.75 cycles, releases it between
clock edges, and measures the latency and two whole ``fb`` periods. It prints
``ratio_errors`` (values of N whose periods miss N, or whose ``fb`` rises
while held), ``latency_errors`` and the offsets of the latency from N,
``fb_high_min_cycles`` and ``fb_held_max_mv``. The bench ramps the supply and
starts without an operating point, because the counter has no unique DC
solution.

A second part of the div bench sweeps the release of ``rstb`` over one
``ck`` period for N = 10 and N = 18: 12 phases spaced evenly, then 8 more
spread across the interval in which the ``ck`` edge that takes the release
changes, because a runt can only arise there. Each run lasts N + 8 cycles
after the release, so that it holds the first true ``fb`` pulse, and writes
``ck``, ``fb`` and ``rstb`` to a file,
and ``benches/div_runts.py`` counts the runts on ``fb`` in every file. A
runt is an excursion from one rail's band (below 20 % or above 80 % of the
supply) that turns back before it reaches the other's, a pulse high or low
narrower than one ``ck`` cycle at mid-rail (a true pulse is two cycles high),
or an edge that crosses mid-rail more than once. The bench prints ``runts``
(over both ratios) and ``release_phases`` (phases run for each ratio). Both benches step at most 1/80 of the input period, because a step
of 4 ps or more stopped the ff runs on a time step of 1e-24 s.

The presc bench drives ``ck`` the same way at 5 GHz and loads each state port
with an inverter of 2 fins and ``ck8`` with one of 4 fins, with a wire load
``{cwire}`` on each net between the driver, the prescaler and those loads
(the ``ck8`` load keeps its own 1 fF). It starts from each
of the eight invalid Johnson states in turn, set with ``.ic``, and then from a
valid one. It prints ``ratio`` (the ``ck8`` period in input cycles that lies
furthest from 8 over the last three periods of every run),
``recover_cycles`` (the most input cycles any invalid start needs to reach the
valid cycle) and ``valid_start_misses`` (input cycles spent outside the valid
cycle from a valid start).

Results
-------

All runs below are transistor-level runs of the schematic with the cells'
wire capacitance (0.15 fF a net). The corner figures come from the div and
presc benches run through ``signoff sim`` at tt, ss and ff.

.. table:: Bench figures at the three corners (div at 4.95 GHz, presc at 5 GHz)

   ====== ============ ======================= ============== ========== ===== ==============
   Corner ratio_errors First ``fb`` edge       ``fb`` high    ck to fb   ratio recover_cycles
   ====== ============ ======================= ============== ========== ===== ==============
   tt     0            edge N for N = 10..18   2.03 cycles    10.8 ps    8     5
   ss     0            edge N for N = 10..18   2.04 cycles    13.7 ps    8     5
   ff     0            edge N for N = 10..18   2.02 cycles    8.5 ps     8     5
   ====== ============ ======================= ============== ========== ===== ==============

The table comes from the first version of ``divn``. With the synchroniser,
the div bench gives ``ratio_errors`` 0, ``fb`` high for 2.03, 2.04 and 2.02
cycles and the first ``fb`` edge on edge N + 2 at tt, ss and ff, and ``fb``
stays below 62 mV while ``rstb`` is held. Its delay from ``ck`` to ``fb``
has not been measured again. The delay from ``ck`` to ``fb`` is taken between
the 50 % crossings and is the same for every N, because ``fb`` always comes
from the output flop. While
``rstb`` is held, ``fb`` stays below 58 mV. The prescaler reaches the valid
cycle after 5, 2, 3, 5, 1, 4, 4 and 3 input cycles from the invalid states
0100, 0010, 0101, 0110, 1001, 1010, 1011 and 1101 at every corner, as a
cycle-level model of the logic predicts, and a valid start never leaves the
cycle.

The first version of ``divn`` took ``rstb`` directly into its load and
output flops, and the release sweep found runts on ``fb`` at every corner,
always with ``rstb`` crossing mid-rail just before the ``ck`` edge that took
it, and the same for N = 10 and N = 18 (div bench through ``signoff sim``, 20
phases a ratio). The table gives the release as the time from ``rstb``'s
mid-rail crossing to the nearest ``ck`` edge, and the highest point of
``fb`` there (design failure "Divider runt at the release of rstb"). With
the synchroniser, the same sweep finds no runt at tt, ss or ff, every ratio
is counted, and the first ``fb`` edge comes on edge N + 2 for every N
(``latency_offset_min`` and ``_max`` are 2).

.. table:: Runts on ``fb`` over the release sweep at 4.95 GHz, first version

   ====== ===== ============================= =================================
   Corner runts ``rstb`` from the ``ck`` edge Highest ``fb`` and time above mid
   ====== ===== ============================= =================================
   tt     4     -3.3 and -1.5 ps              0.57 V for 10 ps, 0.25 V
   ss     8     -20.7 to -0.3 ps              0.17 to 0.58 V, up to 18 ps
   ff     2     -2.9 ps                       0.40 V for 2.5 ps
   ====== ===== ============================= =================================

The divider's speed is set by N = 16, whose terminal count follows a carry
through all five bits. The table gives the runs of the div bench at higher
input frequencies (standalone, same deck with only the frequency changed).

.. table:: Divide ratios that the div bench counts correctly against input frequency

   ====== ======== ======== ================= =========================
   Corner 4.95 GHz 6 GHz    7.5 GHz           10 GHz
   ====== ======== ======== ================= =========================
   tt     all      not run  all               all but 16 (counts 17)
   ss     all      all      all but 16 (17)   all but 12 and 16
   ff     all      not run  all               all
   ====== ======== ======== ================= =========================

Every N therefore passes at 6 GHz at ss, at 7.5 GHz at tt and at 10 GHz at ff.
Only N = 16 fails at 7.5 GHz at ss and at 10 GHz at tt. Frequencies between
the points in the table were not run.

That table was run before the ripple bits were widened, with 0.15 fF wires.
With the wire loads doubled to 0.3 fF, that divider counted 17 for N = 16 at
ss from 4.95 GHz up (correct at 4.5 GHz), because the carry to the fifth bit
and the terminal count no longer fitted in one ``ck`` cycle (design failure
"Divider counting 17 at N = 16 with doubled wire loads"). Each ripple bit's
output now has a 4-fin PMOS and 3-fin NMOS stacks, and the first two bits'
outputs and the last-carry pull-up are wider too. The div deck with only N,
the frequency and ``cwire`` changed then counts every N at ss at 6 GHz with
0.3 fF, and at ff 125 C and 0.665 V at 2 GHz with either load (transistors;
the wider frequencies of the table were not run again).

Two runs cover the ends of the specified range that the corners leave out.
With ss models at -40 C and 0.665 V, the div bench counts every N at
4.95 GHz with the first ``fb`` edge on edge N, and the presc bench counts by 8
and recovers within 5 cycles at 5 GHz. With ff models at 125 C and 0.665 V,
where the dynamic nodes leak most, the div bench counts every N at 2 GHz
(a 2.5 ps step) with the first ``fb`` edge on edge N, and the presc bench
counts by 8 and recovers within 5 cycles at 2 GHz.

An earlier version of the presc bench, with a 4 ps step (25 steps a cycle),
counted by 8 and recovered within 5 cycles at 10 GHz at tt and ss. That run
did not complete at ff, and it was not repeated with the final bench.
