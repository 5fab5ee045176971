"""meas.conv: the figures of one band point (gain, S11, LO, IF) from the records of one conversion run of
the conv bench, by the design description's Definitions (conversion gain, band points, tones, S11).
"""

from __future__ import annotations

import numpy as np

from .errors import NoFigure, NoTone
from .s11 import gamma, s11_db
from .tone import phasor, tone
from .tune import osc_freq

IF_NOMINAL = 10e6      # Hz
IF_TOL = 0.5e6         # Hz: the IF tone must lie within 10 +/- 0.5 MHz
IF_SPAN = 6e6          # Hz: the IF tone is searched for over 4 to 16 MHz
IF_MATCH = 0.2e6       # Hz: IF tone against |f_rf - f_lo| of the same window
LO_DRIFT = 0.5e6       # Hz: LO over the second half minus LO over the first half
Z0 = 100.0             # ohm, differential

TP, TN = "v(xdut.tp)", "v(xdut.tn)"
OUTP, OUTN = "v(outp)", "v(outn)"
PORTP, PORTN = "v(port_p)", "v(port_n)"
IP, IN = "i(vip)", "i(vin)"


def lo_halves(t, v, t0: float, t1: float) -> tuple[float, float, float]:
    """The LO (Hz) of the tank's differential voltage v(t) over [t0, t1], over its first half and over
    its second half. Each raises NoFigure when the swing there is under 0.4 V peak differential."""
    tm = 0.5 * (t0 + t1)
    return osc_freq(t, v, t0, t1), osc_freq(t, v, t0, tm), osc_freq(t, v, tm, t1)


def conv_point(rec, f_rf: float, t0: float, t1: float) -> dict:
    """Figures of one band point from the records of its conversion run.

    rec maps vector names to arrays ('time', and the probes TP TN OUTP OUTN PORTP PORTN IP IN), as a
    meas.raw.Raw plot does; f_rf is the RF tone's frequency (Hz), [t0, t1] the conversion window (s).
    Returns gain_db, s11_db, lo_mhz (over the window), if_mhz (the IF tone found), lo1_mhz and lo2_mhz
    (the window's halves) and drift_mhz (lo2 - lo1). Raises NoFigure (or NoTone) for a point that gives
    no figure; its message carries the LO, the drift and the IF where they were measured."""
    t = np.asarray(rec["time"], dtype=float)
    # any failure other than a point with no figure (a missing vector, a record that does not cover the
    # window) raises another exception, which the bench reports as an error, not as a point with no figure
    if not (np.isfinite(f_rf) and f_rf > 0 and t0 < t1):
        raise ValueError(f"conv_point: need f_rf > 0 and t0 < t1, got {f_rf}, {t0}, {t1}")
    if t[0] > t0 or t[-1] < t1 * (1 - 1e-9):
        raise ValueError(f"conv_point: the record ({t[0]:.4g} to {t[-1]:.4g} s) does not cover the "
                         f"window {t0:.4g} to {t1:.4g} s")
    # no figure when the tank swings under 0.4 V peak differential in the window (meas.tune.osc_freq)
    lo, lo1, lo2 = lo_halves(t, rec[TP] - rec[TN], t0, t1)
    drift = lo2 - lo1
    where = (f"LO {lo / 1e6:.3f} MHz (halves {lo1 / 1e6:.3f}, {lo2 / 1e6:.3f}: drift "
             f"{drift / 1e6:+.3f} MHz), RF {f_rf / 1e6:.3f} MHz")
    sel = (t >= t0) & (t <= t1)
    ts = t[sel]
    # V_IF: the tone found near 10 MHz in v(outp) - v(outn), peak differential; no figure (NoTone) when
    # there is no IF tone in IF_NOMINAL +/- IF_SPAN (meas.tone.tone)
    try:
        v_if = tone(ts, (rec[OUTP] - rec[OUTN])[sel], IF_NOMINAL, IF_SPAN)
    except NoTone as exc:
        raise NoTone(f"no IF tone in {(IF_NOMINAL - IF_SPAN) / 1e6:g} to {(IF_NOMINAL + IF_SPAN) / 1e6:g} "
                     f"MHz ({exc}); {where}") from exc
    why = []
    # the LO has not settled: the LO over the window's second half differs from the LO over its first
    # half by more than LO_DRIFT (a drift that is linear in time over the window reads half its total span)
    if abs(drift) > LO_DRIFT:
        why.append(f"the LO has not settled: it moves {drift / 1e6:+.3f} MHz between the window's "
                   f"halves (limit {LO_DRIFT / 1e6:g} MHz)")
    # the figure is never taken at another IF
    if abs(v_if.freq - IF_NOMINAL) > IF_TOL:
        why.append(f"the IF tone is at {v_if.freq / 1e6:.3f} MHz, outside {IF_NOMINAL / 1e6:g} +/- "
                   f"{IF_TOL / 1e6:g} MHz")
    # an IF tone that is not the difference of the RF and the LO measured in the same window (within
    # IF_MATCH) is not the conversion product
    if abs(v_if.freq - abs(f_rf - lo)) > IF_MATCH:
        why.append(f"the tone found at {v_if.freq / 1e6:.3f} MHz is not |RF - LO| = "
                   f"{abs(f_rf - lo) / 1e6:.3f} MHz")
    if why:
        raise NoFigure("; ".join(why) + f"; {where}, IF {v_if.freq / 1e6:.3f} MHz")
    v_rf = (rec[PORTP] - rec[PORTN])[sel]
    i_rf = 0.5 * (rec[IP] - rec[IN])[sel]          # differential current into the package
    # V_RF: the phasor of v(port_p) - v(port_n) at the RF tone, peak differential, from the same window of
    # the same transient as V_IF
    a_rf = abs(phasor(ts, v_rf, f_rf, [lo]))
    if not a_rf > 0:
        raise NoFigure(f"no RF at the port ({a_rf} V at {f_rf:.6g} Hz)")
    g = gamma(ts, v_rf, i_rf, f_rf, Z0, [lo])     # S11 from the waves of the port voltage and current
    # gain = 20 log10 |V_IF| / |V_RF|
    return {"gain_db": float(20 * np.log10(v_if.amp / a_rf)), "s11_db": s11_db(g),
            "lo_mhz": lo / 1e6, "if_mhz": v_if.freq / 1e6, "lo1_mhz": lo1 / 1e6, "lo2_mhz": lo2 / 1e6,
            "drift_mhz": drift / 1e6}
