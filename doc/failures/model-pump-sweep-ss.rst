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

Cause
-----

The sweep started at code 1 from the operating point of code 16, taken as
``.nodeset``. At ss with DN held, the solver does not reach code 1 from
there, and it fails at the bias cell's divider node. Each half of the sweep
was then tried again from the same start, down to code 1 alone, which failed
the same way. A second fault hid the first one's repair for a while: the
bench's runs had let a singular matrix through where gmin stepping recovered
it, by a test that read the fatal messages of ``scripts/spice.py``, and when
singular matrices left that list the test never matched and every pump run
with a recovered step (tt and ff, DN held) failed.

Fix
---

Both sweeps now start at code 16, whose operating point the nominal run has
found, and run down to code 1 and up to code 31, each point from the one
before. The bench's runs ask ``spice.run`` to let through a singular matrix
that a completed stepping recovered, which is the same rule as before. With
both changes the model bench ran at ss (``signoff sim signoff/puttick.toml
model --corner ss``, schematic runs of every block): bandwidth 7.37 to
10.05 MHz, phase margin 54.9 degrees, jitter 4.72 ps, cold start 2.62 us,
monitor error 0.064 %. At tt the downward sweep with DN held still stops
once and is split into codes 16 to 9 and 8 to 1, which both solve.
