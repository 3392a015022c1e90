"""Kv at a lock point from the ring alone"""

import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop, params  # noqa: E402

STEP = 0.5e-12


def ring_waves(starts, tstop, levels, kv, centre_hz, centre_v, drift_per_s=0.0):
    """Time, ck and vreg of a ring whose frequency follows vreg with slope kv."""
    t = np.arange(0, tstop + STEP, STEP)
    vreg = np.full_like(t, levels[0])
    for start, level in zip(starts[1:], levels[1:]):
        vreg[t >= start] = level
    freq = centre_hz + kv * (vreg - centre_v) + drift_per_s * t
    ck = 0.35 + 0.35 * np.sin(2 * math.pi * np.cumsum(freq) * STEP)
    return t, ck, vreg


def data_at(kv, drift_per_s=0.0, centre_hz=3.25e9, centre_v=0.45):
    starts, tstop = params.kv_schedule(centre_hz)
    levels = [centre_v - params.KV_STEP, centre_v + params.KV_STEP, centre_v - params.KV_STEP]
    t, ck, vreg = ring_waves(starts, tstop, levels, kv, centre_hz, centre_v, drift_per_s)
    return {"time": t, "v(ck)": ck, "v(vreg)": vreg}, starts, tstop


def test_schedule_gives_each_level_its_cycles():
    starts, tstop = params.kv_schedule(3.0e9)
    window = (params.KV_CYCLES + 1) / 3.0e9
    assert starts[0] == 0.0
    assert starts[1] == pytest.approx(params.KV_LEAD + window)
    assert np.diff(starts + [tstop]).tolist()[1:] == pytest.approx([params.KV_WAIT + window] * 2)


@pytest.mark.parametrize("freq", [0.0, -1e9, math.nan])
def test_schedule_refuses_no_frequency(freq):
    with pytest.raises(params.ParamsError):
        params.kv_schedule(freq)


def test_slope_of_a_known_ring():
    print("Kv of a ring at 20 GHz/V, read from its waveforms")
    data, starts, tstop = data_at(20e9)
    readings = params.kv_points(data, starts, tstop, 0.7, "test", 2e-12)
    result = params.kv_slope(readings, 3.25e9, "test")
    assert result["kv_hz_per_v"] == pytest.approx(20e9, rel=0.01)
    assert result["vreg_v"] == pytest.approx([0.445, 0.455])
    assert result["freq_hz"] == pytest.approx([3.15e9, 3.35e9], rel=1e-3)
    assert abs(result["drift"]) < 0.01


def test_slope_takes_out_a_steady_drift():
    # 0.2 MHz a ns moves the readings below by about 2 % of the step's change, and their mean takes it out
    data, starts, tstop = data_at(20e9, drift_per_s=2e14)
    result = params.kv_slope(params.kv_points(data, starts, tstop, 0.7, "test", 2e-12), 3.25e9, "test")
    assert result["kv_hz_per_v"] == pytest.approx(20e9, rel=0.01)


def test_slope_refuses_a_falling_frequency():
    data, starts, tstop = data_at(-20e9)
    with pytest.raises(params.ParamsError, match="does not rise"):
        params.kv_slope(params.kv_points(data, starts, tstop, 0.7, "test", 2e-12), 3.25e9, "test")


def test_slope_refuses_a_band_that_drifts():
    data, starts, tstop = data_at(20e9, drift_per_s=2e16)
    with pytest.raises(params.ParamsError, match="moved"):
        params.kv_slope(params.kv_points(data, starts, tstop, 0.7, "test", 2e-12), 3.25e9, "test")


def test_slope_refuses_a_ring_far_from_the_lock_frequency():
    data, starts, tstop = data_at(20e9)
    with pytest.raises(params.ParamsError, match="not near"):
        params.kv_slope(params.kv_points(data, starts, tstop, 0.7, "test", 2e-12), 4.0e9, "test")


@pytest.mark.parametrize("readings", [
    [(3.15e9, 0.445), (3.35e9, 0.455)],
    [(3.15e9, 0.445), (3.35e9, 0.455), (math.nan, 0.445)],
    [(3.15e9, 0.445), (3.35e9, 0.455), (3.15e9, 0.455)],
    [(3.35e9, 0.455), (3.15e9, 0.445), (3.35e9, 0.455)],
    [(3.15e9, 0.445), (0.0, 0.455), (3.15e9, 0.445)],
    "garbled",
    None,
])
def test_slope_refuses_garbled_readings(readings):
    with pytest.raises(params.ParamsError):
        params.kv_slope(readings, 3.25e9, "test")


def test_points_refuse_a_ring_that_stopped():
    data, starts, tstop = data_at(20e9)
    data["v(ck)"] = np.where(data["time"] > starts[1], 0.0, data["v(ck)"])
    with pytest.raises(params.ParamsError, match="rising edges"):
        params.kv_points(data, starts, tstop, 0.7, "test", 2e-12)


def test_bench_steps_vreg_and_holds_the_band():
    starts, _ = params.kv_schedule(3.0e9)
    deck = params.kv_bench(5, [0.445, 0.455, 0.445], starts, params.osc.RING)
    source = re.search(r"^vvreg vreg 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    values = [float(value) for value in source[1::2]]
    assert values == [0.445, 0.445, 0.455, 0.455, 0.445]
    assert float(source[2]) == pytest.approx(starts[1])
    # Band 5 holds bits 0 and 2 high
    levels = dict(re.findall(r"^vband(\d) band\d_src 0 pwl\(0 (\S+)\)$", deck, re.M))
    assert levels == {"0": "{vdd}", "1": "0", "2": "{vdd}", "3": "0"}
    assert "xbias" not in deck and "xreg" not in deck


class KvSetup:
    """Stands in for a corner's runs: a ring whose frequency follows the deck's vreg."""

    def __init__(self, folder, kv):
        self.folder = folder
        self.work = folder
        self.kv = kv
        self.vdd = 0.7
        self.netlist = (ROOT / "cells" / "ring.sp").read_text()

    def run(self, label, body, expect=()):
        if label.endswith("/op"):
            return "vreg = 4.450000e-01\nvdd = 7.000000e-01\n", self.folder
        source = re.search(r"^vvreg vreg 0 pwl\((.*)\)$", body, re.M).group(1).split()
        times, values = [float(value) for value in source[::2]], [float(value) for value in source[1::2]]
        tstop = float(re.search(r"^\.tran \S+ (\S+)", body, re.M).group(1))
        starts = [0.0] + times[1::2]
        levels = values[::2]
        t, ck, vreg = ring_waves(starts, tstop, levels, self.kv, 3.25e9, 0.45)
        folder = self.folder / label
        folder.mkdir(parents=True)
        rows = ["time v(ck) v(vreg)"] + [f"{a:.15e} {b:.6e} {c:.6e}" for a, b, c in zip(t, ck, vreg)]
        (folder / "waves.dat").write_text("\n".join(rows) + "\n")
        return "", folder


def test_run_reads_the_slope_of_its_own_deck(tmp_path):
    print("Kv run on a stand-in ring at 18 GHz/V")
    result = params.kv_run(KvSetup(tmp_path, 18e9), 7, 0.45, 3.25e9, "kv")
    assert result["kv_hz_per_v"] == pytest.approx(18e9, rel=0.01)


def test_run_fails_on_garbled_waves(tmp_path):
    setup = KvSetup(tmp_path, 18e9)
    original = setup.run

    def garble(label, body, expect=()):
        log, folder = original(label, body, expect)
        if not label.endswith("/op"):
            path = folder / "waves.dat"
            lines = path.read_text().splitlines()
            lines[len(lines) // 2] = "1e-9 nan 0.45"
            path.write_text("\n".join(lines) + "\n")
        return log, folder

    setup.run = garble
    with pytest.raises(params.waves.WaveError):
        params.kv_run(setup, 7, 0.45, 3.25e9, "kv")


def lock_params(kv_table=17e9):
    """A band whose table runs at 3.25 GHz at vi 0.45 V with slope kv_table times gI."""
    vi = [0.42, 0.45, 0.48]
    return {"f_ref": 250e6, "g_i": 0.5,
            "ring": {"7": {"vi": vi, "vreg": [0.435, 0.45, 0.465],
                           "freq_hz": [3.25e9 + kv_table * 0.5 * (x - 0.45) for x in vi],
                           "i_a": [1.9e-3, 2.0e-3, 2.1e-3]}}}


def test_lock_curve_gives_the_loop_the_measured_kv():
    print("The loop model reads Kv and the lock point from the curve through the lock point")
    values = lock_params()
    vi_lock, kv_table = loop.lock_point(values, 13, 7)
    assert kv_table == pytest.approx(17e9, rel=1e-6)
    values["g_i"] = 0.47
    values["ring"]["7"] = params.lock_curve(values["ring"]["7"], vi_lock, 13 * 250e6, 0.45, 19.5e9, 0.47)
    vi_again, kv = loop.lock_point(values, 13, 7)
    assert vi_again == pytest.approx(vi_lock, abs=1e-6)
    assert kv == pytest.approx(19.5e9, rel=1e-6)
    assert values["ring"]["7"]["i_a"][1] == pytest.approx(2.0e-3)


@pytest.mark.parametrize("kv, g_i", [(0.0, 0.5), (-19e9, 0.5), (19e9, 0.0)])
def test_lock_curve_refuses_no_slope(kv, g_i):
    with pytest.raises(params.ParamsError):
        params.lock_curve(lock_params()["ring"]["7"], 0.45, 3.25e9, 0.45, kv, g_i)
