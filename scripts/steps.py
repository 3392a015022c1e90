"""Phase and frequency steps: the loop against the model"""

import copy
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT))
import calibrate  # noqa: E402
import measure  # noqa: E402

from model import zdomain  # noqa: E402

N = calibrate.N
F_REF = calibrate.F_REF
T_REF = 1 / F_REF

# Reference steps: edges delayed by PHASE_STEP, or the reference raised by
# FREQ_STEP of its frequency, from one edge on
PHASE_STEP = 200e-12
FREQ_STEP = 0.005

# Locked cycles before the step, whose mean error is the baseline
LEAD = 4

# Edge of the reference source, as loopdeck writes it
EDGE = 20e-12

# The model's loop runs this long to lock before its step
PULL_IN = 2e-6

# Grid of the inverse transform of L(s): its spacing keeps 30 points a
# cycle of cos(w t) up to 1.5 us, and L is negligible above its top
GRID_STEP = 20e3
GRID_TOP = 2e9

KINDS = ("phase", "freq")

# A step run may end once the loop and the models have lain within SHARE of
# the step's scale for SETTLED_CYCLES cycles, and no model's later value
# can raise the figure (settled); else it runs its full length
SHARE = 0.02
SETTLED_CYCLES = 10


class StepError(RuntimeError):
    pass


def log(text):
    print(f"loop: {text}", flush=True)


# Error figure

def _series(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise StepError(f"the {name} response must be one list of two or more cycles, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise StepError(f"the {name} response holds a value that is not finite")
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
        raise StepError(f"the loop gives {measured.size} cycles and the model {modelled.size}")
    if not (isinstance(scale, (int, float)) and math.isfinite(scale) and scale > 0):
        raise StepError(f"the scale {scale!r} is not a positive number")
    return float(np.max(np.abs(measured - modelled)) / scale * 100)


def worse_model(sampled, continuous):
    """The row's error: the worse of the z-domain model's and L(s)'s, because L(s) sets the loop's rows."""
    errors = [sampled, continuous]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value >= 0 for value in errors):
        raise StepError(f"the models' errors {errors!r} are not finite percentages")
    return float(max(errors))


def settled(loop_response, model_responses, scale, share=SHARE, cycles=SETTLED_CYCLES):
    """True once no later cycle of a step run can raise its figure.

    loop_response holds the cycles run so far; each of model_responses
    holds every cycle that the run may reach. That is so when, over the last
    `cycles` cycles, the loop and every model lie within share of scale, and
    each model's largest |value| over the cycles still to come, plus that
    share, lies below the figure so far (the larger error of the models).
    A later difference is then at most the share plus that largest, while
    the loop, settled, stays within the share.
    """
    measured = _series("loop", loop_response)
    if not (isinstance(scale, (int, float)) and math.isfinite(scale) and scale > 0):
        raise StepError(f"the scale {scale!r} is not a positive number")
    models = [_series("model", model) for model in model_responses]
    if not models:
        raise StepError("no model to compare")
    done = measured.size
    if any(model.size < done for model in models):
        raise StepError(f"a model holds fewer than the loop's {done} cycles")
    if done < cycles:
        return False
    figure = max(step_error_pct(measured, model[:done], scale) for model in models)
    bound = share * scale
    if np.any(np.abs(measured[-cycles:]) > bound):
        return False
    for model in models:
        if np.any(np.abs(model[done - cycles:done]) > bound):
            return False
        later = float(np.max(np.abs(model[done:]))) if model.size > done else 0.0
        if (later + bound) / scale * 100 >= figure:
            return False
    return True


def freq_scale(model_response):
    """The model's peak |phase error| after a frequency step."""
    peak = float(np.max(np.abs(_series("model", model_response))))
    if peak <= 0:
        raise StepError("the model's frequency-step response is zero throughout")
    return peak


# The reference

def reference_source(starts, periods):
    """The reference source as a PWL with edges at starts, high for half of each period."""
    if len(starts) == 0 or starts[0] <= 0 or np.any(np.diff(starts) <= EDGE + np.asarray(periods)[:-1] / 2):
        raise StepError("the reference edges must start after zero and leave each cycle its high and low time")
    points = ["0 0"]
    for start, period in zip(starts, periods):
        points += [f"{start:.12e} 0", f"{start + EDGE:.12e} {{vdd}}",
                   f"{start + period / 2:.12e} {{vdd}}", f"{start + period / 2 + EDGE:.12e} 0"]
    lines = ["Vrefsrc refsrc 0 pwl("]
    for at in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[at:at + 8]))
    lines.append("+ )")
    return lines


def pulse(vdd, td, period=T_REF):
    """The control line that moves the pulse reference's first edge to td and sets its period.

    Before td the source holds its low level, so an alter sent while the
    reference is low moves its next edge to td.
    """
    if not (td > 0 and period > 2 * EDGE):
        raise StepError(f"no reference pulse from {td!r} s with a period of {period!r} s")
    high = period / 2 - EDGE
    return [f"alter @vrefsrc[pulse] = [ 0 {vdd:.6g} {td:.9e} {EDGE:.3e} {EDGE:.3e} {high:.9e} {period:.9e} ]"]


def with_reference(lines, source):
    """A loop deck's source lines with the pulse reference replaced."""
    found = [index for index, line in enumerate(lines) if line.startswith("Vrefsrc ")]
    if len(found) != 1:
        raise StepError(f"the deck holds {len(found)} reference sources, one expected")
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
        raise StepError(f"{before.size} reference edges before the step, {LEAD} needed")
    if after.size < 2:
        raise StepError(f"{after.size} reference edges after the step, 2 needed")
    try:
        baseline = float(np.mean(measure.phase_errors(before, fb)))
        errors = measure.phase_errors(after, fb)
    except measure.MeasureError as error:
        raise StepError(str(error)) from error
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


def locked_model(params, band, code, vi, n=N):
    """The time-stepped loop run PULL_IN from vi into lock, stopped after a falling reference edge.

    Returns the model and the time a quarter period before its next rising
    edge, where a step is placed.
    """
    model = zdomain.Loop(one_band(params, band), n=n)
    model.set_controls(band=band, code=code, en=1, preset=0, pfdrst=0, rstb=1)
    model.vi = vi
    model.vreg = model.vreg_of_vi[band](vi)
    model.run_until(PULL_IN)
    model.run_to_reference_edge()
    while True:
        _, kind_seen = model.step()
        if kind_seen == "ref" and not model.ref_level:
            break
    return model, model.next_ref - T_REF / 4


def sampled_response(params, band, code, vi, kind, size, cycles, n=N):
    """The time-stepped model's phase error per reference edge after a step, less its locked baseline.

    The loop is started at vi in the band and code, run PULL_IN to lock,
    and stepped at the rising reference edge after the next falling one.
    """
    model, step_time = locked_model(params, band, code, vi, n)
    if kind == "phase":
        model.next_ref += size
    elif kind == "freq":
        model.t_ref = T_REF / (1 + size)
    else:
        raise StepError(f"no step of kind {kind!r}")
    model.run_until(model.next_ref + (cycles + 0.5) * T_REF)
    ref = np.array(model.ref_edges)
    ref = ref[ref > step_time - (LEAD + 0.5) * T_REF]
    times, response, _ = loop_response(ref, np.array(model.fb_edges), step_time, model.t)
    if response.size < cycles:
        raise StepError(f"the model gave {response.size} cycles after its step, {cycles} needed")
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
        raise StepError("the times of the response must be one list of zero or more seconds")
    f = (np.arange(int(GRID_TOP / GRID_STEP)) + 0.5) * GRID_STEP
    w = 2 * math.pi * f
    gain = np.asarray(open_loop(f))
    if gain.shape != f.shape or not np.all(np.isfinite(gain)):
        raise StepError("the loop gain is not finite on the grid")
    error = 1 / (1 + gain)
    if kind == "phase":
        real = -size * error.imag / w
        start = -size
    elif kind == "freq":
        real = -(1 - 1 / (1 + size)) * error.real / w ** 2
        start = 0.0
    else:
        raise StepError(f"no step of kind {kind!r}")
    response = np.empty(times.size)
    for index, t in enumerate(times):
        response[index] = start if t == 0 else 2 / math.pi * np.sum(real * np.cos(w * t)) * 2 * math.pi * GRID_STEP
    return response
