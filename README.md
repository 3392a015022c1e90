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
4416329 (`.ci/run` on a clean clone with an empty HOME, 17:28 to 18:17 UTC
on 23 December 2026, 49 minutes on 8 cores, ending SIGNOFF OPEN; spec checks
2,552 s with 19,082 CPU seconds of ngspice, faults 374 s with 1,218), on the
schematic netlists, worst over the tt, ss and ff corners unless a corner is
named. The `osc` rows also run at -40, 25 and 125 C at each corner. The
column "At 0.3 fF" is each row's worst at its own corners with every wire
load doubled, from `make wireload` on 0dfdc35 (16:29 to 17:00 UTC, the same
cells and benches; schematic, model or fitted loop as the row's source
says); `doc/wire_loads.rst` gives every row's change and the margin left.

| Row | Limit | Worst | Where | At 0.3 fF, worst | Run | Source |
|---|---|---|---|---|---|---|
| range_low: lowest frequency reached | at most 2.5 GHz | 2.129 GHz | ff, 125 C | 2.13 GHz, ff, 125 C | osc | transistors: ring, regulator, converter, bias |
| range_high: highest frequency reached | at least 4.5 GHz | 5.683 GHz | ss, 125 C | 5.63 GHz, ss, 125 C | osc | transistors: ring, regulator, converter, bias |
| band_overlap: smallest overlap of adjacent bands | at least 10 % | 82.9 % | ss, 125 C | 83.1 %, ss, 125 C | osc | transistors: ring, regulator, converter, bias |
| ring_start: start from the latched state, supply ramped | at most 5 ns | 0.93 ns | tt, 125 C | 0.928 ns, tt, 125 C | osc | transistors |
| ring_latch: start from the latched state, supply held | at most 5 ns | 0.20 ns | ss, 25 C | 0.199 ns, ss, 25 C | osc | transistors |
| band_history: a band's frequency from every load started low and high | at most 0.1 % | 0.0065 % | ff (ss 0.0028) | 0.0267 %, ff | ring_history | transistors: ring |
| lock_typical: phase error over the last 10 reference cycles | at most 60 ps | 28.2 ps | tt | 26.8 ps, tt | settle | transistors, ring, converter and dividers fitted |
| lock_corners: the same at every corner | at most 60 ps | 40.3 ps | ss (tt 28.2, ff 8.3) | 38.7 ps, ss | settle | transistors, ring, converter and dividers fitted |
| settle_start: phase error at the first feedback edge | at least 200 ps | 296 ps | tt (ss 315, ff 378) | 299.4 ps, ff | settle | transistors, ring, converter and dividers fitted |
| inlock_count: cycles per feedback cycle minus N | at most 0 | 0 | all | 0, all | inlock | transistors |
| inlock_correction_up: vi moved by a late edge | at least 0.1 mV | 0.199 mV | ss (tt 0.228, ff 0.312) | 0.182 mV, ss | inlock | transistors |
| inlock_correction_down: vi moved by an early edge | at least 0.1 mV | 0.185 mV | ss (tt 0.186, ff 0.250) | 0.19 mV, tt | inlock | transistors |
| ref_spur: reference spur at 4.0 GHz | at most -35 dBc | -48.2 dBc | ss (tt -56.7, ff -52.5) | -48.2 dBc, ss | inlock | transistors |
| power: supply power at 4.0 GHz | at most 14 mW (stretch 8) | 1.94 mW | tt | 1.97 mW, tt | inlock | transistors |
| static_phase: worst of 20 mismatch seeds | at most 60 ps | 25.1 ps | ss (tt 22.1, ff 20.8) | 53 ps, ss | pfdcp | transistors: detector, pumps, filter, bias |
| prescaler_ratio | 8 | 8 | all | 8, all | presc | transistors |
| presc_recover: input cycles to leave the worst invalid state | at most 8 | 5 | all | 5, all | presc | transistors |
| divider_ratios: ratios 10 to 18 missed | at most 0 | 0 | all | 0, all | div | transistors |
| div_runts: runts on fb over the release sweep | at most 0 | 0 | all | 0, all | div | transistors |
| regulator_bandwidth, loaded by the corner's own band-8 ring | at least 80 MHz | 189 MHz | ss (tt 429, ff 849) | 189.5 MHz, ss | reg | transistors |
| psr_stretch: supply rejection at 10 MHz, through the bias cell's vcm | at least 20 dB | 31.6 dB | ss (tt 35.9, ff 38.9) | 31.6 dB, ss | reg | transistors |
| pfd_inphase: wrong inphase readings | at most 0 | 0 | all | 0, all | pfd | transistors |
| pfd_reset_up / pfd_reset_down: pump gate with rst held | at most 35 mV | 0.056 mV | ss | 0.0508 mV, ss | pfd | transistors |
| pump_dac_carry: proportional pump's step from code 15 to 16 over its mean step | 50 to 150 % | 97.4 % | tt (ss 95.8, ff 97.9 printed) | 97.4 %, tt | model | transistors: pumps and bias |
| bandwidth_low: closed-loop bandwidth after calibration, least | at least 5.6 MHz | 6.10 MHz | ff, N = 10 (tt 6.58, ss 7.34) | 5.93 MHz, ff | model | model from the corner's block runs, worst of N = 10..18 and 20 seeds, and of the parameters about vpre_mid and at the lock point (Kv there from the ring alone) |
| bandwidth_high: the same, greatest | at most 10.4 MHz | 10.11 MHz | ss, N = 11 (tt 9.53, ff 9.89) | 10.1 MHz, ff | model | same |
| phase_margin: least | at least 50 deg | 48.2 deg, **missed** | ff, N = 10 (51.6 at its lock point; tt 55.8, ss 54.8) | 48.2 deg, ff, **missed** | model | same |
| jitter: 10 kHz to 100 MHz at 4.0 GHz | at most 5 ps | 4.93 ps | ss, seed of least bandwidth (nominal 4.74) | 4.92 ps, ss | model | model, ISF and `.noise` of the corner's cells |
| cold_start: reset release to lock, worst N and seed | at most 3 us | 2.75 us | ff, N = 10, seed 4104 (tt 2.52, ss 2.48) | 2.75 us, ff | model | RTL under cocotb around the z-domain model with the corner's parameters and measured tap settling |
| monitor: monitor reading against the ring | at most 0.5 % | 0.053 % | ss (tt 0.033, ff 0.020) | 0.0466 %, ff | model | RTL under cocotb against the corner's ring frequencies |
| model_phase_step: worse model against the loop | at most 20 % | 6.68 % | ff (tt 6.33, ss 6.41) | 7.47 %, ff | agree | z-domain model and L(s) against transistors, ring, converter and dividers fitted |
| model_freq_step: the same, frequency step | at most 20 % | 16.5 % | ff, L(s) (z-domain 13.3; tt 7.93, ss 10.6) | 16.9 %, ff | agree | same |
| selftest_drift: monitor windows to the flag | at most 2 | 0.59 | RTL | 0.59, RTL | logic | logic on Icarus and Verilator around the z-domain model, plan numbers |
| selftest_quiet: false flags | at most 0 | 0 | RTL | 0, RTL | logic | same |
| false_lock: lock raised while slipping or 1 ns off | at most 0 | 0 | RTL | 0, RTL | logic | same |
| selftest_deadref: reference's last edge to the flag | at most 1000 ns | 73 ns | RTL | 73 ns, RTL | logic | same |
| cal_out_of_band: calibration to its failure code | at most 3 us | 1.86 us | RTL | 1.86 us, RTL | logic | same |
| reset_test: outputs unknown after reset | at most 0 | 0 | RTL | 0, RTL | logic | Icarus |
| seq_restart: restarts and reference stops in every state of seq | at most 0 | 0 | RTL | 0, RTL | logic | same as the logic rows |

"Transistors" means the schematic netlists of the cells in ngspice 45 with the
kit's BSIM-CMG models. "Fitted" means that the ring, its converter and the
dividers were behavioural models in the phase domain, fitted at that corner
to their own transistor runs, because the whole loop on transistors would
take over 30 minutes a corner (Simulator speed, Consequences and Fitted
models in the phase domain). "Model" means the loop model with every
parameter taken from block runs that the same bench made at that corner.
The rows that are not met, and every part not built yet, are listed in
`signoff/pending`, which CI prints. The faults caught 4 of 4 in the same
run, the pump DAC's top bit through pump_dac_carry at tt (-660 % on a copy
with the bit drawn at the width of the bit below).

The jitter by source at ss, from the same whole run's model bench at ss
(model, an estimate from the ISF and `.noise`, never from a noiseless
transient), at N = 16 and mismatch seed 4120, the seed of least bandwidth
there, which the row reads because it is worse than the nominal parts'
4.74 ps, is:

| Source | Jitter (ps rms) | Share of the budget (ps) |
|---|---|---|
| Ring | 1.44 | 1.5 |
| Regulator | 3.91 | 1.0 |
| Loop resistor R1 | 1.29 | 1.0 with vcm |
| vcm | 2.10 | 1.0 with R1 |
| Pumps | 0.25 | 0.7 with the bias |
| Bias currents | 0.75 | 0.7 with the pumps |
| Detector | 0.38 | 0.5 for the reference path |
| Converter, output buffer and divider | 0.05, 0.03 and 0.04 | the same |
| Reference, a stated -140 dBc/Hz at 250 MHz (not simulated) | 0.27 | the same |
| Total, in quadrature | 4.93 | 2.3 |

The sign-off's cost, from the same run's logs (`make cost`; Simulator speed,
Cost of a whole run): the spec checks took 19,082 CPU seconds of ngspice
against the 12,000 they should, and the faults 1,218 against 2,000. By bench
over the three corners: inlock 3,856, agree 3,417, settle 3,065, model
2,560, osc 2,488, pfdcp 1,546, div 1,271 and the other decks 879. The same
benches took 13,148 s in the whole run of f1195e0, and the osc bench, whose
cells and deck did not change between the two, 2,046 s there against 2,488
here, so most of the rise is the host's speed on the day (design failure
"Sign-off run over CI's time", seventh record). On 2 cores that is at least
169 minutes of ngspice alone, so a 2-core host would not finish a whole run
within CI's 120 minutes.

Plots: `doc/lock_transient.png` is the phase error and control voltages of
a `make lock` run at tt on f1195e0 from the tap's own settling (transistors,
ring and dividers fitted; the same figures as the whole run's tt settle
row). `doc/lock_n10_ff.png` and `doc/lock_n18_ss.png` are the
runs at the two ends of the range (Lock at the ends of the range).
`doc/phase_noise.png` is the phase noise by source of the noise model's run
named in its title. `doc/tuning_tt.png` is the tuning curve of every band at
tt, 25 C, from `benches/osc.py --corner tt --plot` (osc bench, transistors)
on the ring with held band loads.

Known weaknesses:

* At ff and -40 C the bands run so fast at the calibration presets that
  band 0 reaches 2.5 GHz only about 60 mV below `vpre_lo`. Band 0 and
  band 15 therefore keep a target up to 1.5 preset spans beyond their counts,
  and the preset taps continue one span below `vpre_lo`. `vcm` follows the
  supply (0.64 of `vdd`), which adds 25 mV at ff and takes 28 mV at ss.
* The integral pump's share of the proportional current spreads from 0.014
  to 0.063 over the 20 mismatch seeds at ff (0.031 nominal), because every
  mirror of `cp_int` runs in weak inversion. At the seed with twice the share
  the phase margin falls to 48.2 degrees at ff, N = 10, about `vpre_mid`,
  and to 51.6 degrees with the regulator, the pumps and `Kv` measured at that
  lock point; the row reads the worse. Stacked mirrors with a hold on the
  switch nodes brought the least margin to 58.0 degrees at ff and 61.5 at tt
  in the model bench, but their pump sweep at ss stops and the loop benches
  were not run with them, so they are not in the cell yet (design failure
  "Integral pump current mismatch").
* The regulator's own noise gives 3.9 ps of the 4.9 ps, and R1 with `vcm`
  2.5 ps. Lowering the ring's gain from `vreg` would lower every control-path
  source at once.
* `vi` is preset to one of sixteen taps computed linearly from two counts,
  so the loop starts up to about a tap step (1 to 2 % of frequency) from its
  lock point where the band bows between its presets: at tt the ring ran
  1.6 % fast at the release and the loop took 354 ns to settle within 60 ps
  (settle bench of the whole run). `vi` itself lay within 1.4 mV of its tap
  at every corner there, against half a tap of 3.5 to 3.9 mV.
* A band step that switches loads on dips `vreg` while the connected plates
  charge, and a band whose step switches loads off reads up to about 0.6 %
  slow for a few ns while its open plates settle. The sequencer waits 32 ns
  before it counts; the osc bench and the model's tuning runs wait by the
  load that each step connects, and the second effect stays within 0.08 % of
  their readings (design failure "Band frequency follows the charge of its
  switched-off loads").
* The passive crossings of the deck benches (R and C at +-20 %) run only
  by hand, because `signoff sim` refuses `--at rscale` for a deck that does
  not name it (corner crossings).
* The spec checks still need 13,148 to 19,082 CPU seconds of ngspice
  against 12,000 (the same work on a faster and a slower day of the host),
  the last whole run took 49 minutes against CI's 45, and a 2-core host
  would need two to three hours (design failure "Sign-off run over CI's
  time").
* With every wire load doubled to 0.3 fF the static phase error at ss
  doubles, from 25.1 to 53 ps against 60, and its spread over the seeds with
  it, while the detector's reset pulse widens by a third; the divider needed
  wider ripple devices to count N = 16 at ss (Margin to wiring).

## Using it

These commands cover most work:

```
make test     # the tests of the measurement code, the model and the logic's arithmetic
make lock     # the closed loop with its progress (N=16 CORNER=tt by default), and its plot in doc/
make logic    # the logic's cocotb testbenches on Icarus and Verilator
make noise    # the jitter by source at ss, and doc/phase_noise.png
make crossings  # each block's shortest bench at the corner crossings (about 45 minutes)
make wireload   # every bench at tt, ss and ff with the wire loads doubled, and doc/wire_loads.rst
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
time. `make wireload` takes as long as a whole sign-off (31 to 39 minutes on
8 cores) and then writes the report's tables from it and from the whole
sign-off in `build/signoff/puttick` (`BASE=` and `BASE_NAME=` name another);
it fails where a row that is built has no figure at one of its corners.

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
