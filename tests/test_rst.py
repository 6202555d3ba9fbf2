import pytest

from measure import MeasureError
from measure.rst import number, table


def test_simple_table_columns_line_up():
    text = table(["Row", "Figure"], [["output_step", "214.6"], ["fall", "1.41"]])
    lines = text.splitlines()
    assert lines[0] == "===========  ======"
    assert lines[1] == "Row          Figure"
    assert lines[3] == "output_step  214.6"
    assert lines[-1] == lines[0]


def test_empty_or_short_rows_fail():
    with pytest.raises(MeasureError, match="empty"):
        table(["a", "b"], [["1", " "]])
    with pytest.raises(MeasureError, match="cells"):
        table(["a", "b"], [["1"]])


def test_numbers():
    assert number(214.63, 4) == "214.6"
    assert number(0.0842, 3) == "0.0842"
    assert number(-41.96, 3) == "-42.0"
    assert number(1.0424e-16, 3) == "1.04e-16"
    assert number(None) == "n/a"
