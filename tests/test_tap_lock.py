"""Start and phase errors of the tap lead-in"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import tap_lock  # noqa: E402

GHZ = 1e9
NS = 1e-9
PS = 1e-12


# Preset counts

def test_preset_counts_floor_the_ring_cycles_in_the_window():
    # 32 reference cycles of 4 ns at 3.999 and 4.0 GHz
    assert tap_lock.preset_counts(3.999 * GHZ, 4.0 * GHZ) == (511, 512)


# Release AHEAD of a ring edge

def test_ring_phase_counts_from_the_last_edge():
    edges = np.arange(10) * 250 * PS
    phase, cycle = tap_lock.ring_phase(edges, edges[-1] + 100 * PS)
    assert cycle == pytest.approx(250 * PS)
    assert phase == pytest.approx(0.4)


def test_ring_phase_needs_three_edges():
    with pytest.raises(SystemExit):
        tap_lock.ring_phase(np.array([0.0, 250 * PS]), 1 * NS)


@pytest.mark.parametrize("phase, share", [(0.4, 0.4), (0.9, 0.9), (0.7, 0.1), (2.75, 0.05)])
def test_release_share_puts_the_crossing_ahead_of_an_edge(phase, share):
    found = tap_lock.release_share(phase)
    assert found == pytest.approx(share)
    assert 0 <= found < 1
    edge = phase + found + tap_lock.AHEAD
    assert edge == pytest.approx(round(edge), abs=1e-9)


# Phase errors after the detector's release

def test_errors_after_skips_edges_before_the_detector_runs():
    ref = np.arange(1, 12) * 4 * NS
    fb = np.concatenate([[5.9 * NS], ref[2:] - 250 * PS])
    kept, errors = tap_lock.errors_after(ref, fb, 6.05 * NS, 44 * NS)
    assert kept[0] == pytest.approx(12 * NS)
    assert errors[0] == pytest.approx(-250 * PS)
    assert kept[-1] == pytest.approx(40 * NS)


def test_errors_after_late_edges_are_positive():
    ref = np.arange(1, 12) * 4 * NS
    fb = ref[2:] + 300 * PS
    _, errors = tap_lock.errors_after(ref, fb, 6.05 * NS, 48 * NS)
    assert np.all(errors == pytest.approx(300 * PS))


def test_errors_after_without_feedback_is_none():
    ref = np.arange(1, 12) * 4 * NS
    assert tap_lock.errors_after(ref, np.array([5.0 * NS]), 6.05 * NS, 48 * NS) == (None, None)


# First feedback edge

def test_first_error_known_answer():
    # Ring on target: the first edge follows the reference edge by the
    # release's own delays, less one ring cycle for the sub-cycle latency
    cycle = 4 * NS / 16
    expected = 50 * PS + 10 * PS + tap_lock.AHEAD * cycle + 15 * cycle + 9 * PS - 4 * NS
    assert tap_lock.first_error(0.0, 16, 9 * PS) == pytest.approx(expected, rel=1e-9)


def test_first_error_at_another_ratio():
    cycle = 4 * NS / 10
    expected = 50 * PS + 10 * PS + tap_lock.AHEAD * cycle + 11 * cycle - 4 * NS
    assert tap_lock.first_error(0.0, 12, 0.0, n=10) == pytest.approx(expected, rel=1e-9)


def test_first_error_fast_ring_comes_early():
    assert tap_lock.first_error(0.04, 16, 9 * PS) < tap_lock.first_error(0.0, 16, 9 * PS) - 100 * PS
