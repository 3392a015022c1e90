"""Logic bench: cocotb on Icarus and Verilator around the loop model"""

import argparse
import concurrent.futures
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "scripts"))
import runner  # noqa: E402
import spice  # noqa: E402

# Figures, and how each is taken from one simulator's results
FIGURES = {
    "drift_detect_windows": lambda r: max(r["drift_up_windows"], r["drift_down_windows"]),
    "false_flags": lambda r: r["quiet_high_flags"] + r["quiet_low_flags"],
    "false_locks": lambda r: (r["false_lock_slow"] + r["false_lock_fast"]
                              + r["false_lock_late"] + r["false_lock_early"]),
    "deadref_detect_ns": lambda r: r["deadref_ns"],
    "outofband_end_us": lambda r: max(r["outofband_above_us"], r["outofband_below_us"]),
}

# Figures summed over the simulators
TOTALS = {
    "restart_misses": lambda r: r["restart_start_misses"] + r["restart_loss_misses"],
}

# Builds and the modules run on each, longest first, so that the two workers end together
UNITS = [
    ("verilator", "puttick_logic", [("test_logic", "logic")]),
    ("icarus", "puttick_logic", [("test_logic", "logic"), ("test_reset", "reset")]),
    ("verilator", "seq", [("test_restart", "restart")]),
    ("verilator", "freqmon", [("test_freqmon", "freqmon")]),
    ("icarus", "freqmon", [("test_freqmon", "freqmon")]),
    ("icarus", "seq", [("test_restart", "restart")]),
]
WORKERS = 2


def summarize(results):
    """Worst of the simulators for each figure, and the figures that could not be taken."""
    figures = {}
    missing = []
    for table, combine in ((FIGURES, max), (TOTALS, sum)):
        for name, take in table.items():
            values = []
            for simulator in runner.SIMULATORS:
                try:
                    values.append(take(results[simulator]))
                except KeyError:
                    missing.append(f"{name} on {simulator}")
            if len(values) == len(runner.SIMULATORS):
                figures[name] = combine(values)
    try:
        figures["reset_unknown_outputs"] = results["icarus"]["reset_unknown_outputs"]
    except KeyError:
        missing.append("reset_unknown_outputs on icarus")
    return figures, missing


def progress(text):
    print(f"[logic {time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


def run_unit(simulator, toplevel, modules, work):
    """Build one toplevel and run its modules; returns the figures and the runs that failed."""
    figures = {}
    failed = []
    try:
        progress(f"building {toplevel} for {simulator}")
        built = runner.build(simulator, toplevel, work)[0]
    except runner.SimulationError as error:
        progress(f"error: {error}")
        return figures, [f"{module} on {simulator}" for module, _ in modules]
    for module, name in modules:
        start = time.time()
        try:
            progress(f"running {module} on {simulator}")
            taken, tests, failures, log = runner.run(simulator, toplevel, module, work,
                                                     runner=built, name=name)
        except runner.SimulationError as error:
            progress(f"error: {error}")
            failed.append(f"{module} on {simulator}")
            continue
        progress(f"{module} on {simulator}: {tests - failures} of {tests} tests passed "
                 f"in {time.time() - start:.0f} s (log in {log})")
        if failures:
            failed.append(f"{module} on {simulator}")
        figures.update(taken)
    return figures, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    args = parser.parse_args()
    spice.lower_priority("logic")
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Run two builds or simulations side by side, each with one build job, so that the bench holds two cores
    runner.cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 1
    results = {simulator: {} for simulator in runner.SIMULATORS}
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [(simulator, pool.submit(run_unit, simulator, toplevel, modules, work))
                for simulator, toplevel, modules in UNITS]
        for simulator, job in jobs:
            figures, errors = job.result()
            results[simulator].update(figures)
            failed += errors

    figures, missing = summarize(results)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", flush=True)
    failed += missing

    if failed:
        progress("failed: " + ", ".join(sorted(set(failed))))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
