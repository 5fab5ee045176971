"""tools/noise.py and the file it generates, cells/nova_kick.spice: the .noise check and the file match
(--check), the bursts' spread against the printed sigma, the parser's refusals, and an ngspice transient
of both kick subcircuits across resistors (the PWL with brace expressions of scale parses and runs)."""

import importlib.util
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "noise.py"
KICK = ROOT / "cells" / "nova_kick.spice"

_spec = importlib.util.spec_from_file_location("nova_noise_tool", TOOL)
noise = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise)


@pytest.fixture(scope="module")
def checked():
    """The output of `python3 tools/noise.py --check`; the check itself must pass."""
    p = subprocess.run([sys.executable, str(TOOL), "--check"], capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout


@pytest.fixture(scope="module")
def sigma(checked):
    m = re.search(r"^sigma\(ts = 10 ps\) = (\S+) V$", checked, re.M)
    assert m, checked
    return float(m.group(1))


def test_check_passes(checked):
    assert "PASS" in checked
    m = re.search(r"tn_sig=(\S+) tn_ts=10p", checked)
    assert m, checked


def test_burst_spread(sigma):
    kick = noise.read_kick(KICK)
    for side in ("p", "n"):
        t, v = kick[side]
        samples = v[1:-1]
        assert len(samples) == noise.N_SAMPLES
        assert v[0] == 0 and v[-1] == 0 and t[0] == 0
        assert abs(np.std(samples) / sigma - 1) < 0.2, side
    assert not np.array_equal(kick["p"][1], kick["n"][1])


def test_parser_refuses(tmp_path):
    with pytest.raises(OSError):
        noise.read_kick(tmp_path / "missing.spice")
    text = KICK.read_text()
    bad = {
        "value": text.replace("{scale*", "{scal*", 1),
        "time": re.sub(r"\b10p\b", "10x", text, count=1),
        "line": text.replace(".ends nova_kick_n", "whatever\n.ends nova_kick_n"),
        "truncated": text[: len(text) // 2],
        "one side": text.split(".subckt nova_kick_n")[0],
    }
    for name, t in bad.items():
        f = tmp_path / (name.replace(" ", "_") + ".spice")
        f.write_text(t)
        with pytest.raises(noise.NoiseError):
            noise.read_kick(f)


DECK = """* nova_kick across resistors
.include {kick}
xp p 0 nova_kick_p
xn n 0 nova_kick_n scale=2
xz z 0 nova_kick_p scale=0
rp p 0 1k
rn n 0 1k
rz z 0 1k
.control
tran 5p 2.1n
wrdata kick.txt v(p) v(n) v(z)
.endc
.end
"""


def test_kick_runs_in_ngspice():
    """ngspice takes the PWL with brace expressions of scale; the waveforms follow the file's points."""
    out = noise.run_ngspice(DECK.format(kick=KICK), ["kick.txt"])["kick.txt"]
    d = np.array([[float(x) for x in ln.split()] for ln in out.splitlines() if ln.strip()])
    assert d.shape[1] == 6 and len(d) > 400
    t = d[:, 0]
    kick = noise.read_kick(KICK)
    tol = 1e-3 * noise.sig4(noise.sample_sigma(noise.four_ktr(), noise.TS))
    np.testing.assert_allclose(d[:, 1], np.interp(t, *kick["p"]), rtol=0, atol=tol)
    np.testing.assert_allclose(d[:, 3], 2 * np.interp(t, *kick["n"]), rtol=0, atol=2 * tol)
    assert np.all(d[:, 5] == 0)
