"""Random jitter by source"""

import argparse
import concurrent.futures
import csv
import json
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.append(str(ROOT / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402
from osc import CK_LOAD  # noqa: E402

# Drop benches/ again, because its model.py would hide the model package
if sys.path[-1] == str(ROOT / "benches"):
    sys.path.pop()

F_REF = 250e6
N = 16
F_OUT = N * F_REF
F_LOW = 1e4
F_HIGH = 1e8

# Noise grid, wide enough to reach the ring's frequency for its white part
NOISE_POINTS_PER_DECADE = 10
NOISE_START = 1e3
NOISE_STOP = 1e10

# Ring transients at 200 steps a cycle of 4.0 GHz
RING_STEP = 1.25e-12
WARMUP = 6e-9

# Charge kicks: stage outputs of the p side, the n side mirrors them
KICK_NODES = ("p1", "p2", "p3", "ckp")
KICKS_PER_NODE = 12
KICK_CHARGE = 2e-15
KICK_HALF_WIDTH = 2e-12
KICK_SPACING_CYCLES = 4
KICK_SETTLE_CYCLES = 2

# Ring nodes held for the bias points, and how many points a cycle
RING_NODES = ("p1", "n1", "p2", "n2", "p3", "n3", "ckp", "ckn")
BIAS_POINTS = 32

# Hold the converter's outputs too, which fixes its self-biased gates,
# because its operating point reports a singular matrix at some bias points
CONVERTER_NODES = ("xr2c.out_p", "xr2c.out_n", "ck", "xr2c.dummy")

# Short ring runs for band, gain and supply current
SHORT_STEP = 2e-12
SHORT_STOP = 6e-9
SHORT_FROM = 3e-9
KV_STEP = 0.015

# The reference clock's own phase noise, a flat floor at 250 MHz. It is an
# input of the estimate, not a simulation. The specification gives no figure
# for the reference, so the estimate assumes this floor.
REFERENCE_FLOOR_DBC = -140.0

# Bias points through each switching node's edge, from 10 % of its swing to its crossing
EDGE_STATES = 6
EDGE_START = 0.1

# A coarse grid for the edges' .noise, which costs in proportion to its
# points. Device noise is a power law between them.
EDGE_POINTS_PER_DECADE = 2
OBUF_LOAD = 20e-15
OBUF_STEP = 0.5e-12
OBUF_CYCLES = 3

# Rising edges of ck from the converter, and of clk_out through the buffer
CONVERTER_CHAIN = (("xr2c.out_p", "fall"), ("ck", "rise"))
CONVERTER_HELD = ("xr2c.gate_p", "xr2c.gate_n")
BUFFER_CHAIN = (("xobuf.stage1", "fall"), ("xobuf.stage2", "rise"), ("xobuf.stage3", "fall"),
                ("clk_out", "rise"))

# Sources, and their shares of the jitter budget in ps (Architecture, Changes after the first loop)
SOURCES = ("ring", "regulator", "loop_resistor", "vcm", "pumps", "bias", "converter", "buffer", "divider",
           "detector", "reference")
BUDGET = (("ring", ("ring",), 1.5), ("regulator", ("regulator",), 1.0),
          ("loop resistor and vcm", ("loop_resistor", "vcm"), 1.0),
          ("pumps and bias", ("pumps", "bias"), 0.7),
          ("reference path", ("reference", "divider", "detector"), 0.5),
          ("converter and buffer", ("converter", "buffer"), None))


# Travelling-edge start of the ring, as a share of vreg
RING_START = {"p1": 0.0, "n1": 1.0, "p2": 1.0, "n2": 0.0, "p3": 0.0, "n3": 1.0, "ckp": 0.5, "ckn": 0.5}


class NoiseError(RuntimeError):
    pass


def log_default(text):
    print(f"noise: {text}", flush=True)


# Phase and jitter arithmetic

def pair_shifts(reference, kicked, period):
    """Kicked minus reference time of each pair of matching edges.

    Both lists hold the same edges of two runs in order. Raises when they
    differ in length or a pair lies a quarter period or more apart.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.ndim != 1 or reference.shape != kicked.shape or reference.size < 2:
        raise NoiseError(f"edge lists do not pair up: {reference.shape} and {kicked.shape}")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(kicked))):
        raise NoiseError("an edge time is not finite")
    shifts = kicked - reference
    if np.max(np.abs(shifts)) >= period / 4:
        raise NoiseError(f"edges {np.max(np.abs(shifts)) * 1e12:.2f} ps apart, a quarter period or more")
    return shifts


def kick_phase_shifts(edges, shifts, kick_times, period, settle):
    """Phase step of the oscillation at each kick in radians, and the delay before each kick.

    shifts are the edge delays of the kicked run behind the reference run.
    The delay after each kick is averaged over the edges from settle after
    it to the next kick, and compared with the same average before it. A
    later edge is a phase lag, so the step is -2*pi*(after - before)/period.
    """
    edges = np.asarray(edges, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if edges.shape != shifts.shape or kick_times.ndim != 1 or kick_times.size < 1:
        raise NoiseError("edges, shifts and kicks do not match")
    if np.any(np.diff(kick_times) <= 0):
        raise NoiseError("kick times do not increase")
    bounds = np.concatenate([kick_times, [np.inf]])
    before = edges < kick_times[0]
    start = max(kick_times[0] - (kick_times[1] - kick_times[0] if kick_times.size > 1 else 2 * period)
                + settle, edges[0] - 1)
    window = before & (edges >= start)
    if not np.any(window):
        raise NoiseError("no edges before the first kick")
    levels = [float(np.mean(shifts[window]))]
    for index, kick in enumerate(kick_times):
        window = (edges >= kick + settle) & (edges < bounds[index + 1])
        if not np.any(window):
            raise NoiseError(f"no edges between {settle * 1e12:.0f} ps after kick {index} and the next")
        levels.append(float(np.mean(shifts[window])))
    return -2 * math.pi * np.diff(levels) / period, np.array(levels[:-1])


def cycle_phase(times, origin, period):
    """Phase in [0, 2*pi) of each time within the cycle that starts at origin."""
    if not period > 0:
        raise NoiseError(f"period must be positive, not {period}")
    return 2 * math.pi * np.mod((np.asarray(times, dtype=float) - origin) / period, 1.0)


def periodic_mean(phases, values):
    """Mean over one cycle of values sampled at phases, by the periodic trapezoid rule."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or phases.size < 3:
        raise NoiseError(f"a cycle needs three samples or more, not {phases.shape} and {values.shape}")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise NoiseError("a sample of the cycle is not finite")
    order = np.argsort(np.mod(phases, 2 * math.pi))
    x = np.mod(phases, 2 * math.pi)[order]
    y = values[order]
    if np.any(np.diff(x) <= 0):
        raise NoiseError("two samples share one phase")
    x = np.concatenate([x, [x[0] + 2 * math.pi]])
    y = np.concatenate([y, [y[0]]])
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)) / (2 * math.pi))


def periodic_interp(phases, values, at):
    """Values at the phases in at, interpolated linearly around the cycle."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    order = np.argsort(phases)
    x = phases[order]
    y = np.asarray(values, dtype=float)[order]
    return np.interp(np.mod(at, 2 * math.pi), x, y, period=2 * math.pi)


def isf_summary(phases, gamma):
    """Root mean square and mean of an impulse sensitivity function over its cycle."""
    return math.sqrt(periodic_mean(phases, np.square(gamma))), periodic_mean(phases, gamma)


def ring_phase_noise(freq, sensitivity, current_psd, white_index):
    """One-sided phase noise of the ring (rad^2/Hz) from the noise into one node.

    sensitivity holds the phase step per charge (rad/C) at each bias point
    of the cycle. current_psd holds the one-sided noise current (A^2/Hz)
    that each device drives into the node, by device, bias point and
    frequency (one device may leave out the first axis). Each device's noise
    at an offset f is taken through the mean of the sensitivity times its
    noise amplitude, and its white noise near the harmonics, taken at column
    white_index, through the rest of that product's mean square. Devices
    add in power, because a device's noise follows its own bias over the
    cycle.
    """
    freq = np.asarray(freq, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    current_psd = np.asarray(current_psd, dtype=float)
    if current_psd.ndim == 2:
        current_psd = current_psd[None]
    if current_psd.ndim != 3 or current_psd.shape[1:] != (sensitivity.size, freq.size):
        raise NoiseError(f"noise of shape {current_psd.shape} for {sensitivity.size} points "
                         f"and {freq.size} frequencies")
    if np.any(current_psd < 0) or not np.all(np.isfinite(current_psd)):
        raise NoiseError("a noise density is negative or not finite")
    amplitude = np.sqrt(current_psd)
    low = np.sum(np.square(np.mean(sensitivity[None, :, None] * amplitude, axis=1)), axis=0)
    white = sensitivity[None, :] * amplitude[:, :, white_index]
    folded = np.sum(np.mean(np.square(white), axis=1) - np.square(np.mean(white, axis=1)))
    return (low + folded) / np.square(2 * math.pi * freq)


def integrate_psd(freq, psd, f_low=F_LOW, f_high=F_HIGH):
    """Integral of a one-sided density from f_low to f_high.

    The density is taken as a power law between points, which is exact for
    a flat density and for any 1/f^n between them.
    """
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2:
        raise NoiseError(f"density and frequencies do not pair up: {freq.shape} and {psd.shape}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise NoiseError("a density or frequency is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise NoiseError("frequencies must be positive and increase")
    if np.any(psd < 0):
        raise NoiseError("a density is negative")
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise NoiseError(f"the density covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, not "
                         f"{f_low:.3g} to {f_high:.3g} Hz")

    # Clip to the band on a log grid
    log_f = np.log(freq)
    log_p = np.log(np.maximum(psd, 1e-300))
    cut = np.concatenate([[f_low], freq[(freq > f_low) & (freq < f_high)], [f_high]])
    log_cut = np.interp(np.log(cut), log_f, log_p)
    f0, f1 = cut[:-1], cut[1:]
    p0, p1 = np.exp(log_cut[:-1]), np.exp(log_cut[1:])

    # Power law on each piece
    slope = (log_cut[1:] - log_cut[:-1]) / (np.log(f1) - np.log(f0))
    total = 0.0
    for a, b, pa, k in zip(f0, f1, p0, slope):
        if abs(k + 1) < 1e-9:
            total += pa * a * math.log(b / a)
        else:
            total += pa * a / (k + 1) * ((b / a) ** (k + 1) - 1)
    return total


def jitter_ps(freq, phase_psd, f_out=F_OUT, f_low=F_LOW, f_high=F_HIGH):
    """Rms jitter in ps of a one-sided phase density (rad^2/Hz) at f_out."""
    return math.sqrt(integrate_psd(freq, phase_psd, f_low, f_high)) / (2 * math.pi * f_out) * 1e12


def quadrature(values):
    return math.sqrt(sum(value ** 2 for value in values))


def edge_noise_voltage(current_psd, window, capacitance):
    """Rms voltage that a white noise current integrates on a node's capacitance over a window.

    current_psd is one-sided (A^2/Hz), so the charge's variance is half of it
    times the window.
    """
    if not (current_psd >= 0 and window > 0 and capacitance > 0):
        raise NoiseError(f"noise {current_psd} A^2/Hz, window {window} s and capacitance {capacitance} F "
                         "must be positive")
    return math.sqrt(current_psd / 2 * window) / capacitance


def edge_jitter(voltage, slew):
    """Timing error of an edge from a noise voltage on its node and the node's slew."""
    if not (voltage >= 0 and abs(slew) > 0 and math.isfinite(slew)):
        raise NoiseError(f"noise voltage {voltage} V and slew {slew} V/s must be positive")
    return voltage / abs(slew)


def edge_timing_psd(sensitivity, step, current_psd, white_index, edge_rate):
    """One-sided density (s^2/Hz) of an edge's timing from the noise into its node.

    sensitivity holds the timing shift per charge (s/C) at each bias point
    of the edge, step the time between the points, and current_psd the
    one-sided noise current by device, bias point and frequency. Each
    device's slow noise is taken coherently over the edge. Its white noise,
    taken at column white_index, is independent from edge to edge, so its
    variance spreads evenly up to half the edge rate.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    current_psd = np.asarray(current_psd, dtype=float)
    if current_psd.ndim != 3 or current_psd.shape[1] != sensitivity.size:
        raise NoiseError(f"noise of shape {current_psd.shape} for {sensitivity.size} bias points")
    if np.any(current_psd < 0) or not np.all(np.isfinite(current_psd)) or not np.all(np.isfinite(sensitivity)):
        raise NoiseError("a noise density or sensitivity is negative or not finite")
    if not (step > 0 and edge_rate > 0):
        raise NoiseError(f"step {step} s and edge rate {edge_rate} Hz must be positive")
    slow = np.sum(np.square(np.sum(sensitivity[None, :, None] * np.sqrt(current_psd), axis=1) * step), axis=0)
    variance = float(np.sum(np.square(sensitivity)[None, :] * current_psd[:, :, white_index] / 2 * step))
    return np.maximum(slow - slow[white_index], 0.0) + 2 * variance / edge_rate


def edge_windows(data, chain, before):
    """Start, crossing and slew of each node's edge along a chain that ends at its last edge before a time.

    chain lists (node, direction) in the order that the edge passes. Each
    edge starts where its node leaves the rail by EDGE_START of its swing.
    """
    time = data["time"]
    windows = []
    limit = before
    for node, direction in reversed(chain):
        wave = data[f"v({node})"]
        low, high = float(np.min(wave)), float(np.max(wave))
        swing = high - low
        if not swing > 0:
            raise NoiseError(f"{node} does not switch")
        crossings = measure.crossings(time, wave, low + swing / 2, direction)
        crossings = crossings[crossings <= limit]
        if crossings.size == 0:
            raise NoiseError(f"{node} has no {direction} edge before {limit * 1e12:.1f} ps")
        crossing = float(crossings[-1])
        level = low + EDGE_START * swing if direction == "rise" else high - EDGE_START * swing
        starts = measure.crossings(time, wave, level, direction)
        starts = starts[starts < crossing]
        if starts.size == 0:
            raise NoiseError(f"the {direction} edge of {node} at {crossing * 1e12:.1f} ps has no start")
        slew = float(np.interp(crossing, time, np.gradient(wave, time)))
        if (slew > 0) != (direction == "rise"):
            raise NoiseError(f"{node} moves the wrong way at its {direction} crossing")
        windows.insert(0, {"node": node, "start": float(starts[-1]), "crossing": crossing, "slew": slew})
        limit = crossing
    return windows


# Shaping through the loop

def closed_loop(open_loop, freq):
    """1/(1+L) and L/(1+L) at freq."""
    gain = np.asarray(open_loop(np.asarray(freq, dtype=float)), dtype=complex)
    if gain.shape != np.shape(freq) or not np.all(np.isfinite(gain)):
        raise NoiseError("the open-loop gain is not finite at every frequency")
    return 1 / (1 + gain), gain / (1 + gain)


def oscillator_shaped(freq, psd, open_loop):
    """Phase noise of the oscillator itself, high-passed by the loop."""
    error, _ = closed_loop(open_loop, freq)
    return np.asarray(psd) * np.abs(error) ** 2


def vreg_shaped(freq, psd, kv, open_loop):
    """Phase noise from a voltage density at vreg (V^2/Hz), through Kv/f and 1/(1+L)."""
    error, _ = closed_loop(open_loop, freq)
    return np.asarray(psd) * (kv / np.asarray(freq)) ** 2 * np.abs(error) ** 2


def pump_shaped(freq, psd, ip, n, open_loop, share=None):
    """Phase noise from a pump's noise current (A^2/Hz), referred to the input and through N*L/(1+L).

    share is the part of L that the pump's own path carries, 1 for the
    whole loop.
    """
    _, follow = closed_loop(open_loop, freq)
    share = 1.0 if share is None else np.asarray(share)
    return np.asarray(psd) * (2 * math.pi / ip) ** 2 * n ** 2 * np.abs(follow * share) ** 2


def reference_shaped(freq, floor_dbc, n, open_loop):
    """Phase noise of a flat reference floor (dBc/Hz, single sideband) at the output."""
    _, follow = closed_loop(open_loop, freq)
    return 2 * 10 ** (floor_dbc / 10) * n ** 2 * np.abs(follow) ** 2 * np.ones(np.shape(freq))


def path_shares(freq, params, alpha=None):
    """Proportional and integral parts of L from the filter, with the regulator's pole cancelled."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    r, cp = params["r_ohm"], params["cp_f"]
    alpha = params["alpha"] if alpha is None else alpha
    proportional = params["g_p"] * r / (1 + s * r * cp)
    integral = params["g_i"] * alpha / (s * params["ci_f"])
    return proportional / (proportional + integral), integral / (proportional + integral)


def open_loop_gain(params, ip, kv, n=N):
    """L(f) of the architecture's equation (Architecture, Loop), from measured parameters."""
    r, cp, ci = params["r_ohm"], params["cp_f"], params["ci_f"]
    g_p, g_i, alpha = params["g_p"], params["g_i"], params["alpha"]
    pole = params["reg_pole_hz"]

    def gain(freq):
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        filt = g_p * r / (1 + s * r * cp) + g_i * alpha / (s * ci)
        # The detector's 1/(2*pi) per radian cancels the ring's 2*pi, as Kv is in Hz/V
        return (ip * kv / (n * s) * filt / (1 + s / (2 * math.pi * pole))
                * np.exp(-s / (2 * F_REF)))
    return gain


# Decks

class Cells:
    """Header and cell netlist of one corner: signoff's when it set them, else the tree's."""

    def __init__(self, corner):
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = spice.signoff_header()
            self.netlist_path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.netlist = self.netlist_path.read_text()
            self.includes = [f".include {self.netlist_path}"]
        else:
            self.header = spice.header(corner)
            names = ("bias", "cp_prop", "cp_int", "lpf", "reg", "ring", "r2c", "pfd", "obuf", "divn")
            self.includes = [f".include {ROOT / 'cells' / (name + '.sp')}" for name in names]
            self.netlist = "".join((ROOT / "cells" / f"{name}.sp").read_text() for name in names)
        self.vdd = self.value("vdd")
        self.rscale = self.value("rscale")
        self.cscale = self.value("cscale")
        match = re.search(r"^\.temp\s+(\S+)", self.header, re.MULTILINE)
        if not match:
            raise NoiseError("the header sets no temperature")
        self.temp = float(match.group(1))
        for cell in ("bias", "cp_prop", "cp_int", "lpf", "reg", "ring", "r2c", "pfd", "obuf", "divn"):
            self.subcircuit(cell)

    def value(self, name):
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", self.header, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise NoiseError(f"the header sets no {name}")
        return float(match.group(1))

    def subcircuit(self, name):
        match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", self.netlist,
                          re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise NoiseError(f"the netlist holds no {name} cell")
        return match.group(1).split(), match.group(2)

    def element(self, cell, name):
        """Value of one ideal resistor or capacitor of a cell, with its corner scale."""
        _, body = self.subcircuit(cell)
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{\s*([0-9.eE+-]+)([a-zA-Z]*)\s*\*\s*(rscale|cscale)\s*\}}",
                          body, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise NoiseError(f"no scaled element {name} in cell {cell}")
        suffix = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
                  "meg": 1e6}[match.group(2).lower()]
        scale = self.rscale if match.group(3).lower() == "rscale" else self.cscale
        return float(match.group(1)) * suffix * scale

    def deck(self, title, body, control):
        # Shunt every node by 1 TOhm, because with a pump held on, the series
        # switch between its two steering gates and the bias cell's pre-charge
        # switch leave nodes with no DC path, and gmin stepping then reports a
        # singular matrix. The shunts' noise is under 1e-4 of the pumps'.
        return "\n".join([title, self.header, *self.includes, body, ".options rshunt=1e12", ".control",
                          control, ".endc", ".end", ""])


def element_nodes(line):
    """Nodes of one line of a cell: four for a transistor, two for R or C, none for anything else."""
    fields = line.partition(";")[0].split()
    if not fields:
        return []
    kind = fields[0][0].upper()
    if kind == "N":
        return fields[1:5]
    return fields[1:3] if kind in "RC" else []


def ring_inner_nodes(cells):
    """Internal nets of the ring cell."""
    ports, body = cells.subcircuit("ring")
    nodes = {node for line in body.splitlines() for node in element_nodes(line)}
    return sorted(nodes - set(ports) - {"0"})


def band_lines(cells, band):
    return "\n".join(f"vband{bit} band{bit} 0 {cells.vdd if band >> bit & 1 else 0}" for bit in range(4))


def ring_bench(cells, band, vreg, extra=""):
    return f"""* Supply and the ring's own supply
vsup vdd 0 {{vdd}}
vvreg vreg 0 {vreg:.6f}
{band_lines(cells, band)}

* Ring, converter and the converter's load
xring vreg band0 band1 band2 band3 ckp ckn 0 ring
xr2c ckp ckn ck vdd 0 r2c
{CK_LOAD}
{extra}"""


def ring_ic(cells, vreg):
    """Ring on a travelling edge, every load node at vreg, converter at mid supply."""
    ic = {f"xring.{node}": vreg for node in ring_inner_nodes(cells)}
    for node, share in RING_START.items():
        ic[node if node.startswith("ck") else f"xring.{node}"] = share * vreg
    for node in ("gate_p", "gate_n", "out_p", "out_n"):
        ic[f"xr2c.{node}"] = cells.vdd / 2
    items = [f"v({node})={value:.6g}" for node, value in sorted(ic.items())]
    return "\n".join(".ic " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6))


def ring_node(node):
    return node if node.startswith(("ck", "xr2c.")) else f"xring.{node}"


def ring_transient(cells, folder, band, vreg, tstop, step, kicks="", save=()):
    """One ring transient from a vreg source; returns its waves."""
    probes = ["v(ckp)", "v(ckn)", "i(vvreg)", *save]
    body = ring_bench(cells, band, vreg, kicks) + ring_ic(cells, vreg)
    control = "\n".join(["set wr_singlescale", "set wr_vecnames", "option numdgt=15",
                         f"tran {step:.4g} {tstop:.6e} 0 {step:.4g} uic",
                         "wrdata waves.dat " + " ".join(probes)])
    deck = cells.deck(f"ring at vreg {vreg:.4f} V, band {band}", body + "\n.options method=trap", control)
    spice.run(deck, folder, "run", expect=["waves.dat"])
    return waves.read(pathlib.Path(folder) / "waves.dat", tstop, probes)


def differential_edges(data):
    """Zero crossings of ckp - ckn, rising and falling, in time order."""
    swing = data["v(ckp)"] - data["v(ckn)"]
    rising = measure.crossings(data["time"], swing, 0.0, "rise")
    falling = measure.crossings(data["time"], swing, 0.0, "fall")
    return rising, np.sort(np.concatenate([rising, falling]))


def ring_point(cells, folder, band, vreg, step=SHORT_STEP):
    """Frequency and mean supply current of the ring at one vreg."""
    data = ring_transient(cells, folder, band, vreg, SHORT_STOP, step)
    rising, _ = differential_edges(data)
    rising = rising[rising >= SHORT_FROM]
    if rising.size < 4:
        raise NoiseError(f"{folder}: the ring made {rising.size} cycles after {SHORT_FROM * 1e9:g} ns")
    frequency = (rising.size - 1) / (rising[-1] - rising[0])
    window = (data["time"] >= rising[0]) & (data["time"] <= rising[-1])
    current = -np.trapezoid(data["i(vvreg)"][window], data["time"][window]) / (rising[-1] - rising[0])
    return float(frequency), float(current)


def kick_schedule(period):
    """Kick times and the node of each, so that every node's kicks step evenly through a cycle."""
    count = KICKS_PER_NODE * len(KICK_NODES)
    times, nodes = [], []
    for index in range(count):
        # Step the phase by 1/KICKS_PER_NODE of a cycle for each node in turn
        node = KICK_NODES[index % len(KICK_NODES)]
        step = index // len(KICK_NODES)
        times.append(WARMUP + index * KICK_SPACING_CYCLES * period
                     + (step + 0.5 * (index % len(KICK_NODES)) / len(KICK_NODES)) / KICKS_PER_NODE * period)
        nodes.append(node)
    return np.array(times), nodes


def kick_sources(times, nodes):
    lines = []
    for node in KICK_NODES:
        points = ["0 0"]
        peak = KICK_CHARGE / KICK_HALF_WIDTH
        for at, name in zip(times, nodes):
            if name == node:
                points.append(f"{at - KICK_HALF_WIDTH:.6e} 0 {at:.6e} {peak:.6e} "
                              f"{at + KICK_HALF_WIDTH:.6e} 0")
        lines.append(f"ikick_{node} 0 {ring_node(node)} pwl({' '.join(points)})")
    return "* Charge kicks\n" + "\n".join(lines) + "\n"


def measure_isf(cells, work, band, vreg, period_guess, log=log_default):
    """Phase step per charge at every kick, from a kicked and an unkicked run side by side."""
    times, nodes = kick_schedule(period_guess)
    tstop = times[-1] + (KICK_SPACING_CYCLES + 1) * period_guess
    save = [f"v({ring_node(node)})" for node in RING_NODES if not node.startswith("ck")]
    save += [f"v({node})" for node in CONVERTER_NODES + CONVERTER_HELD]
    log(f"ring ISF: {times.size} kicks of {KICK_CHARGE * 1e15:g} fC over {tstop * 1e9:.1f} ns, "
        f"reference and kicked runs side by side")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(ring_transient, cells, work / name, band, vreg, tstop, RING_STEP, extra, save)
                for name, extra in (("isf_reference", ""), ("isf_kicked", kick_sources(times, nodes)))]
        reference, kicked = [job.result() for job in jobs]

    # Edges of both runs, matched
    rising, edges = differential_edges(reference)
    _, kicked_edges = differential_edges(kicked)
    edges = edges[edges > WARMUP / 2]
    kicked_edges = kicked_edges[kicked_edges > WARMUP / 2]
    # A net phase step can add or drop one edge at the end of the run
    count = min(edges.size, kicked_edges.size)
    if abs(edges.size - kicked_edges.size) > 1 or edges[count - 1] < times[-1] + period_guess:
        raise NoiseError(f"{edges.size} edges in the reference run and {kicked_edges.size} in the kicked one")
    edges, kicked_edges = edges[:count], kicked_edges[:count]
    warm = rising[(rising > WARMUP / 2) & (rising < times[0])]
    period = float(np.mean(np.diff(warm)))
    last = rising[rising > times[-1]]
    period_all = (last[-1] - warm[0]) / round((last[-1] - warm[0]) / period)
    shifts = pair_shifts(edges, kicked_edges, period_all)
    steps, delays = kick_phase_shifts(edges, shifts, times, period_all, KICK_SETTLE_CYCLES * period_all)

    # The earlier kicks have moved the kicked run, so each kick lands at the
    # reference run's phase of its own time less the delay it has gathered
    origin = float(warm[-1])
    phases = cycle_phase(times - delays, origin, period_all)
    return {"period": period_all, "origin": origin, "phases": phases, "steps": steps, "nodes": nodes,
            "times": times, "reference": reference}


def bias_states(isf, count=BIAS_POINTS):
    """Ring node voltages at count evenly spaced phases of one late cycle of the reference run."""
    data = isf["reference"]
    period, origin = isf["period"], isf["origin"]
    start = origin + math.floor((isf["times"][-1] - origin) / period) * period
    phases = 2 * math.pi * np.arange(count) / count
    states = []
    for phase in phases:
        at = start + phase / (2 * math.pi) * period
        state = {}
        for node in RING_NODES + CONVERTER_NODES:
            name = f"v({ring_node(node)})"
            state[node] = float(np.interp(at, data["time"], data[name]))
        states.append(state)
    return phases, states


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file (one plot), by name; complex values as complex."""
    text = pathlib.Path(path).read_text(errors="replace")
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in lines if line.startswith("Flags:")).split(":")[1].strip()
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"{path}: not an ASCII raw file ({error})") from error
    names = [lines[start + index].split()[1] for index in range(count)]
    fields = " ".join(lines[values_at:]).split()
    complex_data = "complex" in flags
    table = np.zeros((points, count), dtype=complex if complex_data else float)
    position = 0
    try:
        for row in range(points):
            position += 1  # point index
            for column in range(count):
                field = fields[position]
                if complex_data:
                    real, imag = field.split(",")
                    table[row, column] = complex(float(real), float(imag))
                else:
                    table[row, column] = float(field)
                position += 1
    except (IndexError, ValueError) as error:
        raise NoiseError(f"{path}: the values end early or hold a bad number ({error})") from error
    return {name: table[:, column] for column, name in enumerate(names)}


def device_spectra(path, devices):
    """Frequency and each device's one-sided density, which must add up to the total."""
    vectors = read_ascii_raw(path)
    missing = [device for device in devices if f"onoise_{device}" not in vectors]
    if missing or "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise NoiseError(f"{path}: no noise of {', '.join(missing) or 'the output'}")
    density = np.array([np.square(np.abs(vectors[f"onoise_{device}"])) for device in devices])
    whole = np.square(np.abs(vectors["onoise_spectrum"]))
    if np.max(np.abs(density.sum(axis=0) / whole - 1)) > 0.02:
        raise NoiseError(f"{path}: the devices' noise does not add up to the output noise")
    return np.real(vectors["frequency"]), density


def waves_table(path, names):
    """Columns of a wrdata file written with wr_vecnames, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path}: fewer than two rows of data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise NoiseError(f"{path}: no column {', '.join(missing)}")
    try:
        values = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from error
    if values.ndim != 2 or values.shape[1] != len(header) or not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: the rows do not match the header or hold a value that is not finite")
    return {name: values[:, header.index(name)] for name in names}


def echoed(log, key):
    """Values that a deck echoed as 'key name... = value' lines, by the words between."""
    found = {}
    for match in re.finditer(rf"^{key}\s+(.*?)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        found[tuple(match.group(1).split())] = float(match.group(2))
    return found


def noise_command(output, source="vdummy", points=NOISE_POINTS_PER_DECADE):
    return f"noise v({output}) {source} dec {points} {NOISE_START:g} {NOISE_STOP:g}"


DUMMY_SOURCE = "* Input of the noise analyses, coupled to nothing\nvdummy dummy 0 dc 0 ac 1\nrdummy dummy 0 1k\n"


def hold_name(node):
    return node.replace(".", "_")


def noise_devices(cells):
    """Names that ngspice gives the noisy devices of the ring deck."""
    names = []
    for cell, prefix in (("ring", "xring"), ("r2c", "xr2c")):
        _, body = cells.subcircuit(cell)
        for line in body.splitlines():
            fields = line.partition(";")[0].split()
            if fields and fields[0][0].upper() in "NR":
                names.append(f"{fields[0][0].lower()}.{prefix}.{fields[0].lower()}")
    names += [line.split()[0].lower() for line in CK_LOAD.splitlines() if line.startswith("N")]
    return names


def ring_noise_deck(cells, band, vreg, states, nodes=KICK_NODES):
    """Ring held at each bias point, short-circuit noise of the kicked nodes and their capacitance."""
    held = RING_NODES + CONVERTER_NODES
    holds = [f"vh_{hold_name(node)} {ring_node(node)} 0 dc {states[0][node]:.6f} ac 0" for node in held]
    senses = [f"hs_{node} s_{node} 0 vh_{node} 1" for node in nodes]
    body = (ring_bench(cells, band, vreg).replace(f"vvreg vreg 0 {vreg:.6f}", f"vvreg vreg 0 dc {vreg:.6f} ac 0")
            + "* Ring nodes held at one bias point, and the current of each read as a voltage\n"
            + "\n".join(holds + senses) + "\n" + DUMMY_SOURCE)
    devices = noise_devices(cells)
    control = ["set filetype=ascii", "option numdgt=12"]
    # After a noise analysis its integrated plot is current and its spectra the one before
    for index, state in enumerate(states):
        control.append(f"* Bias point {index}")
        control += [f"alter vh_{hold_name(node)} dc = {state[node]:.6f}" for node in held]
        for node in nodes:
            control.append(noise_command(f"s_{node}") + " 1")
            control += ["setplot previous",
                        f"write ring_{index}_{node}.raw onoise_spectrum "
                        + " ".join(f"onoise_{device}" for device in devices)]
        for source in [f"vh_{node}" for node in nodes] + ["vvreg"]:
            control += [f"alter @{source}[acmag] = 1", "ac lin 1 1e9 1e9",
                        f"let cap = -imag(i({source})) / (2 * pi * 1e9)",
                        f"echo \"capacitance {index} {source} = $&cap\"",
                        f"alter @{source}[acmag] = 0"]
    return cells.deck(f"ring held at {len(states)} bias points, band {band}", body, "\n".join(control))


def ring_noise(cells, folder, band, vreg, states, nodes=KICK_NODES, log=log_default):
    """Noise current density into each kicked node at each bias point, and the capacitances."""
    log(f"ring held at {len(states)} states, noise into {len(nodes)} nodes")
    text = spice.run(ring_noise_deck(cells, band, vreg, states, nodes), folder, "run")
    caps = echoed(text, "capacitance")
    devices = noise_devices(cells)
    psd = {}
    freq = None
    for node in nodes:
        rows = []
        for index in range(len(states)):
            f, density = device_spectra(pathlib.Path(folder) / f"ring_{index}_{node}.raw", devices)
            if freq is None:
                freq = f
            elif f.shape != freq.shape or not np.allclose(f, freq):
                raise NoiseError(f"{folder}: bias point {index} of {node} has another frequency grid")
            rows.append(density)
        # Devices, then bias points, then frequencies
        psd[node] = np.transpose(np.array(rows), (1, 0, 2))
    capacitance = {}
    for source in [f"vh_{node}" for node in nodes] + ["vvreg"]:
        values = [caps.get((str(index), source)) for index in range(len(states))]
        if any(value is None for value in values):
            raise NoiseError(f"{folder}: the deck echoed no capacitance of {source} at every bias point")
        capacitance["vreg" if source == "vvreg" else source.removeprefix("vh_")] = float(np.mean(values))
    return freq, psd, capacitance


def bias_instance(name, ibp, ibi, ibr, vcm, suffix):
    """A bias cell; the caller ends its unused outputs in diodes like their loads."""
    return f"""x{name} en {ibp} {ibi} {ibr} {vcm} vpre_lo{suffix} vpre_mid{suffix} vpre_hi{suffix} 0 0 vdd vdd vdd 0 bias
"""


def diode(node, fins):
    return f"Nterm_{node} {node} {node} 0 0 nmos_lvt nfin={fins} l=42n\n"


def supply_deck(cells, vi, ring_current, ring_conductance, ring_capacitance, vreg):
    """Bias, filter resistor and Cp, regulator and the ring's load, with vi from a noiseless source.

    Two bias cells split its noise by path: biasv supplies vcm, biasc the
    regulator's current.
    """
    offset = ring_current - ring_conductance * vreg
    body = f"""* Supplies and controls
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vhold hold 0 {{vdd}}
vpreset preset 0 0
vpsel0 psel0 0 {{vdd}}
vpsel1 psel1 0 0

* Bias for vcm and for the regulator's current
{bias_instance("biasv", "ibp_v", "ibi_v", "ibr_v", "vcm", "")}{diode("ibp_v", 4)}{diode("ibi_v", 1)}{diode("ibr_v", 8)}
{bias_instance("biasc", "ibp_c", "ibi_c", "ibr", "vcm_c", "_c")}{diode("ibp_c", 4)}{diode("ibi_c", 1)}

* Filter, with vi held at the lock point by a noiseless source
* vx follows vi through a noiseless resistor, because a second source on vx
* across the open hold switch leaves gmin stepping with a singular matrix.
xlpf vp vx vi vcm hold preset psel0 psel1 vpre_lo vpre_mid vpre_hi vdd 0 lpf
vvi vi 0 dc {vi:.6f}
rvx vx vi 1meg noisy=0

* Regulator and the ring as its mean current, conductance and capacitance
xreg vp vi en ibr vreg vdd 0 reg
rring vreg 0 {1 / ring_conductance:.6g} noisy=0
iring vreg 0 dc {offset:.6g}
cring vreg 0 {ring_capacitance:.6g}
{DUMMY_SOURCE}"""
    control = ["set filetype=ascii", "op", "print v(vreg) v(vcm) v(vp)", noise_command("vreg") + " 1",
               "setplot previous", "write supply.raw"]
    return cells.deck("regulator output noise at the lock point", body, "\n".join(control))


def device_totals(vectors):
    """Each device's total output noise vector, leaving out its parts (name_part)."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if not any(other != name and name.startswith(other + "_") for other in names)]
    return {name.removeprefix("onoise_"): vectors[name] for name in totals}


def split_by_instance(vectors, groups):
    """Square sums of the device totals by instance prefix; every device must fall in a group."""
    totals = device_totals(vectors)
    sums = {group: 0.0 for group in groups.values()}
    for device, vector in totals.items():
        path = device.split(".")
        instance = path[1] if len(path) > 2 else path[0]
        group = next((name for prefix, name in groups.items() if instance.startswith(prefix)), None)
        if group is None:
            raise NoiseError(f"noise device {device} belongs to no source")
        sums[group] = sums[group] + np.square(np.abs(vector))
    whole = np.square(np.abs(vectors["onoise_spectrum"]))
    parts = sum(sums.values())
    if np.max(np.abs(parts / whole - 1)) > 0.02:
        raise NoiseError("the devices' noise does not add up to the output noise")

    # Terminations and the dummy input stand outside the circuit, so they must not count
    idle = sums.pop("none")
    if np.any(idle > 0.01 * whole):
        raise NoiseError("a termination or the dummy input adds more than 1 % of the output noise")
    return np.real(vectors["frequency"]), sums


SUPPLY_GROUPS = {"xreg": "regulator", "xlpf": "loop_resistor", "xbiasv": "vcm", "xbiasc": "bias",
                 "rring": "none", "rvx": "none", "rdummy": "none", "nterm": "none"}


def supply_noise(cells, folder, vi, ring_current, ring_conductance, ring_capacitance, vreg, log=log_default):
    log("regulator, loop resistor and vcm noise at vreg")
    spice.run(supply_deck(cells, vi, ring_current, ring_conductance, ring_capacitance, vreg),
              folder, "run", expect=["supply.raw"])
    freq, sums = split_by_instance(read_ascii_raw(pathlib.Path(folder) / "supply.raw"), SUPPLY_GROUPS)
    return freq, sums


def code_lines(code):
    return "\n".join(f"vicp{bit} icp{bit} 0 {{vdd}}" if code >> bit & 1 else f"vicp{bit} icp{bit} 0 0"
                     for bit in range(5))


def pump_deck(cells, code, vp, vi, up, dn, analyses=True):
    """Both pumps with the given switches on, outputs held at the lock point."""
    body = f"""* Supplies, switches and code
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vup up 0 {{vdd * {int(up)}}}
vupb upb 0 {{vdd * {int(not up)}}}
vdn dn 0 {{vdd * {int(dn)}}}
vdnb dnb 0 {{vdd * {int(not dn)}}}
{code_lines(code)}

* Bias
{bias_instance("biasp", "ibp", "ibi", "ibr", "vcm", "")}{diode("ibr", 8)}

* Pumps, outputs held and their currents read as voltages
xcpp up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibp vpo vdd 0 cp_prop
xcpi up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibi vxo vdd 0 cp_int
vhp vpo 0 dc {vp:.6f}
vhi vxo 0 dc {vi:.6f}
hsp sp 0 vhp 1
hsi si 0 vhi 1
{DUMMY_SOURCE}"""
    control = ["set filetype=ascii", "op", "print i(vhp) i(vhi)"]
    if analyses:
        control += [noise_command("sp") + " 1", "setplot previous", "write prop.raw",
                    noise_command("si") + " 1", "setplot previous", "write integral.raw"]
    return cells.deck("pump output noise", body, "\n".join(control))


PUMP_GROUPS = {"xcpp": "pumps", "xcpi": "pumps", "xbiasp": "bias", "rdummy": "none", "nterm": "none"}


def pump_noise(cells, folder, code, vp, vi, log=log_default):
    """Noise current densities of both pumps while on, by source."""
    log(f"pump noise at code {code}, both switches on")
    spice.run(pump_deck(cells, code, vp, vi, True, True), folder, "run", expect=["prop.raw", "integral.raw"])
    result = {}
    for path in ("prop", "integral"):
        freq, result[path] = split_by_instance(read_ascii_raw(pathlib.Path(folder) / f"{path}.raw"),
                                               PUMP_GROUPS)
    return freq, result


PFD_STEP = 2e-12
PFD_STOP = 12.4e-9

# The detector decks hold no ring, and nothing moves between reference edges.
# A charge tolerance at the scale of this kit's node charges keeps the step
# short through every edge, so the step may grow to 20 ps between them
# ("What is known about the tools here", Seen in the third review).
QUIET_OPTIONS = "chgtol=1e-17 trtol=1"
QUIET_MAX_STEP = 20e-12


def pfd_deck(cells, code, vp, vi, step=PFD_STEP, stop=PFD_STOP, probes=("v(up)", "v(dn)"), body_only=False):
    """Detector with both inputs in phase, driving both pumps."""
    body = f"""* Supplies and code
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vrst rst 0 0
{code_lines(code)}

* Reference and feedback together, 15 ps edges through 300 ohm
vref ref_src 0 pulse(0 {{vdd}} 1.2n 15p 15p 1.98n 4n)
rref ref_src ref 300
vfb fb_src 0 pulse(0 {{vdd}} 1.2n 15p 15p 1.98n 4n)
rfb fb_src fb 300

* Detector and its loads, the pumps, with their outputs held
xpfd ref fb rst up upb dn dnb hold inphase vdd 0 pfd
{bias_instance("biasp", "ibp", "ibi", "ibr", "vcm", "")}{diode("ibr", 8)}
xcpp up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibp vpo vdd 0 cp_prop
xcpi up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibi vxo vdd 0 cp_int
vhp vpo 0 dc {vp:.6f}
vhi vxo 0 dc {vi:.6f}
Cinphase inphase 0 0.5f
"""
    if body_only:
        return body
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=15",
               f"tran {step:g} {stop:g} 0 {QUIET_MAX_STEP:g} uic",
               "wrdata waves.dat " + " ".join(probes)]
    return cells.deck("detector pulse width in lock", body + f".options method=trap {QUIET_OPTIONS}\n",
                      "\n".join(control))


def pump_on_time(cells, folder, code, vp, vi, log=log_default):
    """Mean of the UP and DN pulse widths with both inputs in phase, after the first cycle."""
    log("detector pulse width with its inputs in phase")
    spice.run(pfd_deck(cells, code, vp, vi), folder, "run", expect=["waves.dat"])
    data = waves.read(pathlib.Path(folder) / "waves.dat", PFD_STOP, ("v(up)", "v(dn)"))
    widths = []
    for name in ("v(up)", "v(dn)"):
        on = measure.crossings(data["time"], data[name], cells.vdd / 2, "rise")
        off = measure.crossings(data["time"], data[name], cells.vdd / 2, "fall")
        on = on[on > 4e-9]
        if on.size < 2:
            raise NoiseError(f"{folder}: {on.size} {name} pulses after the first cycle")
        for edge in on:
            after = off[off > edge]
            if after.size == 0:
                raise NoiseError(f"{folder}: a {name} pulse does not end")
            widths.append(after[0] - edge)
    width = float(np.mean(widths))
    if not 0 < width < 1e-9:
        raise NoiseError(f"{folder}: pulse width {width * 1e12:.1f} ps")
    return width


def instance_nodes(cells, cell, instance, connections, driven=()):
    """Deck names of every node of one instance and of its own instances, less the supplies and driven nets."""
    ports, body = cells.subcircuit(cell)
    mapping = dict(zip(ports, connections))

    def name(node):
        return "0" if node == "0" else mapping.get(node, f"{instance}.{node}")

    found = set()
    for line in body.splitlines():
        found.update(name(node) for node in element_nodes(line))
        fields = line.partition(";")[0].split()
        if fields and fields[0][0].upper() == "X":
            inner = [name(node) for node in fields[1:-1]]
            found.update(instance_nodes(cells, fields[-1], f"{instance}.{fields[0].lower()}", inner))
    return sorted(found - {"0", "vdd"} - set(driven))


def deck_nodes(cells, body):
    """Deck names of every node of a deck body, inside its instances too, less the nets that sources drive."""
    driven, found = set(), set()
    for line in body.splitlines():
        fields = line.partition(";")[0].split()
        if not fields:
            continue
        kind = fields[0][0].upper()
        if kind == "V":
            driven.update(fields[1:3])
        elif kind == "N":
            found.update(fields[1:5])
        elif kind in "RC":
            found.update(fields[1:3])
        elif kind == "X":
            found.update(instance_nodes(cells, fields[-1], fields[0].lower(), fields[1:-1]))
    return sorted(found - driven - {"0", "vdd"})


def deck_devices(cells, body, path=""):
    """Names that ngspice gives the noisy devices of a deck body, inside its instances too."""
    names = []
    for line in body.splitlines():
        fields = line.partition(";")[0].split()
        if not fields:
            continue
        kind = fields[0][0].upper()
        name = fields[0].lower()
        if kind in "NR":
            names.append(f"{kind.lower()}.{path}.{name}" if path else name)
        elif kind == "X":
            _, inner = cells.subcircuit(fields[-1])
            names += deck_devices(cells, inner, f"{path}.{name}" if path else name)
    return names


def deck_name(cell_ports, connections, instance, node):
    return dict(zip(cell_ports, connections)).get(node, f"{instance}.{node}")


def edge_states(data, windows, held):
    """Every held node's voltage at EDGE_STATES points through each window, and the node sensed at each."""
    states, sensed = [], []
    for window in windows:
        step = (window["crossing"] - window["start"]) / EDGE_STATES
        for index in range(EDGE_STATES):
            at = window["start"] + (index + 0.5) * step
            states.append({node: float(np.interp(at, data["time"], data[f"v({node})"])) for node in held})
            sensed.append(window["node"])
    return states, sensed


def held_noise_deck(cells, title, body, held, states, sensed, devices):
    """Every held node at each state, the noise current into the state's sensed node and its capacitance."""
    holds = [f"vh_{hold_name(node)} {node} 0 dc {states[0][node]:.6f} ac 0" for node in held]
    senses = [f"hs_{hold_name(node)} s_{hold_name(node)} 0 vh_{hold_name(node)} 1" for node in sorted(set(sensed))]
    body += ("* Nodes held at one bias point, and the current of each sensed node read as a voltage\n"
             + "\n".join(holds + senses) + "\n" + DUMMY_SOURCE)
    control = ["set filetype=ascii", "option numdgt=12"]
    for index, (state, node) in enumerate(zip(states, sensed)):
        source = f"vh_{hold_name(node)}"
        control.append(f"* Bias point {index}")
        control += [f"alter vh_{hold_name(name)} dc = {state[name]:.6f}" for name in held]
        control += [noise_command(f"s_{hold_name(node)}", points=EDGE_POINTS_PER_DECADE) + " 1", "setplot previous",
                    f"write edge_{index}.raw onoise_spectrum " + " ".join(f"onoise_{device}" for device in devices),
                    f"alter @{source}[acmag] = 1", "ac lin 1 1e9 1e9",
                    f"let cap = -imag(i({source})) / (2 * pi * 1e9)",
                    f"echo \"capacitance {index} = $&cap\"", f"alter @{source}[acmag] = 0"]
        # Drop the point's plots, because each write searches every plot kept, and 20 points took 7 times as long
        control.append("destroy all")
    return cells.deck(title, body, "\n".join(control))


def held_noise(cells, folder, title, body, held, states, sensed):
    """Noise current by device, bias point and frequency, and the sensed node's capacitance at each point."""
    devices = deck_devices(cells, body)
    text = spice.run(held_noise_deck(cells, title, body, held, states, sensed, devices), folder, "run")
    caps = echoed(text, "capacitance")
    freq, rows, capacitance = None, [], []
    for index in range(len(states)):
        f, density = device_spectra(pathlib.Path(folder) / f"edge_{index}.raw", devices)
        if freq is not None and (f.shape != freq.shape or not np.allclose(f, freq)):
            raise NoiseError(f"{folder}: bias point {index} has another frequency grid")
        freq = f
        rows.append(density)
        value = caps.get((str(index),))
        if value is None or not value > 0:
            raise NoiseError(f"{folder}: no positive capacitance at bias point {index}")
        capacitance.append(value)
    return freq, np.transpose(np.array(rows), (1, 0, 2)), np.array(capacitance)


def chain_timing(freq, windows, psd, capacitance, white_index, edge_rate):
    """Timing density (s^2/Hz) of a chain's last edge, each node's edge passing on to the next unchanged.

    The charge that a node's noise adds during its edge shifts its crossing
    by the charge over the capacitance and the slew.
    """
    total = np.zeros_like(freq)
    for order, window in enumerate(windows):
        part = slice(order * EDGE_STATES, (order + 1) * EDGE_STATES)
        sensitivity = 1 / (capacitance[part] * abs(window["slew"]))
        step = (window["crossing"] - window["start"]) / EDGE_STATES
        total = total + edge_timing_psd(sensitivity, step, psd[:, part, :], white_index, edge_rate)
    return total


def converter_noise(cells, folder, band, vreg, isf, log=log_default):
    """Timing density of ck's rising edge from the converter's noise, at the ring run's bias points."""
    data = isf["reference"]
    windows = edge_windows(data, CONVERTER_CHAIN, isf["times"][-1])
    held = [ring_node(node) for node in RING_NODES] + list(CONVERTER_NODES + CONVERTER_HELD)
    states, sensed = edge_states(data, windows, held)
    log(f"converter edge noise at {len(states)} bias points")
    body = ring_bench(cells, band, vreg)
    freq, psd, capacitance = held_noise(cells, folder, f"converter held through its edge, band {band}",
                                        body, held, states, sensed)
    return freq, windows, psd, capacitance


def buffer_body(cells):
    return f"""* Supply, and the buffer into the pad load
vsup vdd 0 {{vdd}}
xobuf ck clk_out vdd 0 obuf
cload clk_out 0 {OBUF_LOAD:.4g}
"""


def buffer_noise(cells, folder, isf, log=log_default):
    """Timing density of clk_out's rising edge from the buffer's noise, driven by the ring run's ck."""
    folder = pathlib.Path(folder)
    data = isf["reference"]
    period = isf["period"]

    # Take the last cycles of the ring run's clock
    end = isf["times"][-1]
    late = (data["time"] >= end - OBUF_CYCLES * period) & (data["time"] <= end)
    times = data["time"][late] - data["time"][late][0]
    points = " ".join(f"{t:.6e} {v:.6f}" for t, v in zip(times, data["v(ck)"][late]))
    stop = float(times[-1])
    nodes = [node for node, _ in BUFFER_CHAIN]
    probes = ["v(ck)"] + [f"v({node})" for node in nodes]
    control = "\n".join(["set wr_singlescale", "set wr_vecnames", "option numdgt=15",
                         f"tran {OBUF_STEP:g} {stop:.6e} 0 {OBUF_STEP:g}", "wrdata waves.dat " + " ".join(probes)])
    body = buffer_body(cells) + f"* The converter's clock from the ring run\nvck ck 0 pwl({points})\n"

    # Run the buffer on it, then hold it through its edges
    log(f"buffer driven by {OBUF_CYCLES} cycles of the ring run's ck")
    # The buffer's operating point, with its input held low, may pass a
    # singular point while gmin stepping solves it (seen at ss with 0.3 fF
    # wires); a stepping that completes is let through, as in the osc bench
    spice.run(cells.deck("buffer on the ring's clock", body + ".options method=trap", control),
              folder / "transient", "run", expect=["waves.dat"], recovered=True)
    waves_ = waves.read(folder / "transient" / "waves.dat", stop, probes)
    windows = edge_windows(waves_, BUFFER_CHAIN, stop - period / 4)
    held = ["ck"] + nodes
    states, sensed = edge_states(waves_, windows, held)
    log(f"buffer edge noise at {len(states)} bias points")
    freq, psd, capacitance = held_noise(cells, folder / "held", "buffer held through its edge", buffer_body(cells),
                                        held, states, sensed)
    return freq, windows, psd, capacitance


DIVIDER_CONNECTIONS = ("ck", "n0", "n1", "n2", "n3", "n4", "rstb", "fb", "vdd", "0")
DETECTOR_CONNECTIONS = ("ref", "fb", "rst", "up", "upb", "dn", "dnb", "hold", "inphase", "vdd", "0")

# The divider's clock-to-output path, ck rising to fb rising
DIVIDER_CHAIN = (("fbb", "fall"), ("fb", "rise"))

# Each output of the detector rises from its own input and falls from the
# common reset. The reset's own path moves both falling edges alike, so the
# pumps' net charge does not see it, and it is left out.
DETECTOR_CHAINS = tuple(((f"{side}_latch_b", first), (f"{side}_q", second), (f"{side}_buffer", first),
                         (side, second))
                        for side in ("up", "dn") for first, second in (("fall", "rise"), ("rise", "fall")))
DIVIDER_STEP = 1e-12
DIVIDER_RELEASE_CYCLES = 4.25
DETECTOR_STEP = 0.5e-12
DETECTOR_STOP = 6.4e-9

# The detector's own gates on fb, as inverters. The cell itself as the load
# leaves its gate capacitors without a DC path, and the operating point singular.
FB_LOAD = """* Feedback inputs of pfd
Nload_delay_n ld_delay fb 0 0 nmos_rvt nfin=1 l=42n
Nload_delay_p ld_delay fb vdd vdd pmos_rvt nfin=1 l=42n
Nload_sample_n ld_sample fb 0 0 nmos_rvt nfin=1 l=42n
Nload_sample_p ld_sample fb vdd vdd pmos_rvt nfin=1 l=42n
Nload_latch_n ld_latch fb 0 0 nmos_lvt nfin=2 l=21n
Nload_latch_p ld_latch fb vdd vdd pmos_lvt nfin=2 l=21n
Cw_ld_delay ld_delay 0 {cwire}
Cw_ld_sample ld_sample 0 {cwire}
Cw_ld_latch ld_latch 0 {cwire}
Cw_fb fb 0 {cwire}
"""


def divider_body(cells, n):
    ratio = "\n".join(f"vn{bit} n{bit} 0 {{vdd}}" if n >> bit & 1 else f"vn{bit} n{bit} 0 0" for bit in range(5))
    return f"""* Supply and ratio
vsup vdd 0 {{vdd}}
{ratio}

* Divider, loaded by the detector's feedback input
xdivn {' '.join(DIVIDER_CONNECTIONS)} divn
{FB_LOAD}"""


def divider_noise(cells, folder, n, isf, log=log_default):
    """Timing density of fb's rising edge from the divider's noise, clocked by the ring run's ck."""
    folder = pathlib.Path(folder)
    data = isf["reference"]
    period = isf["period"]
    release = DIVIDER_RELEASE_CYCLES * period
    stop = release + (n + 4) * period

    # Take the ring run's clock after its warm-up, long enough for one fb edge
    begin = WARMUP
    if begin + stop > data["time"][-1]:
        raise NoiseError("the ring run is too short to clock the divider")
    window = (data["time"] >= begin) & (data["time"] <= begin + stop)
    times = data["time"][window] - begin
    points = " ".join(f"{t:.6e} {v:.6f}" for t, v in zip(times, data["v(ck)"][window]))
    ports, _ = cells.subcircuit("divn")
    chain = [(deck_name(ports, DIVIDER_CONNECTIONS, "xdivn", node), direction) for node, direction in DIVIDER_CHAIN]
    held = deck_nodes(cells, divider_body(cells, n) + "vrstb rstb 0 {vdd}\n")
    probes = sorted(set(f"v({node})" for node in held) | {"v(fb)"})
    body = divider_body(cells, n) + (f"* The converter's clock from the ring run, and the release\n"
                                     f"vck ck 0 pwl({points})\n"
                                     f"vrstb rstb 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {{vdd}})\n")
    control = "\n".join(["set wr_singlescale", "set wr_vecnames", "option numdgt=15",
                         f"tran {DIVIDER_STEP:g} {stop:.6e} 0 {DIVIDER_STEP:g}",
                         "wrdata waves.dat " + " ".join(probes)])

    # Run the divider to its first fb edge after the release, then hold it through that edge
    log(f"divider by {n} on the ring run's ck for {stop * 1e9:.1f} ns")
    spice.run(cells.deck("divider on the ring's clock", body + ".options method=trap", control),
              folder / "transient", "run", expect=["waves.dat"])
    waves_ = waves.read(folder / "transient" / "waves.dat", stop, probes)
    windows = edge_windows(waves_, chain, stop)
    if windows[0]["start"] < release:
        raise NoiseError(f"the divider gives no fb edge after its release at {release * 1e9:.3f} ns")
    states, sensed = edge_states(waves_, windows, held)
    log(f"divider edge noise at {len(states)} bias points")
    body = divider_body(cells, n) + "vrstb rstb 0 {vdd}\n"
    freq, psd, capacitance = held_noise(cells, folder / "held", "divider held through its edge", body, held,
                                        states, sensed)
    return freq, windows, psd, capacitance


def detector_noise(cells, folder, code, vp, vi, log=log_default):
    """Timing density of each edge of UP and DN from the detector's noise, in lock with both inputs in phase."""
    folder = pathlib.Path(folder)
    ports, _ = cells.subcircuit("pfd")
    body = pfd_deck(cells, code, vp, vi, body_only=True)
    held = deck_nodes(cells, body)
    probes = sorted(set(f"v({node})" for node in held))

    # Run the detector through its second reference cycle
    log("detector edges with its inputs in phase")
    spice.run(pfd_deck(cells, code, vp, vi, DETECTOR_STEP, DETECTOR_STOP, probes), folder / "transient", "run",
              expect=["waves.dat"])
    waves_ = waves.read(folder / "transient" / "waves.dat", DETECTOR_STOP, probes)
    chains = [[(deck_name(ports, DETECTOR_CONNECTIONS, "xpfd", node), direction) for node, direction in chain]
              for chain in DETECTOR_CHAINS]
    windows = [edge_windows(waves_, chain, DETECTOR_STOP) for chain in chains]
    if min(chain[0]["start"] for chain in windows) < DETECTOR_STOP - 1 / F_REF:
        raise NoiseError("an edge of the detector comes from before its last reference cycle")

    # Hold it through every edge of that cycle
    windows = [window for chain in windows for window in chain]
    states, sensed = edge_states(waves_, windows, held)
    log(f"detector edge noise at {len(states)} bias points")
    freq, psd, capacitance = held_noise(cells, folder / "held", "detector held through its edges", body, held,
                                        states, sensed)
    return freq, windows, psd, capacitance


# Estimate

def ring_vreg(params, band, f_out):
    """vreg of the band at f_out, from the tuning table of the parameters."""
    try:
        table = params["ring"][str(band)]
        freq = np.asarray(table["freq_hz"], dtype=float)
        vreg = np.asarray(table["vreg"], dtype=float)
    except (KeyError, TypeError) as error:
        raise NoiseError(f"the parameters hold no tuning of band {band}: {error}") from error
    if freq.size < 2 or freq.shape != vreg.shape or np.any(np.diff(freq[np.argsort(vreg)]) <= 0):
        raise NoiseError(f"band {band}: the tuning table does not rise with vreg")
    order = np.argsort(freq)
    if not freq[order][0] <= f_out <= freq[order][-1]:
        raise NoiseError(f"band {band} spans {freq.min() / 1e9:.4f} to {freq.max() / 1e9:.4f} GHz, "
                         f"not {f_out / 1e9:.4f} GHz")
    return float(np.interp(f_out, freq[order], vreg[order]))


def log_interp(freq, grid, psd):
    """A density on another frequency grid, interpolated in log-log."""
    return np.exp(np.interp(np.log(freq), np.log(grid), np.log(np.maximum(psd, 1e-300))))


def ring_sources(isf, states_phases, freq, psd, capacitance, white_index):
    """Ring phase noise from every node, and the ISF by node type."""
    total = np.zeros_like(freq)
    summary = {}
    late = isf["reference"]["time"] > isf["times"][-1] - 4 * isf["period"]
    for node in KICK_NODES:
        mine = np.array([name == node for name in isf["nodes"]])
        phases = isf["phases"][mine]
        sensitivity = isf["steps"][mine] / KICK_CHARGE
        at = periodic_interp(phases, sensitivity, states_phases)
        # The n side runs half a cycle behind with the same sensitivity and noise
        total += 2 * ring_phase_noise(freq, at, psd[node], white_index)
        trace = isf["reference"][f"v({ring_node(node)})"][late]
        q_max = capacitance[node] * float(np.ptp(trace))
        rms, dc = isf_summary(phases, sensitivity * q_max)
        summary[node] = {"gamma_rms": rms, "gamma_dc": dc, "q_max_c": q_max,
                         "capacitance_f": capacitance[node], "phases": phases,
                         "gamma": sensitivity * q_max}
    return total, summary


LOCK_KEYS = ("n", "band", "code", "vi", "kv_hz_per_v", "ip_a", "alpha", "open_loop")


def check_lock(lock):
    for key in LOCK_KEYS:
        if key not in lock:
            raise NoiseError(f"the lock point holds no {key}")
    kv, ip, alpha = float(lock["kv_hz_per_v"]), float(lock["ip_a"]), float(lock["alpha"])
    if not (kv > 0 and ip > 0 and alpha > 0 and callable(lock["open_loop"])):
        raise NoiseError(f"Kv {kv} Hz/V, Ip {ip} A and alpha {alpha} must be positive and L a function")


def measure_sources(work, params, lock, say):
    """Every source's own density at the lock's band, from the runs of the cells."""
    cells = Cells(params["corner"])
    if abs(cells.vdd - params["vdd"]) > 1e-6:
        raise NoiseError(f"the cells run at {cells.vdd} V and the parameters at {params['vdd']} V")
    n, band = int(lock["n"]), int(lock["band"])
    f_ref = float(params.get("f_ref", F_REF))
    f_out = n * f_ref

    # Start the detector and pump runs, which need no ring run
    vcm, vi = float(params["vcm"]), float(lock["vi"])
    code = int(lock["code"])
    pool = concurrent.futures.ThreadPoolExecutor(6)
    try:
        detector_job = pool.submit(detector_noise, cells, work / "detector", code, vcm, vi, say)
        pfd_job = pool.submit(pump_on_time, cells, work / "pfd", code, vcm, vi, say)
        pump_job = pool.submit(pump_noise, cells, work / "pumps", code, vcm, vi, say)

        # Ring at the lock point and just above it
        vreg = ring_vreg(params, band, f_out)
        say(f"band {band}, vreg {vreg:.4f} V for {f_out / 1e9:.3f} GHz")
        jobs = [pool.submit(ring_point, cells, work / f"ring_{index}", band, vreg + index * KV_STEP, RING_STEP)
                for index in (0, 1)]
        (f0, i0), (f1, i1) = [job.result() for job in jobs]
        if abs(f0 / f_out - 1) > 0.05:
            raise NoiseError(f"the ring runs at {f0 / 1e9:.4f} GHz at vreg {vreg:.4f} V, "
                             f"not near {f_out / 1e9:.3f}")
        conductance = (i1 - i0) / KV_STEP
        if not conductance > 0:
            raise NoiseError(f"the ring's current falls with vreg ({i0 * 1e3:.3f} to {i1 * 1e3:.3f} mA)")
        say(f"ring at {f0 / 1e9:.4f} GHz, {i0 * 1e3:.3f} mA, {conductance * 1e3:.2f} mA/V")

        # Impulse sensitivity and bias points
        isf = measure_isf(cells, work, band, vreg, 1 / f0, say)
        phases, states = bias_states(isf)

        # Device noise at the ring's bias points
        ring_job = pool.submit(ring_noise, cells, work / "ring_noise", band, vreg, states, KICK_NODES, say)
        converter_job = pool.submit(converter_noise, cells, work / "converter", band, vreg, isf, say)
        buffer_job = pool.submit(buffer_noise, cells, work / "buffer", isf, say)
        divider_job = pool.submit(divider_noise, cells, work / "divider", n, isf, say)
        freq, ring_psd, capacitance = ring_job.result()
        supply_job = pool.submit(supply_noise, cells, work / "supply", vi, i0, conductance,
                                 capacitance["vreg"], vreg, say)
        pump_freq, pumps = pump_job.result()
        on_time = pfd_job.result()
        converter = converter_job.result()
        buffer = buffer_job.result()
        divider = divider_job.result()
        detector = detector_job.result()
        supply_freq, supply = supply_job.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    say(f"ring capacitance on vreg {capacitance['vreg'] * 1e15:.0f} fF, pumps on {on_time * 1e12:.1f} ps a cycle")

    # Ring's own phase noise
    white_index = int(np.argmin(np.abs(np.log(freq / f0))))
    ring_psd_phase, summary = ring_sources(isf, phases, freq, ring_psd, capacitance, white_index)
    for node, item in summary.items():
        say(f"ISF at {node}: rms {item['gamma_rms']:.3f}, dc {item['gamma_dc']:+.3f}, "
            f"q_max {item['q_max_c'] * 1e15:.1f} fC")

    # Edge timing of the converter and buffer on rising edges of the output,
    # and of the divider and detector once a reference cycle
    edges = {}
    for name, (edge_freq, windows, psd, edge_capacitance), rate in (
            ("converter", converter, f_out), ("buffer", buffer, f_out), ("divider", divider, f_ref),
            ("detector", detector, f_ref)):
        index = int(np.argmin(np.abs(np.log(edge_freq / f0))))
        timing = chain_timing(edge_freq, windows, psd, edge_capacitance, index, rate)
        edges[name] = log_interp(freq, edge_freq, timing)
        white = math.sqrt(timing[index] * rate / 2) * 1e15
        say(f"{name}: " + ", ".join(f"{window['node']} {window['slew'] / 1e9:+.0f} V/ns over "
                                    f"{(window['crossing'] - window['start']) * 1e12:.1f} ps" for window in windows)
            + f"; white {white:.1f} fs rms an edge")

    return {"freq": freq, "ring": ring_psd_phase, "summary": summary, "supply_freq": supply_freq,
            "supply": supply, "pump_freq": pump_freq, "pumps": pumps, "on_time": on_time, "edges": edges,
            "ip_a": float(lock["ip_a"]), "alpha": float(lock["alpha"]), "f_out": f_out, "f_ref": f_ref}


def shape_sources(sources, params, lock):
    """Phase density at the output by source (rad^2/Hz) through one lock's loop.

    The pumps were simulated at another lock's current. A pump's own devices
    are independent units, so their density scales with its current. The
    bias reaches the pumps through their mirrors, so its density scales with
    the square of that current.
    """
    freq, f_ref, f_out = sources["freq"], sources["f_ref"], sources["f_out"]
    n = int(lock["n"])
    kv, ip, alpha, open_loop = (float(lock["kv_hz_per_v"]), float(lock["ip_a"]), float(lock["alpha"]),
                                lock["open_loop"])
    shaped = {"ring": oscillator_shaped(freq, sources["ring"], open_loop)}
    for name in ("regulator", "loop_resistor", "vcm", "bias"):
        shaped[name] = vreg_shaped(freq, log_interp(freq, sources["supply_freq"], sources["supply"][name]), kv,
                                   open_loop)
    duty = sources["on_time"] * f_ref
    proportional, integral = path_shares(freq, params, alpha)
    ratios = {"prop": ip / sources["ip_a"], "integral": alpha * ip / (sources["alpha"] * sources["ip_a"])}
    for name, power in (("pumps", 1), ("bias", 2)):
        prop, inte = (duty * ratios[path] ** power
                      * log_interp(freq, sources["pump_freq"], sources["pumps"][path][name])
                      for path in ("prop", "integral"))
        psd = (pump_shaped(freq, prop, ip, n, open_loop, proportional)
               + pump_shaped(freq, inte, alpha * ip, n, open_loop, integral))
        shaped[name] = shaped.get(name, 0) + psd

    # The divider takes ck after the converter, so the loop corrects the
    # converter's slow jitter as it does the ring's. The buffer is outside.
    shaped["converter"] = oscillator_shaped(freq, (2 * math.pi * f_out) ** 2 * sources["edges"]["converter"],
                                            open_loop)
    shaped["buffer"] = (2 * math.pi * f_out) ** 2 * sources["edges"]["buffer"]

    # A divider or detector edge moves the pumps' charge as a reference edge
    # would, so its timing reaches the output through L/(1+L) unchanged
    _, follow = closed_loop(open_loop, freq)
    for name in ("divider", "detector"):
        shaped[name] = (2 * math.pi * f_out) ** 2 * sources["edges"][name] * np.abs(follow) ** 2
    shaped["reference"] = reference_shaped(freq, REFERENCE_FLOOR_DBC, n, open_loop)
    return shaped


def write_tables(work, name, freq, shaped, sources):
    total_psd = sum(shaped[source] for source in SOURCES)
    with open(work / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + [f"{source}_dbc_hz" for source in SOURCES]
                        + ["total_dbc_hz", "free_ring_dbc_hz"])
        for index, f in enumerate(freq):
            row = [shaped[source][index] for source in SOURCES] + [total_psd[index], sources["ring"][index]]
            writer.writerow([f"{f:.6g}"] + [f"{10 * math.log10(max(value / 2, 1e-300)):.3f}" for value in row])


def run_cases(work, params, locks, log=print):
    """Jitter by source (ps) for each named lock, measuring the sources once for each band.

    The sources' own densities do not depend on the loop, so locks in one
    band share their runs. The first case's phase noise by source goes to
    work/noise.csv, every other's to work/noise_NAME.csv.
    """
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    def say(text):
        log(f"noise: {text}")

    for key in ("vdd", "vcm", "ring", "g_p", "g_i", "r_ohm", "cp_f", "ci_f", "alpha", "corner"):
        if key not in params:
            raise NoiseError(f"the parameters hold no {key}")
    if not locks:
        raise NoiseError("no lock point to estimate")
    for lock in locks.values():
        check_lock(lock)

    # Sources at each band, the first band in work itself
    measured = {}
    for lock in locks.values():
        band = int(lock["band"])
        if band not in measured:
            folder = work if not measured else work / f"band_{band}"
            folder.mkdir(parents=True, exist_ok=True)
            measured[band] = measure_sources(folder, params, lock, say)

    # Shaping and jitter by source for each lock
    results = {}
    for order, (name, lock) in enumerate(locks.items()):
        sources = measured[int(lock["band"])]
        freq = sources["freq"]
        shaped = shape_sources(sources, params, lock)
        result = {source: jitter_ps(freq, shaped[source], sources["f_out"]) for source in SOURCES}
        result["total"] = quadrature(result[source] for source in SOURCES)
        results[name] = result
        write_tables(work, "noise.csv" if order == 0 else f"noise_{name}.csv", freq, shaped, sources)

    # Impulse sensitivity of the first band
    first = next(iter(measured.values()))
    with open(work / "isf.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node", "phase_rad", "gamma"])
        for node, item in first["summary"].items():
            for phase, gamma in sorted(zip(item["phases"], item["gamma"])):
                writer.writerow([node, f"{phase:.5f}", f"{gamma:.5f}"])
    free = float(np.interp(6.0, np.log10(first["freq"]), 10 * np.log10(first["ring"] / 2)))
    say(f"free-running ring {free:.1f} dBc/Hz at 1 MHz")
    say(f"wrote {work / 'noise.csv'} and {work / 'isf.csv'} after {time.monotonic() - started:.0f} s")
    return results


def run(work, params, lock, log=print):
    """Jitter by source (ps) at one lock point, with the phase noise by source written to work/noise.csv."""
    return run_cases(work, params, {"nominal": lock}, log)["nominal"]


def nominal_and_worst_seed(work, params, n=N, log=print):
    """Jitter by source with nominal parts and at the seed of least bandwidth, and the case that is worse."""
    from model import loop

    nominal = loop.lock(params, n)
    point, seeded = loop.worst_seed_lock(params, n)
    log(f"noise: nominal lock at N = {n}: band {nominal['band']}, code {nominal['code']}, "
        f"vi {nominal['vi']:.4f} V, Kv {nominal['kv_hz_per_v'] / 1e9:.2f} GHz/V")
    log(f"noise: seed {point.seed} of least bandwidth at N = {n}: band {point.band}, code {point.code}, "
        f"{point.rounding}, {point.bandwidth / 1e6:.3f} MHz")
    results = run_cases(work, params, {"nominal": nominal, "seed": seeded}, log)
    worse = max(results, key=lambda name: results[name]["total"])
    return {"nominal": results["nominal"], "seed": results["seed"], "worse": worse, "point": point}


# Lock point of its own, for a run without the model's parameters

FC = 4.8e6
VREG_SPAN = 0.02
VI_SWEEP = (0.25, 0.62, 0.002)


def reg_deck(cells, ring_current, ring_conductance, ring_capacitance, vreg, vi=None):
    """Bias, regulator and the ring's load, with vp at vcm and vi from a source.

    Without vi it sweeps vi; with it, it gives the gains from vp and vi over frequency.
    """
    offset = ring_current - ring_conductance * vreg
    body = f"""* Supplies
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}

* Bias
{bias_instance("bias", "ibp", "ibi", "ibr", "vcm", "")}{diode("ibp", 4)}{diode("ibi", 1)}

* Regulator, vp at vcm, and the ring as its mean current, conductance and capacitance
vvp vp vcm dc 0 ac 0
vvi vi 0 dc {vi if vi is not None else VI_SWEEP[0]} ac 0
xreg vp vi en ibr vreg vdd 0 reg
rring vreg 0 {1 / ring_conductance:.6g}
iring vreg 0 dc {offset:.6g}
cring vreg 0 {ring_capacitance:.6g}
"""
    if vi is None:
        control = ["set wr_singlescale", "set wr_vecnames", "op", "print v(vcm)",
                   f"dc vvi {VI_SWEEP[0]} {VI_SWEEP[1]} {VI_SWEEP[2]}", "wrdata sweep.dat v(vreg)"]
    else:
        control = ["set wr_singlescale", "set wr_vecnames",
                   "alter @vvp[acmag] = 1", "ac dec 20 1e4 1e10", "let gain_p = v(vreg)",
                   "wrdata gain_p.dat vr(vreg) vi(vreg)", "alter @vvp[acmag] = 0", "alter @vvi[acmag] = 1",
                   "ac dec 20 1e4 1e10", "wrdata gain_i.dat vr(vreg) vi(vreg)"]
    return cells.deck("regulator at the lock point", body, "\n".join(control))


def pump_currents(cells, folder, code, vp, vi):
    """DC output currents of both pumps with UP on alone."""
    text = spice.run(pump_deck(cells, code, vp, vi, True, False, analyses=False), folder, "run")
    found = {}
    for name in ("vhp", "vhi"):
        match = re.search(rf"^i\({name}\)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not match:
            raise NoiseError(f"{folder}: the deck printed no current of {name}")
        found[name] = float(match.group(1))
    return found["vhp"], found["vhi"]


def own_lock(corner, work, log=log_default):
    """Band, vi, Kv, gains and L(s) of the architecture's equation, from short runs of the cells."""
    cells = Cells(corner)
    work = pathlib.Path(work)

    # vcm from the bias cell
    text = spice.run(reg_deck(cells, 1e-3, 1e-2, 1e-13, 0.45), work / "vcm", "run", expect=["sweep.dat"])
    match = re.search(r"^v\(vcm\)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise NoiseError("the bias deck printed no vcm")
    vcm = float(match.group(1))
    log(f"vcm {vcm:.4f} V")

    # Band search at vreg = vcm, as calibration searches at vpre_mid
    band, seen = 0, {}
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        seen[trial] = ring_point(cells, work / f"band_{trial}", trial, vcm)[0]
        log(f"band {trial:2d} at vreg {vcm:.4f} V: {seen[trial] / 1e9:.4f} GHz")
        if seen[trial] <= F_OUT:
            band = trial
    for neighbour in (band, band + 1):
        if 0 <= neighbour <= 15 and neighbour not in seen:
            seen[neighbour] = ring_point(cells, work / f"band_{neighbour}", neighbour, vcm)[0]
            log(f"band {neighbour:2d} at vreg {vcm:.4f} V: {seen[neighbour] / 1e9:.4f} GHz")
    band = min(seen, key=lambda key: abs(seen[key] - F_OUT))

    # Tuning of that band around vcm
    vregs = [vcm - VREG_SPAN, vcm, vcm + VREG_SPAN]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        points = list(pool.map(lambda v: ring_point(cells, work / f"tune_{v:.4f}", band, v), vregs))
    freqs = np.array([point[0] for point in points])
    currents = np.array([point[1] for point in points])
    fit = np.polyfit(vregs, freqs, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, F_OUT])) if abs(root.imag) < 1e-12]
    roots = [root for root in roots if vcm - 4 * VREG_SPAN <= root <= vcm + 4 * VREG_SPAN]
    if not roots:
        raise NoiseError(f"band {band} does not reach {F_OUT / 1e9:.3f} GHz near vreg {vcm:.3f} V")
    vreg = min(roots, key=lambda root: abs(root - vcm))
    kv = float(np.polyval(np.polyder(fit), vreg))
    current = float(np.interp(vreg, vregs, currents))
    conductance = float(np.polyfit(vregs, currents, 1)[0])
    log(f"band {band}: {F_OUT / 1e9:.3f} GHz at vreg {vreg:.4f} V, Kv {kv / 1e9:.2f} GHz/V, "
        f"{current * 1e3:.3f} mA, {conductance * 1e3:.2f} mA/V")

    # Ring's capacitance on vreg, at its starting state
    start = {node: share * vreg for node, share in RING_START.items()}
    start.update({node: cells.vdd / 2 for node in CONVERTER_NODES})
    start.update({"ck": 0.0, "xr2c.dummy": 0.0})
    capacitance = ring_noise(cells, work / "ring_capacitance", band, vreg, [start], (), log)[2]["vreg"]

    # vi for that vreg, then the regulator's gains
    spice.run(reg_deck(cells, current, conductance, capacitance, vreg), work / "reg_sweep", "run",
              expect=["sweep.dat"])
    sweep = waves_table(work / "reg_sweep" / "sweep.dat", ("v-sweep", "v(vreg)"))
    if not np.all(np.diff(sweep["v(vreg)"]) > 0):
        raise NoiseError("vreg does not rise with vi over the sweep")
    vi = float(np.interp(vreg, sweep["v(vreg)"], sweep["v-sweep"]))
    spice.run(reg_deck(cells, current, conductance, capacitance, vreg, vi), work / "reg_ac", "run",
              expect=["gain_p.dat", "gain_i.dat"])
    gains = {}
    for path in ("p", "i"):
        table = waves_table(work / "reg_ac" / f"gain_{path}.dat", ("frequency", "vr(vreg)", "vi(vreg)"))
        gains[path] = (table["frequency"], table["vr(vreg)"] + 1j * table["vi(vreg)"])
    freq, gain_p = gains["p"]
    g_p, g_i = float(abs(gain_p[0])), float(abs(gains["i"][1][0]))
    below = np.flatnonzero(np.abs(gain_p) < g_p / math.sqrt(2))
    if below.size == 0:
        raise NoiseError("the regulator's gain from vp does not fall 3 dB below 10 GHz")
    pole = float(freq[below[0]])
    log(f"vi {vi:.4f} V, gP {g_p:.3f}, gI {g_i:.3f}, regulator pole {pole / 1e6:.0f} MHz")

    # Pump unit current, and the integral pump's share
    prop, integral = pump_currents(cells, work / "pump_dc", 16, vcm, vi)
    unit = abs(prop) / 16
    alpha = abs(integral) / abs(prop)

    # Filter elements of the lpf cell
    params = {"corner": corner, "vdd": cells.vdd, "temp": cells.temp, "f_ref": F_REF, "vcm": vcm,
              "ring": {str(band): {"vi": [float(np.interp(v, sweep["v(vreg)"], sweep["v-sweep"])) for v in vregs],
                                   "vreg": vregs, "freq_hz": [float(f) for f in freqs]}},
              "g_p": g_p, "g_i": g_i, "reg_pole_hz": pole, "ip_unit_a": unit, "alpha": alpha,
              "r_ohm": cells.element("lpf", "R1"), "cp_f": cells.element("lpf", "Cp"),
              "ci_f": cells.element("lpf", "Ci")}

    # Pump code as gain calibration sets it for the crossover
    code = round(2 * math.pi * FC * N / (kv * g_p * unit * params["r_ohm"]))
    code = min(max(code, 1), 31)
    ip = code * unit
    open_loop = open_loop_gain(params, ip, kv)
    grid = np.logspace(5, 9, 4001)
    crossing = grid[np.flatnonzero(np.abs(open_loop(grid)) < 1)[0]]
    log(f"unit {unit * 1e6:.3f} uA, alpha {alpha:.4f}, R1 {params['r_ohm']:.0f} ohm, Cp "
        f"{params['cp_f'] * 1e12:.2f} pF, Ci {params['ci_f'] * 1e12:.2f} pF, code {code}, "
        f"crossover {crossing / 1e6:.2f} MHz")
    lock = {"n": N, "band": band, "code": code, "vi": vi, "kv_hz_per_v": kv, "ip_a": ip, "alpha": alpha,
            "open_loop": open_loop}
    return params, lock


def plot(csv_path, png_path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(csv_path) as handle:
        rows = list(csv.reader(handle))
    header, values = rows[0], np.array([[float(field) for field in row] for row in rows[1:]])
    figure, axes = plt.subplots(figsize=(8, 5))
    axes.set_prop_cycle(color=plt.cm.tab20.colors)
    for column, name in enumerate(header[1:], 1):
        style = {"total_dbc_hz": {"color": "black", "linewidth": 2},
                 "free_ring_dbc_hz": {"color": "grey", "linestyle": "--"}}.get(name, {})
        label = name.removesuffix("_dbc_hz").replace("_", " ").replace("free ring", "ring, free-running")
        axes.semilogx(values[:, 0], values[:, column], label=label, **style)
    axes.axvspan(F_LOW, F_HIGH, color="grey", alpha=0.08)
    axes.set_xlim(1e3, 1e9)
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(png_path, dpi=100)


def budget_lines(result):
    """Each share of the budget against its sources' jitter in quadrature."""
    lines = []
    for label, names, share in BUDGET:
        found = quadrature(result[name] for name in names)
        if share is None:
            lines.append(f"{label}: {found:.2f} ps, no share of its own in the budget")
            continue
        verdict = f"{found / share:.1f} times its share" if found > share else "within its share"
        lines.append(f"{label}: {found:.2f} ps against {share:.1f} ps, {verdict}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Random jitter by source at 4.0 GHz, from the ISF and .noise")
    parser.add_argument("--corner", default="ss", help="corner outside signoff")
    parser.add_argument("--plot", help="write the phase noise by source to this PNG")
    parser.add_argument("--run-name", default="make noise", help="the run's name in the plot's title")
    parser.add_argument("--params", help="parameters from model/params.py (JSON); the lock then comes "
                                         "from model/loop.py instead of this script's own short runs")
    args = parser.parse_args()

    work = ROOT / "build" / "work" / "noise" / args.corner
    started = time.monotonic()
    try:
        if args.params:
            params = json.loads(pathlib.Path(args.params).read_text())
            if params.get("corner") != args.corner:
                raise NoiseError(f"{args.params} holds parameters of corner {params.get('corner')}, "
                                 f"not {args.corner}")
            found = nominal_and_worst_seed(work, params, log=print)
            result = found[found["worse"]]
            table = "noise.csv" if found["worse"] == "nominal" else f"noise_{found['worse']}.csv"
            print(f"jitter_nominal_rms_ps = {found['nominal']['total']:.3f}")
            print(f"jitter_seed_rms_ps = {found['seed']['total']:.3f}")
            log_default(f"the figure and its table come from the {found['worse']} case")
        else:
            params, lock = own_lock(args.corner, work / "lock")
            result = run(work, params, lock)
            table = "noise.csv"
    except (RuntimeError, OSError, ValueError, KeyError) as error:
        log_default(f"FAILED: {error}")
        return 1
    print(f"jitter_rms_ps = {result['total']:.3f}")
    for name in SOURCES:
        print(f"jitter_{name}_ps = {result[name]:.3f}")
    for line in budget_lines(result):
        log_default(line)
    log_default(f"done in {time.monotonic() - started:.0f} s")
    if args.plot:
        plot(work / table, args.plot,
             f"Phase noise by source at 4.0 GHz, {args.corner} (model from ISF and .noise; run: {args.run_name})")
        log_default(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
