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

Reference path
   Not simulated. The reference, the detector and the divider together are
   taken as a flat floor of -140 dBc/Hz at the 250 MHz input. This is an
   assumption, not a result.

Not counted
   The sampled noise of ``Ci`` behind its switches, the integral pump while
   the static phase offset leaves one of UP and DN on alone, the supply
   ``vdd`` itself, and the converter, output buffer, divider and detector
   beyond the reference floor above.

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
   * - Reference path
     - ``2 * 10^(floor/10)``
     - ``N^2 |L/(1+L)|^2``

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
``--params FILE``, a JSON file of ``model/params.py``, the lock point comes
from ``model/loop.py`` instead. The model bench calls
``run(work, params, lock)``, which returns the jitter by source and its total
in ps and writes ``noise.csv`` (phase noise by source in dBc/Hz, and the
free-running ring's) and ``isf.csv`` into ``work``. With two ngspice runs at
a time that part took 145 s in the run below, and the script's own lock
point about a minute more.

Results at ss
-------------

The run below is ``python model/noise.py --corner ss --params FILE`` on
2026-12-21 at 04:59 UTC (model from the ISF and ``.noise`` of the schematic
cells, 125 C, 0.665 V), with the stiff two-stage ``vcm`` driver and the
regulator at four times its first current. ``FILE`` was the parameter set of
a development run of the model bench at ss, made before the ``vcm`` driver
was changed, so the lock point carries that run's ``vcm`` source impedance in
its L(s). The lock point was band 14 at ``vreg`` 0.4236 V (4.006 GHz,
1.43 mA), code 21, ``vi`` 0.426 V and ``Kv`` 17.2 GHz/V. The detector's reset
pulse was 79.6 ps, and the ring loads ``vreg`` with 207 fF. The model bench
repeats this estimate at ss in every sign-off run with its own parameters,
and the README gives that figure.

.. list-table:: Jitter by source, 10 kHz to 100 MHz at 4.0 GHz, ss (model)
   :header-rows: 1

   * - Source
     - Jitter (ps rms)
     - Share of the budget (ps)
   * - Ring
     - 1.36
     - 1.5
   * - Regulator
     - 3.73
     - 1.0
   * - Loop resistor R1
     - 1.18
     - 1.0 with ``vcm``
   * - ``vcm``
     - 1.88
     - 1.0 with R1
   * - Pumps
     - 0.31
     - 0.7 with the bias
   * - Bias current of the regulator and pumps
     - 0.68
     - 0.7 with the pumps
   * - Reference path (assumed floor)
     - 0.36
     - 0.5
   * - Total
     - 4.62
     - 2.3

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
     - +0.028
     - 35.5

The free-running ring reaches -88.7 dBc/Hz at 1 MHz. Its ISF has almost no
mean, so its flicker noise folds up weakly, and inside the loop's bandwidth
the loop removes most of it. The total meets the specification's 5 ps with
little margin, and it exceeds the 2.3 ps budget. The regulator still sets
most of it, between 1 and 10 MHz, where ``1/(1+L)`` peaks and passes the
regulator's noise unchanged (``doc/phase_noise.png``). Two development runs
of the kicks alone at this lock point, with 1 and 4 fC, gave each node's ISF
rms within 5 % of each other, which is the resolution of 12 phases a node.

The first run of this model, ``make noise`` at 03:05 UTC on the first-loop
regulator and the one-stage ``vcm`` driver, gave 7.82 ps in all, 7.37 ps of
it from the regulator.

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
