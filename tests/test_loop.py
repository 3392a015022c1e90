"""Loop model against closed forms"""

import copy
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import calibration, loop  # noqa: E402

F_REF = 250e6
BAND_STEP = 1.07
BAND0_HZ = 2.0e9
KV_VI = 10e9  # Hz per volt of vi


def tuning_params(kv_vi=KV_VI):
    """A ring with bands 7 % apart and a linear gain from vi, and the plan's loop."""
    vis = [0.30, 0.42, 0.45, 0.48, 0.55]
    ring = {}
    for band in range(16):
        centre = BAND0_HZ * BAND_STEP ** band
        ring[str(band)] = {"vi": vis, "vreg": [0.45 + 0.5 * (vi - 0.45) for vi in vis],
                           "freq_hz": [centre + kv_vi * (vi - 0.45) for vi in vis]}
    return {"corner": "test", "vdd": 0.7, "temp": 25.0, "f_ref": F_REF, "vcm": 0.45,
            "vpre_lo": 0.42, "vpre_mid": 0.45, "vpre_hi": 0.48, "ring": ring,
            "g_p": 0.5, "g_i": 0.5, "reg_pole_hz": 120e6, "ip_unit_a": 2e-6, "alpha": 1 / 32,
            "r_ohm": 1500.0, "cp_f": 4.4e-12, "ci_f": 3.4e-12, "div_delay_s": 20e-12,
            "vcm_z": {"freq_hz": [1e3, 1e10], "re_ohm": [0.0, 0.0], "im_ohm": [0.0, 0.0]},
            "seeds": [{"seed": 1, "ip_unit_a": 2e-6, "alpha": 1 / 32, "span_v": 0.06}]}


def second_order(ip, kv, n, g_p, g_i, r, ci, alpha):
    """Natural frequency and damping of the loop without Cp, regulator pole or delay."""
    wn = math.sqrt(ip * kv * g_i * alpha / (n * ci))
    zeta = ip * kv * g_p * r / n / (2 * wn)
    return wn, zeta


def test_bandwidth_and_margin_of_a_second_order_loop():
    ip, kv, n, g_p, g_i, r, ci, alpha = 32e-6, 20e9, 16, 0.5, 0.5, 1500.0, 3.4e-12, 1 / 32
    wn, zeta = second_order(ip, kv, n, g_p, g_i, r, ci, alpha)

    def response(f):
        return loop.loop_gain(f, ip, kv, n, g_p, g_i, r, 0.0, ci, alpha, 1e30, 0.0)

    # -3 dB of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
    a = 1 + 2 * zeta ** 2
    expected = wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    found = loop.bandwidth(response)
    assert found == pytest.approx(expected, rel=1e-4)

    # Crossover and margin of K (1 + s tz) / s^2
    wc = wn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    margin, crossover = loop.phase_margin(response)
    assert crossover == pytest.approx(wc / (2 * math.pi), rel=1e-4)
    assert margin == pytest.approx(math.degrees(math.atan(2 * zeta * wc / wn)), abs=0.01)

    # Twice the pump current moves the bandwidth by far more than the tolerance
    doubled = loop.bandwidth(lambda f: loop.loop_gain(f, 2 * ip, kv, n, g_p, g_i, r, 0.0, ci, alpha,
                                                      1e30, 0.0))
    assert doubled > 1.5 * found


def test_lags_lower_the_margin():
    args = (32e-6, 20e9, 16, 0.5, 0.5, 1500.0, 4.4e-12, 3.4e-12, 1 / 32)
    bare, _ = loop.phase_margin(lambda f: loop.loop_gain(f, *args[:6], 0.0, *args[7:], 1e30, 0.0))
    lagged, _ = loop.phase_margin(lambda f: loop.loop_gain(f, *args, 100e6, 2e-9))
    # Each lag takes phase; a sign error in any of them would add it
    assert lagged < bare - 10
    assert 0 < lagged < 90


def test_delay_alone_takes_its_phase():
    ip, kv, n = 32e-6, 20e9, 16

    def make(delay):
        return lambda f: loop.loop_gain(f, ip, kv, n, 0.5, 0.5, 1500.0, 0.0, 3.4e-12, 1 / 32, 1e30, delay)

    margin0, crossover = loop.phase_margin(make(0.0))
    margin1, _ = loop.phase_margin(make(2e-9))
    assert margin0 - margin1 == pytest.approx(360 * crossover * 2e-9, rel=1e-6)


def test_calibration_recentres_the_loop_gain():
    params = tuning_params()
    outcomes = loop.calibrate(params, 16)
    assert {outcome.band for outcome in outcomes} == {10}
    span = 32 * KV_VI * 0.06 / F_REF
    assert {outcome.code for outcome in outcomes} <= {math.floor(calibration.K0 * 16 / span + 0.5) + d
                                                      for d in (-1, 0, 1)}

    # Twice the ring's gain gives about half the code
    doubled = loop.calibrate(tuning_params(2 * KV_VI), 16)
    for single, double in zip(outcomes, doubled):
        assert double.code == pytest.approx(single.code / 2, abs=1)


def test_counts_take_both_roundings():
    # At N = 16, band 10 counts 32 * 3.934 GHz / 250 MHz = 503.6 at the low preset
    params = tuning_params()
    spans = set()
    for outcome in loop.calibrate(params, 16):
        spans.add(outcome.rounding)
    assert len(spans) == 4


def test_lock_point_and_kv():
    params = tuning_params()
    vi, kv = loop.lock_point(params, 16, 10)
    centre = BAND0_HZ * BAND_STEP ** 10
    assert vi == pytest.approx(0.45 + (4e9 - centre) / KV_VI, abs=1e-6)
    assert kv == pytest.approx(KV_VI / 0.5, rel=1e-6)
    with pytest.raises(loop.LoopError):
        loop.lock_point(params, 16, 3)


def test_calibrated_loop_lands_near_its_design():
    params = tuning_params()
    found = loop.points(params)
    low, high, margin = loop.worst(found)
    assert 4e6 < low.bandwidth <= high.bandwidth < 12e6
    assert margin.margin > 40


def test_worst_picks_either_order():
    base = loop.Point(16, None, 10, 16, 0, "x", 0.45, 20e9, 32e-6, 7e6, 60.0)
    narrow = base._replace(bandwidth=5e6, margin=50.0)
    wide = base._replace(bandwidth=9e6, margin=65.0)
    for order in ([base, narrow, wide], [wide, narrow, base], [narrow, wide, base]):
        low, high, margin = loop.worst(order)
        assert low is narrow and high is wide and margin is narrow
    with pytest.raises(loop.LoopError):
        loop.worst([])


def test_worst_seed_sets_the_figures_in_either_order():
    params = tuning_params()
    weak = {"seed": 1, "ip_unit_a": 1.4e-6, "alpha": 1 / 32, "span_v": 0.06}
    strong = {"seed": 2, "ip_unit_a": 2.6e-6, "alpha": 1 / 32, "span_v": 0.06}
    for order in ([weak, strong], [strong, weak]):
        params["seeds"] = order
        low, high, _ = loop.worst(loop.points(params, n_range=[16]))
        assert low.seed == 1 and high.seed == 2


def test_seed_span_moves_the_code():
    params = tuning_params()
    wide = dict(params["seeds"][0], span_v=0.09)
    nominal = loop.calibrate(params, 16)[0].code
    assert loop.calibrate(params, 16, wide)[0].code < nominal


@pytest.mark.parametrize("key", ["g_p", "r_ohm", "ci_f", "reg_pole_hz", "f_ref", "ip_unit_a", "alpha", "vcm_z"])
def test_missing_parameter_raises(key):
    params = tuning_params()
    del params[key]
    with pytest.raises(loop.LoopError):
        loop.points(params, n_range=[16])


@pytest.mark.parametrize("key, value", [("g_p", "half"), ("r_ohm", -1500.0), ("ci_f", float("nan")),
                                        ("vpre_lo", 0.5), ("seeds", []), ("ring", {})])
def test_garbled_parameter_raises(key, value):
    params = tuning_params()
    params[key] = value
    with pytest.raises(loop.LoopError):
        loop.points(params, n_range=[16])


def test_garbled_tuning_table_raises():
    params = tuning_params()
    params["ring"]["10"]["freq_hz"] = params["ring"]["10"]["freq_hz"][:-1]
    with pytest.raises(loop.LoopError):
        loop.points(params, n_range=[16])
    params = tuning_params()
    params["ring"]["10"]["vi"] = list(reversed(params["ring"]["10"]["vi"]))
    with pytest.raises(loop.LoopError):
        loop.points(params, n_range=[16])


def test_open_loop_for_the_noise_model():
    params = tuning_params()
    locked = loop.lock(params)
    response = locked["open_loop"]
    values = response(np.array([1e5, 1e6, 1e7]))
    assert values.shape == (3,)
    assert np.all(np.abs(np.diff(np.abs(values))) > 0)
    assert abs(values[0]) > 1 > abs(values[2])
    same = loop.open_loop(copy.deepcopy(params), 16, locked["code"])
    assert same(np.array([2e6]))[0] == pytest.approx(response(np.array([2e6]))[0])


def test_integral_ratio_follows_each_code():
    params = tuning_params()
    params["ip_code_a"] = [2e-6 * code for code in range(1, 32)]
    params["ii_code_a"] = [2e-6 * code / 32 for code in range(1, 32)]
    # A top bit of half weight in the proportional pump only: alpha doubles above code 15
    params["ip_code_a"] = [current - (16e-6 if code >= 16 else 0) for code, current in
                           zip(range(1, 32), params["ip_code_a"])]
    assert loop.integral_ratio(params, 15) == pytest.approx(1 / 32)
    assert loop.integral_ratio(params, 16) == pytest.approx(2 / 32)
    seed = {"seed": 1, "ip_unit_a": 2e-6, "alpha": 2 / 32, "span_v": 0.06}
    assert loop.integral_ratio(params, 15, seed) == pytest.approx(2 / 32)
    params["ii_code_a"] = params["ii_code_a"][:-1]
    with pytest.raises(loop.LoopError):
        loop.integral_ratio(params, 15)


def test_vcm_impedance_adds_to_r():
    params = tuning_params()
    bare = loop.open_loop(params, 16, 16, band=10)
    params["vcm_z"] = {"freq_hz": [1e3, 1e10], "re_ohm": [420.0, 420.0], "im_ohm": [0.0, 0.0]}
    loaded = loop.open_loop(params, 16, 16, band=10)
    params["r_ohm"] = 1920.0
    params["vcm_z"]["re_ohm"] = [0.0, 0.0]
    same = loop.open_loop(params, 16, 16, band=10)
    f = np.array([1e6, 5e6, 2e7])
    assert loaded(f) == pytest.approx(same(f))
    assert loop.bandwidth(loaded) > 1.15 * loop.bandwidth(bare)
    params["vcm_z"]["im_ohm"] = [0.0]
    with pytest.raises(loop.LoopError):
        loop.open_loop(params, 16, 16, band=10)


def test_frequency_fits_a_few_mv_beyond_the_table_and_no_further():
    params = tuning_params()
    params["ring"]["4"] = {key: values[1:4] for key, values in params["ring"]["4"].items()}
    centre = BAND0_HZ * BAND_STEP ** 4
    assert loop.frequency(params, 4, 0.416) == pytest.approx(centre + KV_VI * (0.416 - 0.45), rel=1e-9)
    with pytest.raises(loop.LoopError):
        loop.frequency(params, 4, 0.414)
    with pytest.raises(loop.LoopError):
        loop.frequency(params, 4, 0.486)
