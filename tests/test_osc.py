"""Oscillator bench measurements"""

import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402

VDD = 0.7
NS = 1e-9
PS = 1e-12


def phase_clock(t, edges, frequencies):
    """Sine clock between 0 and VDD whose frequency steps at each time in edges."""
    rate = np.full(t.shape, frequencies[0])
    for edge, frequency in zip(edges, frequencies[1:]):
        rate[t >= edge] = frequency
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(t))])
    return VDD / 2 * (1 + np.sin(phase))


# Start time

def swing_trace(amplitudes, period=400 * PS, stop=8 * NS, step=1 * PS):
    """ckp - ckn as a sine whose amplitude changes at given times, starting from rest."""
    t = np.arange(0, stop, step)
    amplitude = np.zeros_like(t)
    for time, value in amplitudes:
        amplitude[t >= time] = value
    swing = amplitude * np.sin(2 * math.pi * t / period)
    return {"time": t, "v(ckp)": swing / 2, "v(ckn)": -swing / 2}


def first_rise_after(time, period, share):
    """First time after `time` at which sin(2 pi t / period) rises through share."""
    offset = math.asin(share) / (2 * math.pi) * period
    cycle = math.ceil((time - offset) / period)
    return cycle * period + offset


def test_start_time_known_answer():
    on = 1.05 * NS
    found = osc.start_time(swing_trace([(0.3 * NS, 0.6 * osc.VCM), (on, osc.VCM)]))
    expected = first_rise_after(on, 400 * PS, 0.8)
    print(f"start at {found / NS:.4f} ns, expected {expected / NS:.4f} ns")
    assert found == pytest.approx(expected, abs=1 * PS)


def test_start_time_ignores_a_burst_that_dies():
    trace = swing_trace([(0.5 * NS, osc.VCM), (1.5 * NS, 0.2 * osc.VCM), (4.02 * NS, osc.VCM)])
    expected = first_rise_after(4.02 * NS, 400 * PS, 0.8)
    assert osc.start_time(trace) == pytest.approx(expected, abs=1 * PS)


def test_start_time_needs_full_swing_until_the_end():
    assert osc.start_time(swing_trace([(0.5 * NS, osc.VCM), (6 * NS, 0.5 * osc.VCM)])) is None


def test_start_time_needs_both_polarities():
    trace = swing_trace([(0.5 * NS, osc.VCM)])
    trace["v(ckp)"] = np.abs(trace["v(ckp)"])
    trace["v(ckn)"] = -np.abs(trace["v(ckn)"])
    assert osc.start_time(trace) is None


def test_start_time_below_level_never_starts():
    assert osc.start_time(swing_trace([(0.2 * NS, 0.78 * osc.VCM)])) is None


def test_start_time_refuses_garbage():
    trace = swing_trace([(0.5 * NS, osc.VCM)])
    trace["v(ckp)"][100] = float("nan")
    with pytest.raises(measure.MeasureError):
        osc.start_time(trace)
    trace = swing_trace([(0.5 * NS, osc.VCM)])
    del trace["v(ckn)"]
    with pytest.raises(KeyError):
        osc.start_time(trace)


def test_worst_start_picks_the_latest_in_either_order():
    found = {("ramp", 0): 0.81 * NS, ("ramp", 15): 0.93 * NS, ("held", 0): 0.15 * NS, ("held", 15): 0.07 * NS}
    assert osc.worst_start(found, "ramp") == pytest.approx(0.93)
    assert osc.worst_start(found, "held") == pytest.approx(0.15)
    found = {("ramp", 0): 0.93 * NS, ("ramp", 15): 0.81 * NS, ("held", 0): 0.07 * NS, ("held", 15): 0.15 * NS}
    assert osc.worst_start(found, "ramp") == pytest.approx(0.93)
    assert osc.worst_start(found, "held") == pytest.approx(0.15)


def test_worst_start_counts_a_ring_that_never_started():
    found = {("ramp", 0): None, ("ramp", 15): 0.9 * NS}
    assert osc.worst_start(found, "ramp") == osc.NEVER
    with pytest.raises(measure.MeasureError):
        osc.worst_start(found, "held")


# Parabola slope and drift

def test_parabola_slope_known_answer():
    x = np.array([0.38, 0.45, 0.50])
    y = 4e9 + 20e9 * (x - 0.45) - 30e9 * (x - 0.45) ** 2
    assert osc.parabola_slope(x, y, 0.45) == pytest.approx(20e9, rel=1e-9)
    assert osc.parabola_slope(x, y, 0.40) == pytest.approx(20e9 + 60e9 * 0.05, rel=1e-9)
    assert osc.parabola_slope(x[::-1], y[::-1], 0.45) == pytest.approx(20e9, rel=1e-9)
    assert osc.parabola_slope(x, -y, 0.45) == pytest.approx(-20e9, rel=1e-9)


@pytest.mark.parametrize("x, y", [([0.38, 0.45], [1.0, 2.0]),
                                  ([0.38, 0.45, float("nan")], [1.0, 2.0, 3.0]),
                                  ([0.38, 0.45, 0.45], [1.0, 2.0, 3.0]),
                                  ([0.38, 0.45, 0.5, 0.6], [1.0, 2.0, 3.0, 4.0])])
def test_parabola_slope_refuses_garbage(x, y):
    with pytest.raises(measure.MeasureError):
        osc.parabola_slope(x, y, 0.45)


def test_drift_known_answer_and_sign():
    slowing = np.concatenate([np.arange(4) * 100.0, 300 + np.arange(1, 4) * 101.0]) * PS
    assert osc.drift(slowing) == pytest.approx(100 / 101 - 1, rel=1e-9)
    speeding = np.concatenate([np.arange(4) * 101.0, 303 + np.arange(1, 4) * 100.0]) * PS
    assert osc.drift(speeding) == pytest.approx(101 / 100 - 1, rel=1e-9)
    assert osc.drift(np.arange(9) * 250 * PS) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("times", [[0.0, 1e-10], [0.0, 2e-10, 1e-10, 3e-10], [0.0, 1e-10, float("nan")]])
def test_drift_refuses_garbage(times):
    with pytest.raises(measure.MeasureError):
        osc.drift(times)


def test_check_steps():
    osc.check_steps(4.0e9, 5 * PS, "ring")
    with pytest.raises(measure.MeasureError, match="fewer than 50"):
        osc.check_steps(4.1e9, 5 * PS, "ring")
    with pytest.raises(measure.MeasureError):
        osc.check_steps(float("nan"), 5 * PS, "ring")


# Band figures

SWEEP = osc.Sweep(0.3, lead=4 * NS, floor=1.0e9, stub_ohms=400)


def band_run(frequency, settling=0.8, drifting=None, step=2 * PS):
    """Waves of a tuning run whose bands run slow during settling, then at frequency(code)."""
    starts, tstop = osc.schedule(SWEEP)
    t = np.append(np.arange(0, tstop, step), tstop)
    edges, frequencies = [], [settling * frequency(0)]
    for code, start in enumerate(starts):
        edges += [start, start + osc.settle(code - 1 if code else None, code)]
        frequencies += [settling * frequency(code), frequency(code)]
    ck = phase_clock(t, edges, frequencies)
    if drifting is not None:
        code, share = drifting
        start = starts[code] + osc.settle(code - 1, code)
        end = starts[code + 1] if code + 1 < len(starts) else tstop
        inside = (t >= start) & (t < end)
        rate = np.where(inside, frequency(code) * (1 + share * (t - start) / (end - start)), 0)
        # Rebuild the clock with the ramp inside that band only
        base = np.full(t.shape, frequencies[0])
        for edge, value in zip(edges, frequencies[1:]):
            base[t >= edge] = value
        base = np.where(inside, rate, base)
        phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(base[1:] * np.diff(t))])
        ck = VDD / 2 * (1 + np.sin(phase))
    vreg = np.full(t.shape, 0.38)
    return starts, tstop, {"time": t, "v(ck)": ck, "v(vreg)": vreg, "v(vreg_out)": vreg + 0.1e-3}


def geometric(code):
    return 1.1e9 * 1.07 ** code


def test_band_figures_known_answer():
    starts, tstop, waves = band_run(geometric)
    rows = osc.band_figures(waves, starts, tstop, VDD)
    found = np.array([row[0] for row in rows])
    print("GHz", np.round(found / 1e9, 5))
    assert found == pytest.approx([geometric(code) for code in osc.CODES], rel=2e-5)
    assert [row[1] for row in rows] == pytest.approx([0.38] * 16)
    assert [row[2] for row in rows] == pytest.approx([1e-3] * 16, rel=1e-6)


def test_band_figures_current_sign():
    starts, tstop, waves = band_run(geometric)
    waves["v(vreg_out)"] = waves["v(vreg)"] - 0.2e-3
    rows = osc.band_figures(waves, starts, tstop, VDD)
    assert rows[3][2] == pytest.approx(-2e-3, rel=1e-6)


@pytest.mark.parametrize("share", [0.02, -0.02])
def test_band_figures_fail_a_band_still_settling(share):
    starts, tstop, waves = band_run(geometric, drifting=(5, share))
    with pytest.raises(measure.MeasureError, match="band 5: frequency still moving"):
        osc.band_figures(waves, starts, tstop, VDD)


def test_band_figures_pass_a_small_drift():
    starts, tstop, waves = band_run(geometric, drifting=(5, 0.006))
    rows = osc.band_figures(waves, starts, tstop, VDD)
    assert rows[5][0] == pytest.approx(geometric(5) * 1.003, rel=2e-3)


def test_band_figures_fail_a_band_below_the_floor():
    starts, tstop, waves = band_run(lambda code: 0.6e9 if code == 0 else geometric(code))
    with pytest.raises(measure.MeasureError, match=r"band 0: [0-2] rising edges"):
        osc.band_figures(waves, starts, tstop, VDD)


def test_band_figures_fail_a_run_that_ended_early():
    starts, tstop, waves = band_run(geometric)
    keep = waves["time"] < 0.9 * tstop
    with pytest.raises(measure.MeasureError, match="before"):
        osc.band_figures({name: values[keep] for name, values in waves.items()}, starts, tstop, VDD)


def test_band_figures_fail_a_garbled_trace():
    starts, tstop, waves = band_run(geometric)
    waves["v(ck)"][5000] = float("nan")
    with pytest.raises(measure.MeasureError):
        osc.band_figures(waves, starts, tstop, VDD)
    starts, tstop, waves = band_run(geometric)
    with pytest.raises(measure.MeasureError):
        osc.band_figures(waves, starts[:-1], tstop, VDD)


# Schedule and sources

def test_schedule_gives_every_band_its_dwell():
    starts, tstop = osc.schedule(SWEEP)
    assert starts[0] + osc.SETTLE == pytest.approx(SWEEP.lead)
    dwells = np.diff(list(starts) + [tstop])
    connected = [0, 0, 126.8, 0, 293.4, 0, 101.8, 0, 418.0, 0, 74.4, 0, 150.8, 0, 49.4, 0]
    expected = [osc.SETTLE + osc.LOAD_SETTLE * load + osc.CYCLES / (SWEEP.floor * osc.BAND_RATIO ** code)
                for code, load in zip(osc.CODES, connected)]
    print("dwells ns", np.round(dwells / NS, 3))
    assert dwells == pytest.approx(expected)


# Band loads

def ring_loads():
    """Band loads of cells/ring.sp in fF, by the bits of the switches between each plate and vreg."""
    cell = (ROOT / "cells" / "ring.sp").read_text()
    capacitors = {fields[2]: float(re.match(r"\{([\d.]+)f\*cscale\}", fields[3]).group(1))
                  for fields in (line.split() for line in cell.splitlines())
                  if fields and re.match(r"Cload", fields[0])}
    switches = {}
    for line in cell.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Nsw"):
            switches.setdefault(fields[1], []).append((int(fields[2].removeprefix("band")), fields[3]))
    loads = {}
    for plate, value in capacitors.items():
        bits, node = [], plate
        while node != "vreg":
            (bit, node), = switches[node]
            bits.append(bit)
        key = tuple(sorted(bits))
        loads[key] = loads.get(key, 0.0) + value
    return loads


def test_band_loads_match_the_ring_cell():
    found = ring_loads()
    print("loads fF", found)
    assert set(found) == set(osc.BAND_LOADS)
    for bits, value in found.items():
        assert osc.BAND_LOADS[bits] == pytest.approx(value, abs=0.05)


@pytest.mark.parametrize("previous, code, load", [
    (7, 8, 49.4 + 101.4 + 192.4 + 25.0 + 49.8),
    (8, 7, 408.8),
    (3, 4, 49.4 + 101.4 + 52.4 + 90.2),
    (4, 3, 192.4 + 176.2),
    (14, 15, 0.0),
    (15, 0, sum(osc.BAND_LOADS.values())),
    (0, 15, 0.0),
    (5, 5, 0.0),
])
def test_connected_load_known_answers(previous, code, load):
    assert osc.connected_load(previous, code) == pytest.approx(load)


@pytest.mark.parametrize("previous, code", [(-1, 3), (3, 16), (None, 3)])
def test_connected_load_refuses_a_band_out_of_range(previous, code):
    with pytest.raises(ValueError):
        osc.connected_load(previous, code)


def test_settle_grows_only_with_connected_load():
    assert osc.settle(None, 8) == osc.SETTLE
    assert osc.settle(8, 9) == osc.SETTLE
    assert osc.settle(7, 8) == pytest.approx(osc.SETTLE + 418.0 * osc.LOAD_SETTLE)
    assert osc.settle(7, 8) > osc.settle(11, 12) > osc.settle(13, 14) > osc.settle(12, 13)
    assert osc.settle(7, 8, base=2.5 * NS) == pytest.approx(osc.settle(7, 8) + 1.0 * NS)


def pwl_value(line, time):
    points = [float(value) if value != "{vdd}" else VDD
              for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return float(np.interp(time, points[0::2], points[1::2]))


def test_band_sources_step_through_every_code():
    starts, _ = osc.schedule(SWEEP)
    lines = [line for line in osc.band_sources(starts).splitlines() if line.startswith("vband")]
    assert len(lines) == 4
    for code, start in enumerate(starts):
        time = start + 2 * osc.EDGE
        bits = [pwl_value(line, time) > VDD / 2 for line in lines]
        assert sum(bit << index for index, bit in enumerate(bits)) == code


# Figures from the tuning table

def table_of(low, mid, high, vregs=(0.38, 0.45, 0.50)):
    table = {}
    for vi, freqs, vreg in zip((osc.VI_LOW, osc.VCM, osc.VI_HIGH), (low, mid, high), vregs):
        table[vi] = [(float(f), vreg, 2e-3) for f in freqs]
    return table


def tuning_table():
    low = 1.2e9 * 1.07 ** np.arange(16)
    high = 1.8 * low
    mid = 1.5 * low
    return low, mid, high


def test_figures_known_answer():
    low, mid, high = tuning_table()
    figures = osc.figures(table_of(low, mid, high))
    assert figures["f_low_ghz"] == pytest.approx(1.2)
    assert figures["f_high_ghz"] == pytest.approx(1.8 * 1.2 * 1.07 ** 15)
    assert figures["overlap_min_pct"] == pytest.approx((1.8 - 1.07) / 0.8 * 100)
    assert figures["step_min_pct"] == pytest.approx(7)
    assert figures["step_max_pct"] == pytest.approx(7)
    assert figures["span_min_pct"] == pytest.approx(80)
    assert figures["band_at_4ghz"] == int(np.argmin(np.abs(mid - 4e9)))


def test_figures_pick_the_worst_in_either_order():
    for weak, strong in ((3, 11), (11, 3)):
        low, mid, high = tuning_table()
        high[weak] = 1.5 * low[weak]
        high[strong] = 2.0 * low[strong]
        ratios = np.full(15, 1.07)
        ratios[weak], ratios[strong] = 1.05, 1.09
        mid = 1.5 * 1.2e9 * np.concatenate([[1.0], np.cumprod(ratios)])
        figures = osc.figures(table_of(low, mid, high))
        assert figures["span_min_pct"] == pytest.approx(50)
        assert figures["step_min_pct"] == pytest.approx(5)
        assert figures["step_max_pct"] == pytest.approx(9)
        assert figures["overlap_min_pct"] == pytest.approx((1.5 - 1.07) / 0.5 * 100)


@pytest.mark.parametrize("below, above, nearest", [(3.9e9, 4.2e9, 9), (3.7e9, 4.05e9, 10)])
def test_figures_band_nearest_4ghz_from_either_side(below, above, nearest):
    low, mid, high = tuning_table()
    mid = np.array([2.0e9 * 1.07 ** code for code in range(16)])
    mid[9], mid[10] = below, above
    vregs = (0.38, 0.45, 0.50)
    low_row, high_row = low.copy(), high.copy()
    low_row[nearest] = mid[nearest] - 70e-3 * 20e9
    high_row[nearest] = mid[nearest] + 50e-3 * 20e9
    figures = osc.figures(table_of(low_row, mid, high_row, vregs))
    assert figures["band_at_4ghz"] == nearest
    assert figures["f_at_4ghz_band_ghz"] == pytest.approx(mid[nearest] / 1e9)
    assert figures["kv_ghz_per_v"] == pytest.approx(20, rel=1e-6)
    assert figures["ring_ma_at_4ghz"] == pytest.approx(2)
    assert figures["vreg_at_4ghz"] == pytest.approx(0.45)


def test_figures_refuse_a_short_table():
    low, mid, high = tuning_table()
    table = table_of(low, mid, high)
    table[osc.VI_HIGH] = table[osc.VI_HIGH][:15]
    with pytest.raises(measure.MeasureError):
        osc.figures(table)
    del table[osc.VI_HIGH]
    with pytest.raises(measure.MeasureError):
        osc.figures(table)


def test_figures_refuse_a_band_that_does_not_tune():
    low, mid, high = tuning_table()
    high[4] = low[4]
    with pytest.raises(measure.MeasureError):
        osc.figures(table_of(low, mid, high))


# Operating point and start state

OP_LOG = """Warning: Model issue on line 163 :
vdd = 6.6500000000e-01
vreg = 3.8152908840e-01
vreg_out = 3.8158778518e-01
xreg.gate = 4.2807897375e-01
xr2c.gate_p = 3.1e-01
ckp = 0.0000000000e+00
n.xreg.npass#di = 6.6499941303e-01
vsup#branch = -1.2e-03
"""


def test_read_operating_point():
    state = osc.read_operating_point(OP_LOG)
    assert state["vreg"] == pytest.approx(0.3815290884)
    assert state["xreg.gate"] == pytest.approx(0.42807897375)
    assert not any("#" in name for name in state)


def test_read_operating_point_refuses_a_cut_log():
    with pytest.raises(spice.SpiceError, match="vreg"):
        osc.read_operating_point(OP_LOG.replace("vreg = ", "vreg : "))
    with pytest.raises(spice.SpiceError):
        osc.read_operating_point("")


def test_start_state_sets_the_ring_on_a_travelling_edge():
    netlist = (ROOT / "cells" / "ring.sp").read_text()
    state = osc.read_operating_point(OP_LOG)
    ic = osc.start_state(state, netlist)
    vreg = state["vreg"]
    assert ic["xring.p1"] == 0 and ic["xring.n1"] == pytest.approx(vreg)
    assert ic["xring.p2"] == pytest.approx(vreg) and ic["xring.n3"] == pytest.approx(vreg)
    assert ic["ckp"] == pytest.approx(vreg / 2) and ic["ckn"] == pytest.approx(vreg / 2)
    assert ic["xring.load3_1p"] == pytest.approx(vreg)
    assert ic["xreg.gate"] == pytest.approx(state["xreg.gate"])
    assert "xring.vreg" not in ic and "xring.band0" not in ic



def test_load_node_ties_follow_the_band_bits():
    # A plate is tied while all its bits are low; a middle node by its second digit's bit
    assert osc.load_node_connected("load3_1p", 0b0111) is True
    assert osc.load_node_connected("load3_1p", 0b1000) is False
    assert osc.load_node_connected("load32_1p", 0b0100) is False
    assert osc.load_node_connected("load32_1p", 0b0011) is True
    assert osc.load_node_connected("mid32_1p", 0b0100) is False
    assert osc.load_node_connected("mid32_1p", 0b1000) is True
    assert osc.load_node_connected("mid30_3n", 0b1000) is True
    assert osc.load_node_connected("mid30_3n", 0b0001) is False
    assert osc.load_node_connected("p1", 0b1111) is None


def test_load_resistors_name_each_open_nodes_ring_node():
    held = osc.load_resistors((ROOT / "cells" / "ring.sp").read_text())
    assert held["load3_1p"] == "p1" and held["load0_4n"] == "ckn"
    assert held["mid32_1p"] == "p1" and held["mid21_3n"] == "n3"
    assert len(held) == 36
    with pytest.raises(spice.SpiceError):
        osc.load_resistors("* no ring here\n")


def test_start_state_starts_open_load_nodes_at_their_ring_node():
    netlist = (ROOT / "cells" / "ring.sp").read_text()
    state = osc.read_operating_point(OP_LOG)
    vreg = state["vreg"]
    ic = osc.start_state(state, netlist, band=0b0111)
    # Bit 3 low keeps load3 tied; bits 0 to 2 high open theirs onto p1 (at 0), n1 (at vreg), ckp (at vreg/2)
    assert ic["xring.load3_1p"] == pytest.approx(vreg)
    assert ic["xring.load2_1p"] == 0 and ic["xring.load2_1n"] == pytest.approx(vreg)
    assert ic["xring.load0_4p"] == pytest.approx(vreg / 2)
    assert ic["xring.mid32_1p"] == 0 and ic["xring.load32_1p"] == 0
    ic = osc.start_state(state, netlist, band=0b1000)
    assert ic["xring.mid32_1p"] == pytest.approx(vreg) and ic["xring.mid30_3p"] == pytest.approx(vreg)
    assert ic["xring.load0_4p"] == pytest.approx(vreg) and ic["xring.load3_1p"] == 0


def test_start_state_refuses_an_open_load_without_its_resistor():
    netlist = (ROOT / "cells" / "ring.sp").read_text()
    cut = "\n".join(line for line in netlist.splitlines() if not line.startswith("Rload3_1p"))
    with pytest.raises(spice.SpiceError, match="load3_1p"):
        osc.start_state(osc.read_operating_point(OP_LOG), cut, band=0b1000)

def test_ring_nodes_need_a_ring():
    with pytest.raises(spice.SpiceError):
        osc.ring_nodes((ROOT / "cells" / "reg.sp").read_text())


def test_ic_lines_hold_every_node():
    ic = {f"node{index}": index / 10 for index in range(14)}
    text = osc.ic_lines(ic)
    assert text.startswith(".ic ")
    assert all(line.startswith(("+ ", ".ic ")) for line in text.splitlines())
    assert len(re.findall(r"v\(node\d+\)=", text)) == 14


# Mismatch

def test_mismatch_scales_with_fins():
    netlist = "\n".join([f"Nsmall{index} d g s b nmos_lvt nfin=1 l=21n ; size" for index in range(400)] +
                        [f"Nlarge{index} d g s b nmos_lvt nfin=100 l=21n" for index in range(400)] +
                        ["Rload a b 1k"])
    out = osc.with_mismatch(netlist, 7)
    assert out == osc.with_mismatch(netlist, 7)
    small = [float(value) for value in re.findall(r"Nsmall\S+ .* delvtrand=(\S+)", out)]
    large = [float(value) for value in re.findall(r"Nlarge\S+ .* delvtrand=(\S+)", out)]
    assert len(small) == len(large) == 400
    assert np.std(small) == pytest.approx(osc.SIGMA_VT, rel=0.15)
    assert np.std(large) == pytest.approx(osc.SIGMA_VT / 10, rel=0.15)
    assert "; size" not in out and "Rload a b 1k" in out


def test_mismatch_refuses_a_device_without_fins():
    with pytest.raises(spice.SpiceError):
        osc.with_mismatch("Nbad d g s b nmos_lvt l=21n", 7)


def test_figures_from_the_ends_of_vi_alone():
    low, mid, high = tuning_table()
    table = table_of(low, mid, high)
    del table[osc.VCM]
    figures = osc.figures(table, tuning=False)
    assert figures["f_low_ghz"] == pytest.approx(1.2)
    assert figures["overlap_min_pct"] == pytest.approx((1.8 - 1.07) / 0.8 * 100)
    assert "kv_ghz_per_v" not in figures and "step_min_pct" not in figures
    with pytest.raises(measure.MeasureError):
        osc.figures(table)


# Solver and step of the decks

def test_tuning_runs_use_klu_and_start_runs_the_default_solver():
    starts, tstop = osc.schedule(SWEEP)
    tuning = osc.tuning_deck("* header", "* cells", SWEEP, starts, tstop, {"vreg": 0.4})
    start = osc.start_deck("* header", "* cells", 15, ramp=True)
    assert re.search(r"^\.options method=trap klu$", tuning, re.MULTILINE)
    assert re.search(r"^\.options method=trap$", start, re.MULTILINE)
    assert "klu" not in start
    for deck in (tuning, start):
        assert re.search(rf"^\.tran {osc.TMAX} \S+ 0 {osc.TMAX} uic$", deck, re.MULTILINE)


def test_step_covers_the_fastest_band_with_margin():
    # Band 15 at vi high, ff -40 C (8.65 GHz, 8fb93ef), with 8 % to spare
    osc.check_steps(8.65e9 * 1.08, osc.TMAX, "ff -40 C, band 15")
