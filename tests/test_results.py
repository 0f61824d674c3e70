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
