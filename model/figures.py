"""==== model.figures ======================================================================================
The model's figures at one corner from its parameter set: conversion gain and its terms, DSB noise
figure, phase noise at 1 MHz (Leeson and the FM terms), LO feedthrough sigma.
"""
from __future__ import annotations

from . import equations as eq
from .blocks import Params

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
    out["lo_ft_sigma_mv"] = 1e3 * eq.lo_ft_sigma(p.z_t, p.i_run / 2, p.gm_cell, p.sigma_vt_tail,
                                                 p.sigma_vt_switch, p.swing)
    return out
