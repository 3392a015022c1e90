"""Release order of the loop decks"""

import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import loopdeck  # noqa: E402

NS = 1e-9
PS = 1e-12


def source(lines, name):
    """(first time, first level, last level) of one release source's pwl, or its constant."""
    line = next(line for line in lines if line.startswith(f"V{name} "))
    match = re.search(r"pwl\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)", line)
    if not match:
        return None, line.split()[-1], line.split()[-1]
    return float(match.group(2)), match.group(1), match.group(5)


def test_rstb_at_the_rising_edge_and_the_detector_at_the_falling_edge():
    lines = loopdeck.sources(16, 10, 12, release=24 * NS, ref_delay=100 * PS)
    rstb = source(lines, "rstb")
    pfdrst = source(lines, "pfdrst")
    preset = source(lines, "preset")
    assert rstb == (pytest.approx(24.1 * NS + loopdeck.FLOP_DELAY), "0", "{vdd}")
    assert pfdrst == (pytest.approx(26.1 * NS + loopdeck.FLOP_DELAY), "{vdd}", "0")
    assert preset == pfdrst


def test_held_open_releases_nothing():
    lines = loopdeck.sources(16, 10, 12, release=None)
    assert source(lines, "rstb") == (None, "0", "0")
    assert source(lines, "pfdrst") == (None, "{vdd}", "{vdd}")
    assert source(lines, "preset") == (None, "{vdd}", "{vdd}")


def test_rstb_may_move_and_preset_may_stay_off():
    lines = loopdeck.sources(16, 10, 12, release=8 * NS, rstb_release=5 * NS, preset=False)
    assert source(lines, "rstb")[0] == pytest.approx(5 * NS)
    assert source(lines, "pfdrst")[0] == pytest.approx(10 * NS + loopdeck.FLOP_DELAY)
    assert source(lines, "preset") == (None, "0", "0")


# Step from vpre_lo to the tap

def test_select_moves_only_the_changed_bits_one_flop_after_the_edge():
    lines = loopdeck.sources(16, 10, 12, release=None, ref_delay=100 * PS, psel=0, ptap=12,
                             select=(16 * NS, 1, 3))
    step = pytest.approx(16.1 * NS + loopdeck.FLOP_DELAY)
    assert source(lines, "psel0") == (step, "0", "{vdd}")
    assert source(lines, "psel1") == (None, "0", "0")
    # 12 is 1100 and 3 is 0011
    assert source(lines, "ptap0") == (step, "0", "{vdd}")
    assert source(lines, "ptap1") == (step, "0", "{vdd}")
    assert source(lines, "ptap2") == (step, "{vdd}", "0")
    assert source(lines, "ptap3") == (step, "{vdd}", "0")


def test_select_to_vpre_hi_keeps_the_tap():
    lines = loopdeck.sources(16, 10, 12, release=None, psel=0, ptap=12, select=(8 * NS, 2, 12))
    assert source(lines, "psel1")[0] == pytest.approx(8 * NS + loopdeck.FLOP_DELAY)
    assert source(lines, "psel0") == (None, "0", "0")
    assert all(source(lines, f"ptap{index}")[0] is None for index in range(4))


# Options and print step

def test_control_keeps_its_options_and_step_unless_told():
    lines = loopdeck.control(50 * NS, 3 * PS, "waves.dat")
    assert lines[0] == ".options method=trap trtol=1"
    assert "tran 3.000e-12 5.000000000e-08 0.000000000e+00 3.000e-12 uic" in lines
    lines = loopdeck.control(20 * NS, 50 * PS, "waves.dat", options=".options method=trap chgtol=1e-17 trtol=2",
                             tstep=1 * PS)
    assert lines[0] == ".options method=trap chgtol=1e-17 trtol=2"
    assert "tran 1.000e-12 2.000000000e-08 0.000000000e+00 5.000e-11 uic" in lines
