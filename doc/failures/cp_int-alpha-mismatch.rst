Integral pump current mismatch
==============================

What failed
-----------
The model bench at ff (``signoff sim signoff/puttick.toml model --corner
ff``, schematic runs of every block) found a least phase margin of
48.2 degrees at N = 10, against the 50 degree limit (47.6 degrees in the
CI run of 8a96768). It falls at mismatch seed 4113, whose integral pump
runs at 0.063 of the proportional pump's current against 0.031 nominal,
which doubles the integral zero's frequency. Over the 20 seeds that share
ran from 0.014 to 0.063 at ff and from 0.017 to 0.056 at tt, while the
proportional unit current spread by about 18 % either way. At tt and ss
the least margins were 55.8 and 54.9 degrees.

Cause
-----
Every mirror of ``cp_int`` carried 16 to 31 nA a fin at code 16, in weak
inversion at gm/ID 30 to 38, on single devices of 4 to 128 fins. A
one-sigma threshold offset on one device at a time moved alpha at ff by
18 % (PMOS copy, 25 fins), 14 % (PMOS diode, 32 fins), 12 % (DAC weight 16,
64 fins), 11 % (sink diode, 64 fins), 8 % (DAC diode, 128 fins) and 6 to
8 % (UP source, DN sink and their replicas). These add up to 33 % in
quadrature, against 8.5 % from the bias cell's ``ibi`` output and 6.1 % from
``cp_prop`` (model pump deck, DC operating points at code 16, schematic).
The architecture asks a few percent of these mirrors ("Changes after the
first loop"). The output sources cannot leave weak inversion, because
``vx`` runs up to 0.55 V at a 0.665 V supply.

What was tried
--------------
Four times the fins on each single device, with the ratios kept, brought
each mirror's current a fin near its leakage a fin at ss and 125 C. The
pump's code 16 current rose from 0.896 to 1.145 uA there and code 1 from
78 to 143 nA (DC sweep at ss, schematic), and the wide DAC diode alone
added 15 %.

The mirrors then became stacks, each device with twice the fins it had
alone (the table below). Over the 20 seeds alpha read 0.0234 to 0.0407
at ff (nominal 0.0303, sigma 0.0042) and 0.0251 to 0.0390 at tt (nominal
0.0307, sigma 0.0035), model pump deck, DC operating points at code 16,
schematic. With these stacks the model's pump sweep at ss with DN held,
run from code 16 down in one piece, stopped at code 2 with "Timestep too
small" on ``xbias.vd`` (``pump_deck`` of ``model/params.py`` at ss,
schematic).

The node that ngspice names there is where the transient operating point
gives up, the last fallback after gmin stepping, true gmin stepping and
source stepping have failed, and it lies in the bias cell's start-up
path. The node that fails is ``su2`` of ``cp_int``, between the two series
switches of the UP path. While DN alone is on, both are off, and ``su2``
hangs on their leakage of a few pA and the 1 TOhm shunt of the DC runs.
In that sweep it fell from 0.53 V at code 16 to 0.32 V at code 3, below
both its neighbours (``sup`` at 0.45 V, ``vx`` at 0.42 V). The pump before
the stacks has the same node and came through at ss only because gmin stepping
recovered every step there. The same sweep with the stacks completed with
10 GOhm from ``su2`` to ``vss``, and stopped at code 2 as before with the
same resistor on ``sn2``, which has a path in that state. ``sn2`` is the
same node of the DN path while UP alone is on.

A switch from ``su2`` to ``sup`` on ``up`` (and from ``sn2`` to ``sdn`` on
``dnb``) let the sweep complete, but its gate coupled each edge into
``vx``: in the cp bench deck at tt (vout 0.45 V, schematic) an UP pulse of
20 ps gave 26.9 aC against 16.4 aC without it, and the charge per pulse
rose 1.2 times as fast as the pulse width. The agree bench at tt with that
pump (``signoff sim signoff/puttick.toml agree --corner tt``, fitted loop)
gave a frequency step error of 16.0 % against 8.3 % with the committed
pump, because the loop's integral path then outran the DC currents that
the model takes.

Stacked mirrors with a hold
---------------------------
This version is not in the cell yet (see Fix). Its mirrors are stacks. A
stack of k devices leaks about 1/k of one of them, so the current keeps its
distance from the leakage while the gate area grows four to eight times.

=====================================  ===================  =====================
Devices                                Cell                 Stacked
=====================================  ===================  =====================
DAC diode ``Nib``                      128 fins             4 x 256 fins
DAC weights ``Nd0`` to ``Nd4``         4 to 64 fins         4 x 8 to 4 x 128 fins
PMOS diode ``Npx``                     32 fins              4 x 64 fins
PMOS copy ``Npm``                      25 fins              4 x 58 fins
Sink diode, sink, replica              64 fins each         2 x 128 fins each
UP source and its replica              32 fins each         2 x 64 fins each
Amplifier tail ``Nt1``                 16 fins              2 x 32 fins
Dummy follower tail ``Nt2``            64 fins              32 fins
=====================================  ===================  =====================

Stacks show less drain-induced barrier lowering, so the PMOS copy takes 58
of 64 fins where 25 of 32 took back the chain's gain before. The dummy
follower's tail keeps 1 uA from the diode stack with 32 fins. The switches
keep one fin.

``Npsk`` holds ``su2`` at ``sup`` and ``Nsk`` holds ``sn2`` at ``sdn``.
Each is one fin with its gate on its source, so it never switches and
passes only its leakage, which reaches ``vx`` only while both pumps are
on. In the cp bench deck at tt (vout 0.45 V, schematic) the UP pulses of
20, 40 and 80 ps gave 16.4, 41.4 and 83.3 aC with them, as with the stacks
alone, and 18.0, 43.1 and 85.0 aC with the pump before the stacks. As
``rvt`` at 42 nm they let the sweeps at ss complete, but the model bench
at tt (schematic) then stopped at seed 4110's operating point with DN
held. There ``su2`` came to rest at 8 mV with no hold at all and 1.2 mV
below ``sup`` with a 21 nm ``lvt`` device, and both solved, so the hold is
now ``lvt`` at 21 nm. The pump has 86 devices, against 54 before.

Results
-------
Alpha at code 16 over the 20 seeds reads as follows (model bench, its
pump runs at code 16, schematic). The added devices draw offsets of their
own, so a seed is not the same sample as before. The ff row comes from the
model bench with the 42 nm ``rvt`` hold. With the final pump, seeds 4101
to 4112 gave the same alpha at ff to four digits (model pump deck at
code 16, schematic), and the other eight had not finished.

=======  =======  ===================  ===============  ======================
Corner   Nominal  Least to greatest    Mean, sigma      Before
=======  =======  ===================  ===============  ======================
ff       0.0303   0.0240 to 0.0371     0.0300, 0.0042   0.0144 to 0.0632
tt       0.0307   0.0255 to 0.0363     0.0305, 0.0035   0.0172 to 0.0561
=======  =======  ===================  ===============  ======================

The model bench gave these rows (``signoff sim signoff/puttick.toml model
--corner ff`` with the 42 nm ``rvt`` hold, and ``--corner tt`` with the
final pump, schematic runs of every block), against the CI run of 8a96768.

=======  ===============  ===============  ================  ==============
Corner   Least bandwidth  Most bandwidth   Least margin      Before
=======  ===============  ===============  ================  ==============
ff       6.12 MHz         9.42 MHz         57.96 deg         5.99, 9.92, 47.6
tt       6.96 MHz         9.59 MHz         61.46 deg         6.56, 9.79, 55.8
=======  ===============  ===============  ================  ==============

The least margin falls at N = 10 with seed 4113 at ff and seed 4111 at
tt. No calibration failed, and cold start took 2.92 us at ff and 2.44 us
at tt. The model bench was not run at ss with this pump, so its jitter
there is not measured yet.

In the cp bench at tt (``signoff sim signoff/puttick.toml cp --corner
tt``, schematic, vout 0.3 V, the only output voltage that finished with the
final pump) the integral pump gave 955 nA (954 nA before), a static phase
error of 14.7 ps for a 30 ps overlap (14.0 ps before, 14.2 ps with the
stacks alone, the same deck) and 12 pA of leakage at vx (10 pA before). At vout 0.45 and
0.55 V the stacks alone raised the held-off pump's output from 27 and 78 nA
to 106 and 167 nA during a 1 ns pulse, from the charge on the wider source
and sink drains.

At ss the stacks lower the nominal code 16 current from 0.894 to 0.827 uA
and code 1 from 77 to 62 nA (DN held, vx 0.417 V), because the old ratio
also took back the extra barrier lowering of single devices at 125 C. The
sweeps of all 31 codes with UP and with DN held ran in one piece at ff
(42 nm hold) and tt (final pump) in the model bench. At ss the sweep down
with DN held, run in one piece as the model bench first runs it, stopped
at code 11 with the 21 nm hold, where it completed with the 42 nm hold and
stopped at code 2 with none (``pump_deck`` of ``model/params.py`` at ss,
schematic). Whether the model bench's split of that
sweep into halves recovers it at ss has not been run to its end, and the
model bench at ss has not been run with this pump.

Fix
---
Not made yet, so ``cells/cp_int.sp`` keeps its single-device mirrors and
phase_margin stays unmet at ff. The stacked mirrors with the hold meet the
margin at ff and tt in the model, but two things are open before they can
go in: the model bench at ss, with the sweep at ss with DN held, and the
loop benches (pfdcp, settle, inlock and agree) with the new pump, of which
none was run with this version.

Where it stands
---------------
Three changes to the pump have been tried and recorded above (wider single
devices, stacked mirrors with a switched hold, stacked mirrors with a
leakage hold). The first fails at ss on leakage and the second couples
charge into ``vx``. The third meets the margin in the model at ff and tt,
so the row is not out of reach. It is unfinished because its pump sweep at
ss with DN held does not complete in one piece and because the model bench
at ss and the four loop benches have not been run with it, which together
cost about as much ngspice time as a whole sign-off. Until that is done,
phase_margin stays in ``signoff/pending`` as unmet, with its best figure of
the committed pump, 48.2 degrees at ff, N = 10, seed 4113.
