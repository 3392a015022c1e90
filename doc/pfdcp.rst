Static phase error
==================

In lock the proportional node returns to ``vcm`` through R, so only the
integral path sets the static phase error: the loop settles at the phase
offset at which the net charge into ``vi`` over one reference period is zero.
The pfdcp bench finds that offset on transistors, with and without mismatch.
Its figures are the specification's row static_phase (at most 60 ps for the
worst fixed-seed mismatch sample).

Integral pump
-------------

The integral pump reaches ``vx`` only while one of the two pumps is on alone.
Each output path has two series switches, so UP conducts on ``up`` and not
``dn``, and DN on ``dn`` and not ``up``. Otherwise the current goes to the
dummy through a path with the same two switch drops. While both pumps are on,
during the detector's reset (about 55 ps at tt), both currents go to the
dummy, so the mismatch between the UP and DN currents multiplies only the skew
between the detector's outputs, and not the reset time. The proportional pump
is unchanged and keeps the reset overlap that avoids a dead zone.

The charge for a phase error is the same as with the overlap, a*Ip times the
error. Every mirror in the pump's current path has four fins or more, and
those whose current follows the code are ``rvt``, so that code 1 still runs
above their leakage at ss and 125 C (design failure "Integral pump mirrors leaked at code 1 once widened").
The dummy follower's pair and loads have 32 fins, because its offset moves the
nodes under the switches each time they steer to ``vx``
(design failure "Integral pump charge from the dummy follower's offset").

Method
------

The bench runs the detector, both pumps, the filter and the bias cell as
transistors, with the pump code at 16 and ``en`` high. The reference and
feedback clocks come from 250 MHz sources with 20 ps edges through 500 Ohm.
``vi`` is held at 0.45 V by a voltage source, and the charge into ``vi`` is
the integral of that source's current. ``vp`` is free behind R and Cp, and is
loaded with the regulator's input pair. Each run starts from a state in which
every node is set: the operating point of the bias cell, pumps and filter with
the detector's outputs at rest and ``vx`` tied to ``vi``, and the detector's
own nodes after 3 ns with ``rst`` held, from a run that starts at 0 V (the
detector alone has no operating point that the solver finds at ff and -40 C).
``rst`` is released half a nanosecond later.

The maximum time step is 3 ps. A run that stops on a too small time step is
run once more at 2 ps, and a second stop fails the bench. At tt a 5 ps step
moved the offset of zero charge by 0.3 ps against 2 ps, on the nominal run and
on seed 1005.

One transient per sample holds the feedback edge at 0 ps for one cycle and
then at -20, 0 and +20 ps from the reference edge (feedback after reference is
positive) for two cycles each. The second cycle of each pair is measured over
one period centred on its reference edge, so the window holds the whole pump
pulse and one period of leakage. The offset of zero charge is interpolated
between the two offsets that bracket zero, or extended from the outermost pair
when it lies beyond them. The charge rises more steeply past 20 ps than within
it, so an extension reads the error larger than it is.

A second run holds the detector's ``rst`` high with the reference and then
the feedback 300 ps ahead, and reports the largest charge per cycle into ``vi``
and into ``vp`` (through a 0 V meter at the proportional pump's output).

Mismatch
--------

Every device of ``bias``, ``pfd``, ``cp_prop``, ``cp_int`` and ``lpf`` gets a
threshold offset ``delvtrand`` drawn from N(0, 20 mV/sqrt(nfin)). Each device
has its own generator, seeded by the sample's seed and the cell and device
name, so that a device added to one cell moves no other device's offset. The
seeds are 1001 to 1020, fixed in ``benches/pfdcp.py``. The bench makes no run
without offsets, because no row reads one. Its operating point alone serves,
as the starting guess of a seed that finds none from rest.

Figures
-------

.. table:: Figures of the pfdcp bench

   ===================== ===============================================================
   Figure                Meaning
   ===================== ===============================================================
   spe_worst_ps          Largest magnitude of the static phase error over the 20 seeds
   spe_worst_signed_ps   The same with its sign (negative: feedback edge early)
   spe_mean_ps           Mean over the seeds
   spe_sigma_ps          Sample standard deviation over the seeds
   gain_*_ua             Charge per cycle per unit of offset at the zero (smallest
                         and largest over the seeds)
   rst_charge_int_ac     Largest charge per cycle into ``vi`` with ``rst`` held
   rst_charge_prop_ac    Largest charge per cycle into ``vp`` with ``rst`` held
   ===================== ===============================================================

Results
-------

The table below was taken before the run without mismatch was dropped from
the bench, so its ``spe_nominal_ps`` column comes from that earlier run.

.. table:: pfdcp bench, code 16, vi 0.45 V (transistors)

   ======== ============ =================== ============== =========== ============ ================= ==================
   Corner   spe_worst_ps spe_worst_signed_ps spe_nominal_ps spe_mean_ps spe_sigma_ps rst_charge_int_ac rst_charge_prop_ac
   ======== ============ =================== ============== =========== ============ ================= ==================
   tt       22.04        -22.04 (seed 1005)  0.73           -3.32       8.52         0.025             0.032
   ss       25.34        -25.34 (seed 1005)  0.17           -5.29       9.28         0.177             1.868
   ff       21.82        -21.82 (seed 1005)  -1.12          -3.89       7.89         0.034             0.064
   ======== ============ =================== ============== =========== ============ ================= ==================

Without mismatch the charge per cycle at zero offset is -1.0 aC at tt,
-0.2 aC at ss and +1.7 aC at ff, under 2 ps of static phase error. With
``rst`` held the charge per cycle is at most 0.18 aC into ``vi`` and 1.9 aC
into ``vp`` (at ss and 125 C, the leakage of one period), against about
20 aC and 640 aC for a 20 ps error, so the detector held reset drives
neither pump. The static phase error is more often negative (feedback
early), because the samples' residual charge at zero offset is more often UP
charge. Its parts (the skew of the detector's outputs, the pump's switches)
were not separated.

The charge rises with the offset by 0.5 to 2.5 uA (the gain figures), against
the pump's DC current of 0.99 uA at code 16 (1.08 uA at ss), so a pulse's
charge is not its current times its width alone. The seeds' spread of that
gain holds the spread of a*Ip, which the sizes put at about 24 % sigma from
the three mirror stages at 20 mV/sqrt(nfin) (11 %, 16 % and 13 %).

A corner took about 10 minutes of wall time with two ngspice runs at once on
a loaded machine (one operating point, one 3 ns detector run and one 30 ns
transient for each of 22 samples). At ff seed 1019 found no operating point
from the default start and was solved again from the nominal state.

Every figure is from ``signoff sim signoff/puttick.toml pfdcp --corner C``
(schematic netlists, transistors, ngspice 45 with BSIM-CMG), one corner at a
time, with the cells of this tree.

Before the change, the same bench gave -39.1 ps on seed 1001 alone at tt
(design failure "Integral pump mismatch over the detector's reset overlap").

Limits of the bench
-------------------

The bench runs at code 16 and ``vi`` = 0.45 V only. Fixed charges weigh more
at lower codes, in proportion to 16/code. The seeds sample the mismatch of
the five cells above, and the regulator's input pair, which loads ``vp`` and
``vi``, has none.
