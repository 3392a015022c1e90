"""Loop model parameters from block runs"""

import concurrent.futures
import json
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.append(str(ROOT / "benches"))
import fit  # noqa: E402
import measure  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402

from model import calibration, loop, zdomain  # noqa: E402

# Control points of the tuning table, besides the three presets
VI_ENDS = (0.30, 0.55)

# Lowest vpre_lo and vpre_hi seen at any corner, less a margin, for the dwells
PRESET_FLOOR = (0.38, 0.43)

# ngspice runs at once. The tuning runs at vpre_mid and then at the ends of vi
# are the longest chain, so each runs its bands in two halves side by side.
# A fault of the pump DAC reruns this bench at tt after the whole sign-off,
# where the chain sets the run's end.
WORKERS = 8

# Tuning transients: wait after each band change, cycles counted
LEAD = 8e-9
SETTLE = 2.5e-9
CYCLES = 3
BAND_EDGE = 15e-12

# Lowest frequency of band 0 at any corner, with margin, by vi (osc bench's floors)
FLOOR_VI = (0.30, 0.45, 0.55)
FLOOR_HZ = (0.67e9, 1.25e9, 1.55e9)
STUB_OHMS = (380.0, 215.0, 160.0)
BAND_RATIO = 1.07

# A band whose frequency moves more than this within its window is not settled
DRIFT_LIMIT = 0.002

# Maximum step of a ring transient: this many points a cycle at the fastest
# frequency that the run can reach, rounded down to the grid
STEPS_PER_CYCLE = 50
STEP_GRID = 0.1e-12

# Longest maximum step of a ring transient. From 4 ps up, Newton diverged on
# the bias cell's divider node in tuning runs at tt, and chgtol=1e-17 with a
# trtol of 1 or 2 made them slower than at 2 ps. At 3 ps a run needs a third
# fewer iterations than at 2 ps, and its bands read up to 0.1 % slower.
STEP_LIMIT = 3e-12

# Step of a ring transient's second attempt after a stall at its own. At ff
# every tuning and Kv run at 3 ps stalled on the bias cell's divider node
# within its first 7 ns (1 % of its CPU time); 2 ps is the step at which
# every corner's tuning runs ran before.
RETRY_STEP = 2e-12

# Highest frequency of band 0 and of band 15 at vpre_mid at any corner, with
# margin. Between them the bands rise by a near-constant ratio whose log bends
# upwards, so the straight line in log frequency lies above every band.
MID_TOP_HZ = (3.2e9, 7.8e9)

# Runs after vpre_mid take their top from that band's vpre_mid reading. A band
# rises by at most this share a volt of vi above vpre_mid (2.8 at tt from
# vpre_mid to 0.55 V), and by at most TOP_MARGIN more between runs.
RISE_PER_VOLT = 3.5
TOP_MARGIN = 1.03

# A preset in the tuning runs lies within this of its value in the pump runs
PRESET_REACH = 0.005

# Kv at a lock point from the ring alone: vreg this far either side of the
# lock point's, the lead before the first level, the wait after each step,
# and the cycles counted at each level. The band's open loads follow a vreg
# step through their resistors over a few ns. With a 0.4 ns wait band 7 at
# tt drifted by 4.5 % of the step's change between its readings below;
# after 8 ns it drifted by 0.6 %, and Kv lay within 0.14 % of a 15 ns wait
# (hand runs of the model bench's Kv deck, schematic).
KV_STEP = 0.005
KV_LEAD = 10e-9
KV_WAIT = 8e-9
KV_CYCLES = 4

# Largest change between the two readings below, as a share of the step's change
KV_DRIFT_LIMIT = 0.03

# The ring alone runs within this share of N*f_ref at the lock point's vreg.
# The loads that the band switches off keep the charge of their last switching,
# which moves a band by up to 3 % at one vreg.
KV_REACH = 0.05

# A 1 TOhm shunt on every node lets the operating point through nodes that
# have no DC path in one state (cp_int's su2 with DN held, the bias filter's
# MOS capacitor), where the solver otherwise stops on a singular matrix. It
# moves a pump current by a few pA at most.
DC_OPTIONS = "rshunt=1e12"

# The ring's balanced operating point is found at ff only with a 100 MOhm
# shunt on every node. It takes nA from nodes that carry mA and leaves the
# capacitance, the imaginary part of the admittance, as it is.
RING_OPTIONS = "rshunt=1e8"

# Small-signal steps for the regulator's gains
GAIN_STEP = 0.010

# Mismatch of the pumps, bias and preset replica
SEEDS = tuple(range(4101, 4121))
MISMATCH_CELLS = ("bias", "cp_prop", "cp_int")
PUMP_CODE = 16

# Divider delay, at the default ratio and frequency
DIVIDER_N = 16

CODES = range(calibration.CODE_MIN, calibration.CODE_MAX + 1)

# The cold start counts the ring in the time-stepped model while vi still
# settles on each preset, so its counts, and the code that they give, can
# differ from the settled counts that lock_codes takes. Where seeds are
# judged, the pumps are swept this many codes past those either side; a
# code outside is not measured, and a read of it fails the bench.
SPARE_CODES = 2

REQUIRED = ("corner", "vdd", "temp", "f_ref", "vcm", "vcm_z", "vpre_lo", "vpre_mid", "vpre_hi", "ring",
            "g_p", "g_i", "reg_pole_hz", "ip_unit_a", "alpha", "r_ohm", "cp_f", "ci_f",
            "div_delay_s", "seeds")


class ParamsError(RuntimeError):
    pass


class Setup:
    """Header, cells and work folder of one corner's runs."""

    def __init__(self, corner=None, work=None, cells=None):
        if os.environ.get("SIGNOFF_HEADER") and corner is None:
            self.header = spice.signoff_header()
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.corner = os.environ.get("SIGNOFF_CORNER", "signoff")
            self.work = pathlib.Path(work or os.environ["SIGNOFF_DIR"]).resolve()
            self.loop_corner = None
        else:
            if not corner:
                raise ParamsError("give a corner outside signoff")
            self.header = spice.header(corner)
            folder = pathlib.Path(cells) if cells else ROOT / "cells"
            self.netlist = "".join((folder / f"{cell}.sp").read_text()
                                   for cell in fit.loopdeck.CELLS)
            self.corner = corner
            self.work = pathlib.Path(work or ROOT / "build" / "work" / "model" / corner).resolve()
            self.loop_corner = corner
        self.work.mkdir(parents=True, exist_ok=True)
        self.vdd = header_value(self.header, "vdd")
        self.rscale = header_value(self.header, "rscale")
        self.cscale = header_value(self.header, "cscale")
        match = re.search(r"^\.temp\s+(\S+)", self.header, re.MULTILINE)
        if not match:
            raise ParamsError("the header sets no temperature")
        self.temp = float(match.group(1))

    def run(self, name, body, expect=()):
        folder = self.work / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = f"puttick model {name}\n{self.header}\n{body}"
        # Dynamic gmin stepping can meet a singular matrix at one step, at a
        # device's internal node (the bias filter's MOS capacitor, a
        # transistor's thermal node in r2c), and then complete; that is let
        # through, any other singular matrix fails the run
        return spice.run(deck, folder, "run", expect=expect, recovered=True), folder


# Netlist reading

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
          "t": 1e12}


def header_value(header, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", header, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ParamsError(f"the header sets no {name}")
    return spice_number(match.group(1))


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ParamsError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def element_value(text, scales):
    """Value of an element: a number, or {number*scale} with a known scale."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        factors = [factor.strip() for factor in text[1:-1].split("*")]
    else:
        factors = [text]
    value = 1.0
    for factor in factors:
        if factor.lower() in scales:
            value *= scales[factor.lower()]
        else:
            value *= spice_number(factor)
    return value


def subcircuit(netlist, name):
    """Ports and element lines of one subcircuit, comments dropped."""
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", netlist,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ParamsError(f"the netlist holds no subcircuit {name}")
    lines = []
    for line in match.group(2).splitlines():
        line = line.partition(";")[0].strip()
        if line and not line.startswith("*"):
            lines.append(line)
    return match.group(1).split(), lines


def filter_elements(netlist, rscale, cscale):
    """R, Cp and Ci of the loop filter from its netlist, with their scales.

    R is the one resistor between vp and vcm. Cp and Ci add every capacitor
    from vp and from vi to ground that the wire load does not stand for.
    """
    ports, lines = subcircuit(netlist, "lpf")
    for node in ("vp", "vi", "vcm", "vss"):
        if node not in ports:
            raise ParamsError(f"the loop filter has no port {node}")
    ground = {"vss", "0"}
    scales = {"rscale": rscale, "cscale": cscale}
    resistors, cp, ci = [], [], []
    for line in lines:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind not in "RC" or len(fields) < 4:
            continue
        if "cwire" in fields[3].lower():
            continue
        nodes = {fields[1], fields[2]}
        if kind == "R" and nodes == {"vp", "vcm"}:
            resistors.append(element_value(fields[3], scales))
        elif kind == "C" and "vp" in nodes and nodes & ground:
            cp.append(element_value(fields[3], scales))
        elif kind == "C" and "vi" in nodes and nodes & ground:
            ci.append(element_value(fields[3], scales))
    if len(resistors) != 1:
        raise ParamsError(f"the loop filter holds {len(resistors)} resistors from vp to vcm, not one")
    if not cp or not ci:
        raise ParamsError("the loop filter holds no capacitor from vp or from vi to ground")
    return resistors[0], sum(cp), sum(ci)


def with_mismatch(netlist, cells, seed):
    """The netlist with a threshold offset on every device of the named cells."""
    rng = np.random.default_rng(seed)
    out = netlist
    for cell in cells:
        match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends[^\n]*\n?", out,
                          re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise ParamsError(f"the netlist holds no subcircuit {cell}")
        drawn = osc.with_mismatch(match.group(0), int(rng.integers(1 << 30)))
        out = out[:match.start()] + drawn + out[match.end():]
    return out


# Operating points

def read_values(log, names):
    """Values that `print` wrote as name = number, the last of each."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([\w.#()\[\]@]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ParamsError(f"the run printed no {', '.join(missing)}")
    return values


PUMP_BENCH = """* Supply and bias
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias en ibp ibi ibr vcm vpre_lo vpre_mid vpre_hi 0 0 vdd vdd vdd 0 bias

* Regulator on ibr, its output on a stand-in for the ring
xreg vcm vcm en ibr vreg vdd 0 reg
rstub vreg 0 215

* Pumps with {direction} held, into sources that follow vcm
xcpp {up} {upb} {dn} {dnb} en icp0 icp1 icp2 icp3 icp4 ibp vpo vdd 0 cp_prop
xcpi {up} {upb} {dn} {dnb} en icp0 icp1 icp2 icp3 icp4 ibi vxo vdd 0 cp_int
vmp vpo vps 0
evp vps 0 vcm 0 1
vmi vxo vxs 0
evi vxs vxoff vcm 0 1
vxoff vxoff 0 {vx_offset:.6f}

* Code from one swept source
vcode code 0 {first}
bicp0 icp0 0 V = {{vdd}} * (floor(v(code)) - 2*floor(v(code)/2))
bicp1 icp1 0 V = {{vdd}} * (floor(v(code)/2) - 2*floor(v(code)/4))
bicp2 icp2 0 V = {{vdd}} * (floor(v(code)/4) - 2*floor(v(code)/8))
bicp3 icp3 0 V = {{vdd}} * (floor(v(code)/8) - 2*floor(v(code)/16))
bicp4 icp4 0 V = {{vdd}} * (floor(v(code)/16) - 2*floor(v(code)/32))

{nodeset}
.options itl1=1000 {DC_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
op
print all
dc vcode {start} {stop} {step}
wrdata pumps.dat i(vmp) i(vmi) v(vcm) v(vpre_lo) v(vpre_mid) v(vpre_hi) v(icp0) v(icp4) {taps}
.endc
.end
"""

# Preset taps 0 to 15 on the bias cell's string; the select holds tap 12 on vpre_mid
TAP_NODES = ([f"v(xbias.sb{tap})" for tap in range(8)]
             + ["v(vpre_lo)", "v(xbias.sl3)", "v(xbias.sl2)", "v(xbias.sl1)", "v(vpre_mid)",
                "v(xbias.sh1)", "v(xbias.sh2)", "v(xbias.sh3)"])

TAP_COLUMNS = [node for node in TAP_NODES if node not in ("v(vpre_lo)", "v(vpre_mid)")]

COLUMNS = ["i(vmp)", "i(vmi)", "v(vcm)", "v(vpre_lo)", "v(vpre_mid)", "v(vpre_hi)", "v(icp0)", "v(icp4)"] + TAP_COLUMNS


def pump_deck(direction, codes, nodeset=None, vx_offset=0.0):
    """DC sweep through the codes with UP or DN held, the pumps fed by the bias cell.

    A sweep starts each point from the last one's solution, where separate
    operating points would each start from rest. The codes run up or down.
    The integral pump's output sits vx_offset above vcm.
    """
    codes = list(codes)
    step = 1 if len(codes) < 2 or codes[1] > codes[0] else -1
    if codes != list(range(codes[0], codes[-1] + step, step)):
        raise ParamsError("the pump sweep takes a run of consecutive codes")
    on, off = "vdd", "0"
    levels = {"up": (on, off, off, on), "dn": (off, on, on, off)}[direction]
    guess = ""
    if nodeset:
        items = [f"v({node})={value:.6g}" for node, value in sorted(nodeset.items())]
        guess = "\n".join([".nodeset " + " ".join(items[:6])] +
                          ["+ " + " ".join(items[index:index + 6]) for index in range(6, len(items), 6)])
    return PUMP_BENCH.format(DC_OPTIONS=DC_OPTIONS, taps=" ".join(TAP_COLUMNS), direction=direction.upper(),
                             vx_offset=vx_offset, first=codes[0] + 0.25,
                             start=codes[0] + 0.25, stop=codes[-1] + 0.25, step=step, nodeset=guess,
                             **dict(zip(("up", "upb", "dn", "dnb"), levels)))


def pump_sweep(setup, netlist, name, direction, codes, nodeset=None, part=False, vx_offset=0.0):
    """Pump currents and presets by code, and the node voltages at the first code.

    Where the sweep stops at a code because the solver finds no solution
    from the code before, each half of the codes is swept again from its
    own operating point, down to single codes.
    """
    codes = list(codes)
    label = f"{name}_{direction}" + (f"_{codes[0]}_{codes[-1]}" if part else "")
    try:
        log, folder = setup.run(label, netlist + pump_deck(direction, codes, nodeset, vx_offset),
                                expect=("pumps.dat",))
    except spice.SpiceError:
        if len(codes) == 1:
            raise
        half = len(codes) // 2
        first = pump_sweep(setup, netlist, name, direction, codes[:half], nodeset, True, vx_offset)
        second = pump_sweep(setup, netlist, name, direction, codes[half:], nodeset, True, vx_offset)
        table = {column: np.concatenate([first[column], second[column]]) for column in COLUMNS}
        table["state"] = first["state"]
        return table
    table = read_table(folder / "pumps.dat", COLUMNS)
    if table["v(icp0)"].size != len(codes):
        raise ParamsError(f"{name}: {table['v(icp0)'].size} sweep points for {len(codes)} codes")

    # Check that the sweep drove the codes it was meant to
    for index, code in enumerate(codes):
        driven = tuple(bool(table[column][index] > setup.vdd / 2) for column in ("v(icp0)", "v(icp4)"))
        if driven != (bool(code & 1), bool(code >> 4 & 1)):
            raise ParamsError(f"{name}: sweep point {index} drove bits {driven}, not code {code}")
    table["state"] = {node: value for node, value in read_state(log).items() if "#" not in node}
    return table


def pump_codes(setup, netlist, name, direction, nodeset, low=CODES[0], high=CODES[-1]):
    """Pump currents at the codes from low to high, swept down and up from the nominal code.

    Both sweeps start at PUMP_CODE, whose operating point the nominal run
    has found, so that no code is solved from rest. At ss with DN held, an
    operating point at code 1 from the nominal state fails at the bias
    cell's divider node.
    """
    if not CODES[0] <= low <= PUMP_CODE <= high <= CODES[-1]:
        raise ParamsError(f"codes {low} to {high} do not hold the nominal code {PUMP_CODE}")
    down = pump_sweep(setup, netlist, f"{name}_down", direction, range(PUMP_CODE, low - 1, -1), nodeset)
    up = pump_sweep(setup, netlist, f"{name}_up", direction, range(PUMP_CODE, high + 1), nodeset)
    table = {column: np.concatenate([down[column][::-1], up[column][1:]]) for column in COLUMNS}
    table["state"] = up["state"]
    return table


def lock_codes(params, n_range, with_seeds=False):
    """Every code that calibration can end on at the ratios of n_range, over the roundings of its counts.

    With seeds, over the nominal parts and every mismatch seed's preset span.
    """
    cases = [None] + (loop.seeds(params) if with_seeds else [])
    return sorted({outcome.code for n in n_range for seed in cases
                   for outcome in loop.calibrate(params, n, seed)})


def code_table(values, codes):
    """A value for every code, NaN where the code was not measured, so that a read of one fails."""
    return [float(values[code]) if code in values else math.nan for code in CODES]


def pump_figures(up, down, codes, name):
    """Presets from the bias cell, and both pumps' currents by code, mean of UP and DN."""
    values = {}
    for index, code in enumerate(codes):
        for direction, table in (("up", up), ("dn", down)):
            values[f"p_{direction}_{code}"] = table["i(vmp)"][index]
            values[f"i_{direction}_{code}"] = table["i(vmi)"][index]
    prop, integral = pump_currents(values, codes)
    presets = {key: float(up[f"v({key})"][0]) for key in ("vcm", "vpre_lo", "vpre_mid", "vpre_hi")}
    if not presets["vpre_lo"] < presets["vpre_mid"] < presets["vpre_hi"]:
        raise ParamsError(f"{name}: the presets are out of order: {presets}")
    taps = [float(up[node][0]) for node in TAP_NODES]
    if not all(low < high for low, high in zip(taps, taps[1:] + [presets["vpre_hi"]])):
        raise ParamsError(f"{name}: the preset taps are out of order: {taps}")
    presets["vpre_taps"] = taps
    return presets, prop, integral


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ParamsError(f"{path}: no rows")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise ParamsError(f"{path}: no column {', '.join(missing)}")
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise ParamsError(f"{path}: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise ParamsError(f"{path}: garbled rows")
    return {name: rows[:, header.index(name)] for name in names}


def pump_currents(values, codes):
    """Proportional and integral pump currents by code, the mean of UP and DN."""
    prop, integral = {}, {}
    for code in codes:
        up_p, dn_p = values[f"p_up_{code}"], values[f"p_dn_{code}"]
        up_i, dn_i = values[f"i_up_{code}"], values[f"i_dn_{code}"]
        # UP sources current through the meter into the output source
        if not (dn_p < 0 < up_p and dn_i < 0 < up_i):
            raise ParamsError(f"code {code}: the pumps' currents have the wrong signs "
                              f"(UP {up_p:.3g}, {up_i:.3g} A; DN {dn_p:.3g}, {dn_i:.3g} A)")
        prop[code] = (up_p - dn_p) / 2
        integral[code] = (up_i - dn_i) / 2
    return prop, integral


def seed_figures(setup, seed, states):
    """Unit current, alpha and preset span with one seed's mismatch.

    Each operating point starts from the nominal one (states, by direction),
    because from rest the solver can fail to find it with some seeds.
    """
    netlist = with_mismatch(setup.netlist, MISMATCH_CELLS, seed)
    codes = (PUMP_CODE,)
    up, down = (pump_sweep(setup, netlist, f"seed_{seed}", direction, codes, states[direction])
                for direction in ("up", "dn"))
    presets, prop, integral = pump_figures(up, down, codes, f"seed {seed}")
    return {"seed": seed,
            "ip_unit_a": prop[PUMP_CODE] / PUMP_CODE,
            "alpha": integral[PUMP_CODE] / prop[PUMP_CODE],
            "span_v": presets["vpre_hi"] - presets["vpre_lo"]}


# Tuning through bias, regulator, ring and converter

def floor_hz(vi, band):
    return float(np.interp(vi, FLOOR_VI, FLOOR_HZ)) * BAND_RATIO ** band


def ring_step(top_hz):
    """Maximum step that gives STEPS_PER_CYCLE points a cycle at top_hz, on the grid, STEP_LIMIT at most."""
    if not (math.isfinite(top_hz) and top_hz > 0):
        raise ParamsError(f"no step for a top frequency of {top_hz!r} Hz")
    step = min(math.floor(1 / (STEPS_PER_CYCLE * top_hz) / STEP_GRID + 1e-9) * STEP_GRID, STEP_LIMIT)
    if step <= 0:
        raise ParamsError(f"{top_hz / 1e9:.3f} GHz needs a step under {STEP_GRID * 1e12:g} ps")
    return step


def mid_top_hz(bands):
    """Highest frequency that any of the bands can reach at vpre_mid, at any corner."""
    low, high = MID_TOP_HZ
    return max(low * (high / low) ** (band / 15) for band in bands)


def rise_top_hz(mid, bands, vi_top):
    """Highest frequency that any of the bands can reach at vi_top, from their points at vpre_mid."""
    missing = [band for band in bands if band not in mid]
    if missing:
        raise ParamsError(f"bands {missing} have no point at vpre_mid")
    return max(mid[band]["freq_hz"] * (1 + RISE_PER_VOLT * max(0.0, vi_top - mid[band]["vi"]))
               for band in bands) * TOP_MARGIN


def schedule(bands, vi):
    """Start of each band's dwell, and the end of the run.

    A step that connects band loads waits longer, as in the osc bench.
    """
    starts, time, previous = [], LEAD - SETTLE, None
    for band in bands:
        starts.append(time)
        time += osc.settle(previous, band, SETTLE) + CYCLES / floor_hz(vi, band)
        previous = band
    return starts, time


def band_sources(bands, starts):
    lines = []
    for bit in range(4):
        points, level = [], None
        for band, start in zip(bands, starts):
            new = "{vdd}" if (band >> bit) & 1 else "0"
            if level is None:
                points.append(f"0 {new}")
            elif new != level:
                points.append(f"{start:.6e} {level} {start + BAND_EDGE:.6e} {new}")
            level = new
        lines.append(f"vband{bit} band{bit}_src 0 pwl({' '.join(points)})")
        lines.append(f"rband{bit} band{bit}_src band{bit} 1000")
    return "\n".join(lines)


def tuning_bench(vi, bands, starts, ring):
    """vi is a volt value, or the name of the bias output that holds it."""
    if isinstance(vi, str):
        control = f"rvi {vi} vi 1"
    else:
        control = f"vvi vi_src 0 {vi}\nrvi vi_src vi 10k"
    return f"""* Supply and bias
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias en ibp ibi ibr vcm vpre_lo vpre_mid vpre_hi 0 0 vdd vdd vdd 0 bias
Nterm_ibp ibp ibp 0 0 nmos_lvt nfin=4 l=42n
Nterm_ibi ibi ibi 0 0 nmos_lvt nfin=1 l=42n

* Control, vp at vcm
{control}

* Regulator, ring and converter
xreg vcm vi en ibr vreg_out vdd 0 reg
rmeter vreg_out vreg {osc.METER_OHMS}
{ring}
xr2c ckp ckn ck vdd 0 r2c
{osc.CK_LOAD}
* Band code, one step per dwell
{band_sources(bands, starts)}
"""


def read_state(log):
    state = {}
    for line in log.splitlines():
        match = re.match(r"^([\w.]+)\s*=\s*([-+0-9.eE]+)$", line.strip())
        if match:
            state[match.group(1).lower()] = float(match.group(2))
    if "vreg" not in state:
        raise ParamsError("the operating point printed no vreg")
    return state


def ring_transient(setup, label, stubbed, running, tstop, probes, step, band=0):
    """A ring deck's transient from the operating point of its stubbed copy, as waves of probes.

    step is the maximum time step. band is the run's first band, which sets
    where its load nodes start.
    """
    op_log, _ = setup.run(f"{label}/op", setup.netlist + f"""
.options noopiter {DC_OPTIONS}
.nodeset v(xr2c.gate_p)={{vdd/2}} v(xr2c.gate_n)={{vdd/2}} v(xr2c.out_p)={{vdd/2}} v(xr2c.out_n)={{vdd/2}}
{stubbed}
.control
op
print all
.endc
.end
""")
    ic = osc.start_state(read_state(op_log), setup.netlist, band)

    def attempt(maximum):
        return setup.run(label, setup.netlist + f"""
.options method=trap
{running}
{osc.ic_lines(ic)}
.tran {maximum:.4g} {tstop:.6e} 0 {maximum:.4g} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=15
run
wrdata waves.dat {' '.join(probes)}
.endc
.end
""", expect=("waves.dat",))[1]

    # A run that stalls at its step runs again at RETRY_STEP, or at 0.6 of a
    # step that is already as short
    retry = RETRY_STEP if step > RETRY_STEP else 0.6 * step
    folder = spice.retry_stall(label, setup.work / label, (lambda: attempt(step), lambda: attempt(retry)))
    return waves.read(folder / "waves.dat", tstop, probes)


def tuning_run(setup, label, vi, vi_volts, bands, top_hz):
    """Frequency, vreg, vi and ring current of each band at one vi, in one transient.

    top_hz is the highest frequency that the bands can reach there, which
    sets the run's maximum step.
    """
    step = ring_step(top_hz)
    starts, tstop = schedule(bands, vi_volts)
    ohms = float(np.interp(vi_volts, FLOOR_VI, STUB_OHMS))
    stubbed = tuning_bench(vi, bands, starts, osc.RING_STUB.format(ohms=ohms))
    data = ring_transient(setup, f"tune_{label}", stubbed, tuning_bench(vi, bands, starts, osc.RING), tstop,
                          ("v(ck)", "v(vreg)", "v(vreg_out)", "v(vi)"), step, band=min(bands))
    return band_points(data, bands, starts, tstop, setup.vdd, label, step)


def halves(bands):
    """The bands, in code order, as two runs; the first is the longer by one at most."""
    bands = list(bands)
    if not bands:
        raise ParamsError("a tuning run needs one band or more")
    cut = (len(bands) + 1) // 2
    return [part for part in (bands[:cut], bands[cut:]) if part]


def tuning_jobs(pool, setup, label, vi, vi_volts, bands, top_hz):
    """Tuning runs of one vi, its bands in halves side by side: a list of futures.

    Each half starts from its own operating point and waits LEAD before its
    first band, as a whole run does. top_hz gives the highest frequency
    that a list of bands can reach at this vi, and so each half's step.
    """
    parts = halves(bands)
    names = [label] if len(parts) == 1 else [f"{label}_{part[0]}to{part[-1]}" for part in parts]
    return [pool.submit(tuning_run, setup, name, vi, vi_volts, part, top_hz(part))
            for name, part in zip(names, parts)]


def tuning_result(futures):
    """The band points of one vi from its runs' futures."""
    points = {}
    for future in futures:
        found = future.result()
        if set(found) & set(points):
            raise ParamsError(f"bands {sorted(set(found) & set(points))} were measured twice at one vi")
        points.update(found)
    return points


def band_points(data, bands, starts, tstop, vdd, label, step):
    t = data["time"]
    ends = list(starts[1:]) + [tstop]
    points = {}
    for previous, band, start, end in zip([None, *bands], bands, starts, ends):
        window = (t >= start + osc.settle(previous, band, SETTLE)) & (t <= end)
        times = measure.crossings(t[window], data["v(ck)"][window], vdd / 2, "rise")
        if times.size < 3:
            raise ParamsError(f"{label}, band {band}: {times.size} rising edges after settling")
        moved = osc.drift(times)
        if abs(moved) > DRIFT_LIMIT:
            raise ParamsError(f"{label}, band {band}: frequency still moving, {moved * 100:+.3f} % "
                              f"within its window")
        frequency = measure.edge_rate(times)
        osc.check_steps(frequency, step, f"{label}, band {band}")
        cycle = (t >= times[0]) & (t <= times[-1])
        # Current into the ring, read across the meter
        shunt = (data["v(vreg_out)"] - data["v(vreg)"]) / osc.METER_OHMS
        points[band] = {"freq_hz": float(frequency),
                        "vreg": float(np.mean(data["v(vreg)"][cycle])),
                        "vi": float(np.mean(data["v(vi)"][cycle])),
                        "i_a": float(measure.average_power(t, -shunt, 1.0, times[0], times[-1]))}
    return points


def search_bands(mid, n_range=loop.N_RANGE):
    """Bands that calibration can end in for each N of n_range.

    These are the bands that band search at vpre_mid finds with either
    rounding of its counts, and their neighbours, because gain calibration
    moves one band at most. A mismatch seed's presets lie outside the
    nominal ones, so every band it can lock in needs the ends of vi too.
    """
    return sorted({near for band in search_visits(mid, n_range)[0]
                   for near in (band - 1, band, band + 1) if 0 <= near <= 15})


def search_visits(mid, n_range):
    """Bands that band search ends in, and every band that it counts, for each N of n_range."""
    found, counted = set(), set()
    for n in n_range:
        for rounding in loop.ROUNDINGS:
            def count_mid(band):
                return loop.count(calibration.SEARCH_WINDOW, mid[band], calibration.F_REF, rounding)

            band, visited = calibration.band_search(count_mid, n)
            found.add(band)
            counted.update(visited)
    return found, counted


# Kv at a lock point, from the ring alone

# In the operating point the clock outputs are held, so the ring sits still
KV_STUB = """vstub_p ckp 0 0
vstub_n ckn 0 0"""


def kv_schedule(freq_hz):
    """Start of each vreg level, below, above and below again, and the end of the run."""
    if not (math.isfinite(freq_hz) and freq_hz > 0):
        raise ParamsError(f"no Kv run at {freq_hz!r} Hz")
    window = (KV_CYCLES + 1) / freq_hz
    starts = [0.0, KV_LEAD + window]
    starts.append(starts[-1] + KV_WAIT + window)
    return starts, starts[-1] + KV_WAIT + window


def kv_bench(band, levels, starts, ring):
    """The ring alone in one band, with vreg from an ideal source through the levels."""
    points = [f"0 {levels[0]:.6f}"]
    for start, before, after in zip(starts[1:], levels, levels[1:]):
        points.append(f"{start:.6e} {before:.6f} {start + BAND_EDGE:.6e} {after:.6f}")
    return f"""* Supply, and vreg from an ideal source
vsup vdd 0 {{vdd}}
vvreg vreg 0 pwl({' '.join(points)})

* Ring and converter, the band held
{ring}
xr2c ckp ckn ck vdd 0 r2c
{osc.CK_LOAD}
{band_sources([band], [0.0])}
"""


def kv_run(setup, band, vreg, freq_hz, label):
    """Kv of one band about vreg from one transient, and the readings that give it.

    freq_hz is the lock frequency, N times f_ref. The operating point stubs
    the ring as the tuning runs do, and the transient starts it on a
    travelling edge with the band's load nodes where the band holds them.
    """
    levels = [vreg - KV_STEP, vreg + KV_STEP, vreg - KV_STEP]
    starts, tstop = kv_schedule(freq_hz)
    step = ring_step(freq_hz * (1 + KV_REACH) * TOP_MARGIN)
    data = ring_transient(setup, label, kv_bench(band, levels, starts, KV_STUB),
                          kv_bench(band, levels, starts, osc.RING), tstop, ("v(ck)", "v(vreg)"), step,
                          band=band)
    readings = kv_points(data, starts, tstop, setup.vdd, f"{label}, band {band}", step)
    return kv_slope(readings, freq_hz, f"{label}, band {band}")


def kv_points(data, starts, tstop, vdd, label, step):
    """Frequency and mean vreg at each level, counted after its lead or wait."""
    t = data["time"]
    ends = list(starts[1:]) + [tstop]
    readings = []
    for index, (start, end) in enumerate(zip(starts, ends)):
        ready = start + (KV_LEAD if index == 0 else KV_WAIT)
        window = (t >= ready) & (t <= end)
        times = measure.crossings(t[window], data["v(ck)"][window], vdd / 2, "rise")
        if times.size < 3:
            raise ParamsError(f"{label}, level {index}: {times.size} rising edges after the wait")
        frequency = measure.edge_rate(times)
        osc.check_steps(frequency, step, f"{label}, level {index}")
        cycle = (t >= times[0]) & (t <= times[-1])
        readings.append((float(frequency), float(np.mean(data["v(vreg)"][cycle]))))
    return readings


def kv_slope(readings, freq_hz, label):
    """Kv from the readings below, above and below vreg again, as (frequency, vreg) pairs.

    The mean of the two readings below stands against the one above, so a
    steady drift of the band falls out of the slope. The change between
    them, as a share of the step's change, is the drift that is checked.
    """
    try:
        (f_low, v_low), (f_high, v_high), (f_again, v_again) = readings
    except (TypeError, ValueError) as error:
        raise ParamsError(f"{label}: Kv takes three readings, below, above and below again") from error
    values = np.array([f_low, v_low, f_high, v_high, f_again, v_again], dtype=float)
    if not (np.all(np.isfinite(values)) and min(f_low, f_high, f_again) > 0 and freq_hz > 0):
        raise ParamsError(f"{label}: a reading is not a finite positive frequency: {readings}")
    below_f, below_v = (f_low + f_again) / 2, (v_low + v_again) / 2
    step = v_high - below_v
    if step <= 0 or abs(v_again - v_low) > KV_DRIFT_LIMIT * step:
        raise ParamsError(f"{label}: vreg reads {v_low:.5f}, {v_high:.5f} and {v_again:.5f} V, "
                          f"not below, above and below again")
    rise = f_high - below_f
    if rise <= 0:
        raise ParamsError(f"{label}: the frequency does not rise with vreg ({below_f / 1e9:.4f} GHz below, "
                          f"{f_high / 1e9:.4f} GHz above)")
    drift = (f_again - f_low) / rise
    if abs(drift) > KV_DRIFT_LIMIT:
        raise ParamsError(f"{label}: the band moved by {drift * 100:+.1f} % of the step's change "
                          f"between its readings below")
    centre = (f_high + below_f) / 2
    if abs(centre / freq_hz - 1) > KV_REACH:
        raise ParamsError(f"{label}: the ring runs at {centre / 1e9:.4f} GHz, not near "
                          f"{freq_hz / 1e9:.4f} GHz")
    return {"kv_hz_per_v": rise / step, "freq_hz": [below_f, f_high], "vreg_v": [below_v, v_high],
            "drift": drift}


def lock_curve(curve, vi_lock, freq_hz, vreg, kv, g_i):
    """A band's tuning curve through the lock point with slope kv times gI.

    The loop model then finds the lock point at the same vi and takes kv as
    Kv there. The ring's current keeps the tuning table's values.
    """
    if not (kv > 0 and g_i > 0):
        raise ParamsError(f"no tuning curve with Kv {kv!r} and gI {g_i!r}")
    step = KV_STEP / g_i
    vi = [vi_lock - step, vi_lock, vi_lock + step]
    return {"vi": vi,
            "vreg": [vreg + g_i * (x - vi_lock) for x in vi],
            "freq_hz": [freq_hz + kv * g_i * (x - vi_lock) for x in vi],
            "i_a": [float(np.interp(x, curve["vi"], curve["i_a"])) for x in vi]}


# Regulator small signal with the ring's own load

def ring_load(table, band, vreg):
    """Mean current of the ring and its slope at vreg, from the tuning runs of one band."""
    curve = table[str(band)]
    volts = np.array(curve["vreg"])
    amps = np.array(curve["i_a"])
    slope, offset = np.polyfit(volts, amps, 1)
    if slope <= 0:
        raise ParamsError(f"band {band}: the ring's current does not rise with vreg")
    return float(offset + slope * vreg), float(slope)


def ring_capacitance(setup, band, vreg, label="ring_ac"):
    """Capacitance of the ring on vreg from .ac at its balanced operating point."""
    levels = "\n".join(f"vband{bit} band{bit} 0 {setup.vdd * ((band >> bit) & 1):g}" for bit in range(4))

    # Start the solver at the balanced point, every ring node at half of vreg
    balanced = {f"xring.{node}": vreg / 2 for node in osc.ring_nodes(setup.netlist)}
    balanced.update({"ckp": vreg / 2, "ckn": vreg / 2})
    items = [f"v({node})={value:.6g}" for node, value in sorted(balanced.items())]
    nodeset = "\n".join([".nodeset " + " ".join(items[:6])] +
                        ["+ " + " ".join(items[index:index + 6]) for index in range(6, len(items), 6)])
    log, _ = setup.run(label, setup.netlist + f"""
vreg vreg 0 {vreg:.6f} ac 1
{levels}
xring vreg band0 band1 band2 band3 ckp ckn 0 ring
xr2c ckp ckn ck vdd 0 r2c
vsup vdd 0 {{vdd}}
{osc.CK_LOAD}
{nodeset}
.nodeset v(xr2c.gate_p)={{vdd/2}} v(xr2c.gate_n)={{vdd/2}} v(xr2c.out_p)={{vdd/2}} v(xr2c.out_n)={{vdd/2}}
.options itl1=1000 {RING_OPTIONS}
.control
ac lin 3 5meg 20meg
let c_ring = -imag(i(vreg)) / (2 * pi * real(frequency))
print c_ring[1]
.endc
.end
""")
    values = read_values(log, ["c_ring[1]"])
    capacitance = values["c_ring[1]"]
    if not 0 < capacitance < 1e-9:
        raise ParamsError(f"the ring's capacitance on vreg reads {capacitance:.3g} F")
    return capacitance


REG_BENCH = """* Supply and bias
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias en ibp ibi ibr vcm vpre_lo vpre_mid vpre_hi 0 0 vdd vdd vdd 0 bias
Nterm_ibp ibp ibp 0 0 nmos_lvt nfin=4 l=42n
Nterm_ibi ibi ibi 0 0 nmos_lvt nfin=1 l=42n

* Inputs about vcm and vpre_mid
evp vp 0 vcm 0 1
vdp vpin vp {dp} ac {ac_p}
evi vi 0 vpre_mid 0 1
vdi viin vi {di} ac {ac_i}

* Regulator on the ring's current, conductance and capacitance
xreg vpin viin en ibr vreg vdd 0 reg
rring vreg 0 {resistance:.6e}
iring vreg 0 {offset:.6e}
cring vreg 0 {c:.6e}
"""


def regulator_gains(setup, load, vi_offset=0.0, label="reg"):
    """dvreg/dvp and dvreg/dvi from two operating points each, vi_offset above vpre_mid."""
    results = {}
    for path in ("p", "i"):
        vreg = []
        for sign in (-1, 1):
            step = {"dp": 0.0, "di": vi_offset}
            step[f"d{path}"] += sign * GAIN_STEP / 2
            body = REG_BENCH.format(ac_p=0, ac_i=0, **step, **load)
            log, _ = setup.run(f"{label}_{path}{'m' if sign < 0 else 'p'}", setup.netlist + body +
                               f".options itl1=1000 {DC_OPTIONS}\n.control\nop\nprint v(vreg)\n.endc\n.end\n")
            vreg.append(read_values(log, ["v(vreg)"])["v(vreg)"])
        results[path] = (vreg[1] - vreg[0]) / GAIN_STEP
    return results["p"], results["i"]


def regulator_pole(setup, load, vi_offset=0.0, label="reg"):
    """-3 dB frequency of vreg from vi, with the ring's load, vi_offset above vpre_mid."""
    body = REG_BENCH.format(dp=0.0, di=vi_offset, ac_p=0, ac_i=1, **load)
    log, folder = setup.run(f"{label}_ac", setup.netlist + body + f""".options itl1=1000 {DC_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
op
ac dec 100 100k 10g
wrdata ac.dat vr(vreg) vi(vreg)
.endc
.end
""", expect=("ac.dat",))
    rows = np.loadtxt(folder / "ac.dat", skiprows=1)
    return pole_frequency(rows[:, 0], rows[:, 1] + 1j * rows[:, 2])


def pole_frequency(freq, response):
    """First frequency at which |response| falls to 1/sqrt(2) of its value at the lowest one."""
    freq = np.asarray(freq, dtype=float)
    gain = np.abs(np.asarray(response)) / abs(response[0])
    below = np.flatnonzero(gain < 1 / math.sqrt(2))
    if freq.size < 2 or below.size == 0 or below[0] == 0:
        raise ParamsError("the regulator's response never falls by 3 dB within the sweep")
    k = below[0]
    x = np.log([freq[k - 1], freq[k]])
    y = gain[k - 1:k + 1] - 1 / math.sqrt(2)
    return float(np.exp(x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])))


# Source impedance of vcm, in series with R in the proportional path

VCM_BENCH = """* Supply and bias, loaded as in the pump runs
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias en ibp ibi ibr vcm vpre_lo vpre_mid vpre_hi 0 0 vdd vdd vdd 0 bias
Nterm_ibp ibp ibp 0 0 nmos_lvt nfin=32 l=42n
Nterm_ibi ibi ibi 0 0 nmos_lvt nfin=2 l=42n
xreg vcm vcm en ibr vreg vdd 0 reg
rstub vreg 0 215

* One ampere of AC current into vcm
iac 0 vcm dc 0 ac 1

.options itl1=1000 {DC_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
op
ac dec 20 10k 3g
wrdata vcm.dat vr(vcm) vi(vcm)
.endc
.end
"""


def vcm_impedance(setup):
    """Impedance of the bias cell's vcm output against frequency, from .ac."""
    _, folder = setup.run("vcm_ac", setup.netlist + VCM_BENCH.format(DC_OPTIONS=DC_OPTIONS), expect=("vcm.dat",))
    table = read_table(folder / "vcm.dat", ["frequency", "vr(vcm)", "vi(vcm)"])
    if table["frequency"].size < 2 or np.any(np.diff(table["frequency"]) <= 0):
        raise ParamsError("the vcm sweep holds no rising frequencies")
    if table["vr(vcm)"][0] <= 0:
        raise ParamsError(f"vcm reads {table['vr(vcm)'][0]:.4g} Ohm at {table['frequency'][0]:g} Hz")
    return {"freq_hz": table["frequency"].tolist(), "re_ohm": table["vr(vcm)"].tolist(),
            "im_ohm": table["vi(vcm)"].tolist()}


# Divider

class DividerCorner:
    def __init__(self, setup):
        self.corner = setup.loop_corner
        self.work = setup.work
        self.vdd = setup.vdd


def divider_delay(setup):
    timing = fit.divider_run(DividerCorner(setup), "divider", DIVIDER_N, DIVIDER_N * calibration.F_REF)
    if not 0 < timing.delay < 1 / (DIVIDER_N * calibration.F_REF) * 3:
        raise ParamsError(f"the divider's delay reads {timing.delay:.3g} s")
    return timing.delay


# All of it

# Tap settling: the step from vpre_lo to each tap that calibration picks, sampled
# from the select to TAP_SPAN after it
TAP_SAMPLE = 1e-9
TAP_SPAN = 200e-9
TAP_LEAD = 20e-9
TAP_SMALL_STEP = 1e-3

TAP_STAGE = """
.subckt tapstage psel0 psel1 ptap0 ptap1 ptap2 ptap3 vi vtap vdd
xbias vdd ibp ibi ibr vcm vpre_lo vtap vpre_hi ptap0 ptap1 ptap2 ptap3 vdd 0 bias
Nlp ibp ibp 0 0 nmos_lvt nfin=4 l=42n
Nli ibi ibi 0 0 nmos_lvt nfin=1 l=42n
Nlr ibr ibr 0 0 nmos_lvt nfin=10 l=42n
xlpf vp vcm vi vcm vdd vdd psel0 psel1 vpre_lo vtap vpre_hi vdd 0 lpf
C_ibp ibp 0 {cwire}
C_ibi ibi 0 {cwire}
C_ibr ibr 0 {cwire}
C_vcm vcm 0 {cwire}
C_vp vp 0 {cwire}
C_vpre_lo vpre_lo 0 {cwire}
C_vpre_hi vpre_hi 0 {cwire}
.ends
"""


def tap_choices(params, n_range, with_seeds):
    """Taps 0 to 16 that calibration picks over N, the seeds and the roundings, and their neighbours.

    The cold start counts while vi still settles, so its tap can lie one
    away from the settled counts' tap.
    """
    f_ref = float(params["f_ref"])
    picked = set()
    for seed in [None] + (loop.seeds(params) if with_seeds else []):
        low, _, high = loop.presets(params, seed)
        for n in n_range:
            for search_rounding in loop.ROUNDINGS:
                start = loop.band_search(params, n, search_rounding)
                for low_rounding, high_rounding in ((math.ceil, math.floor), (math.floor, math.ceil)):
                    def count_presets(band):
                        return (loop.count(calibration.GAIN_WINDOW, loop.frequency(params, band, low), f_ref,
                                           low_rounding),
                                loop.count(calibration.GAIN_WINDOW, loop.frequency(params, band, high), f_ref,
                                           high_rounding))

                    band, _, fail = calibration.gain_calibration(count_presets, start, n)
                    if fail in (calibration.FAIL_ABOVE, calibration.FAIL_BELOW):
                        continue
                    picked.add(calibration.preset_tap(n, *count_presets(band)))
    return sorted({near for tap in picked for near in (tap - 1, tap, tap + 1)
                   if 0 <= near <= calibration.TAP_COUNT})


def tap_settling_deck(taps):
    """One transient: a bias cell and lpf for each tap, vi held at vpre_lo and then stepped to the tap."""
    lines = [TAP_STAGE, f".options method=trap itl1=1000 chgtol=1e-17 trtol=2 {DC_OPTIONS}",
             "vsup vdd 0 {vdd}",
             f"vrise rise 0 pwl(0 0 {TAP_LEAD:.4g} 0 {TAP_LEAD + 20e-12:.6g} {{vdd}})",
             f"vfall fall 0 pwl(0 {{vdd}} {TAP_LEAD:.4g} {{vdd}} {TAP_LEAD + 20e-12:.6g} 0)",
             "vone one 0 {vdd}", "vzero zero 0 0"]
    probes = []
    for tap in taps:
        if tap == calibration.TAP_COUNT:
            psel, bits = ("zero", "rise"), [calibration.MID_TAP >> bit & 1 for bit in range(4)]
            ptap = ["one" if bit else "zero" for bit in bits]
        else:
            psel = ("rise", "zero")
            ptap = []
            for bit in range(4):
                before, after = calibration.MID_TAP >> bit & 1, tap >> bit & 1
                ptap.append({(0, 0): "zero", (1, 1): "one", (0, 1): "rise", (1, 0): "fall"}[before, after])
        lines.append(f"x{tap} {' '.join(psel)} {' '.join(ptap)} vi{tap} vt{tap} vdd tapstage")
        lines.append(f"C_vi{tap} vi{tap} 0 {{cwire}}")
        lines.append(f"C_vt{tap} vt{tap} 0 {{cwire}}")
        probes.append(f"v(vi{tap})")
    stop = TAP_LEAD + TAP_SPAN + 50e-9
    # The select edges carry the only fast change, and the kit's charges pass
    # the truncation test only with a small chgtol
    lines += [f".tran 100p {stop:.6g} 0 200p", ".control",
              "run", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", f"wrdata taps.dat {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines), probes, stop


def tap_settling(setup, taps):
    """vi's way from vpre_lo to each tap, on transistors, as a share of the step still to go.

    Returns the sample times after the select and, by tap, the steps in volts
    and the residual (tap - vi) / (tap - vpre_lo) at each time, the tap's
    voltage taken at the run's end. A step under TAP_SMALL_STEP (tap 8) has
    no residual, and the model settles it as before.
    """
    deck, probes, stop = tap_settling_deck(taps)
    _, folder = setup.run("taps", setup.netlist + deck, expect=("taps.dat",))
    table = read_table(folder / "taps.dat", ["time"] + probes)
    time_s = table["time"]
    if time_s[-1] < stop * 0.999:
        raise ParamsError(f"the tap run stopped at {time_s[-1] * 1e9:.1f} ns of {stop * 1e9:.1f}")
    grid = np.arange(0.0, TAP_SPAN + TAP_SAMPLE / 2, TAP_SAMPLE)
    result = {"t_s": [float(t) for t in grid], "step_v": {}, "residual": {}}
    for tap, probe in zip(taps, probes):
        vi = np.interp(grid + TAP_LEAD, time_s, table[probe])
        start = float(np.interp(TAP_LEAD - 1e-12, time_s, table[probe]))
        final = float(table[probe][-1])
        step = final - start
        result["step_v"][str(tap)] = step
        if abs(step) >= TAP_SMALL_STEP:
            result["residual"][str(tap)] = [float(value) for value in (final - vi) / step]
    return result


def measure_all(setup, log=print, workers=WORKERS, seeds=SEEDS, n_range=None, vi_ends=True):
    """Every parameter of the loop model at one corner, from its own runs.

    A caller that judges the nominal loop alone passes no seeds. A caller
    that locks at a few ratios alone passes them as n_range. The runs at the
    presets cover only the bands that calibration counts at the ratios
    judged, and their neighbours; the others keep vpre_mid alone. The pump
    tables hold only the codes from the nominal one to those that
    calibration gives at the ratios judged (with every seed, and a code
    to spare either side, where seeds are judged), and NaN elsewhere, so
    that a read of any other code fails. Without vi_ends the bands run at
    the three presets alone, for a caller whose loop stays between them.
    """
    params = {"corner": setup.corner, "vdd": setup.vdd, "temp": setup.temp, "f_ref": calibration.F_REF}
    params["r_ohm"], params["cp_f"], params["ci_f"] = filter_elements(setup.netlist, setup.rscale,
                                                                      setup.cscale)
    log(f"filter from the netlist: R {params['r_ohm']:.1f} Ohm, Cp {params['cp_f'] * 1e12:.3f} pF, "
        f"Ci {params['ci_f'] * 1e12:.3f} pF")

    every = list(range(16))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        # Every band at each preset, and the DC runs beside them. A tuning run
        # needs its vi only roughly, for the dwell at the slowest band floor,
        # so the runs at the presets start before the presets are known.
        log("tuning of every band at vpre_mid, pumps, divider and mismatch seeds")
        preset_runs = (("lo", "vpre_lo", PRESET_FLOOR[0]), ("hi", "vpre_hi", PRESET_FLOOR[1]))
        jobs = {"mid": tuning_jobs(pool, setup, "mid", "vpre_mid", 0.45, every, mid_top_hz)}
        nominal_jobs = [pool.submit(pump_sweep, setup, setup.netlist, "nominal", direction, (PUMP_CODE,))
                        for direction in ("up", "dn")]
        divider_job = pool.submit(divider_delay, setup)

        # Every other pump run starts from the nominal operating point at code 16.
        # The model reads the pumps only at the codes that calibration gives,
        # so their sweeps wait for the tuning runs.
        nominal = [job.result() for job in nominal_jobs]
        states = dict(zip(("up", "dn"), (table["state"] for table in nominal)))
        presets, prop, integral = pump_figures(*nominal, (PUMP_CODE,), "nominal")

        # Bands that calibration visits, at the ends of vi too. These runs are
        # queued ahead of the seeds, because they end the longest chain.
        mid = tuning_result(jobs["mid"])
        log("vpre_mid: " + ", ".join(f"{band}:{point['freq_hz'] / 1e9:.3f}" for band, point in mid.items())
            + " GHz")
        mid_hz = {band: point["freq_hz"] for band, point in mid.items()}
        found = search_bands(mid_hz, n_range or loop.N_RANGE)
        if vi_ends:
            log(f"bands that band search finds, and their neighbours, run at {VI_ENDS[0]} and {VI_ENDS[1]} V "
                f"too: {found}")
            # Step each run after vpre_mid from its bands' readings there
            for label, volts in (("vi300", VI_ENDS[0]), ("vi550", VI_ENDS[1])):
                jobs[label] = tuning_jobs(pool, setup, label, volts, volts, found,
                                          lambda part, top=volts: rise_top_hz(mid, part, top))
        else:
            log(f"no runs at {VI_ENDS[0]} and {VI_ENDS[1]} V: the bands hold the presets' points alone")
        counted = sorted(set(found) | search_visits(mid_hz, n_range or loop.N_RANGE)[1])
        log(f"bands that calibration counts at N = {', '.join(map(str, n_range or loop.N_RANGE))}, and their "
            f"neighbours, run at the presets: {counted}")
        for label, vi, volts in preset_runs:
            top = presets[vi] + PRESET_REACH
            jobs[label] = tuning_jobs(pool, setup, label, vi, volts, counted,
                                      lambda part, top=top: rise_top_hz(mid, part, top))
        seed_jobs = [pool.submit(seed_figures, setup, seed, states) for seed in seeds]

        params.update(presets)
        params["ip_code_a"] = code_table(prop, CODES)
        params["ii_code_a"] = code_table(integral, CODES)
        params["ip_unit_a"] = prop[PUMP_CODE] / PUMP_CODE
        params["alpha"] = integral[PUMP_CODE] / prop[PUMP_CODE]
        log(f"vcm {presets['vcm']:.4f} V, presets {presets['vpre_lo']:.4f} / {presets['vpre_mid']:.4f} / "
            f"{presets['vpre_hi']:.4f} V; Ip {params['ip_unit_a'] * 1e6:.3f} uA a code unit at code "
            f"{PUMP_CODE}, alpha {params['alpha']:.5f}")

        params["div_delay_s"] = divider_job.result()
        log(f"divider delay {params['div_delay_s'] * 1e12:.1f} ps at N = {DIVIDER_N}")
        params["seeds"] = [job.result() for job in seed_jobs]
        if seeds:
            spread = {key: [entry[key] for entry in params["seeds"]] for key in ("ip_unit_a", "alpha", "span_v")}
            log(f"{len(seeds)} seeds: " + ", ".join(f"{key} {min(value):.4g} to {max(value):.4g}"
                                                   for key, value in spread.items()))
        runs = {}
        for label, parts in jobs.items():
            runs[label] = tuning_result(parts)
            log(f"tuning at {label} done")

    # Tuning table by band, in rising vi
    ring = {}
    for band in range(16):
        points = sorted((run[band] for run in runs.values() if band in run), key=lambda point: point["vi"])
        ring[str(band)] = {key: [point[key] for point in points] for key in ("vi", "vreg", "freq_hz", "i_a")}
    params["ring"] = ring

    # Pumps at the codes that calibration gives at the ratios judged
    judged = n_range or loop.N_RANGE
    codes = lock_codes(params, judged, with_seeds=bool(seeds))
    low, high = min(codes + [PUMP_CODE]), max(codes + [PUMP_CODE])
    if seeds:
        low, high = max(low - SPARE_CODES, CODES[0]), min(high + SPARE_CODES, CODES[-1])
    log(f"calibration at N = {', '.join(map(str, judged))} gives codes {', '.join(map(str, codes))}"
        + (" over the nominal parts and every seed" if seeds else "") + "; "
        + ("the nominal runs hold them" if low == high else f"pumps swept from code {low} to {high}"))
    if low < high:
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            up, down = pool.map(lambda direction: pump_codes(setup, setup.netlist, "pumps", direction,
                                                             states[direction], low, high), ("up", "dn"))
        _, prop, integral = pump_figures(up, down, range(low, high + 1), "pumps")
        params["ip_code_a"] = code_table(prop, CODES)
        params["ii_code_a"] = code_table(integral, CODES)

    # Tap settling from vpre_lo to the taps that calibration picks
    taps = tap_choices(params, judged, with_seeds=bool(seeds))
    params["tap_settling"] = tap_settling(setup, taps)
    log(f"tap settling from vpre_lo to taps {', '.join(map(str, taps))}: residual at "
        f"{calibration.TAP_SETTLE_CYCLES} cycles " + ", ".join(
            f"{tap}:{zdomain.tap_residual(params['tap_settling'], tap, calibration.TAP_SETTLE_CYCLES / calibration.F_REF):.3f}"
            for tap in map(str, taps) if tap in params["tap_settling"]["residual"]))

    # Regulator with the ring of the band nearest 4 GHz as its load
    target = 16 * calibration.F_REF
    band = min(mid, key=lambda key: abs(mid[key]["freq_hz"] - target))
    vreg = mid[band]["vreg"]
    current, conductance = ring_load(ring, band, vreg)
    load = {"resistance": 1 / conductance, "offset": current - conductance * vreg,
            "c": ring_capacitance(setup, band, vreg)}
    params["vcm_z"] = vcm_impedance(setup)
    at_fc = float(np.interp(calibration.FC, params["vcm_z"]["freq_hz"], params["vcm_z"]["re_ohm"]))
    log(f"vcm source impedance {at_fc:.0f} Ohm (real part) at {calibration.FC / 1e6:g} MHz")
    params["g_p"], params["g_i"] = regulator_gains(setup, load)
    params["reg_pole_hz"] = regulator_pole(setup, load)
    log(f"regulator with band {band}'s ring ({current * 1e3:.3f} mA, {conductance * 1e3:.2f} mS, "
        f"{load['c'] * 1e12:.3f} pF): gP {params['g_p']:.4f}, gI {params['g_i']:.4f}, "
        f"pole {params['reg_pole_hz'] / 1e6:.1f} MHz")
    check(params, with_seeds=bool(seeds))
    return params


def lock_point_params(setup, params, n, band, code, label, workers=WORKERS):
    """A copy of params with the regulator, the pumps and Kv measured again at one lock point.

    The regulator's gains and pole are taken with vi at the lock point and
    that band's ring as the load at the lock point's vreg, and both pumps
    run at the code with the integral pump's output at that vi. Kv comes
    from the ring alone in that band about the lock point's vreg (kv_run),
    and the copy's curve of that band is the line through the lock point
    with that slope. Returns the copy and the operating point.
    """
    vi_lock, kv_table = loop.lock_point(params, n, band)
    freq_hz = n * params["f_ref"]
    local = json.loads(json.dumps(params))
    curve = params["ring"][str(band)]
    vreg = float(np.interp(vi_lock, curve["vi"], curve["vreg"]))
    offset = vi_lock - params["vpre_mid"]
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        pumps = [pool.submit(pump_sweep, setup, setup.netlist, f"{label}_pumps", direction, (code,),
                             None, False, offset) for direction in ("up", "dn")]
        ring = pool.submit(kv_run, setup, band, vreg, freq_hz, f"{label}_kv")

        # Regulator with that band's ring at the lock point
        current, conductance = ring_load(params["ring"], band, vreg)
        load = {"resistance": 1 / conductance, "offset": current - conductance * vreg,
                "c": ring_capacitance(setup, band, vreg, f"{label}_ring_ac")}
        gains = pool.submit(regulator_gains, setup, load, offset, f"{label}_reg")
        pole = pool.submit(regulator_pole, setup, load, offset, f"{label}_reg")
        local["g_p"], local["g_i"] = gains.result()
        local["reg_pole_hz"] = pole.result()
        up, down = (job.result() for job in pumps)
        kv = ring.result()

    # Pumps at the code with vx at the lock point
    _, prop, integral = pump_figures(up, down, (code,), f"{label} pumps")
    local["ip_code_a"][code - 1] = prop[code]
    local["ii_code_a"][code - 1] = integral[code]

    # Kv of the ring alone in place of the table's slope
    local["ring"][str(band)] = lock_curve(curve, vi_lock, freq_hz, vreg, kv["kv_hz_per_v"], local["g_i"])
    point = {"n": n, "band": band, "code": code, "vi_v": vi_lock, "vreg_v": vreg, "g_p": local["g_p"],
             "g_i": local["g_i"], "reg_pole_hz": local["reg_pole_hz"], "alpha": integral[code] / prop[code],
             "kv_hz_per_v": kv["kv_hz_per_v"], "kv_freq_hz": kv["freq_hz"], "kv_vreg_v": kv["vreg_v"],
             "kv_table_hz_per_v": kv_table * params["g_i"] / local["g_i"]}
    return local, point


def check(params, with_seeds=True):
    """Raise ParamsError unless every key is there and sensible."""
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise ParamsError(f"the parameters lack {', '.join(missing)}")
    positive = ("vdd", "f_ref", "vcm", "g_p", "g_i", "reg_pole_hz", "ip_unit_a", "alpha", "r_ohm", "cp_f",
                "ci_f", "div_delay_s")
    for key in positive:
        value = params[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ParamsError(f"{key} is {value!r}, not a positive number")
    if not params["vpre_lo"] < params["vpre_mid"] < params["vpre_hi"]:
        raise ParamsError("the presets are out of order")
    if not params["ring"]:
        raise ParamsError("the tuning table is empty")
    for band, curve in params["ring"].items():
        if not (0 <= int(band) <= 15):
            raise ParamsError(f"no band {band}")
        lengths = {len(curve.get(key, ())) for key in ("vi", "vreg", "freq_hz")}
        if len(lengths) != 1 or lengths == {0}:
            raise ParamsError(f"band {band}: the tuning table's lists are missing or differ in length")
        if np.any(np.diff(curve["vi"]) <= 0) or not all(f > 0 for f in curve["freq_hz"]):
            raise ParamsError(f"band {band}: vi does not rise or a frequency is not positive")
    if with_seeds and not params["seeds"]:
        raise ParamsError("no mismatch seeds")
    for entry in params["seeds"]:
        for key in ("ip_unit_a", "alpha", "span_v"):
            value = entry.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ParamsError(f"a seed's {key} is {value!r}")
    return params


def main():
    import argparse
    import json

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--out", help="write the parameters to this JSON file")
    parser.add_argument("--cells", help="development only: a folder of cells in place of cells/")
    parser.add_argument("--work", help="work folder outside signoff")
    args = parser.parse_args()
    setup = Setup(args.corner, args.work, args.cells)
    params = measure_all(setup, log=lambda text: print(f"params: {text}", flush=True))
    path = pathlib.Path(args.out) if args.out else setup.work / "params.json"
    path.write_text(json.dumps(params, indent=1))
    print(f"params: wrote {path}")


if __name__ == "__main__":
    main()
