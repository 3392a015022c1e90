"""Failure messages in ngspice logs"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import spice  # noqa: E402

RECOVERED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes xr2c.gate_p and vsup#branch

Note: Dynamic gmin stepping completed
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
"""

FAILED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes n.xlpf.nsn#t and vhold#branch
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
"""

BARE = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Warning: singular matrix:  check node ck
"""


def test_a_singular_matrix_that_gmin_stepping_recovers_passes():
    assert spice.unrecovered_singular(RECOVERED) is None


STARTS = """Warning: singular matrix:  check nodes xbias.ptap0b and xbias.ma1

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
"""


CHAIN = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes xr2c.gate_p and vsup#branch

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
"""


def test_a_singular_matrix_in_a_failed_stepping_that_source_stepping_recovers_passes():
    assert spice.unrecovered_singular(CHAIN) is None


def test_a_chain_of_steppings_that_all_fail_is_reported():
    log = CHAIN.replace("Note: Source stepping completed", "Warning: Source stepping failed")
    assert spice.unrecovered_singular(log) is not None


def test_a_singular_matrix_that_starts_a_stepping_that_completes_passes():
    assert spice.unrecovered_singular(STARTS) is None


def test_a_singular_matrix_that_starts_a_stepping_that_fails_is_reported():
    log = STARTS.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed")
    assert spice.unrecovered_singular(log) is not None


def test_a_stepping_long_after_the_singular_matrix_does_not_count():
    log = BARE + "tran done\n" + RECOVERED.replace("Warning: singular matrix:  check nodes xr2c.gate_p and vsup#branch\n", "")
    assert spice.unrecovered_singular(log) is not None


def test_a_singular_matrix_whose_stepping_failed_is_reported():
    match = spice.unrecovered_singular(FAILED)
    assert match is not None and match.start() == FAILED.index("singular matrix")


def test_a_singular_matrix_outside_stepping_is_reported():
    assert spice.unrecovered_singular(BARE) is not None


def test_recovery_then_a_later_failure_is_reported():
    log = RECOVERED + BARE
    match = spice.unrecovered_singular(log)
    assert match is not None and match.start() == len(RECOVERED) + BARE.index("singular matrix")


def test_completion_before_the_warning_does_not_count():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" + BARE
    assert spice.unrecovered_singular(log) is not None


def test_lower_priority_keeps_the_loop_benches_first(monkeypatch):
    steps = []
    monkeypatch.setattr(spice.os, "nice", steps.append)
    for bench in ("loop", "osc", "pfdcp"):
        assert spice.lower_priority(bench) == 0
    assert spice.lower_priority("model") == 4
    assert spice.lower_priority("logic") == spice.BACKGROUND
    assert steps == [4, spice.BACKGROUND]
    assert 0 < spice.NICENESS["model"] < spice.BACKGROUND


def test_lower_priority_orders_the_slots(monkeypatch):
    monkeypatch.setattr(spice.os, "nice", lambda step: None)
    taken = []
    monkeypatch.setattr(spice.slots, "set_priority", taken.append)
    for bench in ("loop", "model", "pfdcp", "logic"):
        spice.lower_priority(bench)
    assert taken == [0, 1, 2, spice.SLOT_BACKGROUND]
    assert taken == sorted(taken)


@pytest.mark.parametrize("deck, priority", [
    ("t\n.tran 1p 1n\n.end\n", None),
    ("t\n.control\n  tran 2p 3n 0 2p uic\n.endc\n", None),
    ("t\n.TRAN 1p 1n\n", None),
    ("t\n.control\nop\nprint all\n.endc\n", 0),
    ("t\n.dc vcode 1 31 1\n", 0),
    ("t\n* a transient would follow\n.ac dec 10 1 1g\n", 0),
])
def test_runs_without_a_transient_go_first(deck, priority):
    assert spice.slot_priority(deck) == priority


# CPU accounting of each ngspice process

BURN = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end: pass\n"


def test_reap_counts_cpu_not_wall_time():
    import subprocess
    import sys
    busy = subprocess.Popen([sys.executable, "-c", BURN.format(seconds=0.6)])
    code, cpu = spice.reap(busy, 30)
    assert code == 0 and 0.55 <= cpu <= 0.9
    idle = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(0.6)"])
    code, cpu = spice.reap(idle, 30)
    assert code == 0 and cpu < 0.3


def test_reap_kills_at_its_time_out():
    import subprocess
    import sys
    slow = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(30)"])
    code, _ = spice.reap(slow, 0.3)
    assert code is None


def test_batch_log_ends_with_its_cpu_seconds(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("rc\nV1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n"
                    ".control\ntran 1p 300n\n.endc\n.end\n")
    with open(tmp_path / "run.log", "w") as stream:
        assert spice.batch(path, stream, 60) == 0
    log = (tmp_path / "run.log").read_text()
    assert 0 < spice.cpu_seconds(log) < 30
    assert log.rstrip().splitlines()[-1].startswith("ngspice CPU seconds: ")


def test_cpu_seconds_refuses_a_log_without_one_line():
    with pytest.raises(spice.SpiceError):
        spice.cpu_seconds("Note: Simulation executed\n")
    with pytest.raises(spice.SpiceError):
        spice.cpu_seconds("ngspice CPU seconds: 1.000\nngspice CPU seconds: 2.000\n")
    with pytest.raises(spice.SpiceError):
        spice.cpu_seconds("ngspice CPU seconds: lots\n")
    assert spice.cpu_seconds("x\nngspice CPU seconds: 12.500\n") == 12.5


def test_retry_stall_runs_again_after_a_stall_and_keeps_the_stalled_log(tmp_path):
    (tmp_path / "run.log").write_text("first\n")
    steps = []

    def stalls():
        steps.append(3)
        raise spice.SpiceError("run.sp: ngspice reported 'Timestep too small; time = 1e-9'")

    def runs():
        steps.append(1.8)
        return "done"

    assert spice.retry_stall("tune", tmp_path, (stalls, runs)) == "done"
    assert steps == [3, 1.8]
    assert (tmp_path / "run.stalled.log").read_text() == "first\n"


def test_retry_stall_raises_other_errors_and_a_last_stall(tmp_path):
    calls = []

    def fails():
        calls.append("fails")
        raise spice.SpiceError("run.sp: ngspice exited 1")

    def stalls():
        calls.append("stalls")
        raise spice.SpiceError("Timestep too small")

    with pytest.raises(spice.SpiceError, match="exited 1"):
        spice.retry_stall("tune", tmp_path, (fails, stalls))
    assert calls == ["fails"]
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.retry_stall("tune", tmp_path, (stalls, stalls))
    assert calls == ["fails", "stalls", "stalls"]
    with pytest.raises(spice.SpiceError, match="no attempt"):
        spice.retry_stall("tune", tmp_path, ())


def test_retry_stall_keeps_every_stalled_log_of_a_chain(tmp_path):
    logs = iter(["first\n", "second\n"])

    def stalls():
        (tmp_path / "run.log").write_text(next(logs))
        raise spice.SpiceError("Timestep too small")

    assert spice.retry_stall("chain", tmp_path, (stalls, stalls, lambda: "done")) == "done"
    assert (tmp_path / "run.stalled.log").read_text() == "first\n"
    assert (tmp_path / "run.stalled2.log").read_text() == "second\n"
