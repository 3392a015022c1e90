Supply current of the vcm driver after power-down
=================================================

What failed
-----------

The first cut of the two-stage ``vcm`` driver held the second stage off in
power-down with an NMOS from its input ``a2`` to ``vss``, gated by ``enb``.
In the bias bench at tt (``signoff sim signoff/puttick.toml bias --corner
tt``, schematic) the cell then drew 57.6 uA from ``vdd`` 150 ns after ``en``
fell (``off_na``), where the previous driver drew 0.83 uA. The ``.op`` of the
cell with ``en`` low showed only 0.38 uA, so the current came from a state
that lasts only while the decoupling holds its charge.

Cause
-----

``Cdec`` (100 pF) and ``Cf`` (2 pF behind 8 MOhm) hold ``vcm`` and ``vf`` near
0.44 V for microseconds after ``en`` falls, so both gates of the driver's pair
stay on while its tail is off. With ``a2`` pulled to ``vss``, current flows
from ``vdd`` through the diode load, into ``t2`` through one side of the pair,
and out to ``a2`` backwards through the other side. A PMOS that pulled the
loads' gate ``d2`` to ``vdd`` did not stop it, because the pair then drew the
same current through that device.

Fix
---

The pull-down on ``a2`` is gone. An 8-fin NMOS (``Nge``) gated by ``en`` sits
at the source of the second stage and opens it in power-down, while ``Npgv``
still pulls the output device's gate ``h`` to ``vdd``. In a 170 ns transient of
the cell alone at tt, ``en`` falling at 20 ns, the supply current at 169 ns is
0.32 uA. In normal operation ``Nge`` drops a few millivolts at 20 uA.
