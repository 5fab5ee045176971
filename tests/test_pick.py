"""meas.pick.worst: the worst point of a row, in either dict order; no figure on a gap."""

import math

import pytest

from meas import NoFigure, worst

GAIN = {"2376": 26.4, "2452": 27.9, "2508": 25.1}       # a 'min' row: worst is smallest
S11 = {"2376": -12.5, "2452": -9.2, "2508": -14.0}      # a 'max' row: worst is largest


@pytest.mark.parametrize("rev", [False, True])
def test_min_row(rev):
    d = dict(reversed(list(GAIN.items()))) if rev else dict(GAIN)
    assert worst(d, "min") == ("2508", 25.1)


@pytest.mark.parametrize("rev", [False, True])
def test_max_row(rev):
    d = dict(reversed(list(S11.items()))) if rev else dict(S11)
    assert worst(d, "max") == ("2452", -9.2)


def test_senses_differ():
    assert worst(GAIN, "max") == ("2452", 27.9)
    assert worst(S11, "min") == ("2508", -14.0)
    with pytest.raises(ValueError):
        worst(GAIN, "worst")


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, -math.inf, "26.0", True])
@pytest.mark.parametrize("sense", ["min", "max"])
def test_missing_figure(bad, sense):
    d = dict(GAIN)
    d["2452"] = bad
    with pytest.raises(NoFigure):
        worst(d, sense)


def test_empty():
    with pytest.raises(NoFigure):
        worst({}, "min")
