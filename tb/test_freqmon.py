"""Ring-cycle counter against the model's ring"""

import math

import cocotb
from cocotb.triggers import Timer

from harness import Harness, case, pack_q, record, zdomain


async def counter(dut, params):
    harness = Harness(dut, params, closed=False)
    loop = harness.loop
    loop.set_controls(en=1, pfdrst=1, preset=1)
    loop.forced_hz = 4e9
    dut.ref_rst_n.value = 0
    dut.ck8_rst_n.value = 0
    dut.restart.value = 0
    dut.window.value = 256
    dut.ref_clk.value = 0
    dut.ck8.value = 0
    dut.q.value = pack_q(loop.q())
    await harness.run(duration_s=10.3e-9)
    dut.ref_rst_n.value = 1
    dut.ck8_rst_n.value = 1
    await harness.run(duration_s=20e-9)
    return harness


async def windows(harness, window, number):
    """Open a window at the next reference edge and collect number counts."""
    dut = harness.dut
    counts = []

    def take():
        if int(dut.valid.value):
            counts.append(int(dut.count.value))

    await harness.run(until=lambda: True)
    await Timer(1, unit="ps")
    dut.window.value = window
    dut.restart.value = 1
    await harness.run(until=lambda: True)
    await Timer(1, unit="ps")
    dut.restart.value = 0
    harness.on_ref.append(take)
    await harness.run(until=lambda: len(counts) >= number)
    harness.on_ref.remove(take)
    return counts


@cocotb.test()
async def test_counter_delay(dut):
    """Counts with the coarse count late against the prescaler state, the
    reference phase sweeping one ck8 period over the run."""
    params = case().get("params") or zdomain.plan_params()
    harness = await counter(dut, params)
    loop = harness.loop
    misses = []
    checked = 0
    for ratio in (16 + 1 / 32, 10 - 1 / 32, 18 - 1 / 32):
        frequency = ratio * loop.f_ref
        for delay in (0.0, 60e-12, 1 / frequency, 3 / frequency):
            loop.forced_hz = frequency
            loop.ck8_delay = delay
            counts = (await windows(harness, 16, 18))[1:]
            exact = 16 * ratio
            allowed = {math.floor(exact), math.ceil(exact)}
            wrong = [c for c in counts if c not in allowed]
            checked += len(counts)
            misses += wrong
            dut._log.info("%.4f GHz, coarse count %3.0f ps late: %d windows, counts %s%s",
                          frequency / 1e9, delay * 1e12, len(counts), sorted(set(counts)),
                          f", wrong {wrong}" if wrong else "")
    record("counter_windows", checked)
    record("counter_misses", len(misses))
    assert not misses, f"{len(misses)} of {checked} counts off by more than one ring cycle"


@cocotb.test()
async def test_monitor_readings(dut):
    params = case().get("params") or zdomain.plan_params()
    freqs = case().get("freqs_hz") or [2.5e9, 3.3e9, 4.0e9, 4.5e9]
    harness = await counter(dut, params)
    loop = harness.loop
    readings = []
    for frequency in freqs:
        loop.forced_hz = frequency
        counts = await windows(harness, 256, 2)
        reading = counts[-1] * loop.f_ref / 256
        readings.append(reading)
        dut._log.info("ring %.4f GHz: count %d, reading %.4f GHz (%+.3f %%)",
                      frequency / 1e9, counts[-1], reading / 1e9,
                      100 * (reading / frequency - 1))
    record("monitor_readings", readings)
