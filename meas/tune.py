"""meas.tune: the oscillation frequency at one tuning point, refused when the oscillator is not running."""

from __future__ import annotations

import numpy as np

from .errors import NoFigure
from .tone import tone


def osc_freq(t, v, t_start: float, t_stop: float, min_swing: float = 0.4,
             fmin: float = 0.5e9, fmax: float = 5e9) -> float:
    """Frequency (Hz) of the oscillation v(t) (e.g. v(tp) - v(tn)) in [t_start, t_stop].

    The peak-differential swing (max - min) / 2 in the window must be at least min_swing
    volts, or NoFigure is raised (a dead oscillator, or a stale value, gives no frequency).
    The frequency is the strongest tone between fmin and fmax (`meas.tone.tone`), which
    raises NoTone when there is none."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError(f"osc_freq: records of unequal shape {t.shape}, {v.shape}")
    if not (t_start < t_stop and 0 < fmin < fmax):
        raise ValueError("osc_freq: need t_start < t_stop and 0 < fmin < fmax")
    sel = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(sel) < 16:
        raise ValueError(f"osc_freq: window [{t_start:.4g}, {t_stop:.4g}] s holds "
                         f"{np.count_nonzero(sel)} samples")
    if (t[sel][-1] - t[sel][0]) < 0.9 * (t_stop - t_start):
        raise ValueError(f"osc_freq: the record does not cover [{t_start:.4g}, {t_stop:.4g}] s")
    w = v[sel]
    if not np.all(np.isfinite(w)):
        raise ValueError("osc_freq: non-finite values in the window")
    swing = 0.5 * (np.max(w) - np.min(w))
    if swing < min_swing:
        raise NoFigure(f"osc_freq: swing {swing:.4g} V in [{t_start:.4g}, {t_stop:.4g}] s is "
                       f"under {min_swing:g} V")
    return tone(t[sel], w, 0.5 * (fmin + fmax), 0.5 * (fmax - fmin)).freq
