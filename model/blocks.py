"""==== model.blocks =======================================================================================
The model's parameter set: one corner's figures from the block simulations of one bench run, read strictly
(a missing or garbled result raises ModelError), carrying the corner's name so that the model refuses it
at another corner.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, fields


class ModelError(Exception):
    """A block result that is missing, garbled or of another corner: the model gives no figure."""


@dataclass
class Params:
    corner: str
    # running state, from the bench's own tank transient
    f_lo: float            # Hz
    f_if: float            # Hz, the IF at which the terms are taken
    swing: float           # V, tank peak differential
    i_run: float           # A, core current (the two Ls, mean over the window)
    i_held: float          # A, cycle mean of the held states' core current
    # gain terms (held states: tank, drains and gate bias held by the bench's sources)
    a_in: complex          # gate differential volts per port differential volt
    y_rf: complex          # drains' differential RF current per gate volt, one switch of each pair on
    c: float               # commutation factor at the running swing
    z_if: complex          # IF volts per drain IF ampere (combiner network, switch drains)
    a_buf: complex         # buffer output per IF volt, at f_if
    a_in_held: complex     # A_in and c from the held states alone (quasi-static), printed beside
    c_held: float
    # noise
    gc_emf: complex        # drains' IF current per source EMF volt (first harmonic / 2)
    s_gate: float          # V^2/Hz at the source EMF: devices ahead of the gates
    s_drain: float         # A^2/Hz: drain-current noise, cycle mean
    s_if: float            # V^2/Hz at the output: IF network and buffer
    # phase noise
    f0_tank: float         # Hz, passive tank resonance (tail off)
    q_tank: float
    rp_tank: float         # ohm, differential
    noise_factor: float    # tank noise current over the tank loss's, held states' cycle mean
    temp: float            # K
    fm_terms: dict = field(default_factory=dict)   # node -> (K Hz/V, S_v V^2/Hz)
    s_fm_total: float = math.nan                   # Hz^2/Hz, all nodes with their correlation

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if f.name in ("corner", "fm_terms"):
                continue
            if not isinstance(v, (int, float, complex)) or not math.isfinite(abs(v)):
                raise ModelError(f"parameter {f.name} of corner {self.corner} is missing or not a number: {v!r}")
        for node, (k, s) in self.fm_terms.items():
            if not (math.isfinite(k) and math.isfinite(s) and s >= 0):
                raise ModelError(f"FM term {node} of corner {self.corner} is garbled: K {k!r}, S {s!r}")

    def require(self, corner: str) -> "Params":
        """The set itself, or ModelError when it was made at another corner."""
        if corner != self.corner:
            raise ModelError(f"parameters of corner {self.corner} refused at corner {corner}")
        return self


@dataclass
class LoftTerm:
    name: str              # the leaf element that the mismatch draws (ngspice's expanded name)
    block: str             # the listed block that holds it (core, comb, bias, buf) or top
    kind: str              # m (threshold, sigma in V) or r, c (value, sigma relative)
    s: complex             # output LO phasor (V) per unit of its draw, in the tank voltage's phase
    sigma: float           # one sigma of its draw


@dataclass
class LoftParams:
    """The LO-feedthrough set at one corner, at the loft bench's operating point: the LO at the output with
    no mismatch, and each drawn leaf's term."""
    corner: str
    f_lo: float            # Hz
    swing: float           # V, tank peak differential
    lo0: complex           # V, the output's LO with no mismatch (the nominal run), in the tank voltage's phase
    terms: list            # LoftTerm, one a drawn leaf

    def __post_init__(self):
        for name in ("f_lo", "swing", "lo0"):
            v = getattr(self, name)
            if not isinstance(v, (int, float, complex)) or not math.isfinite(abs(v)):
                raise ModelError(f"LO feedthrough {name} of corner {self.corner} is missing or not a number: {v!r}")
        if not self.terms:
            raise ModelError(f"LO feedthrough of corner {self.corner}: no drawn leaf")
        for t in self.terms:
            if not (math.isfinite(abs(t.s)) and math.isfinite(t.sigma) and t.sigma >= 0):
                raise ModelError(f"LO feedthrough term {t.name} of corner {self.corner} is garbled: s {t.s!r}, "
                                 f"sigma {t.sigma!r}")

    def require(self, corner: str) -> "LoftParams":
        if corner != self.corner:
            raise ModelError(f"LO-feedthrough parameters of corner {self.corner} refused at corner {corner}")
        return self


def number(text: str, what: str) -> float:
    """A float from a block's printed result, or ModelError."""
    try:
        v = float(text)
    except (TypeError, ValueError):
        raise ModelError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(v):
        raise ModelError(f"{what}: not finite: {text!r}")
    return v


def vector(plot, name: str, what: str):
    """A vector of a raw-file plot, or ModelError when the plot lacks it or it holds a non-finite value."""
    import numpy as np
    try:
        v = np.asarray(plot[name])
    except (KeyError, IndexError):
        raise ModelError(f"{what}: no vector {name}") from None
    if v.size == 0 or not np.all(np.isfinite(np.abs(v))):
        raise ModelError(f"{what}: vector {name} is empty or not finite")
    return v
