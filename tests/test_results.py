# Results table tests

import csv
from pathlib import Path

import pytest

from quarel import results

CASES = Path(__file__).parent / "cases" / "results"


def load(name):
    with open(CASES / name, newline="") as handle:
        return list(csv.DictReader(handle))


def test_worst_value_per_corner():
    print("the value nearest its bound stands for each corner")
    rows = results.specs("signoff/quarel.toml")
    table = results.worst(load("values.csv"), rows)
    assert table[("output_accuracy", "tt")] == pytest.approx(-0.23)
    assert table[("output_accuracy_mismatch", "tt")] == pytest.approx(-5.19)


def test_missed_value_is_marked():
    print("a value past its bound is marked in the table")
    rows = results.specs("signoff/quarel.toml")
    text = results.markdown(results.worst(load("values.csv"), rows), rows)
    assert "9.1 (missed)" in text
    assert "| output_accuracy | ≥ -8 and ≤ 8 % | -0.23 | -0.36 | 9.1 (missed) |" in text


def test_unknown_row_fails():
    print("a value of a row that no configuration holds")
    with pytest.raises(results.ResultsError):
        results.worst([{"row": "nokit_row", "where": "tt", "value": "1"}], results.specs("signoff/quarel.toml"))


def test_garbled_value_fails():
    print("a value that is not a number")
    with pytest.raises(results.ResultsError):
        results.worst([{"row": "output_accuracy", "where": "tt", "value": "nan%"}], results.specs("signoff/quarel.toml"))
    with pytest.raises(results.ResultsError):
        results.worst([{"row": "output_accuracy", "where": "tt", "value": "nan"}], results.specs("signoff/quarel.toml"))


def test_schematic_columns():
    print("a schematic run gives a column of its own beside each corner")
    rows = results.specs("signoff/quarel.toml")
    table = results.worst(load("values.csv"), rows)
    text = results.markdown(table, rows, table)
    assert "| Row | Limit | tt extracted | tt schematic |" in text
    assert "| output_accuracy | ≥ -8 and ≤ 8 % | -0.23 | -0.23 | -0.36 | -0.36 | 9.1 (missed) | 9.1 (missed) |" in text


def test_untrimmed_spread(tmp_path):
    print("the untrimmed error of every regulation run of a corner gives its mean and 3 sigma")
    for name, value in (("tt_iload_10u_vdd_1.5", 1.0), ("tt_iload_10u_vdd_1.5_sample_1", 3.0), ("ss_cold_iload_10u_vdd_1.5", 2.0)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(f"running regulation\nuntrimmed_error_pct = {value}\n")
    spread = results.untrimmed(tmp_path)
    assert spread["tt"][0] == pytest.approx(2.0)
    assert spread["tt"][1] == pytest.approx(3 * 2 ** 0.5)
    assert spread["ss_cold"][2] == 1


def test_run_without_untrimmed_fails(tmp_path):
    print("a regulation run that printed no untrimmed error")
    (tmp_path / "tt_iload_10u_vdd_1.5").mkdir()
    (tmp_path / "tt_iload_10u_vdd_1.5" / "command.log").write_text("running regulation\n")
    with pytest.raises(results.ResultsError):
        results.untrimmed(tmp_path)
