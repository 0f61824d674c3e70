"""Minimum drive search"""

import math

import pytest

from quarel import drive, run


def test_secant_finds_a_known_drive():
    print("a rail of 0.4 V per volt of drive less 0.1 V reaches 1.52 V at 4.05 V")
    found, rail = drive.secant(3.0, 3.2, measure=lambda level: 0.4 * level - 0.1)
    assert found == pytest.approx(4.05, abs=0.01)
    assert rail == pytest.approx(1.52, abs=drive.TOLERANCE_V)


def test_secant_from_either_side():
    print("the same answer from above and below")
    curve = lambda level: 0.3 * level + 0.3
    low, _ = drive.secant(2.0, 2.5, measure=curve)
    high, _ = drive.secant(6.0, 5.5, measure=curve)
    assert low == pytest.approx(high, abs=0.02)


def test_flat_rail_fails():
    with pytest.raises(run.RunError):
        drive.secant(3.0, 3.2, measure=lambda level: 1.0)


def test_search_that_does_not_close_fails():
    print("a rail that saturates at 1.5 V never reaches 1.52 V")
    with pytest.raises(run.RunError):
        drive.secant(3.0, 3.2, measure=lambda level: 1.5 * (1 - math.exp(-level)))
