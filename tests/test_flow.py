"""Flow bench's reading of the flow's reports"""

import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

FINAL = {
    "finish__timing__setup__ws": 120.213,
    "finish__timing__hold__ws": -4.5,
    "finish__timing__drv__max_slew": 2,
    "finish__timing__drv__max_cap": 0,
    "finish__timing__drv__max_fanout": 1,
    "finish__design__instance__count__stdcell": 5171,
}
ROUTE = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 0}


def report(max_corner="slow", min_corner="fast"):
    return "\n".join([
        "==========================================================================",
        "finish report_checks -path_delay min",
        "--------------------------------------------------------------------------",
        "Startpoint: a", "Path Type: min", f"Corner: {min_corner}", "",
        "==========================================================================",
        "finish report_checks -path_delay max",
        "--------------------------------------------------------------------------",
        "Startpoint: b", "Path Type: max", f"Corner: {max_corner}", "",
        "==========================================================================",
        "finish report_checks -unconstrained",
        "Corner: typical", "",
    ])


def finished(work, final=FINAL, route=ROUTE, text=None):
    logs = flow.folder(work, "logs")
    reports = flow.folder(work, "reports")
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if final is not None:
        (logs / "6_report.json").write_text(json.dumps(final))
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    (reports / "6_finish.rpt").write_text(report() if text is None else text)
    return work


def test_figures_in_ns_with_their_signs(tmp_path):
    values, corners = flow.figures(finished(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(0.120213)
    assert values["hold_slack_ns"] == pytest.approx(-0.0045)
    assert values["route_violations"] == 3
    assert values["drv_violations"] == 3
    assert values["cells"] == 5171
    assert corners == {"setup": "slow", "hold": "fast"}


@pytest.mark.parametrize("max_corner, min_corner", [("slow", "fast"), ("fast", "slow")])
def test_corner_of_each_worst_path(tmp_path, max_corner, min_corner):
    path = tmp_path / "6_finish.rpt"
    path.write_text(report(max_corner, min_corner))
    assert flow.worst_corner(path, "max") == max_corner
    assert flow.worst_corner(path, "min") == min_corner


def test_missing_stage_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="did not reach"):
        flow.figures(finished(tmp_path, route=None))


def test_garbled_metrics_fail(tmp_path):
    work = finished(tmp_path)
    (flow.folder(work, "logs") / "6_report.json").write_text('{"finish__timing__setup__ws": 1')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.figures(work)


@pytest.mark.parametrize("value", ["N/A", None, float("inf"), True])
def test_metric_that_is_no_number_fails(tmp_path, value):
    final = dict(FINAL, finish__timing__hold__ws=value)
    with pytest.raises(flow.FlowError):
        flow.figures(finished(tmp_path, final=final))


def test_missing_metric_fails(tmp_path):
    final = {key: value for key, value in FINAL.items() if key != "finish__timing__setup__ws"}
    with pytest.raises(flow.FlowError, match="has no finish__timing__setup__ws"):
        flow.figures(finished(tmp_path, final=final))


def test_report_without_its_section_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no report_checks -path_delay max"):
        flow.figures(finished(tmp_path, text=report().replace("-path_delay max", "-path_delay other")))


def test_section_without_corner_fails(tmp_path):
    path = tmp_path / "6_finish.rpt"
    path.write_text(report().replace("Corner: slow", "Corner:"))
    with pytest.raises(flow.FlowError, match="names no corner"):
        flow.worst_corner(path, "max")


def test_bench_fails_on_a_missing_flow(tmp_path):
    assert flow.main(["--out", str(tmp_path), "--read-only"]) == 1
