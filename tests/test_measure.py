"""Loop figures from waveforms"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

VDD = 0.7
PS = 1e-12


def clock(rises, falls, stop, slew=20 * PS, step=1 * PS):
    """Trapezoid clock between 0 and VDD, sampled on a uniform grid."""
    corners_t = [0.0]
    corners_v = [0.0]
    for time, target in sorted([(r, VDD) for r in rises] + [(f, 0.0) for f in falls]):
        corners_t += [time - slew / 2, time + slew / 2]
        corners_v += [VDD - target, target]
    corners_t.append(stop)
    corners_v.append(corners_v[-1])
    t = np.arange(0, stop, step)
    return t, np.interp(t, corners_t, corners_v)


# Crossings

def test_crossings_rise_and_fall():
    rises = np.array([100, 350, 600]) * PS
    falls = np.array([220, 470, 720]) * PS
    t, v = clock(rises, falls, 900 * PS)
    level = 0.2
    expected_rise = rises - 10 * PS + 20 * PS * level / VDD
    expected_fall = falls - 10 * PS + 20 * PS * (VDD - level) / VDD
    found_rise = measure.crossings(t, v, level, "rise")
    found_fall = measure.crossings(t, v, level, edge="fall")
    print(f"rise {found_rise / PS} ps, fall {found_fall / PS} ps")
    assert found_rise == pytest.approx(expected_rise, abs=1e-3 * PS)
    assert found_fall == pytest.approx(expected_fall, abs=1e-3 * PS)


def test_crossings_ignore_a_start_above_level():
    t = np.array([0, 1, 2, 3, 4]) * PS
    v = np.array([0.7, 0.7, 0.0, 0.0, 0.7])
    assert measure.crossings(t, v, 0.35) == pytest.approx([3.5 * PS], abs=1e-6 * PS)
    assert measure.crossings(t, v, 0.35, "fall") == pytest.approx([1.5 * PS], abs=1e-6 * PS)


def test_crossings_refuse_bad_input():
    t = np.arange(10) * PS
    with pytest.raises(ValueError):
        measure.crossings(t, t, 0.35, "both")
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, t[:-1], 0.35)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t[::-1], t, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, np.full(10, np.nan), 0.35)


# Periods and frequency

def chirped_rises():
    # Five slow cycles of 400 ps, then twenty cycles alternating 240 and 260 ps
    steps = [400 * PS] * 5 + [240 * PS, 260 * PS] * 10
    return 100 * PS + np.concatenate([[0], np.cumsum(steps)])


def test_frequency_after_start():
    rises = chirped_rises()
    t, v = clock(rises, rises + 110 * PS, rises[-1] + 300 * PS)
    start = rises[5] - 50 * PS
    f = measure.frequency(t, v, VDD / 2, t_start=start)
    print(f"frequency after the slow cycles {f / 1e9:.6f} GHz")
    assert f == pytest.approx(4e9, rel=1e-6)
    assert measure.frequency(t, v, VDD / 2) == pytest.approx(25 / (2000 * PS + 5000 * PS), rel=1e-6)


def test_periods_after_start():
    rises = chirped_rises()
    t, v = clock(rises, rises + 110 * PS, rises[-1] + 300 * PS)
    found = measure.periods(t, v, VDD / 2, t_start=rises[5] - 50 * PS)
    assert found.size == 20
    assert found == pytest.approx([240 * PS, 260 * PS] * 10, abs=1e-3 * PS)


def test_frequency_needs_two_edges():
    t, v = clock([100 * PS], [300 * PS], 500 * PS)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, v, VDD / 2)
    rises = chirped_rises()
    t, v = clock(rises, rises + 110 * PS, rises[-1] + 300 * PS)
    with pytest.raises(measure.MeasureError):
        measure.periods(t, v, VDD / 2, t_start=rises[-1] + 1 * PS)


# Phase errors

REF = 10e-9 + 4e-9 * np.arange(30)


def test_phase_error_sign_and_pairing():
    offsets = np.array([30, -20, 5, 0, -7, 12]) * PS
    ref = REF[:6]
    fb = ref + offsets
    found = measure.phase_errors(ref, fb)
    print(f"phase errors {found / PS} ps")
    assert found == pytest.approx(offsets, abs=1e-6 * PS)

    # Add stray feedback edges that are never the nearest
    stray = np.sort(np.concatenate([fb, ref[[1, 4]] + 1.5e-9]))
    assert measure.phase_errors(ref, stray) == pytest.approx(offsets, abs=1e-6 * PS)


def test_phase_error_at_the_ends():
    ref = REF[:4]
    fb = ref[1:3] + 15 * PS
    found = measure.phase_errors(ref, fb)
    assert found == pytest.approx([4e-9 + 15 * PS, 15 * PS, 15 * PS, -4e-9 + 15 * PS], abs=1e-6 * PS)


def test_phase_error_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(REF, [])
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(REF[::-1], REF)


# Final error

def settled(last):
    # Settle from 400 ps, with 100 ps on the eleventh edge from the end
    offsets = np.concatenate([np.linspace(-400, -150, 19), [100], last]) * PS
    return REF, REF + offsets


@pytest.mark.parametrize("last, worst", [
    ([-45, 10, -3, 5, 8, -2, 4, 1, -6, 9], 45),
    ([9, -6, 1, 4, -2, 8, 5, -3, 10, -45], 45),
    ([9, -6, 1, 4, -2, 8, 5, -3, 10, 38], 38),
])
def test_final_error_over_last_ten(last, worst):
    ref, fb = settled(last)
    found = measure.final_error(ref, fb)
    print(f"final error {found / PS:.3f} ps")
    assert found == pytest.approx(worst * PS, abs=1e-6 * PS)


def test_final_error_needs_ten_edges():
    with pytest.raises(measure.MeasureError):
        measure.final_error(REF[:9], REF[:9])


# Count error

CK = 100 * PS + 250 * PS * np.arange(400)


def divided(steps, delay=40 * PS):
    return CK[5 + np.concatenate([[0], np.cumsum(steps, dtype=int)])] + delay


@pytest.mark.parametrize("steps, worst", [
    ([16, 18, 16, 15, 16], 2),
    ([16, 17, 16, 14], -2),
    ([13, 16, 17], -3),
    ([16, 16, 16], 0),
])
def test_count_error(steps, worst):
    found = measure.count_error(CK, divided(steps), 16)
    print(f"count errors {found.errors}, worst {found.worst}")
    assert found.worst == worst
    assert found.errors == [step - 16 for step in steps]


def test_count_error_with_late_divider():
    found = measure.count_error(CK, divided([10] * 8, delay=260 * PS), 10)
    assert found.errors == [0] * 8


def test_count_error_needs_oscillator_before_feedback():
    with pytest.raises(measure.MeasureError):
        measure.count_error(CK[10:], divided([16, 16]), 16)
    with pytest.raises(measure.MeasureError):
        measure.count_error(CK, divided([]), 16)


# Reference spur

F_REF = 250e6
F_OUT = 16 * F_REF


def modulated(edges, amplitude, harmonic=0.0, jitter=0.0, phase=0.7):
    k = np.arange(edges)
    angle = 2 * np.pi * F_REF * k / F_OUT + phase
    noise = np.random.default_rng(5).normal(0, jitter, edges) if jitter else 0
    return (3e-9 + k / F_OUT + amplitude * np.sin(angle) + harmonic * np.sin(2 * angle + 0.3)
            + noise)


@pytest.mark.parametrize("edges", [160, 168, 40])
def test_spur_known_amplitude(edges):
    amplitude = 50e-15
    expected = 20 * math.log10(math.pi * F_OUT * amplitude)
    found = measure.spur_dbc(modulated(edges, amplitude, harmonic=500e-15, jitter=0.3e-15), F_REF)
    print(f"{edges} edges: spur {found:.3f} dBc, expected {expected:.3f} dBc")
    assert found == pytest.approx(expected, abs=0.05)


def test_spur_of_a_clean_clock():
    assert measure.spur_dbc(modulated(160, 0.0), F_REF) < -150


def test_spur_needs_two_reference_cycles():
    for edges in [12, 24, 31]:
        with pytest.raises(measure.MeasureError):
            measure.spur_dbc(modulated(edges, 50e-15), F_REF)


# Average power

def test_average_power_sign_and_window():
    t = np.linspace(0, 10e-9, 1001)
    current = -(1e-3 + 0.5e-3 * t / 10e-9)
    t0, t1 = 2.345e-9, 7.891e-9
    expected = 0.7 * (1e-3 + 0.5e-3 * (t0 + t1) / 2 / 10e-9)
    found = measure.average_power(t, current, 0.7, t0, t1)
    print(f"power {found * 1e3:.6f} mW")
    assert found == pytest.approx(expected, rel=1e-9)


def test_average_power_with_a_sagging_supply():
    t = np.linspace(0, 10e-9, 20001)
    voltage = 0.7 - 0.02 * t / 10e-9
    current = -2e-3 * np.ones_like(t)
    expected = 2e-3 * (0.7 - 0.02 * 0.5)
    assert measure.average_power(t, current, voltage, 0, 10e-9) == pytest.approx(expected, rel=1e-9)


def test_average_power_refuses_a_window_outside():
    t = np.linspace(0, 10e-9, 101)
    current = -1e-3 * np.ones_like(t)
    for t0, t1 in [(-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 5e-9)]:
        with pytest.raises(measure.MeasureError):
            measure.average_power(t, current, 0.7, t0, t1)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, current, np.full(50, 0.7), 0, 5e-9)


# Tuning gain

def test_tuning_gain_of_a_line():
    v = np.array([0.6, 0.5, 0.45, 0.35])
    f = 2.5e9 + 10e9 * (v - 0.35)
    found = measure.tuning_gain(v, f)
    print(f"Kv {found.kv / 1e9:.4f} GHz/V, curvature {found.curvature_pct:.4f} %")
    assert found.kv == pytest.approx(10e9, rel=1e-9)
    assert found.curvature_pct == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("steps", [[0.2, 0.1, 0.1, 0.1], [0.1, 0.1, 0.1, 0.2]])
def test_tuning_gain_curvature_at_either_end(steps):
    v = 0.3 + 0.1 * np.arange(5)
    f = 3e9 + 1e9 * np.concatenate([[0], np.cumsum(steps)])
    found = measure.tuning_gain(v, f)
    print(f"Kv {found.kv / 1e9:.4f} GHz/V, curvature {found.curvature_pct:.3f} %")
    assert found.kv == pytest.approx(1.2e9, rel=1e-9)
    assert found.curvature_pct == pytest.approx(200 / 3, rel=1e-9)


def test_tuning_gain_keeps_its_sign():
    v = np.array([0.35, 0.45, 0.55])
    assert measure.tuning_gain(v, 4e9 - 5e9 * v).kv == pytest.approx(-5e9, rel=1e-9)


def test_tuning_gain_refuses_bad_points():
    with pytest.raises(measure.MeasureError):
        measure.tuning_gain([0.4], [3e9])
    with pytest.raises(measure.MeasureError):
        measure.tuning_gain([0.4, 0.4, 0.5], [3e9, 3.1e9, 3.5e9])
    with pytest.raises(measure.MeasureError):
        measure.tuning_gain([0.4, 0.5], [3e9, 3e9])


# Band overlap

BANDS = [(1.0e9, 1.2e9), (1.1e9, 1.3e9), (1.25e9, 1.5e9)]


@pytest.mark.parametrize("bands, pct", [(BANDS, [50, 25]), (BANDS[::-1], [25, 50])])
def test_band_overlap_in_either_order(bands, pct):
    found = measure.band_overlap(bands)
    print(f"overlaps {found.pct} %, range {found.f_low / 1e9} to {found.f_high / 1e9} GHz")
    assert found.pct == pytest.approx(pct, rel=1e-9)
    assert found.min_pct == pytest.approx(25, rel=1e-9)
    assert (found.f_low, found.f_high) == (1.0e9, 1.5e9)


def test_band_overlap_with_a_gap():
    found = measure.band_overlap([(1.0e9, 1.2e9), (1.25e9, 1.4e9), (1.35e9, 1.6e9)])
    assert found.min_pct == pytest.approx(-100 / 3, rel=1e-9)
    assert found.pct[1] == pytest.approx(100 / 3, rel=1e-9)


def test_band_overlap_refuses_bad_bands():
    with pytest.raises(measure.MeasureError):
        measure.band_overlap([(1.0e9, 1.2e9)])
    with pytest.raises(measure.MeasureError):
        measure.band_overlap([(1.0e9, 1.2e9), (1.3e9, 1.25e9)])
    with pytest.raises(measure.MeasureError):
        measure.band_overlap([(1.0e9, 1.2e9, 1.4e9)])


# Edges of a phase ramp, and delays between two edge lists

def test_ramp_crossings_known_answer():
    # 4 GHz from 0.3 cycles at t = 0, sampled at 7 ps: integer k at (k - 0.3) / 4 GHz
    t = np.arange(0, 2001) * 7 * PS
    found = measure.ramp_crossings(t, 0.3 + 4e9 * t)
    expected = (np.arange(1, int(0.3 + 4e9 * t[-1]) + 1) - 0.3) / 4e9
    assert found == pytest.approx(expected, abs=1e-4 * PS)


def test_ramp_crossings_take_two_integers_in_one_step():
    found = measure.ramp_crossings([0.0, 1.0, 2.0], [0.5, 2.5, 2.9])
    assert found == pytest.approx([0.25, 0.75])


def test_ramp_crossings_refuse_a_falling_phase():
    with pytest.raises(measure.MeasureError):
        measure.ramp_crossings([0.0, 1.0, 2.0], [0.5, 1.5, 1.2])
    with pytest.raises(measure.MeasureError):
        measure.ramp_crossings([0.0], [0.5])


def test_edge_delay_known_answer_and_limit():
    start = np.arange(10) * 250 * PS
    assert measure.edge_delay(start, start + 21 * PS, 125 * PS) == pytest.approx(21 * PS)
    # Timed from the wrong polarity, the delay is over half a period
    assert measure.edge_delay(start, start + 146 * PS, 250 * PS) == pytest.approx(146 * PS)
    with pytest.raises(measure.MeasureError):
        measure.edge_delay(start, start + 146 * PS, 125 * PS)


def test_edge_delay_refuses_too_few_edges():
    with pytest.raises(measure.MeasureError):
        measure.edge_delay([1 * PS], [5 * PS], 125 * PS)
    with pytest.raises(measure.MeasureError):
        measure.edge_delay([], [5 * PS, 9 * PS], 125 * PS)


def test_edge_rate_known_answer_and_too_few_edges():
    edges = 1e-9 + np.arange(9) * 250 * PS
    assert measure.edge_rate(edges) == pytest.approx(4e9)
    assert measure.edge_rate(edges, t_start=2.1e-9) == pytest.approx(4e9)
    with pytest.raises(measure.MeasureError):
        measure.edge_rate(edges, t_start=2.9e-9)
