# puttick

puttick is an integer-N clock generator IP for ASAP7 at 0.7 V. It multiplies a
250 MHz reference by N = 10 to 18 and covers 2.5 to 4.5 GHz, with 4.0 GHz
(N = 16) as its default. The loop is dual path: a glitch-latch phase-frequency
detector drives a proportional charge pump into a resistor and a small ripple
capacitor, and an integral pump at 1/32 of that current into an integrating
capacitor that series switches isolate between reference edges. A summing
regulator adds the two control voltages and supplies a banded four-stage
pseudo-differential ring. TSPC counters divide the ring's clock for the
detector and by 8 for the frequency monitor. SystemVerilog logic calibrates
the loop from power-on: it presets the control voltage, finds the band by
counting ring cycles, sets the pump code from two counts at preset control
voltages, closes the loop and raises lock, and then monitors the frequency and
the reference. The design is pre-layout, on the kit's predictive BSIM-CMG
models, and a loop model in Python predicts its bandwidth, margin, jitter and
cold start from the cells' own runs at each corner.

```
             +-----+ up,dn  +---------+  vp (R to vcm, Cp)     +-----+  vreg  +-----------+ ckp,ckn +-----+  ck
  ref ------>| pfd |------->| cp_prop |----------------------->|     |------->|   ring    |-------->| r2c |---+--> obuf --> clk_out
      fb +-->|     |------->| cp_int  |--[series sw]--+ vi (Ci) | reg |        | band[3:0] |         +-----+   |
         |   +-----+ hold   +---------+               +-------->|     |        +-----------+                   +--> presc /8 --> ck8
         |                                                      +-----+                                        |
         +------------------------------------ divn /N (TSPC) <----------------------------------------------+
  bias sets the pump and regulator currents, vcm and the calibration presets.
  The logic (clocks pclk, ref and ck8) takes ck8, q[3:0] and inphase, and drives band, icp, psel, preset, pfdrst and rstb.
```

## Results

Figures from one CI run of `signoff run signoff/puttick.toml` on the
schematic netlists (CI of commit b62de5e, 48 minutes on 8 cores; the CI run of the next code commit, 40 minutes, gave the same values.csv to the last digit), worst over the tt, ss and ff corners unless a
corner is named; the `osc` rows also run at -40, 25 and 125 C at each corner.

| Row | Limit | Worst | Where | Run | Source |
|---|---|---|---|---|---|
| range_low: lowest frequency reached | at most 2.5 GHz | 2.127 GHz | ff, 125 C | osc | transistors: ring, regulator, converter, bias |
| range_high: highest frequency reached | at least 4.5 GHz | 5.684 GHz | ss, 125 C | osc | transistors: ring, regulator, converter, bias |
| band_overlap: smallest overlap of adjacent bands | at least 10 % | 82.8 % | ss, 125 C | osc | transistors: ring, regulator, converter, bias |
| lock_typical: phase error over the last 10 reference cycles | at most 60 ps | 13.0 ps | tt | settle | transistors, ring and dividers fitted |
| lock_corners: the same at every corner | at most 60 ps | 34.2 ps | ff (tt 13.0, ss 11.8) | settle | transistors, ring and dividers fitted |
| settle_start: phase error at the first feedback edge | at least 200 ps | 530 ps | tt | settle | transistors, ring and dividers fitted |
| inlock_count: cycles per feedback cycle minus N | at most 0 | 0 | all | inlock | transistors |
| inlock_correction_up: vi moved by a late edge | at least 0.1 mV | 0.188 mV | tt | inlock | transistors |
| inlock_correction_down: vi moved by an early edge | at least 0.1 mV | 0.178 mV | tt | inlock | transistors |
| ref_spur: reference spur at 4.0 GHz | at most -35 dBc | -55.0 dBc | ff | inlock | transistors |
| power: supply power at 4.0 GHz | at most 14 mW (stretch 8) | 1.70 mW | tt | inlock | transistors |
| prescaler_ratio | 8 | 8 | all | presc | transistors |
| divider_ratios: ratios 10 to 18 missed | at most 0 | 0 | all | div | transistors |
| regulator_bandwidth | at least 80 MHz | 133 MHz | ss | reg | transistors |
| psr_stretch: supply rejection at 10 MHz | at least 20 dB | 37.4 dB | ss | reg | transistors |
| ring_start: start from the latched state, supply ramped | at most 5 ns | 0.96 ns | ss, 125 C | osc | transistors |
| ring_latch: start from the latched state, supply held | at most 5 ns | 0.20 ns | ss, 25 C | osc | transistors |
| presc_recover: input cycles to leave the worst invalid state | at most 8 | 5 | all | presc | transistors |
| pfd_inphase: wrong inphase readings | at most 0 | 0 | all | pfd | transistors |
| pfd_reset_up / pfd_reset_down: pump gate with rst held | at most 35 mV | 0.056 mV | ss | pfd | transistors |

Not met yet, because the parts that make them are not built yet: the loop's
bandwidth and phase margin, jitter, static phase error, cold start, the
monitor, the model's agreement with the transistors, the logic's rows and the
flow's rows. `signoff/pending` lists each with its reason.

Every figure above comes from a run that CI makes, `signoff run
signoff/puttick.toml`, at the corner named. "Transistors" means the
schematic netlists of the cells in ngspice 45 with the kit's BSIM-CMG models;
"fitted" means that the ring and dividers were behavioural models fitted at
that corner to their own transistor runs, because the whole loop on
transistors would take over 30 minutes a corner (doc/simulator_speed.rst). The rows
that are not met yet, and every part not built yet, are listed in
`signoff/pending`, which CI prints.

Plots: `doc/lock_transient.png` is the phase error and control voltages of
the settle bench at tt in that CI run (transistors, ring and dividers fitted),
drawn by `scripts/plot_lock.py`; `doc/tuning_tt.png` is the tuning curve of
every band at tt, 25 C, from `make osc-plot` (osc bench, transistors: ring,
regulator, converter and bias).

Known weaknesses, read from the same run:

* Each band spans 50 % or more of its frequency over the integral path's
  range (0.3 to 0.55 V), against the 14 % that the plan needs, because Kv at
  4 GHz is 15 to 25 GHz/V (osc, every corner and temperature), near the 5*f
  per volt of a regulated ring. Band steps are 4.4 to 10.5 %. So the
  oscillator reaches 0.77 to 8.65 GHz over all bands and corners, and noise
  on `vi` moves the frequency more than a narrower band would let it; the
  noise model will weigh this.
* At ff the loop overshoots after the frequency settles: from 654 ps late the
  phase error swings to about 170 ps early and decays with a time constant of
  about 100 ns, so its last 10 cycles still read 34 ps at 320 ns.
* The fitted loop stalls on the time step at ff with a 5 ps step and is run
  again at 3 ps (doc/failures/loop-timestep-stall.rst); the cause is not found.

## Using it

These commands cover most work:

```
make test     # the tests of the measurement code, the model and the logic's arithmetic
make lock     # the closed loop at tt with its progress, and doc/lock_transient.png
make logic    # the logic's cocotb testbenches on Icarus and Verilator
make noise    # the jitter by source at ss, and doc/phase_noise.png
```

Each builds a Python environment under `build/venv` first, with the packages
pinned in `requirements.txt` (numpy, matplotlib, pytest, scipy, control and
cocotb). ngspice 45 with OSDI, Icarus Verilog, Verilator and the ASAP7 kit
under `$PDK_ROOT` must be installed. `make lock` runs the settle bench outside
the sign-off tool, so each calibration step and every 40 ns of the loop print
as they finish. It took 37 minutes at tt on a loaded host, of which the loop
itself took 33. `make noise` takes about 3 minutes with two ngspice runs at a
time.

`make signoff` runs the whole sign-off. It needs `signoff`, the sign-off tool
installed on the build hosts, which runs every bench at the tt, ss and ff
corners and holds each figure to the specification's limits. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
stands in `signoff/pending`. To run one bench at one corner while you work,
use `signoff sim signoff/puttick.toml BENCH --corner tt`. A loop bench keeps
two ngspice runs going at once, and `PUTTICK_JOBS=1` makes it keep one.

Other targets: `make tables` builds the gm/ID and inverter-delay tables that
every device is sized from, `make speed` measures the simulator's cost on the
ring, and `make osc-plot` draws the tuning curves at tt.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One block a file, and `pll.sp`, which joins them |
| `benches/` | ngspice decks and the scripts that run the command benches |
| `rtl/` | The logic in SystemVerilog |
| `tb/` | cocotb testbenches of the logic, and the runners that the model bench calls |
| `model/` | The sequencer's arithmetic, the loop model, the z-domain model and the noise model |
| `scripts/` | Device tables, ngspice runs, waveform measurements, fits, plots |
| `signoff/` | The specification's limits (a locked copy), `puttick.toml` and `pending` |
| `tests/` | pytest for the measurement code and the models, and the deliberate test bugs in `tests/faults/` |
| `doc/` | Design review, block and model notes, design failures, plots |
