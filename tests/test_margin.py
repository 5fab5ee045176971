"""meas.margin.tank_margin and the margin bench's post script on tanks with a known answer.

The tank: Y = G(f) + j w C + 1 / (j w L), L = 7 nH, with the bias on C = C_ON (resonance F0 = 2.6 GHz) and
G(f) = G_LOSS (F0 / f)^2 - G_NEG; with the bias off C is 20% smaller (resonance ~2.85 GHz) and
G(f) = G_LOSS (F0 / f)^2. At F0: g_loss = 1.7 mS, g_neg = 6.0 mS, margin = 3.529. A loss read at the
bias-off resonance instead of F0 would read 1.42 mS; a reversed current or probe reads Y negated."""
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from meas import NoFigure
from meas.margin import resonances, tank_margin

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post" / "margin.py"
L = 7e-9
F0 = 2.6e9
C_ON = 1 / ((2 * np.pi * F0) ** 2 * L)
C_OFF = 0.8 * C_ON
G_LOSS = 1.7e-3
G_NEG = 6.0e-3
F = np.linspace(1.5e9, 4e9, 2501)


def _y(f, c, g_neg):
    w = 2 * np.pi * f
    return G_LOSS * (F0 / f) ** 2 - g_neg + 1j * w * c + 1 / (1j * w * L)


def _v(y):
    """The differential voltage for 1 A in: V = 1 / Y."""
    return 1 / y


def test_known_margin():
    m = tank_margin(F, _v(_y(F, C_ON, G_NEG)), F, _v(_y(F, C_OFF, 0)))
    assert abs(m.f_res - F0) < 1e6
    assert abs(m.g_loss - G_LOSS) < 0.01 * G_LOSS
    assert abs(m.g_neg - G_NEG) < 0.01 * G_NEG
    assert abs(m.margin - G_NEG / G_LOSS) < 0.01 * G_NEG / G_LOSS
    assert abs(m.f_off - F0 / np.sqrt(0.8)) < 1e6


def test_reversed_probe_fails():
    """V taken as tn - tp: Y negated, the bias-off conductance negative: an error, never a figure."""
    with pytest.raises(ValueError) as exc:
        tank_margin(F, -_v(_y(F, C_ON, G_NEG)), F, -_v(_y(F, C_OFF, 0)))
    assert not isinstance(exc.value, NoFigure)


def test_bias_still_on_fails():
    """The 'off' run still has the negative conductance: Re(Y_off) < 0 fails."""
    with pytest.raises(ValueError, match="not positive"):
        tank_margin(F, _v(_y(F, C_ON, G_NEG)), F, _v(_y(F, C_OFF, G_NEG)))


def test_no_resonance_in_sweep():
    f = np.linspace(1.0e9, 2.0e9, 1001)
    with pytest.raises(NoFigure, match="no resonance"):
        tank_margin(f, _v(_y(f, C_ON, G_NEG)), f, _v(_y(f, C_OFF, 0)))


@pytest.mark.parametrize("start, expect", [(1.9e9, 2.4e9), (2.0e9, 2.5e9)])
def test_nearest_resonance_either_side(start, expect):
    """Three upward crossings 0.5 GHz apart; the one nearest 2.44 GHz is taken, below it or above it."""
    f = np.linspace(1.5e9, 3.5e9, 4001)
    y_on = -4e-3 + 1j * 1e-3 * np.sin(2 * np.pi * (f - start) / 0.5e9)
    y_off = 2e-3 + 1j * 1e-3 * np.ones_like(f)
    got = [r[0] for r in resonances(f, y_on)]
    assert any(abs(g - expect) < 1e6 for g in got)
    m = tank_margin(f, 1 / y_on, f, 1 / y_off)
    assert abs(m.f_res - expect) < 1e6
    assert abs(m.margin - 3.0) < 1e-6
    assert m.f_off is None


def test_garbled_sweep_fails():
    v = _v(_y(F, C_ON, G_NEG))
    with pytest.raises(ValueError):
        tank_margin(F[::-1], v, F, v)
    with pytest.raises(ValueError):
        tank_margin(F[:-1], v, F, v)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        tank_margin(F, bad, F, v)


# ---- the post script on written raw files: three points, each en high then en low

def _plot(plotname, names, cols, cplx):
    n = len(cols[0])
    head = ["Title: written by tests/test_margin.py", "Date: none", f"Plotname: {plotname}",
            f"Flags: {'complex' if cplx else 'real'}", f"No. Variables: {len(names)}", f"No. Points: {n}",
            "Variables:"]
    head += [f"\t{i}\t{nm}\t{'frequency' if i == 0 and cplx else 'voltage'}" for i, nm in enumerate(names)]
    head += ["Binary:"]
    if cplx:
        data = np.stack([np.column_stack([np.real(c), np.imag(c)]) for c in cols], axis=1)
    else:
        data = np.column_stack(cols)
    return ("\n".join(head) + "\n").encode() + data.astype("<f8").tobytes()


def _write(folder, i_off=8e-6, scale_neg=(1.0, 1.0, 1.0)):
    ops, acs = b"", b""
    for s in scale_neg:
        for on in (True, False):
            i = 2.4e-3 if on else i_off
            ops += _plot("Operating Point", ["v(vdd_b)", "i(vsup)", "v(xdut.tp)", "v(xdut.tn)"],
                         [np.array([1.8]), np.array([-i]), np.array([1.0 if on else 0.0]),
                          np.array([1.0 if on else 0.0])], False)
            v = _v(_y(F, C_ON if on else C_OFF, s * G_NEG if on else 0.0))
            acs += _plot("AC Analysis", ["frequency", "v(xdut.tp)", "v(xdut.tn)"],
                         [F.astype(complex), 0.5 * v, -0.5 * v], True)
    (folder / "margin_op.raw").write_bytes(ops)
    (folder / "margin.raw").write_bytes(acs)


def _post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120)


def _figures(out):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in out.splitlines())}


def test_post_known_answer(tmp_path):
    """Three points with g_neg 6.0, 3.0 and 12.0 mS: margins 3.53, 1.76 and 7.06, each in its place."""
    _write(tmp_path, scale_neg=(1.0, 0.5, 2.0))
    r = _post(tmp_path)
    assert r.returncode == 0, r.stderr
    f = _figures(r.stdout)
    for suffix, s in (("", 1.0), ("_vt0", 0.5), ("_code3", 2.0)):
        assert abs(f[f"margin{suffix}"] - s * G_NEG / G_LOSS) < 0.01 * s * G_NEG / G_LOSS
        assert abs(f[f"g_loss{suffix}_ms"] - 1e3 * G_LOSS) < 0.01 * 1e3 * G_LOSS
        assert abs(f[f"f_res{suffix}_mhz"] - F0 / 1e6) < 1
    assert abs(f["i_bal_ma"] - 2.4) < 1e-6


def test_post_en_low_draws_current(tmp_path):
    """An en-low state that still draws 0.1 mA (4% of 2.4 mA) is not the state with no bias: no figure."""
    _write(tmp_path, i_off=0.1e-3)
    r = _post(tmp_path)
    assert r.returncode == 1
    assert r.stdout == ""
    assert "en low still draws" in r.stderr


def test_post_missing_plot(tmp_path):
    _write(tmp_path)
    data = (tmp_path / "margin.raw").read_bytes()
    cut = data.rfind(b"Title:")
    (tmp_path / "margin.raw").write_bytes(data[:cut])
    r = _post(tmp_path)
    assert r.returncode == 1
    assert "expected 6" in r.stderr


def test_post_truncated_raw(tmp_path):
    _write(tmp_path)
    data = (tmp_path / "margin.raw").read_bytes()
    (tmp_path / "margin.raw").write_bytes(data[:-100])
    r = _post(tmp_path)
    assert r.returncode == 1
    assert "truncated" in r.stderr
