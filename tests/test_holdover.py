"""Watchdog rule and holdover figures of the holdover bench"""

import importlib.util
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
HOLDOVER = importlib.util.spec_from_file_location("holdover", ROOT / "benches" / "holdover.py")
holdover = importlib.util.module_from_spec(HOLDOVER)
HOLDOVER.loader.exec_module(holdover)

NS = 1e-9

# A reference every 4 ns from 1.51 ns that stops after 17.51 ns and returns
# at 81.51 ns, and ck8 every 2 ns from 0.31 ns, after reset at 1.02 ns
REF = np.array([1.51 + 4 * k for k in range(5)] + [81.51 + 4 * k for k in range(12)]) * NS
CK8 = np.array([0.31 + 2 * k for k in range(70)]) * NS
CK8 = CK8[CK8 > 1.02 * NS]


def test_watchdog_by_hand():
    # The edge at 17.51 ns reaches the count at 22.31 ns; 16 idle edges later
    # the flag rises. The eighth returned edge, 109.51 ns, passes the
    # synchroniser to be seen at 114.31 ns.
    events = holdover.watchdog(REF, CK8, 16)
    assert [kind for kind, _ in events] == ["rise", "fall"]
    assert events[0][1] == pytest.approx(54.31 * NS)
    assert events[1][1] == pytest.approx(114.31 * NS)


def test_watchdog_counts_n_and_returned_edges():
    # Half of N raises the flag 8 ck8 cycles sooner; four returned edges drop it 16 ns sooner
    assert holdover.watchdog(REF, CK8, 8)[0][1] == pytest.approx(38.31 * NS)
    assert holdover.watchdog(REF, CK8, 16, returned=4)[1][1] == pytest.approx(98.31 * NS)


def test_watchdog_quiet_with_a_steady_reference():
    steady = np.array([1.51 + 4 * k for k in range(35)]) * NS
    assert holdover.watchdog(steady, CK8, 16) == []


def test_watchdog_refuses_garbled_edges():
    with pytest.raises(holdover.HoldoverError):
        holdover.watchdog(REF[::-1], CK8)
    with pytest.raises(holdover.measure.MeasureError):
        holdover.watchdog(REF, CK8[:1])


def test_watchdog_agrees_with_the_rtl(tmp_path):
    # Drive the compiled wrapper from Icarus with the same edges, and take its ref_dead edges
    if shutil.which("vvp") is None:
        pytest.fail("vvp is not installed, so the RTL cannot run")
    program = holdover.compile_watch(tmp_path)
    lines = ["`timescale 1ps/1ps", "module tb;", "  logic ref_clk = 0, ck8 = 0, rst_n = 1, seq = 0;",
             "  wire ref_dead, pfdrst;",
             "  watch dut (.ref_clk(ref_clk), .ck8(ck8), .rst_n(rst_n), .seq_pfdrst(seq), .ref_dead(ref_dead), "
             ".pfdrst(pfdrst));",
             "  always @(ref_dead) $display(\"%0d %b\", $time, ref_dead);",
             "  initial begin #200 rst_n = 0; #820 rst_n = 1; end"]
    for name, times in (("ref_clk", REF), ("ck8", CK8)):
        body = [f"    #({round(at / 1e-12)} - $time) {name} = 1; #500 {name} = 0;" for at in times]
        lines += ["  initial begin"] + body + ["  end"]
    lines += ["  initial #130000 $finish;", "endmodule"]
    tb = tmp_path / "tb.sv"
    tb.write_text("\n".join(lines) + "\n")
    compiled = tmp_path / "tb"
    sources = [str(tmp_path / "watch.sv"), str(ROOT / "rtl" / "refwatch.sv"), str(ROOT / "rtl" / "puttick_sync.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(tb), *sources], check=True)
    output = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True).stdout
    changes = [line.split() for line in output.splitlines() if line.split()[-1] in ("0", "1")]
    rises = [int(at) * 1e-12 for at, level in changes if level == "1"]
    falls = [int(at) * 1e-12 for at, level in changes[1:] if level == "0"]
    assert program.is_file()
    events = holdover.watchdog(REF, CK8, 16)
    assert rises == [pytest.approx(events[0][1], abs=2e-12)]
    assert falls == [pytest.approx(events[1][1], abs=2e-12)]


def test_reference_edges_leave_the_gap():
    edges = holdover.reference_edges(1 * NS, 2, 5, 30 * NS)
    assert edges / NS == pytest.approx([1, 5, 9, 21, 25, 29])
    with pytest.raises(holdover.HoldoverError):
        holdover.reference_edges(1 * NS, 5, 5, 30 * NS)


def test_reference_line_holds_every_edge():
    edges = np.array([1, 5, 21]) * NS
    lines = holdover.reference_line(edges, 0.7)
    assert lines[0].startswith("Vrefsrc refsrc 0 pwl(0 0 ")
    numbers = " ".join(line.lstrip("+").replace("Vrefsrc refsrc 0 pwl(", "").replace(")", "")
                       for line in lines).split()
    points = np.array(numbers, dtype=float).reshape(-1, 2)
    assert points.shape[0] == 1 + 4 * edges.size
    assert np.all(np.diff(points[:, 0]) > 0)
    assert points[2, 0] == pytest.approx(1.02 * NS) and points[2, 1] == 0.7
    assert points[4, 0] == pytest.approx(3.02 * NS) and points[4, 1] == 0
    with pytest.raises(holdover.HoldoverError):
        holdover.reference_line(np.array([1, 3]) * NS, 0.7)


def test_step_line_and_replace():
    line = holdover.step_line("seqrst", "seqrst", 0.7, [(5 * NS, 0), (9 * NS, 1)], 1)
    assert line == ("Vseqrst seqrst 0 pwl(0 0.7 5.000000000e-09 0.7 5.020000000e-09 0.0 "
                    "9.000000000e-09 0.0 9.020000000e-09 0.7)")
    lines = ["* a", "Vpfdrst pfdrst_src 0 0", "Rpfdrst pfdrst_src pfdrst 1k"]
    assert holdover.replace(lines, "Vpfdrst ", ["x", "y"]) == ["* a", "x", "y", "Rpfdrst pfdrst_src pfdrst 1k"]
    with pytest.raises(holdover.HoldoverError):
        holdover.replace(lines, "Vnone ", [])
    with pytest.raises(holdover.HoldoverError):
        holdover.replace(lines + ["Vpfdrst again"], "Vpfdrst ", [])


def test_window_rates_follow_a_step():
    # 4 GHz for 40 ns, then 3.9 GHz
    fast = np.arange(0, 40 * NS, 0.25 * NS)
    slow = fast[-1] + np.arange(1, 157) / 3.9e9
    middles, rates = holdover.window_rates(np.concatenate([fast, slow]), 0, 80 * NS, 8 * NS)
    assert middles / NS == pytest.approx([4, 12, 20, 28, 36, 44, 52, 60, 68, 76])
    assert rates[0] == pytest.approx(4e9, rel=1e-9)
    assert rates[-1] == pytest.approx(3.9e9, rel=1e-9)
    _, rates = holdover.window_rates(fast, 231.346e-9 - 192 * NS, 239.346e-9 - 192 * NS, 8 * NS)
    assert rates == pytest.approx([4e9], rel=1e-9)
    with pytest.raises(holdover.HoldoverError):
        holdover.window_rates(fast, 0, 4 * NS, 8 * NS)
    with pytest.raises(holdover.HoldoverError):
        holdover.window_rates(fast, 0, 80 * NS, 8 * NS)


def test_drift_on_uneven_points():
    t = np.unique(np.concatenate([np.linspace(0, 1e-6, 50), np.linspace(0.2e-6, 0.3e-6, 400)]))
    falling = 0.45 - 2e3 * t
    slope, total = holdover.drift(t, falling, 0.1e-6, 0.9e-6)
    assert slope == pytest.approx(-2e3)
    assert total == pytest.approx(-1.6e-3)
    slope, total = holdover.drift(t, 0.45 + 5e2 * t, 0.1e-6, 0.9e-6)
    assert slope == pytest.approx(5e2) and total == pytest.approx(0.4e-3)
    with pytest.raises(holdover.HoldoverError):
        holdover.drift(t, falling, 0.5e-6, 1.5e-6)
    with pytest.raises(holdover.measure.MeasureError):
        holdover.drift(t, falling[:-1], 0.1e-6, 0.9e-6)


def test_transitions_after_a_time():
    t = np.linspace(0, 10 * NS, 1001)
    v = np.where((t > 2 * NS) & (t < 6 * NS), 0.7, 0.0)
    rises, falls = holdover.transitions(t, v, 0.7)
    assert rises / NS == pytest.approx([2], abs=0.02) and falls / NS == pytest.approx([6], abs=0.02)
    rises, falls = holdover.transitions(t, v, 0.7, after=3 * NS)
    assert rises.size == 0 and falls / NS == pytest.approx([6], abs=0.02)


def test_cpu_seconds_needs_every_log(tmp_path):
    folder = tmp_path / "cpu"
    (folder / "op").mkdir(parents=True)
    (folder / "run.log").write_text("ngspice CPU seconds: 12.500\n")
    (folder / "op" / "op.log").write_text("ngspice CPU seconds: 1.250\n")
    assert holdover.cpu_seconds(folder) == {"run.log": 12.5, "op/op.log": 1.25}
    (folder / "stalled.log").write_text("Timestep too small\n")
    with pytest.raises(holdover.spice.SpiceError):
        holdover.cpu_seconds(folder)
