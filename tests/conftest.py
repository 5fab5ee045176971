"""Shared helpers of the meas tests: the package root on sys.path, and a time grid like
ngspice's (non-uniform steps, seeded)."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def ngspice_time(stop: float, step: float, seed: int = 1) -> np.ndarray:
    """Time points from 0 to stop with steps drawn uniformly in [0.25, 1.75] x step, every
    37th step cut to a tenth (as ngspice does at breakpoints); seeded, strictly increasing."""
    rng = np.random.default_rng(seed)
    n = int(stop / step * 1.1) + 16
    h = rng.uniform(0.25 * step, 1.75 * step, size=n)
    h[::37] *= 0.1
    t = np.concatenate([[0.0], np.cumsum(h)])
    t = t[t < stop]
    return np.append(t, stop)


@pytest.fixture
def ngtime():
    return ngspice_time


@pytest.fixture
def cases():
    return CASES
