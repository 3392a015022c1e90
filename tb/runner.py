"""Build and run the logic's cocotb testbenches"""

import json
import math
import pathlib
import shutil
import sys

TB = pathlib.Path(__file__).resolve().parent
ROOT = TB.parent
sys.path.insert(0, str(TB))
sys.path.insert(0, str(ROOT / "model"))

import cocotb_tools.runner as cocotb_runner  # noqa: E402
from cocotb_tools.check_results import get_results  # noqa: E402

# Two compile jobs at most on the shared build hosts
cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 2

SOURCES = [ROOT / "rtl" / name for name in (
    "puttick_pkg.sv", "puttick_sync.sv", "puttick_reset_sync.sv", "puttick_handshake.sv",
    "freqmon.sv", "lockdet.sv", "refwatch.sv", "seq.sv", "regs.sv", "puttick_logic.sv")]
SIMULATORS = ("icarus", "verilator")
SEED = 20261221
TIMESCALE = ("1ns", "1ps")


class SimulationError(RuntimeError):
    pass


def check_tools(simulator):
    tool = {"icarus": "iverilog", "verilator": "verilator"}[simulator]
    if shutil.which(tool) is None:
        raise SimulationError(f"{tool} is not installed, so the {simulator} runs cannot be made")


def build(simulator, toplevel, work):
    """Compile the logic for one simulator and toplevel; returns the build folder."""
    check_tools(simulator)
    missing = [str(path) for path in SOURCES if not path.exists()]
    if missing:
        raise SimulationError(f"missing sources: {', '.join(missing)}")
    build_dir = pathlib.Path(work).resolve() / f"{simulator}_{toplevel}"
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = cocotb_runner.get_runner(simulator)
    try:
        runner.build(sources=SOURCES, hdl_toplevel=toplevel, build_dir=build_dir,
                     timescale=TIMESCALE,
                     log_file=build_dir / "build.log")
    except (Exception, SystemExit) as error:
        raise SimulationError(f"{simulator} could not build {toplevel} "
                              f"(log in {build_dir / 'build.log'}): {error}") from error
    return runner, build_dir


def run(simulator, toplevel, module, work, testcase=None, case=None, runner=None,
        name="run"):
    """Run one cocotb module; returns (figures, tests, failures, log)."""
    if runner is None:
        runner, build_dir = build(simulator, toplevel, work)
    else:
        build_dir = pathlib.Path(runner.build_dir)
    run_dir = pathlib.Path(work).resolve() / f"{simulator}_run_{name}"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    results = run_dir / "figures.json"
    case_file = run_dir / "case.json"
    case_file.write_text(json.dumps(case or {}))
    log = run_dir / "sim.log"
    xml = run_dir / "results.xml"
    try:
        runner.test(test_module=module, hdl_toplevel=toplevel, testcase=testcase,
                    seed=SEED, build_dir=build_dir, test_dir=run_dir, results_xml=str(xml),
                    timescale=TIMESCALE if simulator == "icarus" else None,
                    extra_env={"PUTTICK_CASE": str(case_file),
                               "PUTTICK_RESULTS": str(results),
                               "RANDOM_SEED": str(SEED)},
                    log_file=log)
    except (Exception, SystemExit) as error:
        raise SimulationError(f"{simulator} could not run {module} (log in {log}): "
                              f"{error}") from error
    try:
        tests, failures = get_results(xml)
    except RuntimeError as error:
        raise SimulationError(f"{simulator} ended {module} abnormally (log in {log})") from error
    if tests == 0:
        raise SimulationError(f"{simulator} ran no test of {module} (log in {log})")
    figures = json.loads(results.read_text()) if results.exists() else {}
    return figures, tests, failures, log


def run_coldstart(params, n, work, simulator="icarus", seed=None):
    """Cold start of the logic around the loop model at divide ratio n, with nominal parts or a seed.

    A start that ends in a failure code, or without lock or settling, returns
    its record with lock_us None and the failure's text. A run that records
    nothing raises.
    """
    figures, tests, failures, log = run(
        simulator, "puttick_logic", "test_logic", work, testcase="test_cold_start",
        case={"params": params, "n": n, "seed": seed}, name=f"coldstart_{n}")
    result = figures.get("coldstart")
    if not isinstance(result, dict):
        raise SimulationError(f"cold start at N = {n} recorded no outcome (log in {log})")
    if result.get("failure"):
        if not failures:
            raise SimulationError(f"cold start at N = {n} recorded a failure but passed (log in {log})")
        return dict(result, log=str(log))
    if failures:
        raise SimulationError(f"cold start at N = {n} failed (log in {log})")
    lock_us = result.get("lock_us")
    if not isinstance(lock_us, (int, float)) or not math.isfinite(lock_us):
        raise SimulationError(f"cold start at N = {n} gave no lock time (log in {log})")
    return dict(result, log=str(log))


def run_monitor(params, freqs_hz, work, simulator="icarus"):
    """Worst monitor error in percent over the ring frequencies given."""
    freqs = [float(f) for f in freqs_hz]
    if not freqs:
        raise ValueError("no ring frequency to read")
    figures, tests, failures, log = run(
        simulator, "freqmon", "test_freqmon", work, testcase="test_monitor_readings",
        case={"params": params, "freqs_hz": freqs}, name="monitor")
    readings = figures.get("monitor_readings")
    if failures or not readings or len(readings) != len(freqs):
        raise SimulationError(f"the monitor run failed (log in {log})")
    return max(abs(reading - f) / f * 100 for f, reading in zip(freqs, readings))
