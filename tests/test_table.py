"""Strict reading of wrdata tables."""

import numpy as np
import pytest

from rostra_lna import MeasurementError
from rostra_lna.table import read_table


@pytest.fixture
def good(tmp_path, write_table):
    time = np.array([0.0, 1e-9, 2.5e-9, 4e-9])
    return write_table(tmp_path / "wake.txt", {"time": time, "en": [0, 0.6, 1.2, 1.2], "ic1": [0, 1e-3, 2e-3, 2e-3]})


def test_reads_columns_by_name(good):
    table = read_table(good, ["time", "ic1"])
    assert list(table) == ["time", "ic1"]
    assert table["time"][2] == pytest.approx(2.5e-9)
    assert table["ic1"][1] == pytest.approx(1e-3)


def test_missing_column_fails(good):
    with pytest.raises(MeasurementError, match=r"missing columns \['ic2'\]"):
        read_table(good, ["time", "ic2"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        read_table(tmp_path / "wake.txt", ["time"])


def test_empty_file_fails(tmp_path):
    (tmp_path / "wake.txt").write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        read_table(tmp_path / "wake.txt", ["time"])


def test_truncated_row_fails(good):
    text = good.read_text()
    good.write_text(text[: len(text) - 10])
    with pytest.raises(MeasurementError, match="truncated"):
        read_table(good, ["time"])


def test_ragged_row_fails(good):
    lines = good.read_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:2])
    good.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 3 has 2 fields, the header names 3"):
        read_table(good, ["time"])


def test_garbled_cell_fails(good):
    good.write_text(good.read_text().replace("2.00000000e-03", "2.0000x000e-03", 1))
    with pytest.raises(MeasurementError, match=r"line 4: ic1 '2.0000x000e-03' is not a number"):
        read_table(good, ["time", "ic1"])


def test_nan_fails(good):
    good.write_text(good.read_text().replace("6.00000000e-01", "nan", 1))
    with pytest.raises(MeasurementError, match="line 3: en is nan"):
        read_table(good, ["time"])


def test_header_missing_fails(good):
    good.write_text("".join(good.read_text().splitlines(keepends=True)[1:]))
    with pytest.raises(MeasurementError, match="wr_vecnames"):
        read_table(good, ["time"])


def test_repeated_scale_fails(tmp_path, write_table):
    path = tmp_path / "wake.txt"
    path.write_text(" time en time ic1\n 0 0 0 0\n 1 1 1 1\n")
    with pytest.raises(MeasurementError, match="repeated column names"):
        read_table(path, ["time"])


def test_scale_must_increase(tmp_path, write_table):
    path = write_table(tmp_path / "wake.txt", {"time": [0, 2e-9, 1e-9], "en": [0, 1, 1]})
    with pytest.raises(MeasurementError, match="line 4: time does not increase"):
        read_table(path, ["time"])
