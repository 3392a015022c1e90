"""Z-domain loop model"""

import copy
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import zdomain  # noqa: E402

F_REF = 250e6


def open_loop(n=16, frequency=4.0e9):
    """Ring forced to a frequency, detector held, divider running."""
    loop = zdomain.Loop(zdomain.plan_params(), n=n)
    loop.forced_hz = frequency
    loop.set_controls(en=1, rstb=1, pfdrst=1, preset=1)
    return loop


def settle_edges(loop, offset_s, cycles=3):
    """Hold the feedback edge offset_s after the reference edge.

    The detector pairs edges by history, so it is cleared half a period
    after a reference edge, where it next sees the nearer feedback edge.
    """
    loop.run_until(loop.t + cycles / F_REF)
    error = loop.phase_error_s()
    loop.shift_phase((offset_s - error) % (1 / F_REF))
    loop.run_until(loop.t + cycles / F_REF)
    loop.run_to_reference_edge()
    loop.run_until(loop.t + 0.5 / F_REF)
    loop.reset_detector()
    loop.run_until(loop.t + cycles / F_REF)


def test_plan_params_follow_the_plan():
    params = zdomain.plan_params()
    assert params["vpre_hi"] - params["vpre_lo"] == pytest.approx(20 * 2e-6 * 1.5e3)
    assert params["vpre_mid"] == params["vcm"]
    ring = params["ring"]
    assert sorted(ring, key=int) == [str(b) for b in range(16)]
    loop = zdomain.Loop(params)
    mid = []
    for band in range(16):
        vreg = loop.vreg_of_vi[band](params["vpre_mid"])
        mid.append(loop.freq_of_vreg[band](vreg))
    steps = [b / a - 1 for a, b in zip(mid, mid[1:])]
    assert all(0.065 < s < 0.075 for s in steps)

    # Kv from vreg near 5 f per volt, so about 20 GHz/V at 4 GHz
    band = min(range(16), key=lambda b: abs(mid[b] - 4e9))
    table = loop.freq_of_vreg[band]
    kv = (table(0.44) - table(0.43)) / 0.01
    assert kv == pytest.approx(5 * mid[band], rel=0.02)
    assert 17e9 < kv < 23e9

    # Each band spans vi from 0.3 to 0.55 V, over 50 % of its frequency
    span = table(loop.vreg_of_vi[band](0.55)) / table(loop.vreg_of_vi[band](0.3)) - 1
    assert span > 0.5


def test_prescaler_steps_one_port_per_ring_edge():
    loop = open_loop()
    states = [loop.q()]
    ck8 = [loop.ck8]
    while len(states) < 17:
        t, kind = loop.step()
        if kind == "ring":
            states.append(loop.q())
        if kind == "ck8":
            ck8.append(loop.ck8)
    for a, b in zip(states, states[1:]):
        assert sum(x != y for x, y in zip(a, b)) == 1
    assert states[:8] == list(zdomain.PRESCALER_STATES)
    assert states[8] == states[0]
    assert ck8[:3] == [0, 1, 0]


def test_ck8_follows_q3_after_its_delay():
    loop = open_loop()
    loop.ck8_delay = 60e-12
    q3_rise = ck8_rise = None
    while ck8_rise is None:
        t, kind = loop.step()
        if kind == "ring" and loop.q()[3] and q3_rise is None:
            q3_rise = t
        if kind == "ck8" and loop.ck8:
            ck8_rise = t
    assert ck8_rise - q3_rise == pytest.approx(60e-12, abs=1e-15)


def test_divider_first_edge_and_period():
    for n in (10, 17):
        loop = zdomain.Loop(zdomain.plan_params(), n=n)
        loop.forced_hz = 4e9
        loop.set_controls(en=1, rstb=0, pfdrst=1)
        loop.run_until(1.1e-9)
        loop.set_controls(rstb=1)
        ring_edges = []
        while len(loop.fb_edges) < 3:
            t, kind = loop.step()
            if kind == "ring":
                ring_edges.append(t)
        delay = loop.div_delay
        assert loop.fb_edges[0] == pytest.approx(ring_edges[n - 1] + delay, abs=1e-15)
        assert loop.fb_edges[1] - loop.fb_edges[0] == pytest.approx(n / 4e9, rel=1e-9)


def test_ring_runs_on_when_the_reference_stops():
    loop = open_loop()
    loop.stop_reference(10e-9)
    loop.run_until(1e-6)
    assert max(loop.ref_edges) < 10e-9
    assert loop.edges == pytest.approx(4e9 * 1e-6, abs=1)


def test_ring_frequency_from_the_tuning_table():
    params = zdomain.plan_params()
    loop = zdomain.Loop(params)
    loop.set_controls(en=1, band=10, psel=2, preset=1, pfdrst=1)
    loop.run_until(100e-9)
    curve = params["ring"]["10"]
    expected = zdomain.Table(curve["vreg"], curve["freq_hz"])(
        zdomain.Table(curve["vi"], curve["vreg"])(params["vpre_hi"]))
    start = loop.edges
    loop.run_until(1.1e-6)
    assert (loop.edges - start) / 1e-6 == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("offset_s, sign", [(500e-12, 1), (-500e-12, -1)])
def test_one_pulse_charges_ci_with_the_right_sign(offset_s, sign):
    params = zdomain.plan_params()
    loop = open_loop()
    loop.set_controls(code=16, preset=0, pfdrst=0)
    loop.hold_control = True
    settle_edges(loop, offset_s)
    loop.hold_control = False
    vi = loop.vi
    loop.run_until(loop.t + 1 / F_REF)
    # Both pumps run during the detector's reset and cancel, so the net pulse is the error
    charge = 16 * params["ip_unit_a"] * params["alpha"] * abs(offset_s)
    # A late feedback edge (ring slow) charges vi up
    assert loop.vi - vi == pytest.approx(sign * charge / params["ci_f"], rel=0.01)


@pytest.mark.parametrize("offset_s, expected", [(0.0, 1), (1e-9, 0), (-1e-9, 0), (30e-12, 1)])
def test_inphase_at_steady_errors(offset_s, expected):
    loop = open_loop()
    loop.set_controls(code=16, preset=0, pfdrst=0)
    loop.hold_control = True
    settle_edges(loop, offset_s, cycles=4)
    assert loop.phase_error_s() == pytest.approx(offset_s, abs=1e-13)
    assert loop.inphase == expected


def test_closed_loop_settles_from_an_offset():
    loop = zdomain.Loop(zdomain.plan_params(), n=16)
    loop.set_controls(en=1, band=10, code=16, psel=1, preset=1, pfdrst=1, rstb=0)
    loop.run_until(100e-9)
    loop.set_controls(rstb=1)
    loop.run_until(102e-9)
    loop.set_controls(pfdrst=0, preset=0)
    loop.run_until(2.1e-6)
    last = [abs(e) for t, e in loop.errors if t > 1.9e-6]
    assert max(last) < 1e-12
    assert loop.frequency() == pytest.approx(16 * F_REF, rel=1e-4)
    # The band runs 3 % fast at vpre_mid, so vi must have fallen
    assert loop.vi < loop.presets[1] - 0.01


def test_wrong_pump_sign_does_not_settle():
    loop = zdomain.Loop(zdomain.plan_params(), n=16)
    loop.ip_unit = -loop.ip_unit
    loop.set_controls(en=1, band=10, code=16, psel=1, preset=1, pfdrst=1, rstb=0)
    loop.run_until(100e-9)
    loop.set_controls(rstb=1)
    loop.run_until(102e-9)
    loop.set_controls(pfdrst=0, preset=0)
    loop.run_until(1.1e-6)
    assert max(abs(e) for t, e in loop.errors if t > 0.9e-6) > 100e-12


def test_preset_settles_vi_and_pfdrst_holds_the_pumps():
    params = zdomain.plan_params()
    loop = open_loop(frequency=3.9e9)
    for psel, key in enumerate(("vpre_lo", "vpre_mid", "vpre_hi")):
        loop.set_controls(psel=psel)
        loop.run_until(loop.t + 1e-6)
        assert loop.vi == pytest.approx(params[key], abs=1e-9)
    loop.set_controls(preset=0)
    vi = loop.vi
    loop.run_until(loop.t + 200e-9)
    assert loop.vi == vi
    assert not (loop.up or loop.dn)


@pytest.mark.parametrize("psel, start, key", [(0, "vpre_mid", "vpre_lo"), (2, "vpre_lo", "vpre_hi")])
def test_preset_step_follows_one_time_constant(psel, start, key):
    params = zdomain.plan_params()
    loop = open_loop(frequency=3.9e9)
    loop.vi = params[start]
    loop.set_controls(psel=psel)
    t0 = loop.t

    # 9.3 kOhm on 3.4 pF is 31.62 ns
    tau = 31.62e-9
    for multiple in (0.5, 1.0, 3.0):
        loop.run_until(t0 + multiple * tau)
        expected = params[key] + (params[start] - params[key]) * math.exp(-multiple)
        assert loop.vi == pytest.approx(expected, abs=20e-6)


def test_garbled_params_fail():
    params = zdomain.plan_params()
    del params["ci_f"]
    with pytest.raises(KeyError):
        zdomain.Loop(params)
    params = zdomain.plan_params()
    params["ring"]["3"] = {key: values[:1] for key, values in params["ring"]["3"].items()}
    # A band with one tuning point builds, and running in it fails
    model = zdomain.Loop(params)
    model.set_controls(band=3)
    with pytest.raises(ValueError):
        for _ in range(100):
            model.step()
    params["ring"]["8"] = {key: values[:1] for key, values in params["ring"]["8"].items()}
    with pytest.raises(ValueError):
        zdomain.Loop(params)
    params = copy.deepcopy(zdomain.plan_params())
    params["ring"]["5"]["vreg"] = list(reversed(params["ring"]["5"]["vreg"]))
    params["ring"]["5"]["vreg"][3] = params["ring"]["5"]["vreg"][4]
    with pytest.raises(ValueError):
        zdomain.Loop(params)


def test_no_event_left_fails():
    loop = zdomain.Loop(zdomain.plan_params())
    loop.stop_reference(0.0)
    with pytest.raises(RuntimeError):
        loop.step()
    assert math.isnan(loop.phase_error_s())


def test_settled_since():
    errors = [(1.0, 300e-12), (2.0, -70e-12), (3.0, 50e-12), (4.0, -59e-12)]
    assert zdomain.settled_since(errors) == 3.0
    assert zdomain.settled_since(errors, limit_s=400e-12) == 1.0
    assert zdomain.settled_since(errors + [(5.0, 61e-12)]) == math.inf
    assert zdomain.settled_since([(1.0, -80e-12), (2.0, 10e-12)]) == 2.0
    assert zdomain.settled_since([]) == math.inf
