"""Oscillator tuning bench"""

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import spice  # noqa: E402

CELLS = ("ring", "reg", "r2c", "bias")
VCM = 0.45
VI_LOW = 0.3
VI_HIGH = 0.55
CODES = range(16)
F_TARGET = 4.0e9

# Band steps: the bits move with 15 ps edges, then every band dwells long
# enough to settle and count several whole cycles at its slowest. The first
# band waits longer for the regulator, which recovers slowly at ss with vi low.
EDGE = 15e-12
SETTLE = 1.0e-9
LEAD = 25e-9
CYCLES = 4
F_FLOOR = 0.6e9
STEPS_PER_CYCLE = 50

# A 4 ps step stopped with a time step too small in the bias cell (ff 125 C,
# tt -40 C), so every run keeps 2 ps, which also covers 10 GHz at 50 steps
TMAX = 2e-12
BIT_SOURCE_OHMS = 1000

# Start from the equal-phase latch
START_RAMP = 1e-9
START_STOP = 8e-9
START_SEED = 20260
SIGMA_VT = 0.020
NEVER = 1000.0


def log(text):
    print(f"osc: {text}", flush=True)


def dwell(code):
    return SETTLE + CYCLES / (F_FLOOR * 1.07 ** code)


def schedule():
    """Start of the dwell of every band code, and the end of the run."""
    starts, time = [], LEAD
    for code in CODES:
        starts.append(time)
        time += dwell(code)
    return starts, time


def band_sources(starts):
    lines = []
    for bit in range(4):
        points, level = [], None
        for code, start in zip(CODES, starts):
            new = "{vdd}" if (code >> bit) & 1 else "0"
            if level is None:
                points.append(f"0 {new}")
            elif new != level:
                points.append(f"{start:.6e} {level} {start + EDGE:.6e} {new}")
            level = new
        lines.append(f"vband{bit} band{bit}_src 0 pwl({' '.join(points)})")
        lines.append(f"rband{bit} band{bit}_src band{bit} {BIT_SOURCE_OHMS}")
    return "\n".join(lines)


CK_LOAD = """* Clock inputs of divn, presc and obuf
Nload_divn_n ld_divn ck 0 0 nmos_lvt nfin=2 l=21n
Nload_divn_p ld_divn ck vdd vdd pmos_lvt nfin=2 l=21n
Nload_presc_n ld_presc ck 0 0 nmos_lvt nfin=3 l=21n
Nload_presc_p ld_presc ck vdd vdd pmos_lvt nfin=3 l=21n
Nload_obuf_n ld_obuf ck 0 0 nmos_lvt nfin=4 l=21n
Nload_obuf_p ld_obuf ck vdd vdd pmos_lvt nfin=4 l=21n
Cw_ld_divn ld_divn 0 {cwire}
Cw_ld_presc ld_presc 0 {cwire}
Cw_ld_obuf ld_obuf 0 {cwire}
"""

# Equal phases in every stage, the state that a weak coupling would latch in
LATCH_IC = (".ic v(xring.p1)=0 v(xring.n1)=0 v(xring.p2)={v} v(xring.n2)={v} "
            "v(xring.p3)=0 v(xring.n3)=0 v(ckp)={v} v(ckn)={v}")


def tuning_deck(header, netlist, vi, starts, tstop):
    return f"""osc bench, vi = {vi} V
{header}
{netlist}
.options method=trap

* Supply and bias
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias en ibp ibi ibr vcm vpre_lo vpre_mid vpre_hi vdd 0 bias
Nterm_ibp ibp ibp 0 0 nmos_lvt nfin=4 l=42n
Nterm_ibi ibi ibi 0 0 nmos_lvt nfin=1 l=42n

* Control, vp held at vcm and vi through a resistor
vvp vp 0 {VCM}
vvi vi_src 0 {vi}
rvi vi_src vi 10k

* Regulator, ring and converter
xreg vp vi en ibr vreg_out vdd 0 reg
vmeter vreg_out vreg 0
xring vreg band0 band1 band2 band3 ckp ckn 0 ring
xr2c ckp ckn ck vdd 0 r2c
{CK_LOAD}
* Band code, one step per dwell
{band_sources(starts)}

* One charge kick into ckp starts the ring from its balanced operating point.
* Initial conditions on the ring would load the regulator through the operating
* point and can end it with a singular matrix (tt 125 C).
ikick 0 ckp pulse(0 2m 0.1n 10p 10p 50p 1)

.tran {TMAX} {tstop:.6e} 0 {TMAX}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata waves.dat v(ckp) v(ckn) v(ck) v(vreg) i(vmeter)
.endc
.end
"""


def start_deck(header, netlist, code, ramp):
    supply = f"pwl(0 0 {START_RAMP} {VCM})" if ramp else f"{VCM}"
    bits = "\n".join(f"vband{bit} band{bit} 0 {{{'vdd' if (code >> bit) & 1 else 0}}}"
                     for bit in range(4))
    return f"""osc bench, start from the latched state, band {code}
{header}
{netlist}
.options method=trap

* Supplies
vsup vdd 0 {{vdd}}
vreg vreg 0 {supply}
{bits}

* Ring and converter
xring vreg band0 band1 band2 band3 ckp ckn 0 ring
xr2c ckp ckn ck vdd 0 r2c
{CK_LOAD}
{LATCH_IC.format(v=VCM)}
.tran {TMAX} {START_STOP} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata waves.dat v(ckp) v(ckn) v(ck)
.endc
.end
"""


def with_mismatch(netlist, seed):
    """Give every device its own threshold offset, 20 mV/sqrt(nfin)."""
    rng = np.random.default_rng(seed)
    lines = []
    for line in netlist.splitlines():
        if re.match(r"^N\S+\s", line, re.IGNORECASE):
            body = line.partition(";")[0]
            fins = re.search(r"\bnfin=(\d+)", body)
            if not fins:
                raise spice.SpiceError(f"device without nfin: {line}")
            offset = rng.normal(0.0, SIGMA_VT / math.sqrt(int(fins.group(1))))
            line = f"{body.rstrip()} delvtrand={offset:.6f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def load_waves(folder):
    path = folder / "waves.dat"
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise spice.SpiceError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def simulate(deck, folder, timeout=3600):
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(deck, folder, "run", timeout=timeout, expect=("waves.dat",))
    return load_waves(folder)


def band_figures(waves, starts, tstop, vdd):
    """Frequency, vreg and ring current in every band's dwell."""
    t = waves["time"]
    ends = list(starts[1:]) + [tstop]
    rows = []
    for code, start, end in zip(CODES, starts, ends):
        window = (t >= start + SETTLE) & (t <= end)
        times = measure.crossings(t[window], waves["v(ck)"][window], vdd / 2, "rise")
        if times.size < 3:
            raise measure.MeasureError(f"band {code}: {times.size} rising edges of ck after settling")
        frequency = (times.size - 1) / (times[-1] - times[0])

        # Check that the first and last halves agree, so the band had settled
        half = times.size // 2
        early = half / (times[half] - times[0])
        late = (times.size - 1 - half) / (times[-1] - times[half])
        if abs(late / early - 1) > 0.01:
            raise measure.MeasureError(f"band {code}: frequency still moving, "
                                       f"{early / 1e9:.4f} then {late / 1e9:.4f} GHz")
        cycle = (t >= times[0]) & (t <= times[-1])
        vreg = float(np.mean(waves["v(vreg)"][cycle]))
        current = -measure.average_power(t, waves["i(vmeter)"], 1.0, times[0], times[-1])
        rows.append((frequency, vreg, current))
    return rows


def start_time(waves):
    """Time at which ckp - ckn first reaches 80 % of vreg, in every later cycle too."""
    t = waves["time"]
    swing = waves["v(ckp)"] - waves["v(ckn)"]
    level = 0.8 * VCM
    ups = measure.crossings(t, swing, level, "rise")
    downs = measure.crossings(t, -swing, level, "rise")
    if ups.size < 4 or downs.size < 4:
        return None

    # Require full swing to hold from the candidate edge to the end of the run
    period = np.median(np.diff(ups[-4:]))
    for index, edge in enumerate(ups):
        later = ups[index:]
        if later.size >= 3 and np.all(np.diff(later) < 1.5 * period) and t[-1] - later[-1] < 1.5 * period:
            return float(edge)
    return None


def parabola_slope(x, y, at):
    """Slope at `at` of the parabola through three points."""
    coefficients = np.polyfit(np.asarray(x, float), np.asarray(y, float), 2)
    return float(2 * coefficients[0] * at + coefficients[1])


def plot(path, vis, table, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    colours = matplotlib.colormaps["viridis"]
    for code in CODES:
        freqs = [table[vi][code][0] / 1e9 for vi in vis]
        axes.plot(vis, freqs, marker="o", markersize=3, color=colours(code / 15))
        axes.annotate(str(code), (vis[-1], freqs[-1]), xytext=(4, 0), textcoords="offset points",
                      fontsize=7, va="center")
    axes.axhline(2.5, color="grey", linestyle=":")
    axes.axhline(4.5, color="grey", linestyle=":")
    axes.set_xlabel("vi (V), vp at vcm")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning by band, {label} (schematic)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--temp", type=float, help="temperature in C outside signoff, default the corner's")
    parser.add_argument("--plot", help="write the tuning curves to this PNG")
    args = parser.parse_args()

    # Header and cells, from signoff or from the tree
    if os.environ.get("SIGNOFF_HEADER"):
        header = spice.signoff_header()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        corner = os.environ.get("SIGNOFF_CORNER", "signoff")
        run_root = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        if not args.corner:
            parser.error("give --corner outside signoff")
        corner = args.corner
        header = spice.header(corner)
        netlist = "".join((spice.ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS)
        run_root = None
    if args.temp is not None:
        header = re.sub(r"^\.temp .*$", f".temp {args.temp:g}", header, flags=re.MULTILINE)
    temp = float(re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE).group(1))
    vdd = float(re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.MULTILINE).group(1))
    label = f"{corner} {temp:g} C"
    nominal = spice.corners()[corner]["temp"] if corner in spice.corners() else temp
    name = corner if temp == nominal else f"{corner}_{temp:g}C".replace("-", "m")
    out = spice.ROOT / "build" / "work" / "osc" / name
    out.mkdir(parents=True, exist_ok=True)
    run_root = run_root or out
    log(f"{label}, runs in {run_root}")

    # Tuning runs, one per vi, in parallel
    starts, tstop = schedule()
    vis = (VI_LOW, VCM, VI_HIGH)

    def tuning(vi):
        folder = run_root / f"vi_{vi:.3f}"
        log(f"vi = {vi} V: 16 bands over {tstop * 1e9:.0f} ns")
        waves = simulate(tuning_deck(header, netlist, vi, starts, tstop), folder)
        rows = band_figures(waves, starts, tstop, vdd)
        fastest = max(row[0] for row in rows)
        if fastest * TMAX * STEPS_PER_CYCLE > 1:
            raise measure.MeasureError(f"vi = {vi} V: {fastest / 1e9:.3f} GHz gets fewer than "
                                       f"{STEPS_PER_CYCLE} steps a cycle at {TMAX * 1e12:g} ps")
        log(f"vi = {vi} V: band 0 {rows[0][0] / 1e9:.3f} GHz, band 15 {rows[15][0] / 1e9:.3f} GHz")
        return vi, rows

    def starting(code, ramp):
        kind = "ramp" if ramp else "held"
        folder = run_root / f"start_{kind}_{code}"
        log(f"start from the latched state in band {code}, vreg {kind}")
        waves = simulate(start_deck(header, with_mismatch(netlist, START_SEED), code, ramp), folder)
        time = start_time(waves)
        log(f"band {code}, vreg {kind}: " +
            ("never reached full swing" if time is None else f"full swing at {time * 1e9:.2f} ns"))
        return (kind, code), time

    table = {}
    starts_found = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(tuning, vi) for vi in vis]
        for job in concurrent.futures.as_completed(jobs):
            try:
                vi, rows = job.result()
                table[vi] = rows
            except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
                failures.append(str(error))
        jobs = [pool.submit(starting, code, ramp) for ramp in (True, False) for code in (0, 15)]
        for job in concurrent.futures.as_completed(jobs):
            try:
                key, time = job.result()
                starts_found[key] = time
            except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
                failures.append(str(error))
    if failures:
        for failure in failures:
            log(f"FAILED: {failure}")
        return 1

    # Tuning table
    with open(out / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"{kind}_vi{vi:.3f}" for vi in vis for kind in ("f_ghz", "vreg_v", "i_ma")])
        for code in CODES:
            writer.writerow([code] + [f"{value:.6g}" for vi in vis for value in
                                      (table[vi][code][0] / 1e9, table[vi][code][1], table[vi][code][2] * 1e3)])
    log(f"wrote {out / 'tuning.csv'}")

    # Range, overlap, steps and spans
    low = np.array([table[VI_LOW][code][0] for code in CODES])
    mid = np.array([table[VCM][code][0] for code in CODES])
    high = np.array([table[VI_HIGH][code][0] for code in CODES])
    try:
        overlap = measure.band_overlap(np.column_stack([low, high]))
    except measure.MeasureError as error:
        log(f"FAILED: {error}")
        return 1
    steps = (mid[1:] / mid[:-1] - 1) * 100
    spans = (high / low - 1) * 100

    # Gain at the band nearest 4 GHz, from vreg as measured
    band = int(np.argmin(np.abs(mid - F_TARGET)))
    vregs = [table[vi][band][1] for vi in vis]
    freqs = [table[vi][band][0] for vi in vis]
    kv = parabola_slope(vregs, freqs, table[VCM][band][1])

    def worst_start(kind):
        return max(NEVER if time is None else time * 1e9
                   for (which, _), time in starts_found.items() if which == kind)

    print(f"f_low_ghz = {low[0] / 1e9:.4f}")
    print(f"f_high_ghz = {high[15] / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap.min_pct:.2f}")
    print(f"step_min_pct = {steps.min():.2f}")
    print(f"step_max_pct = {steps.max():.2f}")
    print(f"span_min_pct = {spans.min():.2f}")
    print(f"kv_ghz_per_v = {kv / 1e9:.3f}")
    print(f"band_at_4ghz = {band}")
    print(f"f_at_4ghz_band_ghz = {mid[band] / 1e9:.4f}")
    print(f"ring_ma_at_4ghz = {table[VCM][band][2] * 1e3:.3f}")
    print(f"vreg_at_4ghz = {table[VCM][band][1]:.4f}")
    print(f"start_ns = {worst_start('ramp'):.3f}")
    print(f"latch_ns = {worst_start('held'):.3f}")

    if args.plot:
        plot(args.plot, vis, table, label)
        log(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
