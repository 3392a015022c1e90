"""Cost table of a whole sign-off run"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import cost  # noqa: E402

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "cost"
REFERENCE = cost.Reference(10.0, "a test's")
DECK_COMMAND = "cd {folder} && stdbuf -oL ngspice -b {folder}/run.sp\n"


def bench_run(folder, seconds, name="run"):
    """A deck and its log as a bench's Python writes them."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("* deck\n.end\n")
    (folder / f"{name}.log").write_text(f"Circuit: deck\n\nngspice CPU seconds: {seconds:.3f}\n")


def deck_run(folder, seconds):
    """A deck bench's run as signoff starts it, with its rusage line."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* deck\n.end\n")
    (folder / "run.log.cmd").write_text(DECK_COMMAND.format(folder=folder))
    (folder / "run.log").write_text(f"ratio = 8\nTotal elapsed time (seconds) = {seconds:.3f} \n"
                                    "Note: Simulation executed from .control section \n")


def whole_run(top):
    """A made-up whole run: spec runs of 363 s, fault runs of 40 s, and logs that are no ngspice run's."""
    bench_run(top / "spec" / "osc" / "tt_temp_25" / "vi_0.300", 100.0)
    bench_run(top / "spec" / "osc" / "ss_temp_125" / "vi_0.300", 200.0)
    (top / "spec" / "osc" / "ss_temp_125" / "command.log").write_text("osc: ss 125 C\nf_low_ghz = 1.0\n")
    deck_run(top / "spec" / "pfd" / "tt", 50.0)
    seed = top / "spec" / "pfdcp" / "ff" / "seed_1001"
    bench_run(seed, 1.0, "op")
    (seed / "op.failed.log").write_text("Circuit: op\n\nngspice CPU seconds: 3.000\n")
    bench_run(seed, 2.0)
    (seed / "run.stalled.log").write_text("Timestep too small\n\nngspice CPU seconds: 7.000\n")
    logic = top / "spec" / "logic" / "tt"
    logic.mkdir(parents=True)
    (logic / "sim.log").write_text("cocotb\n")
    (logic / "build.log").write_text("iverilog\n")
    fault = top / "faults" / "pfd_set_without_rst"
    fault.mkdir(parents=True)
    (fault / "run.log").write_text("signoff 1.6c\n")
    (fault / "run.log.cmd").write_text("cd /var/tmp/copy && signoff run signoff/puttick.toml --only =spec\n")
    (fault / "patch.log").write_text("patching file cells/pfd.sp\n")
    deck_run(fault / "run" / "spec" / "pfd" / "ss", 40.0)

    # Link a spec folder into the fault's, as a copied build link would be
    (fault / "run" / "spec" / "osc").symlink_to(top / "spec" / "osc", target_is_directory=True)


def test_known_tree(tmp_path):
    whole_run(tmp_path)
    runs = cost.read_runs(tmp_path)
    spec = [run for run in runs if run.fault is None]
    faults = [run for run in runs if run.fault is not None]
    print(cost.report(runs, REFERENCE))
    assert sum(run.seconds for run in spec) == pytest.approx(363.0)
    assert len(spec) == 7
    assert sum(run.seconds for run in faults) == pytest.approx(40.0)
    assert [(run.fault, run.bench, run.corner, run.kind) for run in faults] == \
        [("pfd_set_without_rst", "pfd", "ss", "elapsed")]
    by_place = {(run.bench, run.corner): 0.0 for run in spec}
    for run in spec:
        by_place[run.bench, run.corner] += run.seconds
    assert by_place == {("osc", "tt"): 100.0, ("osc", "ss"): 200.0, ("pfd", "tt"): 50.0, ("pfdcp", "ff"): 13.0}
    assert {run.kind for run in spec if run.bench == "pfd"} == {"elapsed"}
    assert {run.kind for run in spec if run.bench != "pfd"} == {"CPU"}


def test_report_totals(tmp_path):
    whole_run(tmp_path)
    text = cost.report(cost.read_runs(tmp_path), REFERENCE)
    assert "363 s against 12,000 s: within (3 %)" in text
    assert "40 s against 2,000 s: within (2 %)" in text
    lines = text.splitlines()
    osc = next(line for line in lines if line.startswith("osc "))
    assert osc.split()[1:] == ["CPU", "100", "(1)", "200", "(1)", "-", "300", "(2)"]
    fault = next(line for line in lines if line.startswith("pfd_set_without_rst"))
    assert fault.split()[2:] == ["elapsed", "40", "(1)", "40", "(1)"]

    # Spec 363 s over 2 cores is 181.5 s, under its longest run of 200 s; faults 40 s
    assert "On 2 cores at least 4.0 minutes of ngspice" in text
    assert "On 8 cores at least 4.0 minutes of ngspice" in text


def test_over_budget(tmp_path):
    bench_run(tmp_path / "spec" / "inlock" / "ss" / "static", 13000.0)
    text = cost.report(cost.read_runs(tmp_path), REFERENCE)
    assert "13,000 s against 12,000 s: over (108 %)" in text
    assert "Faults, ngspice seconds: no ngspice run" in text


def test_estimate_spreads_or_takes_longest():
    runs = [cost.Run(pathlib.Path("a"), None, "a", "tt", seconds, "CPU") for seconds in (10.0, 30.0, 20.0)]
    assert cost.estimate(runs, 2) == pytest.approx(30.0)
    assert cost.estimate(runs, 1) == pytest.approx(60.0)
    assert cost.estimate(list(reversed(runs)), 1) == pytest.approx(60.0)
    assert cost.estimate([], 2) == 0.0


def test_log_without_figure_fails(tmp_path):
    whole_run(tmp_path)
    (tmp_path / "spec" / "osc" / "tt_temp_25" / "vi_0.300" / "run.log").write_text("Circuit: deck\n")
    with pytest.raises(cost.CostError, match="0 CPU figures"):
        cost.read_runs(tmp_path)


def test_deck_without_rusage_fails(tmp_path):
    whole_run(tmp_path)
    (tmp_path / "spec" / "pfd" / "tt" / "run.log").write_text("ratio = 8\nngspice CPU seconds: 5.000\n")
    with pytest.raises(cost.CostError, match="0 elapsed figures"):
        cost.read_runs(tmp_path)


@pytest.mark.parametrize("figure", ["lots", "-3.000", "1.5e3", ""])
def test_garbled_figure_fails(tmp_path, figure):
    bench_run(tmp_path / "spec" / "osc" / "tt", 1.0)
    (tmp_path / "spec" / "osc" / "tt" / "run.log").write_text(f"ngspice CPU seconds: {figure}\n")
    with pytest.raises(cost.CostError):
        cost.read_runs(tmp_path)


def test_figure_twice_fails(tmp_path):
    bench_run(tmp_path / "spec" / "osc" / "tt", 1.0)
    (tmp_path / "spec" / "osc" / "tt" / "run.log").write_text(
        "ngspice CPU seconds: 1.000\nngspice CPU seconds: 1.000\n")
    with pytest.raises(cost.CostError, match="2 CPU figures"):
        cost.read_runs(tmp_path)


def test_figure_without_deck_fails(tmp_path):
    bench_run(tmp_path / "spec" / "osc" / "tt", 1.0)
    (tmp_path / "spec" / "osc" / "tt" / "lost.log").write_text("ngspice CPU seconds: 4.000\n")
    with pytest.raises(cost.CostError, match="no deck"):
        cost.read_runs(tmp_path)


def test_run_outside_layout_fails(tmp_path):
    bench_run(tmp_path / "spec" / "osc" / "tt", 1.0)
    bench_run(tmp_path / "elsewhere" / "osc" / "tt", 1.0)
    with pytest.raises(cost.CostError, match="outside"):
        cost.read_runs(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(cost.CostError, match="no such folder"):
        cost.read_runs(tmp_path / "absent")
    (tmp_path / "spec").mkdir()
    with pytest.raises(cost.CostError, match="no ngspice log"):
        cost.read_runs(tmp_path)


def test_main_fails_on_a_bad_tree(tmp_path, capsys):
    bench_run(tmp_path / "spec" / "osc" / "tt", 1.0)
    (tmp_path / "spec" / "osc" / "tt" / "run.log").write_text("Circuit: deck\n")
    sys.argv = ["cost.py", str(tmp_path), "--reference", str(CASE / "reference.log")]
    assert cost.main() == 1
    assert "FAILED" in capsys.readouterr().err
    bench_run(tmp_path / "spec" / "osc" / "tt", 1.0)
    assert cost.main() == 0
    assert "1 s against 12,000 s" in capsys.readouterr().out


# Reference deck

def row(text, start):
    return next(line for line in text.splitlines() if line.startswith(start)).split()


def test_known_answer_in_reference_decks(capsys):
    sys.argv = ["cost.py", str(CASE / "run"), "--reference", str(CASE / "reference.log")]
    assert cost.main() == 0
    text = capsys.readouterr().out
    print(text)
    assert text.startswith("Reference deck: 7.000 CPU s (median of 7.300, 6.900, 7.000 s, "
                           "timed 2026-12-01 08:00 UTC, ")
    spec_seconds, spec_units = text.split("Spec checks, ")[1:3]
    fault_units = text.split("Faults, ")[2]

    # Seconds as before, then seconds over 7 s
    assert row(spec_seconds, "loop ") == ["loop", "CPU", "300", "(1)", "500", "(1)", "800", "(2)"]
    assert "960 s against 12,000 s: within (8 %)" in spec_seconds
    assert row(spec_units, "loop ") == ["loop", "CPU", "42.9", "(1)", "71.4", "(1)", "114.3", "(2)"]
    assert row(spec_units, "osc ") == ["osc", "CPU", "17.1", "(1)", "-", "17.1", "(1)"]
    assert row(spec_units, "pfd ") == ["pfd", "elapsed", "5.7", "(1)", "-", "5.7", "(1)"]
    assert row(spec_units, "all ") == ["all", "CPU+elapsed", "65.7", "(3)", "71.4", "(1)", "137.1", "(4)"]
    assert "137.1 reference decks in all" in spec_units
    assert row(fault_units, "slow_ring ") == ["slow_ring", "(osc)", "CPU", "11.4", "(1)", "11.4", "(1)"]
    assert "11.4 reference decks in all" in fault_units

    # Spec 960 s over 2 cores is 480 s, under loop's 500 s; faults 80 s
    assert "On 2 cores at least 9.7 minutes of ngspice" in text
    assert "On 8 cores at least 9.7 minutes of ngspice" in text


def test_bench_names_are_not_fixed(tmp_path):
    bench_run(tmp_path / "spec" / "anything_new" / "ff", 30.0)
    text = cost.report(cost.read_runs(tmp_path), cost.Reference(3.0, "a test's"))
    assert row(text.split("reference decks (runs)")[1], "anything_new ")[-2:] == ["10.0", "(1)"]


def test_reference_named_on_the_command_line(capsys):
    sys.argv = ["cost.py", str(CASE / "run"), "--reference", str(CASE / "absent.log"),
                "--reference-seconds", "14.0"]
    assert cost.main() == 0
    text = capsys.readouterr().out
    assert text.startswith("Reference deck: 14.000 CPU s (named on the command line)")
    assert "68.6 reference decks in all" in text


@pytest.mark.parametrize("figure", ["0", "-2.0", "fast", ""])
def test_garbled_reference_on_the_command_line_fails(capsys, figure):
    sys.argv = ["cost.py", str(CASE / "run"), "--reference-seconds", figure]
    assert cost.main() == 1
    assert "FAILED" in capsys.readouterr().err


def test_missing_reference_file_fails(tmp_path, capsys):
    with pytest.raises(cost.CostError, match="no reference file"):
        cost.read_reference(tmp_path / "reference.log")
    sys.argv = ["cost.py", str(CASE / "run"), "--reference", str(tmp_path / "reference.log")]
    assert cost.main() == 1
    error = capsys.readouterr().err
    assert "FAILED" in error and "make reference" in error


GOOD = "timed: 2026-12-01 08:00 UTC\nruns CPU seconds: 7.300 6.900 7.000\nreference CPU seconds: 7.000\n"


@pytest.mark.parametrize("text, message", [
    ("", "0 'timed' lines"),
    (GOOD.replace("reference CPU seconds: 7.000", "reference CPU seconds: seven"), "not a number"),
    (GOOD.replace("reference CPU seconds: 7.000", "reference CPU seconds: 0.000"), "above zero"),
    (GOOD.replace("reference CPU seconds: 7.000\n", ""), "0 'seconds' lines"),
    (GOOD + "reference CPU seconds: 7.000\n", "2 'seconds' lines"),
    (GOOD.replace("7.300 6.900 7.000", "7.300 6.900"), "odd number"),
    (GOOD.replace("7.300 6.900 7.000", "7.300 6.900 7.0x0"), "not a number"),
    (GOOD.replace("reference CPU seconds: 7.000", "reference CPU seconds: 6.900"), "not the median"),
    (GOOD.replace("reference CPU seconds: 7.000", "reference CPU seconds: 7.300"), "not the median"),
])
def test_garbled_reference_file_fails(tmp_path, capsys, text, message):
    path = tmp_path / "reference.log"
    path.write_text(text)
    with pytest.raises(cost.CostError, match=message):
        cost.read_reference(path)
    sys.argv = ["cost.py", str(CASE / "run"), "--reference", str(path)]
    assert cost.main() == 1
    assert "FAILED" in capsys.readouterr().err


def test_good_reference_file_reads(tmp_path):
    path = tmp_path / "reference.log"
    path.write_text(GOOD)
    assert cost.read_reference(path).seconds == pytest.approx(7.0)
