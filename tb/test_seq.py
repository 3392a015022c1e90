"""Sequencer arithmetic against the calibration model"""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from harness import calibration, record

F_REF = 250e6
S_DIVIDE = 5
S_FAIL = 9
S_TAP = 13


def oscillator(n, f0, step, gain, offset=0):
    """Counts of a ring whose bands step by `step` from f0, gain as a share of f per preset side."""
    mid = [int(16 * f0 * step ** b / F_REF) + offset for b in range(16)]
    lo = [int(32 * f0 * step ** b * (1 - gain) / F_REF) for b in range(16)]
    hi = [int(32 * f0 * step ** b * (1 + gain) / F_REF) for b in range(16)]
    return {"n": n, "mid": mid, "lo": lo, "hi": hi}


def code_cases():
    """Pump codes with the band overridden: (N, count_lo, count_hi)."""
    cases = []
    for n in range(10, 19):
        for span in (-3, 0, 1, 2, 5, 12, 24, 25, 40, 60, 77, 100, 400, 2779, 2800, 6000):
            cases.append((n, 500, 500 + span))
    # Exact halves round up (N = 16 is the only ratio that makes them)
    cases += [(16, 300, 300 + span) for span in (130, 190, 494)]
    return cases


def tap_cases():
    """Preset taps with the band and the code overridden: (N, count_lo, count_hi)."""
    cases = []

    # Every tap over a span of 16 counts at N = 16, each exact half, and the
    # target from over one span below count_lo, through a quarter and a half
    # span below it, on it and on count_hi, to above count_hi
    cases += [(16, 512 - offset, 528 - offset) for offset in range(-20, 19)]

    # A span of 7, so that no half is exact, above and below count_lo
    cases += [(13, 416 - offset, 423 - offset) for offset in range(-9, 8)]

    # Spans of one and two counts, the target on either count and one span below count_lo
    cases += [(16, 511, 512), (16, 512, 513), (18, 575, 577), (16, 513, 514), (16, 513, 515),
              (16, 514, 516)]

    # Spans of zero and less, with the target on, below and above the counts
    cases += [(10, 320, 320), (10, 300, 300), (10, 340, 340), (10, 330, 325), (12, 380, 370)]

    # A fast band at N = 10 to 12, its lock point up to a span below vpre_lo
    cases += [(10, 360, 400), (11, 380, 420), (12, 400, 440), (10, 345, 385), (12, 430, 470)]

    # Wide spans, the target one count inside either end, and the largest counts
    cases += [(18, 0, 600), (18, 1, 577), (10, 319, 60000), (18, 0, 65535), (14, 100, 40000),
              (10, 1, 65535), (18, 20000, 65535), (18, 32768, 65535), (10, 65534, 65535),
              (10, 65535, 65535), (18, 65535, 0)]
    return cases


def search_cases():
    """Full band search and gain calibration on made-up count tables."""
    rng = random.Random(20261221)
    cases = []
    for _ in range(40):
        cases.append(oscillator(rng.randint(10, 18), rng.uniform(1.6e9, 2.6e9),
                                rng.uniform(1.05, 1.11), rng.uniform(0.03, 0.12)))

    # Every band too slow, every band too fast
    cases.append(oscillator(18, 1.0e9, 1.07, 0.075))
    cases.append(oscillator(10, 5.0e9, 1.07, 0.075))

    # Target beyond band 15 at vpre_hi, below band 0 at vpre_lo, within the
    # end bands' reach and beyond it
    cases.append(oscillator(18, 4.5e9 / 1.07 ** 15 * 0.95, 1.07, 0.03))
    cases.append(oscillator(10, 2.5e9 * 1.05, 1.07, 0.03))
    cases.append(oscillator(18, 4.5e9 / 1.07 ** 15 * 0.88, 1.07, 0.03))
    cases.append(oscillator(10, 2.5e9 * 1.14, 1.07, 0.03))

    # Narrow bands: the gain check moves one band, up and down, and once more is not enough
    for n, f0 in ((16, 2.05e9), (16, 2.09e9), (13, 1.55e9), (17, 2.3e9)):
        cases.append(oscillator(n, f0, 1.10, 0.02))

    # The band found and the one above tied, or one count nearer either way,
    # with the band found odd and even
    for band in (5, 6, 9, 14):
        for below, above in ((250, 262), (251, 260), (252, 261)):
            table = oscillator(16, 2.0e9, 1.07, 0.075)
            table["mid"] = [below - 10 * (band - b) if b <= band else above + 10 * (b - band - 1)
                            for b in range(16)]
            table["lo"] = [32 * 16 - 20] * 16
            table["hi"] = [32 * 16 + 20] * 16
            cases.append(table)

    # Counts exactly at 16*N and presets exactly at 32*N
    table = oscillator(12, 2.0e9, 1.07, 0.075)
    table["mid"] = [150 + 10 * b for b in range(16)]
    table["mid"][4] = 192
    table["lo"][4], table["hi"][4] = 384, 420
    cases.append(table)
    table = dict(table, lo=list(table["lo"]), hi=list(table["hi"]))
    table["lo"][4], table["hi"][4] = 350, 384
    cases.append(table)
    return cases


def expected_search(table):
    n = table["n"]
    band, counted = calibration.band_search(lambda b: table["mid"][b], n)
    band, code, fail = calibration.gain_calibration(
        lambda b: (table["lo"][b], table["hi"][b]), band, n)
    return band, code, fail, counted


def expected_select(table, band, fail):
    """psel and ptap that the tap sets from the final band's counts, None where no tap is taken."""
    if fail in (calibration.FAIL_ABOVE, calibration.FAIL_BELOW):
        return None
    return calibration.preset_select(table["n"], table["lo"][band], table["hi"][band])


async def counter(dut, table, counted, gains):
    """Answer each count request after its window, as freqmon does, and list the presets of the gain counts."""
    while True:
        await RisingEdge(dut.count_restart)
        await ReadOnly()
        window = int(dut.count_window.value)
        band = int(dut.band.value)
        psel = int(dut.psel.value)
        if window == 16:
            counted.append(band)
            count = table["mid"][band]
        elif window == 32 and not int(dut.rstb.value):
            if psel not in (calibration.PSEL_LO, calibration.PSEL_HI):
                raise AssertionError(f"gain count requested at psel {psel}, not at a preset")
            gains.append(psel)
            count = table["lo"][band] if psel == calibration.PSEL_LO else table["hi"][band]
        else:
            continue
        await ClockCycles(dut.ref_clk, window + 1)
        dut.count.value = count & 0xFFFF
        dut.count_valid.value = 1
        await RisingEdge(dut.ref_clk)
        dut.count_valid.value = 0


def select(dut):
    return int(dut.psel.value), int(dut.ptap.value)


def tap_index(psel_ptap):
    """Tap 0 to 16 that a psel and ptap pair holds vi at, TAP_COUNT for vpre_hi."""
    psel, ptap = psel_ptap
    return calibration.TAP_COUNT if psel == calibration.PSEL_HI else ptap


async def run_sequence(dut, n, table, band_override=None, code_override=None):
    """Calibrate once; returns the outcome, the bands counted and the preset selects.

    The selects are those held on entry to TAP while the tap is computed
    and those set on entry to DIVIDE (None if not reached), those at the
    release with the cycles since the tap was set (None without a release),
    and those one cycle after the end. The gain counts' presets are listed
    in order.
    """
    counted = []
    gains = []
    await Timer(1, unit="ns")
    dut.ref_rst_n.value = 0
    dut.n_cfg.value = n
    dut.band_ovr_en.value = band_override is not None
    dut.band_ovr.value = band_override or 0
    dut.code_ovr_en.value = code_override is not None
    dut.code_ovr.value = code_override or 16
    dut.start.value = 0
    dut.ref_dead.value = 0
    dut.count.value = 0
    dut.count_valid.value = 0
    dut.lock_in.value = 0
    await Timer(5, unit="ns")
    task = cocotb.start_soon(counter(dut, table, counted, gains))
    await RisingEdge(dut.ref_clk)
    dut.ref_rst_n.value = 1
    held = tap = tap_cycle = release = None
    for cycle in range(2000):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        state = int(dut.state.value)
        if state == S_TAP and held is None:
            held = select(dut)
        if state == S_DIVIDE and tap is None:
            tap, tap_cycle = select(dut), cycle
        if int(dut.rstb.value):
            release = select(dut) + (cycle - tap_cycle if tap is not None else None,)
            break
        if state == S_FAIL:
            break
    else:
        task.cancel()
        raise AssertionError("the sequencer did not end within 2000 cycles")
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    task.cancel()
    outcome = int(dut.band.value), int(dut.icp.value), int(dut.fail.value)
    return outcome, counted, {"held": held, "tap": tap, "release": release, "end": select(dut),
                              "gains": gains}


def select_errors(selects, expected, fail):
    """Ways in which the preset selects differ from the model's tap, or at a failure from the middle tap."""
    errors = []
    gains = selects["gains"]
    if not gains or gains != [calibration.PSEL_HI, calibration.PSEL_LO] * (len(gains) // 2):
        errors.append(f"gain counts at psel {gains}, not vpre_hi then vpre_lo")
    if expected is not None and selects["held"] != (calibration.PSEL_LO, calibration.MID_TAP):
        errors.append(f"held psel and ptap {selects['held']} while the tap was computed, not vpre_lo")
    if selects["tap"] != expected:
        errors.append(f"tap {selects['tap']}, model {expected}")
    release = selects["release"]
    if fail == calibration.FAIL_NONE:
        if release is None:
            errors.append("no release")
        else:
            if release[:2] != expected:
                errors.append(f"released at {release[:2]}, model {expected}")
            wait = calibration.tap_settle_cycles(tap_index(expected))
            if release[2] is None or release[2] < wait:
                errors.append(f"released {release[2]} cycles after the tap was set, not {wait}")
    elif selects["end"] != (calibration.PSEL_MID, calibration.MID_TAP):
        errors.append(f"failed with psel and ptap {selects['end']}")
    return errors


class Mirror:
    """Mismatches against the model, and the cycles on the tap before each release."""

    def __init__(self):
        self.runs = 0
        self.mismatches = []
        self.settles = []

    def judge(self, label, outcome, expected, selects, expected_tap, fail):
        self.runs += 1
        errors = [] if outcome == expected else [f"logic {outcome}, model {expected}"]
        errors += select_errors(selects, expected_tap, fail)
        if selects["release"] and selects["release"][2] is not None:
            self.settles.append(selects["release"][2])
        if errors:
            self.mismatches.append(f"{label}: " + "; ".join(errors))


def flat_table(n, count_lo, count_hi):
    return {"n": n, "lo": [count_lo] * 16, "hi": [count_hi] * 16, "mid": [0] * 16}


@cocotb.test()
async def test_calibration_mirror(dut):
    cocotb.start_soon(Clock(dut.ref_clk, 4, unit="ns").start())
    mirror = Mirror()

    # Pump codes, clamps and ties
    for n, count_lo, count_hi in code_cases():
        table = flat_table(n, count_lo, count_hi)
        outcome, _, selects = await run_sequence(dut, n, table, band_override=7)
        code, clamped = calibration.pump_code(n, count_lo, count_hi)
        fail = calibration.FAIL_CLAMP if clamped else calibration.FAIL_NONE
        mirror.judge(f"N {n} counts {count_lo}/{count_hi}", outcome, (7, code, fail), selects,
                     expected_select(table, 7, fail), fail)
    dut._log.info("%d pump-code cases run", mirror.runs)

    # Preset taps, released with the code overridden
    for n, count_lo, count_hi in tap_cases():
        table = flat_table(n, count_lo, count_hi)
        outcome, _, selects = await run_sequence(dut, n, table, band_override=7, code_override=16)
        fail = calibration.FAIL_NONE
        mirror.judge(f"N {n} counts {count_lo}/{count_hi}", outcome, (7, 16, fail), selects,
                     expected_select(table, 7, fail), fail)
        dut._log.info("N %d, counts %d/%d: psel and ptap %s at the tap, %s at release", n,
                      count_lo, count_hi, selects["tap"], selects["release"])

    # Band search and gain calibration
    for table in search_cases():
        n = table["n"]
        outcome, counted, selects = await run_sequence(dut, n, table)
        expected = expected_search(table)
        band, fail = expected[0], expected[2]
        mirror.judge(f"N {n} mid {table['mid']}", (*outcome, counted), expected, selects,
                     expected_select(table, band, fail), fail)
        dut._log.info("N %d: band %d, code %d, failure %d, bands counted %s, psel and ptap %s",
                      n, *outcome, counted, selects["tap"])

    for line in mirror.mismatches:
        dut._log.error(line)
    record("mirror_cases", mirror.runs)
    record("mirror_mismatches", len(mirror.mismatches))
    record("mirror_releases", len(mirror.settles))
    record("mirror_tap_settle_cycles", min(mirror.settles) if mirror.settles else None)
    assert mirror.settles, "no case released the loop"
    assert not mirror.mismatches, f"{len(mirror.mismatches)} of {mirror.runs} cases differ from the model"
