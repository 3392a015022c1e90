"""Loop decks after one calibration a corner"""

import concurrent.futures
import math
import pathlib
import sys
import time
from typing import NamedTuple

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from model import calibration  # noqa: E402
from model import loop  # noqa: E402
import calibrate  # noqa: E402
import fit  # noqa: E402
import inlock_run  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import steps  # noqa: E402
import tap_lock  # noqa: E402

N = calibrate.N
F_REF = calibrate.F_REF
T_REF = 1 / F_REF

# Lock rows: their limit, the cycles judged, and the cycles that must stay
# within the limit after the lock time
LIMIT = 60e-12
JUDGED = 10
HOLD = 30

# The lock segment runs this many reference cycles after the detector's
# release, whatever its figures, so a loop that is not within LIMIT for HOLD
# cycles by its end fails the bench
LOCK_CYCLES = 150

# Each step runs at least this many integral time constants
TAIL_CONSTANTS = 3

# The fitted loop holds no clock faster than the reference. Its runs step
# at up to 20 ps with the truncation test's charge tolerance near this
# kit's charges (Known tool facts, "Seen in the third review"), as the step
# runs of the model agreement did at every corner. At 80 ps and at 50 ps
# the same decks stalled on the reference's input node at tt at the first
# wide detector pulses, after the release's handover and after the phase
# step, and a 20 ps run costs only about a third more a cycle.
FITTED_STEP = 20e-12
FITTED_OPTIONS = ".options method=trap trtol=2 chgtol=1e-17"

# Alignment of the fitted loop for its steps: the run's length, step and
# options, with which its align run at 50 ps stalled
FITTED_ALIGN_CYCLES = 6
FITTED_ALIGN_STEP = 20e-12
FITTED_ALIGN_OPTIONS = ".options method=trap trtol=1 chgtol=1e-17"

# A fitted run that stalls runs again at the align runs' step and tighter
# truncation tolerance before it falls back to the release's step
FITTED_RETRY = (FITTED_ALIGN_STEP, FITTED_ALIGN_OPTIONS)

# The first cycles after the release take the release's own 5 ps step and
# the loop decks' options: with an 80 ps step the run stalled 6 ns after
# the release at tt, while the detector's pulses were hundreds of ps wide.
# The rest continues from the last point of that run.
RELEASE_CYCLES = 40

# Progress is read every this many reference cycles
REPORT = 10

# In-lock segments: static, feedback late, feedback early, each of
# inlock_run.CYCLES detector events, the sources altered while the
# reference is low between them
SEGMENTS = ("static", "late", "early")
QUIET = 0.75

# Alignment runs of the loop in lock: their end, the start of the
# frequency reading, and the frequency error that takes another run
ALIGN_STOP = inlock_run.RSTB_RELEASE + 2.25 * T_REF
ALIGN_FROM = 10e-9
REALIGN = 2e-4
ALIGNS = 3


class LoopBenchError(RuntimeError):
    pass


def log(text):
    print(f"loop: {text}", flush=True)


# Calibration from the block runs

class Calibration(NamedTuple):
    n: int
    band: int
    code: int
    counts: tuple
    freq_lo: float
    freq_hi: float
    kv: float
    tap: int
    psel: int
    ptap: int
    vi_tap: float
    vreg_tap: float
    vi_lock: float
    vreg_lock: float


def sequencer_calibration(params, n=N):
    """Band, code and preset tap as the sequencer finds them from the corner's tuning table.

    The counts are the sequencer's, rounded down, from the frequencies that
    the block runs measured at vpre_mid, vpre_lo and vpre_hi. Kv is the
    ring's gain from vreg at the band's lock point.
    """
    lo, mid, hi = (loop.number(params, key) for key in ("vpre_lo", "vpre_mid", "vpre_hi"))

    def count_at(window, band, vi):
        return loop.count(window, loop.frequency(params, band, vi), F_REF, math.floor)

    band, _ = calibration.band_search(lambda trial: count_at(calibration.SEARCH_WINDOW, trial, mid), n)
    band, code, failure = calibration.gain_calibration(
        lambda trial: (count_at(calibration.GAIN_WINDOW, trial, lo), count_at(calibration.GAIN_WINDOW, trial, hi)),
        band, n)
    if failure in (calibration.FAIL_ABOVE, calibration.FAIL_BELOW):
        where = "above" if failure == calibration.FAIL_ABOVE else "below"
        raise LoopBenchError(f"gain calibration fails in band {band}, the target lies {where} its reach")
    if failure == calibration.FAIL_CLAMP:
        log(f"the pump code clamps at {code}")
    counts = (count_at(calibration.GAIN_WINDOW, band, lo), count_at(calibration.GAIN_WINDOW, band, hi))
    tap = calibration.preset_tap(n, *counts)
    psel, ptap = calibration.preset_select(n, *counts)
    curve = params["ring"][str(band)]
    vi_tap = lo + (tap - calibration.LO_TAP) * (hi - lo) / calibration.TAP_STEPS
    # A tap below vpre_lo needs the band's points at the low end of vi
    if not min(curve["vi"]) <= vi_tap <= max(curve["vi"]):
        raise LoopBenchError(f"band {band}'s tap at vi {vi_tap:.4f} V lies outside its tuning points "
                             f"{min(curve['vi']):.4f} to {max(curve['vi']):.4f} V")
    vi_lock, kv = loop.lock_point(params, n, band)
    return Calibration(n, band, code, counts, loop.frequency(params, band, lo), loop.frequency(params, band, hi),
                       kv, tap, psel, ptap, vi_tap, float(np.interp(vi_tap, curve["vi"], curve["vreg"])),
                       vi_lock, float(np.interp(vi_lock, curve["vi"], curve["vreg"])))


def tail_cycles(params, code):
    """Reference cycles of TAIL_CONSTANTS integral time constants, R Ci gP / (gI alpha), at the code."""
    alpha = loop.integral_ratio(params, code)
    values = {key: loop.positive(params, key) for key in ("g_p", "g_i", "r_ohm", "ci_f")}
    constant = values["r_ohm"] * values["ci_f"] * values["g_p"] / (values["g_i"] * alpha)
    return math.ceil(TAIL_CONSTANTS * constant / T_REF), constant


# Lock figures

def lock_figures(ref, errors, detector):
    """Initial and final error, the cycles judged, and the time from release to lock.

    ref and errors are the lock segment's reference edges and their phase
    errors. Lock is the first edge from which every error to the
    segment's end stays within LIMIT, and HOLD edges must follow it.
    """
    ref = np.asarray(ref, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref.shape != errors.shape or ref.ndim != 1 or ref.size < max(JUDGED, HOLD):
        raise LoopBenchError(f"the lock segment gave {errors.size} cycles, at least {max(JUDGED, HOLD)} needed")
    settled = measure.settled_index(errors, LIMIT)
    if settled is None or errors.size - settled < HOLD:
        held = 0 if settled is None else errors.size - settled
        raise LoopBenchError(f"the loop was within {LIMIT * 1e12:.0f} ps for {held} cycles at the end of its "
                             f"{errors.size}-cycle lock segment, {HOLD} needed to read its lock time")
    return {"initial_error_ps": abs(errors[0]) * 1e12,
            "final_error_ps": float(np.max(np.abs(errors[-JUDGED:]))) * 1e12,
            "lock_ns": (ref[settled] - detector) * 1e9,
            "lock_cycles": int(settled)}


def in_lock_moves(vi_at, middle):
    """Integral control moved by each segment, and the corrections against the loop's own drift, in volts.

    vi_at holds vi at the start of the static segment and at the end of each
    segment in SEGMENTS order, and middle vi halfway through the static
    segment. The static segment starts at the detector's release, and its
    first cycles kick vi (0.1 mV at tt); its second half, twice over, is the
    drift that the late and early segments would show without their step.
    """
    values = np.asarray(vi_at, dtype=float)
    if values.shape != (len(SEGMENTS) + 1,) or not np.all(np.isfinite(values)) or not math.isfinite(middle):
        raise LoopBenchError(f"vi at the {len(SEGMENTS) + 1} segment ends is {vi_at!r}, halfway {middle!r}")
    moved = dict(zip(SEGMENTS, np.diff(values)))
    drift = 2 * (values[1] - middle)
    return moved, drift, moved["late"] - drift, drift - moved["early"]


# The loop on transistors, in lock

def first_feedback_edge(corner, cal, vi=None, name="align"):
    """First feedback edge after rstb's release with the detector held, and the ring's frequency (transistors).

    vi is held at the lock value of the calibration unless given.
    """
    vi = cal.vi_lock if vi is None else vi
    common = dict(psel=1, preset=False, rstb_release=inlock_run.RSTB_RELEASE)
    data = corner.simulate(name, loopdeck.sources(cal.n, cal.band, cal.code, release=None, **common),
                           ALIGN_STOP, inlock_run.TMAX, ["v(fb)", "v(xpll.ck)"], ic={"xpll.vi": vi, "xpll.vx": vi})
    fb = measure.crossings(data["time"], data["v(fb)"], corner.vdd / 2, "rise")
    fb = fb[fb > inlock_run.RSTB_RELEASE]
    if fb.size < 2:
        raise LoopBenchError("the divider gave fewer than two feedback edges after release")
    ck = measure.crossings(data["time"], data["v(xpll.ck)"], corner.vdd / 2, "rise")
    return float(fb[0]), measure.edge_rate(ck[ck > ALIGN_FROM])


def aligned_lock(corner, cal, kv_vi, log=log):
    """vi at which the transistor loop runs at N f_ref with the detector held, and its first feedback edge.

    The tuning table's lock point comes from the ring with its own load, and
    the loop deck's ring runs up to 0.2 % away from it there, which drifts
    the static segment by 70 ps, so vi is corrected by the band's gain.
    """
    vi, target = cal.vi_lock, cal.n * F_REF
    for attempt in range(ALIGNS):
        first, frequency = first_feedback_edge(corner, cal, vi, f"align_{attempt + 1}")
        miss = frequency / target - 1
        log(f"in lock: vi {vi:.5f} V runs {miss * 100:+.4f} % from the target, first feedback edge at "
            f"{first * 1e9:.4f} ns")
        if abs(miss) <= REALIGN:
            return vi, first
        vi -= (frequency - target) / kv_vi
    raise LoopBenchError(f"the loop still runs {miss * 100:+.3f} % off after {ALIGNS} alignments")


def in_lock(corner, cal, offset, kv_vi, log=log):
    """Static, late and early segments of the all-transistor loop in one transient.

    The loop starts at the static offset. After the static segment the
    reference moves so that the feedback comes STEP late of the static
    offset, from where the static segment left it; after the late segment
    it moves so that the feedback comes STEP early of the static offset,
    from where the late segment left it. Each change falls while the
    reference is low, QUIET of a period after a rising edge. At ss the
    static segment, which starts at the detector's release, ended 31 ps
    from the static offset, and a plain STEP moved the first late edge only
    65 ps.
    """
    step, cycles, vdd = inlock_run.STEP, inlock_run.CYCLES, corner.vdd
    common = dict(psel=1, preset=False, rstb_release=inlock_run.RSTB_RELEASE)
    vi, first = aligned_lock(corner, cal, kv_vi, log)
    start = {"xpll.vi": vi, "xpll.vx": vi}

    # Plan the segments on the static grid
    delay = (first - offset) % T_REF
    release = first - offset - delay - T_REF
    edge = release + delay
    ends = [edge + (cycles * index + QUIET) * T_REF for index in range(len(SEGMENTS) + 1)]
    # The run ends a quarter period after the early segment's end, which the
    # references' moves shift by tens of ps
    tstop = ends[3] + T_REF / 4
    moved = {}

    def controller():
        td, stage = delay, 0

        def act(data, now):
            nonlocal td, stage
            stage += 1
            if data is None:
                return [], ends[1]
            ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
            fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
            last = float(measure.phase_errors(ref[-1:], fb)[0])
            if stage == 2:
                # Earlier by this much, so that the feedback comes STEP late of the offset
                moved["late"] = step + offset - last
                td -= moved["late"]
                log(f"in lock: static segment done at {now * 1e9:.1f} ns, its last error {last * 1e12:+.2f} ps; "
                    f"the reference moves {moved['late'] * 1e12:.1f} ps earlier")
                return steps.pulse(vdd, td), ends[2] - moved["late"]
            # Later by this much, so that the feedback comes STEP early of the offset
            moved["early"] = step + last - offset
            td += moved["early"]
            log(f"in lock: late segment done at {now * 1e9:.1f} ns, its last error {last * 1e12:+.2f} ps; the "
                f"reference moves {moved['early'] * 1e12:.1f} ps later")
            return steps.pulse(vdd, td), tstop
        return act

    lines = loopdeck.sources(cal.n, cal.band, cal.code, release=release, ref_delay=delay, **common)
    began = time.monotonic()
    log(f"in lock: {len(SEGMENTS)} segments of {cycles} cycles from {edge * 1e9:.2f} ns, transistors")
    result, _ = corner.simulate_driven("inlock", lines, tstop, inlock_run.TMAX, controller, ic=start)
    log(f"in lock: {tstop * 1e9:.0f} ns in {time.monotonic() - began:.0f} s")
    # Shift the later segments' ends with their reference
    ends[2] -= moved["late"]
    ends[3] += moved["early"] - moved["late"]
    figures = in_lock_figures(result, cal, edge, ends, offset, vdd)
    figures["vi_inlock_v"] = vi
    return figures


def in_lock_figures(data, cal, edge, ends, offset, vdd):
    """Figures of the in-lock run: count, phase error, spur and power of the static segment, and the corrections."""
    t = data["time"]
    t0, t1 = edge + T_REF, edge + (inlock_run.CYCLES + 1) * T_REF - inlock_run.STEP
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    ck = measure.crossings(t, data["v(xpll.ck)"], vdd / 2, "rise")
    window = (fb >= t0 - T_REF / 2) & (fb <= t1 - T_REF / 2)
    count = measure.count_error(ck, fb[window], cal.n)
    errors = measure.phase_errors(ref[(ref >= t0 - T_REF / 4) & (ref < t1 - T_REF / 2)], fb)
    out = measure.crossings(t, data["v(clk_out)"], vdd / 2, "rise")
    spur = measure.spur_dbc(out[(out >= t0) & (out < t1)], F_REF)
    power = measure.average_power(t, data["i(vsupply)"], vdd, t0, t1)
    vi_at = np.interp(ends, t, data["v(xpll.vi)"])
    middle = float(np.interp((ends[0] + ends[1]) / 2, t, data["v(xpll.vi)"]))
    moved, drift, up, down = in_lock_moves(vi_at, middle)
    log(f"in lock: vi drifts {drift * 1e3:+.4f} mV over ten cycles in the static segment's second half")
    for name in SEGMENTS:
        log(f"in lock: vi moves {moved[name] * 1e3:+.4f} mV over the {name} segment")

    # Error at the first edge of each stepped segment
    starts = {}
    for name, end in zip(SEGMENTS[1:], ends[1:3]):
        edges = ref[ref > end]
        starts[name] = float(measure.phase_errors(edges[:1], fb)[0]) if edges.size else math.nan
    return {"static_offset_ps": offset * 1e12, "phase_error_max_ps": float(np.max(np.abs(errors))) * 1e12,
            "count_error": abs(count.worst), "vi_move_static_mv": moved["static"] * 1e3,
            "vi_drift_static_mv": drift * 1e3,
            "correction_up_mv": up * 1e3, "correction_dn_mv": down * 1e3,
            "late_start_ps": starts["late"] * 1e12, "early_start_ps": starts["early"] * 1e12,
            "spur_dbc": spur, "power_mw": power * 1e3}


# The fitted loop from the tap, and its steps

def fitted_lock(run, cal, log=log):
    """Lock from the preset tap in the fitted loop, LOCK_CYCLES after the release.

    The lead-in settles the tap on transistors with the detector held; the
    loop is then released on the sequencer's timing. The first
    RELEASE_CYCLES take the release's own step, and the rest goes on from
    that run's last point at the fitted step. Returns the lock figures.
    """
    n, vdd, target = cal.n, run.vdd, cal.n * F_REF
    latency = fit.divider_latency(run.params)
    delay = run.params["beh_fit_div_delay"]

    # Step from vpre_lo to the tap, up to just before the release
    release = tap_lock.SELECT + calibration.tap_settle_cycles(cal.tap) * T_REF
    handover = release - tap_lock.LEAD
    lead, state = tap_lock.lead_in(run, n, cal.band, cal.code, (tap_lock.SELECT, cal.psel, cal.ptap), handover)
    vi_release = float(lead["v(xpll.vi)"][-1])
    edges = fit.clock_edges(run.behavioural, lead["time"], lead["v(xpll.ck)"], vdd)
    phase, cycle = tap_lock.ring_phase(edges, handover + tap_lock.LEAD + loopdeck.FLOP_DELAY + 10e-12)
    offset = 1 / (cycle * target) - 1
    log(f"{tap_lock.LEAD * 1e9:.0f} ns before release vi is {vi_release:.4f} V, "
        f"{(vi_release - cal.vi_tap) * 1e3:+.1f} mV from the tap, and the ring runs {offset * 100:+.2f} % "
        f"from the target")

    # Put rstb's crossing AHEAD of a ring cycle before a ring edge
    share = tap_lock.release_share(phase)
    for node in tap_lock.PHASE_NODES:
        state[node] += share
    log(f"first feedback edge expected {tap_lock.first_error(offset, latency, delay, n) * 1e12:+.0f} ps from its "
        f"reference edge, divider latency {latency} cycles")

    # Reference edges of the lock segment
    ref_delay = tap_lock.LEAD
    detector = loopdeck.release_times(0.0, ref_delay)[1]
    count = LOCK_CYCLES + 2
    starts = ref_delay + np.arange(count) * T_REF
    periods = np.full(count, T_REF)
    tstop = starts[-1] - T_REF / 4
    split = starts[RELEASE_CYCLES] + 0.75 * T_REF
    pauses = [starts[index] + 0.75 * T_REF for index in range(REPORT, count - 1, REPORT)]
    looped = time.monotonic()

    def report(data, now, shift=0.0):
        ref = measure.crossings(data["time"] + shift, data["v(ref)"], vdd / 2, "rise")
        fb = measure.crossings(data["time"] + shift, data["v(fb)"], vdd / 2, "rise")
        ref, errors = tap_lock.errors_after(ref, fb, detector, now + shift)
        cycles = 0 if errors is None else errors.size
        last = "" if errors is None else f", last error {errors[-1] * 1e12:+.1f} ps"
        log(f"lock: {cycles} cycles after release ({time.monotonic() - looped:.0f} s){last}")
        return False

    log(f"lock: {LOCK_CYCLES} cycles from the release, the first {RELEASE_CYCLES} at a "
        f"{tap_lock.TMAX * 1e12:.0f} ps maximum step and the rest at {FITTED_STEP * 1e12:.0f} ps")
    lines = loopdeck.sources(n, cal.band, cal.code, 0.0, ref_delay=ref_delay, psel=cal.psel, ptap=cal.ptap)
    first, _, state = run.simulate_until("loop", lines, split, tap_lock.TMAX, [t for t in pauses if t < split],
                                         report, state=state, state_nodes=sorted(state))

    # Go on from the release run's last point, its sources released and its reference rebased
    later = starts > split
    lines = released(loopdeck.sources(n, cal.band, cal.code, None, psel=cal.psel, ptap=cal.ptap), vdd)
    lines = steps.with_reference(lines, steps.reference_source(starts[later] - split, periods[later]))
    second, _ = run.simulate_until("loop_held", lines, tstop - split, FITTED_STEP,
                                   [t - split for t in pauses if t > split],
                                   lambda data, now: report(data, now, split), state=state,
                                   options=FITTED_OPTIONS,
                                   fallbacks=[FITTED_RETRY, (tap_lock.TMAX, loopdeck.OPTIONS)])
    data = joined(first, second, split)
    log(f"lock: {tstop * 1e9:.0f} ns in {time.monotonic() - looped:.0f} s")

    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    lock_ref, lock_errors = tap_lock.errors_after(ref, fb, detector, tstop + 2e-9 - T_REF / 2)
    if lock_errors is None:
        raise LoopBenchError("no feedback edge followed the detector's release")
    figures = lock_figures(lock_ref, lock_errors, detector)
    figures.update({"release_vi_v": vi_release, "start_offset_pct": offset * 100})
    (run.work / "loop" / "errors.csv").write_text(
        "".join(f"{a:.6e},{b:.6e}\n" for a, b in zip(lock_ref, lock_errors)))

    # Keep the whole lock in the release run's waveform file, which make lock plots
    names = ["time"] + [key for key in data if key != "time"]
    (run.work / "loop" / "waves.dat").write_text(" ".join(names) + "\n" + "".join(
        " ".join(f"{data[key][index]:.9e}" for key in names) + "\n" for index in range(data["time"].size)))
    return figures


def fitted_align(run, cal, vi, kv_vi, log=log):
    """vi at which the fitted loop runs at N f_ref with the detector held, its first feedback edge and the reference's delay.

    The delay is that from the reference source's edge to its crossing at
    the detector's input, which the static offset, found with both inputs
    driven alike, leaves out.
    """
    target = cal.n * F_REF
    for attempt in range(ALIGNS):
        data = run.simulate(f"align_{attempt + 1}", loopdeck.sources(
            cal.n, cal.band, cal.code, release=None, psel=1, preset=False, rstb_release=inlock_run.RSTB_RELEASE),
            inlock_run.RSTB_RELEASE + FITTED_ALIGN_CYCLES * T_REF, FITTED_ALIGN_STEP, ["v(ref)", "v(fb)", "v(xpll.ck)"],
            ic={"xpll.vi": vi, "xpll.vx": vi}, options=FITTED_ALIGN_OPTIONS)
        t = data["time"]
        fb = measure.crossings(t, data["v(fb)"], run.vdd / 2, "rise")
        fb = fb[fb > inlock_run.RSTB_RELEASE]
        ref = measure.crossings(t, data["v(ref)"], run.vdd / 2, "rise")
        if fb.size < 2 or ref.size < 2:
            raise LoopBenchError("the fitted loop gave fewer than two feedback or reference edges")
        delay = float(np.mean(ref - np.round(ref / T_REF) * T_REF))
        if not 0 < delay < T_REF / 4:
            raise LoopBenchError(f"the reference reaches the detector {delay * 1e12:.1f} ps after its source")
        frequency = measure.edge_rate(fit.clock_edges(run.behavioural, t, data["v(xpll.ck)"], run.vdd), ALIGN_FROM)
        miss = frequency / target - 1
        log(f"steps: vi {vi:.5f} V runs {miss * 100:+.4f} % from the target, first feedback edge at "
            f"{fb[0] * 1e9:.4f} ns")
        if abs(miss) <= REALIGN:
            return vi, float(fb[0]), delay
        vi -= (frequency - target) / kv_vi
    raise LoopBenchError(f"the fitted loop still runs {miss * 100:+.3f} % off after {ALIGNS} alignments")


class StepModels(NamedTuple):
    """A step's planned edge times from the step on, its two models' responses there, and its scale."""
    kind: str
    size: float
    times: np.ndarray
    sampled: np.ndarray
    laplace: np.ndarray
    scale: float


def step_models(params, cal, tail):
    """Both steps' responses from the z-domain model and L(s), tail cycles each, at the planned edges."""
    open_loop = loop.open_loop(params, cal.n, cal.code, band=cal.band)
    models = {}
    for kind, size, period in (("phase", steps.PHASE_STEP, T_REF), ("freq", steps.FREQ_STEP,
                                                                    T_REF / (1 + steps.FREQ_STEP))):
        times, sampled = steps.sampled_response(params, cal.band, cal.code, cal.vi_lock, kind, size, tail, cal.n)
        planned = np.arange(tail) * period
        drift = np.max(np.abs(times - planned))
        if drift > 2e-12:
            raise LoopBenchError(f"the model's {kind}-step edges stray {drift * 1e12:.2f} ps from the plan")
        laplace = steps.transfer_response(open_loop, planned, kind, size)
        scale = size if kind == "phase" else steps.freq_scale(sampled)
        models[kind] = StepModels(kind, size, planned, sampled, laplace, scale)
    log(f"model: frequency step peak {models['freq'].scale * 1e12:.1f} ps")
    return models


def fitted_steps(run, cal, offset, kv_vi, tail, models, log=log):
    """The phase step and then the frequency step, in one run of the fitted loop started in lock.

    The detector is released half a period before the reference edge that
    the first feedback edge follows by the static offset, as the loop in
    lock starts. The reference's pulse is moved while it is low: STEPS.LEAD
    edges after the release it comes PHASE_STEP late, and once the phase
    response has settled (steps.settled) or run tail cycles, its period
    shortens by FREQ_STEP from its next edge on. The run ends once the
    frequency response has settled too, or after tail cycles of it.
    Returns, by kind, the times from the stepped edge, the response and
    its baseline.
    """
    vi, first, delay = fitted_align(run, cal, cal.vi_lock, kv_vi, log)
    offset += delay
    ref_delay = (first - offset) % T_REF
    release = first - offset - ref_delay - T_REF
    lines = loopdeck.sources(cal.n, cal.band, cal.code, release=release, ref_delay=ref_delay, psel=1,
                             preset=False, rstb_release=inlock_run.RSTB_RELEASE)
    detector = loopdeck.release_times(release, ref_delay)[1]
    phase_index = round((first - offset - ref_delay) / T_REF) + steps.LEAD
    tstop = ref_delay + (phase_index + 2 * (tail + REPORT) + 2) * T_REF
    vdd = run.vdd
    began = time.monotonic()
    found = {}

    def responses(data, now, kind, step_time):
        ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
        fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
        return steps.loop_response(ref[ref > detector], fb, step_time, now)

    def controller():
        # The source's edges lie at td + k period; each pause falls QUIET of a
        # period after one of them, while the reference is low
        state = {"kind": None, "td": ref_delay, "period": T_REF, "step_time": None}

        def pause_after(edge):
            return edge + QUIET * state["period"]

        def act(data, now):
            if data is None:
                return [], pause_after(ref_delay + (phase_index - 1) * T_REF)
            edge = state["td"] + math.floor((now - state["td"]) / state["period"]) * state["period"]
            nxt = edge + state["period"]
            kind = state["kind"]
            if kind is None:
                state.update(kind="phase", td=nxt + steps.PHASE_STEP, step_time=nxt - T_REF / 4)
                log(f"steps: {steps.PHASE_STEP * 1e12:.0f} ps phase step at {state['td'] * 1e9:.3f} ns")
                return steps.pulse(vdd, state["td"]), pause_after(state["td"] + (REPORT - 1) * T_REF)
            times, response, baseline = responses(data, now, kind, state["step_time"])
            model = models[kind]
            done = response.size >= tail or steps.settled(response, (model.sampled, model.laplace), model.scale)
            log(f"steps: {response.size} cycles after the {kind} step ({time.monotonic() - began:.0f} s), "
                f"baseline {baseline * 1e12:+.2f} ps, last {response[-1] * 1e12:+.2f} ps"
                f"{', settled' if done and response.size < tail else ''}")
            if not done:
                return [], pause_after(edge + REPORT * state["period"])
            found[kind] = (times, response, baseline)
            if kind == "freq":
                return [], None
            period = T_REF / (1 + steps.FREQ_STEP)
            state.update(kind="freq", td=nxt, period=period, step_time=nxt - T_REF / 4)
            log(f"steps: {steps.FREQ_STEP * 100:.2f} % frequency step from {nxt * 1e9:.3f} ns")
            return steps.pulse(vdd, nxt, period), pause_after(nxt + (REPORT - 1) * period)
        return act

    log(f"steps: a {steps.PHASE_STEP * 1e12:.0f} ps phase step, then a {steps.FREQ_STEP * 100:.2f} % frequency "
        f"step, each until it settles or for {tail} cycles, at a {FITTED_STEP * 1e12:.0f} ps maximum step")
    _, reached = run.simulate_driven("steps", lines, tstop, FITTED_STEP, controller,
                                     ic={"xpll.vi": vi, "xpll.vx": vi}, options=FITTED_OPTIONS,
                                     fallbacks=[FITTED_RETRY, (tap_lock.TMAX, loopdeck.OPTIONS)])
    log(f"steps: {reached * 1e9:.0f} ns in {time.monotonic() - began:.0f} s")
    if set(found) != set(steps.KINDS):
        raise LoopBenchError(f"the step run ended at {reached * 1e9:.1f} ns with responses to "
                             f"{', '.join(sorted(found)) or 'no step'}")
    return found, vi


def released(lines, vdd):
    """Loop deck source lines with the detector, the preset and the divider released from the start."""
    held = {"Vpfdrst ": "Vpfdrst pfdrst_src 0 0", "Vpreset ": "Vpreset preset_src 0 0",
            "Vrstb ": f"Vrstb rstb_src 0 {vdd:.6g}"}
    out = []
    for line in lines:
        key = next((key for key in held if line.startswith(key)), None)
        out.append(held.pop(key) if key else line)
    if held:
        raise LoopBenchError(f"the deck holds no {', '.join(key.strip() for key in held)}")
    return out


def joined(first, second, shift):
    """Two runs' probes as one run, the second's times moved by shift and its first point dropped."""
    if set(first) != set(second):
        raise LoopBenchError("the two runs saved different probes")
    keep = second["time"] + shift > first["time"][-1]
    return {key: np.concatenate((first[key], (second[key] + shift if key == "time" else second[key])[keep]))
            for key in first}


def step_figures(run, models, found, log=log):
    """Each step's response against the z-domain model and L(s), over the cycles that its run gave."""
    figures = {}
    for kind in steps.KINDS:
        times, response, baseline = found[kind]
        model = models[kind]
        cycles = min(response.size, model.times.size)
        times, measured = times[:cycles], response[:cycles]
        sampled, laplace = model.sampled[:cycles], model.laplace[:cycles]
        drift = np.max(np.abs(times - model.times[:cycles]))
        if drift > 2e-12:
            raise LoopBenchError(f"the loop's {kind}-step edges stray {drift * 1e12:.2f} ps from the plan")
        (run.work / "steps" / f"{kind}.csv").write_text("".join(
            f"{t:.6e},{a:.6e},{b:.6e},{c:.6e}\n" for t, a, b, c in zip(times, measured, sampled, laplace)))
        zdomain_pct = steps.step_error_pct(measured, sampled, model.scale)
        laplace_pct = steps.step_error_pct(measured, laplace, model.scale)
        figures[f"{kind}_step_err_pct"] = steps.worse_model(zdomain_pct, laplace_pct)
        figures[f"{kind}_step_err_zdomain_pct"] = zdomain_pct
        figures[f"{kind}_step_err_laplace_pct"] = laplace_pct
        figures[f"{kind}_step_cycles"] = cycles
        figures[f"{kind}_step_baseline_ps"] = baseline * 1e12
        figures[f"{kind}_step_peak_ps"] = float(np.max(np.abs(measured))) * 1e12
        figures[f"{kind}_step_model_peak_ps"] = float(np.max(np.abs(model.sampled))) * 1e12
        for label, modelled in (("z-domain", sampled), ("L(s)", laplace)):
            worst = int(np.argmax(np.abs(measured - modelled)))
            log(f"{kind} step, {label} model: largest difference at cycle {worst}, loop "
                f"{measured[worst] * 1e12:+.2f} ps, model {modelled[worst] * 1e12:+.2f} ps")
        log(f"{kind} step over {cycles} cycles: z-domain {zdomain_pct:.2f} %, L(s) {laplace_pct:.2f} % of the scale")
    return figures


def run_loop(run, params, n=N, log=log):
    """Every loop deck of one corner after one calibration: figures by name."""
    began = time.monotonic()
    cal = sequencer_calibration(params, n)
    tail, constant = tail_cycles(params, cal.code)
    log(f"N = {n}: band {cal.band}, code {cal.code}, counts {cal.counts[0]} and {cal.counts[1]} against "
        f"{calibration.GAIN_WINDOW * n}, tap {cal.tap} (psel {cal.psel}, ptap {cal.ptap}) at vi {cal.vi_tap:.4f} V, "
        f"lock at vi {cal.vi_lock:.4f} V and vreg {cal.vreg_lock:.4f} V, Kv {cal.kv / 1e9:.2f} GHz/V")
    log(f"integral time constant {constant * 1e9:.1f} ns, so each step runs {tail} cycles")
    figures = {"n": n, "band": cal.band, "code": cal.code, "kv_ghz_per_v": cal.kv / 1e9, "tap": cal.tap,
               "tap_vi_v": cal.vi_tap, "vi_lock_v": cal.vi_lock, "tail_cycles": tail}

    # Static offset and the fits, side by side
    fitted = calibrate.Corner(run.corner, behavioural=dict(fit.MODELS))
    fitted.vdd, fitted.work = run.vdd, run.work / "fitted"
    stepped = calibrate.Corner(run.corner, behavioural=dict(fit.MODELS))
    stepped.vdd, stepped.work = run.vdd, run.work / "steps"
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        offset_job = pool.submit(inlock_run.static_offset, run, cal.code, cal.vi_lock)
        fit_job = pool.submit(fit.fit_loop, run, cal.band, cal.vreg_lock, n, n * F_REF)
        offset = offset_job.result()
        log(f"static offset {offset * 1e12:+.2f} ps")
        fitted.params.update(fit_job.result())
        stepped.params.update(fitted.params)
        log("fitted " + ", ".join(f"{key} {value:.4g}" for key, value in fitted.params.items()))

    # The models' step responses, which the step run reads to end
    models = step_models(params, cal, tail)

    # The transistor loop in lock, the fitted lock from the tap and the fitted steps, side by side
    kv_vi = cal.kv * loop.positive(params, "g_i")
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        inlock_job = pool.submit(in_lock, run, cal, offset, kv_vi)
        lock_job = pool.submit(fitted_lock, fitted, cal)
        steps_job = pool.submit(fitted_steps, stepped, cal, offset, kv_vi, tail, models)
        figures.update(inlock_job.result())
        figures.update(lock_job.result())
        found, vi = steps_job.result()
    figures["step_vi_v"] = vi
    figures.update(step_figures(stepped, models, found))
    log(f"loop decks took {time.monotonic() - began:.0f} s")
    return figures
