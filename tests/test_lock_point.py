"""Loop figures judged again at their own lock points"""

import copy
import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop, zdomain  # noqa: E402

# Load the bench from its file, because benches/ on the path would put the
# bench's script in place of the model package
SPEC = importlib.util.spec_from_file_location("model_bench_lock", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def nominal_points():
    params = zdomain.plan_params()
    found = loop.points(params, with_seeds=False)
    return params, found


def test_judge_with_the_same_parameters_gives_the_same_point():
    params, found = nominal_points()
    point = found[0]
    again = loop.judge(params, point)
    assert again.bandwidth == pytest.approx(point.bandwidth, rel=1e-9)
    assert again.margin == pytest.approx(point.margin, rel=1e-9)
    assert (again.band, again.code, again.n) == (point.band, point.code, point.n)


def test_judge_follows_the_regulator_gain():
    params, found = nominal_points()
    point = found[0]
    # Twice gP doubles the proportional path's gain, so the crossover rises
    stronger = copy.deepcopy(params)
    stronger["g_p"] *= 2
    again = loop.judge(stronger, point)
    assert again.bandwidth > 1.5 * point.bandwidth
    # Half gI halves Kv as the table reads it, so vp's share of the loop doubles as well
    weaker = copy.deepcopy(params)
    weaker["g_i"] /= 2
    assert loop.judge(weaker, point).kv == pytest.approx(2 * point.kv, rel=1e-9)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_lock_point_figures_take_the_worse_round_in_both_orders(monkeypatch, scale):
    params, found = nominal_points()
    low, high, margin = loop.worst(found)
    calls = []

    def fake(setup, params_in, n, band, code, label):
        calls.append((n, band, code))
        local = copy.deepcopy(params_in)
        local["g_p"] *= scale
        vi, _ = loop.lock_point(params_in, n, band)
        return local, {"n": n, "band": band, "code": code, "vi_v": vi, "vreg_v": 0.45,
                       "g_p": local["g_p"], "g_i": local["g_i"], "reg_pole_hz": local["reg_pole_hz"],
                       "alpha": 0.03, "kv_hz_per_v": 18e9, "kv_table_hz_per_v": 17e9,
                       "kv_freq_hz": [3.1e9, 3.3e9], "kv_vreg_v": [0.445, 0.455]}

    monkeypatch.setattr(bench.model_params, "lock_point_params", fake)
    figures = bench.lock_point_figures(params, object(), low, high, margin)

    # A point shared by two cases is measured once
    assert len(calls) == len({(p.n, p.band, p.code) for p in (low, high, margin)})
    assert figures["bw_min_mid_mhz"] == pytest.approx(low.bandwidth / 1e6)
    assert figures["bw_min_mhz"] == min(figures["bw_min_mid_mhz"], figures["bw_min_lock_mhz"])
    assert figures["bw_max_mhz"] == max(figures["bw_max_mid_mhz"], figures["bw_max_lock_mhz"])
    assert figures["pm_min_deg"] == min(figures["pm_min_mid_deg"], figures["pm_min_lock_deg"])
    # Less gain lowers the bandwidth at the lock point, more gain raises it
    if scale < 1:
        assert figures["bw_min_lock_mhz"] < figures["bw_min_mid_mhz"]
        assert figures["bw_min_mhz"] == figures["bw_min_lock_mhz"]
        assert figures["bw_max_mhz"] == figures["bw_max_mid_mhz"]
    else:
        assert figures["bw_min_mhz"] == figures["bw_min_mid_mhz"]
        assert figures["bw_max_mhz"] == figures["bw_max_lock_mhz"]
    assert figures["pm_min_n"] == margin.n and figures["pm_min_band"] == margin.band
    # Each point names the source of its Kv
    assert figures["bw_min_kv_ghz_per_v"] == pytest.approx(18.0)
    assert figures["pm_min_kv_table_ghz_per_v"] == pytest.approx(17.0)


def test_kv_source_names_the_run_and_the_table():
    text = bench.kv_source({"band": 7, "kv_hz_per_v": 17.42e9, "kv_table_hz_per_v": 17.23e9,
                            "kv_freq_hz": [3.2071e9, 3.3812e9], "kv_vreg_v": [0.4448, 0.4548]})
    assert text == ("Kv 17.42 GHz/V from the ring alone in band 7, 3.2071 to 3.3812 GHz at vreg 0.4448 to "
                    "0.4548 V (tuning table 17.23 GHz/V)")


def test_judge_takes_kv_from_the_lock_curve():
    params, found = nominal_points()
    point = found[0]
    vi, kv = loop.lock_point(params, point.n, point.band)
    # A lock curve with 10 % more Kv raises the crossover and keeps the lock point
    local = copy.deepcopy(params)
    curve = local["ring"][str(point.band)]
    curve.setdefault("i_a", [2e-3] * len(curve["vi"]))
    local["ring"][str(point.band)] = bench.model_params.lock_curve(curve, vi, point.n * params["f_ref"], 0.45,
                                                                   1.1 * kv, params["g_i"])
    again = loop.judge(local, point)
    assert again.kv == pytest.approx(1.1 * kv, rel=1e-6)
    assert again.vi == pytest.approx(vi, abs=1e-6)
    assert again.bandwidth > point.bandwidth
