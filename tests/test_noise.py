"""Jitter model arithmetic"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
from model import loop, noise  # noqa: E402

F0 = 4.0e9
PERIOD = 1 / F0


def kicked_clock(t, kicks, steps):
    """Differential sine at F0 whose phase steps by steps[k] at kicks[k]."""
    phase = 2 * math.pi * F0 * t
    for kick, step in zip(kicks, steps):
        phase = phase + step * (t >= kick)
    return np.sin(phase)


def edges(t, wave):
    rising = measure.crossings(t, wave, 0.0, "rise")
    falling = measure.crossings(t, wave, 0.0, "fall")
    return np.sort(np.concatenate([rising, falling]))


# Phase steps from a kicked and an unkicked run

@pytest.mark.parametrize("steps", [(0.03, -0.05, 0.01), (-0.05, 0.01, 0.03)])
def test_kick_phase_shifts_recovers_known_steps(steps):
    print(f"phase steps {steps} rad")
    t = np.arange(0, 6e-9, 0.5e-12)
    kicks = np.array([1.13e-9, 2.21e-9, 3.37e-9])
    reference = edges(t, kicked_clock(t, [], []))
    kicked = edges(t, kicked_clock(t, kicks, steps))
    shifts = noise.pair_shifts(reference, kicked, PERIOD)
    found, delays = noise.kick_phase_shifts(reference, shifts, kicks, PERIOD, 2 * PERIOD)
    assert found == pytest.approx(steps, abs=2e-4)
    gathered = -np.cumsum([0, *steps[:-1]]) / (2 * math.pi * F0)
    assert delays == pytest.approx(gathered, abs=0.05e-12)


def test_a_phase_advance_is_an_earlier_edge():
    t = np.arange(0, 3e-9, 0.5e-12)
    reference = edges(t, kicked_clock(t, [], []))
    kicked = edges(t, kicked_clock(t, [1e-9], [0.1]))[:reference.size]
    shifts = noise.pair_shifts(reference, kicked, PERIOD)
    assert shifts[-1] == pytest.approx(-0.1 / (2 * math.pi * F0), rel=1e-3)


def test_pair_shifts_refuses_unmatched_edges():
    with pytest.raises(noise.NoiseError):
        noise.pair_shifts([1e-9, 2e-9, 3e-9], [1e-9, 2e-9], PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.pair_shifts([1e-9, 2e-9], [1e-9, 2e-9 + PERIOD / 2], PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.pair_shifts([1e-9, np.nan], [1e-9, 2e-9], PERIOD)


def test_kick_phase_shifts_needs_edges_after_each_kick():
    edges_ = np.arange(20) * PERIOD / 2
    with pytest.raises(noise.NoiseError):
        noise.kick_phase_shifts(edges_, np.zeros(20), [1e-9, 1.01e-9], PERIOD, 2 * PERIOD)


def test_cycle_phase():
    phases = noise.cycle_phase([1.25 * PERIOD, 3.5 * PERIOD], 0.0, PERIOD)
    assert phases == pytest.approx([math.pi / 2, math.pi])


# ISF summary

def test_isf_summary_of_a_known_function():
    phases = 2 * math.pi * np.arange(12) / 12
    gamma = 0.2 + 0.5 * np.cos(phases)
    rms, dc = noise.isf_summary(phases, gamma)
    assert rms == pytest.approx(math.sqrt(0.2 ** 2 + 0.5 ** 2 / 2), rel=1e-9)
    assert dc == pytest.approx(0.2, rel=1e-9)


def test_isf_summary_takes_unsorted_phases():
    phases = np.array([3, 0, 2, 1]) * math.pi / 2
    gamma = -0.1 + 0.4 * np.sin(phases)
    rms, dc = noise.isf_summary(phases, gamma)
    assert dc == pytest.approx(-0.1)
    assert rms == pytest.approx(math.sqrt(0.01 + 0.08))


def test_ring_phase_noise_splits_flicker_and_white():
    freq = np.array([1e4, 1e6, 4e9])
    phases = 2 * math.pi * np.arange(16) / 16
    sensitivity = 3e12 + 5e12 * np.cos(phases)
    white = 1e-22
    current = white * (1 + 1e7 / freq)
    psd = np.tile(current, (16, 1))
    found = noise.ring_phase_noise(freq, sensitivity, psd, 2)
    expected = ((3e12) ** 2 * current + (5e12) ** 2 / 2 * current[2]) / (2 * math.pi * freq) ** 2
    assert found == pytest.approx(expected, rel=1e-9)


def test_ring_phase_noise_adds_devices_in_power():
    freq = np.array([1e4, 4e9])
    phases = 2 * math.pi * np.arange(64) / 64
    sensitivity = np.cos(phases)
    flicker = 1e-20
    on_rise = np.outer(np.cos(phases) > 0, [flicker, 0.0])
    on_fall = np.outer(np.cos(phases) < 0, [flicker, 0.0])
    found = noise.ring_phase_noise(freq, sensitivity, np.array([on_rise, on_fall]), 1)
    # Each device sees a mean sensitivity of 1/pi where it is on; as one noise they would cancel
    assert found[0] == pytest.approx(2 * flicker / math.pi ** 2 / (2 * math.pi * 1e4) ** 2, rel=0.01)
    together = noise.ring_phase_noise(freq, sensitivity, on_rise + on_fall, 1)
    assert together[0] < 1e-3 * found[0]


def test_ring_phase_noise_refuses_a_wrong_shape():
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_noise([1e4, 1e6], np.ones(4), np.ones((3, 2)), 1)


# Integration

def test_integrate_a_flat_density():
    freq = np.logspace(3, 9, 61)
    assert noise.integrate_psd(freq, np.full(61, 1e-12)) == pytest.approx(1e-12 * (1e8 - 1e4), rel=1e-9)


def test_integrate_one_over_f_squared_and_one_over_f():
    freq = np.logspace(3, 9, 25)
    found = noise.integrate_psd(freq, 1e-2 / freq ** 2)
    assert found == pytest.approx(1e-2 * (1 / 1e4 - 1 / 1e8), rel=1e-9)
    found = noise.integrate_psd(freq, 1e-9 / freq)
    assert found == pytest.approx(1e-9 * math.log(1e4), rel=1e-9)


def test_jitter_of_a_flat_phase_density():
    freq = np.logspace(3, 9, 13)
    density = 1e-14
    expected = math.sqrt(density * (1e8 - 1e4)) / (2 * math.pi * F0) * 1e12
    assert noise.jitter_ps(freq, np.full(13, density), F0) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("freq, psd", [
    ([1e3, 1e9, 1e8], [1, 1, 1]),
    ([1e5, 1e9], [1, 1]),
    ([1e3, 1e7], [1, 1]),
    ([1e3, 1e9], [1, -1]),
    ([1e3, 1e9], [1, np.nan]),
    ([1e3, 1e9], [1]),
])
def test_integrate_refuses_bad_densities(freq, psd):
    with pytest.raises(noise.NoiseError):
        noise.integrate_psd(np.array(freq), np.array(psd, dtype=float))


# Shaping with a known loop

def flat_loop(value):
    return lambda freq: np.full(np.shape(freq), value, dtype=complex)


def test_shaping_with_a_flat_loop_gain():
    freq = np.array([1e5, 1e7])
    density = np.array([1e-16, 4e-16])
    loop = flat_loop(3.0)
    assert noise.oscillator_shaped(freq, density, loop) == pytest.approx(density / 16)
    assert noise.vreg_shaped(freq, density, 2e10, loop) == pytest.approx(density * (2e10 / freq) ** 2 / 16)
    pump = noise.pump_shaped(freq, density, 32e-6, 16, loop)
    assert pump == pytest.approx(density * (2 * math.pi / 32e-6) ** 2 * 256 * (3 / 4) ** 2)
    half = noise.pump_shaped(freq, density, 32e-6, 16, loop, share=0.5)
    assert half == pytest.approx(pump / 4)


def test_reference_floor_is_multiplied_by_n_squared_in_band():
    freq = np.array([1e4])
    found = noise.reference_shaped(freq, -140.0, 16, flat_loop(1e6))
    assert found == pytest.approx(2e-14 * 256, rel=1e-5)


def test_open_loop_crosses_over_at_the_architecture_example():
    params = {"r_ohm": 3e3, "cp_f": 2.2e-12, "ci_f": 1.7e-12, "g_p": 0.5, "g_i": 0.5, "alpha": 1 / 32,
              "reg_pole_hz": 1e12}
    gain = noise.open_loop_gain(params, 32e-6, 10e9, 16)
    crossover = 32e-6 * 10e9 * 0.5 * 3e3 / 16 / (2 * math.pi)
    assert abs(gain(np.array([crossover]))[0]) == pytest.approx(1.0, abs=0.06)


def test_path_shares_add_to_one():
    params = {"r_ohm": 1.8e3, "cp_f": 5e-12, "ci_f": 4e-12, "g_p": 0.5, "g_i": 0.5, "alpha": 1 / 32}
    proportional, integral = noise.path_shares(np.array([1e4, 1e7]), params)
    assert proportional + integral == pytest.approx([1, 1])
    assert abs(integral[0]) > abs(integral[1])


def test_closed_loop_refuses_a_gain_that_is_not_finite():
    with pytest.raises(noise.NoiseError):
        noise.closed_loop(lambda freq: np.full(np.shape(freq), np.inf), np.array([1e6]))


# Noise files and device split

def test_split_by_instance_keeps_totals_and_drops_parts():
    freq = np.array([1e3, 1e6])
    vectors = {"frequency": freq,
               "onoise_spectrum": np.sqrt(np.array([5e-18, 5e-18])),
               "onoise_n.xreg.npass": np.array([2e-9, 2e-9]),
               "onoise_n.xreg.npass_id": np.array([2e-9, 2e-9]),
               "onoise_n.xbiasv.nip2": np.array([1e-9, 1e-9])}
    _, sums = noise.split_by_instance(vectors, {"xreg": "regulator", "xbiasv": "vcm", "none": "none"})
    assert sums["regulator"] == pytest.approx([4e-18, 4e-18])
    assert sums["vcm"] == pytest.approx([1e-18, 1e-18])


def test_split_by_instance_refuses_an_unknown_device_or_a_short_sum():
    vectors = {"frequency": np.array([1.0]), "onoise_spectrum": np.array([1e-9]),
               "onoise_n.xother.n1": np.array([1e-9])}
    with pytest.raises(noise.NoiseError):
        noise.split_by_instance(vectors, {"xreg": "regulator", "none": "none"})
    vectors = {"frequency": np.array([1.0]), "onoise_spectrum": np.array([2e-9]),
               "onoise_n.xreg.n1": np.array([1e-9])}
    with pytest.raises(noise.NoiseError):
        noise.split_by_instance(vectors, {"xreg": "regulator", "none": "none"})


def test_missing_or_garbled_files_raise(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.waves_table(tmp_path / "absent.dat", ("frequency",))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("frequency onoise_spectrum\n1e3 2e-9\n1e4 x\n")
    with pytest.raises(noise.NoiseError):
        noise.waves_table(garbled, ("frequency", "onoise_spectrum"))
    raw = tmp_path / "garbled.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nFlags: real\nVariables:\n"
                   "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage\nValues:\n 0\t1e3\n\t1e-9\n")
    with pytest.raises(noise.NoiseError):
        noise.read_ascii_raw(raw)


def test_ring_vreg_needs_the_band_and_the_frequency():
    params = {"ring": {"14": {"vi": [0.4, 0.45], "vreg": [0.40, 0.44], "freq_hz": [3.8e9, 4.2e9]}}}
    assert noise.ring_vreg(params, 14, 4.0e9) == pytest.approx(0.42)
    with pytest.raises(noise.NoiseError):
        noise.ring_vreg(params, 13, 4.0e9)
    with pytest.raises(noise.NoiseError):
        noise.ring_vreg(params, 14, 4.5e9)


def test_run_refuses_incomplete_parameters(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.run(tmp_path, {"vdd": 0.665}, {"n": 16}, log=lambda text: None)


def test_budget_lines_compare_each_share():
    result = {"ring": 3.0, "regulator": 0.5, "loop_resistor": 0.6, "vcm": 0.8, "pumps": 0.1, "bias": 1.4,
              "reference": 0.5, "converter": 0.3, "buffer": 0.4, "divider": 0.0, "detector": 0.0}
    lines = noise.budget_lines(result)
    assert lines[-1] == "converter and buffer: 0.50 ps, no share of its own in the budget"
    assert lines[0].startswith("ring: 3.00 ps against 1.5 ps, 2.0 times")
    assert "within its share" in lines[1]
    assert lines[2].startswith("loop resistor and vcm: 1.00 ps") and "within" in lines[2]
    assert lines[3].startswith("pumps and bias: 1.40 ps against 0.7 ps, 2.0 times")


def test_cells_read_scaled_elements_from_signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text("* corner\n.temp 125\n.param rscale=1.2\n.param cscale=0.8\n.param vdd=0.665\n")
    cells = "".join(f".subckt {name} a b\n.ends\n" for name in
                    ("bias", "cp_prop", "cp_int", "reg", "ring", "r2c", "pfd", "obuf", "divn"))
    cells += ".subckt lpf vp vx vi vcm\nR1 vp vcm {1.5k*rscale} ; note\nCp vp vss {4.4p*cscale}\n.ends\n"
    netlist = tmp_path / "cells.sp"
    netlist.write_text(cells)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    found = noise.Cells("ss")
    assert found.vdd == pytest.approx(0.665)
    assert found.element("lpf", "R1") == pytest.approx(1800.0)
    assert found.element("lpf", "Cp") == pytest.approx(3.52e-12)
    with pytest.raises(noise.NoiseError):
        found.element("lpf", "Ci")

    # A netlist without one of the cells
    netlist.write_text(cells.replace(".subckt pfd a b\n.ends\n", ""))
    with pytest.raises(noise.NoiseError):
        noise.Cells("ss")


def test_kick_schedule_steps_each_node_through_a_cycle():
    times, nodes = noise.kick_schedule(PERIOD)
    assert len(times) == noise.KICKS_PER_NODE * len(noise.KICK_NODES)
    assert np.all(np.diff(times) > (noise.KICK_SPACING_CYCLES - 0.5) * PERIOD)
    for node in noise.KICK_NODES:
        mine = np.array([name == node for name in nodes])
        phases = np.sort(noise.cycle_phase(times[mine], noise.WARMUP, PERIOD))
        assert np.diff(phases) == pytest.approx(np.full(noise.KICKS_PER_NODE - 1,
                                                        2 * math.pi / noise.KICKS_PER_NODE))


def test_kick_sources_carry_the_kick_charge():
    times, nodes = noise.kick_schedule(PERIOD)
    text = noise.kick_sources(times, nodes)
    line = next(line for line in text.splitlines() if line.startswith("ikick_p1 "))
    values = [float(field) for field in line.split("pwl(")[1].rstrip(")").split()]
    t, i = np.array(values[0::2]), np.array(values[1::2])
    charge = np.trapezoid(i, t)
    assert charge == pytest.approx(noise.KICKS_PER_NODE * noise.KICK_CHARGE, rel=1e-4)
    assert line.split()[1:3] == ["0", "xring.p1"]


def ascii_raw(path, names, rows):
    lines = ["Title: test", "Plotname: noise", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_device_spectra_reads_and_checks_the_sum(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.xring.na", "onoise_n.xring.nb"]
    good = tmp_path / "good.raw"
    ascii_raw(good, names, [[1e3, 5e-11, 3e-11, 4e-11], [1e6, 5e-11, 4e-11, 3e-11]])
    freq, density = noise.device_spectra(good, ["n.xring.na", "n.xring.nb"])
    assert freq == pytest.approx([1e3, 1e6])
    assert density[0] == pytest.approx([9e-22, 16e-22])
    with pytest.raises(noise.NoiseError):
        noise.device_spectra(good, ["n.xring.na", "n.xring.nc"])
    short = tmp_path / "short.raw"
    ascii_raw(short, names, [[1e3, 6e-11, 3e-11, 4e-11], [1e6, 5e-11, 4e-11, 3e-11]])
    with pytest.raises(noise.NoiseError):
        noise.device_spectra(short, ["n.xring.na", "n.xring.nb"])


# Edge jitter of the converter, buffer and other driven cells

def test_edge_jitter_from_a_noise_voltage_and_a_slew():
    # 2e-24 A^2/Hz one-sided over 10 ps puts 1e-35 C^2 on 10 fF
    voltage = noise.edge_noise_voltage(2e-24, 10e-12, 10e-15)
    print(f"noise voltage {voltage * 1e6:.1f} uV")
    assert voltage == pytest.approx(math.sqrt(1e-35) / 10e-15, rel=1e-9)
    assert noise.edge_jitter(voltage, 1e10) == pytest.approx(3.1623e-14, rel=1e-4)
    assert noise.edge_jitter(1e-3, -2e10) == pytest.approx(5e-14)


def test_edge_timing_psd_white_and_slow_parts():
    states, step, sensitivity = 5, 2e-12, 1 / (10e-15 * 1e10)
    freq = np.array([1e4, 1e6, 4e9])
    psd = np.array([[[1e-22, 2e-24, 2e-24]] * states])
    found = noise.edge_timing_psd(np.full(states, sensitivity), step, psd, 2, 4e9)
    jitter = noise.edge_jitter(noise.edge_noise_voltage(2e-24, states * step, 10e-15), 1e10)
    white = 2 * jitter ** 2 / 4e9
    assert found[1:] == pytest.approx([white, white], rel=1e-9)
    slow = (states * step * sensitivity) ** 2 * (1e-22 - 2e-24)
    assert found[0] == pytest.approx(white + slow, rel=1e-9)

    # A flat timing density of white edges integrates to its in-band share
    rms = noise.jitter_ps(freq, (2 * math.pi * 4e9) ** 2 * np.full(3, white), 4e9)
    assert rms == pytest.approx(jitter * 1e12 * math.sqrt(2 * (1e8 - 1e4) / 4e9), rel=1e-6)


def ramp_chain():
    t = np.arange(0, 300e-12, 0.25e-12)
    first = np.clip((t - 100e-12) / 10e-12, 0, 1) * 0.7
    second = (1 - np.clip((t - 108e-12) / 20e-12, 0, 1)) * 0.7
    return {"time": t, "v(a)": first, "v(b)": second}


def test_edge_windows_follow_the_chain():
    windows = noise.edge_windows(ramp_chain(), (("a", "rise"), ("b", "fall")), 250e-12)
    assert [window["node"] for window in windows] == ["a", "b"]
    assert windows[0]["crossing"] == pytest.approx(105e-12, abs=0.01e-12)
    assert windows[0]["start"] == pytest.approx(101e-12, abs=0.01e-12)
    assert windows[0]["slew"] == pytest.approx(0.7e11, rel=1e-3)
    assert windows[1]["crossing"] == pytest.approx(118e-12, abs=0.01e-12)
    assert windows[1]["slew"] == pytest.approx(-0.35e11, rel=1e-3)


def test_edge_windows_refuse_a_wrong_direction_or_a_still_node():
    data = ramp_chain()
    with pytest.raises(noise.NoiseError):
        noise.edge_windows(data, (("a", "fall"),), 250e-12)
    data["v(c)"] = np.full_like(data["time"], 0.35)
    with pytest.raises(noise.NoiseError):
        noise.edge_windows(data, (("c", "rise"),), 250e-12)
    with pytest.raises(noise.NoiseError):
        noise.edge_noise_voltage(1e-24, 10e-12, 0.0)


# Seed of least bandwidth

def loop_point(seed, bandwidth):
    return loop.Point(16, seed, 10, 16, 0, "search floor, span narrow", 0.45, 2e10, 30e-6, bandwidth, 55.0)


@pytest.mark.parametrize("order", [1, -1])
def test_least_bandwidth_seed_in_both_orders(order):
    found = [loop_point(None, 5e6), loop_point(4101, 9e6), loop_point(4102, 7e6)][::order]
    print(f"seeds in order {[point.seed for point in found]}")
    assert loop.least_bandwidth_seed(found).seed == 4102


def test_least_bandwidth_seed_needs_a_seed():
    with pytest.raises(loop.LoopError):
        loop.least_bandwidth_seed([loop_point(None, 5e6)])
    with pytest.raises(loop.LoopError):
        loop.seed_entry({"seeds": [{"seed": 4101}]}, 4102)


def test_run_cases_refuses_a_lock_without_its_pump_ratio(tmp_path):
    params = {key: 1.0 for key in ("vdd", "vcm", "ring", "g_p", "g_i", "r_ohm", "cp_f", "ci_f", "alpha", "corner")}
    lock = {"n": 16, "band": 10, "code": 16, "vi": 0.45, "kv_hz_per_v": 2e10, "ip_a": 30e-6,
            "open_loop": flat_loop(1.0)}
    with pytest.raises(noise.NoiseError, match="alpha"):
        noise.run_cases(tmp_path, params, {"nominal": lock}, log=lambda text: None)


class StubCells:
    """Two nested cells, as Cells gives them."""

    bodies = {"outer": (["a", "y", "vdd", "vss"], "N1 m a vss vss nmos\nX1 m y vdd vss inner\nR2 y vss 1k\n"),
              "inner": (["i", "o", "vdd", "vss"], "Nn o i vss vss nmos\nNp o i vdd vdd pmos\nCw o 0 1f\n")}

    def subcircuit(self, name):
        return self.bodies[name]


def test_instance_nodes_and_devices_reach_into_nested_cells():
    cells = StubCells()
    nodes = noise.instance_nodes(cells, "outer", "xo", ("in", "out", "vdd", "0"), driven=("in",))
    assert nodes == ["out", "xo.m"]
    devices = noise.deck_devices(cells, "xo in out vdd 0 outer\nRload out 0 1k\n")
    assert devices == ["n.xo.n1", "n.xo.x1.nn", "n.xo.x1.np", "r.xo.r2", "rload"]


class DeckCells:
    def deck(self, title, body, control):
        return "\n".join([title, body, ".control", control, ".endc", ".end"])


def test_detector_transients_take_the_quiet_options_and_the_longer_step():
    deck = noise.pfd_deck(DeckCells(), 16, 0.4, 0.42, noise.DETECTOR_STEP, noise.DETECTOR_STOP)
    assert f".options method=trap {noise.QUIET_OPTIONS}" in deck
    assert f"tran {noise.DETECTOR_STEP:g} {noise.DETECTOR_STOP:g} 0 {noise.QUIET_MAX_STEP:g} uic" in deck


def test_detector_noise_body_runs_without_the_quiet_options():
    body = noise.pfd_deck(DeckCells(), 16, 0.4, 0.42, body_only=True)
    assert "chgtol" not in body and "tran" not in body
