"""Device table arithmetic"""

import math
import pathlib
import random
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import device_tables  # noqa: E402
import inverter_delay  # noqa: E402

PS = 1e-12
THERMAL_VOLTAGE = 1.380649e-23 * 300.0 / 1.602176634e-19


# gm/ID of an exponential device
@pytest.mark.parametrize("slope", [1.0, 1.3, 1.8])
def test_gm_over_id_of_exponential(slope):
    vgs = np.arange(0.0, 0.3 + 1e-9, 0.005)
    current = 1e-12 * np.exp(vgs / (slope * THERMAL_VOLTAGE))
    expected = 1 / (slope * THERMAL_VOLTAGE)

    ratio = device_tables.gm_over_id(vgs, current)

    assert np.allclose(ratio[1:-1], expected, rtol=0.01)
    assert np.allclose(ratio[[0, -1]], expected, rtol=0.02)


def test_transconductance_of_square_law():
    vgs = np.linspace(0.2, 0.7, 51)
    current = 3e-4 * (vgs - 0.2) ** 2

    gm = device_tables.transconductance(vgs, current)

    assert np.allclose(gm, 6e-4 * (vgs - 0.2), rtol=1e-9, atol=1e-15)


def test_gm_over_id_rejects_bad_input():
    with pytest.raises(ValueError):
        device_tables.gm_over_id([0.0, 0.1, 0.2], [1e-9, 0.0, 1e-8])
    with pytest.raises(ValueError):
        device_tables.transconductance([0.0, 0.2, 0.1], [1e-9, 2e-9, 3e-9])


# Delay between two ramps
def ramp_pair(in_rise, out_fall_delay, in_fall, out_rise_delay, slew=10 * PS, step=0.5 * PS):
    time = np.arange(0.0, 1000 * PS, step)
    vin = np.interp(time, [0, in_rise, in_rise + slew, in_fall, in_fall + slew, 1],
                    [0, 0, 0.7, 0.7, 0, 0])
    out_fall = in_rise + out_fall_delay
    out_rise = in_fall + out_rise_delay
    vout = np.interp(time, [0, out_fall, out_fall + 2 * slew, out_rise, out_rise + 2 * slew, 1],
                     [0.7, 0.7, 0, 0, 0.7, 0.7])
    return time, vin, vout


def test_delay_of_ramps():
    # Input crosses 0.35 V at 105 ps and 505 ps, output at 130 ps and 555 ps
    time, vin, vout = ramp_pair(100 * PS, 20 * PS, 500 * PS, 45 * PS)

    delays = inverter_delay.inverter_delays(time, vin, vout, 0.35)

    assert delays["fall"] == pytest.approx(25 * PS, abs=0.01 * PS)
    assert delays["rise"] == pytest.approx(50 * PS, abs=0.01 * PS)
    assert delays["mean"] == pytest.approx(37.5 * PS, abs=0.01 * PS)


def test_delay_between_samples():
    time, vin, vout = ramp_pair(100 * PS, 20 * PS, 500 * PS, 45 * PS, step=3.7 * PS)

    delays = inverter_delay.inverter_delays(time, vin, vout, 0.35)

    assert delays["fall"] == pytest.approx(25 * PS, abs=0.05 * PS)
    assert delays["rise"] == pytest.approx(50 * PS, abs=0.05 * PS)


def test_crossings_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])

    assert np.allclose(inverter_delay.crossings(time, signal, 0.25, +1), [0.25, 2.25])
    assert np.allclose(inverter_delay.crossings(time, signal, 0.25, -1), [1.75, 3.75])


def test_delay_without_output_edge_fails():
    time, vin, _ = ramp_pair(100 * PS, 20 * PS, 500 * PS, 45 * PS)
    stuck = np.full_like(time, 0.7)

    with pytest.raises(ValueError):
        inverter_delay.inverter_delays(time, vin, stuck, 0.35)


# Lookup in synthetic tables
def curve(device, length, vds, scale):
    """A falling gm/ID curve with a rippled weak-inversion plateau below it."""
    rows = []
    plateau = [30.0, 30.2, 29.9, 30.1]
    falling = [28.0, 20.0, 15.0, 10.0, 5.0]
    for k, gm_id in enumerate(plateau + falling):
        current = 1e-6 * 2.0 ** (k - len(plateau)) * scale
        gds = current * gm_id / (10.0 * scale)
        cgg = 50e-18
        gm = gm_id * current
        rows.append({"device": device, "l": length, "vds": vds, "vgs": 0.05 * k, "id": current,
                     "gm": gm, "gds": gds, "gm_id": gm_id, "gain": gm / gds, "cgg": cgg,
                     "ft": gm / (2 * math.pi * cgg), "gm_model": gm})
    return rows


def test_lookup_interpolates_on_falling_branch():
    table = device_tables.Table(curve("nmos_lvt", "21n", 0.35, 1.0), "tt")

    point = table.lookup("nmos_lvt", "21n", 12.5, 0.35)

    # gm/ID 15 and 10 sit at 4 uA and 8 uA, interpolated in log(Id)
    assert point.id == pytest.approx(math.sqrt(32) * 1e-6, rel=1e-9)
    assert point.vgs == pytest.approx(0.05 * 6.5)
    assert point.gain == pytest.approx(10.0)
    with pytest.raises(ValueError):
        table.lookup("nmos_lvt", "21n", 30.15, 0.35)
    with pytest.raises(ValueError):
        table.lookup("nmos_lvt", "21n", 4.0, 0.35)


@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_lookup_picks_nearest_vds(order):
    rows = curve("pmos_rvt", "42n", 0.35, 1.0) + curve("pmos_rvt", "42n", 0.7, 3.0)
    if order == "descending":
        rows.reverse()
    elif order == "shuffled":
        random.Random(5).shuffle(rows)
    table = device_tables.Table(rows, "tt")

    assert table.lookup("pmos_rvt", "42n", 10.0, 0.4).id == pytest.approx(8e-6)
    assert table.lookup("pmos_rvt", "42n", 10.0, 0.6).id == pytest.approx(24e-6)
    assert table.lookup("pmos_rvt", "42n", 10.0, 0.6).vds == 0.7
    assert table.lookup("pmos_rvt", "42n", 10.0, 0.1).vds == 0.35


@pytest.mark.parametrize("corners", [("slow", "fast"), ("fast", "slow")])
def test_worst_picks_lowest(corners):
    tables = {"slow": device_tables.Table(curve("nmos_rvt", "21n", 0.35, 1.0), "slow"),
              "fast": device_tables.Table(curve("nmos_rvt", "21n", 0.35, 2.0), "fast")}

    by_ft = device_tables.worst("nmos_rvt", "21n", 15.0, 0.35, key="ft", corners=corners,
                                tables=tables)
    by_gain = device_tables.worst("nmos_rvt", "21n", 15.0, 0.35, key="gain", corners=corners,
                                  tables=tables)

    assert by_ft.corner == "slow"
    assert by_ft.ft == pytest.approx(15.0 * 4e-6 / (2 * math.pi * 50e-18))
    assert by_gain.corner == "slow"
    assert by_gain.gain == pytest.approx(10.0)


def test_lookup_of_unknown_device_fails():
    table = device_tables.Table(curve("nmos_lvt", "21n", 0.35, 1.0), "tt")

    with pytest.raises(KeyError):
        table.lookup("nmos_slvt", "21n", 10.0, 0.35)


# Broken ngspice output
NAMES = ["i(vx)", "@nx[gm]"]
GOOD = "v-sweep i(vx) @nx[gm]\n0.0 1e-9 2e-8\n0.005 2e-9 4e-8\n0.01 4e-9 8e-8\n"


def test_wrdata_reads_good_file(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(GOOD)

    data = device_tables.read_wrdata(path, NAMES, rows=3)

    assert list(data) == ["v-sweep", "i(vx)", "@nx[gm]"]
    assert data["@nx[gm]"][2] == pytest.approx(8e-8)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v-sweep i(vx) @nx[gm]\n", "no data"),
    (GOOD + "0.015 8e-9\n", "fields"),
    (GOOD + "0.015 8e-9 1.6e-", "not a number"),
    (GOOD.replace("2e-9", "2e-9x"), "not a number"),
    (GOOD.replace("4e-8", "nan"), "not finite"),
    (GOOD.replace("@nx[gm]", "@ny[gm]"), "header"),
    ("\x00\x01\x02 binary\n", "header"),
])
def test_wrdata_rejects_broken_file(tmp_path, text, message):
    path = tmp_path / "broken.dat"
    path.write_text(text)

    with pytest.raises(device_tables.OutputError, match=message):
        device_tables.read_wrdata(path, NAMES)


def test_wrdata_rejects_short_file(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text(GOOD)

    with pytest.raises(device_tables.OutputError, match="truncated"):
        device_tables.read_wrdata(path, NAMES, rows=141)


def test_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(device_tables.OutputError, match="no such output file"):
        device_tables.read_wrdata(tmp_path / "absent.dat", NAMES)


def test_output_error_is_a_spice_error():
    assert issubclass(device_tables.OutputError, device_tables.spice.SpiceError)


# Broken tables
def test_missing_table_names_the_command(tmp_path):
    with pytest.raises(device_tables.OutputError, match="device_tables.py --corner tt"):
        device_tables.Table.load(tmp_path / "gmid_tt.csv", "tt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "gmid_tt.csv"
    header = ",".join(device_tables.FIELDS)
    path.write_text(header + "\nnmos_lvt,21n,0.35,0.1,abc,1,1,1,1,1,1,1\n")

    with pytest.raises(device_tables.OutputError, match="line 2"):
        device_tables.Table.load(path, "tt")


def test_table_without_columns_fails(tmp_path):
    path = tmp_path / "gmid_tt.csv"
    path.write_text("device,l,vds\nnmos_lvt,21n,0.35\n")

    with pytest.raises(device_tables.OutputError, match="columns"):
        device_tables.Table.load(path, "tt")


def test_incomplete_delay_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(inverter_delay, "TABLES", tmp_path)
    path = tmp_path / "inv_delay_tt.csv"
    path.write_text(",".join(inverter_delay.FIELDS) + "\nlvt,0.7,fo4,1e-11,1e-11,1e-11\n")

    with pytest.raises(device_tables.OutputError, match="missing"):
        inverter_delay.load_table("tt")
