"""Corner crossing runs and their judgement"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

BANDWIDTH = crossings.Row("regulator_bandwidth", "reg", "bw_mhz", low=80, unit="MHz")
RANGE_LOW = crossings.Row("range_low", "osc", "f_low_ghz", high=2.5, unit="GHz")
RATIO = crossings.Row("prescaler_ratio", "presc", "ratio", low=8, high=8)

REG_LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
gain_i = 5.12e-01
gain_p = 4.98e-01
bw = 1.330000e+08
bw_mhz = 1.330000e+02
bw_mhz_ratio = 1.0
psr_db = 3.180000e+01
"""


def expect_error(texts, name, fragment):
    with pytest.raises(crossings.CrossingError) as error:
        crossings.printed(texts, name)
    print(f"refused: {error.value}")
    assert fragment in str(error.value)


# Read a known log
def test_printed_reads_known_figure():
    assert crossings.printed([REG_LOG], "bw_mhz") == [133.0]
    assert crossings.printed([REG_LOG], "psr_db") == [31.8]
    assert crossings.printed(["ratio = 8", "x\nratio = 7\n"], "ratio") == [8.0, 7.0]
    assert crossings.printed(["ac1.bw_mhz = 95.5\n"], "bw_mhz") == [95.5]


def test_known_answer_judged_against_limit():
    assert crossings.judge(BANDWIDTH, [133.0]) == (133.0, True)
    assert crossings.judge(BANDWIDTH, [133.0 / 2]) == (66.5, False)
    assert crossings.judge(BANDWIDTH, [80.0]) == (80.0, True)
    assert crossings.judge(RANGE_LOW, [2.122]) == (2.122, True)
    assert crossings.judge(RANGE_LOW, [2.122 * 2]) == (4.244, False)


# Pick the worst in both orders
@pytest.mark.parametrize("values", [[2.1, 2.9], [2.9, 2.1]])
def test_worst_of_a_max_row_in_both_orders(values):
    print(f"range_low from {values}")
    assert crossings.judge(RANGE_LOW, values) == (2.9, False)


@pytest.mark.parametrize("values", [[133.0, 61.0], [61.0, 133.0]])
def test_worst_of_a_min_row_in_both_orders(values):
    print(f"regulator_bandwidth from {values}")
    assert crossings.judge(BANDWIDTH, values) == (61.0, False)


@pytest.mark.parametrize("values, worst", [([8, 7], 7), ([7, 8], 7), ([8, 9], 9), ([9, 8], 9), ([8, 8], 8)])
def test_worst_of_an_exact_row(values, worst):
    found, met = crossings.judge(RATIO, values)
    assert found == worst
    assert met == (worst == 8)


# Refuse missing and garbled figures
def test_missing_figure_fails():
    expect_error([REG_LOG], "droop_mv", "no line 'droop_mv = number'")
    expect_error([], "bw_mhz", "no line")
    with pytest.raises(crossings.CrossingError):
        crossings.judge(BANDWIDTH, [])


@pytest.mark.parametrize("line", ["bw_mhz = failed", "bw_mhz = nan", "bw_mhz = 1.3.3e2", "bw_mhz = inf"])
def test_garbled_figure_fails(line):
    expect_error([REG_LOG.replace("bw_mhz = 1.330000e+02", line)], "bw_mhz", "bw_mhz is printed as")


# Tell a run that ran from one that did not
def test_run_fault_from_signoff_output():
    ran = "osc ss temp=-40.0 vdd=0.665: f_low_ghz=2.01, f_high_ghz=5.2\nrow range_low, FAIL: 2.6\n"
    assert crossings.run_fault(ran, "osc", 1) == ""
    assert crossings.run_fault(ran, "osc", 0) == ""
    broken = "reg ff temp=125.0 vdd=0.665: ngspice: Timestep too small; see build/x/run.log\n"
    assert crossings.run_fault(broken, "reg", 1).startswith("ngspice: Timestep too small")
    refused = "SIGNOFF ERROR: the deck of bench obuf never uses {cscale}, which this row or its corners set\n"
    assert "never uses {cscale}" in crossings.run_fault(refused, "obuf", 2)
    assert "0 result lines" in crossings.run_fault("", "div", 0)
    assert "exit code -9" in crossings.run_fault("", "div", -9)


def test_condition_gives_one_at_per_setting():
    condition = crossings.CONDITIONS[0]
    command = crossings.signoff_command("pfd", condition)
    print(" ".join(command))
    assert command == ["signoff", "sim", "benches/blocks.toml", "pfd", "--corner", "ss",
                       "--at", "vdd=0.665", "--at", "temp=-40"]
    assert crossings.signoff_command("pfd", condition, "build/x")[-2:] == ["--out", "build/x"]
    passives = {condition.name: dict(condition.settings) for condition in crossings.CONDITIONS}
    assert passives["ff_passives_high"]["rscale"] == passives["ff_passives_high"]["cscale"] == "1.2"
    assert passives["ss_passives_low"]["rscale"] == passives["ss_passives_low"]["cscale"] == "0.8"


# Read rows from a configuration and its include
def test_rows_from_configuration_and_include(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(
        '[[spec]]\nname = "ratio"\nfigure = "presc.ratio"\nmin = 8\nmax = 8\n'
        '[[spec]]\nname = "psr"\nfigure = "reg.psr_db"\nmin = 20\nstretch = true\n')
    (tmp_path / "signoff" / "own.toml").write_text(
        'include = "signoff/limits.toml"\n[[spec]]\nname = "runts"\nfigure = "div.runts"\nmax = 0\n')
    rows = {row.name: row for row in crossings.load_rows("signoff/own.toml", tmp_path)}
    assert sorted(rows) == ["psr", "ratio", "runts"]
    assert rows["ratio"].limit == "8"
    assert rows["psr"].stretch and rows["psr"].limit == ">= 20"
    assert (rows["runts"].bench, rows["runts"].figure, rows["runts"].limit) == ("div", "runts", "<= 0")


def test_project_rows_of_the_block_benches():
    rows = crossings.load_rows()
    named = {row.name: row for row in rows}
    assert named["range_low"].bench == "osc" and named["range_low"].high == 2.5
    assert named["div_runts"].bench == "div" and named["div_runts"].high == 0
    assert {row.bench for row in rows} >= {"osc", "div", "presc", "reg", "pfd"}


# Tabulate a run
def run_with_log(tmp_path, text, bench="reg"):
    path = tmp_path / "run.log"
    path.write_text(text)
    return crossings.Run(bench, crossings.CONDITIONS[1], seconds=12.0, returncode=0, logs=(path,))


def test_results_of_a_run(tmp_path):
    lines = crossings.results(run_with_log(tmp_path, REG_LOG), [BANDWIDTH, RATIO])
    assert [(line["row"], line["value"], line["status"]) for line in lines] == [
        ("regulator_bandwidth", "133", "met")]
    assert not any(crossings.failed(line) for line in lines)

    lines = crossings.results(run_with_log(tmp_path, REG_LOG.replace("bw_mhz = 1.33", "bw_mhz = 0.66")),
                              [BANDWIDTH])
    assert lines[0]["status"] == "missed" and not crossings.failed(lines[0])


def test_results_of_a_run_without_figure_or_run(tmp_path):
    lines = crossings.results(run_with_log(tmp_path, "gain_i = 0.5\n"), [BANDWIDTH])
    print(lines[0]["status"])
    assert lines[0]["status"].startswith("no figure") and crossings.failed(lines[0])

    broken = run_with_log(tmp_path, REG_LOG)
    broken.fault = "ngspice: Timestep too small"
    lines = crossings.results(broken, [BANDWIDTH])
    assert lines[0]["ran"] == "no" and crossings.failed(lines[0])

    lines = crossings.results(run_with_log(tmp_path, "x = 1\n", bench="obuf"), [BANDWIDTH])
    assert lines[0]["status"] == "ran; no row reads this bench" and not crossings.failed(lines[0])


def test_figure_logs_of_a_run_folder(tmp_path):
    point = tmp_path / "spec" / "div" / "ss_temp_-40.0_vdd_0.665"
    (point / "release").mkdir(parents=True)
    for name in ("run.log", "post.log", "run.log.cmd", "release/run.log"):
        (point / name).write_text("runts = 0\n")
    found = crossings.figure_logs("div", tmp_path)
    assert [path.name for path in found] == ["run.log", "post.log"]
    assert crossings.figure_logs("div", tmp_path / "empty") == ()
