import math

import pytest

from measure import MeasureError
from measure.record_table import pooled, read_values, record, strip_where

CASES = "tests/cases/record_table"
CONFIG = f"{CASES}/record.toml"


def test_values_are_read_by_row_and_where():
    values = read_values(f"{CASES}/ci")
    assert values[("setting_step", "tt fin=3.3g pin=-35.0 tmax=15p")] == (290.0, "mV", "extracted")
    assert len(values) == 2


def test_missing_or_garbled_values_fail():
    with pytest.raises(MeasureError, match="no values"):
        read_values(f"{CASES}/absent")
    with pytest.raises(MeasureError, match="not a number"):
        read_values(f"{CASES}/garbled")


def test_labels_drop_their_own_parameters():
    assert strip_where("tt fin=3.3g rtol=1e-5 tmax=2p", {"rtol", "tmax"}) == "tt fin=3.3g"


def test_comparison_reads_low_and_high_with_sign():
    header, body, netlists, rows = record(CONFIG, [("ci", f"{CASES}/ci"), ("reference", f"{CASES}/reference")],
                                          {"tmax", "rtol"}, [("ci", "reference")])
    assert header[:4] == ["Row", "Where", "ci", "reference"]
    assert header[4] == "ci against reference (%)"
    by_corner = {line[1].split()[0]: line for line in body}
    assert by_corner["tt"][2:5] == ["290.0", "300.0", "-3.33"]
    assert by_corner["ff_hot"][2:5] == ["220.0", "200.0", "+10.00"]
    assert by_corner["tt"][-1] == "at least 200.0"
    assert netlists == ["extracted"]
    assert list(rows) == ["setting_step"]


def test_value_of_one_label_only_is_not_run():
    _, body, _, _ = record(CONFIG, [("ci", f"{CASES}/ci"), ("reference", f"{CASES}/reference")], {"rtol"}, [("ci", "reference")])
    cells = {tuple(line[2:5]) for line in body}
    assert ("290.0", "not run", "n/a") in cells
    assert ("not run", "300.0", "n/a") in cells


def test_comparison_only_on_the_compared_rows():
    labelled = [("ci", f"{CASES}/ci"), ("reference", f"{CASES}/reference")]
    _, body, _, _ = record(CONFIG, labelled, {"tmax", "rtol"}, [("ci", "reference")], compared={"setting_step"})
    assert {line[4] for line in body} == {"-3.33", "+10.00"}
    _, body, _, _ = record(CONFIG, [*labelled, ("ci", f"{CASES}/seed_0")], {"tmax", "rtol"}, [("ci", "reference")],
                           compared={"offset_sigma"})
    assert {line[0]: line[4] for line in body}["setting_step"] == "-"
    with pytest.raises(MeasureError, match="no value"):
        record(CONFIG, labelled, {"tmax", "rtol"}, [("ci", "reference")], compared={"phase_margin"})


def test_pooled_sigma_of_included_row():
    header, body, _, _ = record(CONFIG, [("seed 0", f"{CASES}/seed_0"), ("seed 1", f"{CASES}/seed_1")], pool=True)
    assert header[4] == "RMS of the labels"
    assert body[0][4] == f"{math.sqrt((30 ** 2 + 40 ** 2) / 2):.2f}"
    assert body[0][-1] == "at most 60.00"
    assert pooled([3.0, 4.0]) == pytest.approx(math.sqrt(12.5))


def test_unknown_label_or_row_fails():
    with pytest.raises(MeasureError, match="not a label"):
        record(CONFIG, [("ci", f"{CASES}/ci")], (), [("ci", "reference")])
    with pytest.raises(MeasureError, match="no \\[\\[spec\\]\\]"):
        record(f"{CASES}/limits.toml", [("ci", f"{CASES}/ci")])


def test_a_label_joins_its_folders_but_not_twice_the_same_value():
    header, body, _, _ = record(CONFIG, [("ci", f"{CASES}/ci"), ("ci", f"{CASES}/seed_0")])
    assert header[2:3] == ["ci"]
    assert len(body) == 3
    with pytest.raises(MeasureError, match="two of its folders"):
        record(CONFIG, [("ci", f"{CASES}/ci"), ("ci", f"{CASES}/ci")])


def test_table_is_written_only_when_every_run_reads(tmp_path):
    from measure.record_table import main
    output = tmp_path / "record.rst"
    arguments = [CONFIG, f"ci={CASES}/ci", f"reference={CASES}/reference", "--drop", "tmax,rtol", "--compare", "ci:reference",
                 "--title", "Convergence", "--command", "make convergence", "--output", str(output)]
    assert main(arguments) == 0
    text = output.read_text()
    assert text.startswith("Convergence\n===========")
    assert "-3.33" in text and "+10.00" in text
    output.unlink()
    assert main([*arguments[:2], f"reference={CASES}/garbled", *arguments[3:]]) == 1
    assert not output.exists()
