vi was released far from a low preset tap
=========================================

What failed
-----------

The sequencer counted at ``vpre_lo``, then at ``vpre_hi``, and held ``vi`` at
``vpre_hi`` while it computed the tap, so a low tap was a step of up to two
spans. At ss and 125 C, ``vi`` stepped from ``vpre_hi`` (0.4441 V) to tap 0
(0.3313 V) was still 13.5 mV high at the release, 130 ns after the select
(``tap_step`` block bench, bias and lpf cells on transistors). Half a tap step
there is 3.49 mV. Even counted in the other order, the one-span step from
``vpre_lo`` to tap 0 was 7.2 mV short at the release on the same cells.

Cause
-----

``Ci`` charged through 15.5 kOhm at ss. An operating point with ``vi`` held
19 mV above tap 0 gave the parts: 5.4 kOhm of string between tap 0 and
``vcm`` (twelve 375 Ohm steps, scaled), 1.3 kOhm in each of the three 16-fin
tree switches, 0.65 kOhm in the fourth, 3.5 kOhm in the 8-fin lvt tap switch,
which passes 0.34 V, and 2.1 kOhm in the preset switch. The time constant on
``Ci`` was 61 ns. The drop across the string is the kick that ``Ci``'s charge
gives the tap itself.

Fix
---

The sequencer now counts at ``vpre_hi`` first and holds ``vpre_lo`` while it
computes the tap, so no step exceeds one span. The string runs at 40 uA
through 187.5 Ohm steps, which keeps the tap step and halves the string's
part (2.7 kOhm to tap 0 at ss) for 20 uA more supply current (14 uW at tt).
The low-tap tree has 32 fins a switch and 64 in the fourth, the tap switch is
a 16-fin slvt device and the preset switch has 16 fins. Tap 0 now settles
through 7.6 kOhm at ss, and the error at the release is -0.89 mV at ss, -0.06
mV at tt and under 0.01 mV at ff for tap 0, and at most 0.52 mV for the other
taps. The release stays 32 cycles after the select. The loop model now
follows the settling that its own corner's run measures from ``vpre_lo`` to
each tap that calibration picks, in place of one preset resistance taken at ss.
