"""Oscillator tuning bench"""

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import sys
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402

CELLS = ("ring", "reg", "r2c", "bias")
VCM = 0.45
VI_LOW = 0.3
VI_HIGH = 0.55
CODES = range(16)
F_TARGET = 4.0e9
STEPS_PER_CYCLE = 50
BIT_SOURCE_OHMS = 1000

# The ring current is read across a shunt. A 0 V source in its place made the
# operating point singular at ss 125 C.
METER_OHMS = 0.1


class Sweep(NamedTuple):
    vi: float
    lead: float
    floor: float
    stub_ohms: float


# Every tuning run steps through the bands in code order. The floor is band
# 0's lowest frequency at any corner with some 15 % to spare, so that every
# band gets two whole cycles or more.
# The lead is the wait before band 0 is measured. A run starts with uic, and
# the models' internal nodes then start at 0 V because ngspice takes no .ic
# for them, so vreg dips at once and the regulator takes up to 11 ns (ss
# -40 C, vi low) to bring band 0 within 0.1 % of its final frequency.
SWEEPS = (Sweep(VI_LOW, lead=12e-9, floor=0.67e9, stub_ohms=380),
          Sweep(VCM, lead=8e-9, floor=1.25e9, stub_ohms=215),
          Sweep(VI_HIGH, lead=8e-9, floor=1.55e9, stub_ohms=160))

# Steps of 2.5 and 3 ps stopped with a time step too small at ff, at nodes vd
# and x of the bias cell and at p1 of the ring, so every run keeps 2 ps, which
# also covers 10 GHz at 50 steps. Band groups each at their own step gain
# nothing for that reason. At ff -40 C the top band at vi high (8.65 GHz)
# allows 2.14 ps with 8 % margin and band 7 (5.74 GHz) 3.2 ps, so that bands
# 0 to 7 at 3.2 ps in a transient of their own, with its own operating point
# and 8 ns lead, would save under a fifth of that sweep's points even if such
# a step ran. At vi low,
# whose fastest band (4.18 GHz) would allow 4.4 ps, the tuning run stopped at
# 3.5 and 4.4 ps (xbias.vd, within 1.3 ns of the start), with gear, with xmu
# 0.3 and 0.4, with steps held to 2 ps by breakpoints over its first 2 ns, and
# with chgtol 1e-16 at the default trtol; chgtol 1e-17 at the default trtol
# stopped at 12 ns, with KLU or without. The start run stopped at 4 ps at
# xring.p1. chgtol=1e-17 trtol=2 ran at 4.4 ps in 57,007 points and
# 296 CPU s, and chgtol=1e-16 trtol=2 in 38,640 points and 209 s, against
# 44,842 points and 195 s at 2 ps with the defaults: the truncation test then
# holds the step under 2 ps at the ring's edges (median 1.0 and 1.7 ps over
# the upper bands), and each point costs more iterations.
TMAX = 2e-12

# KLU gives the tuning runs the same band figures (frequencies within 1e-9,
# vreg within 2 nV) for a little less CPU time, each pair run side by side:
# at ff -40 C 177.6 against 195.4 s at vi low and 139.5 against 142.0 s at vi
# high; at tt -40 and 25 C 202.8 and 204.2 against 209.7 and 207.3 s at vi
# low, 154.7 and 150.4 against 151.3 and 151.5 s at vi high, 3 % in all. The
# start runs, without the bias and the regulator, gained nothing from it
# (27.6 against 27.7 s for the four at ff), so they keep the default solver.
TUNING_OPTIONS = ".options method=trap klu"
EDGE = 15e-12
SETTLE = 1.5e-9
CYCLES = 3
BAND_RATIO = 1.07

# A band fails when its last cycles run this much faster or slower than its first
DRIFT_LIMIT = 0.005

# Band loads of the ring cell in fF before cscale, both phases together, by
# the band bits that must all be low to connect them
BAND_LOADS = {(0,): 49.4, (1,): 101.4, (2,): 192.4, (3,): 408.8,
              (0, 2): 25.0, (1, 2): 49.8, (0, 3): 52.4, (1, 3): 90.2, (2, 3): 176.2}

# Extra wait after a band step for each fF of load that the step connects.
# A connected plate starts at its ring node's mean and draws its charge from
# vreg at once, and the frequency recovers with vreg over several ns. Band 8
# after band 7 connects 418 fF, the most of any step, and read 2.3 % fast
# 1.5 ns after its step at ss -40 C, vi low (schematic). It waits 3.3 ns more
# at this value, and its drift there falls from -1.0 % to about -0.17 %.
LOAD_SETTLE = 8e-12

# Start from the equal-phase latch
START_RAMP = 1e-9
START_STOP = 8e-9
START_SEED = 20260
SIGMA_VT = 0.020
NEVER = 1000.0

# Travelling-edge state of the ring as a share of vreg, with stage 4 at its crossing
RING_PHASES = {"p1": 0.0, "n1": 1.0, "p2": 1.0, "n2": 0.0, "p3": 0.0, "n3": 1.0, "ckp": 0.5, "ckn": 0.5}


def log(text):
    print(f"osc: {text}", flush=True)


def connected_load(previous, code):
    """Band load in fF that a step from band previous to band code connects."""
    def connected(bits, band):
        return all(not (band >> bit) & 1 for bit in bits)

    for band in (previous, code):
        if band not in CODES:
            raise ValueError(f"no band {band}")
    return sum(load for bits, load in BAND_LOADS.items() if connected(bits, code) and not connected(bits, previous))


def settle(previous, code, base=SETTLE):
    """Wait from a band step to the band's window; the first band of a run waits base alone."""
    if previous is None:
        return base
    return base + LOAD_SETTLE * connected_load(previous, code)


def schedule(sweep):
    """Start of the dwell of every band code, and the end of the run."""
    starts, time, previous = [], sweep.lead - SETTLE, None
    for code in CODES:
        starts.append(time)
        time += settle(previous, code) + CYCLES / (sweep.floor * BAND_RATIO ** code)
        previous = code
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

RING = "xring vreg band0 band1 band2 band3 ckp ckn 0 ring"

# In the operating point a resistor draws about the current of the ring in
# band 0 at tt. The ring itself would sit balanced there and draw several
# times as much, which leaves the regulator far from its running state.
RING_STUB = """rstub vreg 0 {ohms}
vstub_p ckp 0 0
vstub_n ckn 0 0"""

# Equal phases in every stage, the state that a weak coupling would latch in
LATCH_IC = (".ic v(xring.p1)=0 v(xring.n1)=0 v(xring.p2)={v} v(xring.n2)={v} "
            "v(xring.p3)=0 v(xring.n3)=0 v(ckp)={v} v(ckn)={v}")


def tuning_bench(sweep, starts, ring):
    return f"""* Supply and bias
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias en ibp ibi ibr vcm vpre_lo vpre_mid vpre_hi 0 0 vdd vdd vdd 0 bias
Nterm_ibp ibp ibp 0 0 nmos_lvt nfin=4 l=42n
Nterm_ibi ibi ibi 0 0 nmos_lvt nfin=1 l=42n

* Control, vp held at vcm and vi through a resistor
vvp vp 0 {VCM}
vvi vi_src 0 {sweep.vi}
rvi vi_src vi 10k

* Regulator, ring and converter
xreg vp vi en ibr vreg_out vdd 0 reg
rmeter vreg_out vreg {METER_OHMS}
{ring}
xr2c ckp ckn ck vdd 0 r2c
{CK_LOAD}
* Band code, one step per dwell
{band_sources(starts)}
"""


def operating_point_deck(header, netlist, sweep, starts):
    return f"""osc bench operating point, vi = {sweep.vi} V
{header}
{netlist}
* The operating point goes straight to gmin stepping, with the converter's
* self-biased inverters near their trip point. Otherwise it can report a
* singular matrix in r2c before it converges.
.options noopiter
.nodeset v(xr2c.gate_p)={{vdd/2}} v(xr2c.gate_n)={{vdd/2}} v(xr2c.out_p)={{vdd/2}} v(xr2c.out_n)={{vdd/2}}

{tuning_bench(sweep, starts, RING_STUB.format(ohms=sweep.stub_ohms))}
.control
op
print all
.endc
.end
"""


def read_operating_point(log_text):
    """Node voltages that `print all` wrote, without branch currents and model-internal nodes."""
    state = {}
    for line in log_text.splitlines():
        match = re.match(r"^([\w.]+)\s*=\s*([-+0-9.eE]+)$", line.strip())
        if match:
            state[match.group(1).lower()] = float(match.group(2))
    for node in ("vreg", "vdd", "xreg.gate", "xr2c.gate_p"):
        if node not in state:
            raise spice.SpiceError(f"the operating point printed no {node}")
    return state


def ring_nodes(netlist):
    """Internal nets of the ring cell."""
    body = re.search(r"^\.subckt\s+ring\s+(.*?)$(.*?)^\.ends", netlist,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise spice.SpiceError("the netlist holds no ring cell")
    ports = set(body.group(1).split())
    nodes = set()
    for line in body.group(2).splitlines():
        fields = line.partition(";")[0].split()
        if not fields:
            continue
        kind = fields[0][0].upper()
        if kind == "N":
            nodes.update(fields[1:5])
        elif kind in "RC":
            nodes.update(fields[1:3])
    return sorted(nodes - ports - {"0"})


LOAD_NODE = re.compile(r"^(load|mid)(\d+)_\w+$")


def load_node_connected(node, band):
    """Whether a band load's plate or middle node is tied to vreg in band; None for another node.

    A plate is tied while every bit of its load is low, and the middle node
    of a series pair while the bit of the switch on the vreg side (the
    second digit) is low.
    """
    match = LOAD_NODE.match(node)
    if not match:
        return None
    bits = [int(digit) for digit in match.group(2)]
    if match.group(1) == "mid":
        bits = bits[1:]
    return all(not (band >> bit) & 1 for bit in bits)


def load_resistors(netlist):
    """Ring node that each band load's plate or middle node is held to by its resistor."""
    body = re.search(r"^\.subckt\s+ring\s+.*?$(.*?)^\.ends", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise spice.SpiceError("the netlist holds no ring cell")
    held = {}
    for line in body.group(1).splitlines():
        fields = line.partition(";")[0].split()
        if len(fields) >= 3 and fields[0][0].upper() == "R":
            ends = [name for name in fields[1:3] if LOAD_NODE.match(name)]
            if len(ends) == 1:
                held[ends[0]] = next(name for name in fields[1:3] if name != ends[0])
    return held


def start_state(state, netlist, band=0):
    """Initial voltages: the stubbed operating point, and the ring on a travelling edge.

    A load node tied to vreg in the first band starts at vreg. One that the
    band leaves open starts at the voltage of the ring node that its
    resistor holds it to, because the resistor leaves no charge across its
    load, so that the run does not wait for it to settle (5.8 ns at ss).
    Band 0 ties every load node to vreg.
    """
    vreg = state["vreg"]
    ic = {node: value for node, value in state.items() if node not in ("ckp", "ckn")}
    open_nodes = []
    for node in ring_nodes(netlist):
        ic[f"xring.{node}"] = vreg
        if load_node_connected(node, band) is False:
            open_nodes.append(node)
    held = load_resistors(netlist) if open_nodes else {}
    for node, share in RING_PHASES.items():
        ic[node if node.startswith("ck") else f"xring.{node}"] = share * vreg
    missing = set(RING_PHASES) - {"ckp", "ckn"} - set(ring_nodes(netlist))
    if missing:
        raise spice.SpiceError(f"the ring has no node {', '.join(sorted(missing))}")
    for node in open_nodes:
        if held.get(node) not in RING_PHASES:
            raise spice.SpiceError(f"the ring's load node {node} has no resistor to a ring node")
        ring_node = held[node]
        ic[f"xring.{node}"] = ic[ring_node if ring_node.startswith("ck") else f"xring.{ring_node}"]
    return ic


def ic_lines(ic):
    items = [f"v({node})={value:.6g}" for node, value in sorted(ic.items())]
    return "\n".join([".ic " + " ".join(items[:6])] +
                     ["+ " + " ".join(items[index:index + 6]) for index in range(6, len(items), 6)])


def tuning_deck(header, netlist, sweep, starts, tstop, ic):
    return f"""osc bench, vi = {sweep.vi} V
{header}
{netlist}
{TUNING_OPTIONS}

{tuning_bench(sweep, starts, RING)}
* Start from the operating point with the ring already running
{ic_lines(ic)}

.tran {TMAX} {tstop:.6e} 0 {TMAX} uic
* Write 15 digits. At 8, the short steps after a band edge repeat a time.
.control
set wr_singlescale
set wr_vecnames
option numdgt=15
run
wrdata waves.dat v(ckp) v(ckn) v(ck) v(vreg) v(vreg_out)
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
.tran {TMAX} {START_STOP} 0 {TMAX} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=15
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


def simulate(deck, folder, stop, names, timeout=3600):
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(deck, folder, "run", timeout=timeout, expect=("waves.dat",))
    return waves.read(folder / "waves.dat", stop, names)


def drift(times):
    """Frequency of the second half of the edges against the first, less one."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 3:
        raise measure.MeasureError(f"{times.size} edges, 3 needed to compare two halves")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("edge times must be finite and increase")
    half = times.size // 2
    early = half / (times[half] - times[0])
    late = (times.size - 1 - half) / (times[-1] - times[half])
    return float(late / early - 1)


def check_steps(frequency, tmax, what):
    """Fail a run whose step gives fewer than STEPS_PER_CYCLE steps a cycle."""
    if not (math.isfinite(frequency) and frequency > 0 and tmax > 0):
        raise measure.MeasureError(f"{what}: no step count for {frequency} Hz at {tmax} s")
    if frequency * tmax * STEPS_PER_CYCLE > 1:
        raise measure.MeasureError(f"{what}: {frequency / 1e9:.3f} GHz gets fewer than "
                                   f"{STEPS_PER_CYCLE} steps a cycle at {tmax * 1e12:g} ps")


def band_figures(waves_by_name, starts, tstop, vdd):
    """Frequency, vreg and ring current in every band's dwell."""
    t = waves_by_name["time"]
    ck = waves_by_name["v(ck)"]
    ends = list(starts[1:]) + [tstop]
    if len(starts) != len(CODES):
        raise measure.MeasureError(f"{len(starts)} band starts for {len(CODES)} bands")
    if t[-1] < tstop * (1 - 1e-6):
        raise measure.MeasureError(f"the run ends at {t[-1]:.6g} s, before {tstop:.6g} s")
    rows = []
    for previous, code, start, end in zip([None, *CODES], CODES, starts, ends):
        window = (t >= start + settle(previous, code)) & (t <= end)
        times = measure.crossings(t[window], ck[window], vdd / 2, "rise")
        if times.size < 3:
            raise measure.MeasureError(f"band {code}: {times.size} rising edges of ck after settling, "
                                       f"3 needed")
        frequency = measure.frequency(t[window], ck[window], vdd / 2)

        # Fail a band whose frequency still moves within its window
        moved = drift(times)
        if abs(moved) > DRIFT_LIMIT:
            raise measure.MeasureError(f"band {code}: frequency still moving, {moved * 100:+.2f} % "
                                       f"from the first half of the window to the second")

        cycle = (t >= times[0]) & (t <= times[-1])
        vreg = float(np.mean(waves_by_name["v(vreg)"][cycle]))
        # Mean current into the ring, as a 1 V supply delivering it
        shunt = (waves_by_name["v(vreg_out)"] - waves_by_name["v(vreg)"]) / METER_OHMS
        current = measure.average_power(t, -shunt, 1.0, times[0], times[-1])
        rows.append((frequency, vreg, current))
    return rows


def start_time(waves_by_name, vreg=VCM):
    """Time at which ckp - ckn first reaches 80 % of vreg, in every later cycle too."""
    t = waves_by_name["time"]
    swing = waves_by_name["v(ckp)"] - waves_by_name["v(ckn)"]
    level = 0.8 * vreg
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
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != (3,) or y.shape != (3,):
        raise measure.MeasureError(f"a parabola needs three points, not {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and math.isfinite(at)):
        raise measure.MeasureError("a point of the parabola is not finite")
    if np.min(np.abs(np.diff(np.sort(x)))) <= 1e-9 * np.ptp(x):
        raise measure.MeasureError("two points of the parabola share one x")
    coefficients = np.polyfit(x, y, 2)
    return float(2 * coefficients[0] * at + coefficients[1])


def worst_start(found, kind):
    """Latest start of one kind of run, NEVER where a run did not start."""
    times = [NEVER if time is None else time * 1e9 for (which, _), time in found.items() if which == kind]
    if not times:
        raise measure.MeasureError(f"no start runs of kind {kind}")
    return max(times)


def figures(table, tuning=True):
    """Printed figures from the table of (frequency, vreg, current) by vi and band.

    The range and overlap need the ends of vi alone. The band steps and the
    gain at 4 GHz need vi = vcm too, which only a tuning run measures.
    """
    vis = (VI_LOW, VCM, VI_HIGH) if tuning else (VI_LOW, VI_HIGH)
    for vi in vis:
        if vi not in table or len(table[vi]) != len(CODES):
            raise measure.MeasureError(f"the tuning table lacks bands at vi = {vi} V")
    low = np.array([table[VI_LOW][code][0] for code in CODES])
    high = np.array([table[VI_HIGH][code][0] for code in CODES])
    overlap = measure.band_overlap(np.column_stack([low, high]))
    spans = (high / low - 1) * 100
    found = {"f_low_ghz": low[0] / 1e9,
             "f_high_ghz": high[15] / 1e9,
             "overlap_min_pct": overlap.min_pct,
             "span_min_pct": spans.min()}
    if not tuning:
        return found

    # Gain at the band nearest 4 GHz, from vreg as measured
    mid = np.array([table[VCM][code][0] for code in CODES])
    steps = (mid[1:] / mid[:-1] - 1) * 100
    band = int(np.argmin(np.abs(mid - F_TARGET)))
    kv = parabola_slope([table[vi][band][1] for vi in vis], [table[vi][band][0] for vi in vis],
                        table[VCM][band][1])
    found.update({"step_min_pct": steps.min(),
                  "step_max_pct": steps.max(),
                  "kv_ghz_per_v": kv / 1e9,
                  "band_at_4ghz": band,
                  "f_at_4ghz_band_ghz": mid[band] / 1e9,
                  "ring_ma_at_4ghz": table[VCM][band][2] * 1e3,
                  "vreg_at_4ghz": table[VCM][band][1]})
    return found


FORMATS = {"f_low_ghz": ".4f", "f_high_ghz": ".4f", "overlap_min_pct": ".2f", "step_min_pct": ".2f",
           "step_max_pct": ".2f", "span_min_pct": ".2f", "kv_ghz_per_v": ".3f", "band_at_4ghz": "d",
           "f_at_4ghz_band_ghz": ".4f", "ring_ma_at_4ghz": ".3f", "vreg_at_4ghz": ".4f",
           "start_ns": ".3f", "latch_ns": ".3f"}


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


def tuning(header, netlist, sweep, run_root, vdd):
    """One run through every band at one vi, from its own operating point."""
    folder = run_root / f"vi_{sweep.vi:.3f}"
    starts, tstop = schedule(sweep)
    log(f"vi = {sweep.vi} V: operating point with the ring stubbed")
    # The converter sits at its trip point, so gmin stepping can pass a
    # singular matrix on its way to a solution (design failure "Oscillator
    # bench stopped by a recovered singular matrix")
    op_log = spice.run(operating_point_deck(header, netlist, sweep, starts), folder / "op", "op",
                       recovered=True)
    state = read_operating_point(op_log)
    log(f"vi = {sweep.vi} V: vreg {state['vreg']:.4f} V at the operating point, "
        f"16 bands over {tstop * 1e9:.1f} ns")

    names = ("v(ck)", "v(vreg)", "v(vreg_out)")
    found = simulate(tuning_deck(header, netlist, sweep, starts, tstop, start_state(state, netlist)),
                     folder, tstop, names)
    rows = band_figures(found, starts, tstop, vdd)
    check_steps(max(row[0] for row in rows), TMAX, f"vi = {sweep.vi} V")
    log(f"vi = {sweep.vi} V: band 0 {rows[0][0] / 1e9:.4f} GHz, band 15 {rows[15][0] / 1e9:.4f} GHz")
    return rows


def starting(header, netlist, code, ramp, run_root):
    kind = "ramp" if ramp else "held"
    folder = run_root / f"start_{kind}_{code}"
    log(f"start from the latched state in band {code}, vreg {kind}")
    found = simulate(start_deck(header, with_mismatch(netlist, START_SEED), code, ramp), folder,
                     START_STOP, ("v(ckp)", "v(ckn)"))
    time = start_time(found)
    if time is not None:
        swing = found["v(ckp)"] - found["v(ckn)"]
        ups = measure.crossings(found["time"], swing, 0.0, "rise")
        check_steps(measure.frequency(found["time"], swing, 0.0, ups[-4]), TMAX, f"start in band {code}")
    log(f"band {code}, vreg {kind}: " +
        ("never reached full swing" if time is None else f"full swing at {time * 1e9:.2f} ns"))
    return time


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--temp", type=float, help="temperature in C outside signoff, default the corner's")
    parser.add_argument("--plot", help="write the tuning curves to this PNG (implies --tuning)")
    parser.add_argument("--tuning", action="store_true",
                        help="run vi = vcm too, for the band steps, the gain at 4 GHz and the tuning curves")
    args = parser.parse_args()
    spice.lower_priority("osc")
    with_vcm = args.tuning or bool(args.plot)
    sweeps = SWEEPS if with_vcm else tuple(sweep for sweep in SWEEPS if sweep.vi != VCM)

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

    # Tuning and start runs, one for each sweep at a time
    table = {}
    starts_found = {}
    failures = []
    errors = (spice.SpiceError, measure.MeasureError, waves.WaveError, OSError, ValueError)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(sweeps)) as pool:
        jobs = {pool.submit(tuning, header, netlist, sweep, run_root, vdd): ("tune", sweep.vi)
                for sweep in sweeps}
        jobs.update({pool.submit(starting, header, netlist, code, ramp, run_root):
                     ("ramp" if ramp else "held", code) for ramp in (True, False) for code in (0, 15)})
        for job in concurrent.futures.as_completed(jobs):
            key = jobs[job]
            try:
                result = job.result()
            except errors as error:
                failures.append(str(error))
                continue
            if key[0] == "tune":
                table[key[1]] = result
            else:
                starts_found[key] = result
    if failures:
        for failure in failures:
            log(f"FAILED: {failure}")
        return 1

    # Tuning table
    vis = tuple(sweep.vi for sweep in sweeps)
    with open(out / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"{kind}_vi{vi:.3f}" for vi in vis for kind in ("f_ghz", "vreg_v", "i_ma")])
        for code in CODES:
            writer.writerow([code] + [f"{value:.6g}" for vi in vis for value in
                                      (table[vi][code][0] / 1e9, table[vi][code][1], table[vi][code][2] * 1e3)])
    log(f"wrote {out / 'tuning.csv'}")

    # Figures
    try:
        results = figures(table, with_vcm)
        results["start_ns"] = worst_start(starts_found, "ramp")
        results["latch_ns"] = worst_start(starts_found, "held")
    except measure.MeasureError as error:
        log(f"FAILED: {error}")
        return 1
    for key, value in results.items():
        print(f"{key} = {value:{FORMATS[key]}}")

    if args.plot:
        plot(args.plot, vis, table, label)
        log(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
