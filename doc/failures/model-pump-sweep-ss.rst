Pump sweep without an operating point at ss
===========================================

What failed
-----------

In the CI run of commit d6bd5eb the model and agree benches stopped at ss in
their pump sweep with DN held (``pumps_dn``). ngspice's gmin stepping, true
gmin stepping, source stepping and transient operating point all failed, the
node voltages went to NaN, and the run ended with "Timestep too small; trouble
with node xbias.vd". The same sweep solved at tt and ff, and at ss before the
``vcm`` driver became two-stage. With no parameters at ss, bandwidth_low,
bandwidth_high, phase_margin, jitter, cold_start, monitor, model_phase_step
and model_freq_step have no figure there.

What was tried
--------------

The failing deck was run again by hand (ngspice, outside the benches):

* without the nodeset taken from the nominal solution: the same failure;
* with the shunt on every node at 1 GOhm in place of 1 TOhm: it solved at ss,
  but model bench runs at tt and ss with that shunt in the pump sweeps then
  failed in calibration (at tt a lock voltage outside its band's table, at ss
  calibration out of band at N = 18). A 1 GOhm shunt on the node behind the
  bias cell's 8 MOhm filter resistor would move ``vcm`` by about 4 mV, which
  is the likely cause, but the presets of those runs were not compared;
* with no shunt: it solved at ss, but the same sweep at tt and ff then
  failed with NaN.

Fix
---

None yet. The cause is not found. The next step is a pump sweep that holds
the bias filter's node (``vf``) at its solution from a run of the bias cell
alone, so that no shunt is needed behind the 8 MOhm resistor.
