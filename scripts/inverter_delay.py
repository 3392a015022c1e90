"""Inverter delay against supply"""

import argparse
import concurrent.futures
import csv
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import device_tables  # noqa: E402
import spice  # noqa: E402

TABLES = device_tables.TABLES
WORK = spice.ROOT / "build" / "work" / "inv_delay"
CORNERS = device_tables.CORNERS
FLAVOURS = ("rvt", "lvt", "slvt")
SUPPLIES = tuple(round(0.30 + 0.025 * k, 3) for k in range(19))
LOADS = ("fo4", "5fF")
PREFIX = {"fo4": "fo", "5fF": "cap"}
LOAD_CAP = 5e-15
FIELDS = ("flavour", "supply", "load", "rise", "fall", "mean")
SHOW_SUPPLIES = (0.35, 0.45, 0.55, 0.7)

# Run length and step, from the slowest and fastest expected delay
HALF_PERIOD = 15
STEPS_PER_DELAY = 25
START = {"fo4": (20e-12, 5e-12), "5fF": (100e-12, 25e-12)}
ATTEMPTS = 5

WORKERS = 2
TIMEOUT = 900


def crossings(time, signal, level, direction):
    """Times at which signal crosses level, rising (+1) or falling (-1).

    The crossing time is interpolated linearly between the two samples that
    straddle the level.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if direction > 0:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (t1 - t0) * (-s0) / (s1 - s0)


def inverter_delays(time, vin, vout, level):
    """Rise and fall delay of an inverting stage at one threshold.

    rise is from the input's falling crossing to the output's next rising
    crossing, and fall the other way round. Raises ValueError when an edge is
    missing.
    """
    delays = {}
    for label, input_direction in (("rise", -1), ("fall", +1)):
        starts = crossings(time, vin, level, input_direction)
        ends = crossings(time, vout, level, -input_direction)
        if starts.size == 0:
            raise ValueError(f"no {'falling' if input_direction < 0 else 'rising'} input edge")
        later = ends[ends > starts[0]]
        if later.size == 0:
            raise ValueError(f"no output edge ({label}) after the input edge at {starts[0]:.4g} s")
        delays[label] = float(later[0] - starts[0])
    delays["mean"] = (delays["rise"] + delays["fall"]) / 2
    return delays


# Netlist of one inverter
def inverter(name, a, y, flavour, fins):
    return [f"Nn{name} {y} {a} 0 0 nmos_{flavour} nfin={fins} l=21n",
            f"Np{name} {y} {a} vdd vdd pmos_{flavour} nfin={fins} l=21n"]


def chain(prefix, flavour, load):
    """Two shaping stages and the stage under test, each of one fin.

    Each shaping stage also drives a three-fin inverter, so that it sees a
    fan-out of four and hands the next stage an FO4 edge. Side loads drive a
    further fan-out of four, so that their Miller charge is realistic.
    """
    lines = [f"R{prefix}src src {prefix}a 1k"]
    high = {f"{prefix}a": False}

    def stage(name, a, y, fins):
        lines.extend(inverter(f"{prefix}{name}", a, y, flavour, fins))
        high[y] = not high[a]

    for k, (a, y) in enumerate(((f"{prefix}a", f"{prefix}b"), (f"{prefix}b", f"{prefix}in"))):
        stage(f"s{k}", a, y, 1)
        stage(f"side{k}", y, f"{prefix}side{k}y", 3)
        stage(f"sidefo{k}", f"{prefix}side{k}y", f"{prefix}side{k}z", 12)
    stage("dut", f"{prefix}in", f"{prefix}out", 1)
    if load == "fo4":
        stage("load", f"{prefix}out", f"{prefix}loady", 4)
        stage("loadfo", f"{prefix}loady", f"{prefix}loadz", 16)
    else:
        # A fixed load, so it carries no cscale
        lines.append(f"C{prefix}load {prefix}out 0 {LOAD_CAP:g}")
    lines += [f"Cw{net} {net} 0 {{cwire}}" for net in high]

    # Start from the logic state of a low input, because the bare operating
    # point can need gmin stepping, which ngspice reports as a singular matrix
    lines.append(".nodeset " + " ".join(f"v({net})={{{'vdd' if level else '0'}}}"
                                        for net, level in high.items()))
    return lines


def deck(corner, flavour, supply, load, slow, fast):
    """One transient of one load at one supply.

    slow and fast are the expected longest and shortest delays. The window
    follows slow and the largest time step follows fast.
    """
    half = HALF_PERIOD * slow
    start = 2 * slow
    edge = fast
    step = fast / STEPS_PER_DELAY
    stop = start + 2 * half + edge
    prefix = PREFIX[load]
    lines = [f"* Inverter delay, {flavour}, {load}, {supply} V, {corner}",
             spice.header(corner, vdd=supply),
             "Vdd vdd 0 {vdd}",
             f"Vsrc src 0 pulse(0 {{vdd}} {start:.4g} {edge:.4g} {edge:.4g} {half - edge:.4g} "
             f"{2 * half:.4g})",
             "Cwsrc src 0 {cwire}"]
    lines += chain(prefix, flavour, load)
    vectors = [f"v({prefix}in)", f"v({prefix}out)"]
    lines += [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              f"wrdata wave.dat {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines), vectors, (start + half, stop)


def measure(corner, flavour, supply, load, slow, fast):
    folder = WORK / corner / f"{flavour}_{load}_{supply * 1000:.0f}mV"
    text, vectors, ends = deck(corner, flavour, supply, load, slow, fast)
    spice.run(text, folder, "run", timeout=TIMEOUT, expect=["wave.dat"])
    data = device_tables.read_wrdata(folder / "wave.dat", vectors)
    time, vin, vout = data.values()

    # The output must sit at its rail before each new input edge
    for end, rail in zip(ends, (0.0, supply)):
        settled = float(np.interp(end, time, vout))
        if abs(settled - rail) > 0.05 * supply:
            raise ValueError(f"output at {settled:.3f} V, not settled to {rail} V by {end:.3g} s")
    return inverter_delays(time, vin, vout, supply / 2)


def point(corner, flavour, supply, load, slow, fast):
    """Measure one supply, widening the window or refining the step until both fit."""
    for _ in range(ATTEMPTS):
        try:
            result = measure(corner, flavour, supply, load, slow, fast)
        except ValueError as error:
            print(f"{corner} {flavour} {load} {supply:.3f} V: {error}; widening the window",
                  flush=True)
            slow *= 4
            continue
        delays = (result["rise"], result["fall"])
        if max(delays) <= slow and min(delays) >= 0.7 * fast:
            return result
        slow = max(slow, max(delays) * 1.5)
        fast = min(fast, min(delays))
        print(f"{corner} {flavour} {load} {supply:.3f} V: delays outside the window, "
              f"rerunning for {fast * 1e12:.3g} to {slow * 1e12:.3g} ps", flush=True)
    raise spice.SpiceError(f"{corner} {flavour} {load} {supply:.3f} V: no fitting window after "
                           f"{ATTEMPTS} runs")


def sweep(corner, flavour, load):
    """Every supply from the top down, each window scaled from the one before."""
    slow, fast = START[load]
    rows = []
    for supply in sorted(SUPPLIES, reverse=True):
        result = point(corner, flavour, supply, load, slow, fast)
        rows.append({"flavour": flavour, "supply": supply, "load": load, **result})
        slow = 2 * max(result["rise"], result["fall"])
        fast = min(result["rise"], result["fall"])
        print(f"{corner} {flavour} {load} {supply:.3f} V: rise {result['rise'] * 1e12:.2f} ps, "
              f"fall {result['fall'] * 1e12:.2f} ps", flush=True)
    return rows


def build(corners):
    jobs = [(corner, flavour, load) for corner in corners for flavour in FLAVOURS for load in LOADS]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(sweep, *job): job for job in jobs}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    for corner in corners:
        rows = [row for (c, _, _), part in results.items() if c == corner for row in part]
        rows.sort(key=lambda row: (FLAVOURS.index(row["flavour"]), row["load"] != "fo4", row["supply"]))
        path = device_tables.write_csv(TABLES / f"inv_delay_{corner}.csv", FIELDS, rows, 5)
        print(f"{corner}: wrote {path}", flush=True)


def load_table(corner):
    path = TABLES / f"inv_delay_{corner}.csv"
    if not path.is_file():
        raise device_tables.OutputError(f"{path}: no table; run scripts/inverter_delay.py "
                                        f"--corner {corner} first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or list(reader.fieldnames) != list(FIELDS):
            raise device_tables.OutputError(f"{path}: columns {reader.fieldnames}, not {FIELDS}")
        table = {}
        for number, row in enumerate(reader, start=2):
            try:
                key = (row["flavour"], round(float(row["supply"]), 3), row["load"])
                table[key] = {edge: float(row[edge]) for edge in ("rise", "fall", "mean")}
            except (TypeError, ValueError) as error:
                raise device_tables.OutputError(f"{path}, line {number}: unreadable row "
                                                f"({error})") from error
    missing = [(f, s, l) for f in FLAVOURS for s in SUPPLIES for l in LOADS if (f, s, l) not in table]
    if missing:
        raise device_tables.OutputError(f"{path}: {len(missing)} points missing, first {missing[0]}")
    return table


def rst_section():
    lines = ["Inverter delay", "--------------", "",
             "The stage under test is an inverter of one NMOS and one PMOS fin of the same",
             "flavour at l = 21 nm. Two one-fin stages, each loaded to a fan-out of four,",
             "shape its input edge from a pulse source behind 1 kOhm. The FO4 load is a",
             "four-fin inverter that drives a sixteen-fin one, and the fixed load is 5 fF",
             "to ground (not scaled by cscale). Every net carries the corner's cwire.",
             "The whole bench runs from the swept supply, while the models and the",
             "temperature follow the corner. Delays are taken at half the supply, and",
             "rise and fall name the output edge.",
             "",
             "Each cell gives the mean delay in ps, followed by rise and fall in",
             "parentheses. The full sweep from 0.30 V to 0.75 V in 25 mV steps is in",
             "build/tables/inv_delay_CORNER.csv after you run scripts/inverter_delay.py.",
             ""]
    for corner in CORNERS:
        table = load_table(corner)
        lines += [f"Corner {corner} ({spice.corners()[corner]['temp']} C).", ""]
        header = ["Flavour", "Load"] + [f"{supply:.2f} V" for supply in SHOW_SUPPLIES]
        body = []
        for flavour in FLAVOURS:
            for load in LOADS:
                row = [flavour, "FO4" if load == "fo4" else "5 fF"]
                for supply in SHOW_SUPPLIES:
                    value = table[(flavour, supply, load)]
                    row.append(f"{value['mean'] * 1e12:.1f} ({value['rise'] * 1e12:.1f}/"
                               f"{value['fall'] * 1e12:.1f})")
                body.append(row)
        lines += device_tables.rst_table(header, body)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner to run (repeat it; all three by default)")
    parser.add_argument("--rst", action="store_true",
                        help="write the device tables document from the built tables")
    args = parser.parse_args()
    if args.rst:
        device_tables.write_rst()
        return 0
    build(args.corner or list(CORNERS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
