A MOS capacitor cannot make the 10 kHz reference filter
=======================================================

What failed
-----------

The repair of the ``vcm`` noise needs a pole near 10 kHz ahead of the
common-mode driver. The first attempt placed about 16 pF of MOS gate on
``vd``, the tap of the 1 MOhm / 1.8 MOhm supply divider. The gate current of
the kit's NMOS at 0.45 V is 0.1 to 0.3 nA per 1000 fins at tt and 0.27 to
0.64 nA at ss 125 C (``nmos_rvt`` to ``nmos_slvt``, ``l=42n``, schematic
``.op``). The 260000 fins of such a capacitor draw 70 to 170 nA at ss, which
moves ``vd`` by 45 to 110 mV through the divider's 643 kOhm.

A gate of that size with drain, source and bulk tied to ``vss`` also stops
the DC solution. Whenever ngspice needs gmin stepping (the bias and pump
decks do), it reports a singular matrix at the device's internal drain or
thermal node, and the project's run wrapper takes that message as a failed
run. Ten devices of 26000 fins, or a PMOS gate, do the same.

Cause
-----

The offset is the gate current times the filter's resistance. For a given
pole that product is the leakage per farad times the time constant, 7 to
11 nA/pF times 16 us at ss, whatever the split between R and C. No node
filtered at 10 kHz can use the kit's gate as its capacitor.

Fix
---

``Cf`` is an ideal capacitor of 2 pF scaled by ``cscale``, like the loop
filter's, behind ``Rf`` (8 MOhm) from the V/R core's node ``x``, which the
core holds at ``vd`` at low impedance. The driver copies the filtered ``vf``
to ``vcm``. A metal capacitor takes this place in a layout.
