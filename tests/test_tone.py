"""meas.tone on synthetic records with ngspice-like non-uniform time steps."""

import numpy as np
import pytest

from meas import NoTone, phasor, tone

T = 400e-9                # record: 4 cycles of the IF, FFT bin 2.5 MHz
BIN = 1 / T
AMP = 0.012               # IF peak amplitude (V)
PHASE = 0.7
F_LO = 2.44e9


def _db(a, b):
    return 20 * np.log10(a / b)


@pytest.mark.parametrize("f", [4 * BIN, 4.5 * BIN, 10.3e6], ids=["on-bin", "half-bin", "10.3MHz"])
@pytest.mark.parametrize("lo", [0.0, 100 * AMP], ids=["alone", "with-LO"])
def test_amplitude_frequency_phase(ngtime, f, lo):
    t = ngtime(T, 5e-12, seed=3)
    x = 0.45 + AMP * np.cos(2 * np.pi * f * t + PHASE) + lo * np.cos(2 * np.pi * F_LO * t + 0.2)
    r = tone(t, x, 10.3e6, 3e6)
    assert abs(_db(r.amp, AMP)) < 0.05
    assert abs(r.freq - f) < 2e3                   # 1e-3 of a bin
    assert abs(np.angle(np.exp(1j * (r.phase - PHASE)))) < 0.01


def test_peak_not_rms(ngtime):
    """amp is the peak: a 1 V peak tone reads 1, not 0.707 or 2."""
    t = ngtime(T, 5e-12)
    r = tone(t, np.cos(2 * np.pi * 10.3e6 * t), 10.3e6, 3e6)
    assert abs(r.amp - 1) < 1e-3


def test_explicit_fs(ngtime):
    t = ngtime(T, 5e-12)
    r = tone(t, AMP * np.sin(2 * np.pi * 10.3e6 * t), 10e6, 3e6, fs=400e6)
    assert abs(_db(r.amp, AMP)) < 0.05
    assert abs(np.angle(np.exp(1j * (r.phase + np.pi / 2)))) < 0.01   # sin = cos(x - pi/2)
    with pytest.raises(ValueError):
        tone(t, AMP * np.sin(2 * np.pi * 10.3e6 * t), 10e6, 3e6, fs=20e6)


def _outputs(ngtime, seed=5):
    """outp and outn of a differential IF with a common-mode level, a common-mode LO and
    independent small noise on each side."""
    t = ngtime(T, 5e-12, seed=seed)
    rng = np.random.default_rng(seed)
    cm = 1.1 + 0.02 * np.cos(2 * np.pi * F_LO * t)
    d = AMP * np.cos(2 * np.pi * 10.3e6 * t + PHASE)
    outp = cm + d / 2 + 1e-5 * rng.standard_normal(len(t))
    outn = cm - d / 2 + 1e-5 * rng.standard_normal(len(t))
    return t, outp, outn


def test_swapped_if_polarity(ngtime):
    t, outp, outn = _outputs(ngtime)
    right = tone(t, outp - outn, 10.3e6, 3e6)
    swapped = tone(t, outn - outp, 10.3e6, 3e6)
    assert abs(_db(right.amp, AMP)) < 0.05
    assert abs(_db(swapped.amp, right.amp)) < 0.01
    assert abs(abs(np.angle(np.exp(1j * (swapped.phase - right.phase)))) - np.pi) < 0.01
    assert abs(np.angle(np.exp(1j * (right.phase - PHASE)))) < 0.01


def test_sign_slip_in_differential(ngtime):
    """outp + outn cancels the IF: no tone, never a small number taken as the gain."""
    t, outp, outn = _outputs(ngtime)
    with pytest.raises(NoTone):
        tone(t, outp + outn, 10.3e6, 3e6)


def test_noise_only(ngtime):
    t = ngtime(T, 5e-12, seed=7)
    x = 1e-3 * np.random.default_rng(7).standard_normal(len(t))
    with pytest.raises(NoTone):
        tone(t, x, 10.3e6, 3e6)


def test_tone_outside_span(ngtime):
    t = ngtime(T, 5e-12, seed=8)
    x = AMP * np.cos(2 * np.pi * 10.3e6 * t) + 1e-7 * np.random.default_rng(8).standard_normal(len(t))
    with pytest.raises(NoTone):
        tone(t, x, 30e6, 5e6)
    with pytest.raises(NoTone):                    # the skirt of the tone, just beside the span
        tone(t, x, 20e6, 4e6)


def test_lo_only_gives_no_if(ngtime):
    t = ngtime(T, 5e-12, seed=9)
    x = 0.3 * np.cos(2 * np.pi * F_LO * t) + 1e-6 * np.random.default_rng(9).standard_normal(len(t))
    with pytest.raises(NoTone):
        tone(t, x, 10.3e6, 3e6)


def test_bad_record():
    t = np.linspace(0, T, 1000)
    x = np.cos(2 * np.pi * 10.3e6 * t)
    with pytest.raises(ValueError):
        tone(t[::-1], x, 10.3e6, 3e6)
    x2 = x.copy()
    x2[100] = np.nan
    with pytest.raises(ValueError):
        tone(t, x2, 10.3e6, 3e6)
    with pytest.raises(ValueError):
        tone(t[:-1], x, 10.3e6, 3e6)


def test_phasor_known_frequency(ngtime):
    t = ngtime(40e-9, 2e-12, seed=11)
    f = 2.452e9
    a = 0.2e-3 * np.exp(1j * -1.1)
    x = np.real(a * np.exp(2j * np.pi * f * t)) + 0.6
    p = phasor(t, x, f)
    assert abs(p - a) < 1e-3 * abs(a)


def test_phasor_with_near_tone(ngtime):
    """An LO leak 10 MHz (1.5 bins) from the RF tone, 10x larger, fitted jointly via
    `others`; without it the leak spoils the fit, which shows the case is a real one."""
    t = ngtime(150e-9, 2e-12, seed=12)
    f, flo = 2.452e9, 2.442e9
    a = 0.2e-3 * np.exp(0.4j)
    x = np.real(a * np.exp(2j * np.pi * f * t)) + 2e-3 * np.cos(2 * np.pi * flo * t + 1.0)
    p = phasor(t, x, f, others=[flo])
    assert abs(p - a) < 1e-3 * abs(a)
    assert abs(phasor(t, x, f) - a) > 0.1 * abs(a)
    with pytest.raises(ValueError):                # closer than 1/T: not separable
        phasor(t, x, f, others=[f + 1e6])


def test_ngspice_record(cases):
    """A tone that ngspice simulated (tests/cases/tones.spice, plot 1): 10 mV at 10.3 MHz
    through a 1 ns low-pass, after its first 20 ns."""
    from meas import read_raw
    raw = read_raw(cases / "tones.raw")
    t, x = raw["time"], raw["v(out)"]
    sel = t > 20e-9
    h = 1 / (1 + 2j * np.pi * 10.3e6 * 1e-9)
    r = tone(t[sel], x[sel], 10.3e6, 3e6)
    assert abs(_db(r.amp, 0.01 * abs(h))) < 0.05
    assert abs(r.freq - 10.3e6) < 2e3
    assert abs(np.angle(np.exp(1j * (r.phase - (np.angle(h) - np.pi / 2))))) < 0.01
