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
    """vi and vreg at the three presets of band 10, vi 50 mV apart and vreg half of that."""

    vi = {(10, 0): 0.40, (10, 1): 0.45, (10, 2): 0.50}
    vreg = {(10, 0): 0.40, (10, 1): 0.425, (10, 2): 0.45}


class Oscillator:
    """Preset frequencies by band, from a table, and the bands it ran."""

    def __init__(self, table):
        self.table = table
        self.ran = []

    def frequency(self, band, psel):
        self.ran.append((band, psel))
        return self.table[band][psel // 2]


def quiet(text):
    pass


# Preset counts and gain calibration

def test_preset_counts_floor_the_ring_cycles_in_the_window():
    # 32 reference cycles of 4 ns at 3.999 and 4.0 GHz
    assert settle.preset_counts(3.999 * GHZ, 4.0 * GHZ) == (511, 512)


def test_gain_calibration_keeps_a_band_that_holds_the_target():
    run = Oscillator({10: (3.85 * GHZ, 4.15 * GHZ)})
    band, code, low, high = settle.gain_calibration(run, 10, 16, log=quiet)
    assert (band, low, high) == (10, 3.85 * GHZ, 4.15 * GHZ)
    assert code == settle.calibration.pump_code(16, *settle.preset_counts(low, high))[0]
    assert sorted(run.ran) == [(10, 0), (10, 2)]


@pytest.mark.parametrize("low, step", [(4.05, -1), (3.6, 1)])
def test_gain_calibration_steps_toward_the_target(low, step):
    table = {10: (low * GHZ, (low + 0.3) * GHZ), 10 + step: (3.85 * GHZ, 4.15 * GHZ)}
    band, _, found_low, _ = settle.gain_calibration(Oscillator(table), 10, 16, log=quiet)
    assert band == 10 + step
    assert found_low == 3.85 * GHZ


def test_gain_calibration_keeps_band_0_within_its_reach():
    # 2.5 GHz at N = 10 lies 0.5 spans below 2.8 GHz, within one and a half
    run = Oscillator({0: (2.8 * GHZ, 3.4 * GHZ)})
    band, _, _, _ = settle.gain_calibration(run, 0, 10, log=quiet)
    assert band == 0


def test_gain_calibration_fails_beyond_the_end_bands_reach():
    with pytest.raises(SystemExit):
        settle.gain_calibration(Oscillator({0: (3.5 * GHZ, 3.7 * GHZ)}), 0, 10, log=quiet)
    with pytest.raises(SystemExit):
        settle.gain_calibration(Oscillator({15: (3.9 * GHZ, 4.1 * GHZ)}), 15, 18, log=quiet)


# The tap's own levels

def test_tap_volts_on_the_line_through_the_presets():
    assert settle.tap_volts(Presets, 10, 12) == pytest.approx((0.45, 0.425))
    assert settle.tap_volts(Presets, 10, 16) == pytest.approx((0.50, 0.45))
    # Tap 0 lies one span below vpre_lo
    assert settle.tap_volts(Presets, 10, 0) == pytest.approx((0.30, 0.35))


# Release AHEAD of a ring edge

def test_ring_phase_counts_from_the_last_edge():
    edges = np.arange(10) * 250 * PS
    phase, cycle = settle.ring_phase(edges, edges[-1] + 100 * PS)
    assert cycle == pytest.approx(250 * PS)
    assert phase == pytest.approx(0.4)


def test_ring_phase_needs_three_edges():
    with pytest.raises(SystemExit):
        settle.ring_phase(np.array([0.0, 250 * PS]), 1 * NS)


@pytest.mark.parametrize("phase, share", [(0.4, 0.4), (0.9, 0.9), (0.7, 0.1), (2.75, 0.05)])
def test_release_share_puts_the_crossing_ahead_of_an_edge(phase, share):
    found = settle.release_share(phase)
    assert found == pytest.approx(share)
    assert 0 <= found < 1
    edge = phase + found + settle.AHEAD
    assert edge == pytest.approx(round(edge), abs=1e-9)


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


# First feedback edge

def test_first_error_known_answer():
    # Ring on target: the first edge follows the reference edge by the
    # release's own delays, less one ring cycle for the sub-cycle latency
    cycle = 4 * NS / 16
    expected = 50 * PS + 10 * PS + settle.AHEAD * cycle + 15 * cycle + 9 * PS - 4 * NS
    assert settle.first_error(0.0, 16, 9 * PS) == pytest.approx(expected, rel=1e-9)


def test_first_error_at_another_ratio():
    cycle = 4 * NS / 10
    expected = 50 * PS + 10 * PS + settle.AHEAD * cycle + 11 * cycle - 4 * NS
    assert settle.first_error(0.0, 12, 0.0, n=10) == pytest.approx(expected, rel=1e-9)


def test_first_error_fast_ring_comes_early():
    assert settle.first_error(0.04, 16, 9 * PS) < settle.first_error(0.0, 16, 9 * PS) - 100 * PS
