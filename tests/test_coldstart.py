"""Cold start at the seeds"""

import copy
import importlib.util
import pathlib
import sys
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop, zdomain  # noqa: E402

# Load the bench from its file, because benches/ on the path would put the
# bench's script in place of the model package
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

ALPHA = 1 / 32
UNIT = 2e-6
SPAN = 0.06


def tabled_params():
    """The plan's loop with code tables that bow away from code * ip_unit."""
    params = zdomain.plan_params()
    params["ip_code_a"] = [code * UNIT * (1 + 0.01 * code) for code in range(1, 32)]
    params["ii_code_a"] = [1e-6 + (code - 1) * 1e-8 for code in range(1, 32)]
    return params


def seed(number, ip_unit_a=UNIT, alpha=ALPHA, span_v=SPAN):
    return {"seed": number, "ip_unit_a": ip_unit_a, "alpha": alpha, "span_v": span_v}


def pulse_loop(params, seed=None, code=16):
    """A loop with UP alone on, out of preset."""
    model = zdomain.Loop(params, seed=seed)
    model.set_controls(code=code, preset=0, pfdrst=0)
    model.up, model.dn = True, False
    return model


# Pump currents

def test_code_table_gives_the_current_at_the_code():
    print("pump currents from the code tables at code 16")
    model = pulse_loop(tabled_params())
    proportional, integral = model.pump_currents()

    # 16 * 2 uA * 1.16, and 1 uA + 15 * 10 nA
    assert proportional == pytest.approx(37.12e-6, rel=1e-9)
    assert integral == pytest.approx(1.15e-6, rel=1e-9)


def test_plan_params_fall_back_to_the_unit_current():
    print("pump currents without code tables")
    model = pulse_loop(zdomain.plan_params(), code=12)
    proportional, integral = model.pump_currents()
    assert proportional == pytest.approx(24e-6, rel=1e-9)
    assert integral == pytest.approx(24e-6 / 32, rel=1e-9)


def test_seed_scales_the_pumps_and_the_charge_on_ci():
    print("a seed of twice the alpha and 1.5 times the unit current")
    params = tabled_params()
    nominal = pulse_loop(params)
    scaled = pulse_loop(params, seed(7, ip_unit_a=1.5 * UNIT, alpha=2 * ALPHA))
    assert scaled.pump_currents()[0] == pytest.approx(1.5 * 37.12e-6, rel=1e-9)
    assert scaled.pump_currents()[1] == pytest.approx(3 * 1.15e-6, rel=1e-9)

    # 1 ns of UP alone charges Ci by the integral current
    for model, current in ((nominal, 1.15e-6), (scaled, 3.45e-6)):
        vi = model.vi
        model.advance(model.t + 1e-9)
        assert model.vi - vi == pytest.approx(current * 1e-9 / params["ci_f"], rel=1e-6)


def test_seed_places_its_presets_about_vpre_mid():
    print("a seed's preset span")
    params = zdomain.plan_params()
    low, mid, high = (params[key] for key in ("vpre_lo", "vpre_mid", "vpre_hi"))
    model = zdomain.Loop(params, seed=seed(3, span_v=2 * (high - low)))
    assert model.presets == pytest.approx([mid - 2 * (mid - low), mid, mid + 2 * (high - mid)])


@pytest.mark.parametrize("key, table", [
    ("ip_code_a", [2e-6] * 30),
    ("ip_code_a", [2e-6] * 30 + [-1e-6]),
    ("ii_code_a", "garbled"),
])
def test_garbled_code_table_fails(key, table):
    print(f"garbled {key}")
    params = tabled_params()
    params[key] = table
    with pytest.raises(ValueError):
        zdomain.Loop(params)


def test_unmeasured_code_fails_only_when_read():
    print("a table measured at codes 15 to 17 alone")
    params = tabled_params()
    for key in ("ip_code_a", "ii_code_a"):
        params[key] = [value if code in (15, 16, 17) else float("nan")
                       for code, value in enumerate(params[key], start=1)]
    assert pulse_loop(params).pump_currents()[0] == pytest.approx(37.12e-6, rel=1e-9)
    with pytest.raises(ValueError):
        pulse_loop(params, code=12).pump_currents()


def test_one_code_table_alone_fails():
    print("ip_code_a without ii_code_a")
    params = tabled_params()
    del params["ii_code_a"]
    with pytest.raises(ValueError):
        zdomain.Loop(params)


def test_garbled_seed_fails():
    print("a seed without alpha")
    with pytest.raises(ValueError):
        zdomain.Loop(zdomain.plan_params(), seed={"ip_unit_a": UNIT, "span_v": SPAN})


# Choice of seeds

def seed_list():
    """Seed 1 has the least alpha and the greatest span, so it is chosen once for both."""
    return [
        seed(1, ip_unit_a=2.0e-6, alpha=0.010, span_v=0.080),
        seed(2, ip_unit_a=1.8e-6, alpha=0.030, span_v=0.060),
        seed(3, ip_unit_a=2.2e-6, alpha=0.031, span_v=0.050),
        seed(4, ip_unit_a=2.1e-6, alpha=0.060, span_v=0.055),
        seed(5, ip_unit_a=1.9e-6, alpha=0.032, span_v=0.040),
        seed(6, ip_unit_a=2.0e-6, alpha=0.033, span_v=0.061),
    ]


EXPECTED = {
    1: "least alpha, greatest preset span",
    2: "least Ip unit",
    3: "greatest Ip unit",
    4: "greatest alpha",
    5: "least preset span",
}


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_six_seeds_chosen_once_each(order):
    print(f"seed choice, list {order}")
    entries = seed_list()
    if order == "reversed":
        entries.reverse()
    chosen = bench.coldstart_seeds({"seeds": entries})
    assert {entry["seed"]: reasons for entry, reasons in chosen} == EXPECTED


@pytest.mark.parametrize("change", ["missing", "empty", "not a list", "no alpha", "text span", "zero unit"])
def test_missing_or_garbled_seed_list_fails(change):
    print(f"seed list {change}")
    params = {"seeds": seed_list()}
    if change == "missing":
        del params["seeds"]
    elif change == "empty":
        params["seeds"] = []
    elif change == "not a list":
        params["seeds"] = "seeds"
    elif change == "no alpha":
        del params["seeds"][2]["alpha"]
    elif change == "text span":
        params["seeds"][4]["span_v"] = "0.05"
    else:
        params["seeds"][0]["ip_unit_a"] = 0.0
    with pytest.raises(loop.LoopError):
        bench.coldstart_seeds(params)


# Worst case and failures

def bench_params():
    return {"seeds": seed_list(), "alpha": ALPHA, "ip_unit_a": UNIT, "vpre_lo": 0.42, "vpre_hi": 0.48}


def fake_runner(times):
    """A runner whose cold start at (N, seed number) takes times[...] us, None for a failure."""

    def run_coldstart(params, n, work, seed=None):
        key = (n, None if seed is None else seed["seed"])
        time_us = times.get(key, 1.0)
        if time_us is None:
            return {"lock_us": None, "failure": "calibration failed with code 4", "fail": 4,
                    "watchdog_us": 6.0, "band": 2, "code": 9}
        return {"lock_us": time_us, "fail": 0, "watchdog_us": 6.0, "band": 3, "code": 15}

    return types.SimpleNamespace(run_coldstart=run_coldstart)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_case_over_n_and_seeds(order, monkeypatch, tmp_path):
    print(f"worst cold start, cases {order}")
    params = bench_params()
    times = {(10, None): 2.2, (14, 4): 2.9, (18, None): 1.6} if order == "forward" else \
        {(18, None): 2.2, (11, 4): 2.9, (10, None): 1.6}
    monkeypatch.setitem(sys.modules, "tb.runner", fake_runner(times))
    figures = bench.coldstart_figures(params, tmp_path, workers=2)
    assert figures == {"coldstart_max_us": 2.9, "coldstart_nominal_max_us": 2.2}


def test_failed_start_fails_the_row(monkeypatch, tmp_path):
    print("a cold start that ends in a failure code")
    monkeypatch.setitem(sys.modules, "tb.runner", fake_runner({(12, 1): None}))
    figures = bench.coldstart_figures(bench_params(), tmp_path, workers=2)
    assert figures["coldstart_max_us"] == 6.0
    assert figures["coldstart_nominal_max_us"] == 1.0
    assert bench.coldstart_time_us({"failure": "no lock", "lock_us": None, "watchdog_us": 6.0}) > 3
