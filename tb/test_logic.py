"""Self-test cases of the logic around the loop model"""

import copy
import math

import cocotb
from cocotb.triggers import RisingEdge

from harness import (A_BAND, A_CODE, A_CONTROL, A_DIVIDE, A_FAIL, A_FLAGS, A_MONITOR,
                     A_STATUS, S_FAIL, S_LOCK_WAIT, Harness, calibration, case, now_s,
                     record, zdomain)

WINDOW_S = 256 / 250e6
COLDSTART_WATCHDOG_S = 6e-6


def params():
    return case().get("params") or zdomain.plan_params()


async def locked_harness(dut, n=16):
    harness = Harness(dut, params(), n=n)
    await harness.cold_start()
    if not harness.lock_times:
        raise AssertionError(f"no lock at N = {n}: state {harness.state()}, "
                             f"failure code {harness.fail_code()}")
    return harness


# Cold start

@cocotb.test()
async def test_cold_start(dut):
    n = int(case().get("n", 16))
    harness = Harness(dut, params(), n=n, seed=case().get("seed"))
    ended = await harness.cold_start(limit_s=COLDSTART_WATCHDOG_S)
    if int(dut.n.value) != n:
        raise AssertionError(f"the divider runs at N = {int(dut.n.value)}, not {n}")
    fail = harness.fail_code()
    settled = math.inf
    if ended and not fail:
        # Keep running until the phase error has settled or the budget is spent
        await harness.run(until=lambda: harness.settled_since() < now_s() - 200e-9,
                          limit_s=harness.reset_release_s + COLDSTART_WATCHDOG_S)
        settled = harness.settled_since()
    outcome = {"band": int(dut.band.value), "code": int(dut.icp.value), "fail": fail,
               "watchdog_us": COLDSTART_WATCHDOG_S * 1e6}
    if harness.release_times:
        outcome["release_us"] = (harness.release_times[0] - harness.reset_release_s) * 1e6

    # Record a failed start before the test fails, so that the bench can judge it
    failure = None
    if not ended:
        failure = f"no lock and no failure code at N = {n} within {COLDSTART_WATCHDOG_S * 1e6:.0f} us"
    elif fail:
        failure = f"calibration failed at N = {n} with code {fail}"
    elif settled == math.inf:
        failure = f"the phase error did not settle within 60 ps at N = {n}"
    if failure:
        record("coldstart", dict(outcome, lock_us=None, failure=failure))
        raise AssertionError(failure)

    lock_us = (max(harness.lock_times[0], settled) - harness.reset_release_s) * 1e6
    dut._log.info("N = %d: lock %.3f us after reset, band %d, code %d",
                  n, lock_us, int(dut.band.value), int(dut.icp.value))
    record("coldstart", dict(outcome, lock_us=lock_us,
                             lock_raised_us=(harness.lock_times[0] - harness.reset_release_s) * 1e6,
                             settled_us=(settled - harness.reset_release_s) * 1e6))


@cocotb.test()
async def test_band_boundaries(dut):
    """Cold starts at N = 16 with the target placed across one band step."""
    times = []
    for fraction in (0.0, 0.25, 0.5, 0.75):
        changed = copy.deepcopy(params())
        scale = 16 * changed["f_ref"] / 1.07 ** fraction / (2.1e9 * 1.07 ** 10)
        for curve in changed["ring"].values():
            curve["freq_hz"] = [f * scale for f in curve["freq_hz"]]
        harness = Harness(dut, changed, n=16)
        await harness.cold_start()
        fail = harness.fail_code()
        if not harness.lock_times or fail:
            raise AssertionError(f"target {fraction:.2f} of a band step above band 10: "
                                 f"no lock, failure code {fail}")
        lock_us = (harness.lock_times[0] - harness.reset_release_s) * 1e6
        times.append(lock_us)
        dut._log.info("target %.2f of a band step above band 10: band %d, code %d, lock %.2f us",
                      fraction, int(dut.band.value), int(dut.icp.value), lock_us)
    record("boundary_lock_us", max(times))


# Registers

@cocotb.test()
async def test_registers(dut):
    harness = Harness(dut, params())
    await harness.start()
    for _ in range(3):
        await RisingEdge(dut.pclk)

    # Check the reset values
    assert await harness.read(A_DIVIDE) == 16
    assert await harness.read(A_FLAGS) == 0

    # Refuse N outside 10..18, keep the old value and flag it
    for value in (9, 19, 0, 31):
        await harness.write(A_DIVIDE, value)
        assert await harness.read(A_DIVIDE) == 16, f"N = {value} was taken"
        assert await harness.read(A_FLAGS) & 4, f"N = {value} was not flagged"
        await harness.write(A_FLAGS, 4)
        assert await harness.read(A_FLAGS) & 4 == 0
    for value in (10, 18, 12):
        await harness.write(A_DIVIDE, value)
        assert await harness.read(A_DIVIDE) == value
    assert await harness.read(A_FLAGS) == 0

    # Refuse pump code 0 with or without the override enabled
    await harness.write(A_CODE, 0x20 | 9)
    assert await harness.read(A_CODE) == 0x20 | 9
    for value in (0x20, 0x00):
        await harness.write(A_CODE, value)
        assert await harness.read(A_CODE) == 0x20 | 9, f"code write {value:#x} was taken"
        assert await harness.read(A_FLAGS) & 4
        await harness.write(A_FLAGS, 4)

    # Band override takes every band
    for value in (0x10 | 15, 0x10, 0x07):
        await harness.write(A_BAND, value)
        assert await harness.read(A_BAND) == value

    # Read-only registers ignore writes
    await harness.write(A_STATUS, 0xFFFF)
    await harness.write(A_MONITOR, 0xFFFF)
    assert await harness.read(A_MONITOR) == 0
    assert await harness.read(A_FAIL) == 0
    dut._log.info("register port: refused writes read back unchanged and set the flag")


# Monitor: drift to the flag, and a quiet loop

async def drift_case(dut, sign, rate_per_s=1e4):
    harness = await locked_harness(dut)
    loop = harness.loop
    loop.hold_control = True
    start = now_s()
    loop.scale = lambda t: 1 + sign * rate_per_s * max(t - start, 0.0)
    crossed = []

    def watch():
        if not crossed and abs(harness.relative_error()) >= 0.025:
            crossed.append(now_s())

    harness.on_ref.append(watch)
    await harness.run(until=lambda: bool(harness.loss_times), limit_s=start + 8e-6)
    if not crossed:
        raise AssertionError("the oscillator never reached 2.5 % error")
    if not harness.loss_times:
        windows = (start + 8e-6 - crossed[0]) / WINDOW_S
        dut._log.warning("no loss-of-lock flag: %.2f windows past 2.5 %% without it", windows)
    else:
        windows = (harness.loss_times[0] - crossed[0]) / WINDOW_S
    # Read the flag over pclk while the loop runs on
    running = cocotb.start_soon(harness.run(duration_s=1e-6))
    readable = False
    for _ in range(20):
        if await harness.read(A_FLAGS) & 1:
            readable = True
            break
    running.cancel()
    if harness.loss_times and not readable:
        raise AssertionError("the loss-of-lock flag is not readable over pclk")
    dut._log.info("drift %+d %%/us: flag %.2f windows after 2.5 %% error", sign, windows)
    return windows


@cocotb.test()
async def test_drift_up(dut):
    record("drift_up_windows", await drift_case(dut, +1))


@cocotb.test()
async def test_drift_down(dut):
    record("drift_down_windows", await drift_case(dut, -1))


async def quiet_case(dut, error):
    harness = await locked_harness(dut)
    loop = harness.loop
    loop.hold_control = True
    target = harness.target_hz()
    base = loop.frequency()
    loop.scale = lambda t: (1 + error) * target / base
    worst = []
    harness.on_ref.append(lambda: worst.append(abs(harness.relative_error())))
    windows_before = (await harness.read(A_STATUS) >> 6) & 15
    await harness.run(duration_s=9 * WINDOW_S)
    windows = ((await harness.read(A_STATUS) >> 6) & 15) - windows_before
    flags = await harness.read(A_FLAGS)
    raised = len(harness.loss_times) + len(harness.dead_times)
    raised = max(raised, bin(flags & 3).count("1"))
    dut._log.info("error %+.2f %% (largest %.3f %%) over %d windows: %d flags",
                  100 * error, 100 * max(worst), windows % 16, raised)
    if windows % 16 < 8:
        raise AssertionError(f"only {windows % 16} monitor windows ran")
    return raised


@cocotb.test()
async def test_quiet_high(dut):
    record("quiet_high_flags", await quiet_case(dut, +0.015))


@cocotb.test()
async def test_quiet_low(dut):
    record("quiet_low_flags", await quiet_case(dut, -0.015))


# Lock detector: a slipping loop and steady phase errors

def short_band_params(n, band, beyond):
    """Plan parameters with one band unable to reach N*f_ref by the share beyond."""
    changed = copy.deepcopy(params())
    curve = changed["ring"][str(band)]
    target = n * changed["f_ref"]
    if beyond > 0:
        curve["freq_hz"] = [min(f, target / (1 + beyond)) for f in curve["freq_hz"]]
    else:
        curve["freq_hz"] = [max(f, target / (1 + beyond)) for f in curve["freq_hz"]]
    # Keep the curve strictly rising where it is cut flat
    curve["freq_hz"] = [f * (1 + 1e-6 * k) for k, f in enumerate(curve["freq_hz"])]
    return changed


async def slipping_case(dut, beyond, n=10, band=3):
    harness = Harness(dut, short_band_params(n, band, beyond), n=n)
    await harness.start()
    await harness.configure([(A_DIVIDE, n), (A_BAND, 0x10 | band), (A_CODE, 0x20 | 16),
                             (A_CONTROL, 1)])
    await harness.run(until=lambda: harness.state() == S_FAIL,
                      limit_s=harness.reset_release_s + 6e-6)
    errors = [e for _, e in harness.loop.errors]
    slips = sum(1 for a, b in zip(errors, errors[1:]) if abs(b - a) > 2e-9)
    dut._log.info("band %d short of the target by %.1f %%: %d slips, lock raised %d times, "
                  "state %d, failure code %d", band, 100 * beyond, slips,
                  len(harness.lock_times), harness.state(), harness.fail_code())
    if slips < 2:
        raise AssertionError("the loop did not slip, so the case does not test the detector")
    return len(harness.lock_times)


async def steady_error_case(dut, offset_s, n=16):
    harness = Harness(dut, params(), n=n)
    await harness.cold_start_until(lambda: harness.state() == S_LOCK_WAIT)
    loop = harness.loop
    loop.forced_hz = n * loop.f_ref
    loop.hold_control = True
    await harness.run(duration_s=20e-9)
    error = loop.phase_error_s()
    loop.shift_phase((offset_s - error) % loop.t_ref)

    # Clear the detector half a period after a reference edge, so that it
    # pairs each reference edge with its nearer feedback edge
    await harness.run(duration_s=20e-9)
    await harness.run(until=lambda: True)
    await harness.run(duration_s=loop.t_ref / 2)
    loop.reset_detector()
    await harness.run(until=lambda: harness.state() == S_FAIL or bool(harness.lock_times),
                      limit_s=harness.reset_release_s + 6e-6)
    recent = [e for t, e in loop.errors[-20:]]
    dut._log.info("steady error %+.0f ps (held at %+.0f to %+.0f ps): lock raised %d times, "
                  "state %d", offset_s * 1e12, min(recent) * 1e12, max(recent) * 1e12,
                  len(harness.lock_times), harness.state())
    if max(abs(e - offset_s) for e in recent) > 5e-12:
        raise AssertionError("the phase error did not hold steady")
    return len(harness.lock_times)


@cocotb.test()
async def test_false_lock_slow(dut):
    record("false_lock_slow", await slipping_case(dut, +0.016))


@cocotb.test()
async def test_false_lock_fast(dut):
    record("false_lock_fast", await slipping_case(dut, -0.016))


@cocotb.test()
async def test_false_lock_late(dut):
    record("false_lock_late", await steady_error_case(dut, +1e-9))


@cocotb.test()
async def test_false_lock_early(dut):
    record("false_lock_early", await steady_error_case(dut, -1e-9))


# Dead reference

@cocotb.test()
async def test_dead_reference(dut):
    harness = await locked_harness(dut)
    loop = harness.loop
    await harness.run(duration_s=100e-9)
    await harness.run(until=lambda: True)
    last_edge = now_s()
    loop.stop_reference(last_edge + 0.75 * loop.t_ref)
    frequency = loop.frequency()

    # Poll the flag over pclk while the ring runs on
    running = cocotb.start_soon(harness.run(duration_s=2e-6))
    seen = None
    while seen is None and now_s() < last_edge + 2e-6:
        if await harness.read(A_FLAGS) & 2:
            seen = now_s()
    detect_ns = ((seen if seen is not None else last_edge + 2e-6) - last_edge) * 1e9
    drift = loop.frequency() / frequency - 1
    await running
    dut._log.info("reference stopped: flag read %.1f ns after its last edge, "
                  "ring moved %.3f %% in holdover", detect_ns, 100 * drift)

    # Restart the reference and expect a new lock
    loop.restart_reference(now_s() + 1e-9)
    relocked = len(harness.lock_times)
    await harness.run(until=lambda: len(harness.lock_times) > relocked,
                      limit_s=now_s() + 5e-6)
    if len(harness.lock_times) <= relocked:
        raise AssertionError("no new lock after the reference returned")
    dut._log.info("lock again %.2f us after the reference returned",
                  (harness.lock_times[-1] - last_edge - 2e-6) * 1e6)
    record("deadref_ns", detect_ns)
    record("holdover_drift_pct", 100 * drift)


# Target outside every band

async def out_of_band_case(dut, n, scale, expected):
    changed = copy.deepcopy(params())
    for curve in changed["ring"].values():
        curve["freq_hz"] = [f * scale for f in curve["freq_hz"]]
    harness = Harness(dut, changed, n=n)
    watchdog_s = 10e-6
    await harness.start()
    running = cocotb.start_soon(harness.run(duration_s=watchdog_s))
    for _ in range(3):
        await RisingEdge(dut.pclk)
    await harness.write(A_DIVIDE, n)
    await harness.write(A_CONTROL, 1)
    code = 0
    while not code and now_s() < harness.reset_release_s + watchdog_s:
        code = await harness.read(A_FAIL)
    end_us = (now_s() - harness.reset_release_s) * 1e6
    running.cancel()
    if not code:
        dut._log.warning("N = %d with every band scaled by %.2f: no failure code within the "
                         "%.0f us watchdog", n, scale, end_us)
        return end_us
    dut._log.info("N = %d with every band scaled by %.2f: failure code %d after %.2f us",
                  n, scale, code, end_us)
    if code != expected:
        raise AssertionError(f"failure code {code}, expected {expected}")
    return end_us


@cocotb.test()
async def test_out_of_band_above(dut):
    record("outofband_above_us",
           await out_of_band_case(dut, 18, 0.55, calibration.FAIL_ABOVE))


@cocotb.test()
async def test_out_of_band_below(dut):
    record("outofband_below_us",
           await out_of_band_case(dut, 10, 2.2, calibration.FAIL_BELOW))
