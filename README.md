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
  bias sets the pump and regulator currents, vcm and the calibration presets, with sixteen preset taps from one preset span below vpre_lo up to vpre_hi.
  The logic (clocks pclk, ref and ck8) takes ck8, q[3:0] and inphase, and drives band, icp, psel, ptap, preset, pfdrst and rstb.
```

## Results

Figures from the whole run of `signoff run signoff/puttick.toml` on commit
e475275 (`.ci/run` on a clean clone with an empty HOME, 22:33 to 00:10 UTC
on 22 and 23 December 2026, 97 minutes, ending SIGNOFF OPEN), on the
schematic netlists, worst over the tt, ss and ff corners unless a corner is
named. The `osc` rows also run at -40, 25 and 125 C at each corner.

| Row | Limit | Worst | Where | Run | Source |
|---|---|---|---|---|---|
| range_low: lowest frequency reached | at most 2.5 GHz | 2.122 GHz | ff, 125 C | osc | transistors: ring, regulator, converter, bias |
| range_high: highest frequency reached | at least 4.5 GHz | 5.681 GHz | ss, 125 C | osc | transistors: ring, regulator, converter, bias |
| band_overlap: smallest overlap of adjacent bands | at least 10 % | 82.8 % | ss, 125 C | osc | transistors: ring, regulator, converter, bias |
| ring_start: start from the latched state, supply ramped | at most 5 ns | 0.96 ns | ss, 125 C | osc | transistors |
| ring_latch: start from the latched state, supply held | at most 5 ns | 0.20 ns | ss, 25 C | osc | transistors |
| lock_typical: phase error over the last 10 reference cycles | at most 60 ps | 25.5 ps | tt | settle | transistors, ring, converter and dividers fitted |
| lock_corners: the same at every corner | at most 60 ps | 28.4 ps | ss (tt 25.5, ff 5.2) | settle | transistors, ring, converter and dividers fitted |
| settle_start: phase error at the first feedback edge | at least 200 ps | 388 ps | ss (tt 398, ff 419) | settle | transistors, ring, converter and dividers fitted |
| inlock_count: cycles per feedback cycle minus N | at most 0 | 0 | all | inlock | transistors |
| inlock_correction_up: vi moved by a late edge | at least 0.1 mV | 0.200 mV | ss (tt 0.228, ff 0.303) | inlock | transistors |
| inlock_correction_down: vi moved by an early edge | at least 0.1 mV | 0.183 mV | tt (ss 0.186, ff 0.246) | inlock | transistors |
| ref_spur: reference spur at 4.0 GHz | at most -35 dBc | -49.2 dBc | ss (tt -54.6, ff -51.9) | inlock | transistors |
| power: supply power at 4.0 GHz | at most 14 mW (stretch 8) | 1.91 mW | tt | inlock | transistors |
| static_phase: worst of 20 mismatch seeds | at most 60 ps | 25.3 ps | ss (tt 22.0, ff 21.8) | pfdcp | transistors: detector, pumps, filter, bias |
| prescaler_ratio | 8 | 8 | all | presc | transistors |
| presc_recover: input cycles to leave the worst invalid state | at most 8 | 5 | all | presc | transistors |
| divider_ratios: ratios 10 to 18 missed | at most 0 | 0 | all | div | transistors |
| div_runts: runts on fb over the release sweep | at most 0 | 0 | all | div | transistors |
| regulator_bandwidth, loaded by the corner's own band-8 ring | at least 80 MHz | 187 MHz | ss (tt 384, ff 715) | reg | transistors |
| psr_stretch: supply rejection at 10 MHz, through the bias cell's vcm | at least 20 dB | 31.7 dB | ss (tt 35.9, ff 38.9) | reg | transistors |
| pfd_inphase: wrong inphase readings | at most 0 | 0 | all | pfd | transistors |
| pfd_reset_up / pfd_reset_down: pump gate with rst held | at most 35 mV | 0.056 mV | ss | pfd | transistors |
| bandwidth_low: closed-loop bandwidth after calibration, least | at least 5.6 MHz | 6.09 MHz | ff, N = 10 (tt 6.55, ss 7.31) | model | model from the corner's block runs, worst of N = 10..18 and 20 seeds, and of the parameters about vpre_mid and at the lock point (Kv there from the ring alone) |
| bandwidth_high: the same, greatest | at most 10.4 MHz | 10.22 MHz | ff, N = 18 (tt 10.08, ss 10.18) | model | same |
| phase_margin: least | at least 50 deg | 48.2 deg, **missed** | ff, N = 10 (51.5 at its lock point; tt 55.8, ss 54.8) | model | same |
| jitter: 10 kHz to 100 MHz at 4.0 GHz | at most 5 ps | 4.93 ps | ss, seed of least bandwidth (nominal 4.74) | model | model, ISF and `.noise` of the corner's cells |
| cold_start: reset release to lock, worst N and seed | at most 3 us | 2.72 us | ff, N = 10, seed 4110 (tt 2.46, ss 2.54) | model | RTL under cocotb around the z-domain model with the corner's parameters |
| monitor: monitor reading against the ring | at most 0.5 % | 0.053 % | ss (tt 0.038, ff 0.042) | model | RTL under cocotb against the corner's ring frequencies |
| model_phase_step: worse model against the loop | at most 20 % | 8.18 % | ff (tt 6.09, ss 5.45) | agree | z-domain model and L(s) against transistors, ring, converter and dividers fitted |
| model_freq_step: the same, frequency step | at most 20 % | 18.8 % | ff, L(s) (z-domain 11.3; tt 9.92, ss 10.36) | agree | same |
| selftest_drift: monitor windows to the flag | at most 2 | 0.59 | RTL | logic | logic on Icarus and Verilator around the z-domain model, plan numbers |
| selftest_quiet: false flags | at most 0 | 0 | RTL | logic | same |
| false_lock: lock raised while slipping or 1 ns off | at most 0 | 0 | RTL | logic | same |
| selftest_deadref: reference's last edge to the flag | at most 1000 ns | 71 ns | RTL | logic | same |
| cal_out_of_band: calibration to its failure code | at most 3 us | 1.86 us | RTL | logic | same |
| reset_test: outputs unknown after reset | at most 0 | 0 | RTL | logic | Icarus |
| seq_restart: restarts and reference stops in every state of seq | at most 0 | 0 | RTL | logic | same as the logic rows |

"Transistors" means the schematic netlists of the cells in ngspice 45 with the
kit's BSIM-CMG models. "Fitted" means that the ring, its converter and the
dividers were behavioural models in the phase domain, fitted at that corner
to their own transistor runs, because the whole loop on transistors would
take over 30 minutes a corner (Simulator speed, Consequences and Fitted
models in the phase domain). "Model" means the loop model with every
parameter taken from block runs that the same bench made at that corner.
The rows that are not met, and every part not built yet, are listed in
`signoff/pending`, which CI prints.

The jitter by source at ss, from the same whole run's model bench at ss
(model, an estimate from the ISF and `.noise`, never from a noiseless
transient), at N = 16 and mismatch seed 4120, the seed of least bandwidth there, which the row
reads because it is worse than the nominal parts' 4.74 ps, is:

| Source | Jitter (ps rms) | Share of the budget (ps) |
|---|---|---|
| Ring | 1.43 | 1.5 |
| Regulator | 3.91 | 1.0 |
| Loop resistor R1 | 1.29 | 1.0 with vcm |
| vcm | 2.10 | 1.0 with R1 |
| Pumps | 0.25 | 0.7 with the bias |
| Bias currents | 0.75 | 0.7 with the pumps |
| Detector | 0.39 | 0.5 for the reference path |
| Converter, output buffer and divider | 0.05, 0.03 and 0.04 | the same |
| Reference, a stated -140 dBc/Hz at 250 MHz (not simulated) | 0.27 | the same |
| Total, in quadrature | 4.93 | 2.3 |

Plots: `doc/lock_transient.png` is the phase error and control voltages of
a `make lock` run at tt from the worst release that the preset tap leaves
(transistors, ring and dividers fitted; the settle bench's start and figures
of the whole run's tt settle row). `doc/phase_noise.png` is
the phase noise by source of the noise model's run named in its title.
`doc/tuning_tt.png` is the tuning curve of every band at tt, 25 C, from
`make osc-plot` (osc bench, transistors), drawn before the loop was
re-centred.

Known weaknesses:

* At ff and -40 C the bands run so fast at the calibration presets that
  band 0 reaches 2.5 GHz only about 60 mV below `vpre_lo`. Band 0 and
  band 15 therefore keep a target up to 1.5 preset spans beyond their counts,
  and at ff N = 10 locks at `vi` = 0.372 V. The preset taps therefore
  continue one span below `vpre_lo`.
  `vcm` follows the supply (0.64 of `vdd`), which adds 25 mV at ff and takes
  28 mV at ss.
* The integral pump's share of the proportional current spreads from 0.014
  to 0.063 over the 20 mismatch seeds at ff (0.031 nominal), because every
  mirror of `cp_int` runs in weak inversion. At the seed with twice the share
  the phase margin falls to 48.2 degrees at ff, N = 10, about `vpre_mid`,
  and to 51.5 degrees with the regulator, the pumps and `Kv` measured at that
  lock point (whole run of e475275); the row reads the worse. Stacked mirrors with a hold on the switch nodes brought the
  least margin to 58.0 degrees at ff and 61.5 at tt in the model bench, but
  their pump sweep at ss stops and the loop benches were not run with them,
  so they are not in the cell yet (design failure "Integral pump current
  mismatch").
* The regulator's own noise gives 3.9 ps of the 4.9 ps, and R1 with `vcm`
  2.5 ps. Lowering the ring's gain from `vreg` would lower every control-path
  source at once.
* `vi` is preset to one of sixteen taps, so the loop starts up to half a tap
  step (about 1 % of frequency) from its lock point by the counts. A target
  more than a span below `vpre_lo` takes tap 0, and the integral path still
  moves `vi` the rest of the way.
* In the lpf bench at ss, `vi` takes 136 ns to come within 1 mV of a new
  preset, against the 128 ns that the sequencer waits before a gain count
  and before release from the tap, and the switches leak up to 4.2 nA into
  `vi` at 125 C (corner crossings).
* A band's switched-off loads keep the charge of their last switching, so a
  band runs up to 3 % faster or slower at one `vreg` depending on its history
  (design failure "Band frequency follows the charge of its switched-off
  loads"). `Kv` at the judged lock points comes from a run of the ring alone,
  but the tuning table and calibration's counts carry that spread. A hand run
  with 300 kOhm from each load plate to `vreg` removed it; the cell does not
  have them yet.
* The passive crossings of the deck benches (R and C at +-20 %) run only
  by hand, because `signoff sim` refuses `--at rscale` for a deck that does
  not name it (corner crossings).
* A whole run takes longer than the 60 minutes that it should: 97 minutes on
  e475275 (79 for the spec checks, 16 for the faults), against 91 on 2160d05
  (design failure "Sign-off run over CI's time"). settle still starts about
  44 minutes in, behind the osc, model, inlock and pfdcp runs that hold the
  bench slots before it, and the spec checks need about 25,000 CPU seconds
  of ngspice runs, all of which some row reads.

## Using it

These commands cover most work:

```
make test     # the tests of the measurement code, the model and the logic's arithmetic
make lock     # the closed loop with its progress (N=16 CORNER=tt by default), and its plot in doc/
make logic    # the logic's cocotb testbenches on Icarus and Verilator
make noise    # the jitter by source at ss, and doc/phase_noise.png
make crossings  # each block's shortest bench at the corner crossings (about 45 minutes)
```

Each builds a Python environment under `build/venv` first, with the packages
pinned in `requirements.txt` (numpy, matplotlib, pytest, scipy, control and
cocotb). ngspice 45 with OSDI, Icarus Verilog, Verilator and the ASAP7 kit
under `$PDK_ROOT` must be installed. `make lock` runs the settle bench outside
the sign-off tool, so each calibration step and every 40 ns of the loop print
as they finish. `make lock N=10 CORNER=ff` runs another divide ratio and
corner and writes `doc/lock_n10_ff.png`; N = 16 at tt writes
`doc/lock_transient.png`. A run takes 15 to 30 minutes, depending on the
corner and on how long the loop needs to settle. `make noise` takes about 3 minutes with two ngspice runs at a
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
ring, `make blocks` runs the block benches of r2c, obuf, bias, lpf, cp, the
regulator's load step (`reg_step`) and the preset tap's step (`tap_step`) at
every corner through `benches/blocks.toml` (no row reads them, so the
sign-off run leaves them out), `make cost` prints the ngspice CPU seconds of
the last whole sign-off by bench, corner and fault, and `make osc-plot` draws
the tuning curves at tt. Only that target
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
