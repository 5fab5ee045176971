"""meas: the measurement code of nova-merge's benches (raw files, tones, wave-based S11, start-up
envelope, tuning-point frequency, worst-of pick); every function raises RawError, NoTone, NoFigure or
ValueError on input it cannot measure, and none returns zero, a default or NaN in place of a figure.
"""

from .errors import NoFigure, NoTone, RawError
from .raw import Raw, read_raw, read_raw_all
from .tone import Tone, phasor, tone
from .s11 import gamma, s11_db
from .settle import envelope, final_swing, t90
from .pick import worst
from .tune import osc_freq
from .cli import run_post

__all__ = ["NoFigure", "NoTone", "RawError", "Raw", "read_raw", "read_raw_all", "Tone",
           "phasor", "tone", "gamma", "s11_db", "envelope", "final_swing", "t90", "worst",
           "osc_freq", "run_post"]
