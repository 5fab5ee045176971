"""meas.margin: the small-signal start-up margin of an LC oscillator from two AC runs of its tank
admittance, one with the bias on at the oscillator's balance and one with the bias off.
"""

from __future__ import annotations

from typing import NamedTuple

import numpy as np

from .errors import NoFigure


class Margin(NamedTuple):
    """Conductances in siemens, frequencies in hertz; f_off is None when the bias-off tank has no
    resonance inside its sweep."""
    g_neg: float
    g_loss: float
    margin: float
    f_res: float
    f_off: float | None


def resonances(f, y) -> list[tuple[float, complex]]:
    """Every frequency where Im(y) rises through zero (from < 0 to >= 0), with y interpolated linearly
    there; in ascending frequency."""
    f, y = _sweep(f, y)
    im = y.imag
    out = []
    for i in np.nonzero((im[:-1] < 0) & (im[1:] >= 0))[0]:
        x = -im[i] / (im[i + 1] - im[i])
        out.append((float(f[i] + x * (f[i + 1] - f[i])), complex(y[i] + x * (y[i + 1] - y[i]))))
    return out


def tank_margin(f_on, v_on, f_off, v_off, f_near: float = 2.44e9) -> Margin:
    """Start-up margin from the differential voltages v_on (bias on) and v_off (bias off) for a 1 A
    differential AC test current, over the frequencies f_on and f_off (hertz, increasing).

    Re(1 / v_off) must be positive over the whole sweep, else ValueError: a passive tank has a positive
    conductance, and a negative one means that the current or the probe is reversed (or that the bias is
    still on). f_res is the upward zero crossing of Im(1 / v_on) nearest f_near; NoFigure if there is
    none. g_loss = Re(1 / v_off) at f_res (linear in f between sweep points). g_neg = g_loss -
    Re(1 / v_on) at f_res, margin = g_neg / g_loss.
    """
    # each run drives 1 A AC into one tank node and out of the other, so the tank's differential
    # admittance is Y = 1 / V, V the differential voltage (tp - tn)
    f_on, y_on = _sweep(f_on, 1.0 / _nonzero(v_on))
    f_off, y_off = _sweep(f_off, 1.0 / _nonzero(v_off))
    if np.any(y_off.real <= 0):
        k = int(np.argmax(y_off.real <= 0))
        raise ValueError(f"tank_margin: Re(Y) with the bias off is {y_off.real[k]:.4g} S at {f_off[k]:.6g} "
                         "Hz, not positive as a passive tank's: the test current or the probe is reversed, "
                         "or the bias is on")
    # both conductances are read at the tank's small-signal resonance f_res with the bias on, where
    # Im(Y_on) rises through zero (below a parallel resonance the inductor wins and Im(Y) < 0, above it
    # the capacitance)
    res = resonances(f_on, y_on)
    if not res:
        raise NoFigure(f"tank_margin: Im(Y) with the bias on never rises through zero in "
                       f"{f_on[0]:.4g} to {f_on[-1]:.4g} Hz (no resonance in the sweep)")
    f_res, y_res = min(res, key=lambda r: abs(r[0] - f_near))
    if not f_off[0] <= f_res <= f_off[-1]:
        raise ValueError(f"tank_margin: f_res {f_res:.6g} Hz lies outside the bias-off sweep "
                         f"{f_off[0]:.4g} to {f_off[-1]:.4g} Hz")
    g_loss = float(np.interp(f_res, f_off, y_off.real))
    if not g_loss > 0:
        raise ValueError(f"tank_margin: Re(Y) with the bias off is {g_loss:.4g} S at {f_res:.6g} Hz, not "
                         "positive: the test current or the probe is reversed, or the bias is on")
    # with the bias on, at the oscillator's balance, Re(Y_on) = g_loss - g_neg; with the bias off (gm = 0),
    # Re(Y_off) = g_loss
    g_neg = g_loss - y_res.real
    res_off = resonances(f_off, y_off)
    f_o = min(res_off, key=lambda r: abs(r[0] - f_near))[0] if res_off else None
    return Margin(float(g_neg), g_loss, float(g_neg / g_loss), f_res, f_o)


def _nonzero(v) -> np.ndarray:
    v = np.asarray(v, dtype=complex)
    if not np.all(np.isfinite(v)):
        raise ValueError("tank_margin: non-finite values in the sweep")
    if np.any(v == 0):
        raise ValueError("tank_margin: a differential voltage of zero (no test current, or a short)")
    return v


def _sweep(f, y) -> tuple[np.ndarray, np.ndarray]:
    """Check a sweep: 1-D, equal lengths, at least 3 points, finite, strictly increasing real frequency."""
    f = np.asarray(f)
    if np.iscomplexobj(f):
        if np.any(f.imag):
            raise ValueError("frequency sweep has an imaginary part")
        f = f.real
    f = f.astype(float)
    y = np.asarray(y, dtype=complex)
    if f.ndim != 1 or y.shape != f.shape or len(f) < 3:
        raise ValueError(f"sweep arrays must be 1-D of equal length >= 3: {f.shape}, {y.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise ValueError("non-finite values in the sweep")
    if np.any(np.diff(f) <= 0):
        raise ValueError("sweep frequencies are not strictly increasing")
    return f, y
