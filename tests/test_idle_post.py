"""The idle bench's post script on written records: eight runs, one a control state, each a mean supply
current over 100 to 200 ns; idle_ua is the largest (the larger of two unequal states in either order,
a 2 nA record reads 0.002 uA: the bench supply's sign turned), and the refusals: a current still moving,
a tank that swings, a state missing or recorded twice, a control pin at neither rail, a record that ends
early, a truncated file.

Records are written here as ngspice binary raw files, one transient plot a run appended as the bench's
`set appendwrite` does, on a time grid like ngspice's."""
import os
import pathlib
import subprocess
import sys

import numpy as np

from rawfile import raw_bytes

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post" / "idle.py"
VDD = 1.8


def _plot(ngtime, k, i_amp, seed, ramp=0.0, swing=0.0, b0=None):
    """Run k of the bench (b0 = bit 0 of k, b1 = bit 1, vtune high for k >= 4): the bench supply's current
    -i_amp (plus a ramp in A/s), the tank swinging `swing` V peak differential at 2.4 GHz."""
    t = ngtime(200e-9, 1e-9, seed=seed)
    s = 0.5 * swing * np.sin(2 * np.pi * 2.4e9 * t)
    bit0 = k % 2 if b0 is None else b0
    cols = {"i(vsup)": -(i_amp + ramp * t), "v(xdut.tp)": 0.0 + s, "v(xdut.tn)": 0.0 - s,
            "v(vtune)": np.full_like(t, VDD * (k // 4)), "v(b0)": np.full_like(t, VDD * bit0),
            "v(b1)": np.full_like(t, VDD * ((k // 2) % 2)), "v(en)": np.zeros_like(t)}
    return raw_bytes(t, cols)


def _run(tmp_path, plots):
    (tmp_path / "idle.raw").write_bytes(b"".join(plots))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120)


def _figures(out):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in out.splitlines())}


def _eight(ngtime, currents, **kw):
    return [_plot(ngtime, k, currents[k], seed=70 + k, **kw) for k in range(8)]


def test_largest_state_is_idle_ua(ngtime, tmp_path):
    cur = [2e-9] * 8
    cur[5] = 7e-9                     # code 1 at vtune high
    r = _run(tmp_path, _eight(ngtime, cur))
    assert r.returncode == 0, r.stderr
    f = _figures(r.stdout)
    assert abs(f["idle_ua"] - 0.007) < 1e-9
    assert abs(f["idle_uw"] - 0.007 * VDD) < 1e-9
    assert f["idle_worst_code"] == 1 and f["idle_worst_vtune_high"] == 1
    assert abs(f["idle_c0_vtl_ua"] - 0.002) < 1e-9


def test_unequal_states_in_both_orders(ngtime, tmp_path):
    for big in (0, 6):
        cur = [1e-6] * 8
        cur[big] = 1.5e-6
        r = _run(tmp_path, _eight(ngtime, cur))
        assert r.returncode == 0, r.stderr
        f = _figures(r.stdout)
        assert abs(f["idle_ua"] - 1.5) < 1e-6
        assert f["idle_worst_code"] == big % 4


def test_a_current_still_moving_fails(ngtime, tmp_path):
    # 1 uA rising 10% over the window: the halves differ by ~5%
    r = _run(tmp_path, _eight(ngtime, [1e-6] * 8, ramp=1e-6 * 0.1 / 100e-9))
    assert r.returncode == 1 and r.stdout == ""
    assert "not settled" in r.stderr


def test_a_swinging_tank_fails(ngtime, tmp_path):
    r = _run(tmp_path, _eight(ngtime, [1e-6] * 8, swing=0.1))
    assert r.returncode == 1 and r.stdout == ""
    assert "swings" in r.stderr


def test_a_missing_or_repeated_state_fails(ngtime, tmp_path):
    plots = _eight(ngtime, [1e-6] * 8)
    r = _run(tmp_path, plots[:7])
    assert r.returncode == 1 and "7 control states" in r.stderr
    r = _run(tmp_path, plots[:7] + [plots[0]])
    assert r.returncode == 1 and "twice" in r.stderr


def test_a_control_pin_off_the_rails_fails(ngtime, tmp_path):
    plots = _eight(ngtime, [1e-6] * 8)
    plots[3] = _plot(ngtime, 3, 1e-6, seed=73, b0=0.5)
    r = _run(tmp_path, plots)
    assert r.returncode == 1 and "neither rail" in r.stderr


def test_a_record_that_ends_early_or_a_truncated_file_fails(ngtime, tmp_path):
    short = raw_bytes(*(lambda t: (t, {"i(vsup)": -np.full_like(t, 1e-6), "v(xdut.tp)": np.zeros_like(t),
                                       "v(xdut.tn)": np.zeros_like(t), "v(vtune)": np.zeros_like(t),
                                       "v(b0)": np.zeros_like(t), "v(b1)": np.zeros_like(t),
                                       "v(en)": np.zeros_like(t)}))(ngtime(150e-9, 1e-9, seed=3)))
    plots = _eight(ngtime, [1e-6] * 8)
    r = _run(tmp_path, [short] + plots[1:])
    assert r.returncode == 1 and "does not cover" in r.stderr
    r = _run(tmp_path, [b"".join(plots)[:-3000]])
    assert r.returncode == 1 and r.stdout == ""
