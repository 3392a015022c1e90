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

Figures from the CI run of `signoff run signoff/puttick.toml` on commit
d6bd5eb, on the schematic netlists, worst over the tt, ss and ff corners
unless a corner is named. The `osc` rows also run at -40, 25 and 125 C at each
corner. In that run the osc bench stopped at ff 25 C and tt -40 C on a
singular matrix that gmin stepping had recovered (design failure "Oscillator
bench stopped by a recovered singular matrix"). After the fix, those two
points were run with `benches/osc.py --corner ff --temp 25` and `--corner tt
--temp -40`, and their figures are inside the worst values below.

| Row | Limit | Worst | Where | Run | Source |
|---|---|---|---|---|---|
| range_low: lowest frequency reached | at most 2.5 GHz | 2.122 GHz | ff, 125 C | osc | transistors: ring, regulator, converter, bias |
| range_high: highest frequency reached | at least 4.5 GHz | 5.681 GHz | ss, 125 C | osc | transistors: ring, regulator, converter, bias |
| band_overlap: smallest overlap of adjacent bands | at least 10 % | 82.8 % | ss, 125 C | osc | transistors: ring, regulator, converter, bias |
| ring_start: start from the latched state, supply ramped | at most 5 ns | 0.96 ns | ss, 125 C | osc | transistors |
| ring_latch: start from the latched state, supply held | at most 5 ns | 0.20 ns | ss, 25 C | osc | transistors |
| lock_typical: phase error over the last 10 reference cycles | at most 60 ps | 27.1 ps | tt | settle | transistors, ring and dividers fitted |
| lock_corners: the same at every corner | at most 60 ps | 27.8 ps | ss (tt 27.1, ff 5.0) | settle | transistors, ring and dividers fitted |
| settle_start: phase error at the first feedback edge | at least 200 ps | 510 ps | ff (tt 537, ss 564) | settle | transistors, ring and dividers fitted |
| inlock_count: cycles per feedback cycle minus N | at most 0 | 0 | all | inlock | transistors |
| inlock_correction_up: vi moved by a late edge | at least 0.1 mV | 0.200 mV | ss | inlock | transistors |
| inlock_correction_down: vi moved by an early edge | at least 0.1 mV | 0.178 mV | tt | inlock | transistors |
| ref_spur: reference spur at 4.0 GHz | at most -35 dBc | -49.0 dBc | ff | inlock | transistors |
| power: supply power at 4.0 GHz | at most 14 mW (stretch 8) | 1.90 mW | tt | inlock | transistors |
| static_phase: worst of 20 mismatch seeds | at most 60 ps | 25.3 ps | ss (tt 22.0, ff 21.8) | pfdcp | transistors: detector, pumps, filter, bias |
| prescaler_ratio | 8 | 8 | all | presc | transistors |
| presc_recover: input cycles to leave the worst invalid state | at most 8 | 5 | all | presc | transistors |
| divider_ratios: ratios 10 to 18 missed | at most 0 | 0 | all | div | transistors |
| div_runts: runts on fb over the release sweep | at most 0 | 0 | all | div | transistors |
| regulator_bandwidth | at least 80 MHz | 133 MHz | ss | reg | transistors |
| psr_stretch: supply rejection at 10 MHz, through the bias cell's vcm | at least 20 dB | 31.8 dB | ss | reg | transistors |
| pfd_inphase: wrong inphase readings | at most 0 | 0 | all | pfd | transistors |
| pfd_reset_up / pfd_reset_down: pump gate with rst held | at most 35 mV | 0.056 mV | ss | pfd | transistors |
| bandwidth_low: closed-loop bandwidth after calibration, least | at least 5.6 MHz | 6.59 MHz (not yet at ss, ff) | tt | model | model from the corner's block runs, worst of N = 10..18 and 20 seeds |
| bandwidth_high: the same, greatest | at most 10.4 MHz | 9.78 MHz (not yet at ss, ff) | tt | model | same |
| phase_margin: least | at least 50 deg | 55.8 deg (not yet at ss, ff) | tt | model | same |
| cold_start: reset release to lock, worst N | at most 3 us | 2.43 us (not yet at ss, ff) | tt | model | RTL under cocotb around the z-domain model with the corner's parameters |
| monitor: monitor reading against the ring | at most 0.5 % | 0.039 % (not yet at ss, ff) | tt | model | RTL under cocotb against the corner's ring frequencies |
| model_phase_step: model against the loop | at most 20 % | 6.15 % (not yet at ss) | ff (tt 3.59) | agree | model against transistors, ring and dividers fitted |
| model_freq_step: the same, frequency step | at most 20 % | 14.1 % (not yet at ss) | ff (tt 7.83) | agree | same |
| selftest_drift: monitor windows to the flag | at most 2 | 0.59 | RTL | logic | logic on Icarus and Verilator around the z-domain model, plan numbers |
| selftest_quiet: false flags | at most 0 | 0 | RTL | logic | same |
| false_lock: lock raised while slipping or 1 ns off | at most 0 | 0 | RTL | logic | same |
| selftest_deadref: reference's last edge to the flag | at most 1000 ns | 71 ns | RTL | logic | same |
| cal_out_of_band: calibration to its failure code | at most 3 us | 1.86 us | RTL | logic | same |
| reset_test: outputs unknown after reset | at most 0 | 0 | RTL | logic | Icarus |

"Transistors" means the schematic netlists of the cells in ngspice 45 with the
kit's BSIM-CMG models. "Fitted" means that the ring and dividers were
behavioural models fitted at that corner to their own transistor runs,
because the whole loop on transistors would take over 30 minutes a corner
(Simulator speed, Consequences). "Model" means the loop model with every
parameter taken from block runs that the same bench made at that corner.
The rows that are not met, and every part not built yet, are listed in
`signoff/pending`, which CI prints.

The jitter row (at most 5 ps, 10 kHz to 100 MHz at 4.0 GHz, ss) has no
figure from CI yet, because the model bench stops at ss in its pump sweep
(design failure "Pump sweep without an operating point at ss"). The noise
model's own run at ss on the present cells, with the lock point of an earlier
model-bench run (`model/noise.py --corner ss --params`, 04:59 UTC; model, an
estimate from the ISF and `.noise`, never from a noiseless transient), gives:

| Source | Jitter (ps rms) | Share of the budget (ps) |
|---|---|---|
| Ring | 1.36 | 1.5 |
| Regulator | 3.73 | 1.0 |
| Loop resistor R1 | 1.18 | 1.0 with vcm |
| vcm | 1.88 | 1.0 with R1 |
| Pumps | 0.31 | 0.7 with the bias |
| Bias currents | 0.68 | 0.7 with the pumps |
| Reference path (an assumed floor, not simulated) | 0.36 | 0.5 |
| Total, in quadrature | 4.62 | 2.3 |

Plots: `doc/lock_transient.png` is the phase error and control voltages of
a `make lock` run at tt from the worst band landing (transistors, ring and
dividers fitted), made while the bias cell was still being changed, so its
figures differ slightly from the settle rows above. `doc/phase_noise.png` is
the phase noise by source of the noise model's run named in its title.
`doc/tuning_tt.png` is the tuning curve of every band at tt, 25 C, from
`make osc-plot` (osc bench, transistors), drawn before the loop was
re-centred.

Known weaknesses:

* At ff the bands do not reach 2.5 GHz at the calibration presets: band 0
  runs at 3.09 GHz at `vpre_lo` and 1.89 GHz at `vi` = 0.30 V, so calibration
  ends out of band at N = 10 and 11 there, although the loop could hold that
  frequency lower on `vi`. The ring's gain (15 to 25 GHz/V from `vreg`) makes
  each band span 50 % or more over the `vi` range, against the 14 % that the
  plan needs.
* The model and agree benches stop at ss in the pump sweep (design failure
  "Pump sweep without an operating point at ss").
* The regulator's own noise gives 3.7 ps of the 5 ps, and R1 with `vcm`
  2.2 ps. Lowering the ring's gain from `vreg` would lower every control-path
  source at once.
* From the worst band landing the loop settles in 440 to 610 ns (tt and ss),
  because the integral zero's time constant is about 180 to 240 ns. The tail
  is not shortened yet.
* The mirrors carry a few percent of sigma each, but the integral pump's
  a*Ip still spreads by about 24 % sigma at 62.5 nA a code unit, and Ip*R
  over the preset span by about 5 % (20-seed runs at tt).
* A whole CI run now takes 91 minutes on 8 cores, over the 60 that it should
  take. The spec group alone took 74 minutes in the run above, most of it in
  osc, settle, agree, inlock and model, and the faults 16 minutes.
* The pump DAC fault cannot be judged yet, because bandwidth_low has no
  figure at ss and ff. On the patched copy at tt the bandwidth fell to
  4.18 MHz against 6.59 MHz clean.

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
