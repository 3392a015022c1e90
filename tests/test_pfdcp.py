"""Static phase error measurements"""

import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import pfdcp  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = 4 * NS


def pump_current(edges, widths, amplitude, leak=0.0, step=10 * PS, stop=None):
    """Pulses of amplitude after each edge (negative widths sink), on a standing leak.

    Each pulse rises and falls in 0.1 ps, and its corners are sample points, so
    the trapezoid rule integrates it exactly.
    """
    stop = stop or edges[-1] + PERIOD
    corners = [(0.0, 0.0)]
    for edge, width in zip(edges, widths):
        level = amplitude if width > 0 else -amplitude
        end = edge + abs(width)
        corners += [(edge, 0.0), (edge + 0.1 * PS, level), (end, level), (end + 0.1 * PS, 0.0)]
    corners.append((stop, 0.0))
    times, levels = zip(*corners)
    t = np.union1d(np.arange(0.0, stop, step), times)
    return t, np.interp(t, times, levels) + leak


# Charge per cycle

def test_charge_per_cycle_known_pulses():
    edges = np.array([3, 7, 11]) * NS
    widths = np.array([30, -50, 10]) * PS
    t, current = pump_current(edges, widths, 1e-6, leak=2e-12)
    found = pfdcp.charge_per_cycle(t, current, edges, PERIOD)
    expected = widths * 1e-6 + 2e-12 * PERIOD
    print(f"charges {found * 1e18} aC")
    assert found == pytest.approx(expected, abs=1e-22)


def test_charge_per_cycle_keeps_sign_and_scale():
    edges = np.array([3, 7]) * NS
    t, current = pump_current(edges, [20 * PS, 20 * PS], 1e-6)
    up = pfdcp.charge_per_cycle(t, current, edges, PERIOD)
    down = pfdcp.charge_per_cycle(t, -2 * current, edges, PERIOD)
    assert up == pytest.approx([20e-18, 20e-18], abs=1e-22)
    assert down == pytest.approx([-40e-18, -40e-18], abs=1e-22)


def test_charge_per_cycle_refuses_bad_input():
    t, current = pump_current([3 * NS], [20 * PS], 1e-6)
    with pytest.raises(pfdcp.PfdcpError):
        pfdcp.charge_per_cycle(t, current[:-1], [3 * NS], PERIOD)
    with pytest.raises(pfdcp.PfdcpError):
        pfdcp.charge_per_cycle(t[::-1], current, [3 * NS], PERIOD)
    with pytest.raises(pfdcp.PfdcpError):
        pfdcp.charge_per_cycle(t, current, [1 * NS], PERIOD)
    with pytest.raises(pfdcp.PfdcpError):
        pfdcp.charge_per_cycle(t, current, [3 * NS], 0.0)
    garbled = current.copy()
    garbled[100] = np.nan
    with pytest.raises(pfdcp.PfdcpError):
        pfdcp.charge_per_cycle(t, garbled, [3 * NS], PERIOD)


# Zero crossing

def test_zero_charge_offset_known_line():
    offsets = np.array([-40, -20, 20, 40]) * PS
    charges = 1e-6 * (offsets - 7 * PS)
    zero, slope = pfdcp.zero_charge_offset(offsets, charges)
    assert zero == pytest.approx(7 * PS, abs=1e-3 * PS)
    assert slope == pytest.approx(1e-6, rel=1e-6)


def test_zero_charge_offset_brackets_a_bent_curve():
    # Steeper beyond +20 ps: the pair around zero sets the answer, where a line
    # through all four points would not
    offsets = np.array([40, -40, 20, -20]) * PS
    charges = 1e-6 * (offsets + 5 * PS) + np.where(offsets > 20 * PS, 1e-6 * (offsets - 20 * PS), 0.0)
    zero, slope = pfdcp.zero_charge_offset(offsets, charges)
    assert zero == pytest.approx(-5 * PS, abs=1e-3 * PS)
    assert slope == pytest.approx(1e-6, rel=1e-6)


def test_zero_charge_offset_extends_past_the_ends():
    offsets = np.array([-40, -20, 20, 40]) * PS
    assert pfdcp.zero_charge_offset(offsets, 1e-6 * (offsets + 55 * PS))[0] == pytest.approx(-55 * PS)
    assert pfdcp.zero_charge_offset(offsets, 1e-6 * (offsets - 60 * PS))[0] == pytest.approx(60 * PS)


def test_zero_charge_offset_refuses_a_swapped_sign():
    offsets = np.array([-40, -20, 20, 40]) * PS
    with pytest.raises(pfdcp.PfdcpError, match="sign"):
        pfdcp.zero_charge_offset(offsets, -1e-6 * offsets)


def test_zero_charge_offset_refuses_bad_input():
    with pytest.raises(pfdcp.PfdcpError):
        pfdcp.zero_charge_offset([0.0], [1e-18])
    with pytest.raises(pfdcp.PfdcpError):
        pfdcp.zero_charge_offset([0.0, 1e-11], [1e-18])
    with pytest.raises(pfdcp.PfdcpError):
        pfdcp.zero_charge_offset([0.0, 1e-11], [1e-18, np.nan])
    with pytest.raises(pfdcp.PfdcpError):
        pfdcp.zero_charge_offset([1e-11, 1e-11], [1e-18, 2e-18])


# Worst over seeds

def test_worst_picks_largest_magnitude_in_either_order():
    values = [3e-12, -9e-12, 5e-12]
    assert pfdcp.worst(values) == (-9e-12, 1)
    assert pfdcp.worst(values[::-1]) == (-9e-12, 1)
    assert pfdcp.worst([9e-12, -3e-12]) == (9e-12, 0)
    assert pfdcp.worst([-3e-12, 9e-12]) == (9e-12, 1)


def test_worst_refuses_bad_input():
    with pytest.raises(pfdcp.PfdcpError):
        pfdcp.worst([])
    with pytest.raises(pfdcp.PfdcpError):
        pfdcp.worst([1e-12, np.inf])


# Mismatch

NETLIST = """.subckt cp_int a b vss
Nx a b vss vss nmos_lvt nfin=4 l=42n ; four fins
Ny a b
+ vss vss nmos_lvt nfin=16 l=42n
Cw a 0 {cwire}
.ends
.subckt other a vss
Nz a a vss vss nmos_lvt nfin=1 l=21n
.ends
"""


def offsets(text):
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line).group(1))
            for line in text.splitlines() if "delvtrand" in line}


def test_mismatch_is_fixed_per_seed_and_device():
    first = offsets(pfdcp.with_mismatch(NETLIST, 7, cells=("cp_int",)))
    again = offsets(pfdcp.with_mismatch(NETLIST, 7, cells=("cp_int",)))
    other = offsets(pfdcp.with_mismatch(NETLIST, 8, cells=("cp_int",)))
    assert set(first) == {"Nx", "Ny"}
    assert first == again
    assert first["Nx"] != other["Nx"]

    # A device added ahead of another leaves that one's offset alone
    added = NETLIST.replace("Nx a b", "Nw a b vss vss nmos_lvt nfin=2 l=42n\nNx a b")
    assert offsets(pfdcp.with_mismatch(added, 7, cells=("cp_int",)))["Nx"] == first["Nx"]


def test_mismatch_sigma_follows_fins():
    lines = "\n".join(f"N{index} a b vss vss nmos_lvt nfin={4 if index % 2 else 16} l=42n"
                      for index in range(4000))
    found = offsets(pfdcp.with_mismatch(f".subckt cp_int a b vss\n{lines}\n.ends\n", 3, cells=("cp_int",)))
    four = np.array([value for name, value in found.items() if int(name[1:]) % 2])
    sixteen = np.array([value for name, value in found.items() if not int(name[1:]) % 2])
    assert np.std(four) == pytest.approx(0.010, rel=0.06)
    assert np.std(sixteen) == pytest.approx(0.005, rel=0.06)


def test_mismatch_refuses_a_missing_cell_or_fin_count():
    with pytest.raises(pfdcp.PfdcpError, match="no pfd"):
        pfdcp.with_mismatch(NETLIST, 1, cells=("cp_int", "pfd"))
    with pytest.raises(pfdcp.PfdcpError, match="nfin"):
        pfdcp.with_mismatch(NETLIST.replace("nfin=4 ", ""), 1, cells=("cp_int",))


# Time step

def test_deck_opens_the_step_with_charge_tolerance():
    text = pfdcp.deck("pfdcp trial", "* header", "", ["* bench"], 20e-9, {"vx": 0.4})
    assert ".options method=trap klu itl1=1000 chgtol=1e-17 trtol=2\n" in text
    assert "tran 1.000e-12 2.000000e-08 0 5.000e-11\n" in text
    assert ".ic v(vx)=0.4\n" in text


def test_retry_deck_keeps_fine_step_and_default_tolerances():
    text = pfdcp.deck("pfdcp trial", "* header", "", ["* bench"], 20e-9, {"vx": 0.4},
                      pfdcp.TMAX_RETRY, pfdcp.TMAX_RETRY, "")
    assert ".options method=trap klu itl1=1000\n" in text
    assert "chgtol" not in text and "trtol" not in text
    assert "tran 2.000e-12 2.000000e-08 0 2.000e-12\n" in text
