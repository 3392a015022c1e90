"""Sequencer arithmetic, and the logic against it"""

import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))
import calibration  # noqa: E402


def test_k0_from_the_loop_targets():
    expected = 2 * math.pi * 4.8e6 * 32 * 20 * 1.0 / 250e6
    assert calibration.K0 == pytest.approx(expected)
    assert calibration.K0 == pytest.approx(77.21, abs=0.01)
    assert calibration.K0_X16 == 1235


@pytest.mark.parametrize("n, span, code, clamped", [
    (16, 77, 16, False),    # 77.19 * 16 / 77 = 16.04
    (10, 50, 15, False),    # 15.44
    (18, 40, 31, True),     # 34.7
    (16, 130, 10, False),   # exactly 9.5 rounds up
    (16, 190, 7, False),    # exactly 6.5 rounds up
    (16, 131, 9, False),    # 9.43
    (10, 2000, 1, True),    # 0.39
])
def test_pump_code_known_answers(n, span, code, clamped):
    assert calibration.pump_code(n, 400, 400 + span) == (code, clamped)


def test_pump_code_clamps_a_span_of_zero_or_less():
    assert calibration.pump_code(16, 500, 500) == (31, True)
    assert calibration.pump_code(16, 500, 480) == (31, True)


def test_pump_code_halves_the_code_for_twice_the_span():
    low, _ = calibration.pump_code(16, 0, 40)
    high, _ = calibration.pump_code(16, 0, 80)
    assert (low, high) == (31, 15)


def counts(f0=2.1e9, step=1.07, window=16):
    return lambda band: int(window * f0 * step ** band / 250e6)


def test_band_search_nearest_band():
    band, counted = calibration.band_search(counts(), 16)
    frequencies = [2.1e9 * 1.07 ** b for b in range(16)]
    assert band == min(range(16), key=lambda b: abs(int(16 * frequencies[b] / 250e6) - 256))
    assert counted[:4] == [8, 12, 10, 9]


@pytest.mark.parametrize("below, above, expected", [(250, 262, 5), (251, 260, 6), (252, 261, 5)])
def test_band_search_ties_go_to_the_lower_band(below, above, expected):
    table = [below - 10 * (5 - b) if b <= 5 else above + 10 * (b - 6) for b in range(16)]
    assert calibration.band_search(lambda b: table[b], 16)[0] == expected
    table = [below - 10 * (6 - b) if b <= 6 else above + 10 * (b - 7) for b in range(16)]
    assert calibration.band_search(lambda b: table[b], 16)[0] == expected + 1


def test_band_search_at_the_range_ends():
    band, counted = calibration.band_search(counts(f0=9e9), 10)
    assert band == 0 and counted == [8, 4, 2, 1, 0]
    band, counted = calibration.band_search(counts(f0=0.5e9), 18)
    assert band == 15 and counted == [8, 12, 14, 15]


def presets(f0, step, gain):
    def count(band):
        f = f0 * step ** band
        return int(32 * f * (1 - gain) / 250e6), int(32 * f * (1 + gain) / 250e6)
    return count


def test_gain_calibration_moves_one_band_toward_the_target():
    # Band 5 too slow at vpre_hi: one move up, and band 6 holds the target
    band, code, fail = calibration.gain_calibration(presets(4.0e9 / 1.10 ** 6, 1.10, 0.075), 5, 16)
    assert (band, fail) == (6, calibration.FAIL_NONE)
    band, code, fail = calibration.gain_calibration(presets(4.0e9 / 1.10 ** 6, 1.10, 0.075), 7, 16)
    assert (band, fail) == (6, calibration.FAIL_NONE)


def test_gain_calibration_failure_codes():
    assert calibration.gain_calibration(presets(1e9, 1.07, 0.05), 15, 18)[2] == calibration.FAIL_ABOVE
    assert calibration.gain_calibration(presets(9e9, 1.07, 0.05), 0, 10)[2] == calibration.FAIL_BELOW
    clamp = calibration.gain_calibration(lambda band: (500, 520), 3, 16)
    assert clamp == (3, 31, calibration.FAIL_CLAMP)


def test_end_bands_keep_a_target_within_one_and_a_half_spans():
    # Span 40 counts at N = 10 and 60 at N = 18, so the reach is 60 and 90 counts
    def table(count_lo, span):
        return lambda band: (count_lo, count_lo + span)

    target = 32 * 10
    assert calibration.gain_calibration(table(target + 60, 40), 0, 10)[2] == calibration.FAIL_NONE
    assert calibration.gain_calibration(table(target + 61, 40), 0, 10)[2] == calibration.FAIL_BELOW
    target = 32 * 18
    assert calibration.gain_calibration(table(target - 150, 60), 15, 18)[2] == calibration.FAIL_NONE
    assert calibration.gain_calibration(table(target - 151, 60), 15, 18)[2] == calibration.FAIL_ABOVE


def test_end_band_reach_rounds_half_a_span_down():
    # Span 41 counts: reach 61, not 62
    assert calibration.gain_calibration(lambda band: (381, 422), 0, 10)[2] == calibration.FAIL_NONE
    assert calibration.gain_calibration(lambda band: (382, 423), 0, 10)[2] == calibration.FAIL_BELOW


def test_end_band_without_a_span_has_no_reach():
    assert calibration.gain_calibration(lambda band: (330, 330), 0, 10)[2] == calibration.FAIL_BELOW
    assert calibration.gain_calibration(lambda band: (560, 550), 15, 18)[2] == calibration.FAIL_ABOVE


def test_monitor_limit_rounds_two_percent_of_the_window():
    assert [calibration.monitor_limit(n) for n in (10, 16, 18)] == [51, 82, 92]


def test_monitor_limit_matches_the_logic():
    text = (ROOT / "rtl" / "seq.sv").read_text()
    table = {int(n): int(limit) for n, limit in
             re.findall(r"5'd(\d+):\s+monitor_limit = 16'd(\d+);", text)}
    assert table == {n: calibration.monitor_limit(n) for n in range(10, 19)}


@pytest.mark.parametrize("n, count_lo, count_hi, tap", [
    (16, 500, 516, 6),      # 8 * 12 / 16
    (16, 505, 516, 5),      # 8 * 7 / 11 = 5.09
    (16, 511, 527, 1),      # exactly 0.5 rounds up
    (16, 509, 525, 2),      # exactly 1.5 rounds up
    (16, 497, 513, 8),      # 7.5 rounds up to the top tap
    (16, 498, 514, 7),      # 7.0
    (16, 512, 528, 0),      # target on count_lo
    (16, 496, 512, 8),      # target on count_hi
    (16, 520, 536, 0),      # target below count_lo
    (16, 480, 496, 8),      # target above count_hi
    (16, 512, 512, 4),      # no span
    (16, 530, 500, 4),      # negative span
])
def test_preset_tap_known_answers(n, count_lo, count_hi, tap):
    assert calibration.preset_tap(n, count_lo, count_hi) == tap


def test_preset_select_takes_vpre_hi_for_the_top_tap():
    assert calibration.preset_select(16, 497, 513) == (calibration.PSEL_HI, calibration.MID_TAP)
    assert calibration.preset_select(16, 498, 514) == (calibration.PSEL_MID, 7)
    assert calibration.preset_select(16, 512, 528) == (calibration.PSEL_MID, 0)
    assert calibration.preset_select(16, 512, 512) == (calibration.PSEL_MID, calibration.MID_TAP)


def tap_variants():
    """Taps with the counts swapped, without the rounding, and counted from count_hi."""
    def floor(n, count_lo, count_hi):
        target, span = 32 * n, count_hi - count_lo
        if span <= 0:
            return calibration.MID_TAP
        return min(max(8 * (target - count_lo) // span, 0), 8)

    def from_hi(n, count_lo, count_hi):
        return 8 - calibration.preset_tap(n, count_lo, count_hi)

    return {"swapped counts": lambda n, lo, hi: calibration.preset_tap(n, hi, lo),
            "no rounding": floor, "counted from count_hi": from_hi}


def test_mirror_cases_tell_a_wrong_tap():
    import test_seq
    cases = test_seq.tap_cases() + test_seq.code_cases()
    taps = {calibration.preset_tap(*case) for case in cases}
    assert taps == set(range(9))
    for name, variant in tap_variants().items():
        differ = [case for case in cases if variant(*case) != calibration.preset_tap(*case)]
        print(f"{name}: {len(differ)} of {len(cases)} mirror cases differ")
        assert differ, f"no mirror case tells a tap with {name}"


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_logic_matches_the_model(tmp_path, simulator):
    import runner
    print(f"mirror of seq on {simulator}")
    figures, tests, failures, log = runner.run(simulator, "seq", "test_seq", tmp_path,
                                               name="mirror")
    assert failures == 0, f"the logic differs from the model (log in {log})"
    assert figures["mirror_mismatches"] == 0
    assert figures["mirror_cases"] > 200
    assert figures["mirror_releases"] > 100
    assert figures["mirror_tap_settle_cycles"] >= calibration.TAP_SETTLE_CYCLES
