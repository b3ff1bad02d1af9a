"""doc/rows_table.py: the datasheet's table of rows from a run's values."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import rows_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_least_typical_greatest_and_a_miss():
    text = rows_table.table(CASES / "rows_table.toml", CASES / "rows_table_values.csv")
    noise = [line for line in text.split("\n") if line.startswith("| read_noise ")][0]
    # least and greatest with their corners, in either order of the file, the typical at tt
    assert "| 0.1 (ff_hot) | 0.2 | 0.9 (ss_cold) |" in noise
    assert noise.endswith("| mV | extracted, noise | **not met** |")
    sigma = [line for line in text.split("\n") if line.startswith("| offset_sigma ")][0]
    assert "| - | 0.4 | - |" in sigma and sigma.endswith("| met |")


def test_row_without_a_figure_is_printed_as_such(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nread_noise,tt,0.2,mV,schematic\n")
    text = rows_table.table(CASES / "rows_table.toml", values)
    sigma = [line for line in text.split("\n") if line.startswith("| offset_sigma ")][0]
    assert "no figure" in sigma and sigma.endswith("| **no figure** |")
    assert "read_noise" in rows_table.table(CASES / "rows_table.toml", values, only=["read"])
    assert "offset_sigma" not in rows_table.table(CASES / "rows_table.toml", values, only=["read"])


def test_garbled_value_fails():
    with pytest.raises(rows_table.TableError, match="is not a number"):
        rows_table.table(CASES / "rows_table.toml", CASES / "rows_table_garbled.csv")


def test_missing_values_file_fails():
    assert rows_table.main(["--config", str(CASES / "rows_table.toml"), "--values", str(CASES / "none.csv")]) == 1
