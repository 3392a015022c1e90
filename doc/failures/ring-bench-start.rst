Oscillator bench runs that stopped or never settled
===================================================

What failed
-----------
The first versions of the osc bench failed in three ways, each on the
schematic of ring, reg, r2c and bias.

* At ss 125 C with ``vi`` at 0.3 V, band 0 still drifted from 0.967 to
  0.983 GHz within its dwell, 13 ns into the run, so the settling check
  stopped the bench.
* With a 4 ps maximum step, the runs at ff 125 C and tt -40 C with ``vi`` at
  0.3 V ended with a time step too small at node ``vd`` of the bias cell.
* Initial conditions on the ring gave a singular matrix in the operating
  point at tt 125 C. Without them, a 0 V source used as the ring's current
  meter gave the same message at ss 125 C under the signoff header. With a
  later version of the regulator, the operating point reported a singular
  matrix at tt 25 C, once at an internal node of one band switch and once
  at ``gate_p`` of the r2c cell during gmin stepping.

The version that fixed these started the ring from its balanced operating
point and waited 25 ns before band 0. It cost 13 to 14 CPU minutes at each
corner and temperature, too much for CI beside the closed-loop benches.

Cause
-----
Initial conditions hold two ring nodes against their drivers during the
operating point, which draws several milliamperes. In its balanced operating
point the ring draws several times its running current, so the regulator
starts from ``vreg`` near 0.22 V and needs about 15 ns at ss, with ``vi``
low, to reach 0.37 V. ngspice recovers from the singular matrix by gmin
stepping, but the run is then rejected, because the message can also mean a
broken deck. The direct attempt that failed at tt 25 C named the internal
node ``t`` of ``Nsw30_3na``, and its cause was not found. The r2c inputs are
self-biased inverters behind 100 kOhm, whose trip point is a poor first
guess. The bias cell's ``vd`` node is a divider of 1 and 1.8 MOhm with only
wire load, and it is sensitive to the step size.

Fix
---
Each tuning run now begins with an operating point in which a resistor takes
the ring's place and draws about its band 0 current at tt (380, 215 and
160 Ohm for ``vi`` at 0.3, 0.45 and 0.55 V), with ``ckp`` and ``ckn`` held
at 0 V. The operating point still starts with gmin stepping (option
``noopiter``), with the r2c inverters set near half the supply by
``.nodeset``. The transient then starts with ``uic`` from every node of that
operating point, supplies included, and the ring on a travelling edge:
stages 1 to 3 at the rails, ``ckp`` and ``ckn`` crossing at half of
``vreg``, and every band load node at ``vreg``, because band 0 closes every
load switch. No charge kick is needed.

Note that ngspice takes no initial condition for the models' internal nodes
(``#di`` and ``#t`` in the operating point's listing), which start at 0 V.
``vreg`` therefore dips in the first picoseconds (to 0.13 V at ss -40 C), and the
regulator brings band 0 within 0.1 % of its final frequency after up to
10.8 ns with ``vi`` at 0.3 V (ss -40 C), 5.4 ns at ``vcm`` and 7.7 ns with
``vi`` at 0.55 V (both ss 125 C), on the schematic in the osc bench. The
bench waits 12, 8 and 8 ns, and the settling check fails band 0 if that is
too short. The closed-loop decks also start with ``uic`` from an operating
point without these nodes, so they may see the same dip. That was not run.

After each band step, the frequency moves by up to 10 % for a cycle and then
settles with the regulator, to within 0.1 % after 1 to 3 ns. The bench
measures each band over whole cycles that begin 1.5 ns after its step and
end at the next step, at least two cycles at the slowest corner. A band
fails if the frequency of its last edges differs by more than 0.5 % from
that of its first. The old check allowed 1 % over a window about 1.5 times
as long, so the new limit is the stricter of the two for a steady drift.

Larger steps were tried to save time, and they failed. At ff -40 C a 3 ps
step stopped the run with ``vi`` at 0.3 V and a 2.5 ps step the run at
``vcm``, both with a time step too small at node ``vd`` of the bias cell,
and every start run stopped the same way at node ``p1`` of the ring with
either step. At ff 25 C the 3 ps run with ``vi`` at 0.3 V stopped at node
``x`` of the bias cell. Every run therefore keeps a 2 ps step. Both bias
nodes carry only wire load behind a high resistance (``vd`` behind 1 and
1.8 MOhm, ``x`` behind 45 kOhm). The proposed fix is a few femtofarads on
each, as the r2c cell's dummy output got for the same kind of stall. It was
not made or run, and it would not help the start runs, which stalled in
the ring.
