"""Waveform file reader"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import waves  # noqa: E402

NAMES = ["time", "v(ck)", "i(vdd)"]
STOP = 1e-9


def table(points=101):
    time = np.linspace(0, STOP, points)
    return np.column_stack([time, 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * time), -1e-3 - 1e-4 * time / STOP])


def text(names, rows):
    # Lay out the lines as ngspice wrdata does with wr_singlescale and wr_vecnames
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def write(folder, content, name="run.dat"):
    path = folder / name
    path.write_text(content)
    return path


def expect_error(path, fragment, stop=STOP, names=()):
    with pytest.raises(waves.WaveError) as error:
        waves.read(path, stop, names)
    print(f"refused: {error.value}")
    assert fragment in str(error.value)


def test_reads_every_vector(tmp_path):
    rows = table()
    data = waves.read(write(tmp_path, text(NAMES, rows)), STOP, ["v(ck)", "i(vdd)"])
    print(f"read {len(data)} vectors of {data['time'].size} points")
    assert list(data) == NAMES
    for column, name in enumerate(NAMES):
        assert np.allclose(data[name], rows[:, column], rtol=1e-8, atol=0)
    assert data["i(vdd)"][-1] == pytest.approx(-1.1e-3, rel=1e-8)


def test_reads_one_row_and_trailing_blank_lines(tmp_path):
    path = write(tmp_path, text(NAMES, [[STOP, 0.7, -2e-3]]) + "\n\n")
    data = waves.read(path, STOP)
    assert data["v(ck)"].shape == (1,)
    assert data["i(vdd)"][0] == -2e-3


def test_missing_file(tmp_path):
    expect_error(tmp_path / "absent.dat", "no such file")


def test_empty_file(tmp_path):
    expect_error(write(tmp_path, ""), "empty")
    expect_error(write(tmp_path, "  \n\n", "blank.dat"), "empty")


def test_header_without_data(tmp_path):
    expect_error(write(tmp_path, text(NAMES, [])), "no data")


def test_missing_header(tmp_path):
    content = text(NAMES, table())
    expect_error(write(tmp_path, content.split("\n", 1)[1]), "wr_vecnames")


def test_first_vector_not_time(tmp_path):
    expect_error(write(tmp_path, text(["frequency", "v(ck)", "i(vdd)"], table())), "not time")


def test_repeated_name(tmp_path):
    expect_error(write(tmp_path, text(["time", "v(ck)", "v(ck)"], table())), "more than once")


def test_header_shorter_than_rows(tmp_path):
    expect_error(write(tmp_path, text(NAMES[:2], table())), "3 fields under a header of 2 names")


def test_header_longer_than_rows(tmp_path):
    expect_error(write(tmp_path, text(NAMES + ["v(fb)"], table())), "3 fields under a header of 4 names")


def test_truncated_last_line(tmp_path):
    content = text(NAMES, table())
    cut = content.rstrip("\n")
    cut = cut[:cut.rindex("\n") + 20]
    expect_error(write(tmp_path, cut), "line 102: 2 fields")


def test_non_numeric_field(tmp_path):
    lines = text(NAMES, table()).splitlines()
    lines[40] = lines[40].replace(lines[40].split()[1], "1.2.3e-01")
    expect_error(write(tmp_path, "\n".join(lines)), "line 41: '1.2.3e-01' in v(ck)")


@pytest.mark.parametrize("field", ["nan", "-nan", "inf"])
def test_non_finite_field(tmp_path, field):
    lines = text(NAMES, table()).splitlines()
    lines[60] = lines[60].replace(lines[60].split()[2], field)
    expect_error(write(tmp_path, "\n".join(lines)), f"line 61: '{field}' in i(vdd)")


def test_binary_garbage(tmp_path):
    path = tmp_path / "run.dat"
    path.write_bytes(text(NAMES, table()[:10]).encode() + b"\x00\xff\xfe\x9c garbage\n")
    expect_error(path, "line 12")


def test_time_repeated(tmp_path):
    rows = table()
    rows[50, 0] = rows[49, 0]
    expect_error(write(tmp_path, text(NAMES, rows)), "line 52: time")


def test_time_going_back(tmp_path):
    rows = table()
    rows[70, 0] = rows[68, 0]
    expect_error(write(tmp_path, text(NAMES, rows)), "line 72: time")


def test_missing_vector(tmp_path):
    expect_error(write(tmp_path, text(NAMES, table())), "no vector v(fb)", names=["v(ck)", "v(fb)"])


def test_run_ended_early(tmp_path):
    rows = table()[:-1]
    expect_error(write(tmp_path, text(NAMES, rows)), "ended early")


def test_stop_within_print_rounding(tmp_path):
    rows = table()
    rows[-1, 0] = STOP * (1 - 1e-8)
    assert waves.read(write(tmp_path, text(NAMES, rows)), STOP)["time"][-1] < STOP


def test_stop_must_be_positive(tmp_path):
    with pytest.raises(ValueError):
        waves.read(write(tmp_path, text(NAMES, table())), 0)
