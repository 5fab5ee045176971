"""meas.cli: the entry point of a bench's post script, figures to stdout, any failure to exit status 1."""

from __future__ import annotations

import math
import sys
from numbers import Real


def run_post(main) -> None:
    """Call main(), which returns the figures as a dict (or a list of (name, value) pairs),
    and print each as 'name = value'. Every value must be a finite number, else nothing is
    printed. On any exception print 'error: <type>: <message>' to stderr and exit 1."""
    try:
        figures = main()
        if figures is None:
            raise ValueError("post script returned no figures")
        items = list(figures.items()) if isinstance(figures, dict) else list(figures)
        if not items:
            raise ValueError("post script returned no figures")
        lines = []
        for name, value in items:
            if (value is None or isinstance(value, bool) or not isinstance(value, Real)
                    or not math.isfinite(value)):
                raise ValueError(f"figure {name!r} is not a finite number: {value!r}")
            lines.append(f"{name} = {float(value):.9g}")
    except Exception as exc:              # noqa: BLE001 - every failure is an exit status
        print(f"error: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))
