"""Received-power sweeps"""

import csv

import pytest

from quarel import model, sweeps


def point(rail, drive, efficiency=80.0, corner="tt", load=500e-6):
    return {"corner": corner, "iload_a": load, "drive_v": drive, "received_power_w": 1e-3, "vrect_v": rail,
            "vout_v": 1.1, "pg_v": 1.1, "efficiency_pct": efficiency}


def write_corner(folder, corner, points, spots=(), failures=()):
    folder.mkdir(parents=True)
    sweeps.write_csv(folder / f"sweep_{corner}.csv", sweeps.SWEEP_COLUMNS, points)
    sweeps.write_csv(folder / f"spot_{corner}.csv", sweeps.SPOT_COLUMNS, spots)
    sweeps.write_csv(folder / f"failures_{corner}.csv", sweeps.FAILURE_COLUMNS, failures)


def test_supply_current_adds_quiescent_and_divider():
    print("0.5 mA load, 10 uA quiescent on a high rail, 1.0 V over 500 kOhm")
    params = {"iq": 10e-6}
    current = sweeps.supply_current(3.0, 1.0, 500e-6, params)
    expected = 500e-6 + 10e-6 * 0.99999 + 1.0 / model.FIXED["rfeedback"]
    assert current == pytest.approx(expected, rel=1e-4)


def test_spot_points_are_nearest_in_either_order():
    print("spot checks pick the points nearest 1.6, 2.0 and 2.4 V, whatever the order")
    points = [point(rail, 3 + rail) for rail in (1.3, 1.58, 1.75, 2.05, 2.3, 2.45, 2.9)]
    forward = sweeps.spot_points(points)
    backward = sweeps.spot_points(list(reversed(points)))
    assert [found["vrect_v"] for found in forward] == [1.58, 2.05, 2.45]
    assert [found["vrect_v"] for found in backward] == [1.58, 2.05, 2.45]


def test_spot_points_are_not_repeated():
    print("a short sweep gives each point once")
    points = [point(1.5, 3.0), point(1.7, 3.2)]
    assert [found["vrect_v"] for found in sweeps.spot_points(points)] == [1.7]


def test_garbled_record_fails(tmp_path):
    print("a sweep record with a word in a figure")
    path = tmp_path / "sweep_tt.csv"
    rows = [point(1.5, 3.0)]
    rows[0]["vrect_v"] = "none"
    sweeps.write_csv(path, sweeps.SWEEP_COLUMNS, rows)
    with pytest.raises(sweeps.SweepError, match="not numbers"):
        sweeps.read_csv(path, sweeps.SWEEP_COLUMNS)


def test_record_with_other_columns_fails(tmp_path):
    print("a sweep record with the columns of a spot check")
    path = tmp_path / "sweep_tt.csv"
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerow(sweeps.SPOT_COLUMNS)
    with pytest.raises(sweeps.SweepError, match="header"):
        sweeps.read_csv(path, sweeps.SWEEP_COLUMNS)


def test_collect_joins_corners_and_lists_a_missing_one(tmp_path):
    print("two corners recorded, one missing: the record names the missing corner and collect fails")
    write_corner(tmp_path / "run" / "a", "tt", [point(1.5, 3.0), point(3.05, 6.0)])
    write_corner(tmp_path / "run" / "b", "ff_hot", [point(1.6, 3.0, corner="ff_hot")],
                 failures=[{"corner": "ff_hot", "iload_a": 1e-5, "drive_v": 2.6, "run": "model",
                            "reason": "not settled"}])
    document = tmp_path / "sweeps.rst"
    status = sweeps.collect(tmp_path / "run", out=tmp_path / "out", document=document)
    assert status == 1
    joined = sweeps.read_csv(tmp_path / "out" / "sweeps.csv", sweeps.SWEEP_COLUMNS)
    assert [row["corner"] for row in joined] == ["tt", "tt", "ff_hot"]
    text = document.read_text()
    assert "not settled" in text
    assert "records of this corner" in text
    assert "6.000" in text


def test_collect_of_clean_corners_passes(tmp_path):
    print("every corner recorded with no failure")
    for corner in ("tt", "ss_cold", "ff_hot"):
        write_corner(tmp_path / "run" / corner, corner, [point(3.1, 5.0, corner=corner)])
    status = sweeps.collect(tmp_path / "run", out=tmp_path / "out", document=tmp_path / "sweeps.rst")
    assert status == 0
    assert "No run failed." in (tmp_path / "sweeps.rst").read_text()
