"""Preset taps of the z-domain loop model"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import calibration  # noqa: E402
import zdomain  # noqa: E402


def test_tap_numbering_matches_the_sequencer():
    assert (zdomain.TAP_STEPS, zdomain.TAP_COUNT) == (calibration.TAP_STEPS, calibration.TAP_COUNT)
    assert (zdomain.LO_TAP, zdomain.MID_TAP) == (calibration.LO_TAP, calibration.MID_TAP)


def test_equal_taps_start_one_span_below_vpre_lo():
    params = {"vpre_lo": 0.40, "vpre_hi": 0.48}
    taps = zdomain.preset_taps(params)
    print(f"taps {taps[0]:.3f} to {taps[-1]:.3f} V")
    assert len(taps) == 16
    assert taps[0] == pytest.approx(0.32)
    assert taps[4] == pytest.approx(0.36)
    assert taps[8] == pytest.approx(0.40)
    assert taps[12] == pytest.approx(0.44)
    assert taps[15] == pytest.approx(0.47)
    steps = [high - low for low, high in zip(taps, taps[1:])]
    assert steps == pytest.approx([0.01] * 15)


def test_measured_taps_are_taken_as_listed():
    measured = [0.30 + 0.011 * tap for tap in range(16)]
    taps = zdomain.preset_taps({"vpre_lo": 0.40, "vpre_hi": 0.48, "vpre_taps": measured})
    assert taps == measured


@pytest.mark.parametrize("taps", [[0.4] * 8, [0.4] * 15, [0.4] * 17, "0.4", {}])
def test_a_tap_list_of_another_length_fails(taps):
    params = {"vpre_lo": 0.40, "vpre_hi": 0.48, "vpre_taps": taps}
    with pytest.raises(ValueError):
        zdomain.preset_taps(params)


def test_ptap_selects_every_tap_below_vpre_hi():
    params = zdomain.plan_params()
    loop = zdomain.Loop(params)
    low, mid, high = (params[key] for key in ("vpre_lo", "vpre_mid", "vpre_hi"))
    step = (high - low) / 8
    assert (loop.psel, loop.ptap) == (1, 12)
    assert loop.preset_voltage() == pytest.approx(mid)
    for tap in range(16):
        loop.set_controls(psel=1, ptap=tap)
        assert loop.preset_voltage() == pytest.approx(low + (tap - 8) * step)

    # ptap is four bits wide, so bit 4 is dropped and bit 3 kept
    loop.set_controls(ptap=16 + 3)
    assert loop.ptap == 3
    loop.set_controls(ptap=9)
    assert loop.preset_voltage() == pytest.approx(low + step)
    loop.set_controls(psel=2, ptap=12)
    assert loop.preset_voltage() == pytest.approx(high)
    loop.set_controls(psel=0)
    assert loop.preset_voltage() == pytest.approx(low)
