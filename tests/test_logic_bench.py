"""Figures of the logic bench, and the testbench's own measurements"""

import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def results(drift=(0.5, 0.6), quiet=(0, 0), locks=(0, 0, 0, 0), dead=75.0, band=(1.0, 1.2),
            restart=(0, 0)):
    return {
        "drift_up_windows": drift[0], "drift_down_windows": drift[1],
        "quiet_high_flags": quiet[0], "quiet_low_flags": quiet[1],
        "false_lock_slow": locks[0], "false_lock_fast": locks[1],
        "false_lock_late": locks[2], "false_lock_early": locks[3],
        "deadref_ns": dead,
        "outofband_above_us": band[0], "outofband_below_us": band[1],
        "restart_start_misses": restart[0], "restart_loss_misses": restart[1],
    }


def test_known_figures():
    icarus = dict(results(), reset_unknown_outputs=0)
    figures, missing = logic_bench.summarize({"icarus": icarus, "verilator": results()})
    assert missing == []
    assert figures == {"drift_detect_windows": 0.6, "false_flags": 0, "false_locks": 0,
                       "deadref_detect_ns": 75.0, "outofband_end_us": 1.2,
                       "restart_misses": 0, "reset_unknown_outputs": 0}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_the_simulators_in_both_orders(order):
    worse = results(drift=(1.7, 0.2), quiet=(1, 2), locks=(0, 1, 0, 1), dead=300.0, band=(2.5, 0.1))
    both = [results(), worse]
    if order:
        both.reverse()
    icarus, verilator = both
    figures, missing = logic_bench.summarize(
        {"icarus": dict(icarus, reset_unknown_outputs=3), "verilator": verilator})
    assert missing == []
    assert figures["drift_detect_windows"] == 1.7
    assert figures["false_flags"] == 3
    assert figures["false_locks"] == 2
    assert figures["deadref_detect_ns"] == 300.0
    assert figures["outofband_end_us"] == 2.5
    assert figures["reset_unknown_outputs"] == 3


def test_restart_misses_add_over_both_simulators():
    figures, missing = logic_bench.summarize(
        {"icarus": dict(results(restart=(1, 1)), reset_unknown_outputs=0),
         "verilator": results(restart=(0, 2))})
    assert missing == []
    assert figures["restart_misses"] == 4


def test_restart_cases_that_did_not_run_are_missing():
    partial = results()
    del partial["restart_loss_misses"]
    figures, missing = logic_bench.summarize(
        {"icarus": dict(results(), reset_unknown_outputs=0), "verilator": partial})
    assert "restart_misses" not in figures
    assert "restart_misses on verilator" in missing


def test_missing_results_are_reported():
    partial = results()
    del partial["false_lock_late"]
    figures, missing = logic_bench.summarize({"icarus": partial, "verilator": results()})
    assert "false_locks" not in figures
    assert "reset_unknown_outputs" not in figures
    assert "false_locks on icarus" in missing
    assert "reset_unknown_outputs on icarus" in missing
    figures, missing = logic_bench.summarize({"icarus": results()})
    assert figures == {}
    assert "drift_detect_windows on verilator" in missing


def test_runner_fails_when_the_simulation_cannot_run(tmp_path):
    import runner
    with pytest.raises(runner.SimulationError):
        runner.run("icarus", "freqmon", "no_such_test_module", tmp_path, name="missing")
    with pytest.raises(ValueError):
        runner.run_monitor({}, [], tmp_path)
    with pytest.raises(KeyError):
        runner.build("nosim", "freqmon", tmp_path)
