# puttick

puttick is an integer-N clock generator IP for ASAP7 at 0.7 V. It multiplies a
250 MHz reference by N = 10 to 18 and covers 2.5 to 4.5 GHz, with 4.0 GHz
(N = 16) as its default. The loop is dual path: a glitch-latch phase-frequency
detector drives a proportional charge pump into a resistor and a small ripple
capacitor, and an integral pump at 1/32 of that current into an integrating
capacitor that series switches isolate between reference edges. A summing
regulator adds the two control voltages and supplies a banded four-stage
pseudo-differential ring. TSPC counters divide the ring's clock for the
detector and by 8 for the frequency monitor. The design is pre-layout, on the
kit's predictive BSIM-CMG models.

```
             +-----+ up,dn  +---------+  vp (R to vcm, Cp)     +-----+  vreg  +-----------+ ckp,ckn +-----+  ck
  ref ------>| pfd |------->| cp_prop |----------------------->|     |------->|   ring    |-------->| r2c |---+--> obuf --> clk_out
      fb +-->|     |------->| cp_int  |--[series sw]--+ vi (Ci) | reg |        | band[3:0] |         +-----+   |
         |   +-----+ hold   +---------+               +-------->|     |        +-----------+                   +--> presc /8 --> ck8
         |                                                      +-----+                                        |
         +------------------------------------ divn /N (TSPC) <----------------------------------------------+
  bias sets the pump and regulator currents, vcm and the calibration presets.
```

## Results

RESULTS_TABLE

Every figure above comes from a run that CI makes, `signoff run
signoff/puttick.toml`, at the corner named. "Transistors" means the
schematic netlists of the cells in ngspice 45 with the kit's BSIM-CMG models;
"fitted" means that the ring and dividers were behavioural models fitted at
that corner to their own transistor runs (see Simulator speed below). The rows
that are not met yet, and every part not built yet, are listed in
`signoff/pending`, which CI prints.

## Using it

You need two commands:

```
make test     # the measurement code's tests
make lock     # the closed loop at tt: its figures, and doc/lock_transient.png
```

Both build a Python environment under `build/venv` first, with the packages
that the project's code imports today (numpy, matplotlib and pytest, pinned in
`requirements.txt`). scipy, control and cocotb join it with the loop model and
the logic's testbench, which are not built yet. ngspice 45 with OSDI, and the
ASAP7 kit under `$PDK_ROOT`, must be installed.

`make signoff` runs the whole sign-off. It needs `signoff`, the sign-off tool
installed on the build hosts, which runs every bench at the tt, ss and ff
corners and holds each figure to the specification's limits. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
stands in `signoff/pending`. To run one bench at one corner while you work,
use `signoff sim signoff/puttick.toml BENCH --corner tt`.

Other targets: `make tables` builds the gm/ID and inverter-delay tables that
every device is sized from, `make speed` measures the simulator's cost on the
ring, and `make osc-plot` draws the tuning curves at tt.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One block a file, and `pll.sp`, which joins them |
| `benches/` | ngspice decks and the scripts that run the loop benches |
| `scripts/` | Device tables, ngspice runs, waveform measurements, fits, plots |
| `signoff/` | The specification's limits (a locked copy), `puttick.toml` and `pending` |
| `tests/` | pytest for the measurement code |
| `doc/` | Design review, simulator speed, block notes, design failures, plots |
