Preset settling of vi is slower than the gain calibration's settling wait
=========================================================================

What failed
-----------

The gain calibration switches ``vi`` from ``vpre_lo`` to ``vpre_hi`` and starts
its count 8 reference cycles (32 ns) later. In the ``lpf`` bench, which drives
the presets from the ``bias`` cell through the schematic of the preset tree,
``vi`` takes 55 ns at tt and 99 ns at ss to come within 1 mV of ``vpre_hi``
after that step (figures ``settle_hi_ns``, schematic, both cells as
transistors). At 32 ns after the switch ``vi`` is still 5.4 mV short of the preset at tt
and 14.5 mV short at ss, against a step of 60 mV. The first cut,
with 4-fin switches in the tree, took 84 ns at tt.

Every preset still settles within the 0.2 us that the filter must meet (worst
case 191 ns at ss, from 0 V to ``vpre_lo``).

Cause
-----

``Ci`` charges through the replica resistor of the preset (3 kOhm scaled) and
three switches in series, about 12 kOhm at tt and more at ss, so the time
constant is 20 to 25 ns. The replica resistor cannot be made smaller without
raising the reference current, because the preset step is ``Iref*Rrep``.

Fix
---

The switches were doubled to 8 fins, which took the lo-to-hi settling from
84 ns to 55 ns at tt. The remaining gap must be closed in the sequencer, with
16 settling cycles (64 ns) before each calibration count, or by halving
``Rrep`` and doubling the reference current (about 15 uW more). Neither is
applied yet, so the calibration's settling wait is still open.

With the filter re-centred for the measured Kv (``Ci`` 3.4 pF, replicas of
1.5 kOhm), the same bench at tt gives 89.5 ns from ``vpre_lo`` to
``vpre_hi`` (was 55 ns) and 182 ns from 0 V to ``vpre_lo`` (was 107 ns).
The halved replica resistors do not make up for the doubled ``Ci``, because
the three switches dominate. The sequencer's settling wait before each
calibration count must therefore cover about 90 ns at tt and, scaling the
first figures, about 160 ns at ss.
