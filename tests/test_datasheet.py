"""The datasheet's tables from a made-up whole run"""

import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402
import wireload  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "datasheet"
CORNERS = ["tt", "ss", "ff"]
ROWS = [
    {"name": "range_high", "figure": "osc.f_high_ghz", "min": 4.5, "unit": "GHz", "at": {"temp": [-40, 25, 125]}},
    {"name": "static_phase", "figure": "pfdcp.spe_worst_ps", "max": 60, "unit": "ps"},
    {"name": "pump_dac_carry", "figure": "model.ip_top_step_pct", "min": 50, "max": 150, "unit": "pct"},
    {"name": "power", "figure": "inlock.power_mw", "max": 14, "unit": "mW", "corners": ["tt"]},
    {"name": "jitter", "figure": "model.jitter_rms_ps", "max": 5, "unit": "ps", "corners": ["ss"]},
    {"name": "phase_margin", "figure": "model.pm_min_deg", "min": 50, "unit": "deg"},
    {"name": "flow_route", "figure": "flow.route_violations", "max": 0, "corners": ["tt"]},
    {"name": "false_lock", "figure": "logic.false_locks", "max": 0, "corners": ["tt"]},
]
PENDING = {"phase_margin": "missed at ff", "flow_route": "the flow is not built yet"}
NAME = "whole run of abc1234 (a test case)"


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    return run


def make_report(tmp_path, run=None, wire_doc=CASES / "wire_loads.rst"):
    doc, readme = tmp_path / "datasheet.rst", tmp_path / "README.md"
    shutil.copy(CASES / "datasheet.rst", doc)
    shutil.copy(CASES / "README.md", readme)
    found = datasheet.report(run or CASES / "run", NAME, doc, readme, wire_doc, ROWS, PENDING, CORNERS)
    return {result.name: result for result in found}, doc.read_text(), readme.read_text()


def cells_of(text, name):
    """A datasheet row's cells, from its list-table."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"   * - {name}:"))
    cells = [lines[start][len("   * - "):]]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def readme_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name}:"))


def test_known_cells(tmp_path):
    found, doc, readme = make_report(tmp_path)
    print(doc)
    assert cells_of(doc, "range_high") == [
        "range_high: highest frequency reached", "at least 4.5 GHz", "7.038 (125 C)", "5.683 (125 C)",
        "8 (125 C)", "5.683 GHz (ss, 125 C)", "``osc``", "schematic", "met"]
    assert cells_of(doc, "power") == [
        "power: supply power at 4.0 GHz", "at most 14 mW", "1.94", "-", "-", "1.94 mW (tt)", "``inlock``",
        "schematic", "met"]
    assert cells_of(doc, "pump_dac_carry")[1] == "50 to 150 %"
    assert "Figures from the whole run of abc1234 (a test case)" in doc
    assert doc.startswith("Datasheet (test case)") and doc.endswith("Text below the results.\n")

    assert readme_line(readme, "range_high") == (
        "| range_high: highest frequency reached | at least 4.5 GHz | 5.683 GHz | ss, 125 C (tt 7.038, ff 8) "
        "| 5.631 GHz, ss, 125 C | osc | transistors: ring, regulator, converter, bias |")
    assert readme_line(readme, "static_phase") == (
        "| static_phase: worst of 20 mismatch seeds | at most 60 ps | 25.1 ps | ss (tt 22.1, ff 20.8) "
        "| 53 ps, ss | pfdcp | transistors: detector, pumps, filter, bias |")
    assert readme_line(readme, "false_lock").endswith("| 0 | RTL | 0, RTL | logic | "
                                                      "logic on Icarus and Verilator around the z-domain "
                                                      "model, plan numbers |")
    assert "| old | old |" not in readme and readme.endswith("Text below the table.\n")
    assert "on abc1234, t0 UTC to t1 UTC" in readme


def test_figure_read_from_the_log_at_its_own_corner(tmp_path):
    found, doc, readme = make_report(tmp_path)
    # tt's log prints 4.1, but the row is read at ss alone
    assert found["jitter"].worst[2] == 4.93 and list(found["jitter"].at) == ["ss"]
    assert cells_of(doc, "jitter")[2:6] == ["-", "4.93", "-", "4.93 ps (ss)"]
    # ss's 20 mW is not power's corner
    assert found["power"].worst[2] == 1.94


def test_worst_in_both_orders():
    rows = [ROWS[0], ROWS[1], ROWS[2]]
    lines = [
        ("range_high", "tt temp=25", 7.2), ("range_high", "ss temp=125", 5.683),
        ("range_high", "ss temp=-40", 6.1), ("range_high", "ff temp=25", 8.3),
        ("static_phase", "tt", 22.1), ("static_phase", "ss", 25.1), ("static_phase", "ff", 20.8),
        # ss is 10 from 50 and ff 5 from 150, so ff is the worst
        ("pump_dac_carry", "tt", 97.0), ("pump_dac_carry", "ss", 60.0), ("pump_dac_carry", "ff", 145.0),
    ]
    for order in (lines, lines[::-1]):
        values = {}
        for name, place, value in order:
            values.setdefault(name, []).append((place.split()[0], place, value))
        found = {result.name: result for result in datasheet.results(rows, values, {}, CORNERS)}
        assert found["range_high"].worst[1:] == ("ss temp=125", 5.683)
        assert found["range_high"].at["ss"][2] == 5.683
        assert found["static_phase"].worst[1:] == ("ss", 25.1)
        assert found["pump_dac_carry"].worst[1:] == ("ff", 145.0)

    # the other end of the two-sided row
    values = {"pump_dac_carry": [("tt", "tt", 97.0), ("ss", "ss", 52.0), ("ff", "ff", 140.0)]}
    assert datasheet.results([ROWS[2]], values, {}, CORNERS)[0].worst[1:] == ("ss", 52.0)


def test_missed_and_pending_rows(tmp_path):
    found, doc, readme = make_report(tmp_path)
    assert found["phase_margin"].met is False
    assert cells_of(doc, "phase_margin")[5:] == ["48.2 deg (ff)", "``model``", "model", "pending, not met"]
    assert "* phase_margin: missed at ff" in doc
    assert readme_line(readme, "phase_margin").startswith(
        "| phase_margin: phase margin after calibration, least | at least 50 deg | 48.2 deg, **missed** "
        "| ff (tt 55.8, ss 54.8) | 48.17 deg, ff, **missed** |")
    assert cells_of(doc, "flow_route")[2:] == ["-", "-", "-", "not built", "``flow``", "routed logic",
                                               "pending, not built"]
    assert readme_line(readme, "flow_route").startswith(
        "| flow_route: detailed-route violations | at most 0 | not built (pending) | - | not run | flow |")
    assert "6 rows are met, 0 missed and 2 pending." in doc

    # a missed row that is not pending is printed as missed
    values = {"static_phase": [("tt", "tt", 61.0), ("ss", "ss", 25.1), ("ff", "ff", 20.8)]}
    result = datasheet.results([ROWS[1]], values, {}, CORNERS)[0]
    assert datasheet.status_words(result) == "missed"


def test_a_missing_corner_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("static_phase,ff")))
    with pytest.raises(datasheet.DatasheetError, match="static_phase has no figure at ff"):
        make_report(tmp_path, run)

    # a row that is not pending and has no figure at all
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("static_phase")))
    with pytest.raises(datasheet.DatasheetError, match="static_phase has no figure in the run"):
        make_report(tmp_path, run)


def test_a_missing_folder_or_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        make_report(tmp_path, tmp_path / "nothing")
    run = copy_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(wireload.WireError, match="values.csv is missing"):
        make_report(tmp_path, run)


def test_a_garbled_line_fails(tmp_path):
    run = copy_run(tmp_path)
    path = run / "spec" / "values.csv"
    good = path.read_text()
    path.write_text(good.replace("static_phase,ss,25.1", "static_phase,ss,25..1"))
    with pytest.raises(wireload.WireError, match="no number"):
        make_report(tmp_path, run)
    path.write_text(good + "static_phase\n")
    with pytest.raises(wireload.WireError, match="unparsed"):
        make_report(tmp_path, run)


def test_a_row_that_the_wire_loads_lack_is_marked_and_named():
    text = (CASES / "wire_loads.rst").read_text()
    start = text.index("   * - power\n")
    end = text.index("   * - jitter\n")
    rows = [{"name": "power"}, {"name": "jitter"}]
    found = datasheet.wire_figures(text[:start] + text[end:], rows)
    assert found["power"] is datasheet.ABSENT
    assert found["jitter"] is not datasheet.ABSENT


def test_wire_loads_garbled_fails(tmp_path):
    text = (CASES / "wire_loads.rst").read_text()
    cases = {
        "5.631 (ss temp=125)": ("five (ss temp=125)", "unparsed"),
        "     - Status\n": ("     - State\n", "another header"),
        "   * - power\n     - at most 14 mW\n": ("   * - power\n     - at most 14 mW\n  stray\n", "unparsed line"),
        "   * - power\n     - at most 14 mW\n     - schematic\n": ("   * - power\n     - at most 14 mW\n",
                                                                  "cells"),
        "0.3 fF: ``": ("At 0.3 fF: ``", "does not name"),
    }
    for number, (old, (new, message)) in enumerate(cases.items()):
        assert old in text
        wire = tmp_path / f"wire_{number}.rst"
        wire.write_text(text.replace(old, new, 1))
        with pytest.raises(datasheet.DatasheetError, match=message):
            make_report(tmp_path, wire_doc=wire)


def test_a_document_without_its_markers_fails(tmp_path):
    doc, readme = tmp_path / "datasheet.rst", tmp_path / "README.md"
    doc.write_text("no markers\n")
    shutil.copy(CASES / "README.md", readme)
    with pytest.raises(datasheet.DatasheetError, match="two markers"):
        datasheet.report(CASES / "run", NAME, doc, readme, CASES / "wire_loads.rst", ROWS, PENDING, CORNERS)


def test_command_fails_with_a_message(tmp_path, capsys):
    code = datasheet.main(["report", "--base", str(tmp_path / "nothing"), "--base-name", NAME,
                           "--doc", str(tmp_path / "d.rst"), "--readme", str(tmp_path / "r.md")])
    assert code == 1
    assert "failed:" in capsys.readouterr().err
