"""Measurement of the loop bench"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
from model import calibration  # noqa: E402
import loop_bench  # noqa: E402
import measure  # noqa: E402

T = loop_bench.T_REF
NS = 1e-9
PS = 1e-12
GHZ = 1e9
DETECTOR = 6.05 * NS


# Lock figures

def lock_segment(errors):
    """Reference edges every T from 9 ns, paired with the errors given."""
    errors = np.asarray(errors, dtype=float)
    return 9 * NS + np.arange(errors.size) * T, errors


def test_lock_figures_known_answer():
    # |400 ps * 0.75^k| is 71 ps at k = 6 and 53 ps at k = 7
    errors = -400 * PS * 0.75 ** np.arange(60)
    errors[-4] = 12 * PS
    ref, errors = lock_segment(errors)
    figures = loop_bench.lock_figures(ref, errors, DETECTOR)
    assert figures["lock_cycles"] == 7
    assert figures["lock_ns"] == pytest.approx(9 + 7 * 4 - 6.05, rel=1e-9)
    assert figures["initial_error_ps"] == pytest.approx(400, rel=1e-9)
    assert figures["final_error_ps"] == pytest.approx(12, rel=1e-9)


def test_lock_figures_final_error_reads_only_the_last_cycles():
    errors = np.zeros(60)
    errors[-loop_bench.JUDGED - 1] = 50 * PS
    errors[-loop_bench.JUDGED] = -20 * PS
    figures = loop_bench.lock_figures(*lock_segment(errors), DETECTOR)
    assert figures["final_error_ps"] == pytest.approx(20, rel=1e-9)


def test_lock_is_the_first_edge_of_the_held_run():
    errors = np.zeros(60)
    errors[5:10] = 100 * PS
    figures = loop_bench.lock_figures(*lock_segment(errors), DETECTOR)
    assert figures["lock_cycles"] == 10
    assert figures["lock_ns"] == pytest.approx(9 + 10 * 4 - 6.05, rel=1e-9)


def test_an_error_at_the_limit_is_outside_it():
    errors = np.zeros(60)
    errors[12] = -loop_bench.LIMIT
    assert loop_bench.lock_figures(*lock_segment(errors), DETECTOR)["lock_cycles"] == 13


def test_lock_needs_hold_cycles_after_it():
    errors = np.zeros(60)
    errors[:60 - loop_bench.HOLD] = 100 * PS
    assert loop_bench.lock_figures(*lock_segment(errors), DETECTOR)["lock_cycles"] == 60 - loop_bench.HOLD
    errors[60 - loop_bench.HOLD] = 100 * PS
    with pytest.raises(loop_bench.LoopBenchError):
        loop_bench.lock_figures(*lock_segment(errors), DETECTOR)


def test_a_loop_outside_the_limit_at_the_end_fails():
    errors = np.zeros(60)
    errors[-1] = 70 * PS
    with pytest.raises(loop_bench.LoopBenchError):
        loop_bench.lock_figures(*lock_segment(errors), DETECTOR)


def test_lock_figures_need_thirty_cycles():
    assert loop_bench.lock_figures(*lock_segment(np.zeros(30)), DETECTOR)["lock_cycles"] == 0
    with pytest.raises(loop_bench.LoopBenchError):
        loop_bench.lock_figures(*lock_segment(np.zeros(29)), DETECTOR)


@pytest.mark.parametrize("garble", ["short ref", "rows", "nan"])
def test_garbled_lock_segments_fail(garble):
    ref, errors = lock_segment(np.zeros(60))
    if garble == "short ref":
        ref = ref[:-1]
    elif garble == "rows":
        ref, errors = ref[None, :], errors[None, :]
    else:
        errors[20] = math.nan
    with pytest.raises((loop_bench.LoopBenchError, measure.MeasureError)):
        loop_bench.lock_figures(ref, errors, DETECTOR)


# In-lock moves

def test_in_lock_moves_known_answer():
    # The static segment kicks 0.2 mV and then drifts -0.05 mV over its second half
    moved, drift, up, down = loop_bench.in_lock_moves([0.4000, 0.4002, 0.4012, 0.3994], 0.40025)
    assert list(moved) == list(loop_bench.SEGMENTS)
    assert moved["static"] == pytest.approx(0.2e-3, rel=1e-6)
    assert moved["late"] == pytest.approx(1.0e-3, rel=1e-6)
    assert moved["early"] == pytest.approx(-1.8e-3, rel=1e-6)
    assert drift == pytest.approx(-0.1e-3, rel=1e-6)
    assert up == pytest.approx(1.1e-3, rel=1e-6)
    assert down == pytest.approx(1.7e-3, rel=1e-6)


def test_in_lock_moves_with_the_late_and_early_moves_swapped_and_a_rising_drift():
    moved, drift, up, down = loop_bench.in_lock_moves([0.4000, 0.4003, 0.3985, 0.4005], 0.40025)
    assert moved["late"] == pytest.approx(-1.8e-3, rel=1e-6)
    assert moved["early"] == pytest.approx(2.0e-3, rel=1e-6)
    assert drift == pytest.approx(0.1e-3, rel=1e-6)
    assert up == pytest.approx(-1.9e-3, rel=1e-6)
    assert down == pytest.approx(-1.9e-3, rel=1e-6)


@pytest.mark.parametrize("vi_at, middle", [([0.4, 0.4, 0.4], 0.4), ([0.4] * 5, 0.4), ([[0.4] * 4], 0.4),
                                           ([0.4, math.nan, 0.4, 0.4], 0.4), ([0.4, 0.4, math.inf, 0.4], 0.4),
                                           ([0.4] * 4, math.nan)])
def test_in_lock_moves_refuse_a_wrong_length_or_a_value_that_is_not_finite(vi_at, middle):
    with pytest.raises(loop_bench.LoopBenchError):
        loop_bench.in_lock_moves(vi_at, middle)


# Step length

FILTER = {"r_ohm": 1500.0, "ci_f": 33e-12, "g_p": 0.5, "g_i": 0.4}


def test_tail_cycles_known_answer():
    # R Ci gP / (gI alpha) = 877.66 ns, three of them 658.24 cycles
    cycles, constant = loop_bench.tail_cycles(dict(FILTER, alpha=0.0705), 12)
    assert constant == pytest.approx(1500 * 33e-12 * 0.5 / (0.4 * 0.0705), rel=1e-12)
    assert constant == pytest.approx(877.66e-9, rel=1e-5)
    assert cycles == 659


def test_tail_cycles_read_the_integral_ratio_at_the_code():
    # ii / ip at code 12 is 0.235 uA / (12 * 0.25 uA), alpha itself unused
    ii = [0.1e-6] * calibration.CODE_MAX
    ii[11] = 0.235e-6
    params = dict(FILTER, alpha=0.5, ip_unit_a=0.25e-6, ii_code_a=ii)
    cycles, constant = loop_bench.tail_cycles(params, 12)
    ratio = 0.235 / (12 * 0.25)
    assert constant == pytest.approx(1500 * 33e-12 * 0.5 / (0.4 * ratio), rel=1e-9)
    assert cycles == math.ceil(3 * constant / T)


# Calibration from the tuning table

VI = np.round(np.arange(0.30, 0.5501, 0.01), 3)
VPRE = {"vpre_lo": 0.35, "vpre_mid": 0.40, "vpre_hi": 0.45}


def ring_freq(band, vi, f0, narrow):
    """Band's frequency: f0 and 0.1 GHz a band at vpre_mid, 4 GHz/V, or 0.2 GHz/V in the narrow band."""
    kv = 0.2 * GHZ if band == narrow else 4 * GHZ
    return f0 + band * 0.1 * GHZ + kv * (vi - 0.40)


def tuning_params(f0, narrow=None):
    ring = {str(band): {"vi": list(VI), "freq_hz": [ring_freq(band, vi, f0, narrow) for vi in VI],
                        "vreg": list(0.25 + 0.5 * VI + 0.001 * band)} for band in range(16)}
    return dict(VPRE, f_ref=loop_bench.F_REF, g_i=0.5, ring=ring)


def hand_counts(window, band, vi, f0, narrow):
    return math.floor(window * ring_freq(band, vi, f0, narrow) / loop_bench.F_REF)


def test_sequencer_calibration_moves_off_a_narrow_band():
    # The search takes band 10, whose presets stop short of 4 GHz, and
    # gain calibration moves to band 11, where the loop locks at vi 0.38 V
    f0, narrow, n = 2.98 * GHZ, 10, 16
    cal = loop_bench.sequencer_calibration(tuning_params(f0, narrow), n)
    band, _ = calibration.band_search(
        lambda trial: hand_counts(calibration.SEARCH_WINDOW, trial, 0.40, f0, narrow), n)
    band, code, failure = calibration.gain_calibration(
        lambda trial: (hand_counts(calibration.GAIN_WINDOW, trial, 0.35, f0, narrow),
                       hand_counts(calibration.GAIN_WINDOW, trial, 0.45, f0, narrow)), band, n)
    counts = (hand_counts(calibration.GAIN_WINDOW, band, 0.35, f0, narrow),
              hand_counts(calibration.GAIN_WINDOW, band, 0.45, f0, narrow))
    assert (band, code, failure, counts) == (11, 24, calibration.FAIL_NONE, (496, 547))
    assert (cal.n, cal.band, cal.code, cal.counts) == (n, band, code, counts)
    assert cal.tap == calibration.preset_tap(n, *counts) == 11
    assert (cal.psel, cal.ptap) == calibration.preset_select(n, *counts) == (calibration.PSEL_MID, 11)
    assert cal.freq_lo == pytest.approx(3.88 * GHZ, rel=1e-12)
    assert cal.freq_hi == pytest.approx(4.28 * GHZ, rel=1e-12)
    assert cal.vi_tap == pytest.approx(0.35 + 3 * 0.1 / 8, abs=1e-12)
    assert cal.vreg_tap == pytest.approx(0.25 + 0.5 * cal.vi_tap + 0.011, abs=1e-9)
    assert cal.vi_lock == pytest.approx(0.38, abs=1e-6)
    assert cal.vreg_lock == pytest.approx(0.25 + 0.5 * 0.38 + 0.011, abs=1e-6)
    assert cal.kv == pytest.approx(4 * GHZ / 0.5, rel=1e-6)


@pytest.mark.parametrize("f0, n, where", [(3.0 * GHZ, 22, "above"), (4.0 * GHZ, 10, "below")])
def test_a_target_beyond_every_band_fails(f0, n, where):
    with pytest.raises(loop_bench.LoopBenchError, match=where):
        loop_bench.sequencer_calibration(tuning_params(f0), n)


def test_a_tap_beyond_the_tuning_points_fails():
    # Band 0 runs 4.05 GHz at vpre_lo, above the 4 GHz target, so the
    # sequencer takes a tap below vpre_lo; with the band's points from
    # vpre_lo up that tap lies outside them
    params = tuning_params(4.25 * GHZ)
    cal = loop_bench.sequencer_calibration(params, 16)
    assert cal.band == 0 and cal.tap < calibration.LO_TAP and cal.vi_tap < 0.35
    curve = params["ring"]["0"]
    keep = [index for index, vi in enumerate(curve["vi"]) if vi >= 0.35]
    params["ring"]["0"] = {key: [values[index] for index in keep] for key, values in curve.items()}
    with pytest.raises(loop_bench.LoopBenchError, match="tap at vi 0.3[0-9]+ V lies outside its tuning points"):
        loop_bench.sequencer_calibration(params, 16)


# Step figures

class StepRun:
    """Stands in for the step run's Corner: its work folder alone."""

    def __init__(self, folder):
        self.work = folder
        (folder / "steps").mkdir()


def step_models(cycles=60):
    times = np.arange(cycles) * T
    decay = np.exp(-np.arange(cycles) / 8)
    phase = loop_bench.StepModels("phase", 200 * PS, times, -200 * PS * decay, -190 * PS * decay, 200 * PS)
    freq_times = np.arange(cycles) * T / 1.005
    bump = 80 * PS * np.arange(cycles) / 8 * decay
    freq = loop_bench.StepModels("freq", 0.005, freq_times, bump, 0.9 * bump, float(np.max(bump)))
    return {"phase": phase, "freq": freq}


def test_step_figures_read_the_worse_model_over_the_cycles_run(tmp_path):
    models = step_models()
    phase = models["phase"].sampled[:40].copy()
    phase[2] += 30 * PS
    freq = models["freq"].sampled[:50].copy()
    found = {"phase": (models["phase"].times[:40], phase, 1 * PS),
             "freq": (models["freq"].times[:50], freq, 2 * PS)}
    figures = loop_bench.step_figures(StepRun(tmp_path), models, found, log=lambda text: None)
    assert figures["phase_step_cycles"] == 40 and figures["freq_step_cycles"] == 50
    # z-domain: 30 ps at cycle 2; L(s): 10 ps less model at cycle 0 plus 30 ps at cycle 2
    decay2 = math.exp(-2 / 8)
    assert figures["phase_step_err_zdomain_pct"] == pytest.approx(15.0)
    assert figures["phase_step_err_laplace_pct"] == pytest.approx((30 - 10 * decay2) / 2)
    assert figures["phase_step_err_pct"] == pytest.approx(15.0)
    assert figures["freq_step_err_zdomain_pct"] == pytest.approx(0.0)
    assert figures["freq_step_err_pct"] == pytest.approx(10.0)
    assert (tmp_path / "steps" / "phase.csv").read_text().count("\n") == 40


def test_step_figures_keep_to_the_models_length(tmp_path):
    models = step_models(30)
    found = {kind: (np.arange(45) * (T if kind == "phase" else T / 1.005),
                    np.concatenate((models[kind].sampled, np.full(15, 50 * PS))), 0.0)
             for kind in ("phase", "freq")}
    figures = loop_bench.step_figures(StepRun(tmp_path), models, found, log=lambda text: None)
    assert figures["phase_step_cycles"] == 30
    assert figures["phase_step_err_zdomain_pct"] == pytest.approx(0.0)


def test_step_figures_refuse_edges_off_the_plan(tmp_path):
    models = step_models()
    times = models["phase"].times[:40] + 3 * PS
    found = {"phase": (times, models["phase"].sampled[:40], 0.0),
             "freq": (models["freq"].times[:40], models["freq"].sampled[:40], 0.0)}
    with pytest.raises(loop_bench.LoopBenchError):
        loop_bench.step_figures(StepRun(tmp_path), models, found, log=lambda text: None)
