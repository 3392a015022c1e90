"""Loop model bench"""

import argparse
import concurrent.futures
import importlib
import json
import math
import os
import pathlib
import sys
import time

import numpy as np

# The project's root in place of this folder, whose model.py would hide the model package
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[0] = str(ROOT)
sys.path.insert(1, str(ROOT / "scripts"))
from model import loop  # noqa: E402
from model import params as model_params  # noqa: E402
import spice  # noqa: E402

MONITOR_SEED = 20261
MONITOR_POINTS = 20
JITTER_CORNER = "ss"
JITTER_N = 16

# The DAC's major carry, from all four lower bits to the top bit alone
TOP_CODE = 16

# Cold starts run side by side, each cocotb run in its own folder
COLDSTART_WORKERS = 8
COLDSTART_KEYS = (("alpha", "alpha"), ("ip_unit_a", "Ip unit"), ("span_v", "preset span"))


def log(text):
    print(f"model: {text}", flush=True)


def describe(label, point):
    seed = "nominal" if point.seed is None else f"seed {point.seed}"
    log(f"{label}: N = {point.n}, {seed}, {point.rounding}, band {point.band}, code {point.code}, "
        f"vi {point.vi:.4f} V, Kv {point.kv / 1e9:.2f} GHz/V, Ip {point.ip * 1e6:.2f} uA, "
        f"{point.bandwidth / 1e6:.3f} MHz, {point.margin:.2f} deg")


def loop_figures(params, setup=None):
    """Worst bandwidth and margin over N and seeds, and the nominal code and Kv at each N.

    With a setup, the points of least and greatest bandwidth and of least
    margin are judged again with the parameters measured at their own lock
    points, and each figure is the worse of the two rounds.
    """
    found = loop.points(params)
    low, high, margin = loop.worst(found)
    for label, point in (("least bandwidth", low), ("greatest bandwidth", high), ("least margin", margin)):
        describe(label, point)
    figures = {"bw_min_mhz": low.bandwidth / 1e6, "bw_max_mhz": high.bandwidth / 1e6,
               "pm_min_deg": margin.margin}
    if setup is not None:
        figures.update(lock_point_figures(params, setup, low, high, margin))
    clamps = sum(point.fail != 0 for point in found)
    figures["cal_fail_count"] = clamps
    for n in loop.N_RANGE:
        nominal = [point for point in found if point.n == n and point.seed is None]
        every = [point for point in found if point.n == n]
        figures[f"band_n{n}"] = nominal[0].band
        figures[f"code_n{n}"] = nominal[0].code
        figures[f"code_min_n{n}"] = min(point.code for point in every)
        figures[f"code_max_n{n}"] = max(point.code for point in every)
        figures[f"kv_n{n}_ghz_per_v"] = nominal[0].kv / 1e9
        figures[f"bw_n{n}_mhz"] = nominal[0].bandwidth / 1e6
        figures[f"pm_n{n}_deg"] = nominal[0].margin
    return figures


def lock_point_figures(params, setup, low, high, margin):
    """The three worst points judged at their own lock points, with the operating point and Kv of each."""
    measured = {}
    figures = {}
    cases = (("bw_min", "mhz", "least bandwidth", low, min),
             ("bw_max", "mhz", "greatest bandwidth", high, max),
             ("pm_min", "deg", "least margin", margin, min))
    for key, unit, label, point, worse in cases:
        where = (point.n, point.band, point.code)
        if where not in measured:
            log(f"{label}: block runs again at N = {point.n}, band {point.band}, code {point.code}, "
                f"vi {point.vi:.4f} V")
            measured[where] = model_params.lock_point_params(setup, params, *where, f"lock_{key}")
        local, operating = measured[where]
        again = loop.judge(local, point)
        describe(f"{label} at its lock point", again)
        log(f"{label} at its lock point: vreg {operating['vreg_v']:.4f} V, gP {operating['g_p']:.4f}, "
            f"gI {operating['g_i']:.4f}, pole {operating['reg_pole_hz'] / 1e6:.1f} MHz, "
            f"alpha {operating['alpha']:.5f} at code {point.code}")
        log(f"{label} at its lock point: {kv_source(operating)}")
        if unit == "mhz":
            first, second = point.bandwidth / 1e6, again.bandwidth / 1e6
        else:
            first, second = point.margin, again.margin
        figures[f"{key}_{unit}"] = worse(first, second)
        figures[f"{key}_mid_{unit}"] = first
        figures[f"{key}_lock_{unit}"] = second
        figures[f"{key}_n"] = point.n
        figures[f"{key}_band"] = point.band
        figures[f"{key}_vi_v"] = operating["vi_v"]
        figures[f"{key}_vreg_v"] = operating["vreg_v"]
        figures[f"{key}_kv_ghz_per_v"] = operating["kv_hz_per_v"] / 1e9
        figures[f"{key}_kv_table_ghz_per_v"] = operating["kv_table_hz_per_v"] / 1e9
    return figures


def kv_source(operating):
    """Where the lock point's Kv comes from, with the table's slope beside it."""
    low, high = operating["kv_vreg_v"]
    slow, fast = operating["kv_freq_hz"]
    return (f"Kv {operating['kv_hz_per_v'] / 1e9:.2f} GHz/V from the ring alone in band {operating['band']}, "
            f"{slow / 1e9:.4f} to {fast / 1e9:.4f} GHz at vreg {low:.4f} to {high:.4f} V "
            f"(tuning table {operating['kv_table_hz_per_v'] / 1e9:.2f} GHz/V)")


def top_step_pct(table, name):
    """Step of a pump's current from code 15 to 16, as a share of its mean step from 0 to 15."""
    try:
        below, top = (float(table[code - 1]) for code in (TOP_CODE - 1, TOP_CODE))
    except (TypeError, IndexError, ValueError) as error:
        raise loop.LoopError(f"{name}: no current at codes {TOP_CODE - 1} and {TOP_CODE}") from error
    if not (math.isfinite(below) and math.isfinite(top) and below > 0 and top > 0):
        raise loop.LoopError(f"{name}: the current reads {below!r} A at code {TOP_CODE - 1} "
                             f"and {top!r} A at code {TOP_CODE}")
    return 100 * (top - below) / (below / (TOP_CODE - 1))


def dac_figures(params):
    """Both pumps' steps at the top bit of the code, from the pump sweeps about code 16."""
    figures = {}
    for key, table, name in (("ip", "ip_code_a", "proportional pump"), ("ii", "ii_code_a", "integral pump")):
        figures[f"{key}_top_step_pct"] = top_step_pct(params.get(table), name)
        log(f"{name}: step from code {TOP_CODE - 1} to {TOP_CODE} is "
            f"{figures[f'{key}_top_step_pct']:.1f} % of its mean step below")
    return figures


def jitter_figures(params, work):
    """Jitter with nominal parts and at the seed of least bandwidth, and the worse case's table by source."""
    noise = importlib.import_module("model.noise")
    found = noise.nominal_and_worst_seed(work, params, JITTER_N, log=log)
    point = found["point"]
    log(f"jitter seed {point.seed}: band {point.band}, code {point.code}, {point.bandwidth / 1e6:.3f} MHz; "
        f"the figure comes from the {found['worse']} case")
    print(f"jitter_nominal_rms_ps = {found['nominal']['total']:.4f}", flush=True)
    print(f"jitter_seed_rms_ps = {found['seed']['total']:.4f}", flush=True)
    result = found[found["worse"]]
    print(f"jitter_rms_ps = {result['total']:.4f}", flush=True)
    for source, value in result.items():
        if source != "total":
            print(f"jitter_{source}_ps = {value:.4f}", flush=True)


def monitor_frequencies(params):
    """Band edges of the tuning table and random frequencies across its range, from a fixed seed."""
    edges = []
    for curve in params["ring"].values():
        edges += [curve["freq_hz"][0], curve["freq_hz"][-1]]
    edges = sorted(set(edges))
    rng = np.random.default_rng(MONITOR_SEED)
    return edges + sorted(rng.uniform(edges[0], edges[-1], MONITOR_POINTS).tolist())


def coldstart_seeds(params):
    """The seeds of least and greatest alpha, Ip unit and preset span, each once, with their reasons."""
    entries = loop.seeds(params)
    for index, entry in enumerate(entries):
        for key, _ in COLDSTART_KEYS:
            try:
                loop.positive(entry, key)
            except loop.LoopError as error:
                raise loop.LoopError(f"seed {entry.get('seed', index)}: {error}") from error
    chosen = {}
    for key, name in COLDSTART_KEYS:
        for label, pick in (("least", min), ("greatest", max)):
            index = pick(range(len(entries)), key=lambda k: entries[k][key])
            chosen.setdefault(index, []).append(f"{label} {name}")
    return [(entries[index], ", ".join(reasons)) for index, reasons in sorted(chosen.items())]


def coldstart_cases(params):
    """Every cold start to run: each N with nominal parts and with each chosen seed."""
    chosen = coldstart_seeds(params)
    nominal = {"alpha": loop.positive(params, "alpha"), "ip_unit_a": loop.positive(params, "ip_unit_a"),
               "span_v": loop.positive(params, "vpre_hi") - loop.positive(params, "vpre_lo")}
    labels = [f"seed {seed.get('seed', '?')} ({reasons}), alpha {seed['alpha'] / nominal['alpha']:.2f}, "
              f"Ip unit {seed['ip_unit_a'] / nominal['ip_unit_a']:.2f} and span "
              f"{seed['span_v'] / nominal['span_v']:.2f} of nominal" for seed, reasons in chosen]
    cases = []
    for n in loop.N_RANGE:
        cases.append((n, None, "nominal"))
        cases += [(n, seed, label) for (seed, _), label in zip(chosen, labels)]
    return cases


def coldstart_time_us(result):
    """Lock time of a cold start, or its watchdog's time when it failed, so that it fails the row."""
    if result.get("failure"):
        return float(result["watchdog_us"])
    return float(result["lock_us"])


def coldstart_figures(params, work, workers=COLDSTART_WORKERS):
    """Longest cold start over N and the chosen seeds, and over N with nominal parts."""
    runner = importlib.import_module("tb.runner")
    cases = coldstart_cases(params)
    log(f"cold start: {len(cases)} cases, {workers} side by side")
    started = time.monotonic()

    # Run every case in its own folder
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(runner.run_coldstart, params, n, work / f"coldstart_{index:02d}_n{n}", seed=seed)
                for index, (n, seed, _) in enumerate(cases)]
        results = [job.result() for job in jobs]

    # Report each case, failures as the row's failure
    timed = []
    for (n, seed, label), result in zip(cases, results):
        time_us = coldstart_time_us(result)
        if result.get("failure"):
            log(f"cold start at N = {n}, {label}: FAILED ({result['failure']}), "
                f"counted as the {time_us:.1f} us watchdog")
        else:
            log(f"cold start at N = {n}, {label}: {time_us:.3f} us, band {result['band']}, "
                f"code {result['code']}")
        timed.append((time_us, n, label, result))
    worst = max(timed, key=lambda entry: entry[0])
    nominal = max((entry for entry in timed if entry[2] == "nominal"), key=lambda entry: entry[0])
    for name, (time_us, n, label, result) in (("longest cold start", worst),
                                              ("longest nominal cold start", nominal)):
        state = f"failed, {result['failure']}" if result.get("failure") else "locked"
        log(f"{name}: N = {n}, {label}, band {result['band']}, code {result['code']}, "
            f"{time_us:.3f} us ({state})")
    log(f"cold starts took {time.monotonic() - started:.0f} s")
    return {"coldstart_max_us": worst[0], "coldstart_nominal_max_us": nominal[0]}


def loop_main(args):
    """The loop bench: the blocks that the model needs at N, one calibration, then the loop decks."""
    calibrate = importlib.import_module("calibrate")
    loop_bench = importlib.import_module("loop_bench")
    started = time.monotonic()
    run = calibrate.open_corner(f"loop/n{args.n}", args.corner)
    setup = model_params.Setup(args.corner, work=run.work / "model")
    log(f"loop bench at N = {args.n}, corner {setup.corner}, runs in {run.work}")

    # Block runs for the nominal loop at N alone
    if args.params:
        params = json.loads(pathlib.Path(args.params).read_text())
        log(f"development run: parameters from {args.params}, no block runs")
    else:
        # The loop at N alone stays between the presets (sequencer_calibration
        # fails where its tap or lock point does not), so no band runs at the
        # ends of vi
        params = model_params.measure_all(setup, log=log, seeds=(), n_range=(args.n,), vi_ends=False)
        (setup.work / "params.json").write_text(json.dumps(params, indent=1))
        log(f"block runs took {time.monotonic() - started:.0f} s")

    figures = loop_bench.run_loop(run, params, args.n, log=loop_bench.log)
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}", flush=True)
    log(f"done in {time.monotonic() - started:.0f} s")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--loop", action="store_true",
                        help="the loop bench: one calibration, then the lock, in-lock and step decks")
    parser.add_argument("--n", type=int, default=16, help="divide ratio of the loop bench")
    parser.add_argument("--params", help="development only: parameters from this JSON file, no block runs")
    parser.add_argument("--workers", type=int, default=COLDSTART_WORKERS,
                        help="cold starts run side by side, at most 8")
    args = parser.parse_args()
    if not 1 <= args.workers <= COLDSTART_WORKERS:
        parser.error(f"--workers must lie from 1 to {COLDSTART_WORKERS}")
    if args.loop:
        spice.lower_priority("loop")
        return loop_main(args)
    spice.lower_priority("model")
    started = time.monotonic()

    # Block runs at this corner
    setup = model_params.Setup(args.corner)
    log(f"corner {setup.corner}, runs in {setup.work}")
    if args.params:
        params = json.loads(pathlib.Path(args.params).read_text())
        log(f"parameters read from {args.params} (development run, no block runs)")
    else:
        params = model_params.measure_all(setup, log=log)
        (setup.work / "params.json").write_text(json.dumps(params, indent=1))
        log(f"block runs took {time.monotonic() - started:.0f} s; wrote {setup.work / 'params.json'}")

    # Pump DACs at their major carry
    for key, value in dac_figures(params).items():
        print(f"{key} = {value:.4f}", flush=True)

    # Calibrated loop
    figures = loop_figures(params, None if args.params else setup)
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}", flush=True)

    # Cold start and monitor, the logic with the model
    runner = importlib.import_module("tb.runner")
    for key, value in coldstart_figures(params, setup.work, args.workers).items():
        print(f"{key} = {value:.4f}", flush=True)
    freqs = monitor_frequencies(params)
    log(f"monitor at {len(freqs)} frequencies from {freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz")
    error = runner.run_monitor(params, freqs, setup.work / "monitor")
    print(f"monitor_err_pct = {error:.4f}", flush=True)

    # Jitter at the slow corner
    if (args.corner or os.environ.get("SIGNOFF_CORNER")) == JITTER_CORNER:
        jitter_figures(params, setup.work / "noise")
    log(f"done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # every failure ends the bench with its cause
        log(f"FAILED: {type(error).__name__}: {error}")
        raise
