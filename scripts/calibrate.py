"""Band search and gain calibration on the transistor loop"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re

import numpy as np

import loopdeck
import measure
import session
import spice
import waves

N = 16
F_REF = 250e6

# Largest step with the transistor ring: at 4 ps and above the solver's
# Newton iteration fails at isolated points (design failure "Loop decks stall
# on the time step")
RING_STEP = 3e-12

# Loop design constants (Architecture, Loop), as the sequencer's arithmetic holds them
FC = 4.8e6
G_P = 0.5
G_I = 0.5
UNIT_IR = 2e-6 * 1.5e3
SPAN_RATIO = 20
PRESET_SPAN = SPAN_RATIO * UNIT_IR


# A vector's last value as ngspice prints it, "v(node)[last] = value"
FINAL_VALUE = re.compile(r"^v\(([^)]+)\)\[last\]\s*=\s*(\S+)\s*$", re.MULTILINE)

# ngspice runs that one bench keeps going at once; PUTTICK_JOBS sets fewer
# on a shared host
JOBS = max(1, int(os.environ.get("PUTTICK_JOBS", "2")))


class Corner:
    """One corner's decks, each in its own folder under one work folder."""

    def __init__(self, corner=None, behavioural=(), work=None):
        if corner:
            self.vdd = spice.corners()[corner]["vdd"]
            self.work = pathlib.Path(work or spice.ROOT / "build" / "work" / corner).resolve()
        else:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.work = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.corner = corner
        self.behavioural = behavioural
        self.params = {}
        self.vreg = {}
        self.vi = {}

    def start(self, name, source_lines, ic=None, behavioural=None, state=None):
        """The lines of a loop deck that starts from the analog blocks' operating point.

        Nodes in ic are held at their values through 1 kOhm for the operating
        point alone, so that every node around them (the pumps' internal
        nodes beside vx, say) starts settled, and then start there. A deck
        that continues another run passes that run's last node voltages in
        state, and starts there without an operating point of its own. The
        transient's control lines are left for the caller.
        """
        behavioural = self.behavioural if behavioural is None else behavioural
        folder = self.work / name
        folder.mkdir(parents=True, exist_ok=True)
        params = [f".param {key}={value:.9g}" for key, value in self.params.items()]
        if state is not None:
            lines = [f"puttick {name}"]
            lines += loopdeck.netlist_lines(folder, self.corner, behavioural)
            lines += params + source_lines
            lines += [f".ic v({node})={value:.9g}" for node, value in sorted(state.items())]
            return folder, lines

        # Operating point with the same sources
        models = behavioural
        if not isinstance(models, dict):
            models = {cell: f"{cell}_beh" for cell in models}
        models = {**models, **loopdeck.STUBS}
        op_folder = folder / "op"
        op_folder.mkdir(exist_ok=True)
        held = [line for index, (node, value) in enumerate((ic or {}).items())
                for line in (f"Vhold{index} hold{index} 0 {value:.9g}", f"Rhold{index} hold{index} {node} 1k")]
        lines = loopdeck.netlist_lines(op_folder, self.corner, models) + params + source_lines + held
        state = loopdeck.operating_point(op_folder, lines)
        state = {node: value for node, value in state.items() if not node.startswith("hold")}
        state.update(ic or {})

        # Transient from that state
        lines = [f"puttick {name}"]
        lines += loopdeck.netlist_lines(folder, self.corner, behavioural)
        lines += params
        lines += source_lines
        lines += [f".ic v({node})={value:.9g}" for node, value in sorted(state.items())]
        return folder, lines

    def simulate(self, name, source_lines, tstop, tmax, probes=loopdeck.PROBES, tstart=0.0,
                 ic=None, behavioural=None, timeout=3 * 3600, options=None, tstep=None):
        """A transient from start(), its probes read back.

        options (a whole .options line) and tstep, where given, replace the
        loop decks' own options and the tran command's print step in the
        first attempt; a retry after a stall takes the defaults again.
        """
        folder, lines = self.start(name, source_lines, ic, behavioural)
        chosen = {key: value for key, value in (("options", options), ("tstep", tstep)) if value is not None}

        def attempt(step, settings):
            control = loopdeck.control(tstop, step, "waves.dat", probes, tstart, **settings)
            spice.run("\n".join(lines + control) + "\n", folder, "run", timeout=timeout, expect=["waves.dat"])

        # A retry at a smaller step, because ngspice's step control can stall
        # at an isolated point of these decks. The start state does not
        # depend on the step, so it is kept.
        spice.retry_stall(name, folder, (lambda: attempt(tmax, chosen),
                                         lambda: attempt(min(0.6 * tmax, RING_STEP), {})))
        return waves.read(folder / "waves.dat", tstop, [probe for probe in probes])

    def simulate_until(self, name, source_lines, tstop, tmax, stops, judge, watch=("v(ref)", "v(fb)"),
                       probes=loopdeck.PROBES, ic=None, timeout=3 * 3600, state=None,
                       options=loopdeck.OPTIONS, fallbacks=None, state_nodes=None):
        """A transient that pauses at each time in stops and ends early once judge says so.

        At each pause judge(data, time) gets the watched vectors so far, and
        returns True to end the run there. The run otherwise ends at tstop.
        Returns the probes up to the end and the time the run reached. A
        stall is retried with each of fallbacks in turn, (maximum step,
        options line) pairs, or else once at a smaller step with the loop
        decks' options. With
        state_nodes, the nodes' voltages at the run's last point come back
        too, as a third value, for a deck that continues this one.
        """
        folder, lines = self.start(name, source_lines, ic, state=state)
        pauses = [time for time in stops if time < tstop] + [tstop]

        # Continue a state without uic. The models' internal drain nodes take
        # no .ic and would start at 0 V, which kicks vreg by 0.2 V for half a
        # nanosecond; the transient's operating point instead solves them
        # with every node held at its state.
        start = " uic" if state is None else ""
        retries = list(fallbacks or [(min(0.6 * tmax, RING_STEP), loopdeck.OPTIONS)])

        def attempt(step, chosen):
            deck = "\n".join(lines + [chosen, ".end"]) + "\n"
            with session.Session(deck, folder, "run", timeout) as run:
                run.command("set wr_singlescale", "set wr_vecnames")
                command = f"tran {step:.3e} {tstop:.9e} 0 {step:.3e}{start}"
                for pause in pauses:
                    if pause < tstop:
                        run.command("delete all", f"stop when time > {pause:.9e}", command)
                    else:
                        run.command("delete all", command)
                    command = "resume"
                    run.command("wrdata watch.dat " + " ".join(watch))
                    if judge(waves.read(folder / "watch.dat", pause, watch), pause) or pause >= tstop:
                        break
                run.command("wrdata waves.dat " + " ".join(probes))
                final = self._final_state(run, state_nodes) if state_nodes else None
                run.command("rusage all")
            return pause, final

        tries = [(tmax, options)] + retries
        pause, final = spice.retry_stall(name, folder, [lambda pair=pair: attempt(*pair) for pair in tries])
        data = waves.read(folder / "waves.dat", pause, probes)
        return (data, pause, final) if state_nodes else (data, pause)

    @staticmethod
    def _final_state(run, nodes, chunk=40):
        """Voltages of nodes at the last point of a paused or ended run in a session."""
        run.command("let last = length(time) - 1")
        state = {}
        nodes = list(nodes)
        for start in range(0, len(nodes), chunk):
            part = nodes[start:start + chunk]
            text = run.command("print " + " ".join(f"v({node})[last]" for node in part))
            found = dict(FINAL_VALUE.findall(text))
            for node in part:
                if node.lower() not in found:
                    raise spice.SpiceError(f"the run printed no final value of {node}")
                state[node] = float(found[node.lower()])
        return state

    def simulate_driven(self, name, source_lines, tstop, tmax, controller, watch=("v(ref)", "v(fb)"),
                        probes=loopdeck.PROBES, ic=None, timeout=3 * 3600, options=loopdeck.OPTIONS,
                        fallbacks=None):
        """A transient steered at pauses that a controller sets: its probes, and the time it reached.

        controller() makes a fresh act for each attempt, so that a retry
        starts from the act's own beginning. act(data, now) is called once
        with None before the run starts and then at each pause with the
        watched vectors so far; it returns the control lines to send before
        the run resumes (alter commands) and the next pause, or None to end
        the run where it stands. The run ends at tstop at the latest. A stall
        is retried with each of fallbacks, (maximum step, options line)
        pairs, or else once at a smaller step with the loop decks' options.
        """
        folder, lines = self.start(name, source_lines, ic)
        retries = list(fallbacks or [(min(0.6 * tmax, RING_STEP), loopdeck.OPTIONS)])

        def attempt(step, chosen):
            act = controller()
            deck = "\n".join(lines + [chosen, ".end"]) + "\n"
            with session.Session(deck, folder, "run", timeout) as run:
                run.command("set wr_singlescale", "set wr_vecnames")
                changes, pause = act(None, 0.0)
                if changes:
                    run.command(*changes)
                command = f"tran {step:.3e} {tstop:.9e} 0 {step:.3e} uic"
                reached = 0.0
                while pause is not None and pause < tstop:
                    if pause <= reached:
                        raise spice.SpiceError(f"{name}: a pause at {pause:.6e} s does not follow {reached:.6e} s")
                    run.command("delete all", f"stop when time > {pause:.9e}", command)
                    command = "resume"
                    reached = pause
                    run.command("wrdata watch.dat " + " ".join(watch))
                    changes, pause = act(waves.read(folder / "watch.dat", reached, watch), reached)
                    if changes:
                        run.command(*changes)
                if pause is not None:
                    run.command("delete all", command)
                    reached = tstop
                run.command("wrdata waves.dat " + " ".join(probes), "rusage all")
            return reached

        tries = [(tmax, options)] + retries
        reached = spice.retry_stall(name, folder, [lambda pair=pair: attempt(*pair) for pair in tries])
        return waves.read(folder / "waves.dat", reached, probes), reached

    def frequency(self, band, psel, code=16):
        """Open-loop oscillator frequency with vi held at a preset.

        Bias, filter, regulator, ring and converter run as transistors, and
        the blocks that are idle while the loop is open are left out. The
        means of vreg and vi over the same cycles are kept in self.vreg and
        self.vi.
        """
        models = self.behavioural
        if not isinstance(models, dict):
            models = {cell: f"{cell}_beh" for cell in models}
        models = {**loopdeck.OPEN_LOOP_STUBS, **models}
        tstop = 12e-9
        data = self.simulate(f"open_b{band}_p{psel}",
                             loopdeck.sources(N, band, code, release=None, psel=psel),
                             tstop, RING_STEP, ["v(xpll.ck)", "v(xpll.vreg)", "v(xpll.vi)"],
                             behavioural=models)
        t = data["time"]
        late = t >= 6e-9
        self.vreg[band, psel] = float(np.mean(data["v(xpll.vreg)"][late]))
        self.vi[band, psel] = float(np.mean(data["v(xpll.vi)"][late]))
        return measure.frequency(t, data["v(xpll.ck)"], self.vdd / 2, t_start=6e-9)


def loop_parser(description):
    """Arguments that every loop bench takes when run outside signoff."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--behavioural", default="", help="development only: blocks to model")
    return parser


def open_corner(bench, corner, behavioural=""):
    """The Corner of one bench: signoff's when corner is None, else the named one.

    behavioural lists blocks to replace by their development models, with
    commas, or "all"; it is a development aid that no row reads.
    """
    blocks = tuple(filter(None, behavioural.split(",")))
    if blocks == ("all",):
        blocks = tuple(loopdeck.CELLS)
    work = spice.ROOT / "build" / "work" / bench / corner if corner else None
    return Corner(corner, blocks, work)


def sequence(corner, log=print, n=N, ahead=True):
    """Band search, then gain calibration in the band found, as the sequencer runs them.

    Returns the band, the frequencies seen at vpre_mid by band, the pump
    code, Kv and the frequencies at the low and high presets. ahead is
    band_search's.
    """
    band, seen = band_search(corner, n * F_REF, log=log, ahead=ahead)
    code, kv, low, high = gain_code(corner, band, log=log, n=n)
    return band, seen, code, kv, low, high


def band_search(corner, target=N * F_REF, log=print, ahead=True):
    """Binary search of the band at vpre_mid, then the nearer neighbour.

    The search takes two bits a round: each round runs side by side every
    band that its two steps can count, three runs where the sequencer counts
    two, so that the whole search takes two rounds and the neighbours a third
    at most. With ahead False it counts one band a step, only those that the
    sequencer counts, in four rounds and the neighbours. The band found is the
    sequencer's either way, because each step reads the same frequencies.
    """
    seen = {}

    def count(bands):
        missing = [band for band in dict.fromkeys(bands) if 0 <= band <= 15 and band not in seen]
        if not missing:
            return
        with concurrent.futures.ThreadPoolExecutor(len(missing)) as pool:
            found = list(pool.map(lambda band: corner.frequency(band, 1), missing))
        for band, frequency in zip(missing, found):
            seen[band] = frequency
            log(f"band {band:2d} at vpre_mid runs at {frequency / 1e9:.4f} GHz")

    band = 0
    if ahead:
        for bit in (3, 1):
            high, low = 1 << bit, 1 << (bit - 1)
            count([band | high, band | high | low, band | low])
            if seen[band | high] <= target:
                band |= high
            if seen[band | low] <= target:
                band |= low
    else:
        for bit in (3, 2, 1, 0):
            count([band | 1 << bit])
            if seen[band | 1 << bit] <= target:
                band |= 1 << bit
    count([band, band + 1])
    return min(seen, key=lambda key: abs(seen[key] - target)), seen


def gain_code(corner, band, log=print, n=N):
    """Pump code from the two preset frequencies, as gain calibration sets it.

    Returns the code, Kv in Hz per volt of vreg, and the frequencies at the
    low and high presets.
    """
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        low, high = pool.map(lambda psel: corner.frequency(band, psel), (0, 2))
    kv = (high - low) / (PRESET_SPAN * G_I)
    if kv <= 0:
        raise spice.SpiceError(f"band {band} runs at {low / 1e9:.4f} GHz at the low preset and "
                               f"{high / 1e9:.4f} GHz at the high one, so its gain is not positive")
    code = round(2 * math.pi * FC * n / (kv * G_P * UNIT_IR))
    log(f"band {band} spans {low / 1e9:.4f} to {high / 1e9:.4f} GHz over the presets, "
        f"Kv {kv / 1e9:.2f} GHz/V, code {code}")
    return min(max(code, 1), 31), kv, low, high
