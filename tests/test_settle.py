"""Start and phase errors of the settle bench"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import settle  # noqa: E402

GHZ = 1e9
NS = 1e-9
PS = 1e-12


class Presets:
    """vi at the three presets of band 10, 50 mV apart."""

    vi = {(10, 0): 0.40, (10, 1): 0.45, (10, 2): 0.50}


# Worst landing

@pytest.mark.parametrize("order", [(8, 12, 10, 11), (11, 10, 12, 8)])
def test_worst_start_takes_half_the_straddled_step(order):
    # Bands 10 and 11 straddle 4.0 GHz, 150 MHz apart; the gain is 3 GHz/V
    frequencies = {8: 3.60 * GHZ, 10: 3.95 * GHZ, 11: 4.10 * GHZ, 12: 4.30 * GHZ}
    seen = {band: frequencies[band] for band in order}
    vi, offset = settle.worst_start(Presets, 10, seen, 3.80 * GHZ, 4.10 * GHZ)
    assert offset == pytest.approx(0.075 / 4.0, rel=1e-9)
    assert vi == pytest.approx(0.45 + 0.125 / 3.0, rel=1e-6)


def test_worst_start_runs_fast_when_the_chosen_band_lies_above():
    seen = {8: 3.60 * GHZ, 10: 3.95 * GHZ, 11: 4.10 * GHZ, 12: 4.30 * GHZ}
    presets = type("Band11", (), {"vi": {(11, 0): 0.40, (11, 1): 0.45, (11, 2): 0.50}})
    vi, offset = settle.worst_start(presets, 11, seen, 3.95 * GHZ, 4.25 * GHZ)
    assert offset > 0
    assert vi == pytest.approx(0.45 - 0.025 / 3.0, rel=1e-6)


def test_worst_start_needs_bands_on_both_sides():
    seen = {8: 3.60 * GHZ, 10: 3.95 * GHZ}
    with pytest.raises(SystemExit):
        settle.worst_start(Presets, 10, seen, 3.80 * GHZ, 4.10 * GHZ)


# Phase errors after the detector's release

def test_errors_after_skips_edges_before_the_detector_runs():
    ref = np.arange(1, 12) * 4 * NS
    fb = np.concatenate([[5.9 * NS], ref[2:] - 250 * PS])
    kept, errors = settle.errors_after(ref, fb, 6.05 * NS, 44 * NS)
    assert kept[0] == pytest.approx(12 * NS)
    assert errors[0] == pytest.approx(-250 * PS)
    assert kept[-1] == pytest.approx(40 * NS)


def test_errors_after_late_edges_are_positive():
    ref = np.arange(1, 12) * 4 * NS
    fb = ref[2:] + 300 * PS
    _, errors = settle.errors_after(ref, fb, 6.05 * NS, 48 * NS)
    assert np.all(errors == pytest.approx(300 * PS))


def test_errors_after_without_feedback_is_none():
    ref = np.arange(1, 12) * 4 * NS
    assert settle.errors_after(ref, np.array([5.0 * NS]), 6.05 * NS, 48 * NS) == (None, None)


def test_worst_start_runs_slow_for_a_negative_sign():
    seen = {8: 3.60 * GHZ, 10: 3.95 * GHZ, 11: 4.10 * GHZ, 12: 4.30 * GHZ}
    vi, offset = settle.worst_start(Presets, 10, seen, 3.80 * GHZ, 4.10 * GHZ, sign=-1)
    assert offset == pytest.approx(-0.075 / 4.0, rel=1e-9)
    assert vi == pytest.approx(0.45 + (4.0 - 0.075 - 3.95) / 3.0, rel=1e-6)


# Side of the start

def test_first_error_known_answer():
    # Ring on target: the first edge follows the reference edge by the
    # release's own delays, less one ring cycle for the sub-cycle latency
    cycle = 4 * NS / 16
    expected = 50 * PS + 10 * PS + settle.AHEAD * cycle + 15 * cycle + 9 * PS - 4 * NS
    assert settle.first_error(0.0, 16, 9 * PS) == pytest.approx(expected, rel=1e-9)


def test_first_error_fast_ring_comes_early():
    assert settle.first_error(0.04, 16, 9 * PS) < settle.first_error(0.0, 16, 9 * PS) - 100 * PS


@pytest.mark.parametrize("latency, sign", [(16, 1), (18, -1)])
def test_start_sign_adds_to_the_latency(latency, sign):
    assert settle.start_sign(latency, 9 * PS, 0.041) == sign
    error = settle.first_error(sign * 0.041, latency, 9 * PS)
    assert abs(error) > 200 * PS
