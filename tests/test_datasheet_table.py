"""The datasheet table (doc/datasheet_table.py): known answers and bad input."""
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import datasheet_table  # noqa: E402

HEAD = "row,where,value,unit,netlist\n"


def cells_of(text, name):
    """The cells of a row's line, split at the pipes that are not escaped."""
    line = next(l for l in text.splitlines() if l.startswith(f"| {name}:"))
    return re.split(r"(?<!\\)\|", line)


@pytest.mark.parametrize("order", [(0.93, 1.31), (1.31, 0.93)])
def test_worst_of_a_max_row_is_the_highest(tmp_path, order):
    csv = tmp_path / "values.csv"
    csv.write_text(HEAD + "".join(f"trim,ss_cold sample {i},{v},%,schematic\n" for i, v in enumerate(order)))
    cells = cells_of(datasheet_table.table(str(csv)), "trim")
    assert cells[4].strip() == "1.31"        # ss_cold column
    assert cells[3].strip() == "not measured"  # tt had no figure


@pytest.mark.parametrize("order", [(53.5, 58.4), (58.4, 53.5)])
def test_worst_of_a_min_row_is_the_lowest(tmp_path, order):
    csv = tmp_path / "values.csv"
    csv.write_text(HEAD + "".join(f"ldo_pm,ff_hot,{v},deg,schematic\n" for v in order))
    cells = cells_of(datasheet_table.table(str(csv)), "ldo_pm")
    assert cells[5].strip() == "53.5"


def test_garbled_figure_raises(tmp_path):
    csv = tmp_path / "values.csv"
    csv.write_text(HEAD + "pce,tt,sixty,%,schematic\n")
    with pytest.raises(ValueError):
        datasheet_table.table(str(csv))


def test_missing_column_or_file_raises(tmp_path):
    csv = tmp_path / "values.csv"
    csv.write_text("row,value\npce,66\n")
    with pytest.raises(KeyError):
        datasheet_table.table(str(csv))
    with pytest.raises(OSError):
        datasheet_table.table(str(tmp_path / "absent.csv"))
