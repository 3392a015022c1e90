"""Sequencer arithmetic, and the logic against it"""

import math
import pathlib
import random
import re
import sys
from fractions import Fraction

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


def test_tap_constants():
    assert (calibration.TAP_STEPS, calibration.TAP_COUNT) == (8, 16)
    assert (calibration.LO_TAP, calibration.MID_TAP) == (8, 12)


@pytest.mark.parametrize("n, count_lo, count_hi, tap", [
    (16, 500, 516, 14),     # 8 + 8 * 12 / 16
    (16, 505, 516, 13),     # 8 + 8 * 7 / 11 = 13.09
    (16, 511, 527, 9),      # exactly 8.5 rounds up
    (16, 509, 525, 10),     # exactly 9.5 rounds up
    (16, 497, 513, 16),     # 15.5 rounds up to vpre_hi
    (16, 498, 514, 15),     # 15.0
    (16, 512, 528, 8),      # target on count_lo
    (16, 496, 512, 16),     # target on count_hi
    (16, 480, 496, 16),     # target above count_hi
    (16, 513, 529, 8),      # half a step below count_lo rounds up
    (16, 514, 530, 7),      # one step below count_lo
    (16, 516, 532, 6),      # a quarter span below count_lo
    (16, 520, 536, 4),      # half a span below count_lo
    (16, 527, 543, 1),      # exactly 0.5 rounds up
    (16, 528, 544, 0),      # one span below count_lo
    (16, 536, 552, 0),      # a span and a half below count_lo
    (13, 422, 429, 1),      # 8 - 8 * 6 / 7 = 1.14
    (13, 419, 426, 5),      # 8 - 8 * 3 / 7 = 4.57
    (12, 400, 440, 5),      # 8 - 8 * 16 / 40 = 4.8
    (16, 512, 512, 12),     # no span
    (16, 530, 500, 12),     # negative span
    (16, 528, 512, 12),     # negative span, the target on count_hi
    (18, 0, 65535, 8),      # 8.07 at the largest span
    (18, 20000, 65535, 5),  # 8 - 3.41
    (18, 32768, 65535, 0),  # 8 - 7.86
    (10, 65534, 65535, 0),  # far below count_lo at the largest count
    (10, 65535, 65535, 12),  # no span at the largest count
])
def test_preset_tap_known_answers(n, count_lo, count_hi, tap):
    assert calibration.preset_tap(n, count_lo, count_hi) == tap


def test_preset_select_takes_vpre_hi_for_the_top_tap():
    assert calibration.preset_select(16, 497, 513) == (calibration.PSEL_HI, calibration.MID_TAP)
    assert calibration.preset_select(16, 498, 514) == (calibration.PSEL_MID, 15)
    assert calibration.preset_select(16, 512, 528) == (calibration.PSEL_MID, 8)
    assert calibration.preset_select(16, 520, 536) == (calibration.PSEL_MID, 4)
    assert calibration.preset_select(16, 528, 544) == (calibration.PSEL_MID, 0)
    assert calibration.preset_select(16, 512, 512) == (calibration.PSEL_MID, calibration.MID_TAP)


def test_preset_tap_is_the_nearest_level_on_the_line():
    # Levels in steps of span/8 from one span below count_lo to count_hi
    rng = random.Random(20261221)
    checked = 0
    for _ in range(4000):
        n = rng.randint(10, 18)
        count_lo = 32 * n + rng.randint(-250, 150)
        count_hi = count_lo + rng.randint(1, 200)
        span = count_hi - count_lo
        position = 8 + Fraction(8 * (32 * n - count_lo), span)
        tap = calibration.preset_tap(n, count_lo, count_hi)
        if position <= 0:
            assert tap == 0
        elif position >= 16:
            assert tap == 16
        else:
            assert abs(position - tap) <= Fraction(1, 2)
            assert abs(position - tap) < Fraction(1, 2) or tap > position
            checked += 1
    print(f"{checked} of 4000 random counts between the end taps")
    assert checked > 1000


def divided_tap(n, count_lo, count_hi, bits, steps=5):
    """The logic's restoring division of the tap, with its remainder held in bits."""
    target, span = 32 * n, count_hi - count_lo
    offset = target + count_hi - 2 * count_lo
    if span <= 0 or offset <= 0 or target >= count_hi:
        return calibration.preset_tap(n, count_lo, count_hi)
    mask = (1 << bits) - 1
    remainder, divisor, quotient = (16 * offset + span) & mask, (span << steps) & mask, 0
    for _ in range(steps):
        fits = remainder >= divisor
        quotient = quotient << 1 | fits
        remainder = ((remainder - divisor if fits else remainder) << 1) & mask
    return quotient


def tap_variants():
    """Taps with the counts swapped, without the rounding, counted from count_hi, without
    the taps below vpre_lo, and divided with a remainder one bit short."""
    def floor(n, count_lo, count_hi):
        target, span = 32 * n, count_hi - count_lo
        if span <= 0:
            return calibration.MID_TAP
        return min(max(8 + 8 * (target - count_lo) // span, 0), 16)

    def from_hi(n, count_lo, count_hi):
        return 16 - calibration.preset_tap(n, count_lo, count_hi)

    def from_lo(n, count_lo, count_hi):
        return max(calibration.preset_tap(n, count_lo, count_hi), calibration.LO_TAP)

    return {"swapped counts": lambda n, lo, hi: calibration.preset_tap(n, hi, lo),
            "no rounding": floor, "counted from count_hi": from_hi,
            "no taps below vpre_lo": from_lo,
            "a 21-bit remainder": lambda n, lo, hi: divided_tap(n, lo, hi, 21)}


def test_division_matches_the_mirror_at_22_bits():
    import test_seq
    rng = random.Random(20261222)
    cases = test_seq.tap_cases() + test_seq.code_cases()
    cases += [(rng.randint(10, 18), rng.randint(0, 65535), rng.randint(0, 65535))
              for _ in range(4000)]
    cases += [(n, 0, 65535) for n in range(10, 19)] + [(n, 1000, 65535) for n in range(10, 19)]
    differ = [case for case in cases if divided_tap(*case, 22) != calibration.preset_tap(*case)]
    short = [case for case in cases if divided_tap(*case, 21) != calibration.preset_tap(*case)]
    print(f"{len(cases)} counts: {len(differ)} differ at 22 bits, {len(short)} at 21 bits")
    assert not differ and short


def test_mirror_cases_tell_a_wrong_tap():
    import test_seq
    cases = test_seq.tap_cases() + test_seq.code_cases()
    taps = {calibration.preset_tap(*case) for case in cases}
    assert taps == set(range(17))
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
