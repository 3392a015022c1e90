"""Tap settling from vpre_lo: the measurement and its use in the z-domain model"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import calibration, params, zdomain  # noqa: E402

TAU = 30e-9


def settling(taps=(0, 15), tau=TAU, span=params.TAP_SPAN):
    times = [float(t) for t in np.arange(0.0, span + 0.5e-9, 1e-9)]
    return {"t_s": times, "step_v": {str(tap): -0.05 for tap in taps} | {"8": 0.0},
            "residual": {str(tap): [math.exp(-t / tau) for t in times] for tap in taps}}


# Residual lookup

def test_residual_interpolates_between_samples():
    table = {"t_s": [0.0, 10e-9, 20e-9], "residual": {"3": [1.0, 0.5, 0.1]}, "step_v": {"3": 0.05}}
    assert zdomain.tap_residual(table, 3, 0.0) == 1.0
    assert zdomain.tap_residual(table, 3, 5e-9) == pytest.approx(0.75)
    assert zdomain.tap_residual(table, 3, 15e-9) == pytest.approx(0.3)
    assert zdomain.tap_residual(table, 3, -1e-9) == 1.0


def test_residual_decays_past_the_samples_only_with_a_time_constant():
    table = {"t_s": [0.0, 10e-9], "residual": {"3": [1.0, 0.4]}, "step_v": {"3": 0.05}}
    assert zdomain.tap_residual(table, 3, 30e-9, 20e-9) == pytest.approx(0.4 * math.exp(-1))
    with pytest.raises(ValueError):
        zdomain.tap_residual(table, 3, 30e-9)


def test_residual_of_an_unmeasured_or_garbled_tap_fails():
    table = {"t_s": [0.0, 10e-9], "residual": {"3": [1.0]}, "step_v": {"3": 0.05}}
    with pytest.raises(KeyError):
        zdomain.tap_residual(table, 4, 5e-9)
    with pytest.raises(ValueError):
        zdomain.tap_residual(table, 3, 5e-9)


# Loop model

def stepped(loop, psel, ptap, wait_s):
    """vi wait_s after the select moves from vpre_lo to psel and ptap."""
    loop.set_controls(psel=0, ptap=calibration.MID_TAP, preset=1)
    loop.advance(loop.t + 2e-6)
    loop.set_controls(psel=psel, ptap=ptap)
    start, target = loop.vi, loop.preset_voltage()
    loop.advance(loop.t + wait_s)
    return start, target, loop.vi


def measured_params(table):
    return dict(zdomain.plan_params("tt"), tap_settling=table)


@pytest.mark.parametrize("psel, ptap", [(1, 0), (2, calibration.MID_TAP)])
def test_loop_follows_the_measured_settling(psel, ptap):
    tap = calibration.TAP_COUNT if psel == 2 else ptap
    loop = zdomain.Loop(measured_params(settling(taps=(tap,))))
    start, target, vi = stepped(loop, psel, ptap, 60e-9)
    share = (target - vi) / (target - start)
    print(f"tap {tap}: {start:.4f} to {target:.4f} V, {share:.4f} to go after 60 ns")
    assert share == pytest.approx(math.exp(-2), rel=1e-3)


def test_a_slower_measurement_leaves_more_to_go():
    fast = zdomain.Loop(measured_params(settling(tau=TAU)))
    slow = zdomain.Loop(measured_params(settling(tau=2 * TAU)))
    errors = []
    for loop in (fast, slow):
        _, target, vi = stepped(loop, 1, 0, 128e-9)
        errors.append(abs(target - vi))
    assert errors[1] > 5 * errors[0]


def test_other_steps_keep_the_preset_resistance():
    loop = zdomain.Loop(measured_params(settling()))
    loop.set_controls(psel=2, preset=1)
    loop.advance(loop.t + 2e-6)
    loop.set_controls(psel=0)
    start, target = loop.vi, loop.preset_voltage()
    loop.advance(loop.t + 50e-9)
    share = (target - loop.vi) / (target - start)
    assert share == pytest.approx(math.exp(-50e-9 / loop.tau_preset), rel=1e-6)


def test_tap_eight_keeps_the_preset_resistance():
    loop = zdomain.Loop(measured_params(settling()))
    stepped(loop, 1, calibration.LO_TAP, 10e-9)
    assert loop.tap_step is None


def test_an_unmeasured_tap_fails():
    loop = zdomain.Loop(measured_params(settling(taps=(15,))))
    with pytest.raises(ValueError, match="tap 3"):
        stepped(loop, 1, 3, 10e-9)


def test_measured_parameters_without_settling_fail():
    loop = zdomain.Loop(zdomain.plan_params("ff"))
    with pytest.raises(ValueError, match="no tap"):
        stepped(loop, 1, 0, 10e-9)


def test_plan_parameters_keep_the_preset_resistance():
    loop = zdomain.Loop(zdomain.plan_params())
    start, target, vi = stepped(loop, 1, 0, 50e-9)
    assert (target - vi) / (target - start) == pytest.approx(math.exp(-50e-9 / loop.tau_preset), rel=1e-6)


# Measurement deck and reading

def test_deck_selects_each_tap_from_vpre_lo():
    deck, probes, stop = params.tap_settling_deck([0, 8, 12, 15, 16])
    stages = {line.split()[0]: line.split()[1:7] for line in deck.splitlines() if line.endswith("tapstage")}
    print(stages)
    assert stages["x0"] == ["rise", "zero", "zero", "zero", "fall", "fall"]
    assert stages["x8"] == ["rise", "zero", "zero", "zero", "fall", "one"]
    assert stages["x12"] == ["rise", "zero", "zero", "zero", "one", "one"]
    assert stages["x15"] == ["rise", "zero", "rise", "rise", "one", "one"]
    assert stages["x16"] == ["zero", "rise", "zero", "zero", "one", "one"]
    assert probes == ["v(vi0)", "v(vi8)", "v(vi12)", "v(vi15)", "v(vi16)"]
    assert stop > params.TAP_LEAD + params.TAP_SPAN


class FakeSetup:
    def __init__(self, folder, rows):
        self.folder = folder
        self.rows = rows
        self.netlist = ""

    def run(self, name, body, expect=()):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        if self.rows is not None:
            (folder / "taps.dat").write_text(self.rows)
        return "", folder


def waves(stop, taps, tau=TAU, cut=None):
    """vi at 0.39 V stepping at TAP_LEAD to 0.33 V for tap 0 and 0.43 V for tap 15, tap 8 flat."""
    target = {0: 0.33, 8: 0.39, 15: 0.43}
    lines = ["time " + " ".join(f"v(vi{tap})" for tap in taps)]
    for t in np.arange(0.0, stop + 0.25e-9, 0.5e-9):
        if cut is not None and t > cut:
            break
        since = max(t - params.TAP_LEAD, 0.0)
        values = [target[tap] + (0.39 - target[tap]) * math.exp(-since / tau) for tap in taps]
        lines.append(f"{t:.6e} " + " ".join(f"{value:.9f}" for value in values))
    return "\n".join(lines) + "\n"


def test_settling_reads_the_residual_of_each_step(tmp_path):
    _, _, stop = params.tap_settling_deck([0, 8, 15])
    result = params.tap_settling(FakeSetup(tmp_path, waves(stop, [0, 8, 15])), [0, 8, 15])
    at = result["t_s"].index(pytest.approx(60e-9))
    print(f"residual at 60 ns: tap 0 {result['residual']['0'][at]:.4f}, tap 15 {result['residual']['15'][at]:.4f}")
    assert result["step_v"]["0"] == pytest.approx(-0.06, abs=1e-4)
    assert result["step_v"]["15"] == pytest.approx(0.04, abs=1e-4)
    assert result["residual"]["0"][at] == pytest.approx(math.exp(-2), abs=0.01)
    assert result["residual"]["15"][at] == pytest.approx(math.exp(-2), abs=0.01)
    assert "8" in result["step_v"] and "8" not in result["residual"]


def test_settling_of_a_short_or_missing_run_fails(tmp_path):
    _, _, stop = params.tap_settling_deck([0])
    with pytest.raises(params.ParamsError):
        params.tap_settling(FakeSetup(tmp_path / "short", waves(stop, [0], cut=stop / 2)), [0])
    with pytest.raises(params.ParamsError):
        params.tap_settling(FakeSetup(tmp_path / "garbled", "time v(vi0)\n0 0.39\n1e-9 nan\n"), [0])
    with pytest.raises(FileNotFoundError):
        params.tap_settling(FakeSetup(tmp_path / "none", None), [0])
