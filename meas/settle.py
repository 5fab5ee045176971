"""meas.settle: oscillator start-up, the envelope of a differential swing, its final value and t90."""

from __future__ import annotations

import numpy as np

from .errors import NoFigure

# the envelope is the peak-differential swing (max - min) / 2 in consecutive windows of about 4 ns (a whole
# number of LO periods when the LO frequency is given): every window longer than one period holds a full
# cycle, so (max - min) / 2 is the peak swing there
WINDOW = 4e-9             # envelope window (s)
MIN_SAMPLES = 16          # samples a window must hold for its max and min to mean anything


def envelope(t, v, f_lo_guess: float | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Peak-differential envelope of an oscillator signal v(t) (e.g. v(tp) - v(tn)).

    Windows: consecutive, of length WINDOW (4 ns), or of the whole number of periods of
    f_lo_guess nearest to 4 ns (at least one); the partial window at the end is dropped.
    Valid for an LO above 1 / WINDOW (250 MHz) when no guess is given. Returns the window
    centre times and (max - min) / 2 of the samples in each window. Raises ValueError when
    a window holds fewer than MIN_SAMPLES samples (the record does not resolve the LO).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or len(t) < MIN_SAMPLES:
        raise ValueError(f"envelope: need 1-D records of equal length, got {t.shape}, {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("envelope: non-finite values in the record")
    if np.any(np.diff(t) <= 0):
        raise ValueError("envelope: time is not strictly increasing")
    if f_lo_guess is None:
        width = WINDOW
    else:
        if not (np.isfinite(f_lo_guess) and f_lo_guess > 0):
            raise ValueError(f"envelope: bad f_lo_guess {f_lo_guess}")
        width = max(1, round(WINDOW * f_lo_guess)) / f_lo_guess
    nwin = int(np.floor((t[-1] - t[0]) / width))
    if nwin < 1:
        raise ValueError(f"envelope: record of {t[-1] - t[0]:.3g} s is shorter than one window")
    edges = t[0] + width * np.arange(nwin + 1)
    idx = np.searchsorted(t, edges, side="left")
    counts = np.diff(idx)
    if np.any(counts < MIN_SAMPLES):
        k = int(np.argmax(counts < MIN_SAMPLES))
        raise ValueError(f"envelope: window at {edges[k]:.4g} s holds {counts[k]} samples, "
                         f"under {MIN_SAMPLES}")
    vmax = np.maximum.reduceat(v, idx[:-1])
    vmin = np.minimum.reduceat(v, idx[:-1])
    return 0.5 * (edges[:-1] + edges[1:]), 0.5 * (vmax - vmin)


# t90 needs the true final swing. A swing that creeps (1 - 0.4 exp(-t / 5 us) of its final value) drifts
# only 1.8 % over the last 10 % of a 3 us run: taken from that run alone the 'final' value is 0.774 and t90
# reads 1.4 us where the truth is 6.9 us. The start-up bench therefore takes `final` from a second transient
# started from the enabled operating point and passes it here; None when the first run never reaches 90 %.
def t90(te, env, t0: float, final: float, frac: float = 0.9) -> float | None:
    """Time from t0 until the envelope reaches frac * final and stays at or above it to
    the end of the record; None if the last window is below frac * final.

    The crossing is interpolated linearly between the last window below the threshold
    and the first window of the run that stays above it. Raises NoFigure if the envelope
    is already above the threshold before t0 (the oscillator ran before enable)."""
    te, env = _envelope_pair(te, env)
    if not (np.isfinite(final) and final > 0):
        raise ValueError(f"t90: final swing must be positive, got {final}")
    if not (0 < frac <= 1):
        raise ValueError(f"t90: frac must be in (0, 1], got {frac}")
    if not (np.isfinite(t0) and t0 < te[-1]):
        raise ValueError(f"t90: t0={t0} is not inside the record (ends at {te[-1]})")
    thr = frac * final
    below = np.nonzero(env < thr)[0]
    if len(below) and below[-1] == len(env) - 1:
        return None
    if len(below) == 0:
        raise NoFigure("t90: the envelope is above the threshold from the first window on")
    k = int(below[-1]) + 1             # first window of the final run above the threshold
    t_cross = te[k - 1] + (thr - env[k - 1]) / (env[k] - env[k - 1]) * (te[k] - te[k - 1])
    if t_cross < t0:
        raise NoFigure(f"t90: the envelope crosses {frac:g} x final at {t_cross:.4g} s, "
                       f"before t0 = {t0:.4g} s")
    return float(t_cross - t0)


def final_swing(te, env, tail: float = 0.1, drift: float = 0.02, floor: float = 0.4) -> float:
    """Mean envelope over the last `tail` fraction of the record (by time).

    Drift is the span of a least-squares line through the tail envelope (|slope| x tail
    duration) relative to the tail mean. Raises NoFigure when the drift exceeds `drift`,
    when the mean is under `floor` volts (an oscillator that never started), or when the
    tail holds fewer than 4 windows."""
    te, env = _envelope_pair(te, env)
    if not (0 < tail <= 1):
        raise ValueError(f"final_swing: tail must be in (0, 1], got {tail}")
    sel = te >= te[-1] - tail * (te[-1] - te[0])
    if np.count_nonzero(sel) < 4:
        raise NoFigure(f"final_swing: the last {tail:g} of the record holds under 4 windows")
    tt, ee = te[sel], env[sel]
    mean = float(np.mean(ee))
    if mean < floor:
        raise NoFigure(f"final_swing: mean swing {mean:.4g} V is under {floor:g} V "
                       "(oscillator not started)")
    slope = np.polyfit(tt - tt[0], ee, 1)[0]
    rel = abs(slope) * (tt[-1] - tt[0]) / mean
    if rel > drift:
        raise NoFigure(f"final_swing: envelope drifts {100 * rel:.2f} % over the tail "
                       f"(limit {100 * drift:g} %)")
    return mean


# The start-up bench pauses its enable run (run 1) and stops it before the definition's 3 us once the rest
# can no longer change the figure (benches/startup.spice says when and why). Its tail test has the length
# of the definition's tail, 10% of a 3 us run.
DEF_RUN = 3e-6            # the definition's run after enable (s)
DEF_TAIL = 300e-9         # its last 10 % (s)


def early_verdict(te, env, final: float, t_def: float, level: float = 0.02, drift: float = 0.02,
                  frac: float = 0.9, span: float = DEF_TAIL) -> tuple[dict, list[str]]:
    """Whether an envelope record that ends before the definition's run is over already shows its
    final state, so that the rest of the run cannot change t90 or the final value.

    Over the last `span` of the record (the last round(span / window) windows): the mean must lie
    within `level` of `final` (the settled swing of the enabled run); the least-squares line's drift
    over the tail, |slope| x (last centre - first centre) / mean as in final_swing, at most `drift`;
    the same line carried on to t_def (3 us after enable) within `level` of `final`; and the last
    window at or above frac x final. Returns the figures (mean, drift, carried) and the list of the
    tests that fail (empty: decided). Raises ValueError on a record too short for the tail."""
    te, env = _envelope_pair(te, env)
    if not (np.isfinite(final) and final > 0):
        raise ValueError(f"early_verdict: final swing must be positive, got {final}")
    width = te[1] - te[0]
    n = int(round(span / width))
    if n < 4 or len(te) < n:
        raise ValueError(f"early_verdict: {len(te)} windows of {width:.3g} s hold no tail of {span:.3g} s")
    tt, ee = te[-n:], env[-n:]
    mean = float(np.mean(ee))
    slope = np.polyfit(tt - tt[0], ee, 1)[0]
    rel = abs(slope) * (tt[-1] - tt[0]) / mean
    carried = float(mean + slope * (t_def - np.mean(tt)))
    why = []
    if abs(mean / final - 1) > level:
        why.append(f"the tail's mean {mean:.4g} V is not within {100 * level:g} % of the final swing "
                   f"{final:.4g} V")
    if rel > drift:
        why.append(f"the tail drifts {100 * rel:.2f} % (limit {100 * drift:g} %)")
    if abs(carried / final - 1) > level:
        why.append(f"the tail's line reaches {carried:.4g} V at {t_def:.4g} s, not within {100 * level:g} % "
                   f"of the final swing {final:.4g} V")
    if ee[-1] < frac * final:
        why.append(f"the last window {ee[-1]:.4g} V is under {frac:g} x the final swing")
    return {"mean": mean, "drift": float(rel), "carried": carried}, why


def _envelope_pair(te, env) -> tuple[np.ndarray, np.ndarray]:
    """Check an envelope: 1-D, equal lengths, at least two windows, finite, increasing time."""
    te = np.asarray(te, dtype=float)
    env = np.asarray(env, dtype=float)
    if te.ndim != 1 or env.shape != te.shape or len(te) < 2:
        raise ValueError(f"envelope arrays must be 1-D of equal length >= 2: {te.shape}, {env.shape}")
    if not (np.all(np.isfinite(te)) and np.all(np.isfinite(env))):
        raise ValueError("non-finite values in the envelope")
    if np.any(np.diff(te) <= 0):
        raise ValueError("envelope times are not strictly increasing")
    return te, env
