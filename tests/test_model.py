"""==== test_model ==========================================================================================
The model's equations on hand-worked cases (tight enough to catch a factor of 2), its agreement figure,
the design review's figures, and the refusals: a parameter set of another corner, a missing or garbled
block result.
"""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model import equations as eq          # noqa: E402
from model.blocks import LoftParams, LoftTerm, ModelError, Params, number, vector   # noqa: E402
from model.figures import evaluate, evaluate_loft   # noqa: E402
from meas.raw import Raw                   # noqa: E402


def params(**kw):
    base = dict(corner="tt", f_lo=2.442e9, f_if=10e6, swing=0.7, i_run=2.0e-3, i_held=2.01e-3,
                a_in=3.0 + 1.0j, y_rf=16e-3, c=0.55, z_if=520.0, a_buf=0.94, a_in_held=3.2, c_held=0.58,
                gc_emf=5e-3, s_gate=1e-18, s_drain=1e-22, s_if=1e-17, f0_tank=2.44e9, q_tank=5.0,
                rp_tank=540.0, noise_factor=3.0, temp=300.15,
                fm_terms={"vtune": (250e6, 1.6e-16)}, s_fm_total=20.0)
    base.update(kw)
    return Params(**base)


# ---- agreement

def test_gain_err_unequal_both_orders():
    assert eq.gain_err_db(25.0, 19.0) == pytest.approx(6.0)
    assert eq.gain_err_db(19.0, 25.0) == pytest.approx(6.0)


def test_gain_err_equal():
    assert eq.gain_err_db(23.2, 23.2) == 0.0


# ---- conversion gain and its terms

def test_tail_share_review_figures():
    """17 mS into the switches, 1.2 mS gds and 0.29 pF at 2.45 GHz: 0.91 (design review, the tail node)."""
    assert eq.tail_share(17e-3, 1.2e-3, 0.29e-12, 2.45e9) == pytest.approx(0.907, abs=0.002)


def test_tail_share_no_tail_loss():
    assert eq.tail_share(17e-3, 0.0, 0.0, 2.45e9) == pytest.approx(1.0)


def test_conversion_gain_product():
    # |2 + 0j| x 10 mS x 0.5 x 500 ohm x 0.9 = 4.5
    assert eq.conversion_gain(2.0, 10e-3, 0.5, 500.0, 0.9) == pytest.approx(4.5)
    assert eq.db20(eq.conversion_gain(2.0, 10e-3, 0.5, 500.0, 0.9)) == pytest.approx(13.064, abs=1e-3)


def test_first_harmonic_of_a_cosine():
    theta, v = eq.cycle_states(1.0, 12)
    assert eq.first_harmonic(np.cos(theta), theta) == pytest.approx(1.0, abs=1e-12)


def test_commutation_square_wave():
    """A hard switch, g = +/- g_full by the sign of the tank voltage, commutates by 2/pi."""
    theta, v = eq.cycle_states(0.7, 400)
    g = np.sign(v) * 16e-3
    assert eq.commutation(g, theta, 16e-3) == pytest.approx(2 / np.pi, rel=1e-3)


def test_commutation_linear_switch():
    """A switch that steers in proportion to the tank voltage (g = g_full cos theta) gives 1/2."""
    theta, v = eq.cycle_states(0.7, 12)
    assert eq.commutation(16e-3 * np.cos(theta), theta, 16e-3) == pytest.approx(0.5, abs=1e-12)


def test_cycle_mean():
    theta, v = eq.cycle_states(1.0, 12)
    assert eq.cycle_mean(np.cos(theta) ** 2) == pytest.approx(0.5, abs=1e-12)


# ---- noise figure

def test_noiseless_conversion_reads_0_db_dsb():
    assert eq.nf_dsb_db(5e-3, 0.0, 0.0, 0.0, 500.0) == pytest.approx(0.0, abs=1e-12)


def test_gate_noise_equal_to_the_source_reads_3_db():
    s_src = 4 * eq.K_B * eq.T0 * eq.R_SOURCE
    assert eq.nf_dsb_db(5e-3, s_src, 0.0, 0.0, 500.0) == pytest.approx(3.0103, abs=1e-3)


def test_drain_and_if_noise_equal_to_the_source_read_3_db():
    gc, z = 5e-3, 500.0
    n_src = 2 * gc ** 2 * 4 * eq.K_B * eq.T0 * eq.R_SOURCE
    assert eq.nf_dsb_db(gc, 0.0, n_src, 0.0, z) == pytest.approx(3.0103, abs=1e-3)
    assert eq.nf_dsb_db(gc, 0.0, 0.0, n_src * z ** 2, z) == pytest.approx(3.0103, abs=1e-3)


# ---- phase noise

def test_fm_term_review_figure():
    """vtune's 10 kohm at ~300 MHz/V: -111.3 dBc/Hz at 1 MHz (design review, the tank bias network)."""
    s_v = 4 * eq.K_B * 300.0 * 10e3
    assert eq.fm_dbc(300e6, s_v, 1e6) == pytest.approx(-111.3, abs=0.05)


def test_fm_terms_add_to_the_review_total():
    """vtune -111.3, each Rb -110.5, vvb -111.7 and Leeson -111: about -104 dBc/Hz together."""
    assert eq.dbc_sum(-111.3, -110.5, -110.5, -111.7, -111.0) == pytest.approx(-104.0, abs=0.1)


def test_fm_sensitivities_of_the_sections():
    """Each gate carries half of its level's sensitivity; the well K_v, vct K_ct as given."""
    k = eq.fm_sensitivities(160e6, {1: -60e6, 2: -80e6, 3: -20e6}, -30e6)
    assert k["vtf"] == 160e6 and k["vct"] == -30e6
    assert (k["vg1p"], k["vg1n"], k["vb1"]) == (-30e6, -30e6, -60e6)
    assert (k["vg2p"], k["vg2n"], k["vb2"]) == (-40e6, -40e6, -80e6)
    assert (k["vg3p"], k["vg3n"], k["vb3"]) == (-10e6, -10e6, -20e6)
    assert len(k) == 11


def test_fm_sensitivities_need_every_section():
    with pytest.raises(ValueError):
        eq.fm_sensitivities(160e6, {1: -60e6, 2: -80e6}, 0.0)


def test_direct_nodes_leave_the_levels_out():
    """The total FM is K . v over the nodes that set C themselves: a level acts through its two gates."""
    d = eq.direct_nodes()
    assert d == ["vtf", "vg1p", "vg1n", "vg2p", "vg2n", "vg3p", "vg3n", "vct"]
    assert not any(n.startswith("vb") for n in d)


def test_level_partials_separate_coupled_levels():
    """Three runs, each level's current moving its neighbours too: s solved from df = dv . s."""
    s_true = np.array([-60e6, -110e6, -25e6])
    dv = np.array([[39e-3, 21e-3, 3e-3], [21e-3, 58e-3, 9e-3], [3e-3, 9e-3, 14e-3]])
    got = eq.level_partials(dv, dv @ s_true)
    assert [got[k] for k in (1, 2, 3)] == pytest.approx(list(s_true), rel=1e-9)
    # each run's LO move over its own level alone would read the coupled sums, ~2 x too high here
    naive = (dv @ s_true) / np.diag(dv)
    assert min(naive / s_true) > 1.2


def test_level_partials_refuse_levels_that_do_not_separate():
    with pytest.raises(ValueError):
        eq.level_partials([[1e-2, 1e-2, 0], [1e-2, 1e-2, 0], [0, 0, 1e-2]], [1e5, 1e5, 1e5])
    with pytest.raises(ValueError):
        eq.level_partials([[1e-2, 0], [0, 1e-2]], [1e5, 1e5])
    with pytest.raises(ValueError):
        eq.level_partials(np.eye(3) * 1e-2, [1e5, float("nan"), 1e5])


def test_level_balance_sign():
    """Levels that sum to -K_v balance to 0; a swapped sign reads 2 off, and the misfit keeps its sign."""
    assert eq.level_balance(160e6, {1: -60e6, 2: -80e6, 3: -20e6}) == pytest.approx(0.0, abs=1e-12)
    assert eq.level_balance(160e6, {1: 60e6, 2: 80e6, 3: 20e6}) == pytest.approx(2.0)
    assert eq.level_balance(160e6, {1: -70e6, 2: -90e6, 3: -32e6}) == pytest.approx(-0.2)


def test_leeson_hand_case():
    # F 2, 300 K, 0.8 V peak into 1 kohm (0.32 mW), 2.44 GHz, Q 8, 1 MHz: 5.177e-17 x 23257 -> -119.19
    got = eq.leeson_dbc(2.44e9, 8.0, 0.8, 1000.0, 2.0, 300.0, 1e6)
    assert got == pytest.approx(-119.19, abs=0.02)
    assert eq.leeson_dbc(2.44e9, 8.0, 0.8, 1000.0, 4.0, 300.0, 1e6) - got == pytest.approx(3.0103, abs=1e-3)
    assert eq.leeson_dbc(2.44e9, 16.0, 0.8, 1000.0, 2.0, 300.0, 1e6) - got == pytest.approx(-6.0, abs=0.05)


def test_tank_q_of_a_parallel_rlc():
    r, f0, q = 540.0, 2.44e9, 5.0
    w0 = 2 * np.pi * f0
    c = q / (w0 * r)
    lval = 1 / (w0 ** 2 * c)
    f = np.linspace(0.8 * f0, 1.2 * f0, 401)
    w = 2 * np.pi * f
    z = 1 / (1 / r + 1j * w * c + 1 / (1j * w * lval))
    f_got, q_got, r_got = eq.tank_q(f, z)
    assert f_got == pytest.approx(f0, rel=1e-4)
    assert q_got == pytest.approx(q, rel=0.01)
    assert r_got == pytest.approx(r, rel=0.01)


# ---- LO feedthrough

def test_lo_mos_term_hand_case():
    """gm 2 mS, drain a1 takes +cos(theta) and a2 -cos(theta) of the injected ampere: a 2 mA LO per volt
    into each, through z_t 50 and -30 ohm: 2e-3 x 50 + (-2e-3) x (-30) = 0.16 V per volt."""
    theta, _ = eq.cycle_states(0.6, 8)
    t = np.zeros((8, 4))
    t[:, 0], t[:, 1] = np.cos(theta), -np.cos(theta)
    got = eq.lo_mos_term(np.full(8, 2e-3), t, theta, [50.0, -30.0, 7.0, 9.0])
    assert got == pytest.approx(0.16, rel=1e-9)
    # the drains' order matters: z_t of a2 and a1 swapped
    assert eq.lo_mos_term(np.full(8, 2e-3), t, theta, [-30.0, 50.0, 7.0, 9.0]) == pytest.approx(-0.16, rel=1e-9)


def test_lo_mos_term_of_a_width_change_at_half_duty_is_zero():
    """A steering that moves current only near the crossings, evenly about them (a switch's offset at 50%
    duty), has no first harmonic."""
    theta, _ = eq.cycle_states(0.6, 8)
    t = np.zeros((8, 4))
    t[:, 0] = np.exp(-((theta - np.pi / 2) / 0.2) ** 2)
    assert abs(eq.lo_mos_term(np.full(8, 1e-2), t, theta, [50.0, 50.0, 50.0, 50.0])) < 1e-12


def test_lo_passive_term():
    assert eq.lo_passive_term(2e-6 + 1e-6j, 1e-6, 1e-3) == pytest.approx(1e-3 + 1e-3j)
    assert eq.lo_passive_term(1e-6, 2e-6 + 1e-6j, 1e-3) == pytest.approx(-1e-3 - 1e-3j)


def test_lo_spread_of_independent_draws():
    # s = 1 and 1j with sigma 2 and 3: variance 4 on the real part, 9 on the imaginary part, no covariance
    cov = eq.lo_spread([1.0, 1j], [2.0, 3.0])
    assert np.allclose(cov, [[4.0, 0.0], [0.0, 9.0]])
    # the draws' signs do not enter: -s gives the same spread
    assert np.allclose(eq.lo_spread([-1.0, -1j], [2.0, 3.0]), cov)


def test_lo_amplitude_rayleigh():
    """No LO without mismatch and equal spread on both parts: a Rayleigh amplitude, mean sigma sqrt(pi/2),
    sigma sqrt(2 - pi/2) sigma."""
    m, s = eq.lo_amplitude(0j, np.eye(2) * 1e-12)
    assert m == pytest.approx(1e-6 * math.sqrt(math.pi / 2), rel=2e-3)
    assert s == pytest.approx(1e-6 * math.sqrt(2 - math.pi / 2), rel=5e-3)
    # twice the spread: twice the estimate
    assert eq.lo_ft_estimate(0j, [2e-3], [1e-3]) == pytest.approx(2 * eq.lo_ft_estimate(0j, [1e-3], [1e-3]), rel=1e-9)


def test_lo_amplitude_of_a_large_nominal_lo():
    """A nominal LO far over the spread: the amplitude is the nominal plus the spread along it."""
    m, s = eq.lo_amplitude(10e-6 + 0j, np.diag([1e-12, 0.0]))
    assert m == pytest.approx(10e-6, rel=1e-6)
    assert s == pytest.approx(1e-6, rel=1e-3)
    # the same spread across the nominal LO adds in quadrature only
    m, s = eq.lo_amplitude(10e-6j, np.diag([1e-12, 0.0]))
    assert m == pytest.approx(10.05e-6, rel=1e-3)
    assert s < 0.1e-6


def loft(**kw):
    terms = [LoftTerm("m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8", "core", "m", 1.3e-3, 1e-3),
             LoftTerm("r.xdut.xcomb.xra1.x0.rbody", "comb", "r", 3e-4j, 4e-3),
             LoftTerm("r.xdut.xcomb.xra1.x0.rhead", "comb", "r", 1.3e-5j, 5e-2)]
    base = dict(corner="tt", f_lo=2.2e9, swing=0.63, lo0=1e-8 + 0j, terms=terms)
    base.update(kw)
    return LoftParams(**base)


def test_evaluate_loft_figures():
    out = evaluate_loft(loft(), "tt")
    s, sig = [1.3e-3, 3e-4j, 1.3e-5j], [1e-3, 4e-3, 5e-2]
    assert out["lo_ft_est_mv"] == pytest.approx(1e3 * eq.lo_ft_estimate(1e-8, s, sig), rel=1e-9)
    assert out["lo_ft_sd_core_mv"] == pytest.approx(1.3e-3, rel=1e-9)
    assert out["lo_ft_sd_comb_mv"] == pytest.approx(1e3 * math.hypot(1.2e-6, 0.65e-6), rel=1e-9)
    assert out["lo_ft_nom_mv"] == pytest.approx(1e-5)
    assert out["lo_ft_leaves"] == 3
    # about 2.5 to 3.2 times the total sigma for a nearly circular spread
    total = math.sqrt(1.3e-6 ** 2 + 1.2e-6 ** 2 + 0.65e-6 ** 2)
    assert 2.2 < out["lo_ft_est_mv"] / (1e3 * total) < 3.3


def test_loft_set_of_another_corner_is_refused():
    with pytest.raises(ModelError):
        evaluate_loft(loft(corner="ff_hot"), "tt")


@pytest.mark.parametrize("kw", [dict(lo0=float("nan")), dict(f_lo=None), dict(terms=[]),
                                dict(terms=[LoftTerm("x", "core", "m", complex("nan"), 1e-3)]),
                                dict(terms=[LoftTerm("x", "core", "m", 1e-3, -1e-3)])])
def test_garbled_loft_set_is_refused(kw):
    with pytest.raises(ModelError):
        loft(**kw)


# ---- the parameter set and the figures

def test_evaluate_gain_is_the_product():
    p = params()
    out = evaluate(p, "tt")
    g = abs(3.0 + 1.0j) * 16e-3 * 0.55 * 520.0 * 0.94
    assert out["model_gain_db"] == pytest.approx(20 * math.log10(g), abs=1e-9)


def test_parameter_set_of_another_corner_is_refused():
    p = params(corner="ss_hot")
    with pytest.raises(ModelError):
        evaluate(p, "tt")
    with pytest.raises(ModelError):
        p.require("ff_cold")
    assert p.require("ss_hot") is p


@pytest.mark.parametrize("field,value", [("a_in", float("nan")), ("swing", None), ("z_if", "520"),
                                         ("noise_factor", float("inf"))])
def test_missing_or_garbled_parameter_is_refused(field, value):
    with pytest.raises(ModelError):
        params(**{field: value})


def test_garbled_fm_term_is_refused():
    with pytest.raises(ModelError):
        params(fm_terms={"vtune": (250e6, -1.0)})


def test_garbled_number_is_refused():
    assert number("23.2", "gain") == 23.2
    for text in ("", "n/a", "nan", "1e400"):
        with pytest.raises(ModelError):
            number(text, "gain")


def test_missing_block_vector_is_refused():
    plot = Raw("AC Analysis", "t", ("complex",), ["frequency", "v(outp)"],
               {"frequency": np.array([1e7]), "v(outp)": np.array([1 + 1j])})
    assert vector(plot, "v(outp)", "if")[0] == 1 + 1j
    with pytest.raises(ModelError):
        vector(plot, "v(outn)", "if")
    bad = Raw("AC Analysis", "t", ("complex",), ["frequency", "v(outp)"],
              {"frequency": np.array([1e7]), "v(outp)": np.array([np.nan + 0j])})
    with pytest.raises(ModelError):
        vector(bad, "v(outp)", "if")


def test_noise_parts_refuse_a_plot_without_devices():
    import model_bench
    plot = Raw("Noise Spectral Density Curves", "t", ("real",), ["frequency", "onoise_spectrum"],
               {"frequency": np.array([1e6]), "onoise_spectrum": np.array([1e-9])})
    with pytest.raises(ModelError):
        model_bench.noise_parts(plot, "fm")
    empty = Raw("Noise Spectral Density Curves", "t", ("real",), ["frequency"],
                {"frequency": np.array([1e6])})
    with pytest.raises(ModelError):
        model_bench.noise_parts(empty, "fm")


def test_noise_parts_keep_device_totals_only():
    import model_bench
    names = ["frequency", "onoise_spectrum", "onoise_rsrcp", "onoise_rsrcp_thermal",
             "onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8", "onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8.id"]
    data = {n: np.array([1.0]) for n in names}
    data["frequency"] = np.array([1e6])
    data["onoise_spectrum"] = np.array([2.0])
    total, parts = model_bench.noise_parts(Raw("n", "t", ("real",), names, data), "rf")
    assert total == 2.0
    assert set(parts) == {"rsrcp", "m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8"}
    assert model_bench.is_drain_side("m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8")
    assert not model_bench.is_drain_side("r.xdut.rggp")
    assert model_bench.is_source("rsrcp")
