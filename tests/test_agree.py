"""Model against the loop on phase and frequency steps"""

import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop, zdomain  # noqa: E402

# Load the bench from its file, because benches/ on the path would put the
# model bench's script in place of the model package
SPEC = importlib.util.spec_from_file_location("agree", ROOT / "benches" / "agree.py")
agree = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(agree)

T = agree.T_REF
CYCLES = np.arange(80)
TIMES = CYCLES * T

# Second-order loops: natural frequency and damping
FN = 5e6
ZETA = 0.7
STEP = 200e-12
RATE = 1 - 1 / (1 + 0.005)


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
    print("identical responses")
    assert agree.step_error_pct(phase_step(TIMES), phase_step(TIMES), STEP) == 0


def test_twice_the_bandwidth_fails_both_steps():
    print("bandwidth doubled")
    phase = agree.step_error_pct(phase_step(TIMES, 2 * FN), phase_step(TIMES), STEP)
    model = freq_step(TIMES)
    freq = agree.step_error_pct(freq_step(TIMES, 2 * FN), model, agree.freq_scale(model))
    assert phase > 20
    assert freq > 20


def test_half_the_bandwidth_fails_both_steps():
    print("bandwidth halved")
    phase = agree.step_error_pct(phase_step(TIMES, FN / 2), phase_step(TIMES), STEP)
    model = freq_step(TIMES)
    freq = agree.step_error_pct(freq_step(TIMES, FN / 2), model, agree.freq_scale(model))
    assert phase > 20
    assert freq > 20


def test_a_missing_zero_fails_both_steps():
    print("zero left out")
    phase = agree.step_error_pct(phase_step(TIMES, zero=False), phase_step(TIMES), STEP)
    model = freq_step(TIMES)
    freq = agree.step_error_pct(freq_step(TIMES, zero=False), model, agree.freq_scale(model))
    assert phase > 20
    assert freq > 20


def test_a_small_bandwidth_error_passes_and_reads_its_size():
    print("bandwidth 5 % high")
    phase = agree.step_error_pct(phase_step(TIMES, 1.05 * FN), phase_step(TIMES), STEP)
    model = freq_step(TIMES)
    freq = agree.step_error_pct(freq_step(TIMES, 1.05 * FN), model, agree.freq_scale(model))
    assert 1 < phase < 10
    assert 1 < freq < 10


def test_a_swapped_sign_fails():
    print("sign swapped")
    model = freq_step(TIMES)
    assert agree.step_error_pct(-phase_step(TIMES), phase_step(TIMES), STEP) == pytest.approx(200)
    assert agree.step_error_pct(-model, model, agree.freq_scale(model)) == pytest.approx(200)


def test_the_largest_difference_counts_wherever_it_lies():
    print("worst at the first and at the last cycle")
    model = np.zeros(10)
    early = model.copy()
    early[0] = 50e-12
    early[-1] = 10e-12
    late = early[::-1].copy()
    assert agree.step_error_pct(early, model, STEP) == pytest.approx(25)
    assert agree.step_error_pct(late, model, STEP) == pytest.approx(25)
    assert agree.step_error_pct(model, early, STEP) == pytest.approx(25)


def test_the_freq_scale_is_the_largest_magnitude():
    print("peak of either sign")
    assert agree.freq_scale([0, 1e-12, -3e-12, 2e-12]) == pytest.approx(3e-12)
    assert agree.freq_scale([0, -1e-12, 3e-12, -2e-12]) == pytest.approx(3e-12)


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
    print("garbled input")
    with pytest.raises(agree.AgreeError):
        agree.step_error_pct(loop_response, model_response, scale)


def test_a_model_that_never_moves_fails():
    print("flat model")
    with pytest.raises(agree.AgreeError):
        agree.freq_scale(np.zeros(10))


# End of a run

def test_settled_needs_the_last_cycles_within_two_percent():
    print("settling")
    response = phase_step(np.arange(400) * T)
    index = int(np.flatnonzero(np.abs(response) >= 0.02 * STEP)[-1]) + 1
    assert not agree.settled(response[:index], STEP)
    assert not agree.settled(response[:index + agree.HOLD - 1], STEP)
    assert agree.settled(response[:index + agree.HOLD], STEP)


def test_a_ramp_response_is_not_settled_before_its_peak():
    print("frequency step starts at zero")
    response = freq_step(np.arange(400) * T)
    scale = agree.freq_scale(response)
    assert not agree.settled(response[:12], scale)
    assert not agree.settled([], scale)


def ramp_after_peak(rate, peak=10.0):
    """A difference that peaks at its first cycle, then rises from zero at rate for TREND cycles."""
    return np.concatenate([[peak], rate * np.arange(agree.TREND)])


def test_a_falling_difference_holds_the_figure():
    print("difference falls after its peak")
    assert agree.figure_held(ramp_after_peak(-0.1) + 2.0, 60)


def test_the_rate_of_a_rising_difference_decides():
    print("difference rises after its peak")
    assert agree.figure_held(ramp_after_peak(0.1), 60)
    assert not agree.figure_held(ramp_after_peak(0.2), 60)
    assert agree.figure_held(ramp_after_peak(0.2), 30)


def test_a_recent_peak_does_not_hold_the_figure():
    print("peak within the last cycles")
    values = np.zeros(agree.TREND + 5)
    values[6] = 10.0
    assert not agree.figure_held(values, 60)
    values[6], values[4] = 0.0, 10.0
    assert agree.figure_held(values, 60)
    assert not agree.figure_held(np.full(agree.TREND - 1, 1.0), 60)


def test_the_figure_must_hold_against_both_models_in_either_order():
    print("end rule with two models")
    cycles = agree.TREND + 10
    response = np.zeros(cycles)
    response[0] = -STEP
    held = response.copy()
    held[0] = -0.9 * STEP
    rising = held.copy()
    rising[-agree.TREND:] += 0.4 * STEP * np.arange(agree.TREND) / agree.TREND
    assert agree.compared_enough(response + 5e-12, [held, held], STEP, 60)
    assert not agree.compared_enough(response + 5e-12, [held, rising], STEP, 60)
    assert not agree.compared_enough(response + 5e-12, [rising, held], STEP, 60)


def test_a_settled_response_ends_without_the_models():
    print("settled response")
    response = phase_step(np.arange(400) * T)
    assert agree.compared_enough(response, [np.zeros(400) + STEP], STEP, 400)


@pytest.mark.parametrize("differences", [[], [1.0, float("nan")] * agree.TREND, [-1.0] * agree.TREND,
                                         [[1.0] * agree.TREND]])
def test_garbled_differences_fail(differences):
    print("garbled differences")
    with pytest.raises(agree.AgreeError):
        agree.figure_held(differences, 60)


def test_a_model_of_another_length_fails_the_end_rule():
    print("model too short")
    with pytest.raises(agree.AgreeError):
        agree.compared_enough(np.ones(agree.TREND) * 1e-11, [np.ones(agree.TREND - 1) * 1e-11], STEP, 60)


# Reference schedule

def test_phase_step_delays_every_edge_from_the_step():
    print("phase step edges")
    starts, periods = agree.reference_edges(1e-9, 10, 4, "phase", STEP)
    nominal = 1e-9 + np.arange(10) * T
    assert np.allclose(starts[:4], nominal[:4], rtol=0, atol=1e-18)
    assert np.allclose(starts[4:] - nominal[4:], STEP, rtol=0, atol=1e-18)
    assert np.allclose(periods, T)


def test_freq_step_shortens_every_cycle_from_the_step():
    print("frequency step edges")
    starts, periods = agree.reference_edges(1e-9, 10, 4, "freq", 0.005)
    assert starts[4] == pytest.approx(1e-9 + 4 * T, abs=1e-18)
    assert np.allclose(np.diff(starts[:5]), T, rtol=0, atol=1e-18)
    assert np.allclose(np.diff(starts[4:]), T / 1.005, rtol=0, atol=1e-18)
    assert np.allclose(periods[4:], T / 1.005)
    assert np.allclose(periods[:4], T)


@pytest.mark.parametrize("kind, index", [("ramp", 4), ("phase", 0), ("phase", 10), ("freq", -1)])
def test_a_bad_step_is_refused(kind, index):
    print("bad step")
    with pytest.raises(agree.AgreeError):
        agree.reference_edges(1e-9, 10, index, kind, STEP)


def test_reference_source_replaces_the_pulse():
    print("reference source")
    starts, periods = agree.reference_edges(1e-9, 3, 1, "phase", STEP)
    source = agree.reference_source(starts, periods)
    values = " ".join(line.lstrip("+ ") for line in source[1:-1]).split()
    times = [float(text) for text in values[0::2]]
    assert len(times) == 1 + 4 * 3
    assert all(b > a for a, b in zip(times, times[1:]))
    assert times[5] == pytest.approx(1e-9 + T + STEP)
    lines = ["* Reference", "Vrefsrc refsrc 0 pulse(0 {vdd} 0 20p 20p 1.98n 4n)", "Rref refsrc ref 500"]
    joined = agree.with_reference(lines, source)
    assert joined[0] == "* Reference" and joined[-1] == "Rref refsrc ref 500"
    assert sum(line.startswith("Vrefsrc ") for line in joined) == 1
    with pytest.raises(agree.AgreeError):
        agree.with_reference(lines[:1], source)
    with pytest.raises(agree.AgreeError):
        agree.reference_source(starts - 2e-9, periods)


# Response from edges

def edges(response, baseline):
    """Reference edges every T and feedback edges displaced by baseline, then by response from the step."""
    ref = 1e-9 + np.arange(agree.LEAD + response.size) * T
    fb = ref + baseline
    fb[agree.LEAD:] += response
    return ref, fb


def test_loop_response_takes_off_the_baseline():
    print("response less baseline")
    response = phase_step(TIMES[:20])
    ref, fb = edges(response, -7e-12)
    step_time = ref[agree.LEAD] - T / 4
    times, found, baseline = agree.loop_response(ref, fb, step_time, ref[-1] + T)
    assert baseline == pytest.approx(-7e-12)
    assert np.allclose(found, response, rtol=0, atol=1e-16)
    assert np.allclose(times, TIMES[:20], rtol=0, atol=1e-15)


def test_loop_response_keeps_a_late_edge_late():
    print("late feedback is positive")
    response = np.full(5, 30e-12)
    ref, fb = edges(response, 0.0)
    _, found, _ = agree.loop_response(ref, fb, ref[agree.LEAD] - T / 4, ref[-1] + T)
    assert np.all(found > 0)


def test_loop_response_drops_edges_near_the_end():
    print("edges near the end")
    response = np.zeros(10)
    ref, fb = edges(response, 0.0)
    _, found, _ = agree.loop_response(ref, fb, ref[agree.LEAD] - T / 4, ref[-1] + T / 4)
    assert found.size == 9


def test_loop_response_without_enough_edges_fails():
    print("missing edges")
    response = np.zeros(10)
    ref, fb = edges(response, 0.0)
    with pytest.raises(agree.AgreeError):
        agree.loop_response(ref[2:], fb, ref[agree.LEAD] - T / 4, ref[-1] + T)
    with pytest.raises(agree.AgreeError):
        agree.loop_response(ref, [], ref[agree.LEAD] - T / 4, ref[-1] + T)
    with pytest.raises(agree.AgreeError):
        agree.loop_response(ref, fb, ref[-1] + T, ref[-1] + T)


# Responses of L(s)

def test_transfer_response_matches_the_closed_forms():
    print("inverse transform of a second-order loop")
    gain = second_order()
    phase = agree.transfer_response(gain, TIMES, "phase", STEP)
    freq = agree.transfer_response(gain, TIMES, "freq", 0.005)
    assert np.max(np.abs(phase - phase_step(TIMES))) < 0.005 * STEP
    expected = freq_step(TIMES)
    assert np.max(np.abs(freq - expected)) < 0.005 * np.max(np.abs(expected))


def test_transfer_response_tells_bandwidths_apart():
    print("inverse transform at twice the bandwidth")
    phase = agree.transfer_response(second_order(2 * FN), TIMES, "phase", STEP)
    assert agree.step_error_pct(phase, phase_step(TIMES), STEP) > 20


def test_transfer_response_refuses_bad_input():
    print("bad transform input")
    gain = second_order()
    with pytest.raises(agree.AgreeError):
        agree.transfer_response(gain, TIMES, "ramp", STEP)
    with pytest.raises(agree.AgreeError):
        agree.transfer_response(gain, -TIMES - T, "phase", STEP)
    with pytest.raises(agree.AgreeError):
        agree.transfer_response(lambda f: np.full(np.shape(f), np.nan), TIMES, "phase", STEP)


# The time-stepped model

def plan_lock():
    params = zdomain.plan_params()
    return params, loop.lock(params, agree.N)


def test_sampled_model_steps_by_the_step_and_returns():
    print("time-stepped model, plan parameters")
    params, locked = plan_lock()
    times, phase = agree.sampled_response(params, locked["band"], locked["code"], locked["vi"], "phase", STEP, 150)
    assert phase[0] == pytest.approx(-STEP, abs=0.5e-12)
    assert abs(phase[-1]) < 0.02 * STEP
    assert np.allclose(times, np.arange(150) * T, rtol=0, atol=1e-13)
    _, freq = agree.sampled_response(params, locked["band"], locked["code"], locked["vi"], "freq", 0.005, 150)
    assert abs(freq[0]) < 0.5e-12
    assert np.max(freq) > 50e-12
    assert abs(freq[-1]) < 0.05 * np.max(freq)


def test_both_models_agree_within_the_limit():
    print("time-stepped model against L(s), plan parameters")
    params, locked = plan_lock()
    for kind, size in (("phase", STEP), ("freq", 0.005)):
        times, sampled = agree.sampled_response(params, locked["band"], locked["code"], locked["vi"], kind, size, 100)
        laplace = agree.transfer_response(locked["open_loop"], times, kind, size)
        scale = STEP if kind == "phase" else agree.freq_scale(sampled)
        assert agree.step_error_pct(laplace, sampled, scale) < 20


# Step runs

@pytest.mark.parametrize("kind, size", [("phase", STEP), ("freq", 0.005)])
def test_step_runs_pause_clear_of_every_edge_and_hold_their_cycles(kind, size):
    print(f"{kind} step deck")
    cycles = 60
    lines, detector, step_time, stops, end = agree.step_deck(10, 16, 8.93e-9, 5e-12, kind, size, cycles)
    first = next(index for index, line in enumerate(lines) if line.startswith("Vrefsrc "))
    last = lines.index("+ )", first)
    values = " ".join(line.lstrip("+ ") for line in lines[first + 1:last]).split()
    times = np.array([float(text) for text in values[0::2]])
    for pause in stops + [end]:
        assert np.min(np.abs(times - pause)) > T / 8
    rising = times[1::4]
    assert detector < step_time
    assert np.sum((rising > detector) & (rising < step_time)) == agree.LEAD
    assert np.sum((rising > step_time) & (rising < end - T / 2)) == cycles
    assert [np.sum((rising > step_time) & (rising < pause - T / 2)) for pause in stops] == \
        list(range(agree.HOLD, cycles, agree.STRETCH))


def test_row_reads_the_worse_model_in_either_order():
    assert agree.worse_model(4.0, 9.5) == 9.5
    assert agree.worse_model(9.5, 4.0) == 9.5
    with pytest.raises(agree.AgreeError):
        agree.worse_model(4.0, float("nan"))
    with pytest.raises(agree.AgreeError):
        agree.worse_model(None, 4.0)
