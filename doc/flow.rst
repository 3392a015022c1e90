Implementation of the logic
===========================

The control logic (``puttick_logic`` in ``rtl/``) is implemented with the
kit's stock OpenROAD flow on the asap7 platform. ``flow/run.sh`` runs the
flow's own Makefile with ``flow/config.mk`` and ``flow/constraint.sdc`` in a
run folder of its own, and stops after the final report, because the flow's
``make lvs`` fails as installed. Yosys reads the SystemVerilog through its
built-in slang front end. Run it with ``make flow`` (into ``build/flow``), or
through sign-off as the ``flow`` bench, which prints the worst setup and hold
slack and the detailed-route violations for the rows flow_setup, flow_hold
and flow_route.

Constraints
-----------

The SDC is in ps, as the asap7 libraries are. Every clock is constrained at
the fastest rate that it reaches in the IP.

.. table:: Clocks

   ========= ====== ===================================================================
   Clock     Period Reason
   ========= ====== ===================================================================
   pclk      1000   The fastest register clock that the datasheet allows (1 GHz)
   ref_clk   4000   The 250 MHz reference
   ck8       920    The fastest ring that the bands reach (8.652 GHz at ff, -40 C, in
                    the osc bench of the whole run of 4416329) divided by 8, rounded down
   ========= ====== ===================================================================

The three clocks are asynchronous groups, because every crossing goes
through a two-flop synchroniser, a Gray count or a handshake (Logic). The
reset input is a false path, since each domain synchronises its own release.
Inputs and outputs are given a fifth of their clock's period: the register
port on ``pclk``, ``inphase`` and the analog controls on ``ref_clk``, ``q``
and ``ref_dead`` on ``ck8``. ``pfdrst`` and ``lock`` depend on both
``ref_clk`` and ``ck8`` and carry an output delay on each. A timing derate
of 5 % (0.95 early, 1.05 late) is set in the SDC, so it applies at every step
of the flow and in the final report.

Floorplan and corners
---------------------

The core is square at 40 % utilisation with a placement density of 0.6 and
a 2 um margin. Synthesis maps to the slow (WC) libraries. From the floorplan
on, the flow times and repairs with both the slow (WC) and fast (BC) NLDM
libraries loaded as its corners ``slow`` and ``fast``, with 10 ps of setup
and hold margin in its repairs, and its final report takes the worst of the
two corners after extraction with the platform's RC rules. ``OR_SEED`` is
fixed, and the flow runs on 4 threads, so that the router's result does not
change with the machine.

Results
-------

The figures below come from ``signoff sim signoff/puttick.toml flow --corner
tt`` on the tree of commit f40e2ce with the flow's files added (23 December
2026, 21:11 UTC, 6.5 minutes and 938 CPU seconds of user time on 4 threads beside other
work). A run by hand of ``flow/run.sh`` on 2 threads gave the same figures,
and so did ``make flow`` on commit 4a677ef (2026-12-23 22:07 UTC, 13 minutes
and 1,980 CPU seconds on 4 threads beside a holdover run and four ngspice
runs of another bench).
The datasheet gives the rows from the whole sign-off run.

.. table:: Routed logic

   ============================================ ===========================
   Figure                                       Value
   ============================================ ===========================
   Worst setup slack, slow and fast corners     +120 ps (slow, ``ck8``)
   Worst hold slack, slow and fast corners      +21 ps (fast)
   Detailed-route violations                    0
   Antenna violations                           0
   Slew, capacitance and fanout violations      0
   Standard cells (without fill)                5,171, of which 609 flip-flops
   Die                                          41.7 um square (1,741 um2)
   Cell area                                    623 um2
   ============================================ ===========================

The path of least setup slack is the 13-bit counter of ``ck8`` in the
monitor, a chain of half adders that must settle within one ``ck8`` period
at the slow corner. Every flip-flop has an asynchronous reset, and the kit's
only such flip-flop also has a set input, so each takes a tie cell (613 in
all).

The flow rows are judged on the flow's own final timing, with the
parasitics of its own extraction. Note that no sign-off timing of the routed logic
at other corners, no DRC by the KLayout deck and no LVS is run.

A designer's slip in the floorplan is planted as a fault of the sign-off: a
copy with the core packed to 80 % utilisation and a placement density of
0.9 (half the core area). In a run of that copy by hand the ``ck8``
counter's stages were slower by up to a factor of two on their longer
wires, and the worst setup slack fell to -204 ps at the slow corner, which
fails flow_setup. Its hold slack (+19 ps) and route (0 violations) still
passed. That copy took 10.8 minutes and 2,488 CPU seconds on 8 threads of
an otherwise quiet host (14.5 minutes on 4 threads beside four ngspice
runs), because the crowded core takes the detailed router longer, so it
adds about that much to the faults of a whole run.

A cheaper fault was tried in its place in the whole run of f3ea9c7: a copy
without ``SYNTH_HDL_FRONTEND = slang``, whose flow stops in its first
synthesis step after about 3 seconds because Yosys's own Verilog reader
cannot parse ``freqmon.sv``. The sign-off did not count it as caught,
because flow_setup then gives no value at all, where a fault must turn a
passing value into a failing one, so the floorplan fault is back.
