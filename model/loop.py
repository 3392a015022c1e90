"""Loop gain, bandwidth and phase margin after calibration"""

import math
from typing import NamedTuple

import numpy as np
from scipy import optimize

from model import calibration

N_RANGE = range(10, 19)
VI_RANGE = (0.30, 0.55)

# How far beyond a band's table a frequency may be fitted
TABLE_REACH = 0.005

# Frequency grid for the loop's responses
F_LOW = 1e4
F_HIGH = 3e9
POINTS = 3000

# A window's count is floor(W * f / f_ref + phase) for a phase in [0, 1), so
# it comes out as the floor or the ceiling of W * f / f_ref
ROUNDINGS = (math.floor, math.ceil)


class LoopError(RuntimeError):
    pass


class Calibrated(NamedTuple):
    n: int
    band: int
    code: int
    fail: int
    rounding: str


class Point(NamedTuple):
    n: int
    seed: object
    band: int
    code: int
    fail: int
    rounding: str
    vi: float
    kv: float
    ip: float
    bandwidth: float
    margin: float


# Parameters

def number(params, key):
    value = params.get(key) if isinstance(params, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"parameter {key} is {value!r}, not a number")
    return float(value)


def positive(params, key):
    value = number(params, key)
    if value <= 0:
        raise LoopError(f"parameter {key} is {value}, not positive")
    return value


def curve(params, band):
    """vi and frequency of one band from the tuning table, in rising vi."""
    ring = params.get("ring")
    if not isinstance(ring, dict) or str(band) not in ring:
        raise LoopError(f"the tuning table holds no band {band}")
    entry = ring[str(band)]
    try:
        vi = np.asarray(entry["vi"], dtype=float)
        freq = np.asarray(entry["freq_hz"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"band {band}: the tuning table is garbled ({error})") from error
    if vi.ndim != 1 or vi.shape != freq.shape or vi.size == 0:
        raise LoopError(f"band {band}: vi and frequency do not pair up")
    if not (np.all(np.isfinite(vi)) and np.all(np.isfinite(freq)) and np.all(freq > 0)):
        raise LoopError(f"band {band}: a tuning point is not a finite positive frequency")
    if np.any(np.diff(vi) <= 0):
        raise LoopError(f"band {band}: vi does not rise")
    return vi, freq


def local_fit(vi, freq, at):
    """Frequency and slope at `at` from the parabola through the three nearest points."""
    if vi.size < 3:
        raise LoopError(f"{vi.size} tuning points, three needed for a slope")
    nearest = np.sort(np.argsort(np.abs(vi - at))[:3])
    coefficients = np.polyfit(vi[nearest], freq[nearest], 2)
    return float(np.polyval(coefficients, at)), float(np.polyval(np.polyder(coefficients), at))


def frequency(params, band, vi_at):
    """Frequency of one band at one vi, with vp at vcm."""
    vi, freq = curve(params, band)
    exact = np.flatnonzero(np.abs(vi - vi_at) < 1e-3)
    if exact.size:
        return float(freq[exact[0]])
    # A preset from the DC runs can lie a few mV off the same node's mean in
    # a tuning transient (2.2 mV at ff), so the fit reaches that far out
    if not vi[0] - TABLE_REACH <= vi_at <= vi[-1] + TABLE_REACH:
        raise LoopError(f"band {band}: vi {vi_at:.4f} V lies outside its table")
    return local_fit(vi, freq, vi_at)[0]


def presets(params, seed=None):
    """vpre_lo and vpre_hi, with a seed's span about vpre_mid."""
    low, mid, high = (number(params, key) for key in ("vpre_lo", "vpre_mid", "vpre_hi"))
    if not low < mid < high:
        raise LoopError("the presets are out of order")
    if seed is None:
        return low, mid, high
    ratio = positive(seed, "span_v") / (high - low)
    return mid + (low - mid) * ratio, mid, mid + (high - mid) * ratio


def pump_current(params, code, seed=None):
    """Proportional pump current at a code, scaled by a seed's unit current."""
    unit = positive(params, "ip_unit_a")
    table = params.get("ip_code_a")
    if table is None:
        current = code * unit
    else:
        if not isinstance(table, list) or len(table) != calibration.CODE_MAX:
            raise LoopError("ip_code_a must list the current of every code")
        current = float(table[code - 1])
        if not math.isfinite(current) or current <= 0:
            raise LoopError(f"the pump current at code {code} is {current!r}")
    if seed is not None:
        current *= positive(seed, "ip_unit_a") / unit
    return current


def integral_ratio(params, code, seed=None):
    """Integral over proportional pump current at a code, scaled by a seed's alpha."""
    alpha = positive(params, "alpha")
    table = params.get("ii_code_a")
    if table is None:
        ratio = alpha
    else:
        if not isinstance(table, list) or len(table) != calibration.CODE_MAX:
            raise LoopError("ii_code_a must list the current of every code")
        current = float(table[code - 1])
        if not math.isfinite(current) or current <= 0:
            raise LoopError(f"the integral pump current at code {code} is {current!r}")
        ratio = current / pump_current(params, code)
    if seed is not None:
        ratio *= positive(seed, "alpha") / alpha
    return ratio


# Calibration as the sequencer runs it

def count(window, freq, f_ref, rounding):
    return int(rounding(window * freq / f_ref))


def band_search(params, n, rounding):
    f_ref = positive(params, "f_ref")
    mid = number(params, "vpre_mid")

    def count_mid(band):
        return count(calibration.SEARCH_WINDOW, frequency(params, band, mid), f_ref, rounding)

    return calibration.band_search(count_mid, n)[0]


def calibrate(params, n, seed=None):
    """Band, code and failure code for every rounding of the counts.

    The band search takes both roundings. The preset counts take the two
    that give the narrowest and the widest span.
    """
    f_ref = positive(params, "f_ref")
    low, _, high = presets(params, seed)
    outcomes = []
    for search_rounding in ROUNDINGS:
        start = band_search(params, n, search_rounding)
        for low_rounding, high_rounding in ((math.ceil, math.floor), (math.floor, math.ceil)):
            def count_presets(band):
                return (count(calibration.GAIN_WINDOW, frequency(params, band, low), f_ref, low_rounding),
                        count(calibration.GAIN_WINDOW, frequency(params, band, high), f_ref, high_rounding))

            band, code, fail = calibration.gain_calibration(count_presets, start, n)
            label = f"search {search_rounding.__name__}, span {'narrow' if low_rounding is math.ceil else 'wide'}"
            outcomes.append(Calibrated(n, band, code, fail, label))
    return outcomes


def lock_point(params, n, band):
    """vi at which the band runs at N * f_ref, and Kv from vreg there."""
    f_ref = positive(params, "f_ref")
    g_i = positive(params, "g_i")
    vi, freq = curve(params, band)
    target = n * f_ref
    if not freq[0] <= target <= freq[-1]:
        raise LoopError(f"N = {n}: band {band} spans {freq[0] / 1e9:.4f} to {freq[-1] / 1e9:.4f} GHz "
                        f"over vi {vi[0]:.3f} to {vi[-1]:.3f} V, so it cannot reach {target / 1e9:.4f} GHz")
    lock = optimize.brentq(lambda x: local_fit(vi, freq, x)[0] - target, vi[0], vi[-1], xtol=1e-7)
    slope = local_fit(vi, freq, lock)[1]
    if slope <= 0:
        raise LoopError(f"N = {n}: band {band} has no positive gain at vi {lock:.4f} V")
    return lock, slope / g_i


# Loop gain

def loop_gain(f_hz, ip, kv, n, g_p, g_i, r, cp, ci, alpha, pole_hz, delay, z_vcm=0.0):
    """L(s) = Ip*Kv/(N*s) * [gP*R/(1 + s*R*Cp) + gI*a/(s*Ci)] * Hreg(s) * exp(-s*Td).

    z_vcm, the source impedance of vcm at f_hz, adds to R, because the
    proportional pump's current returns to ground through both.
    """
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    r = r + np.asarray(z_vcm)
    filter_ = g_p * r / (1 + s * r * cp) + g_i * alpha / (s * ci)
    regulator = 1 / (1 + s / (2 * math.pi * pole_hz))
    return ip * kv / (n * s) * filter_ * regulator * np.exp(-s * delay)


def open_loop(params, n, code, seed=None, band=None):
    """L at an array of frequencies in Hz, for N, a code and a seed.

    The band is the one that calibration picks unless given. Kv is taken at
    the band's lock point.
    """
    if band is None:
        band = calibrate(params, n, seed)[0].band
    _, kv = lock_point(params, n, band)
    ip = pump_current(params, code, seed)
    alpha = integral_ratio(params, code, seed)
    values = {key: positive(params, key) for key in ("g_p", "g_i", "r_ohm", "cp_f", "ci_f", "reg_pole_hz",
                                                     "f_ref")}
    delay = 1 / (2 * values["f_ref"]) + number(params, "div_delay_s")
    z_vcm = vcm_impedance(params)

    def response(f_hz):
        return loop_gain(f_hz, ip, kv, n, values["g_p"], values["g_i"], values["r_ohm"], values["cp_f"],
                         values["ci_f"], alpha, values["reg_pole_hz"], delay, z_vcm(f_hz))

    return response


def vcm_impedance(params):
    """Source impedance of vcm as a function of frequency, from its .ac table."""
    table = params.get("vcm_z")
    try:
        freq = np.asarray(table["freq_hz"], dtype=float)
        real = np.asarray(table["re_ohm"], dtype=float)
        imag = np.asarray(table["im_ohm"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"the vcm impedance table is missing or garbled ({error!r})") from error
    if freq.ndim != 1 or freq.size < 2 or real.shape != freq.shape or imag.shape != freq.shape:
        raise LoopError("the vcm impedance table's lists do not pair up")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(real)) and np.all(np.isfinite(imag))
            and np.all(np.diff(freq) > 0) and freq[0] > 0):
        raise LoopError("the vcm impedance table is not finite or its frequency does not rise")
    log_freq = np.log(freq)

    def impedance(f_hz):
        at = np.log(np.asarray(f_hz, dtype=float))
        return np.interp(at, log_freq, real) + 1j * np.interp(at, log_freq, imag)

    return impedance


def _grid():
    return np.logspace(math.log10(F_LOW), math.log10(F_HIGH), POINTS)


def _first_fall(f, magnitude, level, function):
    """First frequency at which magnitude falls below level, refined on function."""
    below = np.flatnonzero(magnitude < level)
    if below.size == 0 or below[0] == 0:
        raise LoopError(f"the response does not cross {level:.4g} between {F_LOW:g} and {F_HIGH:g} Hz")
    k = below[0]
    return optimize.brentq(lambda x: function(math.exp(x)) - level, math.log(f[k - 1]), math.log(f[k]),
                           xtol=1e-10)


def bandwidth(response):
    """Closed-loop -3 dB frequency from |L/(1+L)|."""
    f = _grid()
    loop = response(f)
    closed = np.abs(loop / (1 + loop))
    if not np.all(np.isfinite(closed)):
        raise LoopError("the closed loop is not finite on the grid")

    def magnitude(x):
        value = response(np.array([x]))[0]
        return abs(value / (1 + value))

    return math.exp(_first_fall(f, closed, 1 / math.sqrt(2), magnitude))


def phase_margin(response):
    """180 degrees plus the phase of L where |L| first falls to 1, and that frequency."""
    f = _grid()
    loop = response(f)
    if not np.all(np.isfinite(loop)):
        raise LoopError("the loop gain is not finite on the grid")
    crossover = math.exp(_first_fall(f, np.abs(loop), 1.0, lambda x: abs(response(np.array([x]))[0])))
    grid = np.append(f[f < crossover], crossover)
    phase = np.unwrap(np.angle(response(grid)))
    # A type-II loop starts from -180 degrees at low frequency
    phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    return 180 + math.degrees(phase[-1]), crossover


# Worst over N and seeds

def seeds(params):
    entries = params.get("seeds")
    if not isinstance(entries, list) or not entries:
        raise LoopError("the parameters hold no mismatch seeds")
    for entry in entries:
        if not isinstance(entry, dict):
            raise LoopError(f"a seed is {entry!r}")
    return entries


def points(params, n_range=N_RANGE, with_seeds=True):
    """Every calibrated loop: each N, nominal and each seed, each rounding."""
    cases = [None] + (seeds(params) if with_seeds else [])
    found = []
    for n in n_range:
        for seed in cases:
            for outcome in calibrate(params, n, seed):
                if outcome.fail in (calibration.FAIL_ABOVE, calibration.FAIL_BELOW):
                    raise LoopError(f"N = {n}: calibration ends out of band ({outcome.rounding})")
                vi, kv = lock_point(params, n, outcome.band)
                response = open_loop(params, n, outcome.code, seed, outcome.band)
                margin, _ = phase_margin(response)
                found.append(Point(n, None if seed is None else seed.get("seed", cases.index(seed)),
                                   outcome.band, outcome.code, outcome.fail, outcome.rounding, vi, kv,
                                   pump_current(params, outcome.code, seed), bandwidth(response), margin))
    return found


def worst(found):
    """Least and greatest bandwidth and least margin, with the points that set them."""
    if not found:
        raise LoopError("no loop to judge")
    low = min(found, key=lambda point: point.bandwidth)
    high = max(found, key=lambda point: point.bandwidth)
    margin = min(found, key=lambda point: point.margin)
    return low, high, margin


def judge(params, point):
    """A point of points() judged again with other parameters, its band and code kept."""
    seed = None if point.seed is None else seed_entry(params, point.seed)
    vi, kv = lock_point(params, point.n, point.band)
    response = open_loop(params, point.n, point.code, seed, point.band)
    margin, _ = phase_margin(response)
    return point._replace(vi=vi, kv=kv, ip=pump_current(params, point.code, seed),
                          bandwidth=bandwidth(response), margin=margin)


def least_bandwidth_seed(found):
    """The point of a mismatch seed with the least bandwidth, leaving out the nominal parts."""
    seeded = [point for point in found if point.seed is not None]
    if not seeded:
        raise LoopError("no mismatch seed among the loops")
    return min(seeded, key=lambda point: point.bandwidth)


def seed_entry(params, number):
    """The seed whose number points() reports."""
    for index, entry in enumerate(seeds(params), 1):
        if entry.get("seed", index) == number:
            return entry
    raise LoopError(f"the parameters hold no seed {number}")


def lock(params, n=16, seed=None, point=None):
    """A calibrated lock at N for the noise model.

    Without a point it is the first rounding of the calibration with the
    seed's parts, or with nominal parts without a seed. A point from
    points() fixes the band and the code.
    """
    if point is None:
        point = calibrate(params, n, seed)[0]
    vi, kv = lock_point(params, n, point.band)
    return {"n": n, "band": point.band, "code": point.code, "vi": vi, "kv_hz_per_v": kv,
            "ip_a": pump_current(params, point.code, seed), "alpha": integral_ratio(params, point.code, seed),
            "open_loop": open_loop(params, n, point.code, seed, point.band)}


def worst_seed_lock(params, n=16):
    """The seed of least bandwidth at N, as points() and worst() judge it, and its lock."""
    point = least_bandwidth_seed(points(params, [n]))
    return point, lock(params, n, seed_entry(params, point.seed), point)
