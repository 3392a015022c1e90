Integral pump dumped charge at zero phase error
===============================================

What failed
-----------
In the in-lock testbench with fb from a source at zero phase error (bias,
pfd, cp_prop, cp_int, lpf and reg as transistors, tt, code 8), vi fell by
42 to 61 uV on every reference cycle, which is 72 to 103 aC on Ci. A 60 ps
pulse at a*Ip = 0.5 uA carries 30 aC, and 87 aC corresponds to about 170 ps
of static phase error, where the specification allows 60 ps.

Cause
-----
There were two parts, found with probes inside the pump.

The testbench takes its starting state from an operating point in which vi
and vx float (vi 0.212 V, vx 0.247 V) and then sets only vi and vx to the
lock value in its ``.ic``. The pump's own nodes stay at the 0.25 V state, so
the transient begins with dum at 0.252 V and the replica node at 0.255 V,
about 0.19 V below vx. The dummy follower (250 nA tail, 100 fF on dum) slews
at 2.5 mV/ns, and dum was still 0.12 V below vx at 17 ns. Each time
the pumps steer to vx, sup and sdn swing from the dummy's level to the level
of vx, and their charge is drawn from vx. While both pumps were on, vx fell
from 0.449 V to 0.411 V.

With the pump's nodes started at vx (operating point with vx tied to vi),
the pump still delivered +6.4 aC a cycle at code 8 (fast testbench with pfd,
cp_int and lpf as transistors and the ideal 2 uA bias, tt). Current probes in
series with the output switches gave +35.7 aC through the UP switch and
-29.3 aC through the DN switch on each cycle. The two-fin ``rvt`` switches
do not cancel. The PMOS switch turns on with about 0.46 V of gate drive and
the NMOS switch with about 0.31 V, so their channel charges differ. The
same testbench with an ideal current pump gave +0.03 aC a cycle, so the
filter's switches add nothing net.

Fix
---
The output switches, the dummy switches and their replica copies have one
fin, and the NMOS ones are ``lvt``, which brings the channel charge of the
two sides closer together. The dummy follower's tail is 1 uA, with four-fin
PMOS loads and 50 fF on dum, so dum slews at 20 mV/ns. Its input device
keeps four fins, because its gate capacitance hangs on vx, which floats
while hold is high. A sixteen-fin input pulled vx up by 0.14 V in the first
5 ns of a run.

Net charge into vi per cycle at zero phase error, from the fast testbench
with the pump's nodes started at vx (schematic, mean of the edges at 17 and
21 ns, still drifting by up to 0.1 aC a cycle):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Before (aC)
     - After (aC)
   * - tt
     - 4
     - +7.0
     - +3.6
   * - tt
     - 8
     - +6.4
     - +2.6
   * - tt
     - 16
     - +4.1
     - -0.2
   * - ss
     - 8
     - +6.6
     - +2.8
   * - ff
     - 8
     - +7.7
     - +2.5

The design target was +-2 aC (1.2 uV on 1.7 pF, about 4 ps of static phase
error at code 8), so only code 16 meets it. The
residual was not isolated. Before each edge dum sat 1 to 4 mV above vx, and
vx floated 1.3 to 3.3 mV above vi after the filter's switch opened, so sup
and sdn still move by a few millivolts when the pumps steer to vx.

The charge-per-pulse testbench (code 16) moved the other way. The net charge
for a 30 ps overlap at vout 0.3, 0.45 and 0.55 V rose from 0.4 to 2.5 aC to
2.7 to 4.5 aC at tt and from -0.3 to 3.6 aC to 2.5 to 6.1 aC at ff, and
stayed at 3 to 5 aC at ss. That testbench holds the output with a source, so
vx does not float there as it does behind the filter's switch.

The start state of the in-lock testbench was still wrong for the pumps. With
the new cell dum reaches vx within 13 ns, but the integral pump's replica
node slews at about 1.7 mV/ns through its Miller capacitor and was still
0.18 V below vx at 17 ns. The in-lock deck at tt and code 8 then gave +10.7
and +11.6 aC at the edges at 13 and 17 ns, against -87 and -72 aC before. An
operating point with vi held at its lock value and vx tied to vi, as used for
the table above, starts every pump node settled.

The loop decks now take their operating point with every node that the
transient starts at a set value (vi and vx in lock) held there through
1 kOhm, so the pumps' own nodes start settled. With that start and the new
cell, the inlock bench at tt found a static offset of -7.0 ps and a largest
phase error of 21.8 ps over its ten cycles (signoff sim, transistors).
