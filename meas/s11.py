"""meas.s11: the differential reflection coefficient from the port voltage and current of one transient,
by the waves at the reference impedance z0 (100 ohm differential).
"""

from __future__ import annotations

from typing import Sequence

import numpy as np

from .errors import NoFigure
from .tone import phasor


def gamma(t, v, i, f: float, z0: float = 100.0, others: Sequence[float] = ()) -> complex:
    """Reflection coefficient b/a at frequency f of a port with voltage v(t) and inflowing
    current i(t). Tones listed in `others` (e.g. LO leakage) are fitted jointly and dropped.
    Raises NoFigure when the incident wave is zero (no drive, or a current sign that
    makes V + z0 I cancel) or the result is not finite."""
    if not (np.isfinite(z0) and z0 > 0):
        raise ValueError(f"gamma: z0 must be positive, got {z0}")
    vp = phasor(t, v, f, others)        # V: the phasor of v_p - v_n at the port, at the RF tone frequency
    # I: the phasor of the port current flowing INTO the device (from the source side into the port)
    ip = phasor(t, i, f, others)
    a = 0.5 * (vp + z0 * ip)            # incident wave a = (V + z0 I) / 2
    b = 0.5 * (vp - z0 * ip)            # reflected wave b = (V - z0 I) / 2; Gamma = b / a
    scale = abs(vp) + z0 * abs(ip)
    if scale == 0 or abs(a) <= 1e-12 * scale:
        raise NoFigure(f"gamma: incident wave is zero at {f:.6g} Hz (|V|={abs(vp):.3g}, "
                       f"z0|I|={z0 * abs(ip):.3g}); is the current taken into the port?")
    g = b / a
    if not np.isfinite(g):
        raise NoFigure(f"gamma: non-finite reflection {g}")
    return complex(g)


def s11_db(g: complex) -> float:
    """|Gamma| in dB: 20 log10 |Gamma|. Raises NoFigure on Gamma = 0 or a non-finite value."""
    mag = abs(complex(g))
    if not np.isfinite(mag) or mag == 0:
        raise NoFigure(f"s11_db: |Gamma| = {mag} gives no finite figure")
    return float(20 * np.log10(mag))
