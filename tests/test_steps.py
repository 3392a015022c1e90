"""Loop and model on phase and frequency steps"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
from model import loop, zdomain  # noqa: E402
import steps  # noqa: E402

T = steps.T_REF
CYCLES = np.arange(80)
TIMES = CYCLES * T

# Second-order loops: natural frequency and damping
FN = 5e6
ZETA = 0.7
STEP = steps.PHASE_STEP
RATE = 1 - 1 / (1 + steps.FREQ_STEP)


def decay(t, fn, zeta):
    a = zeta * 2 * math.pi * fn
    wd = 2 * math.pi * fn * math.sqrt(1 - zeta ** 2)
    return a, wd, np.exp(-a * t)


def phase_step(t, fn=FN, zeta=ZETA, zero=True):
    """Error after a reference delayed by STEP: the loop's closed form, with or without its zero."""
    a, wd, envelope = decay(t, fn, zeta)
    sign = -1 if zero else 1
    return -STEP * envelope * (np.cos(wd * t) + sign * a / wd * np.sin(wd * t))


def freq_step(t, fn=FN, zeta=ZETA, zero=True):
    """Error after the reference's edges start to come RATE seconds a second early."""
    a, wd, envelope = decay(t, fn, zeta)
    if zero:
        return RATE / wd * envelope * np.sin(wd * t)
    # Type 1 with the same poles: a ramp leaves a standing error of 2a/wn^2
    wn2 = (2 * math.pi * fn) ** 2
    standing = 2 * a / wn2
    c = 1 - 2 * a * standing
    return RATE * (standing * (1 - envelope * np.cos(wd * t)) + (c + standing * a) / wd * envelope * np.sin(wd * t))


def second_order(fn=FN, zeta=ZETA):
    """L(s) of the type-2 loop whose error is s^2 / (s^2 + 2 zeta wn s + wn^2)."""
    wn = 2 * math.pi * fn

    def gain(f_hz):
        s = 2j * math.pi * np.asarray(f_hz, dtype=float)
        return wn ** 2 * (1 + 2 * zeta * s / wn) / s ** 2

    return gain


# Error figure

def test_identical_responses_agree_exactly():
    assert steps.step_error_pct(phase_step(TIMES), phase_step(TIMES), STEP) == 0


def test_twice_the_bandwidth_fails_both_steps():
    phase = steps.step_error_pct(phase_step(TIMES, 2 * FN), phase_step(TIMES), STEP)
    model = freq_step(TIMES)
    freq = steps.step_error_pct(freq_step(TIMES, 2 * FN), model, steps.freq_scale(model))
    assert phase > 20
    assert freq > 20


def test_half_the_bandwidth_fails_both_steps():
    phase = steps.step_error_pct(phase_step(TIMES, FN / 2), phase_step(TIMES), STEP)
    model = freq_step(TIMES)
    freq = steps.step_error_pct(freq_step(TIMES, FN / 2), model, steps.freq_scale(model))
    assert phase > 20
    assert freq > 20


def test_a_missing_zero_fails_both_steps():
    phase = steps.step_error_pct(phase_step(TIMES, zero=False), phase_step(TIMES), STEP)
    model = freq_step(TIMES)
    freq = steps.step_error_pct(freq_step(TIMES, zero=False), model, steps.freq_scale(model))
    assert phase > 20
    assert freq > 20


def test_a_small_bandwidth_error_passes_and_reads_its_size():
    phase = steps.step_error_pct(phase_step(TIMES, 1.05 * FN), phase_step(TIMES), STEP)
    model = freq_step(TIMES)
    freq = steps.step_error_pct(freq_step(TIMES, 1.05 * FN), model, steps.freq_scale(model))
    assert 1 < phase < 10
    assert 1 < freq < 10


def test_a_swapped_sign_fails():
    model = freq_step(TIMES)
    assert steps.step_error_pct(-phase_step(TIMES), phase_step(TIMES), STEP) == pytest.approx(200)
    assert steps.step_error_pct(-model, model, steps.freq_scale(model)) == pytest.approx(200)


def test_the_largest_difference_counts_wherever_it_lies():
    model = np.zeros(10)
    early = model.copy()
    early[0] = 50e-12
    early[-1] = 10e-12
    late = early[::-1].copy()
    assert steps.step_error_pct(early, model, STEP) == pytest.approx(25)
    assert steps.step_error_pct(late, model, STEP) == pytest.approx(25)
    assert steps.step_error_pct(model, early, STEP) == pytest.approx(25)


def test_the_freq_scale_is_the_largest_magnitude():
    assert steps.freq_scale([0, 1e-12, -3e-12, 2e-12]) == pytest.approx(3e-12)
    assert steps.freq_scale([0, -1e-12, 3e-12, -2e-12]) == pytest.approx(3e-12)


@pytest.mark.parametrize("loop_response, model_response, scale", [
    ([], [], STEP),
    ([1e-12], [1e-12], STEP),
    ([1e-12, 2e-12], [1e-12], STEP),
    ([1e-12, float("nan")], [1e-12, 2e-12], STEP),
    ([1e-12, 2e-12], [1e-12, float("inf")], STEP),
    ([1e-12, 2e-12], [1e-12, 2e-12], 0.0),
    ([1e-12, 2e-12], [1e-12, 2e-12], float("nan")),
    ([1e-12, 2e-12], [1e-12, 2e-12], None),
    ([[1e-12, 2e-12]], [[1e-12, 2e-12]], STEP),
])
def test_missing_or_garbled_responses_fail(loop_response, model_response, scale):
    with pytest.raises(steps.StepError):
        steps.step_error_pct(loop_response, model_response, scale)


def test_a_model_that_never_moves_fails():
    with pytest.raises(steps.StepError):
        steps.freq_scale(np.zeros(10))


def test_row_reads_the_worse_model_in_either_order():
    assert steps.worse_model(4.0, 9.5) == 9.5
    assert steps.worse_model(9.5, 4.0) == 9.5
    with pytest.raises(steps.StepError):
        steps.worse_model(4.0, float("nan"))
    with pytest.raises(steps.StepError):
        steps.worse_model(None, 4.0)


# The reference

def test_reference_source_replaces_the_pulse():
    starts, periods = 1e-9 + np.array([0.0, T + STEP, 2 * T + STEP]), np.full(3, T)
    source = steps.reference_source(starts, periods)
    values = " ".join(line.lstrip("+ ") for line in source[1:-1]).split()
    times = [float(text) for text in values[0::2]]
    assert len(times) == 1 + 4 * 3
    assert all(b > a for a, b in zip(times, times[1:]))
    assert times[5] == pytest.approx(1e-9 + T + STEP)
    lines = ["* Reference", "Vrefsrc refsrc 0 pulse(0 {vdd} 0 20p 20p 1.98n 4n)", "Rref refsrc ref 500"]
    joined = steps.with_reference(lines, source)
    assert joined[0] == "* Reference" and joined[-1] == "Rref refsrc ref 500"
    assert sum(line.startswith("Vrefsrc ") for line in joined) == 1
    with pytest.raises(steps.StepError):
        steps.with_reference(lines[:1], source)
    with pytest.raises(steps.StepError):
        steps.reference_source(starts - 2e-9, periods)


def test_pulse_moves_the_first_edge_and_keeps_half_a_period_high():
    (line,) = steps.pulse(0.7, 10.2e-9)
    values = line.split("= [")[1].split("]")[0].split()
    assert line.startswith("alter @vrefsrc[pulse] = [")
    assert [float(value) for value in values] == pytest.approx([0, 0.7, 10.2e-9, 20e-12, 20e-12, 1.98e-9, 4e-9])
    (line,) = steps.pulse(0.7, 10.2e-9, T / 1.005)
    values = [float(value) for value in line.split("= [")[1].split("]")[0].split()]
    assert values[6] == pytest.approx(T / 1.005) and values[5] == pytest.approx(T / 2 / 1.005 - 20e-12)


@pytest.mark.parametrize("td, period", [(0.0, T), (-1e-9, T), (1e-9, 30e-12)])
def test_pulse_refuses_a_start_or_period_out_of_range(td, period):
    with pytest.raises(steps.StepError):
        steps.pulse(0.7, td, period)


# End of a step run

def decaying(cycles, peak, constant):
    return -peak * np.exp(-np.arange(cycles) / constant)


def test_settled_once_both_lie_within_the_share_and_the_model_can_no_longer_raise_the_figure():
    model = decaying(120, STEP, 8)
    loop_response = 1.05 * model
    loop_response[3] += 0.06 * STEP
    # A 6 % figure; by cycle 60 both lie within 2 %, and the model's later values are far smaller
    assert steps.settled(loop_response[:60], [model], STEP)
    assert not steps.settled(loop_response[:12], [model], STEP)


def test_not_settled_while_the_model_may_still_reach_the_figure():
    model = decaying(120, STEP, 8)
    model[90] = -0.05 * STEP
    loop_response = model.copy()
    loop_response[3] += 0.06 * STEP
    assert not steps.settled(loop_response[:60], [model], STEP)
    assert steps.settled(loop_response[:110], [model], STEP)


def test_not_settled_while_the_loop_lies_outside_the_share():
    model = decaying(120, STEP, 8)
    loop_response = model.copy()
    loop_response[3] += 0.06 * STEP
    loop_response[55] += 0.03 * STEP
    assert not steps.settled(loop_response[:60], [model], STEP)
    loop_response[55] -= 0.06 * STEP
    assert not steps.settled(loop_response[:60], [model], STEP)


def test_settled_reads_every_model_in_either_order():
    quick, slow = decaying(120, STEP, 8), decaying(120, STEP, 30)
    loop_response = quick.copy()
    loop_response[3] += 0.06 * STEP
    assert steps.settled(loop_response[:60], [quick], STEP)
    assert not steps.settled(loop_response[:60], [quick, slow], STEP)
    assert not steps.settled(loop_response[:60], [slow, quick], STEP)


def test_settled_refuses_a_short_model_or_a_garbled_input():
    model = decaying(50, STEP, 8)
    with pytest.raises(steps.StepError):
        steps.settled(model[:40], [model[:30]], STEP)
    with pytest.raises(steps.StepError):
        steps.settled(model[:40], [], STEP)
    with pytest.raises(steps.StepError):
        steps.settled(np.full(40, np.nan), [model], STEP)
    with pytest.raises(steps.StepError):
        steps.settled(model[:40], [model], 0.0)


# Response from edges

def edges(response, baseline):
    """Reference edges every T and feedback edges displaced by baseline, then by response from the step."""
    ref = 1e-9 + np.arange(steps.LEAD + response.size) * T
    fb = ref + baseline
    fb[steps.LEAD:] += response
    return ref, fb


def test_loop_response_takes_off_the_baseline():
    response = phase_step(TIMES[:20])
    ref, fb = edges(response, -7e-12)
    step_time = ref[steps.LEAD] - T / 4
    times, found, baseline = steps.loop_response(ref, fb, step_time, ref[-1] + T)
    assert baseline == pytest.approx(-7e-12)
    assert np.allclose(found, response, rtol=0, atol=1e-16)
    assert np.allclose(times, TIMES[:20], rtol=0, atol=1e-15)


def test_loop_response_keeps_a_late_edge_late():
    response = np.full(5, 30e-12)
    ref, fb = edges(response, 0.0)
    _, found, _ = steps.loop_response(ref, fb, ref[steps.LEAD] - T / 4, ref[-1] + T)
    assert np.all(found > 0)


def test_loop_response_drops_edges_near_the_end():
    response = np.zeros(10)
    ref, fb = edges(response, 0.0)
    _, found, _ = steps.loop_response(ref, fb, ref[steps.LEAD] - T / 4, ref[-1] + T / 4)
    assert found.size == 9


def test_loop_response_without_enough_edges_fails():
    response = np.zeros(10)
    ref, fb = edges(response, 0.0)
    with pytest.raises(steps.StepError):
        steps.loop_response(ref[2:], fb, ref[steps.LEAD] - T / 4, ref[-1] + T)
    with pytest.raises(steps.StepError):
        steps.loop_response(ref, [], ref[steps.LEAD] - T / 4, ref[-1] + T)
    with pytest.raises(steps.StepError):
        steps.loop_response(ref, fb, ref[-1] + T, ref[-1] + T)


# Responses of L(s)

def test_transfer_response_matches_the_closed_forms():
    gain = second_order()
    phase = steps.transfer_response(gain, TIMES, "phase", STEP)
    freq = steps.transfer_response(gain, TIMES, "freq", steps.FREQ_STEP)
    assert np.max(np.abs(phase - phase_step(TIMES))) < 0.005 * STEP
    expected = freq_step(TIMES)
    assert np.max(np.abs(freq - expected)) < 0.005 * np.max(np.abs(expected))


def test_transfer_response_tells_bandwidths_apart():
    phase = steps.transfer_response(second_order(2 * FN), TIMES, "phase", STEP)
    assert steps.step_error_pct(phase, phase_step(TIMES), STEP) > 20


def test_transfer_response_refuses_bad_input():
    gain = second_order()
    with pytest.raises(steps.StepError):
        steps.transfer_response(gain, TIMES, "ramp", STEP)
    with pytest.raises(steps.StepError):
        steps.transfer_response(gain, -TIMES - T, "phase", STEP)
    with pytest.raises(steps.StepError):
        steps.transfer_response(lambda f: np.full(np.shape(f), np.nan), TIMES, "phase", STEP)


# The time-stepped model

def plan_lock():
    params = zdomain.plan_params()
    return params, loop.lock(params, steps.N)


def test_sampled_model_steps_by_the_step_and_returns():
    params, locked = plan_lock()
    times, phase = steps.sampled_response(params, locked["band"], locked["code"], locked["vi"], "phase", STEP, 150)
    assert phase[0] == pytest.approx(-STEP, abs=0.5e-12)
    assert abs(phase[-1]) < 0.02 * STEP
    assert np.allclose(times, np.arange(150) * T, rtol=0, atol=1e-13)
    _, freq = steps.sampled_response(params, locked["band"], locked["code"], locked["vi"], "freq",
                                     steps.FREQ_STEP, 150)
    assert abs(freq[0]) < 0.5e-12
    assert np.max(freq) > 50e-12
    assert abs(freq[-1]) < 0.05 * np.max(freq)


def test_both_models_agree_within_the_limit():
    params, locked = plan_lock()
    for kind, size in (("phase", STEP), ("freq", steps.FREQ_STEP)):
        times, sampled = steps.sampled_response(params, locked["band"], locked["code"], locked["vi"], kind, size,
                                                100)
        laplace = steps.transfer_response(locked["open_loop"], times, kind, size)
        scale = STEP if kind == "phase" else steps.freq_scale(sampled)
        assert steps.step_error_pct(laplace, sampled, scale) < 20
