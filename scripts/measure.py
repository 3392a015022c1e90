"""Loop figures from waveforms"""

import math
from typing import NamedTuple

import numpy as np


class MeasureError(RuntimeError):
    pass


class Count(NamedTuple):
    worst: int
    errors: list


class Tuning(NamedTuple):
    kv: float
    curvature_pct: float


class Overlap(NamedTuple):
    min_pct: float
    f_low: float
    f_high: float
    pct: list


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError(f"a trace of {t.size} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the trace holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def _points(name, x, y, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < least:
        raise MeasureError(f"{name} points do not pair up, or are fewer than {least}: "
                           f"{x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"a {name} point is not finite")
    return x, y


def _edges(name, values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{name} edges must be one list of times")
    if values.size < least:
        raise MeasureError(f"{values.size} {name} edges, {least} needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"a {name} edge time is not finite")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} edge times do not increase")
    return values


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, interpolated linearly between samples."""
    t, v = _trace(t, v)
    if edge == "rise":
        distance = v - level
    elif edge == "fall":
        distance = level - v
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # Find samples just below the level that are followed by one at or above it
    index = np.flatnonzero((distance[:-1] < 0) & (distance[1:] >= 0))
    share = -distance[index] / (distance[index + 1] - distance[index])
    return t[index] + share * (t[index + 1] - t[index])


def ramp_crossings(t, phase):
    """Times at which a rising phase, in cycles, crosses each integer, interpolated linearly."""
    t, phase = _trace(t, phase)
    if np.any(np.diff(phase) < 0):
        raise MeasureError("the phase falls somewhere, so it is no ramp")
    below = np.floor(phase)
    index = np.flatnonzero(below[1:] > below[:-1])
    times = []
    for at in index:
        for level in np.arange(below[at] + 1, below[at + 1] + 1):
            share = (level - phase[at]) / (phase[at + 1] - phase[at])
            times.append(t[at] + share * (t[at + 1] - t[at]))
    return np.array(times)


def edge_delay(t_from, t_to, limit):
    """Mean delay from each edge of t_to back to the last edge of t_from before it.

    Raises MeasureError when fewer than two edges pair up, or when a delay
    reaches limit, which is how a swapped polarity shows.
    """
    start = _edges("first", t_from, 1)
    end = _edges("second", t_to, 2)
    end = end[end > start[0]]
    if end.size < 2:
        raise MeasureError(f"{end.size} edges follow the first one they are timed from, 2 needed")
    delays = end - start[np.searchsorted(start, end) - 1]
    if np.any(delays >= limit):
        raise MeasureError(f"a delay of {delays.max() * 1e12:.2f} ps reaches the {limit * 1e12:.2f} ps limit")
    return float(np.mean(delays))


def periods(t, v, level, t_start=0.0, edge="rise"):
    """Successive periods between crossings at or after t_start."""
    times = crossings(t, v, level, edge)
    times = times[times >= t_start]
    if times.size < 2:
        raise MeasureError(f"{times.size} {edge} crossings of {level} after {t_start:.6g} s, 2 needed")
    return np.diff(times)


def frequency(t, v, level, t_start=0.0, edge="rise"):
    """Mean frequency over the whole cycles after t_start."""
    return edge_rate(crossings(t, v, level, edge), t_start)


def edge_rate(times, t_start=0.0):
    """Mean frequency of edges over the whole cycles between the first and last edge after t_start."""
    times = np.asarray(times, dtype=float)
    times = times[times >= t_start]
    if times.size < 2:
        raise MeasureError(f"{times.size} edges after {t_start:.6g} s, 2 needed")
    return float((times.size - 1) / (times[-1] - times[0]))


def phase_errors(t_ref_edges, t_fb_edges):
    """Feedback edge time minus reference edge time, for every reference edge.

    Each reference edge is paired with the nearest feedback edge. A positive
    error means that the feedback edge comes late.
    """
    ref = _edges("reference", t_ref_edges, 1)
    fb = _edges("feedback", t_fb_edges, 1)
    after = np.searchsorted(fb, ref)
    late = fb[np.minimum(after, fb.size - 1)] - ref
    early = fb[np.maximum(after - 1, 0)] - ref
    return np.where(np.abs(early) <= np.abs(late), early, late)


def final_error(t_ref_edges, t_fb_edges, cycles=10):
    """Largest |ref - fb| in seconds over the last `cycles` reference edges.

    The run should go on for half a reference period after the last
    reference edge, so that a late feedback edge is not cut off.
    """
    ref = _edges("reference", t_ref_edges, cycles)
    errors = phase_errors(ref[-cycles:], t_fb_edges)
    return float(np.max(np.abs(errors)))


def count_error(t_ck_edges, t_fb_edges, n):
    """Oscillator cycles between successive feedback edges, minus n.

    Returns the error that is largest by magnitude (the first such one on a
    tie) with its sign, and every error in order. Note that a lost cycle gives
    a negative worst, so a limit that sets a maximum alone needs the magnitude.
    """
    ck = _edges("oscillator", t_ck_edges, 2)
    fb = _edges("feedback", t_fb_edges, 2)
    if ck[0] >= fb[0]:
        raise MeasureError("the oscillator edges begin after the first feedback edge")

    # Count oscillator edges in each interval (fb[k], fb[k + 1]]
    counts = np.searchsorted(ck, fb[1:], "right") - np.searchsorted(ck, fb[:-1], "right")
    errors = [int(count) - n for count in counts]
    return Count(max(errors, key=abs), errors)


def spur_dbc(t_out_edges, f_ref):
    """Reference spur of a clock in dBc, from its edge times.

    The time-interval error over a whole number of reference cycles gives the
    amplitude A of its component at f_ref, and narrow-band phase modulation
    puts each sideband at beta / 2 with beta = 2 pi f_out A.
    """
    edges = _edges("output", t_out_edges, 4)
    index = np.arange(edges.size, dtype=float)

    # Keep whole reference cycles from the first edge
    period = np.polyfit(index, edges, 1)[0]
    ratio = 1 / (period * f_ref)
    if ratio < 2:
        raise MeasureError(f"the output runs at {ratio:.3g} times f_ref, 2 or more needed")
    cycles = math.floor(edges.size / ratio + 1e-6)
    if cycles < 2:
        raise MeasureError(f"the output edges span {edges.size / ratio:.3g} reference cycles, 2 needed")
    count = round(cycles * ratio)
    edges = edges[:count]
    index = index[:count]

    # Fit the line together with every harmonic of f_ref, because harmonics left out
    # over a few reference cycles bend the line and leak into the spur
    angle = 2 * math.pi * index / ratio
    columns = [np.ones(count), index]
    for harmonic in range(1, math.floor(ratio / 2) + 1):
        columns += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    basis = np.column_stack(columns)
    norms = np.linalg.norm(basis, axis=0)
    keep = norms > 1e-6 * math.sqrt(count)
    solution = np.linalg.lstsq(basis[:, keep] / norms[keep], edges - edges[0], rcond=None)[0]
    coefficients = np.zeros(basis.shape[1])
    coefficients[keep] = solution / norms[keep]

    amplitude = math.hypot(coefficients[2], coefficients[3])
    beta = 2 * math.pi * amplitude / coefficients[1]
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def average_power(t, i_supply, v_supply, t0, t1):
    """Mean power that a supply delivers over [t0, t1], by the trapezoid rule.

    ngspice reports the current that flows into a source's + node, so a
    supply that delivers power shows a negative current, and the power is
    -v * i. v_supply is a number or a trace on the same time points.
    """
    t, current = _trace(t, i_supply)
    try:
        voltage = np.broadcast_to(np.asarray(v_supply, dtype=float), t.shape)
    except ValueError as error:
        raise MeasureError(f"supply voltage of shape {np.shape(v_supply)} "
                           f"on a trace of {t.size} points") from error
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:.6g} to {t1:.6g} s is not inside the trace, "
                           f"{t[0]:.6g} to {t[-1]:.6g} s")
    power = -voltage * current

    # Cut the window at t0 and t1 exactly
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.concatenate([[np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]])
    return float(np.trapezoid(values, times) / (t1 - t0))


def tuning_gain(v, f):
    """Oscillator gain in Hz/V by a least-squares line, and its curvature.

    The curvature is the largest departure of the slope between neighbouring
    points from that gain, in percent of the gain.
    """
    v, f = _points("tuning", v, f, 2)
    order = np.argsort(v)
    v = v[order]
    f = f[order]
    if np.any(np.diff(v) == 0):
        raise MeasureError("two tuning points share one control voltage")

    kv = float(np.sum((v - v.mean()) * (f - f.mean())) / np.sum((v - v.mean()) ** 2))
    if kv == 0:
        raise MeasureError("the frequency does not change with the control voltage")
    slopes = np.diff(f) / np.diff(v)
    return Tuning(kv, float(np.max(np.abs(slopes - kv)) / abs(kv) * 100))


def band_overlap(bands):
    """Overlap of adjacent bands, given (f_min, f_max) for each band in code order.

    Each overlap is a share of the narrower band's range, in percent, and is
    negative where a gap lies between the bands.
    """
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2 or bands.shape[0] < 2:
        raise MeasureError(f"bands must be two or more (f_min, f_max) pairs, not shape {bands.shape}")
    if not np.all(np.isfinite(bands)):
        raise MeasureError("a band edge is not finite")
    low, high = bands[:, 0], bands[:, 1]
    if np.any(high <= low):
        code = int(np.flatnonzero(high <= low)[0])
        raise MeasureError(f"band {code} has f_max {high[code]:.6g} at or below f_min {low[code]:.6g}")

    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    pct = [float(value) for value in shared / narrower * 100]
    return Overlap(min(pct), float(low.min()), float(high.max()), pct)


def settled_index(errors, limit):
    """First index from which every |error| stays below limit, or None."""
    errors = np.abs(np.asarray(errors, dtype=float))
    if errors.ndim != 1 or errors.size == 0:
        raise MeasureError("no phase errors to judge")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error is not finite")
    outside = np.flatnonzero(errors >= limit)
    if outside.size == 0:
        return 0
    index = int(outside[-1]) + 1
    return index if index < errors.size else None


def divider_timing(t_ck_edges, t_fb_edges, release, n):
    """Clock-to-output delay and latency of a divider after its release.

    The latency counts the clock's rising edges after release up to and
    including the one that the first feedback edge follows. Raises
    MeasureError unless the next feedback period holds exactly n edges.
    """
    ck = _edges("clock", t_ck_edges, 2)
    fb = _edges("feedback", t_fb_edges, 1)
    fb = fb[fb > release]
    if fb.size < 2:
        raise MeasureError(f"{fb.size} feedback edges after release, 2 needed")
    ratio = int(np.sum((ck > fb[0]) & (ck <= fb[1])))
    if ratio != n:
        raise MeasureError(f"the divider counts {ratio} cycles, not {n}")
    before = ck[(ck > release) & (ck < fb[0])]
    if before.size == 0:
        raise MeasureError("no clock edge between release and the first feedback edge")
    return Divider(float(fb[0] - before[-1]), int(before.size))


class Divider(NamedTuple):
    delay: float
    latency: int


def zero_crossing(x, y):
    """x at which a least-squares line through (x, y) crosses zero, and its slope."""
    x, y = _points("line", x, y, 2)
    slope, offset = np.polyfit(x, y, 1)
    if abs(slope) * np.ptp(x) <= 1e-9 * np.max(np.abs(y)):
        raise MeasureError("the line is flat, so it has no zero")
    return float(-offset / slope), float(slope)


def quadratic_root(x, y, target, near):
    """x at which a quadratic through (x, y) reaches target, the root nearest near.

    Only roots within the span of x widened by its own width are returned.
    """
    x, y = _points("quadratic", x, y, 3)
    fit = np.polyfit(x, y, 2)
    fit[-1] -= target
    width = x.max() - x.min()
    roots = [root.real for root in np.roots(fit)
             if abs(root.imag) < 1e-9 * max(width, 1e-30) and x.min() - width <= root.real <= x.max() + width]
    if not roots:
        raise MeasureError(f"no point within reach gives {target:.6g}")
    return float(min(roots, key=lambda root: abs(root - near)))


class Runt(NamedTuple):
    time: float
    kind: str


def runts(t, v, vdd, min_width, low=0.2, high=0.8):
    """Pulses of a logic signal that a following gate may misread.

    A runt is an excursion from one rail's band (below low * vdd, or above
    high * vdd) that turns back before it reaches the other's ("partial"),
    or a whole pulse, high or low, narrower than min_width between its
    crossings of vdd / 2 ("narrow"), or an edge that crosses vdd / 2 more
    than once on its way ("bounce"). Returns them in order of time. The
    trace must reach a rail's band, and the level before the first band is
    not judged.
    """
    t, v = _trace(t, v)
    if not vdd > 0 or not min_width > 0 or not 0 < low < 0.5 < high < 1:
        raise MeasureError(f"vdd {vdd}, min_width {min_width} and the bands {low}, {high} "
                           f"must be positive and ordered")

    # Band of each sample: 0 below low, 2 above high, 1 between
    band = np.where(v < low * vdd, 0, np.where(v > high * vdd, 2, 1))
    change = np.flatnonzero(np.diff(band)) + 1
    starts = np.concatenate([[0], change])
    visits = band[starts]
    rails = np.flatnonzero(visits != 1)
    if rails.size == 0:
        raise MeasureError(f"the signal never leaves the middle band, {low * vdd:.4g} to {high * vdd:.4g} V")

    # Walk from one rail's band to the next
    found = []
    mids = []
    for this, following in zip(rails[:-1], rails[1:]):
        if visits[this] == visits[following]:
            if following - this > 1:
                found.append(Runt(float(t[starts[this + 1]]), "partial"))
            continue
        edge = "rise" if visits[following] == 2 else "fall"
        back = "fall" if edge == "rise" else "rise"
        window = slice(starts[this + 1] - 1, starts[following] + 1)
        times = crossings(t[window], v[window], vdd / 2, edge)
        if times.size > 1 or crossings(t[window], v[window], vdd / 2, back).size:
            found.append(Runt(float(times[0]), "bounce"))
        mids.append(float(times[0]))

    # Whole pulses narrower than min_width
    for before, after in zip(mids[:-1], mids[1:]):
        if after - before < min_width:
            found.append(Runt(before, "narrow"))
    return sorted(found)
