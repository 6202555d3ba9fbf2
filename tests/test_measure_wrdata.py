from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.wrdata import read_complex, read_real, read_wrdata

CASES = Path(__file__).parent / "cases"


def generated_case(name, folder):
    """Copy a generated ngspice case without its first comment line, as ngspice wrote it."""
    lines = (CASES / name).read_text().splitlines(keepends=True)
    assert lines[0].startswith("#")
    path = folder / name
    path.write_text("".join(lines[1:]))
    return path


def write(folder, text):
    path = folder / "data.txt"
    path.write_text(text)
    return path


GOOD = """ time            v(out)          v(in)
 0.00000000e+00  4.00000000e-01  1.00000000e+00
 1.00000000e-09  4.10000000e-01  1.00000000e+00
 2.00000000e-09  4.20000000e-01  1.00000000e+00
"""


def test_real_columns_by_name(tmp_path):
    table = read_real(write(tmp_path, GOOD), ["v(in)", "v(out)"])
    assert np.allclose(table["time"], [0, 1e-9, 2e-9])
    assert np.allclose(table["v(out)"], [0.40, 0.41, 0.42])
    assert np.allclose(table["v(in)"], 1.0)


def test_ngspice_transient_and_noise(tmp_path):
    tran = read_real(generated_case("rc_tran.txt", tmp_path), ["v(out)", "v(in)"])
    assert tran["time"][-1] == pytest.approx(42e-6)
    noise = read_real(generated_case("rc_noise.txt", tmp_path), ["onoise_spectrum"], scale="frequency")
    assert noise["onoise_spectrum"][0] == pytest.approx(4.07e-9, rel=1e-3)  # sqrt(4kTR) of 1 kohm


def test_ngspice_complex_columns(tmp_path):
    table = read_complex(generated_case("loop_two_pole.txt", tmp_path), ["v1", "i2"])
    assert np.iscomplexobj(table["v1"])
    assert table["v1"][0] == pytest.approx(9.95049505e-01 - 4.95049510e-05j)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (" time v(out)\n", "fewer than two"),
        (GOOD.replace("4.10000000e-01", "4.1000000Oe-01"), "non-numeric"),
        (GOOD.replace("  1.00000000e+00\n 2.", "\n 2.", 1), "fields"),
        (GOOD.replace("4.10000000e-01", "nan"), "NaN"),
        (GOOD.replace("2.00000000e-09", "1.00000000e-09"), "not strictly increasing"),
        (GOOD.replace(" time", " frequency"), "first column"),
        (" time v(out) v(in) v(out)\n 0 0.4 1 0.4\n 1e-9 0.4 1 0.4\n", "twice"),
    ],
)
def test_bad_files(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write(tmp_path, text), ["v(out)"])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_wrdata(tmp_path / "tran.txt", ["v(out)"])


def test_missing_column(tmp_path):
    with pytest.raises(MeasureError, match="no column 'v\\(vbase\\)'"):
        read_wrdata(write(tmp_path, GOOD), ["v(out)", "v(vbase)"])


def test_kind_of_column(tmp_path):
    with pytest.raises(MeasureError, match="real"):
        read_complex(write(tmp_path, GOOD), ["v(out)"], scale="time")
    with pytest.raises(MeasureError, match="complex"):
        read_real(generated_case("loop_two_pole.txt", tmp_path), ["v1"], scale="frequency")
