"""meas.settle on synthetic oscillator records: v = A(t) cos(2 pi f t) on ngspice-like steps."""

import numpy as np
import pytest

from meas import NoFigure, envelope, final_swing, t90
from meas.settle import early_verdict
from meas.settle import WINDOW

F_LO = 2.43e9


def _osc(ngtime, stop, amp, seed=31):
    t = ngtime(stop, 10e-12, seed=seed)
    return t, amp(t) * np.cos(2 * np.pi * F_LO * t + 0.4)


def _startup(t, t0=50e-9, a0=1e-4, af=0.8, tau=40e-9):
    """Amplitude of a van der Pol start-up: exponential growth from a0 with time constant
    tau, limiting at af; zero before enable at t0."""
    s = np.clip(t - t0, 0, None)
    k = (af / a0) ** 2 - 1
    return np.where(t < t0, 0.0, af / np.sqrt(1 + k * np.exp(-2 * s / tau)))


def _startup_t90(a0=1e-4, af=0.8, tau=40e-9):
    k = (af / a0) ** 2 - 1
    return tau / 2 * np.log(k / (1 / 0.81 - 1))


@pytest.mark.parametrize("guess", [None, F_LO])
def test_normal_startup(ngtime, guess):
    t, v = _osc(ngtime, 3e-6, _startup)
    te, env = envelope(t, v, guess)
    final = final_swing(te, env)
    assert abs(final - 0.8) < 0.01
    got = t90(te, env, 50e-9, final)
    assert abs(got - _startup_t90()) < WINDOW          # within one window (~388 ns true)


def test_envelope_is_peak_swing(ngtime):
    t, v = _osc(ngtime, 100e-9, lambda t: 0.6 + 0 * t)
    te, env = envelope(t, v + 0.9)                    # a common level does not count
    assert np.all(np.abs(env - 0.6) < 0.006)
    assert np.all(np.diff(te) > 0) and abs(te[1] - te[0] - WINDOW) < 1e-15


def test_never_starts(ngtime):
    rng = np.random.default_rng(4)
    t, v = _osc(ngtime, 3e-6, lambda t: 3e-6 + 0 * t)
    te, env = envelope(t, v + 1e-6 * rng.standard_normal(len(t)))
    with pytest.raises(NoFigure, match="not started"):
        final_swing(te, env)


def test_dying_oscillation(ngtime):
    """A swing that decays gives no final value and never a t90."""
    t, v = _osc(ngtime, 3e-6, lambda t: 0.8 * np.exp(-t / 2e-6) + 0.5)
    te, env = envelope(t, v)
    with pytest.raises(NoFigure, match="drifts"):
        final_swing(te, env)
    assert t90(te, env, 0.0, 1.3) is None


def _creep(t):
    return 1 - 0.4 * np.exp(-t / 5e-6)


def test_creeping_swing_3us(ngtime):
    """The recorded finding: the run's own tail passes the 2 % drift test at 0.774 and
    gives t90 ~1.4 us; against the true final value 1.0 the 3 us run never reaches 90 %."""
    t, v = _osc(ngtime, 3e-6, _creep)
    te, env = envelope(t, v, F_LO)
    own = final_swing(te, env)
    assert abs(own - 0.774) < 0.005
    wrong = t90(te, env, 0.0, own)
    assert abs(wrong - 1.38e-6) < 0.05e-6
    assert t90(te, env, 0.0, 1.0) is None


def test_creeping_swing_10us(ngtime):
    t, v = _osc(ngtime, 10e-6, _creep)
    te, env = envelope(t, v, F_LO)
    got = t90(te, env, 0.0, 1.0)
    assert got is not None and abs(got - 5e-6 * np.log(4)) < 0.05e-6    # 6.93 us


def test_t90_edges():
    te = np.arange(100) * 4e-9
    env = np.clip((te - 40e-9) / 200e-9, 0, 1)
    assert abs(t90(te, env, 40e-9, 1.0) - 180e-9) < 1e-12       # 0.9 x 200 ns after t0
    env2 = env.copy()
    env2[80] = 0.5                                             # a late dip restarts the count
    assert abs(t90(te, env2, 40e-9, 1.0) - (te[80] + 4e-9 * 0.4 / 0.5 - 40e-9)) < 1e-12
    with pytest.raises(NoFigure):                              # above threshold before t0
        t90(te, env, 300e-9, 1.0)
    with pytest.raises(ValueError):
        t90(te, env, 40e-9, 0.0)


def test_undersampled_record():
    t = np.linspace(0, 100e-9, 200)                           # 2 samples a window
    with pytest.raises(ValueError):
        envelope(t, np.cos(2 * np.pi * F_LO * t))


# early_verdict: the start-up bench's decision on an enable run stopped before 3 us, on plain envelopes
# (4 ns windows, the last 75 of which are the 300 ns tail)
_TE = 2e-9 + 4e-9 * np.arange(250)          # windows up to 1 us
_T_DEF = 3.02e-6


def test_early_verdict_settled():
    figs, why = early_verdict(_TE, np.full(250, 0.55), 0.55, _T_DEF)
    assert why == []
    assert abs(figs["mean"] - 0.55) < 1e-12 and figs["drift"] < 1e-9
    assert abs(figs["carried"] - 0.55) < 1e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_early_verdict_line_known_answer(sign):
    """env = 1 + sign x 0.01 / us x (t - te[-1]): over the 75-window tail (296 ns between the first and
    last centres) the drift is 0.296 % of a mean of 1 - sign x 0.148 %; carried to 3.02 us it reads
    1 + sign x 0.01 x (3.02 - 0.998) = 1 +/- 2.02 %: just outside 2 % in both directions."""
    env = 1 + sign * 0.01e6 * (_TE - _TE[-1])
    figs, why = early_verdict(_TE, env, 1.0, _T_DEF)
    assert abs(figs["mean"] - (1 - sign * 0.00148)) < 1e-9
    assert abs(figs["drift"] - 0.00296 / (1 - sign * 0.00148)) < 1e-9
    assert abs(figs["carried"] - (1 + sign * 0.01 * (3.02 - 0.998))) < 1e-9
    assert len(why) == 1 and "line reaches" in why[0]
    # half the slope carries to within 2 %: decided
    assert early_verdict(_TE, 1 + sign * 0.005e6 * (_TE - _TE[-1]), 1.0, _T_DEF)[1] == []


def test_early_verdict_level_both_sides():
    """2.5 % above and below the final swing are both undecided; 1.5 % either side is decided."""
    for level, ok in ((1.025, False), (0.975, False), (1.015, True), (0.985, True)):
        why = early_verdict(_TE, np.full(250, level), 1.0, _T_DEF)[1]
        assert (why == []) == ok, (level, why)


def test_early_verdict_last_window_under_90():
    env = np.full(250, 1.0)
    env[-1] = 0.85
    why = early_verdict(_TE, env, 1.0, _T_DEF)[1]
    assert any("last window" in w for w in why)


def test_early_verdict_bad_input():
    with pytest.raises(ValueError):
        early_verdict(_TE[:50], np.ones(50), 1.0, _T_DEF)        # no 300 ns tail
    with pytest.raises(ValueError):
        early_verdict(_TE, np.ones(250), 0.0, _T_DEF)            # no final swing
    with pytest.raises(ValueError):
        early_verdict(_TE, np.ones(249), 1.0, _T_DEF)            # lengths differ
    env = np.ones(250)
    env[10] = np.nan
    with pytest.raises(ValueError):
        early_verdict(_TE, env, 1.0, _T_DEF)
