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


# Worst release at the tap

# Band 10 runs 3.85 to 4.15 GHz over the presets, linearly, 3 GHz/V; the
# counts 30 and 33 over 32 reference cycles put 32 * N = 512 at tap 12, vpre_mid
LINE = (3.85 * GHZ, 4.00 * GHZ, 4.15 * GHZ)


def test_worst_start_takes_half_a_tap_step_on_the_line():
    low, mid, high = LINE
    vi, offset, tap = settle.worst_start(Presets, 10, {10: mid}, low, high)
    assert tap == settle.calibration.preset_tap(16, *settle.preset_counts(low, high))
    # Half a tap step is 6.25 mV, 18.75 MHz
    assert vi == pytest.approx(0.45 + 0.00625, rel=1e-9)
    assert offset == pytest.approx(0.01875 / 4.0, rel=1e-6)


def test_worst_start_runs_slow_for_a_negative_sign():
    low, mid, high = LINE
    vi, offset, _ = settle.worst_start(Presets, 10, {10: mid}, low, high, sign=-1)
    assert vi == pytest.approx(0.45 - 0.00625, rel=1e-9)
    assert offset == pytest.approx(-0.01875 / 4.0, rel=1e-6)


def test_worst_start_takes_the_tap_where_it_lies_further():
    # The lock point 4.0 GHz lies at 0.45 V, but a curved band puts the
    # counts' tap three steps above it
    curved = (3.70 * GHZ, 4.00 * GHZ, 4.05 * GHZ)
    low, mid, high = curved
    counts = settle.preset_counts(low, high)
    tap = settle.calibration.preset_tap(16, *counts)
    vi, offset, found = settle.worst_start(Presets, 10, {10: mid}, low, high)
    assert found == tap == 15
    assert vi == pytest.approx(0.45 + 0.0375, rel=1e-9)
    assert offset > 0


def test_worst_start_needs_the_target_between_the_presets():
    with pytest.raises(SystemExit):
        settle.worst_start(Presets, 10, {10: 4.1 * GHZ}, 4.05 * GHZ, 4.2 * GHZ)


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
