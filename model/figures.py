"""==== model.figures ======================================================================================
The model's figures at one corner from its parameter set: conversion gain and its terms, DSB noise
figure, phase noise at 1 MHz (Leeson and the FM terms); the LO feedthrough from its own set (evaluate_loft).
"""
from __future__ import annotations

import numpy as np

from . import equations as eq
from .blocks import LoftParams, Params

DF_PN = 1e6              # Hz, the phase-noise offset


def evaluate(p: Params, corner: str, df: float = DF_PN) -> dict:
    """The model's figures at `corner` (ModelError for a parameter set of another corner)."""
    p.require(corner)
    g = eq.conversion_gain(p.a_in, p.y_rf, p.c, p.z_if, p.a_buf)
    out = {"model_gain_db": eq.db20(g), "a_in_db": eq.db20(p.a_in), "y_rf_ms": 1e3 * abs(p.y_rf),
           "c": p.c, "a_in_held_db": eq.db20(p.a_in_held), "c_held": p.c_held, "z_if_kohm": 1e-3 * abs(p.z_if), "a_buf_db": eq.db20(p.a_buf)}
    out["nf_dsb_db"] = eq.nf_dsb_db(p.gc_emf, p.s_gate, p.s_drain, p.s_if, p.z_if * p.a_buf)
    leeson = eq.leeson_dbc(p.f_lo, p.q_tank, p.swing, p.rp_tank, p.noise_factor, p.temp, df)
    out["pn_leeson_dbc"] = leeson
    for n, (k, s) in p.fm_terms.items():
        out[f"pn_fm_{n}_dbc"] = eq.fm_dbc(k, s, df)
    out["pn_fm_dbc"] = eq.db10(p.s_fm_total / (2 * df ** 2))
    out["pn_1m_dbc"] = eq.dbc_sum(leeson, out["pn_fm_dbc"])
    return out


def evaluate_loft(p: LoftParams, corner: str) -> dict:
    """The LO feedthrough at `corner`: the loft row's mean + 3 sigma from the model (lo_ft_est_mv), the mean,
    sigma and no-mismatch LO beside it, and each block's share, the root sum of its leaves' terms (mV)."""
    p.require(corner)
    s = [t.s for t in p.terms]
    sig = [t.sigma for t in p.terms]
    mean, std = eq.lo_amplitude(p.lo0, eq.lo_spread(s, sig))
    out = {"lo_ft_est_mv": 1e3 * (mean + 3 * std), "lo_ft_mean_mv": 1e3 * mean, "lo_ft_std_mv": 1e3 * std,
           "lo_ft_nom_mv": 1e3 * abs(p.lo0), "lo_ft_leaves": len(p.terms)}
    for block in sorted({t.block for t in p.terms}):
        part = [abs(t.s) * t.sigma for t in p.terms if t.block == block]
        out[f"lo_ft_sd_{block}_mv"] = 1e3 * float(np.sqrt(np.sum(np.square(part))))
    return out
