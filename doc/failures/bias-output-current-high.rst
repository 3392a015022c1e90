Output currents of the bias cell lie 4 to 6 % above nominal
===========================================================

What failed
-----------

The ``bias`` bench measures ``ibp`` at 8.37 uA at tt against 8 uA, with
``ibi`` and ``ibr`` high by the same ratio (schematic, currents into
diode-connected NMOS loads). Scaled by ``vdd/0.7`` and ``1/rscale``, the
excess is 4.6 % at tt, 5.7 % at ss and 4.3 % at ff.

Cause
-----

The core device ``Np0`` works with 0.25 V across it, because ``Rref`` returns
its drain to 0.45 V, while the outputs see about 0.38 V above their diode
loads. The 42 nm mirrors have an intrinsic gain near 50 at 2 uA a fin, so the
difference in drain voltage moves the copied current by this amount. The
preset currents have the opposite error on ``vpre_hi`` (0.22 V across
``Nph``) and a larger one on ``vpre_lo``, so the preset step comes out 2.8 %
high at tt.

Fix
---

None is applied. The gain calibration cancels a fixed ratio between the pump
unit and ``Iref*Rrep``, and that ratio moves by only 1.2 % across the three
corners (1.017 at tt, 1.025 at ss, 1.012 at ff), which lies inside the 5 %
given to pump and mirror errors. A cascode on the outputs would remove the
error, but it costs about 0.1 V of the output headroom at ss.
