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
  bias sets the pump and regulator currents, vcm and the calibration presets, with eight preset taps.
  The logic (clocks pclk, ref and ck8) takes ck8, q[3:0] and inphase, and drives band, icp, psel, ptap, preset, pfdrst and rstb.
```

## Results

Figures from a whole run of `signoff run signoff/puttick.toml` on commit
3cc7b84 (`.ci/run` on a clean clone), on the schematic netlists, worst over
the tt, ss and ff corners unless a corner is named. The `osc` rows also run
at -40, 25 and 125 C at each corner. Against the run of e94a485 that this
table held before, the model's tuning runs now run each vi's bands in two
halves: the greatest bandwidth moved from 10.01 to 10.07 MHz at ss, the
jitter from 4.71 to 4.72 ps, agree at ss from 6.26 and 6.93 to 6.06 and
6.71 % and at tt from 4.03 and 8.33 to 4.02 and 8.35 %, the cold start at tt
from 2.43 to 2.44 us and the monitor at tt from 0.035 to 0.033 %. Every other
figure of the table is as it was, compared row by row; static_phase, which
the run of e94a485 lacked, gives the figures of the CI run of d6bd5eb.

| Row | Limit | Worst | Where | Run | Source |
|---|---|---|---|---|---|
| range_low: lowest frequency reached | at most 2.5 GHz | 2.122 GHz | ff, 125 C | osc | transistors: ring, regulator, converter, bias |
| range_high: highest frequency reached | at least 4.5 GHz | 5.681 GHz | ss, 125 C | osc | transistors: ring, regulator, converter, bias |
| band_overlap: smallest overlap of adjacent bands | at least 10 % | 82.8 % | ss, 125 C | osc | transistors: ring, regulator, converter, bias |
| ring_start: start from the latched state, supply ramped | at most 5 ns | 0.96 ns | ss, 125 C | osc | transistors |
| ring_latch: start from the latched state, supply held | at most 5 ns | 0.20 ns | ss, 25 C | osc | transistors |
| lock_typical: phase error over the last 10 reference cycles | at most 60 ps | 27.1 ps | tt | settle | transistors, ring, converter and dividers fitted |
| lock_corners: the same at every corner | at most 60 ps | 34.8 ps | ss (tt 27.1, ff 4.0) | settle | transistors, ring, converter and dividers fitted |
| settle_start: phase error at the first feedback edge | at least 200 ps | 512 ps | ff (tt 536, ss 562) | settle | transistors, ring, converter and dividers fitted |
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
| bandwidth_low: closed-loop bandwidth after calibration, least | at least 5.6 MHz | 5.99 MHz | ff (tt 6.56, ss 7.39) | model | model from the corner's block runs, worst of N = 10..18 and 20 seeds |
| bandwidth_high: the same, greatest | at most 10.4 MHz | 10.07 MHz | ss (tt 9.80, ff 9.92) | model | same |
| phase_margin: least | at least 50 deg | 47.6 deg, **missed** | ff (tt 55.8, ss 54.9) | model | same |
| jitter: 10 kHz to 100 MHz at 4.0 GHz | at most 5 ps | 4.72 ps | ss | model | model, ISF and `.noise` of the corner's cells |
| cold_start: reset release to lock, worst N | at most 3 us | 2.92 us | ff, N = 10 (tt 2.44, ss 2.62) | model | RTL under cocotb around the z-domain model with the corner's parameters |
| monitor: monitor reading against the ring | at most 0.5 % | 0.047 % | ss (tt 0.033, ff 0.033) | model | RTL under cocotb against the corner's ring frequencies |
| model_phase_step: model against the loop | at most 20 % | 7.97 % | ff (tt 4.02, ss 6.06) | agree | model against transistors, ring, converter and dividers fitted |
| model_freq_step: the same, frequency step | at most 20 % | 11.4 % | ff (tt 8.35, ss 6.71) | agree | same |
| selftest_drift: monitor windows to the flag | at most 2 | 0.59 | RTL | logic | logic on Icarus and Verilator around the z-domain model, plan numbers |
| selftest_quiet: false flags | at most 0 | 0 | RTL | logic | same |
| false_lock: lock raised while slipping or 1 ns off | at most 0 | 0 | RTL | logic | same |
| selftest_deadref: reference's last edge to the flag | at most 1000 ns | 71 ns | RTL | logic | same |
| cal_out_of_band: calibration to its failure code | at most 3 us | 1.86 us | RTL | logic | same |
| reset_test: outputs unknown after reset | at most 0 | 0 | RTL | logic | Icarus |

"Transistors" means the schematic netlists of the cells in ngspice 45 with the
kit's BSIM-CMG models. "Fitted" means that the ring, its converter and the
dividers were behavioural models in the phase domain, fitted at that corner
to their own transistor runs, because the whole loop on transistors would
take over 30 minutes a corner (Simulator speed, Consequences and Fitted
models in the phase domain). "Model" means the loop model with every
parameter taken from block runs that the same bench made at that corner.
The rows that are not met, and every part not built yet, are listed in
`signoff/pending`, which CI prints.

The jitter by source at ss, from the same model bench run (`signoff sim
signoff/puttick.toml model --corner ss`; model, an estimate from the ISF and
`.noise`, never from a noiseless transient), is:

| Source | Jitter (ps rms) | Share of the budget (ps) |
|---|---|---|
| Ring | 1.38 | 1.5 |
| Regulator | 3.78 | 1.0 |
| Loop resistor R1 | 1.23 | 1.0 with vcm |
| vcm | 1.98 | 1.0 with R1 |
| Pumps | 0.25 | 0.7 with the bias |
| Bias currents | 0.71 | 0.7 with the pumps |
| Reference path (an assumed floor, not simulated) | 0.29 | 0.5 |
| Total, in quadrature | 4.71 | 2.3 |

Plots: `doc/lock_transient.png` is the phase error and control voltages of
a `make lock` run at tt from the worst band landing (transistors, ring and
dividers fitted), made while the bias cell was still being changed, so its
figures differ slightly from the settle rows above. `doc/phase_noise.png` is
the phase noise by source of the noise model's run named in its title.
`doc/tuning_tt.png` is the tuning curve of every band at tt, 25 C, from
`make osc-plot` (osc bench, transistors), drawn before the loop was
re-centred.

Known weaknesses:

* At ff and -40 C the bands run so fast at the calibration presets that
  band 0 reaches 2.5 GHz only about 60 mV below `vpre_lo`. Band 0 and
  band 15 therefore keep a target up to 1.5 preset spans beyond their counts,
  and at ff N = 10 locks at `vi` = 0.372 V, with the slowest cold start of
  every corner (2.92 us against 3 us), because `vi` still starts from
  `vpre_mid`. `vcm` follows the supply (0.64 of `vdd`), which adds 25 mV at
  ff and takes 28 mV at ss.
* The integral pump's share of the proportional current spreads from 0.014
  to 0.063 over the 20 mismatch seeds at ff (0.031 nominal), because every
  mirror of `cp_int` runs in weak inversion. At the seed with twice the share
  the phase margin falls to 47.6 degrees at ff, N = 10 (whole run of
  e94a485). Stacked mirrors with a hold on the switch nodes brought the
  least margin to 58.0 degrees at ff and 61.5 at tt in the model bench, but
  their pump sweep at ss stops and the loop benches were not run with them,
  so they are not in the cell yet (design failure "Integral pump current
  mismatch").
* The regulator's own noise gives 3.8 ps of the 4.7 ps, and R1 with `vcm`
  2.3 ps. Lowering the ring's gain from `vreg` would lower every control-path
  source at once.
* From the worst band landing the loop settles in 254 to 598 ns (ff and ss,
  434 at tt, whole run of e94a485), because the integral zero's time constant
  is about 180 to 240 ns. The tail is not shortened yet.
* In the lpf bench at ss, `vi` takes 136 ns to come within 1 mV of a new
  preset, against the 128 ns that the sequencer waits before a gain count,
  and the switches leak up to 4.2 nA into `vi` at 125 C (corner crossings).
* The passive crossings of the deck benches (R and C at +-20 %) run only
  by hand, because `signoff sim` refuses `--at rscale` for a deck that does
  not name it (corner crossings).
* A whole run takes longer than the 60 minutes that it should: 82 minutes on
  3cc7b84 (72 for the spec checks, 10 for the faults), against 107 in CI's
  run of aa9fe84, because the benches' work alone fills the 8 cores for about
  56 minutes (design failure "Sign-off run over CI's time"). Every ngspice
  run takes one of eight machine-wide slots by its bench's priority, settle's
  loop first. The host's own speed moves the time too: a run of d3df782 at
  about half that speed stopped the model bench at ss at its former 40-minute
  time-out.

## Using it

These commands cover most work:

```
make test     # the tests of the measurement code, the model and the logic's arithmetic
make lock     # the closed loop at tt with its progress, and doc/lock_transient.png
make logic    # the logic's cocotb testbenches on Icarus and Verilator
make noise    # the jitter by source at ss, and doc/phase_noise.png
make crossings  # each block's shortest bench at the corner crossings (about 45 minutes)
```

Each builds a Python environment under `build/venv` first, with the packages
pinned in `requirements.txt` (numpy, matplotlib, pytest, scipy, control and
cocotb). ngspice 45 with OSDI, Icarus Verilog, Verilator and the ASAP7 kit
under `$PDK_ROOT` must be installed. `make lock` runs the settle bench outside
the sign-off tool, so each calibration step and every 40 ns of the loop print
as they finish. It took 37 minutes at tt on a loaded host with the earlier
fitted models, which drove the converter at the ring's frequency, of which
the loop itself took 33. `make noise` takes about 3 minutes with two ngspice runs at a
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
ring, `make blocks` runs the block benches of r2c, obuf, bias, lpf, cp and
the regulator's load step (`reg_step`) at every corner through `benches/blocks.toml` (no row reads them, so the
sign-off run leaves them out), and `make osc-plot` draws the tuning curves at
tt. Only that target
runs the osc bench at `vi` = `vcm` as well, for the band steps, the gain at
4 GHz and the curves; CI's osc runs need the ends of `vi` alone.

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
