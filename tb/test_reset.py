"""Outputs known through reset, in Icarus"""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

from harness import PRESCALER_STATES, pack_q, record

OUTPUTS = ("rdata", "band", "icp", "psel", "ptap", "preset", "pfdrst", "rstb", "n", "en",
           "lock", "loss_of_lock", "ref_dead")


def unknown(dut):
    """Output ports with any bit that is unknown or floating."""
    bad = []
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        if any(c in "xzuw-" for c in text):
            bad.append(name)
    return bad


async def prescaler(dut, period_ps=250):
    index = 0
    while True:
        await Timer(period_ps, unit="ps")
        index = (index + 1) % 8
        dut.q.value = pack_q(PRESCALER_STATES[index])
        dut.ck8.value = PRESCALER_STATES[index][3]


@cocotb.test()
async def test_reset(dut):
    seen = set()

    # Undriven inputs must show as unknown outputs, or the check finds nothing
    await Timer(1, unit="ps")
    before = unknown(dut)
    dut._log.info("before reset, inputs undriven: unknown outputs %s", before or "none")
    assert before, "the check found no unknown output before reset"

    # Reset with every clock stopped
    dut.rst_n.value = 0
    dut.pclk.value = 0
    dut.ref_clk.value = 0
    dut.ck8.value = 0
    dut.q.value = pack_q(PRESCALER_STATES[0])
    dut.inphase.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    await Timer(5, unit="ns")
    found = unknown(dut)
    dut._log.info("reset, clocks stopped: unknown outputs %s", found or "none")
    seen.update(found)

    # Clocks running, reset held
    cocotb.start_soon(Clock(dut.pclk, 10, unit="ns").start())
    cocotb.start_soon(Clock(dut.ref_clk, 4, unit="ns").start())
    cocotb.start_soon(prescaler(dut))
    await Timer(50, unit="ns")
    found = unknown(dut)
    dut._log.info("reset, clocks running: unknown outputs %s", found or "none")
    seen.update(found)

    # Released, every register address read
    dut.rst_n.value = 1
    for address in range(16):
        dut.addr.value = address
        await Timer(20, unit="ns")
        found = unknown(dut)
        seen.update(found)
    dut._log.info("after release, every address read: unknown outputs %s",
                  sorted(seen) or "none")
    record("reset_unknown_outputs", len(seen))
    assert not seen, f"outputs unknown after reset: {sorted(seen)}"
