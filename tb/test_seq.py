"""Sequencer arithmetic against the calibration model"""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from harness import calibration, record

F_REF = 250e6
S_RELEASE = 6
S_LOCK_WAIT = 7
S_FAIL = 9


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


async def counter(dut, table, counted):
    """Answer each count request after its window, as freqmon does."""
    while True:
        await RisingEdge(dut.count_restart)
        await ReadOnly()
        window = int(dut.count_window.value)
        band = int(dut.band.value)
        psel = int(dut.psel.value)
        if window == 16:
            counted.append(band)
            count = table["mid"][band]
        elif window == 32:
            count = table["lo"][band] if psel == 0 else table["hi"][band]
        else:
            continue
        await ClockCycles(dut.ref_clk, window + 1)
        dut.count.value = count & 0xFFFF
        dut.count_valid.value = 1
        await RisingEdge(dut.ref_clk)
        dut.count_valid.value = 0


async def run_sequence(dut, n, table, band_override=None):
    counted = []
    await Timer(1, unit="ns")
    dut.ref_rst_n.value = 0
    dut.n_cfg.value = n
    dut.band_ovr_en.value = band_override is not None
    dut.band_ovr.value = band_override or 0
    dut.code_ovr_en.value = 0
    dut.code_ovr.value = 16
    dut.start.value = 0
    dut.ref_dead.value = 0
    dut.count.value = 0
    dut.count_valid.value = 0
    dut.lock_in.value = 0
    await Timer(5, unit="ns")
    task = cocotb.start_soon(counter(dut, table, counted))
    await RisingEdge(dut.ref_clk)
    dut.ref_rst_n.value = 1
    for _ in range(2000):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if int(dut.state.value) in (S_RELEASE, S_LOCK_WAIT, S_FAIL):
            break
    else:
        task.cancel()
        raise AssertionError("the sequencer did not end within 2000 cycles")
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    task.cancel()
    return int(dut.band.value), int(dut.icp.value), int(dut.fail.value), counted


@cocotb.test()
async def test_calibration_mirror(dut):
    cocotb.start_soon(Clock(dut.ref_clk, 4, unit="ns").start())
    mismatches = []
    runs = 0

    # Pump codes, clamps and ties
    for n, count_lo, count_hi in code_cases():
        table = {"lo": [count_lo] * 16, "hi": [count_hi] * 16, "mid": [0] * 16}
        band, code, fail, _ = await run_sequence(dut, n, table, band_override=7)
        expected_code, clamped = calibration.pump_code(n, count_lo, count_hi)
        expected = (7, expected_code, calibration.FAIL_CLAMP if clamped else calibration.FAIL_NONE)
        runs += 1
        if (band, code, fail) != expected:
            mismatches.append(f"N {n} counts {count_lo}/{count_hi}: logic {(band, code, fail)}, "
                              f"model {expected}")
    dut._log.info("%d pump-code cases run", runs)

    # Band search and gain calibration
    for table in search_cases():
        n = table["n"]
        band, code, fail, counted = await run_sequence(dut, n, table)
        expected = expected_search(table)
        runs += 1
        if (band, code, fail, counted) != expected:
            mismatches.append(f"N {n} mid {table['mid']}: logic {(band, code, fail, counted)}, "
                              f"model {expected}")
        dut._log.info("N %d: band %d, code %d, failure %d, bands counted %s", n, band, code,
                      fail, counted)
    for line in mismatches:
        dut._log.error(line)
    record("mirror_cases", runs)
    record("mirror_mismatches", len(mismatches))
    assert not mismatches, f"{len(mismatches)} of {runs} cases differ from the model"
