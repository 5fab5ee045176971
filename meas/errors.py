"""meas.errors: the exceptions of the measurement package; every one is a ValueError, so a post script
that lets them propagate exits non-zero through `meas.cli.run_post`, and a measurement never returns
zero, a default or NaN in place of a figure it could not take.
"""


class RawError(ValueError):
    """A raw file that is empty, truncated, garbled or otherwise not readable as written."""


class NoFigure(ValueError):
    """The input holds no decidable figure (no tone, no swing, a drifting tail, a missing point)."""


class NoTone(NoFigure):
    """The search span holds no tone peak (see `meas.tone.tone` for the criterion)."""
