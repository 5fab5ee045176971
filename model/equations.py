"""==== model.equations ====================================================================================
The equations of the nova-merge model: conversion gain as a product of terms, the commutation over the LO
cycle, the DSB noise figure, Leeson's phase noise with the FM of the tank's bias nodes, LO feedthrough.
"""
from __future__ import annotations

import numpy as np

K_B = 1.380649e-23          # J/K
T0 = 290.0                  # K, the noise figure's reference temperature of the source
R_SOURCE = 100.0            # ohm, the differential RF source (two 50 ohm sides)


def db20(x) -> float:
    return float(20.0 * np.log10(abs(x)))


def db10(x) -> float:
    return float(10.0 * np.log10(x))


def gain_err_db(model_db: float, transistor_db: float) -> float:
    """|G_model - G_transistors| in dB: a model that reads low counts as one that reads high."""
    return abs(float(model_db) - float(transistor_db))


# ---- conversion gain: G = A_in x Y_rf x c(a) x Z_if x A_buf

def tail_share(g_sw: float, g_ds: float, c_tail: float, f: float) -> float:
    """Share of the transconductor's RF current that reaches the switch drains: the switch sources take
    g_sw, the tail node's gds and capacitance take the rest (design review, the tail node's share)."""
    return g_sw / abs(g_sw + g_ds + 2j * np.pi * f * c_tail)


def cycle_states(swing: float, n: int) -> tuple[np.ndarray, np.ndarray]:
    """n held states over half an LO cycle, midpoint rule: phases theta_k and tank voltages a cos theta_k
    (the other half mirrors these: v(theta) = v(2 pi - theta))."""
    theta = (np.arange(n) + 0.5) * np.pi / n
    return theta, swing * np.cos(theta)


def first_harmonic(h, theta) -> complex:
    """a_1 = (1/pi) int_0^2pi h(theta) cos(theta) d theta, from held states over half a cycle."""
    h = np.asarray(h, dtype=complex)
    return complex(2.0 / len(h) * np.sum(h * np.cos(theta)))


def cycle_mean(x) -> complex:
    """<x> over the LO cycle from the held states of cycle_states."""
    return complex(np.mean(np.asarray(x, dtype=complex)))


def commutation(g, theta, g_full: complex) -> float:
    """c(a) = |a_1 / 2| / |g_full|: the IF current per RF gate volt over the drains' RF current per gate volt
    with one switch of each pair fully on (an ideal square commutation gives 2 / pi)."""
    return abs(first_harmonic(g, theta) / 2.0) / abs(g_full)


def conversion_gain(a_in: complex, y_rf: complex, c: float, z_if: complex, a_buf: complex) -> float:
    """|V_IF| / |V_RF| = |A_in| |Y_rf| c(a) |Z_if| |A_buf| (peak differential phasors)."""
    return abs(a_in) * abs(y_rf) * c * abs(z_if) * abs(a_buf)


# ---- DSB noise figure

def nf_dsb_db(gc_emf: complex, s_gate: float, s_drain: float, s_if: float, z_out: complex,
              t_ref: float = T0, r_src: float = R_SOURCE) -> float:
    """DSB noise figure referred to the available power of the source (a noiseless conversion reads 0 dB).
    gc_emf  IF current at the drains per source EMF volt (first harmonic / 2), A/V
    s_gate  noise PSD of the devices ahead of the gates, referred to the source EMF, V^2/Hz: converted like
            the signal, from both sidebands
    s_drain noise PSD of the drain current (transconductor and switches), averaged over the cycle, A^2/Hz:
            a white source mixed by every harmonic of the commutation, so it enters as its cycle mean
    s_if    noise PSD at the output of the IF network and buffer, V^2/Hz
    z_out   output volts per drain IF ampere (Z_if A_buf)"""
    n_src = 2.0 * abs(gc_emf) ** 2 * 4.0 * K_B * t_ref * r_src
    n_gate = 2.0 * abs(gc_emf) ** 2 * s_gate
    n_if = s_if / abs(z_out) ** 2
    return db10((n_src + n_gate + s_drain + n_if) / n_src)


# ---- phase noise at an offset df: Leeson plus the FM of each node that moves the tank capacitance

def leeson_dbc(f0: float, q: float, swing: float, r_p: float, noise_factor: float, temp: float,
               df: float) -> float:
    """L(df) = 10 log10[ 2 F k T / P_sig (1 + (f0 / (2 Q df))^2) ], P_sig = a^2 / (2 R_p)."""
    p_sig = swing ** 2 / (2.0 * r_p)
    return db10(2.0 * noise_factor * K_B * temp / p_sig * (1.0 + (f0 / (2.0 * q * df)) ** 2))


def fm_dbc(k_hz_per_v: float, s_v: float, df: float) -> float:
    """Narrow-band FM: L(df) = K^2 S_v / (2 df^2) for a node of noise PSD S_v (V^2/Hz) and sensitivity K."""
    return db10(k_hz_per_v ** 2 * s_v / (2.0 * df ** 2))


def dbc_sum(*terms: float) -> float:
    return db10(sum(10.0 ** (t / 10.0) for t in terms))


# The nodes that move the tank capacitance (nova_tune): the varactors' wells on the filtered vtune node
# vtf, each section's two gates vg<k>p and vg<k>n, each section's gate level vb<k> (it reaches both gates
# through their Rb), and the tank's common mode vct. A section's C depends on (gate - well) alone.

SECTIONS = (1, 2, 3)


def gate_nodes(k: int) -> tuple[str, str]:
    return f"vg{k}p", f"vg{k}n"


def fm_sensitivities(k_well: float, k_levels: dict, k_ct: float) -> dict:
    """Each node's df/dv (Hz/V): the well K_v (df/dvtune: vtf carries vtune's DC), each level vb<k> its
    measured s_k, each of its two gates s_k / 2 (the two halves of the tank alike), and vct K_ct."""
    if set(k_levels) != set(SECTIONS):
        raise ValueError(f"need the levels of sections {SECTIONS}, got {sorted(k_levels)}")
    out = {"vtf": float(k_well)}
    for k in SECTIONS:
        for g in gate_nodes(k):
            out[g] = 0.5 * float(k_levels[k])
        out[f"vb{k}"] = float(k_levels[k])
    out["vct"] = float(k_ct)
    return out


def direct_nodes() -> list[str]:
    """The nodes whose voltage sets the capacitance itself (the total FM is K . v over these; a level
    vb<k> acts through its gates and would count twice)."""
    return ["vtf"] + [g for k in SECTIONS for g in gate_nodes(k)] + ["vct"]


def level_partials(dv, df) -> dict:
    """Each level's own df/dvb<k> (Hz/V) from one run a level with a current into it: dv[r][j] the move of
    level j in run r (the divider couples them: a current into one level moves its neighbours too), df[r]
    the LO's move in run r; df = dv . s solved for s."""
    dv = np.asarray(dv, dtype=float)
    df = np.asarray(df, dtype=float)
    n = len(SECTIONS)
    if dv.shape != (n, n) or df.shape != (n,):
        raise ValueError(f"need {n} runs of {n} levels, got dv {dv.shape}, df {df.shape}")
    if not (np.all(np.isfinite(dv)) and np.all(np.isfinite(df))):
        raise ValueError("level sensitivity runs: non-finite moves")
    if abs(np.linalg.det(dv)) < 1e-12 * np.prod(np.abs(np.diag(dv))) or np.linalg.cond(dv) > 1e6:
        raise ValueError("level sensitivity runs: the levels' moves do not separate the sections")
    s = np.linalg.solve(dv, df)
    return {k: float(s[i]) for i, k in enumerate(SECTIONS)}


def level_balance(k_well: float, k_levels: dict) -> float:
    """(K_v + sum_k s_k) / K_v: a section's C depends on (gate - well), so moving every gate level with the
    well leaves f unchanged and sum_k s_k = -K_v; the relative misfit of the measured sensitivities."""
    return (float(k_well) + sum(float(v) for v in k_levels.values())) / float(k_well)


def tank_q(f, z) -> tuple[float, float, float]:
    """Resonance of a tank impedance sweep: (f0 where the phase crosses zero, Q = (f0 / 2) |d phase / df|,
    R_p = |Z(f0)|)."""
    f = np.asarray(f, dtype=float)
    ph = np.unwrap(np.angle(np.asarray(z, dtype=complex)))
    k = np.nonzero(np.diff(np.sign(ph)) != 0)[0]
    if len(k) == 0:
        raise ValueError("the tank's phase does not cross zero in the sweep")
    k = int(k[np.argmin(np.abs(f[k] - f[np.argmax(np.abs(z))]))])
    f0 = f[k] - ph[k] * (f[k + 1] - f[k]) / (ph[k + 1] - ph[k])
    slope = (ph[k + 1] - ph[k]) / (f[k + 1] - f[k])
    r_p = float(np.interp(f0, f[k:k + 2], np.abs(z)[k:k + 2]))
    return float(f0), float(f0 / 2.0 * abs(slope)), r_p


# ---- LO feedthrough: LO = LO_0 + sum_i s_i d_i over every leaf that the mismatch samples draw

def lo_mos_term(gm, t_drains, theta, z_t) -> complex:
    """Output LO (V) per volt of one MOS's threshold shift d. At held state k its channel current moves by
    gm_k d; t_drains[k, j] is drain j's current per ampere so added across the channel (drains held);
    the first harmonic of gm t_j over the cycle is the LO current into drain j, and z_t[j] the output's
    volts per LO ampere into drain j:  s = sum_j z_t[j] a_1(gm t_j)."""
    gm = np.asarray(gm, dtype=float)
    t_drains = np.asarray(t_drains, dtype=complex)
    return complex(sum(z_t[j] * first_harmonic(gm * t_drains[:, j], theta) for j in range(len(z_t))))


def lo_passive_term(v_plus: complex, v_ref: complex, eps: float) -> complex:
    """Output LO (V) per unit relative change of a resistor or capacitor, from the driven LO network with
    the element at (1 + eps) times its value and at its value: (v_plus - v_ref) / eps."""
    return (complex(v_plus) - complex(v_ref)) / eps


def lo_spread(s, sigma) -> np.ndarray:
    """Covariance (2 x 2, V^2) of the LO phasor's real and imaginary parts: the leaves' draws d_i are
    independent with sigma_i, so C = sum_i sigma_i^2 [Re s_i, Im s_i]^T [Re s_i, Im s_i]."""
    a = np.asarray(s, dtype=complex) * np.asarray(sigma, dtype=float)
    m = np.stack([a.real, a.imag])
    return m @ m.T


def lo_amplitude(lo0: complex, cov, n: int = 64) -> tuple[float, float]:
    """Mean and standard deviation of |LO_0 + x| for x a Gaussian phasor of covariance cov: the mean by an
    n x n Gauss-Hermite rule along cov's axes; E|.|^2 = |LO_0|^2 + tr(cov) exactly."""
    w, v = np.linalg.eigh(np.asarray(cov, dtype=float))
    w = np.clip(w, 0.0, None)
    x, wx = np.polynomial.hermite_e.hermegauss(n)
    wx = wx / wx.sum()
    gx, gy = np.meshgrid(x * np.sqrt(w[0]), x * np.sqrt(w[1]), indexing="ij")
    re = lo0.real + v[0, 0] * gx + v[0, 1] * gy
    im = lo0.imag + v[1, 0] * gx + v[1, 1] * gy
    mean = float(np.sum(np.outer(wx, wx) * np.hypot(re, im)))
    second = abs(lo0) ** 2 + float(np.trace(cov))
    return mean, float(np.sqrt(max(second - mean ** 2, 0.0)))


def lo_ft_estimate(lo0: complex, s, sigma) -> float:
    """The loft row's statistic from the model: mean + 3 sigma of the LO amplitude at the output (V)."""
    mean, std = lo_amplitude(lo0, lo_spread(s, sigma))
    return mean + 3.0 * std
