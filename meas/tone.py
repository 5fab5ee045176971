"""meas.tone: tone extraction from a transient, the frequency, peak amplitude and phase of one sine."""

from __future__ import annotations

from typing import NamedTuple, Sequence

import numpy as np

from .errors import NoFigure, NoTone

MAX_POINTS = 1 << 23      # uniform grid size above which a record is refused (use a window)
PEAK_RATIO = 10.0         # 20 dB: a peak must stand this far above the median spectrum
GN_STEPS = 40             # Gauss-Newton iterations allowed for the frequency refinement


class Tone(NamedTuple):
    """A fitted tone: frequency (Hz), peak amplitude, phase (rad) at t = 0.

    The sine model is x(t) ~ amp*cos(2*pi*freq*t + phase) + dc, t the absolute record time, amp the
    peak (not rms) amplitude, phase in radians in (-pi, pi]."""
    freq: float
    amp: float
    phase: float


def tone(t, x, f0: float, span: float, fs: float | None = None) -> Tone:
    """Measure the strongest tone of x(t) within f0 +/- span.

    Resampling: onto a uniform grid at fs. By default fs is the larger of 16 x (f0 + span)
    and the record's own rate (1 / median time step), so a strong tone above the span
    (the LO) is kept on the grid rather than aliased into it.

    Peak: the Hann-windowed spectrum's largest bin whose frequency lies within the span
    (widened by half a bin so a span narrower than a bin still holds one). It is a tone
    only if (1) it is a local maximum of the whole spectrum (a skirt of a tone outside the
    span is not), (2) it is at least PEAK_RATIO (20 dB) above the median magnitude of the
    bins from the first up to 8 x (f0 + span) (the band the 16x grid would hold), and
    (3) the refined frequency stays inside f0 +/- span. Otherwise NoTone is raised.

    Refinement: parabolic interpolation of the log magnitude around the peak, then
    Gauss-Newton on the Hann-weighted least-squares fit of a cos + b sin + c with the
    frequency free, until the frequency step is below 1e-7 of a bin.
    """
    t, x = _record(t, x)
    if not (np.isfinite(f0) and np.isfinite(span) and f0 > 0 and span > 0):
        raise ValueError(f"tone: need f0 > 0 and span > 0, got f0={f0}, span={span}")
    fhi = f0 + span
    if fs is None:
        fs = max(16.0 * fhi, _native_rate(t))
    elif not (np.isfinite(fs) and fs > 2.0 * fhi):
        raise ValueError(f"tone: fs={fs} must exceed 2 x (f0 + span) = {2 * fhi}")
    # a record from ngspice has a non-uniform time step: resampled by linear interpolation onto a
    # uniform grid; the largest FFT peak inside the search span gives a first frequency, which a
    # least-squares sine fit (with a DC term) refines
    tu, xu = _uniform(t, x, fs)
    n = len(tu)
    df = fs / n
    # the fit and the spectrum are weighted by a Hann window, so a tone far outside the span (an LO at
    # 2.44 GHz next to a 10 MHz IF) leaks nothing measurable into the fit
    win = _hann(n)
    spec = np.abs(np.fft.rfft((xu - np.mean(xu)) * win))
    freqs = np.arange(len(spec)) * df

    inspan = np.nonzero((np.abs(freqs - f0) <= span + df / 2) & (freqs > 0))[0]
    inspan = inspan[inspan < len(spec) - 1]
    if len(inspan) == 0:
        raise ValueError(f"tone: no FFT bin near {f0:.6g} Hz (bin {df:.6g} Hz): record too short")
    k = int(inspan[np.argmax(spec[inspan])])
    ref = spec[1:max(int(8 * fhi / df), 8) + 1]
    floor = float(np.median(ref))
    where = f"tone near {f0:.6g} +/- {span:.3g} Hz"
    if not (spec[k] >= spec[k - 1] and spec[k] >= spec[k + 1]):
        raise NoTone(f"{where}: the largest bin in the span ({freqs[k]:.6g} Hz) is the skirt "
                     "of a tone outside it, not a peak")
    if not spec[k] >= PEAK_RATIO * floor:
        raise NoTone(f"{where}: best bin {freqs[k]:.6g} Hz is {spec[k] / floor:.3g} x the "
                     f"median spectrum, under {PEAK_RATIO:g} x")

    lo, mid, hi = np.log(np.maximum(spec[k - 1:k + 2], 1e-300))
    den = lo - 2 * mid + hi
    delta = 0.5 * (lo - hi) / den if den < 0 else 0.0
    f = (k + float(np.clip(delta, -0.5, 0.5))) * df

    tc = tu - 0.5 * (tu[0] + tu[-1])
    sw = np.sqrt(win)
    for _ in range(GN_STEPS):
        coef = _lsq(tc, xu, sw, [f])
        a, b = coef[0], coef[1]
        w = 2 * np.pi * f
        c, s = np.cos(w * tc), np.sin(w * tc)
        resid = xu - (a * c + b * s + coef[-1])
        dmodel_df = 2 * np.pi * tc * (-a * s + b * c)
        jac = np.column_stack([c, s, np.ones_like(tc), dmodel_df]) * sw[:, None]
        step = np.linalg.lstsq(jac, resid * sw, rcond=None)[0][3]
        step = float(np.clip(step, -0.5 * df, 0.5 * df))
        f += step
        if abs(step) < 1e-7 * df:
            break
    else:
        raise NoTone(f"{where}: frequency refinement did not converge in {GN_STEPS} steps")
    if not (f0 - span <= f <= f0 + span):
        raise NoTone(f"{where}: refined frequency {f:.6g} Hz leaves the span")
    amp, phase = _polar(_lsq(tc, xu, sw, [f]), f, tu)
    if not (np.isfinite(amp) and amp > 0):
        raise NoTone(f"{where}: fitted amplitude {amp}")
    return Tone(float(f), amp, phase)


def phasor(t, x, f: float, others: Sequence[float] = ()) -> complex:
    """Complex amplitude A of x(t) at the known frequency f: x ~ Re(A exp(j 2 pi f t)) + dc.

    A Hann-weighted least-squares fit at f with a DC term, on the record resampled to a
    uniform grid at max(16 x the highest frequency, the record's own rate). |A| is the peak
    amplitude. Tones at the frequencies in `others` (e.g. the LO 10 MHz from the RF) are
    fitted jointly and dropped, so they do not leak into A; each must be at least one
    record bin (1/T) away from f and from each other.
    """
    t, x = _record(t, x)
    freqs = [float(f)] + [float(g) for g in others]
    if not all(np.isfinite(g) and g > 0 for g in freqs):
        raise ValueError(f"phasor: frequencies must be positive and finite: {freqs}")
    span = t[-1] - t[0]
    if f * span < 2:
        raise ValueError(f"phasor: record of {span:.3g} s holds under two periods of {f:.6g} Hz")
    fsorted = np.sort(freqs)
    if len(freqs) > 1 and np.min(np.diff(fsorted)) * span < 1:
        raise ValueError("phasor: fitted frequencies closer than 1/T cannot be separated")
    fs = max(16.0 * max(freqs), _native_rate(t))
    tu, xu = _uniform(t, x, fs)
    tc = tu - 0.5 * (tu[0] + tu[-1])
    coef = _lsq(tc, xu, np.sqrt(_hann(len(tu))), freqs)
    amp, phase = _polar(coef, f, tu)
    return complex(amp * np.cos(phase), amp * np.sin(phase))


def _record(t, x) -> tuple[np.ndarray, np.ndarray]:
    """Check a transient record: 1-D, equal lengths, finite, strictly increasing time."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x)
    if np.iscomplexobj(x):
        raise ValueError("a transient record must be real")
    x = x.astype(float)
    if t.ndim != 1 or x.shape != t.shape:
        raise ValueError(f"time and signal must be 1-D of equal length: {t.shape}, {x.shape}")
    if len(t) < 16:
        raise ValueError(f"record of {len(t)} points is too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("non-finite values in the record")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, x


def _native_rate(t: np.ndarray) -> float:
    """The record's own sample rate: 1 / median time step."""
    return 1.0 / float(np.median(np.diff(t)))


def _uniform(t: np.ndarray, x: np.ndarray, fs: float) -> tuple[np.ndarray, np.ndarray]:
    """Linear interpolation of x(t) onto a uniform grid at fs from t[0] to t[-1]."""
    n = int(np.floor((t[-1] - t[0]) * fs)) + 1
    if n > MAX_POINTS:
        raise ValueError(f"uniform grid of {n} points exceeds {MAX_POINTS}: pass a shorter "
                         "window or a lower fs")
    if n < 16:
        raise ValueError(f"uniform grid of {n} points is too short")
    tu = t[0] + np.arange(n) / fs
    return tu, np.interp(tu, t, x)


def _hann(n: int) -> np.ndarray:
    """Periodic Hann window sampled at the cell centres (no zero weights)."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * (np.arange(n) + 0.5) / n)


def _lsq(tc: np.ndarray, x: np.ndarray, sw: np.ndarray, freqs) -> np.ndarray:
    """Weighted least squares of x on cos/sin at each frequency and a constant.

    Returns [a1, b1, a2, b2, ..., c] for x ~ sum(a cos(w tc) + b sin(w tc)) + c.
    """
    cols = []
    for f in freqs:
        w = 2 * np.pi * f
        cols += [np.cos(w * tc), np.sin(w * tc)]
    cols.append(np.ones_like(tc))
    basis = np.column_stack(cols)
    coef, _, rank, _ = np.linalg.lstsq(basis * sw[:, None], x * sw, rcond=None)
    if rank < basis.shape[1]:
        raise NoFigure("sine fit is rank-deficient (frequencies not separable in this record)")
    return coef


def _polar(coef: np.ndarray, f: float, tu: np.ndarray) -> tuple[float, float]:
    """Peak amplitude and absolute-time phase from the first (a, b) pair of a centred fit."""
    a, b = coef[0], coef[1]
    amp = float(np.hypot(a, b))
    tmid = 0.5 * (tu[0] + tu[-1])
    phase = float(np.angle((a - 1j * b) * np.exp(-2j * np.pi * f * tmid)))
    return amp, phase
