Random jitter
=============

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the random jitter of the loop is an estimate of the model: the
ring's phase sensitivity comes from charge kicks in a transient of the
schematic, every device noise comes from ``.noise`` on the schematic cells,
and the loop's response shapes each source before it is integrated from
10 kHz to 100 MHz at 4.0 GHz. The specification's limit is 5 ps rms at the
slow corner. ``model/noise.py`` builds every deck from the cells as they are
when it runs, from signoff's header and netlist when signoff sets them.

The estimate is made twice at N = 16, once with nominal parts and once at
the mismatch seed whose calibrated loop has the least bandwidth, the seed
that ``model/loop.py`` finds over its 20 seeds and four count roundings (Loop
model, Calibration in the model). The sources' own noise is measured once
at the lock's band, and a seed that calibrates into another band gets runs
of its own. The seed changes the loop, through its code, pump current and
integral share, and the pumps' noise with their current. The jitter figure
is the worse of the two estimates, and its table by source is the one
printed.

Sources
-------

Ring
   A transient of the ring with its converter and the converter's load, fed
   from a ``vreg`` source at the voltage that gives 4.0 GHz in the locked
   band, carries 48 charge kicks of 2 fC, each a 4 ps triangle of current,
   12 at each stage output of the p side (``p1``, ``p2``, ``p3``, ``ckp``),
   spaced four cycles apart and each at another phase of the cycle. An
   unkicked run of the same deck runs beside it. The phase step of each kick
   is the change of the delay of the kicked run's ``ckp - ckn`` crossings
   behind the unkicked run's, averaged from two cycles after the kick to the
   next kick, so a later edge is a phase lag. A kick's phase is that of the
   unkicked run at the kick's time less the delay that the earlier kicks
   have gathered. The phase step per charge is
   the impulse sensitivity function (ISF) divided by the node's charge swing
   ``q_max``. The ring is then held by sources at 32 states evenly spaced over
   one cycle of the unkicked run, with the converter's outputs held too, and
   ``.noise`` gives the short-circuit noise current that each device drives
   into each kicked node at every state. A held state also gives each node's capacitance (``.ac`` at
   1 GHz), and so ``q_max`` as that capacitance times the node's swing.

   For each device, the ring's phase noise is the mean over the cycle of the
   sensitivity times the device's noise amplitude, squared, at each offset
   frequency, plus the rest of the mean square of that product with the
   noise taken at 4 GHz (the white noise that the ISF's harmonics fold
   down), divided by ``(2 pi f)^2``. Devices add in power, because each
   device's noise follows its own bias over the cycle: an NMOS that pulls a
   node down and a PMOS that pulls it up see sensitivities of opposite sign,
   and their flicker noise would cancel if the node's noise were taken as
   one. The n side runs half a cycle behind the p side with the same
   sensitivity and noise, so the p side's sum counts twice.

Regulator, loop resistor, ``vcm`` and the regulator's bias
   ``.noise`` at ``vreg`` of bias, ``lpf`` and ``reg`` at the lock point, with
   ``vi`` and ``vx`` held by noiseless sources at the lock's ``vi``, the
   holding switches open and the ring as its mean current, incremental
   conductance and capacitance on ``vreg`` (from the two ring runs and the
   held states above). Two bias cells split the bias noise by path: one
   supplies ``vcm`` (and the presets), the other the regulator's current.
   Each device's contribution is sorted by its instance (regulator, the
   filter's R1, the ``vcm`` bias cell, the current bias cell), and the parts
   must add to the total within 2 %. Noise on ``vp`` reaches ``vreg`` through
   the regulator's own gain and pole here, rather than through ``gP`` alone.

Pumps
   ``.noise`` of the short-circuit output current of both pumps at the lock's
   code, with UP and DN both on, their outputs held at ``vcm`` and ``vi``,
   fed by their own bias cell. The pumps are on only for the detector's
   reset pulse, which a transient of ``pfd`` driving both pumps with its
   inputs in phase measures, so each density is scaled by that pulse width
   over the reference period. The integral pump's switches conduct only
   while one of UP and DN is on alone, so in that overlap it adds almost
   nothing.

   At the seed, the pumps' noise is scaled from the nominal run. A pump's
   own devices are independent units, so their density scales with the
   seed's pump current at its code. The bias reaches the pumps through
   their mirrors, so its density scales with the square of that current.

Converter, output buffer, divider and detector
   Each cell's edge is held at 6 bias points from 10 % of each switching
   node's swing to its crossing, every node of the deck at its value in a
   transient, and ``.noise`` gives the short-circuit noise current into
   that node. The current integrates a charge on the node's capacitance
   (``.ac`` at 1 GHz at the same point), and that charge over the
   capacitance and the node's slew at its crossing is the edge's timing
   error. A node's timing error passes to the next node of the path
   unchanged. The slow part of each device's noise is taken coherently over
   the edge. The white part is independent from edge to edge, so its
   variance spreads evenly up to half the edge rate.

   .. list-table::
      :header-rows: 1

      * - Cell
        - Transient
        - Edge and its path
      * - ``r2c``
        - The ring's unkicked run above
        - ``ck`` rising, through ``out_p`` falling
      * - ``obuf``
        - Three cycles of that run's ``ck`` into the buffer with 20 fF on
          ``clk_out``
        - ``clk_out`` rising, through ``stage1`` to ``stage3``
      * - ``divn``
        - Divide by 16, clocked by that run's ``ck``, loaded by the
          detector's six gates on ``fb``
        - ``fb`` rising, through ``fbb`` falling
      * - ``pfd``
        - The detector transient above at 0.5 ps steps, driving both pumps
        - UP and DN rising from their inputs and falling from the reset,
          each through its latch, ``_q`` and buffer nodes

   The detector's reset path moves both falling edges alike, so the pumps'
   net charge does not see it, and it is left out. The converter and the
   buffer are counted on rising edges of the output, at 4.0 GHz, and the
   divider and the detector once a reference cycle. The edges' ``.noise``
   takes 2 points a decade, because its time grows with the points, and
   each density is carried onto the 10-a-decade grid as a power law.

Reference
   Not simulated. The reference clock's own phase noise is an input of the
   estimate, a flat floor of -140 dBc/Hz at 250 MHz. The specification gives
   no figure for the reference, so this floor is an assumption of the model,
   not a result, and a reference with more noise adds to the jitter in
   proportion.

Not counted
   The sampled noise of ``Ci`` behind its switches, the integral pump while
   the static phase offset leaves one of UP and DN on alone, the supply
   ``vdd`` itself, the pumps' switching time, and the prescaler, which
   drives only the monitor.

Shaping
-------

With ``L`` the loop gain of the lock point (Architecture, Loop), ``Kv`` the
ring's gain from ``vreg`` in Hz/V, ``Ip`` the proportional pump current and
``a`` the integral pump's share, each one-sided density becomes output phase
noise as follows.

.. list-table::
   :header-rows: 1

   * - Source
     - Density
     - To output phase (rad^2/Hz)
   * - Ring
     - phase, rad^2/Hz
     - ``|1/(1+L)|^2``
   * - Regulator, R1, ``vcm``, regulator's bias
     - voltage at ``vreg``, V^2/Hz
     - ``(Kv/f)^2 |1/(1+L)|^2``
   * - Proportional pump and its bias
     - current, A^2/Hz, times the on-time share
     - ``(2 pi/Ip)^2 N^2 |L/(1+L)|^2`` times the proportional path's share of ``L``, squared
   * - Integral pump and its bias
     - current, A^2/Hz, times the on-time share
     - ``(2 pi/(a Ip))^2 N^2 |L/(1+L)|^2`` times the integral path's share of ``L``, squared
   * - Converter
     - edge timing, s^2/Hz
     - ``(2 pi f_out)^2 |1/(1+L)|^2``
   * - Output buffer
     - edge timing, s^2/Hz
     - ``(2 pi f_out)^2``
   * - Divider, detector
     - edge timing, s^2/Hz
     - ``(2 pi f_out)^2 |L/(1+L)|^2``
   * - Reference
     - ``2 * 10^(floor/10)``
     - ``N^2 |L/(1+L)|^2``

The divider takes ``ck`` after the converter, so the loop corrects the
converter's slow jitter as it does the ring's, while the buffer lies outside
the loop. A divider or detector edge moves the pumps' charge as a reference
edge would, and a timing error at the input is the same timing error at the
output inside the loop's bandwidth.

The rms jitter of each source is the square root of its integral from 10 kHz
to 100 MHz over ``2 pi`` times 4.0 GHz, the integral taking the density as a
power law between the points of the 10-a-decade grid. The total is the
quadrature sum.

Running it
----------

``make noise`` runs ``model/noise.py --corner ss`` and writes
``doc/phase_noise.png`` with the run's time in its title. Without model
parameters the script finds its own lock point from short runs of the cells:
band search at ``vreg = vcm``, three ring runs in that band for ``Kv`` and the
``vreg`` of 4.0 GHz, the ``vi`` that gives that ``vreg`` through bias and
regulator, ``gP``, ``gI`` and the regulator's pole from ``.ac``, the pumps'
unit current and share from ``.op``, R1, Cp and Ci from ``lpf`` with the
corner's scale, the code that gain calibration would set for a 4.8 MHz
crossover, and ``L`` from the architecture's equation. With
``--params FILE``, a JSON file of ``model/params.py`` at the same corner
(the model bench writes one as ``params.json`` in its work folder), the lock
points come from ``model/loop.py`` instead, and the script makes both
estimates, nominal and at the seed of least bandwidth, as the model bench
does. Without it, the script makes the nominal estimate at its own lock
point alone.

The model bench calls ``nominal_and_worst_seed(work, params)``, which
returns the jitter by source and its total in ps for both cases, and writes
``noise.csv`` (phase noise by source in dBc/Hz, and the free-running ring's)
for the nominal case, ``noise_seed.csv`` for the seed, and ``isf.csv``, into
``work``. It prints these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``jitter_nominal_rms_ps``
     - Total with nominal parts
   * - ``jitter_seed_rms_ps``
     - Total at the seed of least bandwidth at N = 16
   * - ``jitter_rms_ps``
     - The worse of the two, which the specification's 5 ps applies to
   * - ``jitter_SOURCE_ps``
     - Each source in the case that sets ``jitter_rms_ps``

A log line names the seed, its band, code and bandwidth, and the case that
sets the figure. The sources take 15 ngspice runs, two at a time, and
seven of them are the converter's, buffer's, divider's and detector's.

Results at ss
-------------

The run below is ``python model/noise.py --corner ss --params FILE``,
started on 2026-12-22 at 06:13 UTC (model from the ISF and ``.noise`` of the
schematic cells, 125 C, 0.665 V). ``FILE`` was the ``params.json`` that a run
of the model bench at ss wrote the same morning. Both lock points are in
band 14 at ``vi`` 0.4254 V and ``Kv`` 17.24 GHz/V, so one set of source runs
served both.

.. list-table:: Lock points at N = 16, same run
   :header-rows: 1

   * - Case
     - Code
     - ``Ip`` (uA)
     - ``a``
     - Bandwidth (MHz)
   * - Nominal parts
     - 21
     - 32.8
     - 0.0351
     - 8.60
   * - Seed 4120, least bandwidth (search floor, span wide)
     - 18
     - 29.3
     - 0.0281
     - 7.40

The code, ``Ip``, ``a`` and bandwidth are those of ``model/loop.py`` for the
same ``FILE``.

The ring ran at 4.006 GHz from ``vreg`` 0.4236 V and drew 1.43 mA. The
detector's reset pulse was 79.6 ps, and the ring loads ``vreg`` with 207 fF.
The run took 350 s with two ngspice runs at a time, and 582 s of CPU. The
seven runs of the converter, buffer, divider and detector took about 233 s of
it, most of it in the divider's transient (77 s) and the detector's
transient (85 s) and held points (68 s).

.. list-table:: Jitter by source, 10 kHz to 100 MHz at 4.0 GHz, ss (model)
   :header-rows: 1

   * - Source
     - Nominal (ps rms)
     - Seed 4120 (ps rms)
     - Share of the budget (ps)
   * - Ring
     - 1.38
     - 1.43
     - 1.5
   * - Regulator
     - 3.78
     - 3.91
     - 1.0
   * - Loop resistor R1
     - 1.23
     - 1.29
     - 1.0 with ``vcm``
   * - ``vcm``
     - 1.98
     - 2.10
     - 1.0 with R1
   * - Pumps
     - 0.26
     - 0.25
     - 0.7 with the bias
   * - Bias current of the regulator and pumps
     - 0.71
     - 0.75
     - 0.7 with the pumps
   * - Converter
     - 0.05
     - 0.05
     - none
   * - Output buffer
     - 0.03
     - 0.03
     - none
   * - Divider
     - 0.05
     - 0.04
     - 0.5 with the detector and the reference
   * - Detector
     - 0.42
     - 0.39
     - 0.5 with the divider and the reference
   * - Reference (stated input, -140 dBc/Hz)
     - 0.30
     - 0.27
     - 0.5 with the divider and the detector
   * - Total
     - 4.74
     - 4.93
     - 2.3

The seed gives the larger total, so ``jitter_rms_ps`` is 4.93 ps, which
meets the specification's 5 ps by 0.07 ps. The seed's lower bandwidth lets
more of the regulator's and ``vcm``'s noise through ``1/(1+L)`` and less of
the detector's and the reference's through ``L/(1+L)``. The regulator still
sets most of the total, between 1 and 10 MHz (``doc/phase_noise.png``, the
seed's case).

The edges' white timing error in the same run was 229 fs rms at ``ck`` from
the converter, 119 fs at ``clk_out`` from the buffer, 152 fs at ``fb`` from
the divider, and 1.42 ps from the detector's four edges together. Only the
part inside the loop's bandwidth, or inside 100 MHz for the buffer, reaches
the total, and the converter's is high-passed by the loop, so the four cells
add 0.43 ps with nominal parts and 0.39 ps at the seed, in quadrature.

.. list-table:: Impulse sensitivity by node, same run
   :header-rows: 1

   * - Node
     - ISF rms
     - ISF mean
     - ``q_max`` (fC)
   * - ``p1``
     - 0.218
     - +0.005
     - 25.6
   * - ``p2``
     - 0.195
     - +0.008
     - 25.1
   * - ``p3``
     - 0.185
     - +0.010
     - 25.0
   * - ``ckp``
     - 0.313
     - +0.027
     - 35.5

The free-running ring reaches -88.7 dBc/Hz at 1 MHz. Its ISF has almost no
mean, so its flicker noise folds up weakly, and inside the loop's bandwidth
the loop removes most of it. Two development runs of the kicks alone at the
ss lock point of 2026-12-21, with 1 and 4 fC, gave each node's ISF rms within
5 % of each other, which is the resolution of 12 phases a node.

The first run of this model, ``make noise`` at 03:05 UTC on 2026-12-21 on
the first-loop regulator and the one-stage ``vcm`` driver, gave 7.82 ps in
all, 7.37 ps of it from the regulator.

Design review
-------------

The first run (03:05 UTC) confirmed DR-17. The first-loop regulator's own
noise at ``vreg`` was 15.6 to 15.9 nV/rtHz from 1 to 10 MHz, and at ``Kv`` =
17.2 GHz/V it gave 7.4 ps alone, more than the review's 4 ps because
``1/(1+L)`` peaks near the crossover. Its largest parts were the mirror load
(``Nload_o``, ``Nload_d``) and the four pair devices. With the pairs and
mirror at four times the current and gm the regulator gives 3.7 ps, which is
still 3.7 times its 1.0 ps share. Within that share the regulator may add
about 2.1 nV/rtHz at this ``Kv``. R1 gives 1.18 ps at 1.5 kOhm, against the
review's 1.6 to 2.7 ps at 3 kOhm.

Both runs clear DR-16 as the fatal case that it was. ``vcm``, now behind the
bias cell's 10 kHz reference filter, gives 1.7 to 1.9 ps against the review's
18 to 31 ps. What remains on ``vcm`` is the driver's own pair. With R1, the
``vcm`` path is 2.2 ps, twice its 1.0 ps share.
