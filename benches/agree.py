"""Loop model against the transistor loop on phase and frequency steps"""

import concurrent.futures
import copy
import importlib.util
import json
import math
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Take this script's own folder off the path, because benches/model.py would
# stand in there for the model package
sys.path[:] = [entry for entry in sys.path if pathlib.Path(entry or ".").resolve() != ROOT / "benches"]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import calibrate  # noqa: E402
import fit  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

from model import loop  # noqa: E402
from model import zdomain  # noqa: E402


def bench_module(name):
    """A bench script as a module.

    It is loaded from its file, because benches/ on the path would put the
    model bench's script in place of the model package.
    """
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


inlock = bench_module("inlock")

N = calibrate.N
F_REF = calibrate.F_REF
T_REF = 1 / F_REF

# Reference steps: edges delayed by PHASE_STEP, or the reference raised by
# FREQ_STEP of its frequency, from one edge on
PHASE_STEP = 200e-12
FREQ_STEP = 0.005

# A run ends once its response has stayed within SETTLED of the scale (the
# phase step, or the model's peak for the frequency step) for HOLD cycles,
# or after MAX_CYCLES cycles from the step, and is judged every STRETCH
SETTLED = 0.02
HOLD = 10
MAX_CYCLES = 60
STRETCH = 10

# A run also ends once neither model's difference from the loop can reach
# the largest difference so far by the last cycle, at the rate that the
# difference moved over the last TREND cycles
TREND = 20

# Locked cycles before the step, whose mean error is the baseline
LEAD = 4

# Edge of the reference source, as loopdeck writes it
EDGE = 20e-12

# rstb release of the step runs, and the ring's frequency measured after
# the regulator has taken up the ring's load
RSTB_RELEASE = inlock.RSTB_RELEASE
ALIGN_CYCLES = 6
ALIGN_FROM = 10e-9

# A start whose free-running frequency is off by more than this is aligned
# again at the corrected vi
REALIGN = 1e-3
ALIGNS = 3

# Let the truncation test see this kit's charges, so that the step grows
# where little moves. The static offset's runs take a 50 ps step, and the
# align and step runs 20 ps, because the align run stalled at 50 ps.
OFFSET_OPTIONS = ".options method=trap trtol=2 chgtol=1e-17"
OFFSET_STEP = 50e-12
ALIGN_OPTIONS = ".options method=trap trtol=1 chgtol=1e-17"
ALIGN_STEP = 20e-12
STEP_OPTIONS = ".options method=trap trtol=2 chgtol=1e-17"
STEP_TMAX = 20e-12

# The model's loop runs this long to lock before its step
PULL_IN = 2e-6

# Grid of the inverse transform of L(s): its spacing keeps 30 points a
# cycle of cos(w t) up to 1.5 us, and L is negligible above its top
GRID_STEP = 20e3
GRID_TOP = 2e9

KINDS = ("phase", "freq")


class AgreeError(RuntimeError):
    pass


def log(text):
    print(f"agree: {text}", flush=True)


# Error figure

def _series(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise AgreeError(f"the {name} response must be one list of two or more cycles, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise AgreeError(f"the {name} response holds a value that is not finite")
    return values


def step_error_pct(loop_response, model_response, scale):
    """Largest |loop - model| over the compared cycles, in percent of scale.

    Both responses are the phase error per reference cycle from the step
    on, with the locked baseline taken off, at the same reference edges.
    scale is the phase step, or the model's peak |error| for a frequency
    step.
    """
    measured = _series("loop", loop_response)
    modelled = _series("model", model_response)
    if measured.shape != modelled.shape:
        raise AgreeError(f"the loop gives {measured.size} cycles and the model {modelled.size}")
    if not (isinstance(scale, (int, float)) and math.isfinite(scale) and scale > 0):
        raise AgreeError(f"the scale {scale!r} is not a positive number")
    return float(np.max(np.abs(measured - modelled)) / scale * 100)


def worse_model(sampled, continuous):
    """The row's error: the worse of the z-domain model's and L(s)'s, because L(s) sets the loop's rows."""
    errors = [sampled, continuous]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value >= 0 for value in errors):
        raise AgreeError(f"the models' errors {errors!r} are not finite percentages")
    return float(max(errors))


def freq_scale(model_response):
    """The model's peak |phase error| after a frequency step."""
    peak = float(np.max(np.abs(_series("model", model_response))))
    if peak <= 0:
        raise AgreeError("the model's frequency-step response is zero throughout")
    return peak


def settled(response, scale):
    """Whether the last HOLD cycles, and every one after the last excursion, lie within SETTLED of scale."""
    values = np.asarray(response, dtype=float)
    if values.size == 0:
        return False
    index = measure.settled_index(values, SETTLED * scale)
    return index is not None and values.size - index >= HOLD


def figure_held(differences, last_cycle):
    """Whether the largest difference so far stands up to last_cycle at the rate of the last TREND cycles.

    differences is |loop - model| per cycle from the step on, for one
    model. The largest of the last TREND cycles, raised by their fitted
    slope where it rises, must stay under the largest before them.
    """
    values = _series("difference", differences)
    if np.any(values < 0):
        raise AgreeError("a difference is negative")
    if values.size < TREND:
        return False
    recent = values[-TREND:]
    slope = float(np.polyfit(np.arange(TREND), recent, 1)[0])
    reach = float(np.max(recent)) + max(slope, 0.0) * max(last_cycle - values.size, 0)
    return reach < float(np.max(values))


def compared_enough(response, models, scale, last_cycle):
    """Whether a step run may end: its response settled, or the figure held against every model."""
    measured = _series("loop", response)
    if settled(measured, scale):
        return True
    if measured.size < TREND:
        return False
    for modelled in models:
        modelled = _series("model", modelled)
        if modelled.shape != measured.shape:
            raise AgreeError(f"the loop gives {measured.size} cycles and the model {modelled.size}")
        if not figure_held(np.abs(measured - modelled) / scale, last_cycle):
            return False
    return True


# Reference with a step

def reference_edges(first, count, step_index, kind, size):
    """Start times and periods of `count` reference cycles from `first`, stepped at edge step_index.

    A phase step delays every edge from step_index on by size seconds; a
    frequency step makes every cycle from step_index on shorter, at
    (1 + size) times the reference frequency.
    """
    if kind not in KINDS:
        raise AgreeError(f"no step of kind {kind!r}")
    if not 0 < step_index < count:
        raise AgreeError(f"the step edge {step_index} lies outside the {count} edges")
    index = np.arange(count)
    starts = first + index * T_REF
    periods = np.full(count, T_REF)
    after = index >= step_index
    if kind == "phase":
        starts[after] += size
    else:
        periods[after] = T_REF / (1 + size)
        starts[after] = starts[step_index] + (index[after] - step_index) * periods[step_index]
    return starts, periods


def reference_source(starts, periods):
    """The reference source as a PWL with edges at starts, high for half of each period."""
    if len(starts) == 0 or starts[0] <= 0 or np.any(np.diff(starts) <= EDGE + np.asarray(periods)[:-1] / 2):
        raise AgreeError("the reference edges must start after zero and leave each cycle its high and low time")
    points = ["0 0"]
    for start, period in zip(starts, periods):
        points += [f"{start:.12e} 0", f"{start + EDGE:.12e} {{vdd}}",
                   f"{start + period / 2:.12e} {{vdd}}", f"{start + period / 2 + EDGE:.12e} 0"]
    lines = ["Vrefsrc refsrc 0 pwl("]
    for at in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[at:at + 8]))
    lines.append("+ )")
    return lines


def with_reference(lines, source):
    """A loop deck's source lines with the pulse reference replaced."""
    found = [index for index, line in enumerate(lines) if line.startswith("Vrefsrc ")]
    if len(found) != 1:
        raise AgreeError(f"the deck holds {len(found)} reference sources, one expected")
    return lines[:found[0]] + source + lines[found[0] + 1:]


# Response from edges

def loop_response(ref, fb, step_time, end):
    """Phase error per reference edge from the step on, less the mean of the LEAD edges before it.

    ref and fb are the rising edges at the detector's inputs, step_time
    falls between the edge before the step and the stepped one, and edges
    within half a period of end are left out. Returns the times from the
    stepped edge, the response, and the baseline.
    """
    ref = np.asarray(ref, dtype=float)
    ref = ref[ref < end - T_REF / 2]
    before = ref[ref < step_time][-LEAD:]
    after = ref[ref >= step_time]
    if before.size < LEAD:
        raise AgreeError(f"{before.size} reference edges before the step, {LEAD} needed")
    if after.size < 2:
        raise AgreeError(f"{after.size} reference edges after the step, 2 needed")
    try:
        baseline = float(np.mean(measure.phase_errors(before, fb)))
        errors = measure.phase_errors(after, fb)
    except measure.MeasureError as error:
        raise AgreeError(str(error)) from error
    return after - after[0], errors - baseline, baseline


# The model's responses

def one_band(params, band):
    """The parameters with every band's tuning curve set to band's own.

    The time-stepped loop builds a curve for all 16 bands, and the table
    holds a single point for a band that calibration never visits; a step
    run stays in one band, so the others are never read.
    """
    copied = copy.deepcopy(params)
    curve = copied["ring"][str(band)]
    copied["ring"] = {str(other): curve for other in range(16)}
    return copied


def sampled_response(params, band, code, vi, kind, size, cycles):
    """The time-stepped model's phase error per reference edge after a step, less its locked baseline.

    The loop is started at vi in the band and code, run PULL_IN to lock,
    and stepped at the rising reference edge after the next falling one.
    """
    model = zdomain.Loop(one_band(params, band), n=N)
    model.set_controls(band=band, code=code, en=1, preset=0, pfdrst=0, rstb=1)
    model.vi = vi
    model.vreg = model.vreg_of_vi[band](vi)
    model.run_until(PULL_IN)
    model.run_to_reference_edge()

    # Step at the rising edge after the next falling one
    while True:
        _, kind_seen = model.step()
        if kind_seen == "ref" and not model.ref_level:
            break
    step_time = model.next_ref - T_REF / 4
    if kind == "phase":
        model.next_ref += size
    elif kind == "freq":
        model.t_ref = T_REF / (1 + size)
    else:
        raise AgreeError(f"no step of kind {kind!r}")
    model.run_until(model.next_ref + (cycles + 0.5) * T_REF)
    ref = np.array(model.ref_edges)
    ref = ref[ref > step_time - (LEAD + 0.5) * T_REF]
    times, response, _ = loop_response(ref, np.array(model.fb_edges), step_time, model.t)
    if response.size < cycles:
        raise AgreeError(f"the model gave {response.size} cycles after its step, {cycles} needed")
    return times[:cycles], response[:cycles]


def transfer_response(open_loop, times, kind, size):
    """Phase error of the continuous loop L(s) after a step, at times from the step.

    The error is 1/(1 + L) times the input, a step of -size seconds for a
    phase step or a ramp of (1 - 1/(1 + size)) seconds a second for a
    frequency step. A causal signal f(t) follows from the real part of
    F(jw) alone, f(t) = 2/pi * integral over w of Re F(jw) cos(w t). At
    t = 0 the phase step is the step itself and the ramp is zero.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or np.any(times < 0):
        raise AgreeError("the times of the response must be one list of zero or more seconds")
    f = (np.arange(int(GRID_TOP / GRID_STEP)) + 0.5) * GRID_STEP
    w = 2 * math.pi * f
    gain = np.asarray(open_loop(f))
    if gain.shape != f.shape or not np.all(np.isfinite(gain)):
        raise AgreeError("the loop gain is not finite on the grid")
    error = 1 / (1 + gain)
    if kind == "phase":
        real = -size * error.imag / w
        start = -size
    elif kind == "freq":
        real = -(1 - 1 / (1 + size)) * error.real / w ** 2
        start = 0.0
    else:
        raise AgreeError(f"no step of kind {kind!r}")
    response = np.empty(times.size)
    for index, t in enumerate(times):
        response[index] = start if t == 0 else 2 / math.pi * np.sum(real * np.cos(w * t)) * 2 * math.pi * GRID_STEP
    return response


# The transistor loop

def static_offset(run, code, vi_lock):
    """Phase offset (fb - ref) at which the net charge into vi per cycle is zero, as inlock finds it.

    Detector, pumps, filter, regulator and bias run as transistors with ref
    and fb from sources and vi at its lock value, five reference cycles at
    each of three offsets, with the oscillator and counters left out.
    """
    offsets = (-20e-12, 0.0, 20e-12)
    first = 1e-9
    tstop = first + 5 * T_REF
    open_loop = {"ring": "ring_stub", "r2c": "r2c_stub", "divn": "divn_open", "presc": "presc_stub",
                 "obuf": "obuf_stub"}

    def slope(offset):
        lines = loopdeck.sources(N, 0, code, release=0.0, ref_delay=first, psel=1, preset=False)
        lines += [f"Vfbsrc fbsrc 0 pulse(0 {{vdd}} {first + offset:.6e} 20p 20p 1.98n 4n)",
                  "Rfb fbsrc fb 500"]
        data = run.simulate(f"offset_{offset * 1e12:+.0f}ps", lines, tstop, OFFSET_STEP, ["v(xpll.vi)"],
                            ic={"xpll.vi": vi_lock, "xpll.vx": vi_lock}, behavioural=open_loop,
                            options=OFFSET_OPTIONS)
        at = np.interp([first + 1.5 * T_REF, first + 4.5 * T_REF], data["time"], data["v(xpll.vi)"])
        return (at[1] - at[0]) / 3

    # Run the three side by side, because they stand in the bench's longest chain
    with concurrent.futures.ThreadPoolExecutor(len(offsets)) as pool:
        slopes = list(pool.map(slope, offsets))
    for offset, value in zip(offsets, slopes):
        log(f"offset {offset * 1e12:+.0f} ps moves vi by {value * 1e6:+.2f} uV a cycle")
    try:
        zero, gain = measure.zero_crossing(offsets, slopes)
    except measure.MeasureError as error:
        raise AgreeError(f"static offset: {error}") from error
    if gain <= 0:
        raise AgreeError("vi does not rise with a late feedback edge, so the loop's sign is wrong")
    return zero


def align(run, band, code, vi, name="align"):
    """First feedback edge after rstb, the free-running frequency, and the reference's delay, with the detector held.

    The delay is that from the reference source's edge to its crossing at
    the detector's input, which the static offset, found with both inputs
    driven alike, leaves out.
    """
    data = run.simulate(name, loopdeck.sources(N, band, code, release=None, psel=1, preset=False,
                                               rstb_release=RSTB_RELEASE),
                        RSTB_RELEASE + ALIGN_CYCLES * T_REF, ALIGN_STEP, ["v(ref)", "v(fb)", "v(xpll.ck)"],
                        ic={"xpll.vi": vi, "xpll.vx": vi}, options=ALIGN_OPTIONS)
    t = data["time"]
    fb = measure.crossings(t, data["v(fb)"], run.vdd / 2, "rise")
    fb = fb[fb > RSTB_RELEASE]
    if fb.size < 2:
        raise AgreeError("the divider gave fewer than two feedback edges after rstb")
    ref = measure.crossings(t, data["v(ref)"], run.vdd / 2, "rise")
    if ref.size < 2:
        raise AgreeError("the reference gave fewer than two edges")
    delay = float(np.mean(ref - np.round(ref / T_REF) * T_REF))
    if not 0 < delay < T_REF / 4:
        raise AgreeError(f"the reference reaches the detector {delay * 1e12:.1f} ps after its source")
    try:
        edges = fit.clock_edges(run.behavioural, t, data["v(xpll.ck)"], run.vdd)
        frequency = measure.edge_rate(edges, ALIGN_FROM)
    except measure.MeasureError as error:
        raise AgreeError(f"align: {error}") from error
    return float(fb[0]), frequency, delay


def step_deck(band, code, first, offset, kind, size, cycles):
    """Source lines of one step run, with its detector release, step time, pauses and end.

    The detector is released half a period before the reference edge that
    the feedback edge `first` follows by `offset`, as inlock starts; offset
    counts from the reference source's edge.
    The run pauses after HOLD cycles from the step and every STRETCH cycles
    after that, and ends after `cycles`, each time a quarter period before
    the next edge, so that no pause falls on a breakpoint of the source.
    """
    ref_delay = (first - offset) % T_REF
    release = first - offset - ref_delay - T_REF
    lines = loopdeck.sources(N, band, code, release=release, ref_delay=ref_delay, psel=1, preset=False,
                             rstb_release=RSTB_RELEASE)
    locked = round((first - offset - ref_delay) / T_REF)
    step_index = locked + LEAD
    starts, periods = reference_edges(ref_delay, step_index + cycles + 3, step_index, kind, size)
    detector = loopdeck.release_times(release, ref_delay)[1]

    def after(count):
        return starts[step_index + count - 1] + 0.75 * periods[step_index + count - 1]

    stops = [after(count) for count in range(HOLD, cycles, STRETCH)]
    return (with_reference(lines, reference_source(starts, periods)), detector, starts[step_index] - T_REF / 4,
            stops, after(cycles))


def main():
    parser = calibrate.loop_parser(__doc__)
    parser.add_argument("--transistors", action="store_true",
                        help="run the ring and dividers as transistors too (hours a corner)")
    parser.add_argument("--cycles", type=int, default=MAX_CYCLES,
                        help="most reference cycles to run after each step")
    parser.add_argument("--params", help="development only: the model's parameters from this JSON file")
    args = parser.parse_args()
    spice.lower_priority("agree")
    began = time.monotonic()
    cycles = args.cycles

    run = calibrate.open_corner("agree", args.corner, args.behavioural)
    base = run.work
    run.work = base / "loop"

    # Block runs and the model, as the model bench makes them
    if args.params:
        params = json.loads(pathlib.Path(args.params).read_text())
        log(f"model parameters read from {args.params} (development run)")
    else:
        from model import params as model_params
        setup = model_params.Setup(args.corner, work=base / "model")
        # The steps run at the nominal lock at N = 16, so no mismatch seeds,
        # and the presets only in the bands that calibration counts there
        params = model_params.measure_all(setup, log=log, seeds=(), n_range=(N,))
        (setup.work / "params.json").write_text(json.dumps(params, indent=1))
        log(f"block runs took {time.monotonic() - began:.0f} s")
    locked = loop.lock(params, N)
    band, code, vi = locked["band"], locked["code"], locked["vi"]
    kv = locked["kv_hz_per_v"]
    bandwidth = loop.bandwidth(locked["open_loop"])
    margin, _ = loop.phase_margin(locked["open_loop"])
    log(f"model at N = {N}: band {band}, code {code}, vi {vi:.4f} V, Kv {kv / 1e9:.2f} GHz/V, "
        f"bandwidth {bandwidth / 1e6:.3f} MHz, margin {margin:.1f} deg")
    model = {kind: sampled_response(params, band, code, vi, kind, size, cycles)
             for kind, size in (("phase", PHASE_STEP), ("freq", FREQ_STEP))}
    scales = {"phase": PHASE_STEP, "freq": freq_scale(model["freq"][1])}
    log(f"model: freq step peak {scales['freq'] * 1e12:.1f} ps")

    # Fit the ring and divider, because the whole loop on transistors takes
    # longer than 30 minutes a corner (Simulator speed, Consequences)
    fitted = not args.transistors and not run.behavioural
    if fitted:
        ring = params["ring"][str(band)]
        vreg = float(np.interp(vi, ring["vi"], ring["vreg"]))
        run.params.update(fit.fit_loop(run, band, vreg, N, N * F_REF))
        log(f"fitted the ring about vreg {vreg:.4f} V, and the divider")
        run.behavioural = dict(fit.MODELS)
        log("fitted " + ", ".join(f"{key} {value:.4g}" for key, value in run.params.items()))

    # Start in lock: the static offset, and beside it the vi at which the
    # loop runs at N * f_ref, which does not depend on the offset
    target = N * F_REF

    def aligned(vi):
        for attempt in range(ALIGNS):
            first, frequency, delay = align(run, band, code, vi, f"align_{attempt + 1}")
            miss = frequency / target - 1
            log(f"vi {vi:.5f} V runs {miss * 100:+.4f} % from {target / 1e9:.3f} GHz; first feedback edge "
                f"at {first * 1e9:.4f} ns; the reference reaches the detector {delay * 1e12:.2f} ps after its "
                f"source")
            if abs(miss) <= REALIGN:
                return vi, first, miss, delay
            vi -= (frequency - target) / (kv * params["g_i"])
        raise AgreeError(f"the loop still runs {miss * 100:+.3f} % off after {ALIGNS} alignments")

    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        alignment = pool.submit(aligned, vi)
        offset = 0.0 if "pfd" in run.behavioural else static_offset(run, code, vi)
        log(f"static offset {offset * 1e12:+.2f} ps")
        vi, first, miss, delay = alignment.result()

    # Both steps side by side
    looped = time.monotonic()

    def step_run(kind, size):
        lines, detector, step_time, stops, end = step_deck(band, code, first, offset + delay, kind, size, cycles)

        def judge(data, now):
            ref = measure.crossings(data["time"], data["v(ref)"], run.vdd / 2, "rise")
            fb = measure.crossings(data["time"], data["v(fb)"], run.vdd / 2, "rise")
            times, response, baseline = loop_response(ref[ref > detector], fb, step_time, now)
            count = response.size
            models = [model[kind][1][:count]]
            if count >= TREND:
                models.append(transfer_response(locked["open_loop"], times, kind, size))
            done = compared_enough(response, models, scales[kind], cycles)
            log(f"{kind} step: {count} cycles after the step ({time.monotonic() - looped:.0f} s), "
                f"baseline {baseline * 1e12:+.2f} ps, last {response[-1] * 1e12:+.2f} ps"
                + (", compared enough" if done else ""))
            return done

        data, reached = run.simulate_until(f"step_{kind}", lines, end, STEP_TMAX, stops, judge,
                                           ic={"xpll.vi": vi, "xpll.vx": vi}, options=STEP_OPTIONS)
        ref = measure.crossings(data["time"], data["v(ref)"], run.vdd / 2, "rise")
        fb = measure.crossings(data["time"], data["v(fb)"], run.vdd / 2, "rise")
        ref = ref[ref > detector]
        before = measure.phase_errors(ref[ref < step_time], fb)
        return loop_response(ref, fb, step_time, reached) + (before,)

    log(f"phase step {PHASE_STEP * 1e12:.0f} ps and frequency step {FREQ_STEP * 100:.2f} %, "
        f"at most {cycles} cycles each, {'fitted loop' if fitted else 'transistors'}")
    with concurrent.futures.ThreadPoolExecutor(calibrate.JOBS) as pool:
        jobs = {kind: pool.submit(step_run, kind, size) for kind, size in (("phase", PHASE_STEP),
                                                                         ("freq", FREQ_STEP))}
        results = {kind: job.result() for kind, job in jobs.items()}
    log(f"step runs took {time.monotonic() - looped:.0f} s")

    # Compare
    figures = {}
    for kind, size in (("phase", PHASE_STEP), ("freq", FREQ_STEP)):
        times, response, baseline, before = results[kind]
        count = response.size
        model_times, model_response = model[kind]
        if count > model_response.size:
            raise AgreeError(f"{kind} step: the loop ran {count} cycles, the model {model_response.size}")
        drift = np.max(np.abs(model_times[:count] - times))
        if drift > 2e-12:
            raise AgreeError(f"{kind} step: the loop's reference edges stray {drift * 1e12:.2f} ps from the model's")
        laplace = transfer_response(locked["open_loop"], times, kind, size)
        sampled = step_error_pct(response, model_response[:count], scales[kind])
        continuous = step_error_pct(response, laplace, scales[kind])

        figures[f"{kind}_step_err_pct"] = worse_model(sampled, continuous)
        figures[f"{kind}_step_err_zdomain_pct"] = sampled
        figures[f"{kind}_step_err_laplace_pct"] = continuous
        figures[f"{kind}_step_cycles"] = count
        figures[f"{kind}_step_settled"] = int(settled(response, scales[kind]))
        figures[f"{kind}_step_figure_held"] = int(all(
            figure_held(np.abs(response - modelled) / scales[kind], cycles)
            for modelled in (model_response[:count], laplace)))
        figures[f"{kind}_step_baseline_ps"] = baseline * 1e12
        figures[f"{kind}_step_lead_spread_ps"] = float(np.ptp(before[-LEAD:])) * 1e12
        figures[f"{kind}_step_peak_ps"] = float(np.max(np.abs(response))) * 1e12
        figures[f"{kind}_step_model_peak_ps"] = float(np.max(np.abs(model_response[:count]))) * 1e12
        table = run.work / f"step_{kind}" / "response.csv"
        table.write_text("".join(f"{t:.6e},{a:.6e},{b:.6e},{c:.6e}\n"
                                 for t, a, b, c in zip(times, response, model_response, laplace)))
        for label, modelled in (("z-domain", model_response[:count]), ("L(s)", laplace)):
            worst = int(np.argmax(np.abs(response - modelled)))
            log(f"{kind} step, {label} model: largest difference at cycle {worst}, loop "
                f"{response[worst] * 1e12:+.2f} ps, model {modelled[worst] * 1e12:+.2f} ps")
        log(f"{kind} step: z-domain {sampled:.2f} %, L(s) {continuous:.2f} % of the scale; wrote {table}")

    print(f"band = {band}")
    print(f"code = {code}")
    print(f"kv_ghz_per_v = {kv / 1e9:.4f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"margin_deg = {margin:.3f}")
    print(f"fitted_loop = {int(fitted)}")
    print(f"static_offset_ps = {offset * 1e12:.3f}")
    print(f"vi_start_v = {vi:.5f}")
    print(f"start_freq_err_pct = {miss * 100:.5f}")
    print(f"phase_step_ps = {PHASE_STEP * 1e12:.1f}")
    print(f"freq_step_pct = {FREQ_STEP * 100:.3f}")
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    log(f"done in {time.monotonic() - began:.0f} s, the step runs in {time.monotonic() - looped:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # every failure ends the bench with its cause
        log(f"FAILED: {type(error).__name__}: {error}")
        raise
