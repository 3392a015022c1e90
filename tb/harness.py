"""The logic closed around the z-domain loop"""

import json
import math
import os
import pathlib
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import calibration  # noqa: E402
import zdomain  # noqa: E402
from zdomain import PRESCALER_STATES  # noqa: E402,F401

PCLK_PERIOD_NS = 10

# Register map
A_CONTROL = 0x0
A_DIVIDE = 0x1
A_BAND = 0x2
A_CODE = 0x3
A_STATUS = 0x4
A_MONITOR = 0x5
A_FLAGS = 0x6
A_FAIL = 0x7
A_CALIBRATION = 0x8

# Sequencer states as the status register reads them
S_LOCK_WAIT = 7
S_LOCKED = 8
S_FAIL = 9

# The pclk clock of the running test, shared by every harness in it
PCLK_CLOCKS = {}

CONTROLS = ("band", "icp", "psel", "ptap", "preset", "pfdrst", "rstb", "n", "en")


def case():
    """The case file that the runner wrote, or an empty case."""
    path = os.environ.get("PUTTICK_CASE")
    if not path:
        return {}
    return json.loads(pathlib.Path(path).read_text())


def record(name, value):
    """Add a figure to the results file of this simulation."""
    path = pathlib.Path(os.environ["PUTTICK_RESULTS"])
    results = json.loads(path.read_text()) if path.exists() else {}
    results[name] = value
    path.write_text(json.dumps(results, indent=1))


def now_s():
    return get_sim_time("ps") * 1e-12


def pack_q(q):
    return q[0] | q[1] << 1 | q[2] << 2 | q[3] << 3


class Harness:
    """Drives ref_clk, ck8, q and inphase from the loop, and feeds the
    logic's outputs back into it."""

    def __init__(self, dut, params, n=16, ref_phase_s=0.0, closed=True, seed=None):
        self.dut = dut
        self.closed = closed
        self.loop = zdomain.Loop(params, n=n, ref_phase_s=ref_phase_s, start_s=now_s(), seed=seed)
        self.n = n
        self.last_controls = None
        self.lock_times = []
        self.loss_times = []
        self.dead_times = []
        self.release_times = []
        self.on_ref = []
        self.reset_release_s = None
        self.read_only_ps = None
        self._lock = 0
        self._loss = 0
        self._dead = 0

    async def start(self, reset_ns=20):
        dut = self.dut

        # Leave a read-only phase that an earlier run may have ended in
        await Timer(1, unit="ps")
        self.loop.advance(now_s())
        dut.rst_n.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.we.value = 0
        dut.ref_clk.value = 0
        dut.ck8.value = 0
        dut.q.value = pack_q(self.loop.q())
        dut.inphase.value = 1
        clock = PCLK_CLOCKS.get("pclk")
        if clock is None or clock.done():
            PCLK_CLOCKS["pclk"] = cocotb.start_soon(
                Clock(dut.pclk, PCLK_PERIOD_NS, unit="ns").start())
        await Timer(reset_ns, unit="ns")
        await FallingEdge(dut.pclk)
        dut.rst_n.value = 1
        self.reset_release_s = now_s()
        self.loop.advance(self.reset_release_s)

    async def configure(self, writes):
        """Write registers while the loop runs on."""
        done = []
        running = cocotb.start_soon(self.run(until=lambda: bool(done)))

        # Let the pclk reset synchroniser release before the first write
        for _ in range(3):
            await RisingEdge(self.dut.pclk)
        for address, value in writes:
            await self.write(address, value)
        done.append(True)
        await running

    # register port

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.addr.value = address
        dut.wdata.value = value
        dut.we.value = 1
        await FallingEdge(dut.pclk)
        dut.we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.addr.value = address
        await RisingEdge(dut.pclk)
        await ReadOnly()
        value = int(dut.rdata.value)
        await FallingEdge(dut.pclk)
        return value

    # loop

    def feed_controls(self):
        dut = self.dut
        if not self.closed:
            return
        values = tuple(int(getattr(dut, name).value) for name in CONTROLS)
        if values != self.last_controls:
            self.last_controls = values
            band, icp, psel, ptap, preset, pfdrst, rstb, n, en = values
            if rstb and not self.loop.rstb:
                self.release_times.append(now_s())
            self.loop.set_controls(band=band, code=icp, psel=psel, ptap=ptap, preset=preset,
                                   pfdrst=pfdrst, rstb=rstb, n=n, en=en)
        lock = int(dut.lock.value)
        loss = int(dut.loss_of_lock.value)
        dead = int(dut.ref_dead.value)
        t = now_s()
        if lock and not self._lock:
            self.lock_times.append(t)
        if loss and not self._loss:
            self.loss_times.append(t)
        if dead and not self._dead:
            self.dead_times.append(t)
        self._lock, self._loss, self._dead = lock, loss, dead

    async def run(self, duration_s=None, until=None, limit_s=None):
        """Step the loop and the logic together for duration_s, or until
        until() is true at a reference edge, or to limit_s of simulated time.
        Returns True when until() ended the run."""
        dut = self.dut
        loop = self.loop
        end = now_s() + duration_s if duration_s is not None else math.inf
        if limit_s is not None:
            end = min(end, limit_s)
        while True:
            if loop.next_event_time() > end:
                if end < math.inf:
                    delay_ps = round(end * 1e12) - get_sim_time("ps")
                    if delay_ps > 0:
                        await Timer(delay_ps, unit="ps")
                    loop.advance(end)
                return False
            t, kind = loop.step()
            delay_ps = round(t * 1e12) - get_sim_time("ps")
            if delay_ps > 0:
                await Timer(delay_ps, unit="ps")
            elif self.read_only_ps == get_sim_time("ps"):
                # Writes may not follow a read-only phase in the same step
                await Timer(1, unit="ps")
            if kind == "ring":
                dut.q.value = pack_q(loop.q())
            elif kind == "inphase" and self.closed:
                dut.inphase.value = loop.inphase
            elif kind == "ck8":
                dut.ck8.value = loop.ck8
                await ReadOnly()
                self.read_only_ps = get_sim_time("ps")
                self.feed_controls()
            elif kind == "ref":
                dut.ref_clk.value = loop.ref_level
                await ReadOnly()
                self.read_only_ps = get_sim_time("ps")
                self.feed_controls()
                if loop.ref_level:
                    for hook in self.on_ref:
                        hook()
                    if until is not None and until():
                        return True

    def state(self):
        return int(self.dut.u_seq.state.value)

    def fail_code(self):
        return int(self.dut.u_seq.fail.value)

    async def cold_start(self, limit_s=6e-6):
        """Reset, write N and start, then run to lock or failure."""
        return await self.cold_start_until(
            lambda: bool(self.lock_times) or self.state() == S_FAIL, limit_s)

    async def cold_start_until(self, until, limit_s=6e-6):
        await self.start()
        await self.configure([(A_DIVIDE, self.n), (A_CONTROL, 1)])
        return await self.run(until=until, limit_s=self.reset_release_s + limit_s)

    def settled_since(self, limit_s=60e-12):
        return zdomain.settled_since(self.loop.errors, limit_s)

    def target_hz(self):
        return self.n * self.loop.f_ref

    def relative_error(self):
        return self.loop.frequency() / self.target_hz() - 1
