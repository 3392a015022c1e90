puttick datasheet
=================

puttick is an integer-N clock generator IP for ASAP7 at 0.7 V. It multiplies
a 250 MHz reference by N = 10 to 18 and covers 2.5 to 4.5 GHz, with 4.0 GHz
(N = 16) after reset. It is delivered as two parts that you connect port by
port: the analog top, subcircuit ``pll`` in ``cells/pll.sp``, and the control
logic, module ``puttick_logic`` in ``rtl/``. The analog top holds a
phase-frequency detector, a proportional and an integral charge pump, the loop
filter, a summing regulator, a banded four-stage ring, the converter to CMOS,
the output buffer, the feedback divider, a divide-by-8 prescaler and the bias
cell. The logic calibrates the loop from reset, closes it, raises ``lock``
and then checks the output frequency and the reference. The block diagram is
the sketch at the head of the project's README.

The IP is pre-layout. No analog block is drawn, so every figure in this
datasheet comes from the schematic netlists on the kit's predictive BSIM-CMG
models, from the loop model built from those runs, or from the logic's RTL,
and each row of the results says which. Every net carries an estimated wire
load instead of an extracted one, and the margin of every row to a doubled
wire load is given in the document Margin to wiring.

In normal operation you release ``rst_n`` with ``pclk``, ``ref_clk`` and the
supply present. The logic presets the control voltage, searches the band,
sets the pump code and the preset tap from two counts, releases the loop and
raises ``lock``, within the specification's cold-start limit. To run
at another output frequency you write N to DIVIDE and then 1 to CONTROL. Once
locked, the monitor counts the ring over every 256 reference cycles, and a
window more than 2 % off target sets the loss-of-lock flag.

Pins
----

The analog top's control inputs are driven by the logic's outputs of the same
name, bit k of a bus to the pin that ends in k (``band[3:0]`` to
``band3..band0``, ``icp``, ``n``, ``psel`` and ``ptap`` alike), and bit 0 is
the least significant. ``q[3:0]`` takes ``q3..q0`` in the same way, and
``ref_clk`` must be the same clock as ``ref``.

.. table:: Pins of the analog top, subcircuit ``pll``

   ============== ========= ================ ===========================================================
   Pin            Direction Domain           Function
   ============== ========= ================ ===========================================================
   vdd            supply                     Supply of every block, 0.7 V
   vss            supply                     Ground
   ref            in        reference        Reference clock, 250 MHz, into the detector
   clk_out        out       ring             Output clock, 2.5 to 4.5 GHz, from the CMOS buffer, sized
                                             for a 20 fF load
   ck8            out       ring / 8         Prescaler output, to the logic's ``ck8``
   q0..q3         out       ring             Prescaler's Johnson state, one bit changes per ring cycle,
                                             to the logic's ``q``
   fb             out       ring / N         Divider output, which the detector compares with ``ref``
   inphase        out       reference        Detector's in-phase sample, to the logic. It is not valid
                                             while the reference is stopped.
   en             in        ``ref_clk``      Enables the bias, the pumps and the regulator
   n0..n4         in        ``ref_clk``      Divide ratio N, 10 to 18
   band0..band3   in        ``ref_clk``      Ring band, 15 is the fastest
   icp0..icp4     in        ``ref_clk``      Pump code, 1 to 31
   preset         in        ``ref_clk``      Holds ``vi`` at the preset that ``psel`` selects
   psel0, psel1   in        ``ref_clk``      Preset select (0 ``vpre_lo``, 1 or 3 the tap of ``ptap``,
                                             2 ``vpre_hi``)
   ptap0..ptap3   in        ``ref_clk``      Preset tap at ``psel`` 1
   rstb           in        ``ref_clk``      Releases the divider when high
   pfdrst         in        ``ref_clk``,     Holds the detector in reset, so both pumps stay off
                            ``ck8``
   ============== ========= ================ ===========================================================

.. table:: Ports of the logic, module ``puttick_logic``

   ============== ==== ===== ============= ===========================================================
   Port           Dir  Width Domain        Function
   ============== ==== ===== ============= ===========================================================
   pclk           in   1     ``pclk``      Register clock, the system's bus clock
   rst_n          in   1     asynchronous  Reset, low active. Each clock domain releases it on its own
                                           second edge.
   addr           in   4     ``pclk``      Register address
   wdata          in   16    ``pclk``      Write data
   we             in   1     ``pclk``      Write strobe, taken on the rising edge of ``pclk``
   rdata          out  16    ``pclk``      Read data of ``addr``, combinational
   ref_clk        in   1     ``ref_clk``   Reference clock, the same as the analog top's ``ref``
   ck8            in   1     ``ck8``       Prescaler output
   q              in   4     ``ck8``       Prescaler state ``q0..q3``, sampled on ``ref_clk``
                                           through two flops
   inphase        in   1     ``ref_clk``   Detector's in-phase sample
   band           out  4     ``ref_clk``   Ring band
   icp            out  5     ``ref_clk``   Pump code
   psel           out  2     ``ref_clk``   Preset select
   ptap           out  4     ``ref_clk``   Preset tap in eighths of the preset span (0 one span below
                                           ``vpre_lo``, 8 ``vpre_lo``, 12 ``vpre_mid``, 15 one step
                                           below ``vpre_hi``)
   preset         out  1     ``ref_clk``   Holds ``vi`` at the selected preset. Falls on the falling
                                           edge of ``ref_clk``.
   pfdrst         out  1     ``ref_clk``,  Holds the detector reset. Falls on the falling edge of
                             ``ck8``       ``ref_clk``, and is held by ``ref_dead``.
   rstb           out  1     ``ref_clk``   Releases the divider when high
   n              out  5     ``ref_clk``   Divide ratio for the divider
   en             out  1     ``ref_clk``   Enables the bias, the pumps and the regulator
   lock           out  1     ``ref_clk``,  Lock, low while the reference is dead
                             ``ck8``
   loss_of_lock   out  1     ``ref_clk``   A monitor window was off target since the last start
   ref_dead       out  1     ``ck8``       No reference edge for 8 expected periods
   ============== ==== ===== ============= ===========================================================

Every signal that crosses between the three clocks of the logic goes through
a two-flop synchroniser, a Gray count or a handshake, so the clocks need no
relation to each other. The sequence, the counters and the watchdog are
described in the document Logic.

Registers
---------

Writes to an address that the table marks read-only are ignored. A write of
a divide ratio outside 10 to 18, or of pump code 0, is refused. The register
then reads back its old value and flag bit 2 is set. The sequencer takes the
divide ratio and both overrides at the end of its preset wait, so you write
them first and then start. The register port ignores writes for the first two
``pclk`` cycles after reset, while its reset synchroniser releases.

.. table:: Register map

   ======= =========== ===== =========================================================
   Address Name        Reset Fields
   ======= =========== ===== =========================================================
   0x0     CONTROL     0     Write bit 0 = 1 to start the sequence again. Reads 0.
   0x1     DIVIDE      16    Bits 4:0, N from 10 to 18
   0x2     BAND        0     Bit 4 enables the band override, bits 3:0 hold the band
   0x3     CODE        0x10  Bit 5 enables the code override, bits 4:0 hold the code (1 to 31)
   0x4     STATUS      ro    Bits 3:0 state, bit 4 lock, bit 5 ``ref_dead``, bits 9:6
                             monitor windows completed (modulo 16)
   0x5     MONITOR     ro    Ring cycles counted in the last 256-cycle window
   0x6     FLAGS       0     Bit 0 loss of lock, bit 1 reference dead, bit 2 write
                             refused. Sticky. Write 1 to a bit to clear it.
   0x7     FAIL        ro    Bits 2:0, failure code of the last sequence
   0x8     CALIBRATION ro    Bits 3:0 band, bits 8:4 pump code
   ======= =========== ===== =========================================================

STATUS, MONITOR, FAIL and CALIBRATION come from the reference domain through a
handshake, so they lag the sequencer by about six clock cycles. While the
reference is stopped they keep the values that they had when it stopped, so
STATUS can read LOCKED with bit 4 set. Bit 5 and FLAGS bit 1 show the stop,
and the ``lock`` port is low. The loss-of-lock and reference-dead flags set on
the event itself, so a short event is never missed. The states that STATUS
reads and the failure codes that FAIL reads are listed in the document Logic,
section Sequence. MONITOR reads the output frequency as
``count * 250 MHz / 256``.

Operating conditions
--------------------

.. table:: Operating conditions

   ================================= ======= ======= ======= =====
   Parameter                         Min     Typical Max     Unit
   ================================= ======= ======= ======= =====
   Supply ``vdd``                    0.665   0.7     0.735   V
   Temperature                       -40             125     C
   Reference ``ref``                         250             MHz
   Divide ratio N                    10      16      18
   Output ``clk_out``                2.5     4.0     4.5     GHz
   Register clock ``pclk``                           1000    MHz
   Reference into the logic                  250             MHz
   Prescaler clock ``ck8``                           1087    MHz
   ================================= ======= ======= ======= =====

``pclk`` and ``ck8`` are limited by the constraints of the logic's
OpenROAD flow (Implementation of the logic), which meets them at the slow and
fast corners with a 5 % derate. ``ck8`` is constrained to 920 ps, which
covers the fastest ring that the bands reach divided by 8. The top band at
its highest control ran at 8.652 GHz at ff and -40 C in the osc bench of the
whole sign-off run of 4416329 (schematic), which gives 1.082 GHz at ``ck8``.

The IP is signed off at the three corners below. The ``osc`` rows run at
-40, 25 and 125 C at each corner as well. Mismatch is drawn with a sigma of
20 mV over the square root of the fins for each device, from fixed seeds.

.. table:: Sign-off corners

   ====== ======= ======= =========== ============================ =================
   Corner Process Supply  Temperature Resistors and capacitors     Wire load per net
   ====== ======= ======= =========== ============================ =================
   tt     tt      0.7 V   25 C        nominal                      0.15 fF
   ss     ss      0.665 V 125 C       +20 %                        0.15 fF
   ff     ff      0.735 V -40 C       -20 %                        0.15 fF
   ====== ======= ======= =========== ============================ =================

Results
-------

The table below gives every row of the specification's limits, with its
figure at each of its own corners, its worst and whether it is met. A row
read at one corner alone gives a figure there only, and the worst is the
figure of least margin to the limit. Every figure comes from the bench that
the table names, in the whole sign-off run that heads the table, and the
source column says what that bench simulates.

.. table:: Sources of the figures

   ===================== ===================================================================
   Source                Meaning
   ===================== ===================================================================
   schematic             The cells' schematic netlists in ngspice 45 with the kit's BSIM-CMG
                         models (transistors)
   fitted loop           The closed loop with transistor pumps, filter, regulator and bias,
                         and the ring, its converter and the dividers as phase-domain models
                         fitted at that corner to their own transistor runs. The whole loop
                         on transistors would take over 30 minutes a corner.
   model                 The loop model, with every parameter taken from block runs that
                         the same bench made at that corner. The jitter is an estimate from
                         the impulse sensitivity and ``.noise`` of the cells, never from a
                         noiseless transient.
   RTL around the model  The logic's cocotb testbenches on Icarus and Verilator around the
                         z-domain model with the plan's parameters
   routed logic          The kit's stock OpenROAD flow of the logic
   ===================== ===================================================================

A row that ``signoff/pending`` lists is printed as pending with its figure,
and as not built where no bench measures it yet.

.. datasheet results: generated by scripts/datasheet.py report; do not edit below

Figures from the whole run of 3c4a538 (.ci/run on a clean clone with an empty
HOME under taskset -c 2-7, six cores, 17:35 to 18:44 UTC on 24 December 2026,
68 minutes, SIGNOFF OPEN with the faults 5 of 5), read from
``/tmp/ci_six2/main/build/signoff/puttick/spec/values.csv`` and the benches'
logs. A corner's figure is the worst of its temperatures where the row runs at
several.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Worst
     - Bench
     - Source
     - Status
   * - range_low: lowest frequency reached
     - at most 2.5 GHz
     - 1.494 (125 C)
     - 1.04 (125 C)
     - 2.129 (125 C)
     - 2.129 GHz (ff, 125 C)
     - ``osc``
     - schematic
     - met
   * - range_high: highest frequency reached
     - at least 4.5 GHz
     - 6.479 (125 C)
     - 5.683 (125 C)
     - 7.252 (125 C)
     - 5.683 GHz (ss, 125 C)
     - ``osc``
     - schematic
     - met
   * - band_overlap: smallest overlap of adjacent bands
     - at least 10 %
     - 86.29 (125 C)
     - 82.89 (125 C)
     - 88.72 (125 C)
     - 82.89 % (ss, 125 C)
     - ``osc``
     - schematic
     - met
   * - bandwidth_low: closed-loop bandwidth after calibration, least
     - at least 5.6 MHz
     - 6.585
     - 7.336
     - 6.098
     - 6.098 MHz (ff)
     - ``model``
     - model
     - met
   * - bandwidth_high: the same, greatest
     - at most 10.4 MHz
     - 9.52
     - 10.18
     - 9.895
     - 10.18 MHz (ss)
     - ``model``
     - model
     - met
   * - phase_margin: phase margin after calibration, least
     - at least 50 deg
     - 55.84
     - 54.8
     - 48.18
     - 48.18 deg (ff)
     - ``model``
     - model
     - pending, not met
   * - jitter: 10 kHz to 100 MHz at 4.0 GHz
     - at most 5 ps
     - -
     - 4.923
     - -
     - 4.923 ps (ss)
     - ``model``
     - model
     - met
   * - ref_spur: reference spur at 4.0 GHz
     - at most -35 dBc
     - -60.93
     - -49.17
     - -63.96
     - -49.17 dBc (ss)
     - ``loop``
     - schematic
     - met
   * - static_phase: worst of 20 mismatch seeds
     - at most 60 ps
     - 22.07
     - 25.11
     - 20.79
     - 25.11 ps (ss)
     - ``pfdcp``
     - schematic
     - met
   * - cold_start: reset release to lock, worst N and seed
     - at most 3 us
     - 2.499
     - 2.491
     - 2.751
     - 2.751 us (ff)
     - ``model``
     - model
     - met
   * - power: supply power at 4.0 GHz
     - at most 14 mW
     - 1.939
     - -
     - -
     - 1.939 mW (tt)
     - ``loop``
     - schematic
     - met
   * - power_stretch: the same, stretch
     - at most 8 mW (stretch)
     - 1.939
     - -
     - -
     - 1.939 mW (tt)
     - ``loop``
     - schematic
     - met (stretch)
   * - monitor: monitor reading against the ring
     - at most 0.5 %
     - 0.0491
     - 0.0416
     - 0.0201
     - 0.0491 % (tt)
     - ``model``
     - model
     - met
   * - prescaler_ratio: input cycles per output cycle
     - 8
     - 8
     - 8
     - 8
     - 8 (tt)
     - ``presc``
     - schematic
     - met
   * - divider_ratios: ratios 10 to 18 missed
     - at most 0
     - 0
     - 0
     - 0
     - 0 (tt)
     - ``div``
     - schematic
     - met
   * - regulator_bandwidth: loaded by the corner's own band-8 ring
     - at least 80 MHz
     - 429.3
     - 189.1
     - 846.7
     - 189.1 MHz (ss)
     - ``reg``
     - schematic
     - met
   * - psr_stretch: supply rejection at 10 MHz, through the bias cell's vcm
     - at least 20 dB (stretch)
     - 35.87
     - 31.63
     - 38.85
     - 31.63 dB (ss)
     - ``reg``
     - schematic
     - met (stretch)
   * - lock_typical: phase error over the last 10 reference cycles
     - at most 60 ps
     - 9.846
     - -
     - -
     - 9.846 ps (tt)
     - ``loop``
     - fitted loop
     - met
   * - lock_corners: the same at every corner
     - at most 60 ps
     - 9.846
     - 7.287
     - 2.329
     - 9.846 ps (tt)
     - ``loop``
     - fitted loop
     - met
   * - inlock_count: cycles per feedback cycle minus N
     - at most 0
     - 0
     - 0
     - 0
     - 0 (tt)
     - ``loop``
     - schematic
     - met
   * - inlock_correction_up: vi moved by a late edge
     - at least 0.1 mV
     - 0.227
     - 0.2352
     - 0.3202
     - 0.227 mV (tt)
     - ``loop``
     - schematic
     - met
   * - inlock_correction_down: vi moved by an early edge
     - at least 0.1 mV
     - 0.2105
     - 0.1956
     - 0.2822
     - 0.1956 mV (ss)
     - ``loop``
     - schematic
     - met
   * - model_phase_step: worse model against the loop
     - at most 20 %
     - 6.526
     - 5.51
     - 7.799
     - 7.799 % (ff)
     - ``loop``
     - fitted loop against the model
     - met
   * - model_freq_step: the same, frequency step
     - at most 20 %
     - 6.427
     - 6.137
     - 6.975
     - 6.975 % (ff)
     - ``loop``
     - fitted loop against the model
     - met
   * - selftest_drift: monitor windows to the flag
     - at most 2
     - 0.5898
     - -
     - -
     - 0.5898 (tt)
     - ``logic``
     - RTL around the model
     - met
   * - selftest_quiet: false flags
     - at most 0
     - 0
     - -
     - -
     - 0 (tt)
     - ``logic``
     - RTL around the model
     - met
   * - false_lock: lock raised while slipping or 1 ns off
     - at most 0
     - 0
     - -
     - -
     - 0 (tt)
     - ``logic``
     - RTL around the model
     - met
   * - selftest_deadref: reference's last edge to the flag
     - at most 1000 ns
     - 73
     - -
     - -
     - 73 ns (tt)
     - ``logic``
     - RTL around the model
     - met
   * - cal_out_of_band: calibration to its failure code
     - at most 3 us
     - 1.86
     - -
     - -
     - 1.86 us (tt)
     - ``logic``
     - RTL around the model
     - met
   * - reset_test: outputs unknown after reset
     - at most 0
     - 0
     - -
     - -
     - 0 (tt)
     - ``logic``
     - RTL around the model
     - met
   * - flow_setup: worst setup slack of the routed logic
     - at least 0 ns
     - 0.1202
     - -
     - -
     - 0.1202 ns (tt)
     - ``flow``
     - routed logic
     - met
   * - flow_hold: worst hold slack of the routed logic
     - at least 0 ns
     - 0.02092
     - -
     - -
     - 0.02092 ns (tt)
     - ``flow``
     - routed logic
     - met
   * - flow_route: detailed-route violations
     - at most 0
     - 0
     - -
     - -
     - 0 (tt)
     - ``flow``
     - routed logic
     - met
   * - pump_dac_carry: proportional pump's step from code 15 to 16 over its mean step
     - 50 to 150 %
     - 97.43
     - -
     - -
     - 97.43 % (tt)
     - ``model``
     - schematic
     - met
   * - ring_start: start from the latched state, supply ramped
     - at most 5 ns
     - 0.927 (125 C)
     - 0.922 (-40 C)
     - 0.882 (125 C)
     - 0.927 ns (tt, 125 C)
     - ``osc``
     - schematic
     - met
   * - ring_latch: start from the latched state, supply held
     - at most 5 ns
     - 0.151 (25 C)
     - 0.198 (25 C)
     - 0.119 (125 C)
     - 0.198 ns (ss, 25 C)
     - ``osc``
     - schematic
     - met
   * - band_history: a band's frequency from every load started low and high
     - at most 0.1 %
     - -
     - 0.002846
     - 0.006463
     - 0.006463 % (ff)
     - ``ring_history``
     - schematic
     - met
   * - presc_recover: input cycles to leave the worst invalid state
     - at most 8
     - 5
     - 5
     - 5
     - 5 (tt)
     - ``presc``
     - schematic
     - met
   * - pfd_inphase: wrong inphase readings
     - at most 0
     - 0
     - 0
     - 0
     - 0 (tt)
     - ``pfd``
     - schematic
     - met
   * - pfd_reset_up: pump gate with rst held, up
     - at most 35 mV
     - 0.0107
     - 0.05368
     - 0.00949
     - 0.05368 mV (ss)
     - ``pfd``
     - schematic
     - met
   * - pfd_reset_down: pump gate with rst held, down
     - at most 35 mV
     - 0.0119
     - 0.05646
     - 0.01035
     - 0.05646 mV (ss)
     - ``pfd``
     - schematic
     - met
   * - settle_start: phase error at the first feedback edge
     - at least 200 ps
     - 296.1
     - 374.5
     - 286.6
     - 286.6 ps (ff)
     - ``loop``
     - fitted loop
     - met
   * - lock_time: release to lock, fitted loop
     - at most 900 ns
     - 354
     - 53.96
     - 246
     - 354 ns (tt)
     - ``loop``
     - fitted loop
     - met
   * - div_runts: runts on fb over the release sweep
     - at most 0
     - 0
     - 0
     - 0
     - 0 (tt)
     - ``div``
     - schematic
     - met
   * - seq_restart: restarts and reference stops in every state of seq
     - at most 0
     - 0
     - -
     - -
     - 0 (tt)
     - ``logic``
     - RTL around the model
     - met

44 rows are met, 0 missed and 1 pending.

The pending rows, with the reasons that ``signoff/pending`` gives:

* phase_margin: met at tt (55.8 deg) and ss (54.8 deg) in the model bench of
  the whole run of f1195e0 (model, schematic parameters); at ff 48.2 deg there
  (48.2 in the whole run of e475275, 47.6 in the CI run of 8a96768), at N = 10
  and mismatch seed 4113, whose integral pump runs at about twice its nominal
  share of the proportional current (over the 20 seeds alpha 0.014 to 0.063 at
  ff), because every mirror of cp_int runs in weak inversion on single
  devices. Attempts so far (design failure "Integral pump current mismatch"):
  four times the fins on each device (leakage at ss 125 C raised code 16 by 28
  %); stacked mirrors (alpha 0.023 to 0.041 at ff, but the model's pump sweep
  at ss with DN held stops on the floating switch node su2); stacked mirrors
  with a hold on su2 and sn2 (model least margin 57.96 deg at ff and 61.46 deg
  at tt, but the sweep at ss with DN held stops at code 11, the model bench at
  ss and the loop benches were not run, and a switched hold coupled charge
  into vx), and the fourth, the same stacks with the hold built into the cell,
  met the margin in the model bench at ss, ff and tt (57.73, 58.49 and 61.57
  deg) and the loop rows at tt, but went back out before a whole sign-off run,
  because its loop benches at ss and ff had not run and no time was left for a
  second whole run had one failed, so the cell is unchanged. With the
  regulator, the pumps and Kv (from the ring alone) measured again at that
  lock point the same point reads 51.6 deg at ff (whole run of f1195e0), but
  the row reads the worse of the two rounds, 48.2 deg, because the second
  round re-measures only the three worst points of the first

.. end of the generated datasheet results

Plots
-----

.. figure:: tuning_tt.png

   Ring frequency by band against ``vi`` at tt, 25 C, with ``vp`` at
   ``vcm``, from ``benches/osc.py --corner tt --plot doc/tuning_tt.png``
   (``make osc-plot``, osc bench, schematic) on the ring with held band
   loads. The plot was committed in b7024cd on 2026-12-23 at 07:47 UTC. The
   run's own start time is not recorded.

.. figure:: lock_transient.png

   Phase error (``fb - ref``) and the control voltages ``vi``, ``vp`` and
   ``vreg`` of a lock through the preset tap at N = 16 and tt, from a
   development run of the loop bench (``benches/model.py --loop --corner
   tt``) on 5f6b411 on 2026-12-24, started at 16:10 UTC, with the block
   runs' parameters of an earlier run of the same code (fitted loop, with
   the tap's own settling; lock in 354 ns, 9.85 ps over the last 10
   cycles).

.. figure:: phase_noise.png

   Phase noise by source at 4.0 GHz, ss, at mismatch seed 4120, the seed of
   least bandwidth, from ``python model/noise.py --corner ss --params FILE``
   started on 2026-12-22 at 06:13 UTC, with ``FILE`` the parameters that the
   model bench wrote at ss that morning (model, an estimate from the impulse
   sensitivity and ``.noise`` of the schematic cells). The plot was committed
   in ad6f5dc on 2026-12-22 at 06:27 UTC. The document Random jitter gives
   the same run's jitter by source.

Holdover
--------

When the reference stops, ``ref_dead`` holds the detector in reset, so both
pumps stay off and ``vi`` holds on its capacitor while the ring keeps running
until the reference returns and the sequence starts again. ``ref_dead``
rises 40.6 ns after the last reference edge at N = 16. Until then the
detector holds DN on, so the ring falls up to 15 % below its locked
frequency and then holds 2.8 % low for as long as the reference is away,
with ``vi`` moving by less than 0.04 mV/us (``make holdover`` at tt,
transistors). The document Holdover gives the run and its figures.

Known limits
------------

* The phase margin misses its 50 degrees at ff, at N = 10 and the mismatch
  seed whose integral pump runs at about twice its share of the proportional
  current, because every mirror of the integral pump runs in weak inversion.
  The row is pending, and the attempts to mend it are recorded in the design
  failure Integral pump current mismatch.
* A whole sign-off run needs more ngspice CPU time than CI's budget, and a
  host with 2 cores would not finish it within CI's time. The design failure
  Sign-off run over CI's time records each run's cost.
