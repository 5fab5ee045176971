#!/usr/bin/env python3
"""Thermal noise of a tank-inductor half as a seeded transient source (cells/nova_kick.spice).

ngspice's resistors are silent in transient, so nova_merge puts the series R's noise in series with each
tank half as a voltage source. Its density is taken from ngspice itself:
  1. a .noise analysis of one half as nova_merge has it (3.5 nH + 5.37 ohm, a plain resistor, 27 C), driven
     by a noiseless AC current source, gives the open-circuit output density S (V^2/Hz, one-sided) at
     2.44 GHz; it must lie within 2 % of 4 k T R.
  2. White noise of one-sided density S sampled every ts has the sample variance sigma^2 = S / (2 ts)
     (its Nyquist band is 1 / (2 ts)). For ts = 10 ps this is the trrandom sigma (tn_sig) of the start-up
     bench, and the sigma of the kick bursts.
  3. The kick: per tank half, a 2 ns burst of sigma N(0,1) samples every ts (numpy default_rng, fixed
     seeds), written as a PWL source in a subcircuit with a parameter scale.

Usage (from anywhere):
  python3 tools/noise.py          run the .noise check, print S, sigma, tn_sig/tn_ts, write cells/nova_kick.spice
  python3 tools/noise.py --check  run the .noise check and compare cells/nova_kick.spice with what it would
                                  write; exit 1 on a difference
Any failure (ngspice missing or failing, an unparsed output, the 4kTR check missed) exits non-zero.
"""
import math
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
KICK = ROOT / "cells" / "nova_kick.spice"

K_B = 1.380649e-23      # J/K
T_C = 27.0              # deg C, the netlists' temperature
L_HALF = 3.5e-9         # one tank half (cells/nova_merge.spice)
R_HALF = 5.37           # its series R, 2 pi 2.44 GHz L / 10
F0 = 2.44e9             # band centre, where the density is read
TOL = 0.02              # allowed deviation of S from 4kTR
TS = 10e-12             # sample time of the bursts and of the start-up bench's trrandom
N_SAMPLES = 200         # 2 ns burst
SEEDS = {"p": 2440, "n": 2441}
TIMEOUT = 60            # s, per ngspice run

NOISE_DECK = """* one tank half of nova_merge (3.5 nH + 5.37 ohm) driven by a noiseless AC current source
.options temp={t}
iin 0 out dc 0 ac 1
lhalf out mid {l}
rhalf mid 0 {r}
.noise v(out) iin lin 1 {f} {f}
.control
run
setplot noise1
wrdata onoise.txt onoise_spectrum
.endc
.end
"""


class NoiseError(RuntimeError):
    """The .noise run, its output or the generated file could not be used."""


def run_ngspice(deck: str, outputs: list) -> dict:
    """Run `ngspice -b` on deck in a temporary folder outside the repository with one thread; return the
    text of the named output files. Raises NoiseError on a missing ngspice, a non-zero exit, an error line,
    a time-out or a missing output file."""
    with tempfile.TemporaryDirectory(prefix="nova_noise_") as tmp:
        d = pathlib.Path(tmp)
        (d / ".spiceinit").write_text("set num_threads=1\n")
        (d / "deck.cir").write_text(deck)
        try:
            p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=d, capture_output=True, text=True,
                               timeout=TIMEOUT)
        except FileNotFoundError as e:
            raise NoiseError("ngspice not found: {}".format(e)) from e
        except subprocess.TimeoutExpired as e:
            raise NoiseError("ngspice timed out after {} s".format(TIMEOUT)) from e
        log = p.stdout + p.stderr
        if p.returncode != 0:
            raise NoiseError("ngspice exited {}:\n{}".format(p.returncode, log))
        bad = [ln for ln in log.splitlines() if re.search(r"\berror\b", ln, re.I)]
        if bad:
            raise NoiseError("ngspice reported errors:\n" + "\n".join(bad))
        out = {}
        for name in outputs:
            f = d / name
            if not f.is_file():
                raise NoiseError("ngspice wrote no {}:\n{}".format(name, log))
            out[name] = f.read_text()
        return out


def noise_density() -> float:
    """One-sided output noise density S (V^2/Hz) of one tank half at F0 from ngspice .noise."""
    deck = NOISE_DECK.format(t=T_C, l=L_HALF, r=R_HALF, f=F0)
    text = run_ngspice(deck, ["onoise.txt"])["onoise.txt"]
    rows = [ln.split() for ln in text.splitlines() if ln.strip()]
    if len(rows) != 1 or len(rows[0]) != 2:
        raise NoiseError("unexpected onoise.txt (want one line 'freq value'):\n" + text)
    try:
        f, v = float(rows[0][0]), float(rows[0][1])
    except ValueError as e:
        raise NoiseError("unparsed onoise.txt line: {!r}".format(text)) from e
    if abs(f - F0) > 1.0 or not (math.isfinite(v) and v > 0):
        raise NoiseError("onoise.txt gives f={} value={}".format(f, v))
    return v * v           # onoise_spectrum is in V/sqrt(Hz)


def four_ktr() -> float:
    return 4 * K_B * (T_C + 273.15) * R_HALF


def sample_sigma(s: float, ts: float) -> float:
    """Sigma of samples held (or interpolated) every ts that carry a one-sided density s."""
    return math.sqrt(s / (2 * ts))


def sig4(x: float) -> float:
    """x rounded to 4 significant digits (the precision written to the file)."""
    return float("{:.3e}".format(x))


def burst(sigma: float, seed: int) -> np.ndarray:
    return sigma * np.random.default_rng(seed).standard_normal(N_SAMPLES)


def kick_text(s: float, sigma: float) -> str:
    ts_ps = round(TS * 1e12)
    head = [
        "* nova_kick: GENERATED by tools/noise.py; do not edit by hand.",
        "* Remake: python3 tools/noise.py   Check: python3 tools/noise.py --check (or pytest tests/test_noise.py)",
        "* Tank-half thermal noise as a 2 ns burst at the start of a transient, one source per tank half of",
        "* nova_merge (nodes a to b, in series with its 3.5 nH + 5.37 ohm).",
        "*   S     = {:.4e} V^2/Hz  one-sided output density of one half at 2.44 GHz, 27 C, from ngspice .noise"
        .format(s),
        "*   4kTR  = {:.4e} V^2/Hz  (T = 300.15 K, R = 5.37 ohm); the check allows 2 %".format(four_ktr()),
        "*   sigma = {:.3e} V  = sqrt(S / (2 ts)), ts = {} ps; {} samples a source".format(sigma, ts_ps,
                                                                                        N_SAMPLES),
        "*   seeds: numpy default_rng({}) for nova_kick_p, default_rng({}) for nova_kick_n".format(
            SEEDS["p"], SEEDS["n"]),
        "* Each value is scale * sigma * N(0,1) (4 significant digits), a brace expression in the PWL: ngspice",
        "* takes brace expressions of a subcircuit parameter in PWL values (tests/test_noise.py runs it).",
        "* The PWL is linear between samples, not held in steps: one corner a sample instead of two and no",
        "* sub-ps edges that pin the time step; its density is 2 sigma^2 ts sinc^4(f ts), 0.4 % under S at",
        "* 2.44 GHz (a held step: sinc^2, 0.2 %). It starts at 0 at t = 0 (the operating point sees no kick)",
        "* and is 0 from {} ps on. scale = 1 is the inductor's own thermal density; 0 turns it off.".format(
            (N_SAMPLES + 1) * ts_ps),
        "",
    ]
    body = []
    for side in ("p", "n"):
        v = burst(sigma, SEEDS[side])
        pts = ["0 0"] + ["{}p {{scale*{:.3e}}}".format((k + 1) * ts_ps, x) for k, x in enumerate(v)]
        pts.append("{}p 0".format((N_SAMPLES + 1) * ts_ps))
        body.append("* pins: a (inout) tank node side of the source, b (inout) the inductor's side; "
                    "scale: 1 = the inductor's own thermal density")
        body.append(".subckt nova_kick_{} a b scale=1".format(side))
        body.append("vkick a b dc 0 pwl(")
        for i in range(0, len(pts), 4):
            body.append("+ " + " ".join(pts[i:i + 4]))
        body.append("+ )")
        body.append(".ends nova_kick_{}".format(side))
        body.append("")
    return "\n".join(head + body)


PWL_POINT = re.compile(r"^(\d+)p$")
PWL_VALUE = re.compile(r"^\{scale\*(-?\d\.\d{3}e[-+]\d\d)\}$")


def read_kick(path) -> dict:
    """The bursts of a nova_kick.spice: {'p': (t, v/scale), 'n': (t, v/scale)} as numpy arrays (s, V).
    Raises NoiseError on any line or point it does not recognise, OSError on a missing file."""
    lines = pathlib.Path(path).read_text().splitlines()
    out, cur, pts = {}, None, None
    for ln in lines:
        if not ln.strip() or ln.startswith("*"):
            continue
        m = re.match(r"^\.subckt nova_kick_([pn]) a b scale=1$", ln)
        if m:
            if cur is not None or m.group(1) in out:
                raise NoiseError("unexpected .subckt: " + ln)
            cur, pts = m.group(1), None
        elif ln == "vkick a b dc 0 pwl(" and cur is not None and pts is None:
            pts = []
        elif ln.startswith("+ ") and pts is not None:
            pts.extend(ln[2:].split())
        elif cur is not None and ln == ".ends nova_kick_" + cur:
            if pts is None or not pts or pts[-1] != ")":
                raise NoiseError("burst {} has no closed pwl".format(cur))
            out[cur] = _points(pts[:-1])
            cur = None
        else:
            raise NoiseError("unparsed line: " + ln)
    if cur is not None or sorted(out) != ["n", "p"]:
        raise NoiseError("want the subcircuits nova_kick_p and nova_kick_n, found {}".format(sorted(out)))
    return out


def _points(tokens):
    if len(tokens) % 2:
        raise NoiseError("odd number of pwl tokens")
    t, v = [], []
    for ts, vs in zip(tokens[::2], tokens[1::2]):
        if ts == "0":
            t.append(0.0)
        else:
            m = PWL_POINT.match(ts)
            if not m:
                raise NoiseError("unparsed pwl time: " + ts)
            t.append(int(m.group(1)) * 1e-12)
        if vs == "0":
            v.append(0.0)
        else:
            m = PWL_VALUE.match(vs)
            if not m:
                raise NoiseError("unparsed pwl value: " + vs)
            v.append(float(m.group(1)))
    t = np.array(t)
    if len(t) < 3 or np.any(np.diff(t) <= 0):
        raise NoiseError("pwl times not increasing")
    return t, np.array(v)


def main(argv) -> int:
    check = argv[1:] == ["--check"]
    if argv[1:] and not check:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        s = noise_density()
    except NoiseError as e:
        print("FAIL: .noise run: {}".format(e), file=sys.stderr)
        return 1
    ref = four_ktr()
    dev = s / ref - 1
    sigma = sig4(sample_sigma(s, TS))
    print("S (.noise, one tank half, 2.44 GHz, 27 C) = {:.4e} V^2/Hz; 4kTR = {:.4e}; deviation {:+.3%}".format(
        s, ref, dev))
    print("sigma(ts = 10 ps) = {:.3e} V".format(sigma))
    print("trrandom for the start-up bench: tn_sig={:.3e} tn_ts=10p".format(sigma))
    if abs(dev) > TOL:
        print("FAIL: S misses 4kTR by more than {:.0%}".format(TOL), file=sys.stderr)
        return 1
    text = kick_text(s, sigma)
    if check:
        try:
            old = KICK.read_text()
        except OSError as e:
            print("FAIL: {}".format(e), file=sys.stderr)
            return 1
        if old != text:
            a, b = old.splitlines(), text.splitlines()
            first = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
            print("FAIL: {} differs from what tools/noise.py writes (first at line {})".format(
                KICK.relative_to(ROOT), first + 1), file=sys.stderr)
            return 1
        print("PASS: .noise within {:.0%} of 4kTR; {} matches the generator".format(TOL, KICK.relative_to(ROOT)))
        return 0
    KICK.write_text(text)
    print("wrote {}".format(KICK.relative_to(ROOT)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
