"""Sequencer restarts and reference losses"""

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from harness import calibration, record
from test_seq import expected_search, expected_select, oscillator

HALF_PERIOD_NS = 2
N_FIRST = 16
N_NEW = 10
LOCK_DELAY = 80
OUTAGE_NS = 200
END_LIMIT = 3000

# Sequencer states, as puttick_pkg numbers them
STATES = {
    0: "PRESET", 1: "SEARCH_SETTLE", 2: "SEARCH_COUNT", 3: "GAIN_SETTLE", 4: "GAIN_COUNT",
    5: "DIVIDE", 6: "RELEASE", 7: "LOCK_WAIT", 8: "LOCKED", 9: "FAIL", 10: "NO_REF",
    11: "CHOOSE", 12: "CODE", 13: "TAP",
}
S_GAIN_SETTLE = 3
S_LOCKED = 8
S_FAIL = 9
S_NO_REF = 10

# States that hold the middle tap, and FAIL after its first cycle
MID_TAP_STATES = {0, 1, 2, 3, 4, 10, 11, 13}

# Cycles into the states whose stay a clean calibration does not give
HELD_OFFSETS = {S_LOCKED: 20, S_FAIL: 20, S_NO_REF: 4}

# Bands 7 % apart from 2.1 GHz, so N = 16 and N = 10 land in different bands with different codes
TABLE = oscillator(N_FIRST, 2.1e9, 1.07, 0.06)


class CaseError(RuntimeError):
    """The case could not be set up, so it measures nothing."""


class Bench:
    """Drives seq cycle by cycle, with a counter, a lock detector and a
    reference that can stop and return."""

    def __init__(self, dut):
        self.dut = dut
        self.stopped = False
        self.locking = True
        self.pending = None
        self.lock_age = 0
        self.dead_schedule = []
        self.dead_edges = 0
        self.snapshot = {}
        self.events = []
        self.stray_taps = 0
        cocotb.start_soon(self.reference())

    async def reference(self):
        dut = self.dut
        dut.ref_clk.value = 0
        while True:
            await Timer(HALF_PERIOD_NS, unit="ns")
            if self.stopped:
                continue
            dut.ref_clk.value = 1
            await Timer(HALF_PERIOD_NS, unit="ns")
            dut.ref_clk.value = 0

    async def reset(self, n, locking=True):
        dut = self.dut
        self.stopped = False
        self.locking = locking
        self.pending = None
        self.lock_age = 0
        self.dead_schedule = []
        self.dead_edges = 0
        self.events = []
        self.stray_taps = 0
        dut.ref_rst_n.value = 0
        dut.n_cfg.value = n
        dut.band_ovr_en.value = 0
        dut.band_ovr.value = 0
        dut.code_ovr_en.value = 0
        dut.code_ovr.value = 16
        dut.start.value = 0
        dut.ref_dead.value = 0
        dut.count.value = 0
        dut.count_valid.value = 0
        dut.lock_in.value = 0
        await FallingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        dut.ref_rst_n.value = 1
        self.snapshot = self.read()

    def read(self):
        dut = self.dut
        return {name: int(getattr(dut, name).value) for name in
                ("state", "band", "icp", "fail", "n", "rstb", "lock_enable", "count_restart",
                 "count_window", "psel", "ptap")}

    @property
    def state(self):
        return self.snapshot["state"]

    async def step(self):
        """One reference cycle: sample the outputs after the rising edge,
        then drive the inputs for the next one at the falling edge."""
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        previous, now = self.snapshot, self.read()
        self.snapshot = now
        outcome = (now["band"], now["icp"], now["fail"], now["n"], now["psel"], now["ptap"])
        held = self.dead_edges > 0
        self.dead_edges = max(self.dead_edges - 1, 0)
        if now["rstb"] and not previous["rstb"]:
            self.events.append(("release", outcome, held))
        if now["state"] == S_FAIL and previous["state"] != S_FAIL:
            self.events.append(("fail", outcome, held))

        # Count the cycles with a tap left over outside the tap's own states
        holds_mid = now["state"] in MID_TAP_STATES or previous["state"] == now["state"] == S_FAIL
        if holds_mid and now["ptap"] != calibration.MID_TAP:
            self.stray_taps += 1
        await FallingEdge(dut.ref_clk)

        # Answer each search and gain count after its window, as freqmon does. A gain count
        # away from vpre_lo and vpre_hi gets no answer, so that the case shows it as a miss.
        dut.count_valid.value = 0
        if now["count_restart"]:
            self.pending = None
            if now["count_window"] == 16:
                self.pending = [17, TABLE["mid"][now["band"]]]
            elif now["count_window"] == 32 and not now["rstb"]:
                gain = {calibration.PSEL_LO: TABLE["lo"], calibration.PSEL_HI: TABLE["hi"]}
                if now["psel"] in gain:
                    self.pending = [33, gain[now["psel"]][now["band"]]]
        elif self.pending is not None:
            self.pending[0] -= 1
            if self.pending[0] == 0:
                dut.count.value = self.pending[1]
                dut.count_valid.value = 1
                self.pending = None

        # Raise lock a fixed time after the detector is enabled
        self.lock_age = self.lock_age + 1 if now["lock_enable"] else 0
        dut.lock_in.value = int(self.locking and self.lock_age >= LOCK_DELAY)

        # Play out ref_dead as refwatch and its synchroniser deliver it
        if self.dead_schedule:
            dut.ref_dead.value = self.dead_schedule.pop(0)

    async def until(self, state, limit=END_LIMIT):
        for _ in range(limit):
            if self.state == state:
                return
            await self.step()
        raise CaseError(f"seq did not reach {STATES[state]} within {limit} cycles")

    async def hold(self, state, cycles):
        """Step a number of cycles, all of them in state."""
        for _ in range(cycles):
            await self.step()
            if self.state != state:
                raise CaseError(f"seq left {STATES[state]} before the event")

    async def restart(self, n):
        dut = self.dut
        dut.n_cfg.value = n
        dut.start.value = 1
        await self.step()
        dut.start.value = 0

    async def lose_reference(self, n):
        """Stop the reference low, write n during the outage, and return it.
        refwatch's ref_dead holds the detector reset until the eighth edge after
        the return, and reaches seq through its synchroniser two edges later."""
        dut = self.dut
        already = int(dut.ref_dead.value)
        self.stopped = True
        self.dead_edges = 8
        await Timer(OUTAGE_NS, unit="ns")
        dut.n_cfg.value = n
        self.dead_schedule = ([1] * 9 if already else [0] + [1] * 8) + [0]
        self.stopped = False
        await self.step()

    async def calibration_end(self):
        """The first release or failure that reaches the loop, with the
        releases made while ref_dead held the detector, or None if none comes."""
        held = []
        for _ in range(END_LIMIT):
            held += [event for event in self.events if event[2]]
            reached = [event for event in self.events if not event[2]]
            if reached:
                return reached[0][:2], held
            self.events = []
            await self.step()
        return None, held


async def clean(bench, n):
    """Calibration from reset at n, with the dwell of each state's first visit."""
    await bench.reset(n)
    dwell = {}
    visited = []
    for _ in range(END_LIMIT):
        state = bench.state
        if not visited or visited[-1] != state:
            visited.append(state)
        if visited.count(state) == 1:
            dwell[state] = dwell.get(state, 0) + 1
        if state == S_LOCKED:
            break
        await bench.step()
    else:
        raise CaseError(f"the clean calibration at N = {n} did not lock")
    kinds = [event[0] for event in bench.events]
    if bench.stray_taps:
        raise CaseError(f"the clean calibration at N = {n} held a tap other than the middle one "
                        f"for {bench.stray_taps} cycles before taking its own")
    if kinds != ["release"]:
        raise CaseError(f"the clean calibration at N = {n} gave {kinds}")
    outcome = bench.events[0][1]
    table = dict(TABLE, n=n)
    band, code, fail, _ = expected_search(table)
    expected = (band, code, fail, n) + expected_select(table, band, fail)
    if outcome != expected:
        raise CaseError(f"the clean calibration at N = {n} gave {outcome}, the model {expected}")
    return outcome, dwell


async def reach(bench, state, dwell):
    """Calibrate at N_FIRST and stop halfway through the first visit of state."""
    await bench.reset(N_FIRST, locking=state != S_FAIL)
    if state == S_NO_REF:
        await bench.until(S_GAIN_SETTLE)
        await bench.lose_reference(N_FIRST)
    await bench.until(state)
    await bench.hold(state, HELD_OFFSETS.get(state, dwell.get(state, 0) // 2))


async def every_state(dut, kind):
    bench = Bench(dut)
    first, dwell = await clean(bench, N_FIRST)
    expected, _ = await clean(bench, N_NEW)
    if first[1] == expected[1]:
        raise CaseError("N = 16 and N = 10 give the same code, so a stale code would not show")
    dut._log.info("clean calibrations (band, code, failure, N, psel, ptap): %s at N = %d, "
                  "%s at N = %d", first, N_FIRST, expected, N_NEW)

    misses = 0
    for state, name in STATES.items():
        await reach(bench, state, dwell)
        bench.locking = True
        bench.events = []
        bench.stray_taps = 0
        if kind == "start":
            await bench.restart(N_NEW)
        else:
            await bench.lose_reference(N_NEW)
        end, held = await bench.calibration_end()
        if end is None:
            result = f"no release and no failure within {END_LIMIT} cycles"
        else:
            result = f"{end[0]} with {end[1]}"
        for event in held:
            result += f", {event[0]} with {event[1]} while ref_dead held the detector"
        if bench.stray_taps:
            result += f", a stale tap for {bench.stray_taps} cycles"
        good = end is not None and end == ("release", expected) and not bench.stray_taps
        if not good:
            misses += 1
        if end is not None and end[1][1] == first[1] and end[1][1] != expected[1]:
            result += ", the N = 16 code"
        dut._log.info("%s in %s: %s (%s)", kind, name, result, "agrees" if good else "MISS")
    if misses:
        dut._log.warning("%d of %d cases ended unlike a clean calibration at N = %d",
                         misses, len(STATES), N_NEW)
    return misses


# A miss is a figure for the seq_restart row to judge, so only a case that cannot run fails the test

@cocotb.test()
async def test_start_in_every_state(dut):
    record("restart_start_misses", await every_state(dut, "start"))


@cocotb.test()
async def test_reference_loss_in_every_state(dut):
    record("restart_loss_misses", await every_state(dut, "loss"))
