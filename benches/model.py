"""Loop model bench"""

import argparse
import importlib
import json
import os
import pathlib
import sys
import time

import numpy as np

# The project's root in place of this folder, whose model.py would hide the model package
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[0] = str(ROOT)
from model import loop  # noqa: E402
from model import params as model_params  # noqa: E402
import spice  # noqa: E402

MONITOR_SEED = 20261
MONITOR_POINTS = 20
JITTER_CORNER = "ss"
JITTER_N = 16


def log(text):
    print(f"model: {text}", flush=True)


def loop_figures(params):
    """Worst bandwidth and margin over N and seeds, and the nominal code and Kv at each N."""
    found = loop.points(params)
    low, high, margin = loop.worst(found)
    for label, point in (("least bandwidth", low), ("greatest bandwidth", high), ("least margin", margin)):
        seed = "nominal" if point.seed is None else f"seed {point.seed}"
        log(f"{label}: N = {point.n}, {seed}, {point.rounding}, band {point.band}, code {point.code}, "
            f"Kv {point.kv / 1e9:.2f} GHz/V, Ip {point.ip * 1e6:.2f} uA, "
            f"{point.bandwidth / 1e6:.3f} MHz, {point.margin:.2f} deg")
    figures = {"bw_min_mhz": low.bandwidth / 1e6, "bw_max_mhz": high.bandwidth / 1e6,
               "pm_min_deg": margin.margin}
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


def monitor_frequencies(params):
    """Band edges of the tuning table and random frequencies across its range, from a fixed seed."""
    edges = []
    for curve in params["ring"].values():
        edges += [curve["freq_hz"][0], curve["freq_hz"][-1]]
    edges = sorted(set(edges))
    rng = np.random.default_rng(MONITOR_SEED)
    return edges + sorted(rng.uniform(edges[0], edges[-1], MONITOR_POINTS).tolist())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff")
    args = parser.parse_args()
    spice.lower_priority("model")
    started = time.monotonic()

    # Block runs at this corner
    setup = model_params.Setup(args.corner)
    log(f"corner {setup.corner}, runs in {setup.work}")
    params = model_params.measure_all(setup, log=log)
    (setup.work / "params.json").write_text(json.dumps(params, indent=1))
    log(f"block runs took {time.monotonic() - started:.0f} s; wrote {setup.work / 'params.json'}")

    # Calibrated loop
    figures = loop_figures(params)
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}", flush=True)

    # Cold start and monitor, the logic with the model
    runner = importlib.import_module("tb.runner")
    starts = []
    for n in loop.N_RANGE:
        result = runner.run_coldstart(params, n, setup.work / f"coldstart_n{n}")
        log(f"cold start at N = {n}: {result['lock_us']:.3f} us")
        starts.append(result["lock_us"])
    print(f"coldstart_max_us = {max(starts):.4f}", flush=True)
    freqs = monitor_frequencies(params)
    log(f"monitor at {len(freqs)} frequencies from {freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz")
    error = runner.run_monitor(params, freqs, setup.work / "monitor")
    print(f"monitor_err_pct = {error:.4f}", flush=True)

    # Jitter at the slow corner
    if (args.corner or os.environ.get("SIGNOFF_CORNER")) == JITTER_CORNER:
        noise = importlib.import_module("model.noise")
        locked = loop.lock(params, JITTER_N)
        log(f"jitter at N = {JITTER_N}: band {locked['band']}, code {locked['code']}, "
            f"vi {locked['vi']:.4f} V, Kv {locked['kv_hz_per_v'] / 1e9:.2f} GHz/V")
        result = noise.run(setup.work / "noise", params, locked, log=log)
        print(f"jitter_rms_ps = {result['total']:.4f}", flush=True)
        for source, value in result.items():
            if source != "total":
                print(f"jitter_{source}_ps = {value:.4f}", flush=True)
    log(f"done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # every failure ends the bench with its cause
        log(f"FAILED: {type(error).__name__}: {error}")
        raise
