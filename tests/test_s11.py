"""meas.s11 on known loads driven by a 100 ohm differential source (two 50 ohm sides)."""

import numpy as np
import pytest

from meas import NoFigure, gamma, s11_db

F_RF = 2.452e9
F_LO = 2.442e9
ZS = 100.0
EMF = 2 * 0.447e-3          # differential EMF, peak: -60 dBm available


def _port(ngtime, z, lo=0.0, seed=21):
    """v (differential) and i (into the load) at the port of load z, plus an LO leak of
    amplitude lo (volts; and lo / ZS amps) 10 MHz away; ngspice-like time steps."""
    t = ngtime(200e-9, 2e-12, seed=seed)
    e = EMF * np.exp(0.3j)
    if np.isinf(z):
        v, i = e, 0.0
    else:
        v, i = e * z / (z + ZS), e / (z + ZS)
    w = 2 * np.pi * F_RF * t
    leak = np.cos(2 * np.pi * F_LO * t + 1.3)
    vt = np.real(v * np.exp(1j * w)) + lo * leak + 0.8
    it = np.real(i * np.exp(1j * w)) + lo / ZS * np.roll(leak, 7)
    return t, vt, it


@pytest.mark.parametrize("z,expect", [
    (0.0, -1.0),
    (np.inf, 1.0),
    (50.0, -1 / 3),
    (100 + 100j, (1 + 2j) / 5),          # (z - 100) / (z + 100)
    (30 - 60j, (30 - 60j - 100) / (30 - 60j + 100)),
])
def test_known_loads(ngtime, z, expect):
    t, v, i = _port(ngtime, z)
    g = gamma(t, v, i, F_RF)
    assert abs(g - expect) < 1e-3


def test_matched_load(ngtime):
    t, v, i = _port(ngtime, 100.0)
    assert abs(gamma(t, v, i, F_RF)) < 1e-3


def test_with_lo_leak(ngtime):
    """An LO leak 3x the RF port voltage, 10 MHz away, fitted out jointly."""
    t, v, i = _port(ngtime, 50.0, lo=3 * EMF)
    assert abs(gamma(t, v, i, F_RF, others=[F_LO]) + 1 / 3) < 1e-3


def test_current_sign(ngtime):
    """Current taken out of the port instead of into it: a matched load has no incident
    wave (fails), a 50 ohm load reads 1/Gamma = -3 (caught by any S11 limit)."""
    t, v, i = _port(ngtime, 100.0)
    with pytest.raises(NoFigure):
        gamma(t, v, -i, F_RF)
    t, v, i = _port(ngtime, 50.0)
    assert abs(gamma(t, v, -i, F_RF) + 3) < 1e-2


def test_reference_impedance(ngtime):
    t, v, i = _port(ngtime, 50.0)
    assert abs(gamma(t, v, i, F_RF, z0=50.0)) < 1e-3


def test_no_drive(ngtime):
    t = ngtime(20e-9, 2e-12)
    with pytest.raises(NoFigure):
        gamma(t, np.zeros_like(t), np.zeros_like(t), F_RF)


def test_s11_db():
    assert abs(s11_db(-1 / 3) - 20 * np.log10(1 / 3)) < 1e-12
    assert abs(s11_db((1 + 2j) / 5) - 10 * np.log10(0.2)) < 1e-12
    with pytest.raises(NoFigure):
        s11_db(0)
    with pytest.raises(NoFigure):
        s11_db(complex(np.nan, 0))


def test_ngspice_port(cases):
    """A port that ngspice simulated (tests/cases/tones.spice, plot 2): 100 ohm source into
    50 ohm || 1 pF at 2.452 GHz. i(vs) flows into the source's + node, so the current into
    the port is -i(vs)."""
    from meas import read_raw_all
    raw = read_raw_all(cases / "tones.raw")[1]
    t, v, i = raw["time"], raw["v(port)"], -raw["i(vs)"]
    sel = t > 1e-9
    z = 50 / (1 + 2j * np.pi * F_RF * 50 * 1e-12)
    expect = (z - 100) / (z + 100)
    assert abs(gamma(t[sel], v[sel], i[sel], F_RF) - expect) < 1e-3
    assert abs(gamma(t[sel], v[sel], -i[sel], F_RF) - 1 / expect) < 1e-2   # sign slip shows
