Holdover
========

When the reference stops, ``refwatch`` raises ``ref_dead`` after N cycles of
``ck8`` without a reference edge (8 reference periods at the target
frequency) and its two-flop synchroniser. ``ref_dead`` holds the detector
reset directly (``pfdrst`` is the sequencer's reset or ``ref_dead``), so both
pumps stay off, ``vi`` holds on the integral capacitor and the ring runs on at
the frequency that ``vi`` sets. This is holdover. ``ref_dead`` falls when 8
reference edges have been seen again. The sequencer takes the flag at the
third returned reference edge through its own synchroniser, opens the loop
(``rstb`` low, then ``pfdrst`` and ``preset`` at the following falling edge)
and calibrates again from ``vpre_mid``, which takes 2 to 2.4 us in the model.
The Logic document describes the watchdog's counts.

Until ``ref_dead`` rises, the feedback edges find no reference edge, so the
detector holds DN on and both pumps sink. The charge that the integral pump
takes from ``vi`` in that time stays, and it sets how far the ring runs from
its locked frequency during holdover.

Running the testbench
---------------------

You run the holdover testbench with ``make holdover``. It runs
``benches/holdover.py`` at tt and N = 16 with every block of the loop as
transistors, and writes its figures to ``build/holdover/figures_tt.txt``, its
waveforms under ``build/holdover/tt`` and the plot to ``doc/holdover.png``.
``benches/holdover.py --corner tt --measure`` measures the last run's
waveforms again without simulating. The bench keeps at most three ngspice
runs going at once.

The bench first finds the lock point as the inlock bench does: band search
and gain code on open-loop runs, ``vi`` in lock from the three presets, the
static phase offset from three runs of the detector and pumps, and the first
feedback edge after ``rstb``'s release. The loop then starts in lock with the
detector released at that offset, and two loop decks run side by side.

.. table:: Reference and release in the loop decks

   ======================== ========================================================================
   Event                    Time
   ======================== ========================================================================
   Detector released        Falling reference edge after the release edge, as in the inlock bench
   Reference stops          After the sixth rising edge that follows the detector's release
   Reference returns        24 periods after its last edge, on the same 4 ns grid
   Sequencer opens the loop ``released``: never. ``restart``: one flip-flop delay after the third
                            returned edge (``rstb``), and at the falling edge after it
                            (``pfdrst`` and ``preset``)
   Deck ends                ``released``: 22 periods after the eighth returned edge.
                            ``restart``: 4 periods after it
   ======================== ========================================================================

``refwatch`` runs in the decks themselves. ngspice's ``d_cosim`` runs
``rtl/refwatch.sv`` and ``rtl/puttick_sync.sv`` in Icarus, inside a wrapper
that the bench generates with N tied to 16 and that forms ``pfdrst`` from the
sequencer's reset and ``ref_dead`` as the logic's top level does. ``ref`` and
``ck8`` enter it through bridges at mid-rail. Note that each bridge has one
threshold, because a band between two thresholds passes an unknown state
that Verilog takes as a second clock edge. ``pfdrst`` leaves through a
bridge with 20 ps edges and the loop decks' 1 kOhm driver, and the
sequencer's own reset comes from a source timed from its rules. The bench
steps the RTL's counts in Python on the run's own ``ref`` and ``ck8`` edges
and fails unless ``ref_dead`` rises once and falls once, as that count says.

The ``released`` deck shows the loop released from its held state, with the
reference back and ``vi`` where holdover left it. The logic never does this,
because the sequencer opens the loop before ``ref_dead`` falls. The
``restart`` deck shows what the logic does in the first periods of its
restart.

A third set of runs holds the detector for 2 us at tt, ss and ff with the
ring, converter and dividers left out, so that nothing switches and the step
can grow to 1 ns. ``vi`` starts at ``vpre_mid`` through the preset switch,
which opens at 10 ns, and the slope is taken from 50 ns after that. At ss the
same run at a 0.2 ns maximum step gave the same slope within 0.01 %.

Results
-------

The figures come from ``make holdover`` on commit 4a677ef, started
2026-12-23 22:03 UTC, at tt (schematic, every block as
transistors, ngspice 45 with Icarus 13 for ``refwatch``). Calibration found
band 10 and pump code 16 (Kv 20.38 GHz/V), ``vi`` in lock 0.4480 V and a
static offset of +5.27 ps. Frequencies are means over windows of ring edges:
4 ns windows in lock and while the reference is away, 8 ns windows in
holdover. The locked frequency is the mean of the six 4 ns windows before the
reference stops.

.. table:: Holdover at tt, N = 16 (transistors)

   ================================================== ==================== ===================
   Figure                                             ``released``         ``restart``
   ================================================== ==================== ===================
   Last reference edge to ``ref_dead`` rising         40.64 ns             40.64 ns
   ``ref_dead`` rising after the RTL's ck8 edge       14 ps                14 ps
   DN on, from the first feedback edge to the flag    36.67 ns             36.67 ns
   DN falling after ``ref_dead`` rises                53 ps                53 ps
   UP pulses while the reference is away              0                    0
   Locked frequency                                   4.0054 GHz           4.0054 GHz
   Lowest frequency before the flag                   -15.0 %              -15.0 %
   Lowest ``vp`` before the flag, from its lock value -48.0 mV             -48.0 mV
   ``vi`` from the last reference edge to the flag    -10.78 mV            -10.78 mV
   ``vi`` in holdover (53 ns)                         +0.024 mV/us         +0.024 mV/us
   Frequency, first holdover window                   -8.67 %              -8.67 %
   Frequency, last holdover window                    -2.79 %              -2.79 %
   ``ref_dead`` falling after the eighth returned edge 5.90 ns             5.64 ns
   ``ref_dead`` falling after the RTL's ck8 edge      13 ps                12 ps
   Returned edges before ``ref_dead`` falls           9                    9
   ``rstb`` falling after the reference returns       ``-``                8.06 ns
   ``pfdrst`` falling after the reference returns     once, with the flag  never
   ``vi`` at the end                                  8.57 mV below lock   445.41 mV
   ================================================== ==================== ===================

The two decks are the same circuit until the sequencer acts in ``restart``,
so they agree up to the return. ``ref_dead`` follows the RTL's count within
the bridges' delay and half of the 20 ps edge. The flag comes 40.6 ns after
the last edge (16 cycles of ``ck8`` and the synchroniser), well within the
specification's 1 us.

The ring does not keep its locked frequency. While DN is on, the
proportional pump pulls ``vp`` down and the ring falls to 15 % below its
locked frequency. Once the detector is held, ``vp`` returns within about
40 ns and the ring settles 2.8 % low, where the 10.8 mV taken from ``vi``
puts it, and it stays there. The design failure "Ring falls 15 % before the
watchdog fires and holds 2.8 % low" records this. Leakage is small beside
it.

.. table:: vi with the detector held for 2 us, ring and dividers left out (transistors)

   ====== =============== ============ ==================
   Corner ``vi`` at start Slope        Change over 1.94 us
   ====== =============== ============ ==================
   tt     445.7 mV        -0.0017 mV/us -0.003 mV
   ss     417.2 mV        +0.0121 mV/us +0.032 mV
   ff     471.6 mV        -0.0037 mV/us -0.007 mV
   ====== =============== ============ ==================

At 20 GHz/V from ``vreg`` and about half of that from ``vi``, even the ss
slope moves the ring by about 0.003 % in a microsecond.

What the relock shows
---------------------

In ``released`` the detector is released when ``ref_dead`` falls, 5.9 ns
after the eighth returned edge. The first feedback edge then comes 573 ps
early. The loop pulls the ring back to its frequency within about 12 cycles
(0.09 % low at the end) while the phase error moves to +727 ps and stays
there, with ``vi`` still 8.6 mV below its lock value and rising. The loop had
not settled in phase after 20 cycles, so this deck does not show a relock
time. In ``restart`` the sequencer drops ``rstb`` 8.06 ns after the reference
returns and asserts ``preset`` half a period later, and ``vi`` moves from
its held 437.7 mV towards ``vpre_mid`` (445.4 mV at the end). ``pfdrst``
stays high from the flag to the end of the deck.

From there the logic runs the band search and gain calibration again and
releases the loop at the preset tap. That restart was not run on
transistors, because the open-loop calibration alone spans 2 us of the
sequence. The logic bench's ``selftest_deadref`` case runs the whole restart
on the RTL with the z-domain model, and the settle bench (``make lock``) runs
the loop from the preset tap to lock at tt with the ring, converter and
dividers fitted.

.. figure:: holdover.png

   ``vi``, the ring's frequency (4 ns windows) and ``ref_dead`` and
   ``pfdrst`` in the ``released`` deck, with the reference's rising edges as
   ticks (``make holdover``, commit 4a677ef, 2026-12-23 22:03 UTC,
   transistors).

Cost
----

The run of 4a677ef took 40 minutes of wall time and 4,078 CPU seconds of
ngspice while a flow run and other ngspice runs shared the host: 2,089 s for
``released`` (241 ns), 1,544 s for ``restart`` (169 ns), 392 s for the ten
runs that find the lock point and 17 to 18 s for each long hold. An earlier
run of the same bench and cells with fewer other runs beside it took
25 minutes and 2,414 CPU seconds, and gave the same figures.

What was not run
----------------

- The loop at ss and ff, other divide ratios, wire loads other than the
  corners' 0.15 fF, and mismatch. Only the long hold ran at ss and ff.
- The sequencer's whole restart on transistors or on the fitted loop.
- Other phases at which the reference stops (it stops after a rising edge
  only) and holds longer than 53 ns in the loop.
- A ``released`` deck long enough to settle in phase.
