"""Loop-bench measurements"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

PS = 1e-12
NS = 1e-9


# Settling

def test_settled_index_finds_last_excursion():
    errors = np.array([300, -200, 80, -70, 50, -40, 20, 10]) * PS
    assert measure.settled_index(errors, 60 * PS) == 4


def test_settled_index_sign_does_not_matter():
    errors = np.array([300, -200, 80, -70, 50, -40, 20, 10]) * PS
    assert measure.settled_index(-errors, 60 * PS) == 4


def test_settled_index_never_settles():
    assert measure.settled_index(np.array([10, 20, 70]) * PS, 60 * PS) is None


def test_settled_index_rejects_garbage():
    with pytest.raises(measure.MeasureError):
        measure.settled_index([], 60 * PS)
    with pytest.raises(measure.MeasureError):
        measure.settled_index([1e-12, float("nan")], 60 * PS)


# Divider timing

def divider_edges(n, period, release, latency, delay, cycles=4):
    ck = np.arange(1, 200) * period
    after = ck[ck > release]
    first = after[latency - 1] + delay
    fb = first + np.arange(cycles) * n * period
    return ck, fb


@pytest.mark.parametrize("latency", [3, 16])
def test_divider_timing_known_answer(latency):
    ck, fb = divider_edges(16, 250 * PS, 2.01 * NS, latency, 12 * PS)
    found = measure.divider_timing(ck, fb, 2.01 * NS, 16)
    assert found.latency == latency
    assert found.delay == pytest.approx(12 * PS, rel=1e-6)


def test_divider_timing_wrong_ratio_fails():
    ck, fb = divider_edges(15, 250 * PS, 2.01 * NS, 15, 12 * PS)
    with pytest.raises(measure.MeasureError, match="counts 15"):
        measure.divider_timing(ck, fb, 2.01 * NS, 16)


def test_divider_timing_needs_two_edges():
    ck, fb = divider_edges(16, 250 * PS, 2.01 * NS, 16, 12 * PS, cycles=1)
    with pytest.raises(measure.MeasureError):
        measure.divider_timing(ck, fb, 2.01 * NS, 16)


# Static offset

def test_zero_crossing_known_answer():
    offsets = np.array([-20, 0, 20]) * PS
    slopes = 3e3 * (offsets - 4 * PS)
    zero, slope = measure.zero_crossing(offsets, slopes)
    assert zero == pytest.approx(4 * PS, rel=1e-9)
    assert slope == pytest.approx(3e3)


def test_zero_crossing_keeps_the_sign_of_the_slope():
    offsets = np.array([-20, 0, 20]) * PS
    zero, slope = measure.zero_crossing(offsets, -3e3 * (offsets + 5 * PS))
    assert zero == pytest.approx(-5 * PS, rel=1e-9)
    assert slope < 0


def test_zero_crossing_flat_or_short_fails():
    with pytest.raises(measure.MeasureError):
        measure.zero_crossing([0, 1, 2], [1, 1, 1])
    with pytest.raises(measure.MeasureError):
        measure.zero_crossing([0], [1])


# Lock voltage

def test_quadratic_root_known_answer():
    volts = np.array([-0.03, 0.0, 0.03])
    freq = 4.0e9 + 8e9 * volts - 20e9 * volts ** 2
    root = measure.quadratic_root(volts, freq, 4.1e9, 0.0)
    assert 4.0e9 + 8e9 * root - 20e9 * root ** 2 == pytest.approx(4.1e9, rel=1e-9)
    assert root == pytest.approx(0.012917, abs=1e-5)


def test_quadratic_root_picks_the_nearer_root_in_both_orders():
    volts = np.array([-0.03, 0.0, 0.03])
    freq = 1e12 * (volts - 0.01) * (volts + 0.02) + 4e9
    assert measure.quadratic_root(volts, freq, 4e9, 0.012) == pytest.approx(0.01, abs=1e-9)
    assert measure.quadratic_root(volts[::-1], freq[::-1], 4e9, -0.018) == pytest.approx(-0.02, abs=1e-9)


def test_quadratic_root_out_of_reach_fails():
    volts = np.array([-0.03, 0.0, 0.03])
    with pytest.raises(measure.MeasureError, match="within reach"):
        measure.quadratic_root(volts, 4e9 + 8e9 * volts, 6e9, 0.0)


# Runts

VDD = 0.7


def pulses(corners, stop=3 * NS, step=0.5 * PS):
    """Piecewise-linear trace through (time, volts) corners, from 0 V, held after the last."""
    times = [0.0] + [time for time, _ in corners] + [stop]
    volts = [0.0] + [volts for _, volts in corners] + [corners[-1][1]]
    t = np.arange(0, stop, step)
    return t, np.interp(t, times, volts)


def clean_pulse(rise, width, slew=15 * PS):
    return [(rise - slew / 2, 0.0), (rise + slew / 2, VDD), (rise + width - slew / 2, VDD),
            (rise + width + slew / 2, 0.0)]


def test_runts_clean_pulses_have_none():
    t, v = pulses(clean_pulse(0.5 * NS, 400 * PS) + clean_pulse(1.5 * NS, 400 * PS))
    assert measure.runts(t, v, VDD, 200 * PS) == []


def test_runts_partial_swing_is_found_at_its_time():
    corners = [(0.3 * NS, 0.0), (0.31 * NS, 0.57 * VDD), (0.32 * NS, 0.0)] + clean_pulse(1 * NS, 400 * PS)
    found = measure.runts(*pulses(corners), VDD, 200 * PS)
    assert [runt.kind for runt in found] == ["partial"]
    assert found[0].time == pytest.approx(0.3 * NS + 10 * PS * 0.2 / 0.57, abs=1 * PS)


def test_runts_dip_in_a_high_level_is_partial():
    corners = [(0.5 * NS, 0.0), (0.51 * NS, VDD), (0.7 * NS, VDD), (0.71 * NS, 0.5 * VDD),
               (0.72 * NS, VDD), (0.9 * NS, VDD), (0.91 * NS, 0.0)]
    found = measure.runts(*pulses(corners), VDD, 100 * PS)
    assert [runt.kind for runt in found] == ["partial"]
    assert found[0].time == pytest.approx(0.7 * NS + 10 * PS * 0.2 / 0.5, abs=1 * PS)


def test_runts_narrow_glitch_is_found_and_a_wide_one_is_not():
    glitch = clean_pulse(0.5 * NS, 16 * PS, slew=6 * PS) + clean_pulse(1 * NS, 400 * PS)
    found = measure.runts(*pulses(glitch), VDD, 200 * PS)
    assert [(runt.kind, round(runt.time / PS)) for runt in found] == [("narrow", 500)]
    assert measure.runts(*pulses(glitch), VDD, 10 * PS) == []


def test_runts_narrow_low_gap_is_found():
    corners = clean_pulse(0.5 * NS, 300 * PS) + clean_pulse(0.83 * NS, 300 * PS)
    found = measure.runts(*pulses(corners), VDD, 100 * PS)
    assert [(runt.kind, round(runt.time / PS)) for runt in found] == [("narrow", 800)]


def test_runts_bounce_on_an_edge():
    corners = [(0.5 * NS, 0.0), (0.51 * NS, 0.6 * VDD), (0.52 * NS, 0.4 * VDD), (0.53 * NS, VDD),
               (1.0 * NS, VDD), (1.01 * NS, 0.0)]
    found = measure.runts(*pulses(corners), VDD, 100 * PS)
    assert [runt.kind for runt in found] == ["bounce"]


def test_runts_fail_on_missing_or_flat_input():
    t, v = pulses(clean_pulse(0.5 * NS, 400 * PS))
    with pytest.raises(measure.MeasureError):
        measure.runts(t[:1], v[:1], VDD, 100 * PS)
    with pytest.raises(measure.MeasureError):
        measure.runts(t, v[:-1], VDD, 100 * PS)
    with pytest.raises(measure.MeasureError):
        measure.runts(t, np.full(t.size, VDD / 2), VDD, 100 * PS)
    with pytest.raises(measure.MeasureError):
        measure.runts(t, v, VDD, 0.0)
    v[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.runts(t, v, VDD, 100 * PS)
