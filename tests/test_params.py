"""Measurement code of the loop model's parameters"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import loop, params, zdomain  # noqa: E402

FILTER = """* Loop filter
.subckt lpf vp vx vi vcm hold preset psel0 psel1 vpre_lo vpre_mid vpre_hi vdd vss
R1 vp vcm {1.5k*rscale} ; comment
Cp vp vss {4.4p*cscale}
Ci vi vss {3.4p*cscale}
Nsn vx holdb vi vss nmos_lvt nfin=1 l=21n
C_vp vp 0 {cwire}
C_vi vi 0 {cwire}
.ends
.subckt other a b
R9 vp vcm 1k
.ends
"""


def test_filter_elements_scale_with_the_corner():
    r, cp, ci = params.filter_elements(FILTER, 1.2, 0.8)
    assert r == pytest.approx(1800.0)
    assert cp == pytest.approx(3.52e-12)
    assert ci == pytest.approx(2.72e-12)


def test_filter_elements_add_parallel_capacitors():
    netlist = FILTER.replace("Ci vi vss {3.4p*cscale}", "Ci vi vss {3.4p*cscale}\nCi2 vss vi 1p")
    assert params.filter_elements(netlist, 1.0, 1.0)[2] == pytest.approx(4.4e-12)


@pytest.mark.parametrize("change", [
    ("R1 vp vcm {1.5k*rscale} ; comment", ""),
    ("R1 vp vcm {1.5k*rscale} ; comment", "R1 vp vcm {1.5k*rscale}\nR2 vp vcm 3k"),
    ("Cp vp vss {4.4p*cscale}", ""),
    ("Ci vi vss {3.4p*cscale}", "Ci vi vss {3.4p*kscale}"),
    ("{1.5k*rscale}", "{r1*rscale}"),
    (".subckt lpf", ".subckt lpf2"),
])
def test_filter_elements_refuse_what_they_cannot_read(change):
    with pytest.raises(params.ParamsError):
        params.filter_elements(FILTER.replace(*change), 1.0, 1.0)


@pytest.mark.parametrize("text, value", [("3k", 3e3), ("1.8meg", 1.8e6), ("2.2p", 2.2e-12), ("45", 45.0),
                                         ("1e-15", 1e-15), ("0.5PF", 0.5e-12), ("10u", 10e-6)])
def test_spice_numbers(text, value):
    assert params.spice_number(text) == pytest.approx(value)


def test_header_values():
    header = ".include x.pm\n.temp 125\n.param vdd=0.665\n.param rscale=1.2\n"
    assert params.header_value(header, "rscale") == pytest.approx(1.2)
    with pytest.raises(params.ParamsError):
        params.header_value(header, "cscale")


def test_pump_currents_take_the_mean_of_up_and_down():
    values = {"p_up_16": 34e-6, "p_dn_16": -30e-6, "i_up_16": 1.1e-6, "i_dn_16": -0.9e-6}
    prop, integral = params.pump_currents(values, [16])
    assert prop[16] == pytest.approx(32e-6)
    assert integral[16] == pytest.approx(1.0e-6)


def test_pump_currents_refuse_a_swapped_sign():
    values = {"p_up_16": -34e-6, "p_dn_16": 30e-6, "i_up_16": 1.1e-6, "i_dn_16": -0.9e-6}
    with pytest.raises(params.ParamsError):
        params.pump_currents(values, [16])


def test_read_values_fail_on_a_missing_name():
    log = "v(vcm) = 4.5e-01\np_up_16 = 3.4e-05\n"
    assert params.read_values(log, ["v(vcm)"])["v(vcm)"] == pytest.approx(0.45)
    with pytest.raises(params.ParamsError):
        params.read_values(log, ["v(vcm)", "p_dn_16"])


@pytest.mark.parametrize("pole", [30e6, 120e6])
def test_pole_of_a_single_pole_response(pole):
    freq = np.logspace(5, 10, 501)
    response = 0.5 / (1 + 1j * freq / pole)
    assert params.pole_frequency(freq, response) == pytest.approx(pole, rel=0.01)


def test_pole_outside_the_sweep_fails():
    freq = np.logspace(5, 7, 101)
    with pytest.raises(params.ParamsError):
        params.pole_frequency(freq, 1 / (1 + 1j * freq / 1e9))


def test_band_points_read_frequency_and_current():
    bands = [3, 7]
    starts, tstop = params.schedule(bands, 0.45)
    t = np.arange(0, tstop, 0.5e-12)
    freq = np.where(t < starts[1], 2.5e9, 3.2e9)
    phase = np.cumsum(freq) * 0.5e-12
    ck = 0.35 + 0.35 * np.sin(2 * math.pi * phase)
    vreg = np.full_like(t, 0.45)
    data = {"time": t, "v(ck)": ck, "v(vreg)": vreg, "v(vreg_out)": vreg + 2e-3 * params.osc.METER_OHMS,
            "v(vi)": np.full_like(t, 0.42)}
    points = params.band_points(data, bands, starts, tstop, 0.7, "test", 2e-12)
    assert points[3]["freq_hz"] == pytest.approx(2.5e9, rel=1e-3)
    assert points[7]["freq_hz"] == pytest.approx(3.2e9, rel=1e-3)
    assert points[7]["i_a"] == pytest.approx(2e-3, rel=1e-6)
    assert points[3]["vi"] == pytest.approx(0.42)


def test_schedule_waits_longer_after_a_step_that_connects_loads():
    bands = [7, 8, 9]
    starts, tstop = params.schedule(bands, 0.45)
    dwells = np.diff(starts + [tstop])
    expected = [params.SETTLE + params.osc.LOAD_SETTLE * load + params.CYCLES / params.floor_hz(0.45, band)
                for band, load in zip(bands, (0.0, 418.0, 0.0))]
    assert starts[0] + params.SETTLE == pytest.approx(params.LEAD)
    assert dwells == pytest.approx(expected)


def test_band_points_open_each_window_after_its_own_wait():
    bands = [7, 8]
    starts, tstop = params.schedule(bands, 0.45)
    opening = starts[1] + params.osc.settle(7, 8, params.SETTLE)
    t = np.arange(0, tstop, 0.5e-12)
    # Band 8 runs 5 % fast until its window opens
    freq = np.where(t < starts[1], 2.5e9, np.where(t < opening, 3.2e9 * 1.05, 3.2e9))
    ck = 0.35 + 0.35 * np.sin(2 * math.pi * np.cumsum(freq) * 0.5e-12)
    flat = np.full_like(t, 0.45)
    data = {"time": t, "v(ck)": ck, "v(vreg)": flat, "v(vreg_out)": flat, "v(vi)": flat}
    points = params.band_points(data, bands, starts, tstop, 0.7, "test", 2e-12)
    assert points[8]["freq_hz"] == pytest.approx(3.2e9, rel=1e-3)


def test_band_points_refuse_a_drifting_band():
    bands = [3]
    starts, tstop = params.schedule(bands, 0.45)
    t = np.arange(0, tstop, 0.5e-12)
    freq = 2.5e9 * (1 + 0.05 * t / tstop)
    ck = 0.35 + 0.35 * np.sin(2 * math.pi * np.cumsum(freq) * 0.5e-12)
    data = {"time": t, "v(ck)": ck, "v(vreg)": ck * 0 + 0.45, "v(vreg_out)": ck * 0 + 0.45,
            "v(vi)": ck * 0 + 0.45}
    with pytest.raises(params.ParamsError):
        params.band_points(data, bands, starts, tstop, 0.7, "test", 2e-12)


def test_mismatch_touches_only_the_named_cells():
    netlist = ".subckt bias a\nN1 a a 0 0 nmos_lvt nfin=4 l=42n\n.ends\n" \
              ".subckt ring b\nN2 b b 0 0 nmos_lvt nfin=4 l=42n\n.ends\n"
    first = params.with_mismatch(netlist, ["bias"], 7)
    assert first == params.with_mismatch(netlist, ["bias"], 7)
    assert first != params.with_mismatch(netlist, ["bias"], 8)
    assert "delvtrand" in first.split(".subckt ring")[0]
    assert "delvtrand" not in first.split(".subckt ring")[1]
    with pytest.raises(params.ParamsError):
        params.with_mismatch(netlist, ["cp_prop"], 7)


def complete():
    ring = {"10": {"vi": [0.42, 0.45, 0.48], "vreg": [0.43, 0.45, 0.47], "freq_hz": [3.9e9, 4.0e9, 4.1e9]}}
    return {"corner": "tt", "vdd": 0.7, "temp": 25.0, "f_ref": 250e6, "vcm": 0.45,
            "vcm_z": {"freq_hz": [1e4, 1e9], "re_ohm": [400.0, 10.0], "im_ohm": [0.0, -50.0]}, "vpre_lo": 0.42,
            "vpre_mid": 0.45, "vpre_hi": 0.48, "ring": ring, "g_p": 0.5, "g_i": 0.5, "reg_pole_hz": 1.2e8,
            "ip_unit_a": 2e-6, "alpha": 0.031, "r_ohm": 1500.0, "cp_f": 4.4e-12, "ci_f": 3.4e-12,
            "div_delay_s": 2e-11, "seeds": [{"ip_unit_a": 2e-6, "alpha": 0.031, "span_v": 0.06}]}


def test_check_passes_a_complete_set():
    assert params.check(complete())["g_p"] == 0.5


@pytest.mark.parametrize("key", params.REQUIRED)
def test_check_refuses_a_missing_key(key):
    values = complete()
    del values[key]
    with pytest.raises(params.ParamsError):
        params.check(values)


@pytest.mark.parametrize("key, value", [("g_i", 0.0), ("reg_pole_hz", float("inf")), ("alpha", "1/32"),
                                        ("vpre_hi", 0.40), ("seeds", [{"ip_unit_a": 2e-6, "alpha": 0.03}])])
def test_check_refuses_a_garbled_value(key, value):
    values = complete()
    values[key] = value
    with pytest.raises(params.ParamsError):
        params.check(values)


class SweepSetup:
    """Stands in for a corner's runs: a sweep that holds code 4 and others stops there."""

    def __init__(self, folder, stuck=False):
        self.folder = folder
        self.stuck = stuck
        self.vdd = 0.7
        self.labels = []

    def run(self, label, body, expect=()):
        import re
        self.labels.append(label)
        start, stop, step = (int(float(value)) for value in
                             re.search(r"^dc vcode (\S+) (\S+) (-?1)$", body, re.M).groups())
        codes = list(range(start, stop + step, step))
        if 4 in codes and (len(codes) > 1 or self.stuck):
            raise params.spice.SpiceError("Timestep too small")
        folder = self.folder / label
        folder.mkdir(parents=True)
        rows = [" ".join(params.COLUMNS)]
        for code in codes:
            bits = [0.7 * (code & 1), 0.7 * (code >> 4 & 1)]
            taps = [0.36 + 0.0075 * tap for tap in range(8)] + [0.4275, 0.435, 0.4425, 0.4575, 0.465, 0.4725]
            rows.append(" ".join(f"{value:.6e}" for value in [2e-6 * code, 6e-8 * code, 0.45, 0.42, 0.45, 0.48]
                                 + bits + taps))
        (folder / "pumps.dat").write_text("\n".join(rows) + "\n")
        return "vcm = 4.5e-01\nvreg = 4.5e-01\n", folder


def test_pump_sweep_splits_where_the_solver_stops(tmp_path):
    setup = SweepSetup(tmp_path)
    table = params.pump_sweep(setup, "", "pumps", "up", range(1, 9))
    assert list(table["i(vmp)"]) == pytest.approx([2e-6 * code for code in range(1, 9)])
    assert "pumps_up_4_4" in setup.labels and setup.labels[0] == "pumps_up"


def test_pump_sweep_runs_down(tmp_path):
    table = params.pump_sweep(SweepSetup(tmp_path), "", "pumps", "up", [3, 2, 1])
    assert list(table["i(vmp)"]) == pytest.approx([6e-6, 4e-6, 2e-6])


def test_pump_codes_sweep_out_from_the_nominal_code(tmp_path):
    setup = SweepSetup(tmp_path)
    table = params.pump_codes(setup, "", "pumps", "dn", None)
    assert list(table["i(vmp)"]) == pytest.approx([2e-6 * code for code in params.CODES])
    assert setup.labels[0] == "pumps_down_dn" and "pumps_up_dn" in setup.labels


def test_pump_deck_refuses_a_gap():
    with pytest.raises(params.ParamsError):
        params.pump_deck("up", [5, 3, 2])


def test_pump_sweep_fails_on_a_single_code(tmp_path):
    with pytest.raises(params.spice.SpiceError):
        params.pump_sweep(SweepSetup(tmp_path, stuck=True), "", "pumps", "up", [3, 4, 5])


def test_search_bands_add_the_neighbours_that_gain_calibration_can_move_to():
    # Bands of 1.07 from 2.0 GHz: search finds bands 3 to 12 for N = 10 to 18
    mid = {band: 2.0e9 * 1.07 ** band for band in range(16)}
    found = params.search_bands(mid)
    assert found[0] == 2 and found[-1] == 13 and found == list(range(2, 14))


def test_search_bands_stop_at_the_end_bands():
    # Every band above 4.5 GHz: search finds band 0 only, whose neighbour is band 1
    mid = {band: 5.0e9 * 1.07 ** band for band in range(16)}
    assert params.search_bands(mid) == [0, 1]


def test_search_visits_list_every_band_counted_at_one_ratio():
    # 4.0 GHz lies between bands 10 (3.93 GHz) and 11 (4.21 GHz): search counts 8, 12, 10, 11
    mid = {band: 2.0e9 * 1.07 ** band for band in range(16)}
    found, counted = params.search_visits(mid, (16,))
    assert found == {10}
    assert counted == {8, 12, 10, 11}
    assert params.search_bands(mid, (16,)) == [9, 10, 11]


def test_search_visits_grow_with_the_ratios():
    mid = {band: 2.0e9 * 1.07 ** band for band in range(16)}
    low, _ = params.search_visits(mid, (10,))
    high, _ = params.search_visits(mid, (18,))
    both, _ = params.search_visits(mid, (18, 10))
    assert max(low) < min(high) and both == low | high


def test_check_takes_no_seeds_only_when_told():
    values = complete()
    values["seeds"] = []
    with pytest.raises(params.ParamsError):
        params.check(values)
    assert params.check(values, with_seeds=False)["seeds"] == []


@pytest.mark.parametrize("bands, parts", [
    (range(16), [list(range(8)), list(range(8, 16))]),
    ([3, 4, 5, 7, 9], [[3, 4, 5], [7, 9]]),
    ([6], [[6]]),
])
def test_halves_keep_every_band_once_in_code_order(bands, parts):
    assert params.halves(bands) == parts


def test_halves_refuse_no_bands():
    with pytest.raises(params.ParamsError):
        params.halves([])


class _Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


def test_tuning_result_joins_the_halves():
    joined = params.tuning_result([_Done({0: "a", 1: "b"}), _Done({2: "c"})])
    assert joined == {0: "a", 1: "b", 2: "c"}


def test_tuning_result_refuses_a_band_measured_twice():
    with pytest.raises(params.ParamsError):
        params.tuning_result([_Done({0: "a", 1: "b"}), _Done({1: "c"})])


def test_pump_codes_sweep_only_to_the_codes_asked(tmp_path):
    setup = SweepSetup(tmp_path)
    table = params.pump_codes(setup, "", "pumps", "up", None, 13, 17)
    assert list(table["i(vmp)"]) == pytest.approx([2e-6 * code for code in range(13, 18)])
    with pytest.raises(params.ParamsError):
        params.pump_codes(setup, "", "pumps", "up", None, 17, 20)


def test_code_table_leaves_unmeasured_codes_unreadable():
    table = params.code_table({15: 3e-5, 16: 3.2e-5}, params.CODES)
    assert len(table) == len(params.CODES)
    assert table[15 - 1] == 3e-5 and table[16 - 1] == 3.2e-5
    assert all(math.isnan(value) for code, value in zip(params.CODES, table) if code not in (15, 16))
    plan = zdomain.plan_params()
    plan["ip_code_a"] = table
    assert loop.pump_current(plan, 16) == 3.2e-5
    with pytest.raises(loop.LoopError):
        loop.pump_current(plan, 14)


def test_lock_codes_follow_the_ring_gain():
    plan = zdomain.plan_params()
    at_16 = params.lock_codes(plan, (16,))
    assert loop.lock(plan, 16)["code"] in at_16 and max(at_16) - min(at_16) <= 2
    # Twice the gain about vpre_mid halves the code that holds Kv * Ip
    steep = zdomain.plan_params()
    for curve in steep["ring"].values():
        kept = [index for index, vi in enumerate(curve["vi"]) if vi >= 0.3]
        at = np.interp(steep["vpre_mid"], curve["vi"], curve["freq_hz"])
        curve["freq_hz"] = [at + 2 * (curve["freq_hz"][index] - at) for index in kept]
        curve["vi"] = [curve["vi"][index] for index in kept]
        curve["vreg"] = [curve["vreg"][index] for index in kept]
    steep_codes = params.lock_codes(steep, (16,))
    assert max(steep_codes) <= min(at_16) // 2 + 1


def test_lock_codes_take_every_seed_span():
    plan = zdomain.plan_params()
    span = plan["vpre_hi"] - plan["vpre_lo"]
    nominal = params.lock_codes(plan, (16,))
    # A seed of twice the span doubles the counted span and halves the code;
    # the nominal parts' codes stay in the set
    plan["seeds"] = [{"seed": 1, "span_v": 2 * span, "ip_unit_a": plan["ip_unit_a"], "alpha": plan["alpha"]}]
    both = params.lock_codes(plan, (16,), with_seeds=True)
    assert set(nominal) <= set(both)
    assert min(both) <= min(nominal) // 2 + 1
    assert params.lock_codes(plan, (16,)) == nominal
    plan["seeds"] = []
    with pytest.raises(loop.LoopError):
        params.lock_codes(plan, (16,), with_seeds=True)


def test_pump_deck_holds_the_integral_output_off_vcm():
    assert "vxoff vxoff 0 0.000000" in params.pump_deck("up", (16,))
    deck = params.pump_deck("dn", (16,), vx_offset=-0.0125)
    assert "vxoff vxoff 0 -0.012500" in deck and "evi vxs vxoff vcm 0 1" in deck
