Corner crossings
================

The CI corners pair the slow devices with 125 C and the fast ones with -40 C,
each with its own supply and passives. The specification's ranges also allow
the crossings of those pairings, and each block's shortest bench is run once
at four of them, outside CI. Every figure here comes from the schematic, with
every block as transistors (ASAP7 BSIM-CMG through OSDI, pre-layout, with the
estimated wire loads of 0.15 fF).

Conditions
----------

.. list-table:: Crossing conditions
   :header-rows: 1

   * - Name
     - Devices
     - Temperature
     - Supply
     - R and C
     - Options of ``signoff sim``
   * - ``ss_cold``
     - ss
     - -40 C
     - 0.665 V
     - x1.2 (the ss corner's own)
     - ``--corner ss --at vdd=0.665 --at temp=-40``
   * - ``ff_hot_low_supply``
     - ff
     - 125 C
     - 0.665 V
     - x0.8 (the ff corner's own)
     - ``--corner ff --at vdd=0.665 --at temp=125``
   * - ``ff_passives_high``
     - ff
     - -40 C
     - 0.735 V
     - x1.2
     - ``--corner ff --at rscale=1.2 --at cscale=1.2 --at temp=-40``
   * - ``ss_passives_low``
     - ss
     - 125 C
     - 0.665 V
     - x0.8
     - ``--corner ss --at rscale=0.8 --at cscale=0.8 --at temp=125``

The passive crossings name the corner's own temperature, because the osc
rows otherwise sweep -40, 25 and 125 C at every corner.

Benches
-------

Each block runs on its shortest bench. The osc bench takes ``--corner``,
``--temp`` and ``--plot`` and no option that runs fewer points, so it runs
whole: three tuning sweeps through the 16 bands and four start runs.

.. list-table:: Benches at the crossings
   :header-rows: 1

   * - Block
     - Bench
     - Rows that read it
   * - ``ring`` (with ``reg``, ``r2c``, ``bias``)
     - osc
     - range_low, range_high, band_overlap, ring_start, ring_latch
   * - ``divn``
     - div
     - divider_ratios, div_runts
   * - ``presc``
     - presc
     - prescaler_ratio, presc_recover
   * - ``reg``
     - reg
     - regulator_bandwidth, psr_stretch (stretch)
   * - ``pfd``
     - pfd
     - pfd_inphase, pfd_reset_up, pfd_reset_down
   * - ``r2c``
     - r2c
     - none
   * - ``obuf``
     - obuf
     - none
   * - ``bias``
     - bias
     - none
   * - ``lpf``
     - lpf
     - none
   * - ``cp_prop``, ``cp_int``
     - cp
     - none

Running
-------

Run ``make crossings``. It calls ``scripts/crossings.py``, which runs, for
each bench and condition::

    signoff sim benches/blocks.toml BENCH --corner C --at NAME=VALUE ... \
        --out build/crossings/BENCH/CONDITION/signoff

``benches/blocks.toml`` includes the sign-off configuration and adds the
block benches of r2c, obuf, bias, lpf and cp, which no row reads and which
the sign-off run therefore leaves out.

The osc bench runs first and alone, because it starts three ngspice runs of
its own. The other benches then run two at a time, each bench's four
conditions in turn. What ``signoff sim`` printed is kept in
``build/crossings/BENCH/CONDITION/signoff.txt``, and the table in
``build/crossings/table.txt`` and ``results.csv``.

The script compares every value that the bench printed under a row's figure
with that row's min and max and shows the worst. The target fails when a run
cannot run or a row's figure is missing or not a number. A missed row does
not fail it, but stands as missed in the table.

Results
-------

The figures below come from one run of ``make crossings``, which took 44
minutes on 8 cores shared with other work. Every row that the runs reached is
met.

.. list-table:: Rows at the crossings (make crossings, schematic)
   :header-rows: 1

   * - Block, bench
     - Row
     - Limit
     - ss_cold
     - ff_hot_low_supply
     - ff_passives_high
     - ss_passives_low
   * - ring, osc
     - range_low
     - at most 2.5 GHz
     - 0.771, met
     - 2.107, met
     - 1.244, met
     - 1.399, met
   * - ring, osc
     - range_high
     - at least 4.5 GHz
     - 6.693, met
     - 7.214, met
     - 8.621, met
     - 5.721, met
   * - ring, osc
     - band_overlap
     - at least 10 %
     - 90.30, met
     - 86.51, met
     - 91.33, met
     - 87.55, met
   * - ring, osc
     - ring_start
     - at most 5 ns
     - 0.871, met
     - 0.875, met
     - 0.825, met
     - 0.958, met
   * - ring, osc
     - ring_latch
     - at most 5 ns
     - 0.191, met
     - 0.119, met
     - 0.130, met
     - 0.168, met
   * - divn, div
     - divider_ratios
     - at most 0
     - 0, met
     - 0, met
     - not run (a)
     - not run (a)
   * - divn, div
     - div_runts
     - at most 0
     - 0, met
     - 0, met
     - not run (a)
     - not run (a)
   * - presc, presc
     - prescaler_ratio
     - exactly 8
     - 8, met
     - 8, met
     - not run (a)
     - not run (a)
   * - presc, presc
     - presc_recover
     - at most 8
     - 5, met
     - 5, met
     - not run (a)
     - not run (a)
   * - reg, reg
     - regulator_bandwidth
     - at least 80 MHz
     - 349.8, met
     - 292.5, met
     - not run (b), 527.5 by hand
     - not run (b), 207.3 by hand
   * - reg, reg
     - psr_stretch
     - at least 20 dB (stretch)
     - 38.91, met
     - 29.30, met
     - not run (b), 43.14 by hand
     - not run (b), 26.47 by hand
   * - pfd, pfd
     - pfd_inphase
     - at most 0
     - 0, met
     - 0, met
     - not run (a)
     - not run (a)
   * - pfd, pfd
     - pfd_reset_up
     - at most 35 mV
     - 0.0083, met
     - 0.0640, met
     - not run (a)
     - not run (a)
   * - pfd, pfd
     - pfd_reset_down
     - at most 35 mV
     - 0.0096, met
     - 0.0653, met
     - not run (a)
     - not run (a)

(a) ``signoff sim`` refuses the run, because the deck never names
``{cscale}`` (see below). ``divn``, ``presc`` and ``pfd`` hold no resistor or
capacitor scaled by ``rscale`` or ``cscale``, so this case is the ff or ss
corner itself, which CI runs.

(b) Refused in the same way. ``reg`` holds its compensation capacitor scaled
by ``cscale``, and the bench holds the ``bias`` and ``lpf`` cells, so the
figure beside it comes from the by-hand run described below.

No row reads the other five benches. Their runs show whether the block still
works, by the bench's own figures.

.. list-table:: Benches that no row reads (make crossings, schematic)
   :header-rows: 1

   * - Block, bench
     - ss_cold
     - ff_hot_low_supply
   * - r2c, r2c
     - ran; misses 0, duty cycle 50.3 to 52.4 %
     - ran; misses 0
   * - obuf, obuf
     - ran; edges_pass 1, rise 16.0 ps, fall 17.2 ps
     - ran; edges_pass 1, rise 13.3 ps, fall 14.1 ps
   * - bias, bias
     - stopped at the restart; ran with the repaired deck (see below)
     - ran; start-up 299 ns, restart 139 ns, ``vcm`` 418.0 mV
   * - lpf, lpf
     - ran; worst preset settling 235 ns, lo to hi 118.8 ns, leakage 3.2 pA
     - ran; worst preset settling 110.8 ns, leakage 4155 pA
   * - cp_prop and cp_int, cp
     - stopped, no operating point; ran with the repaired deck (see below)
     - ran; ``Ip`` 32.60 uA, UP/DN mismatch 0.46 % at 0.45 V

The passive crossings of these benches are refused as in (a) and (b).

Time per run
------------

.. list-table:: Wall time of each run in seconds (make crossings)
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_hot_low_supply
     - ff_passives_high
     - ss_passives_low
   * - osc (alone)
     - 265
     - 263
     - 283
     - 197
   * - div
     - 476
     - 528
     - 1, refused
     - 1, refused
   * - presc
     - 62
     - 66
     - 1, refused
     - 1, refused
   * - reg
     - 92
     - 86
     - 1, refused
     - 1, refused
   * - pfd
     - 103
     - 104
     - 1, refused
     - 1, refused
   * - r2c
     - 12
     - 9
     - 1, refused
     - 1, refused
   * - obuf
     - 2
     - 1
     - 1, refused
     - 1, refused
   * - bias
     - 334, stopped
     - 311
     - 1, refused
     - 1, refused
   * - lpf
     - 289
     - 349
     - 1, refused
     - 1, refused
   * - cp
     - 31, stopped
     - 279
     - 1, refused
     - 1, refused

Passive crossings refused by signoff
------------------------------------

For every deck bench, ``signoff sim`` refuses ``--at rscale`` and ``--at
cscale`` with "the deck of bench NAME never uses {cscale}, which this row or
its corners set" (for lpf, ``{rscale}``). The check reads the deck alone and
not the cells, although ``ring``, ``reg``, ``r2c``, ``bias``, ``lpf``,
``cp_prop`` and ``cp_int`` scale their resistors and capacitors by these
parameters. The osc bench is a command bench, so its passive crossings ran.
The passive crossings of the deck benches run through signoff only once each
deck names these parameters itself, as it must for ``{cwire}``. Until then,
``make crossings`` fails on these 18 runs. It also stopped on two more, whose
decks are now repaired (see below).

To see the blocks at these crossings all the same, the five deck benches
whose cells hold scaled passives were run by hand. ``signoff sim`` ran each
at the plain ff or ss corner with ``--out`` under ``/tmp``, and ngspice then
ran that deck again with every ``rscale`` and ``cscale`` in it replaced (1.2
at ff, 0.8 at ss). signoff did not judge these runs. Their figures were read
from the ngspice logs, and each log was checked for errors, time-step stops
and failed measures.

.. list-table:: Passive crossings by hand (schematic), with the plain corner beside
   :header-rows: 1

   * - Bench
     - ff, R and C x1.2
     - plain ff
     - ss, R and C x0.8
     - plain ss
   * - r2c
     - misses 0
     - misses 0
     - misses 0
     - misses 0
   * - reg
     - bw 527.5 MHz, psr 43.14 dB
     - bw 892.4 MHz, psr 39.15 dB
     - bw 207.3 MHz, psr 26.47 dB
     - bw 133.3 MHz, psr 31.78 dB
   * - bias
     - stopped at the restart
     - stopped at the restart; ran with the repaired deck (see below)
     - start-up 418 ns, ``vcm`` 403.4 mV
     - start-up 588 ns, ``vcm`` 416.9 mV
   * - lpf
     - worst settling 156 ns, leakage 10.4 pA
     - no operating point (node ``xen.mid``); ran with the repaired deck
       (see below)
     - worst settling 172 ns, leakage 2687 pA
     - worst settling 230 ns, leakage 2657 pA
   * - cp
     - no operating point (node ``bp``)
     - no operating point (node ``bp``)
     - ``Ip`` 31.72 uA, mismatch 0.66 %
     - ``Ip`` 31.73 uA, mismatch 0.69 %

Both reg rows hold at the passive crossings, with regulator_bandwidth at
207.3 MHz and psr_stretch at 26.47 dB as the least.

Stops and their repairs
-----------------------

No row is missed. In ``make crossings`` two benches stopped at ss_cold, bias
and cp, and both stopped in the same way at the plain ff corner (-40 C,
0.735 V) and at ff with R and C x1.2, and never at 125 C. The lpf bench
stopped at the plain ff corner. The cause is the cold end of the range and
not the crossing. No row reads these benches, so CI does not run them.

Each of the three decks was changed so that it runs there, and the change
leaves what the bench measures as it was. The changes act only on the
solver, and those of cp and lpf act only where the DC solution fails. The
figures below come from ``signoff sim`` runs of the changed decks with the
cells of 68bd224 (schematic), at most two at a time.

.. list-table:: Repaired benches at -40 C (signoff sim, schematic)
   :header-rows: 1

   * - Bench
     - Condition
     - Before the repair
     - With the repaired deck
   * - bias
     - ss_cold
     - stopped at the restart
     - ran; start-up 448 ns, restart 179 ns, ``vcm`` 423.2 mV, power
       120.8 uW
   * - bias
     - plain ff
     - stopped at the restart
     - ran; start-up 199 ns, restart 58 ns, ``vcm`` 469.7 mV, power
       222.8 uW
   * - cp
     - ss_cold
     - no operating point (node ``bp``)
     - ran; ``Ip`` 31.08, 31.29 and 31.34 uA and UP/DN mismatch -0.19,
       0.01 and 0.29 % at 0.3, 0.45 and 0.55 V, integral pump 850 to 872 nA
   * - cp
     - plain ff
     - no operating point (node ``bp``)
     - ran; ``Ip`` 31.91, 32.22 and 32.29 uA and UP/DN mismatch -0.27,
       -0.14 and 0.06 % at 0.3, 0.45 and 0.55 V, integral pump 942 to
       983 nA
   * - lpf
     - plain ff
     - no operating point (node ``xen.mid``)
     - ran; worst preset settling 92.3 ns, leakage 12.2 pA, pump transfer
       0.989

The runs took 537 s (bias, ss_cold), 583 s (bias, plain ff), 1007 s (cp,
ss_cold), 875 s (cp, plain ff) and 700 s (lpf, plain ff) on 8 cores shared
with other work. The
passive crossings with R and C x1.2 at ff were not run again.

**bias.** The run stopped where ``en`` rises again after 200 ns low:
"Timestep too small; time = 2.20001e-06, timestep = 2.5e-23: trouble with
node en". The restart measures then found nothing, and the print of
``startup_ns``, ``restart_ns``, ``startup_gate_mv`` and ``power_uw`` failed
with them. It is the stall of design failure "Bias bench stalls at the
rising edge of en", met then at ``xen.mid`` at tt and here at ``en`` itself.
The deck now holds a source that carries no signal and only places a time
point every 0.5 ps over the first 200 ps of the restart. With these time
points the run passes the edge at ss_cold and at the plain ff corner. Why
the solver stalled with its own choice of step was not found. At tt every
figure of the changed deck agrees with the committed deck to within 1e-4 of
its value (restart 154.13 ns and ``vcm`` 444.965 mV in both).

**cp.** With ``en`` low, the inner nodes of the held-off pair hang on off
devices only. At -40 C the DC solver ends with NaN at every node, and
dynamic gmin stepping, true gmin stepping, source stepping and ngspice's
default transient operating point (100 ns steps over 10 us) all fail. Run
alone, the live pair converges in DC, and the held-off pair converges only
through the transient operating point. The deck now sets that transient to
200 ns at a 10 ps step with every source at its value. It then sets ``bp``
and ``bi`` within 1 uV of the DC solution of the live pair alone (0.3948 and
0.2097 V at ss_cold). A first version that ramped the sources from 0 over
100 ns ended with ``bp`` at 0.19 V and gave ``Ip`` 0.1 uA, so the sources do
not ramp. The held-off pair's figures at -40 C (``off_na`` 0.11 to 25.4 nA,
``int_off_na`` 34 to 65 nA at ss_cold) start from the state that 200 ns of
transient reach and not from a DC solution, so nodes that hang on off
devices may not have settled. At tt the DC solution converges, the
transient operating point does not run, and all 66 figures agree exactly
with those of the committed deck. At the plain ff corner the repaired deck
ran as well (``signoff sim signoff/puttick.toml cp --corner ff``).

**lpf.** At the plain ff corner dynamic gmin stepping, true gmin stepping
and source stepping fail. The deck now sets the transient operating point to
a ramp of every source from 0 over 100 ns and takes the state 400 ns later.
That state gives ``vcm`` 469.7 mV, as the bias bench gives at the plain ff
corner. ``vx1`` floats behind off switches until the first hold window at
320 ns, so it starts where the power-on leaves it (50 mV), and
``vx_drift_mv`` there reads from that start. ss_cold and ff_hot_low_supply
ran in ``make crossings`` on the committed deck, where the DC solution
converged, so the change does not act there and they were not run again.
At tt the DC solution converges and all 17 figures agree exactly with those
of the committed deck.

Other observations
------------------

The leakage into ``vi`` in the lpf bench, with ``vx`` held 0.2 V away from
``vi``, is 4155 pA at ff_hot_low_supply and 2657 pA at the plain ss corner
against 3.2 pA at ss_cold. Over one 4 ns reference period, 4.2 nA against the
integral pump's 1.22 uA (cp bench, ff_hot_low_supply, 0.45 V) is the charge
of 13.6 ps of phase error, above the 5 ps share of leakage in the
architecture's static phase budget, if ``vx`` stood that far from ``vi``
between pulses. The pfdcp bench, which gives static_phase, was not run here.

In the lpf bench at the plain ss corner, ``vi`` takes 136 ns to come within
1 mV of ``vpre_hi`` after the step from ``vpre_lo``, longer than the 32
reference cycles (128 ns) that the sequencer waits before a gain count. At
ss_cold it takes 118.8 ns.

Not run
-------

* The passive crossings of the nine deck benches through ``signoff sim``,
  which refuses them as described above.
* pfdcp. Each of its blocks has a shorter bench of its own, so static_phase
  was not checked at the crossings.
* The loop benches settle, inlock, agree and model, which are not block
  benches, and the logic bench, which has no corners.
* Doubled wire loads and mismatch samples, which are not part of these
  crossings. The osc bench's start runs keep their own fixed mismatch seed.
