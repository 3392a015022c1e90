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
This version is the cell since the fourth attempt (see Fix). Its mirrors
are stacks. A stack of k devices leaks about 1/k of one of them, so the current keeps its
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
Not made. ``cells/cp_int.sp`` keeps its single-device mirrors, and
phase_margin stays unmet at ff. The stacked mirrors with the leakage hold
(Fourth attempt) meet the margin in the model bench at ss, ff and tt
(57.73, 58.49 and 61.57 deg), and every other row of the model bench and of
the pfdcp, settle, inlock and agree benches at tt meets its limit with them.
They are kept in commit 4983844, whose ``cells/cp_int.sp`` is the whole
stacked cell. They went back out before a whole sign-off run had judged
them, for the reasons under "Cost of the stacked pump".

Fourth attempt
--------------
The stacked mirrors with the leakage hold were built into
``cells/cp_int.sp`` from the table in "Stacked mirrors with a hold" on the cell of commit
4a677ef. ``Npsk`` and ``Nsk`` are one-fin ``lvt`` devices at 21 nm with the
gate on the source. The pump has 86 devices. Each node inside a stack
carries the wire load, as the nodes of ``cp_prop``'s stacks do. Every run
below was made on commit 4a677ef with this cell, schematic netlists, and at
most four ngspice runs at once.

Sweep at ss with DN held
~~~~~~~~~~~~~~~~~~~~~~~~
The model's pump deck at ss (``pump_deck`` of ``model/params.py``), run in
one piece from code 16 down to code 1 from the nominal operating point,
completed in 107 CPU seconds. It gave 826.6 nA at code 16 and 61.7 nA at
code 1, the figures of the third attempt, so the cell behaves as that one
did. The stop at code 11 did not come back. The netlist of the third
attempt was not kept, so the difference that stopped it there could not be
found, and no further device went into the cell for it.

The sweep still needs ngspice's dynamic gmin stepping at 8 of its 16
points: the first, and each code at which bit 0 turns on. Two trial
netlists, neither kept, show where that does not come from. With 1 MOhm in
place of both holds the same 8 points needed it, so ``su2`` and ``sn2`` do
not cause it. With a one-fin PMOS from each DAC weight's drain to ``vdd``
while its bit is off, so that no weight stack ever turns off, 15 points
needed it. The model bench itself sweeps with DN held only from code 16
down to the lowest code that calibration can give, less two: code 14 at
ss, 7 at ff and 11 at tt. Each of those sweeps ran in one piece, without
the split into halves.

Model bench
~~~~~~~~~~~
``signoff sim signoff/puttick.toml model --corner ss``, then ``--corner
ff`` and ``--corner tt``, one at a time, gave the rows below. Every row met
its limit. The jitter row is specified at ss alone, so the bench leaves it
out at ff and tt, and signoff reports it as not measured there.

=======  ===========  ============  =====================  ========  ==========  ========  ======
Corner   Bandwidth    Least margin  At                     Jitter    Cold start  Monitor   Carry
=======  ===========  ============  =====================  ========  ==========  ========  ======
ss       7.44 to      57.73 deg     N = 13, seed 4111      4.94 ps   2.41 us     0.053 %   95.8 %
         10.14 MHz
ff       6.22 to      58.49 deg     N = 10, seed 4113      none      2.60 us     0.020 %   97.9 %
         9.62 MHz
tt       6.91 to      61.57 deg     N = 10, seed 4111      none      2.39 us     0.033 %   97.4 %
         9.63 MHz
=======  ===========  ============  =====================  ========  ==========  ========  ======

The limits are 5.6 to 10.4 MHz, 50 deg, 5 ps, 3 us, 0.5 % and 50 to
150 %. No calibration failed at any corner. The greatest bandwidth at ss,
10.14 MHz, lies 0.26 MHz inside its limit, at N = 11 with seed 4107.
Jitter at ss was 4.93 ps with the single-device pump (Random jitter, Results at ss).

Alpha at code 16 over the 20 seeds read 0.0282 to 0.0371 at ss (nominal
0.0327), 0.0240 to 0.0371 at ff (nominal 0.0303) and 0.0255 to 0.0362 at tt
(nominal 0.0307). The runs took 2170, 1538 and 1539 ngspice CPU seconds
(120, 95 and 105 runs) and 17, 13 and 11 minutes at ss, ff and tt.

Loop and block benches
~~~~~~~~~~~~~~~~~~~~~~
After the model bench had met every row at the three corners, the benches
below ran at tt, one at a time: ``signoff sim benches/blocks.toml cp
--corner tt`` (the cp bench lives in the block benches' configuration,
which includes the sign-off one), then ``signoff sim signoff/puttick.toml
pfdcp``, ``settle``, ``inlock`` and ``agree``, each with ``--corner tt``.
The column of earlier figures gives the single-device pump's, from Static
phase error (Results) for pfdcp and from the single benches at tt of
Sign-off run over CI's time (Second attempt) for the others.

======  ======================  ==========  ===============  ========
Bench   Row                     Figure      Limit            Earlier
======  ======================  ==========  ===============  ========
pfdcp   static_phase            8.96 ps     at most 60 ps    22.04 ps
settle  lock_typical            23.57 ps    at most 60 ps    27.06 ps
settle  lock_corners            23.57 ps    at most 60 ps    27.06 ps
settle  settle_start            296.25 ps   at least 200 ps
inlock  ref_spur                -56.42 dBc  at most -35 dBc
inlock  power                   1.941 mW    at most 14 mW
inlock  power_stretch           1.941 mW    at most 8 mW
inlock  inlock_count            0           at most 0        0
inlock  inlock_correction_up    0.228 mV    at least 0.1 mV  0.226 mV
inlock  inlock_correction_down  0.178 mV    at least 0.1 mV  0.178 mV
agree   model_phase_step        6.92 %      at most 20 %     4.02 %
agree   model_freq_step         6.58 %      at most 20 %     8.35 %
======  ======================  ==========  ===============  ========

The pfdcp bench's static phase error over its 20 seeds had a mean of
-0.3 ps and a sigma of 4.05 ps, and its gain ran from 0.587 to 1.497 uA.
Seed 1011 gave both the worst error, -8.96 ps, and the least gain. The
settle bench's loop was within 60 ps 366 ns after release and ran 520 ns.
The inlock bench put the static offset at +3.42 ps.

The cp bench has no row. At vout 0.3 V it gave the figures of the third
attempt: 955 nA from the integral pump, a static phase error of 14.7 ps for
a 30 ps overlap and 12 pA of leakage at ``vx``. This time the runs at 0.45
and 0.55 V finished too. There the pump gave 973 and 975 nA, the overlap's
error was -2.4 and -9.3 ps, the leakage at ``vx`` -65 and -102 pA (0.27 and
0.42 ps of static phase error a reference period) and the held-off pump's
output during a 1 ns pulse 106 and 167 nA, as the third attempt found for
the stacks alone.

Each run's ngspice CPU seconds, from its logs, were 956 for pfdcp (64
runs), 1102 for settle (25 runs, its loop 782 s), 1443 for
inlock (27 runs) and 1204 for agree (50 runs). The cp deck's log gives no
CPU time, and its run took 315 s. The agree bench put the loop at 8.17 MHz
and 63.5 deg at N = 16, and its step runs took 324 s.

What was not run
~~~~~~~~~~~~~~~~
The loop benches (cp, pfdcp, settle, inlock and agree) were not run at ss
or ff with this pump, the model bench's pump DAC fault was not run with it,
and no whole sign-off run with it ran to its end. The cp bench was not run with the
single-device pump beside it, so its figures at 0.45 and 0.55 V have no earlier
figures of the same deck to compare with. The cause of the stop at code 11
in the third attempt's sweep was not found, because that netlist was not
kept.

Cost of the stacked pump
~~~~~~~~~~~~~~~~~~~~~~~~
A whole sign-off run with the stacked cell (``.ci/run`` on a clean clone of
2b97e76 with an empty HOME, started 2026-12-24 00:07 UTC) was stopped after
40 minutes, when the osc, div, presc, model, inlock and pfdcp benches had
started and settle, agree, the flow and the other benches had not. At the
stop its model bench had taken more than twice the ngspice time of the
whole run of 9cc6668, and that comparison, with the osc bench's rise taken
for the host's speed, put the stacked pump at 1.2 to 1.4 times the ngspice
time of every bench that holds it. With a whole run of about 70 minutes
ahead, in which the loop benches at ss and ff would have had their first
run and no time was left for a second whole run had one failed, the
single-device cell went back in.

The whole run of f3ea9c7 with the single-device cell, started on the same
host 41 minutes later, gives the fairer comparison. Its benches took the
ngspice CPU seconds below, against the corners that had ended in the
stopped run.

=========  =============  ===============
Bench      Stacked cell   Single devices
=========  =============  ===============
model ss   2,024          1,882
model tt   1,923          1,805
inlock ss  2,006          1,896
inlock tt  2,160          2,021
=========  =============  ===============

The stacked pump therefore costs 6 to 8 % more on the same host, and the
rest of the rise was the host's speed that day. Of the rows read before
the stop, inlock at ss gave a spur of -48.31 dBc and corrections of 0.191
and 0.172 mV, and the model bench at ss and tt the figures of the table
above.

Where it stands
---------------
Four changes to the pump have been tried and recorded above. The first
(wider single devices) fails at ss on leakage and the second (a switched
hold) couples charge into ``vx``. The third and fourth are the same
circuit, stacked mirrors with a leakage hold. With it the model bench meets
phase_margin at all three corners, the least margin being 57.73 deg at ss,
N = 13, seed 4111, and the loop benches at tt meet their rows, so the row
is within reach. Before it goes into the cell, the loop benches at ss and
ff must run with it, in a whole sign-off run. Until then phase_margin
stays in ``signoff/pending`` as unmet, with the committed pump's 48.2
degrees at ff, N = 10, seed 4113.
