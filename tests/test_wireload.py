"""The wire-load report: worst figures, margins and moves from two made-up runs"""

import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import wireload  # noqa: E402

ROWS = [
    {"name": "range_high", "figure": "osc.f_high_ghz", "min": 4.5, "unit": "GHz"},
    {"name": "power", "figure": "inlock.power_mw", "max": 14, "unit": "mW", "corners": ["tt"]},
    {"name": "carry", "figure": "model.ip_top_step_pct", "min": 50, "max": 150, "unit": "pct"},
    {"name": "flow_route", "figure": "flow.route_violations", "max": 0},
    {"name": "false_lock", "figure": "logic.false_locks", "max": 0},
]
CORNERS = ["tt", "ss", "ff"]
PENDING = {"flow_route": "the flow is not built yet"}


def values(folder, lines):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return folder


BASE = [
    "range_high,tt temp=25,7.0,GHz,schematic", "range_high,ss temp=125,5.6,GHz,schematic",
    "range_high,ff temp=-40,8.6,GHz,schematic",
    "power,tt,2.0,mW,schematic",
    "carry,tt,97,pct,schematic", "carry,ss,60,pct,schematic", "carry,ff,140,pct,schematic",
    "false_lock,tt,0,,configured",
]
WIRE = [
    "range_high,tt cwire=3e-16 temp=25,6.6,GHz,schematic", "range_high,ss cwire=3e-16 temp=125,5.2,GHz,schematic",
    "range_high,ff cwire=3e-16 temp=-40,8.0,GHz,schematic",
    # ss and ff are not power's corners: ss's 20 mW must not be its worst
    "power,tt cwire=3e-16,2.2,mW,schematic", "power,ss cwire=3e-16,20,mW,schematic",
    "power,ff cwire=3e-16,2.4,mW,schematic",
    "carry,tt cwire=3e-16,97,pct,schematic", "carry,ss cwire=3e-16,58,pct,schematic",
    "carry,ff cwire=3e-16,145,pct,schematic",
    "false_lock,tt cwire=3e-16,0,,configured",
]


def lines_of(tmp_path, base=BASE, wire=WIRE):
    one = wireload.read_values(values(tmp_path / "base", base))
    two = wireload.read_values(values(tmp_path / "wire", wire))
    return {line.row: line for line in wireload.compare(ROWS, one, two, PENDING, CORNERS)}


def test_worst_margin_and_share(tmp_path):
    lines = lines_of(tmp_path)
    high = lines["range_high"]
    assert high.base[1:] == ("ss temp=125", 5.6) and high.wire[1:] == ("ss temp=125", 5.2)
    assert high.change == pytest.approx(-0.4)
    assert high.base_margin == pytest.approx(1.1) and high.wire_margin == pytest.approx(0.7)
    assert high.share == pytest.approx(0.4 / 1.1)
    assert high.status == "met at both loads"
    power = lines["power"]
    assert power.wire[2] == 2.2 and power.wire_margin == pytest.approx(11.8)


def test_two_sided_row_takes_the_nearer_limit(tmp_path):
    carry = lines_of(tmp_path)["carry"]
    # at 0.15 fF ff's 140 (10 from 150) is worse than ss's 60 (10 from 50): equal, the first listed wins;
    # at 0.3 fF ff's 145 (5 from 150) is worse than ss's 58 (8 from 50)
    assert carry.wire[1:] == ("ff", 145) and carry.wire_margin == pytest.approx(5)


def test_worst_in_both_orders():
    low, high = 4.5, None
    entries = [("tt", "tt", 7.0), ("ss", "ss", 5.2)]
    assert wireload.worst(entries, low, high)[2] == 5.2
    assert wireload.worst(entries[::-1], low, high)[2] == 5.2
    entries = [("tt", "tt", 2.0), ("ss", "ss", 3.0)]
    assert wireload.worst(entries, None, 14)[2] == 3.0
    assert wireload.worst(entries[::-1], None, 14)[2] == 3.0


def test_a_missed_row_and_an_unbuilt_one(tmp_path):
    wire = [line.replace("5.2,GHz", "4.4,GHz") for line in WIRE]
    lines = lines_of(tmp_path, wire=wire)
    assert lines["range_high"].status == "missed at 0.3 fF"
    assert lines["range_high"].wire_margin == pytest.approx(-0.1)
    assert lines["flow_route"].status == "not built: the flow is not built yet"
    assert lines["false_lock"].status == "met at both loads" and lines["false_lock"].share is None


def test_a_row_without_its_figure_fails(tmp_path):
    wire = [line for line in WIRE if not line.startswith("range_high,ff")]
    with pytest.raises(wireload.WireError, match="range_high has no figure at ff"):
        lines_of(tmp_path, wire=wire)
    with pytest.raises(wireload.WireError, match="power has no figure"):
        lines_of(tmp_path, base=[line for line in BASE if not line.startswith("power")])


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(wireload.WireError, match="no number"):
        wireload.read_values(values(tmp_path / "a", ["power,tt,two,mW,schematic"]))
    with pytest.raises(wireload.WireError, match="unparsed"):
        wireload.read_values(values(tmp_path / "b", ["power"]))
    with pytest.raises(wireload.WireError, match="missing"):
        wireload.read_values(tmp_path / "c")
    (tmp_path / "d" / "spec").mkdir(parents=True)
    (tmp_path / "d" / "spec" / "values.csv").write_text("a,b\n")
    with pytest.raises(wireload.WireError, match="header"):
        wireload.read_values(tmp_path / "d")


def test_figures_from_logs_by_place(tmp_path):
    for top, folder in (("base", "tt_temp_25"), ("wire", "tt_cwire_3e-16_temp_25")):
        run = tmp_path / top / "spec" / "osc" / folder
        run.mkdir(parents=True)
        (run / "command.log").write_text("osc: tt\nf_high_ghz = 7.0\nnot = a figure here\n")
    for top in ("base", "wire"):
        run = tmp_path / top / "spec" / "pfd" / ("tt" if top == "base" else "tt_cwire_3e-16")
        run.mkdir(parents=True)
        (run / "run.log").write_text("p300_dn_width_ps = 5.4e+01\n")
    base = wireload.read_figures(tmp_path / "base")
    wire = wireload.read_figures(tmp_path / "wire")
    assert base[("osc", "tt temp=25")] == {"f_high_ghz": 7.0}
    assert wire[("osc", "tt temp=25")] == {"f_high_ghz": 7.0}
    assert wire[("pfd", "tt")] == {"p300_dn_width_ps": 54.0}


def test_report_refuses_a_run_that_did_not_end(tmp_path):
    wire = tmp_path / "run"
    wire.mkdir()
    (tmp_path / "run.json").write_text(json.dumps({"commit": "abc", "returncode": 2, "ended": "now"}))
    doc = tmp_path / "doc.rst"
    doc.write_text(f"{wireload.BEGIN}\n{wireload.END}\n")
    with pytest.raises(wireload.WireError, match="did not end with its rows judged"):
        wireload.report(tmp_path / "base", wire, doc, "a run")


def test_a_figure_missing_from_values_is_read_from_its_log(tmp_path):
    run = tmp_path / "wire" / "spec" / "inlock" / "tt_cwire_3e-16"
    run.mkdir(parents=True)
    (run / "command.log").write_text("power_mw = 2.5\n")
    other = tmp_path / "wire" / "spec" / "inlock" / "ss_cwire_3e-16"
    other.mkdir(parents=True)
    (other / "command.log").write_text("power_mw = 9.0\n")
    wire = [line for line in WIRE if not line.startswith("power")]
    one = wireload.read_values(values(tmp_path / "base", BASE))
    two = wireload.fill_from_logs(wireload.read_values(values(tmp_path / "wire", wire)),
                                  wireload.read_figures(tmp_path / "wire"), ROWS)
    lines = {line.row: line for line in wireload.compare(ROWS, one, two, PENDING, CORNERS)}
    # ss's 9 mW is not a corner of power's; tt's 2.5 mW from the log is its worst
    assert lines["power"].wire == ("tt", "tt, read from the bench's log", 2.5)
    # a row that values.csv holds is not added to again from the log
    assert len(two["range_high"]) == 3
