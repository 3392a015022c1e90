Logic
=====

The logic in ``rtl/`` calibrates the loop after reset, closes it, raises lock
and then watches the output frequency and the reference. It is synthesisable
SystemVerilog with three clocks. ``pclk`` is the system's bus clock and runs
the register port, so the flags and STATUS bit 5 stay current when the
reference is lost. ``ref_clk`` (the 250 MHz reference) runs the sequencer, the
count windows and the lock detector. ``ck8`` (the prescaler's output, an
eighth of the ring's frequency, up to 1.08 GHz in the fastest band) runs the
coarse ring-cycle counts and the reference watchdog. Each clock has its own
reset synchroniser, which asserts asynchronously and releases on the second
edge of its clock. Every signal that crosses between clocks goes through a
two-flop synchroniser, a Gray count or a request and acknowledge handshake.

The top is ``puttick_logic``. Note that ``ref`` is a keyword in
SystemVerilog, so the reference input is called ``ref_clk``.

.. table:: Ports of puttick_logic

   ============== ====== ===== ========================================================
   Port           Dir    Width Function
   ============== ====== ===== ========================================================
   pclk           in     1     Register clock
   rst_n          in     1     Reset, low active, asynchronous
   addr           in     4     Register address
   wdata          in     16    Write data
   we             in     1     Write strobe, taken on the rising edge of ``pclk``
   rdata          out    16    Read data of ``addr``, combinational
   ref_clk        in     1     Reference clock
   ck8            in     1     Prescaler output (``presc`` port ``ck8``)
   q              in     4     Prescaler state ``q0..q3``
   inphase        in     1     Detector's in-phase sample
   band           out    4     Ring band
   icp            out    5     Pump code
   psel           out    2     Preset select: 0 ``vpre_lo``, 1 or 3 the tap of ``ptap``,
                               2 ``vpre_hi``
   ptap           out    4     Preset tap at ``psel`` 1, in eighths of the preset span: 0 one
                               span below ``vpre_lo``, 8 ``vpre_lo``, 12 ``vpre_mid``, 15 one
                               step below ``vpre_hi``
   preset         out    1     Holds ``vi`` at the selected preset
   pfdrst         out    1     Holds the detector reset
   rstb           out    1     Releases the divider when high
   n              out    5     Divide ratio for ``divn``
   en             out    1     Enables bias, pumps and regulator
   lock           out    1     Lock, low while the reference is dead
   loss_of_lock   out    1     A monitor window was off target since the last start
   ref_dead       out    1     No reference edge for 8 expected periods
   ============== ====== ===== ========================================================

Registers
---------

The register map and the rules of the register port are given in the datasheet, section Registers.

Sequence
--------

The sequencer starts by itself when the reset is released, with the register
values (N = 16), and starts again on a write to CONTROL or when the reference
returns after it was lost. Every state ends within a fixed number of reference
cycles.

A restart may come in any state. It clears everything that a calibration
accumulates (the search's bands and counts, the gain counts, the band move, the
tap and the division) and sets the pump code back to 16 and ``ptap`` back to 12,
so the new sequence runs as it would after reset and takes the registers at the
end of its preset wait. The same state is cleared while ``ref_dead`` is high
and throughout the preset wait.

.. table:: Sequencer states (reference cycles of 4 ns)

   ===== ============ ============================ =====================================================
   State Name         Cycles                       Action
   ===== ============ ============================ =====================================================
   0     PRESET       160                          ``pfdrst`` and ``preset`` high at ``vpre_mid``, band 8,
                                                   while bias and regulator start. Takes the configuration.
   1, 2  SEARCH       28 a count, 4 or 5 counts    Binary search of the band bits from the top at
                                                   ``vpre_mid``. A bit is kept while the count over 16
                                                   cycles stays at or below 16*N.
   11    CHOOSE       1                            Takes the nearer of the band found and the one above.
   3, 4  GAIN         68 a count, 2 or 4 counts    Counts over 32 cycles at ``vpre_hi`` and then at
                                                   ``vpre_lo``, where ``vi`` stays until the tap is set.
                                                   If 32*N lies outside them, the band moves one step
                                                   toward it and both are counted again, once. Band 0
                                                   and band 15 keep a target up to 1.5 spans beyond
                                                   their counts.
   13    TAP          6, or 1 at an end tap        Preset tap nearest 32*N from the two gain counts.
                                                   ``vi`` moves from ``vpre_lo`` to it.
   5, 12 DIVIDE, CODE 23                           Pump code = round(K0*N/(count_hi - count_lo)),
                                                   clamped to 1..31
   6     RELEASE      9                            Waits until ``vi`` has had 32 cycles on the tap
                                                   (``tap_settle_cycles``).
                                                   ``rstb`` rises at the last reference edge, ``pfdrst``
                                                   and ``preset`` fall at the next falling edge, 2 ns
                                                   later.
   7     LOCK_WAIT    at most 384                  Waits for ``lockdet``.
   8     LOCKED       until restart                Monitor windows of 256 cycles.
   9     FAIL         until restart                Loop open at ``vpre_mid``, failure code held, monitor
                                                   windows of 256 cycles.
   10    NO_REF       while ``ref_dead`` is high   Loop open. The sequence starts again when the reference
                                                   returns.
   ===== ============ ============================ =====================================================

A search count waits 8 cycles after its band changed, and a gain count and the
release 32 cycles after the preset changed, because ``vi`` settles on Ci
through the preset switch (90 ns from ``vpre_lo`` to ``vpre_hi`` at tt, lpf
bench). The preset state lasts 160 cycles (640 ns) to cover the bias start-up,
364 ns at tt and 584 ns at ss (bias bench, transistors). The count's samples
run three reference edges behind the sequencer, so a search window opens 12
cycles after the change and the sequencer sees its result 28 cycles after it. A
gain count's result comes 68 cycles after its change. The search needs a fifth
count only when every bit is refused, because it then still has to count band
0. The band above the band found has always been counted already, as the last
band the search refused.

From the start of the sequence to the release of the loop this gives 447 cycles
(1.79 us), 583 cycles (2.33 us) with a band move and 611 cycles (2.44 us) at
most. The tap takes 14 of these cycles, or 9 when it is an end tap. The
cold-start time then adds the loop's own settling and the lock detector's 64
cycles. With the band override the search is skipped, and gain calibration
counts once in the chosen band, moves no band and gives no ABOVE or BELOW code.
With the code override the pump code is the register's value and cannot clamp.

The span is ``count_hi - count_lo``, the ring's own gain over the preset
span. In band 0 and band 15 no further band exists, so a target up to 1.5
spans beyond the end band's counts is kept and the loop holds ``vi`` beyond
the presets, about 95 mV at most, which stays inside the 0.3 to 0.55 V that
the pumps and regulator are designed for. At ff and -40 C band 0 runs at
3.12 GHz at ``vpre_lo``, 1.03 spans above the 2.5 GHz target of N = 10, and
the loop locks at ``vi`` = 0.372 V (loop model, schematic runs of every
block at ff). A target beyond the reach ends calibration with ABOVE or BELOW.

The pump code is computed by a restoring divider, one quotient bit a cycle, as
``(2*K0_X16*N + 16*span) / (32*span)`` with ``K0_X16 = 1235`` and ``span =
count_hi - count_lo``. Exact halves round up. A span of zero or less clamps to 31.

The preset tap is the one of 17 levels, in eighths of the preset span from one
span below ``vpre_lo`` up to ``vpre_hi``, that lies nearest the point where the
straight line through the two gain counts reaches 32*N. A step is an eighth of
the preset span. The eight levels below ``vpre_lo`` serve a fast band whose
lock point lies below its ``vpre_lo``, as band 0 does at ff for N = 10 to 12.

.. table:: Preset taps

   ===== ===================================== ====== ======
   Tap   Level                                 psel   ptap
   ===== ===================================== ====== ======
   0..7  ``8 - tap`` steps below ``vpre_lo``   1      tap
   8     ``vpre_lo``                           1      8
   12    ``vpre_mid``                          1      12
   15    one step below ``vpre_hi``            1      15
   16    ``vpre_hi``                           2      12
   ===== ===================================== ====== ======

The sequencer computes the tap as ``8 + round(8*(32*N - count_lo)/span)``
without signed numbers, as five quotient bits of ``(16*d + span) / (2*span)``
with ``d = 32*N + count_hi - 2*count_lo``. Exact halves round up, so a target
on ``count_lo`` gives tap 8 and one half a span below it tap 4. A target one
span or more below ``count_lo`` gives tap 0 and one at or above ``count_hi``
gives tap 16, both without the division. A span of zero or less gives tap 12.
Any tap but 16 sets ``psel`` to 1 and ``ptap`` to the tap. ``vi`` moves to the
tap while the pump code is divided. By the counts the loop then starts within
1/16 of the preset span of its lock point, where from ``vpre_mid`` it could
start up to half a band step off. With the model's plan parameters the cold
start at N = 16 locks 2.32 us after reset release (code 15; 2.27 us with code
16 when the sequencer counted at ``vpre_lo`` first), against 2.51 us from
``vpre_mid``. Both codes are among those that the settled counts give.

Because the second gain count is taken at ``vpre_lo`` and ``vi`` stays there
while the tap is computed, every tap lies within one span (eight steps) of
``vi`` when it is selected. The release follows 32 cycles (128 ns) later for
every tap, as ``tap_settle_cycles`` in ``model/calibration.py`` gives it. On
that step ``Ci`` charges through the tap string, the four tree switches, the
tap switch and the preset switch, 7.6 kOhm to tap 0 at ss and 125 C. The
table gives ``vi``'s distance from the tap at the release, from the
``tap_step`` block bench on the cells of 0afb072 (``signoff sim
benches/blocks.toml tap_step`` at each corner, bias and lpf cells on
transistors), against half a tap step of 3.49, 3.72 and 3.93 mV.

.. table:: Tap error at release, from ``vpre_lo``

   ===== =========== ========== ===========
   Tap   ss, 125 C   tt, 25 C   ff, -40 C
   ===== =========== ========== ===========
   0     -0.89 mV    -0.06 mV   0.00 mV
   8     0.00 mV     0.00 mV    0.00 mV
   12    0.25 mV     0.00 mV    0.00 mV
   15    0.52 mV     0.01 mV    0.00 mV
   16    0.50 mV     0.01 mV    0.00 mV
   ===== =========== ========== ===========

The same bench steps ``vi`` from ``vpre_hi`` to tap 0, the step of up to two
spans that counting at ``vpre_lo`` first would leave: 1.65 mV short at ss on
the present cells, and 13.5 mV on the cells before the tap path was widened.

The model bench measures the same step at its own corner, from ``vpre_lo`` to
every tap that calibration picks over N, the seeds and the roundings and to
their neighbours, in one transient with a bias cell and lpf for each tap. Its
cold starts follow that measured settling. At ff the run of 63c7123 measured
taps 0 to 14 in 119 ngspice CPU seconds, and the longest cold start was
2.727 us (N = 10, seed 4104), against 2.743 us with the earlier order and one
9.3 kOhm preset resistance on the same parameters (model, RTL under cocotb).

.. table:: Failure codes

   ==== ======== =======================================================================
   Code Name     Cause
   ==== ======== =======================================================================
   0    NONE     Calibration succeeded (or is still running)
   1    ABOVE    32*N lies over 1.5 spans above the count of band 15 at ``vpre_hi`` (code reads 31)
   2    BELOW    32*N lies over 1.5 spans below the count of band 0 at ``vpre_lo`` (code reads 1)
   3    CLAMP    The pump code fell outside 1..31
   4    NO_LOCK  No lock within 384 cycles of the release
   ==== ======== =======================================================================

Frequency monitor
-----------------

``freqmon`` counts ring cycles over a window of W reference cycles (16 or 32
during calibration, 32 during lock detection, 256 as the monitor). A binary
counter on the rising edge of ``ck8`` is kept in Gray code, and a second copy
of it is taken on the falling edge. At every reference edge both Gray counts and
``q0..q3`` are sampled through two flops each. The Johnson state gives the ring
cycle within the ``ck8`` period (p from 0 to 7). In the first half of the
period (p from 0 to 3) the rising count has not moved for four ring cycles, and
in the second half the falling copy has not, so the logic takes the stable one.
The ring-cycle count is then ``8*coarse + p``, and a window's count is its
difference between two reference edges W cycles apart. A count that lags the
prescaler state by up to three ring cycles therefore still resolves one ring
cycle.

The monitor reads ``count * 250 MHz / 256``, so one count is 0.98 MHz. While
locked, a window whose count differs from 256*N by more than
``round(0.02*256*N)`` counts (51 at N = 10, 82 at N = 16, 92 at N = 18) sets the
loss-of-lock flag and drops ``lock``.

Lock detector and reference watchdog
------------------------------------

``lockdet`` raises lock when ``inphase`` has been high for 64 successive
reference cycles and the last two 32-cycle counts both lie within one ring
cycle of 32*N. ``refwatch`` toggles a flop on every reference edge and samples
it on ``ck8``. When no change arrives for N cycles of ``ck8`` (8 reference
periods at the target frequency), it raises ``ref_dead``. That holds
``pfdrst`` directly, because the sequencer stops with its clock, so the
pumps stay off and ``vi`` holds (holdover). ``ref_dead`` falls after 8
reference edges have been seen again, which gives the sequencer time to see it
and start again.

The sequencer sees ``ref_dead`` only at the third reference edge after the
reference returns, through its synchroniser. If the reference stopped in the
last cycles of the wait in RELEASE, the sequencer therefore releases the loop
once with the code of the interrupted calibration before it opens the loop and
starts again. ``ref_dead``
still holds the detector reset at that time, so the pumps do not act on that
code.

Testbenches
-----------

The testbenches in ``tb/`` are cocotb 2.1 tests that close the logic around
the z-domain loop model (``model/zdomain.py``). The model steps the loop from
event to event, drives ``ref_clk``, ``ck8``, ``q`` and ``inphase``, and takes
the logic's outputs back at every reference and ``ck8`` edge. They run with the
model's plan parameters (``zdomain.plan_params``: bands 7 % apart from 2.1 GHz,
Kv of 5*f per volt of ``vreg``, the re-centred filter), which are the plan's
numbers and not a measurement. Run them with ``make logic``, or through
sign-off with ``signoff sim signoff/puttick.toml logic --corner tt``. The
bench runs every case on Icarus and on Verilator and prints the worse figure,
or for ``restart_misses`` the sum of both. It runs two builds or simulations at
a time, each with one compile job, and takes about 90 s on the shared build
host.

.. table:: Logic bench, one run (Icarus 13 and Verilator 5.046, model with plan parameters)

   ===================== ===================================================================== ========
   Figure                Case                                                                  Result
   ===================== ===================================================================== ========
   drift_detect_windows  Locked at N = 16, control held, ring drifting 1 %/us either way:       0.59
                         windows from 2.5 % error to the loss-of-lock flag
   false_flags           Locked, control held with the ring 1.5 % high, then 1.5 % low,         0
                         8 windows each
   false_locks           N = 10 in band 3 cut 1.6 % short of the target either way (the loop    0
                         slips 6 or 7 times before the lock bound), and the ring at exactly
                         N*f_ref held 1 ns late and 1 ns early
   deadref_detect_ns     Reference stopped in lock: last edge to the flag read over ``pclk``    71
   outofband_end_us      Every band too slow (N = 18) and too fast (N = 10): reset release to   1.86
                         the failure code read over ``pclk``
   restart_misses        ``seq`` alone: a start with N changed from 16 to 10, and a reference   0
                         stop with the same write, in each of its 14 states. Cases whose
                         band, code, failure code, N, ``psel`` or ``ptap`` at release differ
                         from a clean calibration at N = 10, or that hold a tap other than 12
                         before the tap is taken, both simulators
   reset_unknown_outputs Icarus, reset with clocks stopped and running, then every address      0
                         read after release
   ===================== ===================================================================== ========

Four more tests are not figures of the bench. The band-boundary test makes
four cold starts at N = 16 with the bands shifted so that the target lies 0,
1/4, 1/2 and 3/4 of a band step above band 10 at ``vpre_mid``. Each locked
without a failure code, the slowest 2.19 us after reset release.

The counter test (``tb/test_freqmon.py``) runs ``freqmon`` with the ring 1/32
of a cycle per reference period off 10, 16 and 18 times the reference, so the
reference phase sweeps a whole ``ck8`` period, and delays ``ck8`` by 0, 60 ps,
one and three ring cycles against the prescaler state. All 204 windows counted
within one ring cycle. A copy of ``freqmon`` with one coarse count in place of
the pair, run once through the same test, counted 15 of them 8 cycles off.

The register test writes out-of-range values and reads them back. The mirror
test (``tb/test_seq.py``, run by ``tests/test_calibration.py`` on Icarus and
Verilator) drives ``seq`` with count tables and compares its band, pump code,
failure code, the bands it counted and the ``psel`` and ``ptap`` of its tap
with ``model/calibration.py``. It covers 147 pump codes (every N, clamps at
both ends, spans of zero and less, exact halves), 83 taps released with the
code overridden (every tap, exact halves, targets from over one span below
``count_lo`` to above ``count_hi``, spans of zero and less, the largest
counts) and 64 band searches with gain calibration
(ties with the band found odd and even, band moves in both directions, both
failure codes). Every calibration counts at ``vpre_hi`` before ``vpre_lo`` and
holds ``vpre_lo`` while it computes the tap. Every release keeps the tap's
``psel`` and ``ptap`` and comes no sooner than ``tap_settle_cycles`` after the
tap was set, and every failure leaves tap 12.

The holdover is only as good as the watchdog is quick. Before ``ref_dead``
holds the detector, the last feedback edges find no reference edge and hold DN
on. In the dead-reference case of the bench the ring moved 3.1 % low in this
time (model, plan parameters). When the reference returned, the sequence
started again and locked 2.15 us later.

The restart test (``tb/test_restart.py``) drives ``seq`` alone, cycle by cycle,
with a count table of bands 7 % apart from 2.1 GHz. It answers each count
request after its window as ``freqmon`` does and raises ``lock_in`` 80 cycles
after ``lock_enable``. A clean calibration from reset gives band 10 and code 20
at N = 16, and band 3 and code 19 at N = 10, both at tap 10, as
``model/calibration.py`` does.
Each case calibrates at N = 16 and, halfway through the first visit of one
state (20 cycles into LOCKED and FAIL, 4 into NO_REF), either writes N = 10
with a one-cycle ``start`` or stops the reference for 200 ns and writes N = 10
meanwhile. ``ref_dead`` then reaches ``seq`` as the watchdog and its
synchroniser deliver it. FAIL is reached with the lock withheld, and NO_REF
with an earlier stop of the reference. The case passes when the first release
or failure that reaches the loop carries the clean result at N = 10, and
``ptap`` stays at 12 in every state before TAP and in FAIL after its first
cycle. Releases made while ``ref_dead`` holds the detector are logged and not
judged. All 56 cases agreed. The sign-off fault that leaves the division's step
uncleared misses 4 of them, the start and the stop in DIVIDE on each
simulator, each ending in CLAMP with code 31.
