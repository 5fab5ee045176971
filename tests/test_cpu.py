"""tools/cpu.py on run folders written here: the simulated transient of each bench from the raw files its
decks name, and every way it cannot be counted failing (a missing raw file, a deck with a tran and no
raw file, a truncated raw file, a run folder with no deck)."""
import pathlib
import subprocess
import sys

import numpy as np

from rawfile import raw_bytes

ROOT = pathlib.Path(__file__).resolve().parents[1]
CPU = ROOT / "tools" / "cpu.py"


def _tran(stop, n=400):
    t = np.linspace(0.0, stop, n)
    return raw_bytes(t, {"v(xdut.tp)": np.sin(t * 1e9), "v(xdut.tn)": -np.sin(t * 1e9)})


def _deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)


def _folder(tmp_path):
    """startup at tt: a deck whose raw holds runs of 1.0 us and 0.2 us (1.2 us); conv at tt: a curve deck
    with two 40 ns plots and a confirmation deck of 300 ns (0.38 us); an AC-only deck (0 us)."""
    run = tmp_path / "out"
    s = run / "spec" / "startup" / "tt"
    _deck(s, "* startup\n.control\ntran 10p 3.04u 0 10p\nwrite startup.raw v(a)\nset appendwrite\n"
             "setplot tran1\nwrite startup.raw v(a)\n.endc\n")
    (s / "startup.raw").write_bytes(_tran(1.0e-6) + _tran(0.2e-6))
    c = run / "spec" / "conv" / "tt"
    c.mkdir(parents=True)
    (c / "curve.sp").write_text(".control\nsave v(a)\ntran 5p 40n 0 5p\nwrite curve.raw\nset appendwrite\n"
                                "tran 5p 40n 0 5p\nwrite curve.raw\n.endc\n")
    (c / "curve.raw").write_bytes(_tran(40e-9) + _tran(40e-9))
    (c / "lo_lo0.sp").write_text(".control\ntran 5p 300n 0 5p\nwrite lo_lo0.raw\n.endc\n")
    (c / "lo_lo0.raw").write_bytes(_tran(300e-9))
    m = run / "spec" / "margin" / "ss_hot"
    _deck(m, ".control\nop\nac lin 11 1g 2g\nwrite margin.raw v(a)\n.endc\n")
    ac = raw_bytes(np.linspace(1e9, 2e9, 11), {"v(a)": np.ones(11)}).replace(
        b"Plotname: Transient Analysis", b"Plotname: AC Analysis").replace(b"\t0\ttime\ttime", b"\t0\tfrequency\tfrequency")
    (m / "margin.raw").write_bytes(ac)
    return run


def _cpu(run):
    return subprocess.run([sys.executable, str(CPU), str(run)], capture_output=True, text=True, timeout=60)


def _us(out):
    """bench -> its tran us column."""
    rows = {}
    for line in out.splitlines():
        f = line.split()
        if len(f) >= 3 and f[0] not in ("bench",) and not line.startswith("/"):
            rows[f[0]] = f[-1] if f[0] != "total" else f[2]
    return rows


def test_counts_known_spans(tmp_path):
    r = _cpu(_folder(tmp_path))
    assert r.returncode == 0, r.stderr
    us = _us(r.stdout)
    assert abs(float(us["startup"]) - 1.20) < 1e-9
    assert abs(float(us["conv"]) - 0.38) < 1e-9
    assert float(us["margin"]) == 0.0
    assert abs(float(us["total"]) - 1.58) < 1e-9


def test_missing_raw_fails(tmp_path):
    run = _folder(tmp_path)
    (run / "spec" / "conv" / "tt" / "lo_lo0.raw").unlink()
    r = _cpu(run)
    assert r.returncode == 1
    assert "lo_lo0.raw is missing" in r.stderr
    assert _us(r.stdout)["conv"] == "error"


def test_tran_without_raw_fails(tmp_path):
    run = _folder(tmp_path)
    (run / "spec" / "conv" / "tt" / "conv_mid.sp").write_text(".control\ntran 5p 550n 0 5p\n.endc\n")
    r = _cpu(run)
    assert r.returncode == 1
    assert "runs a tran but writes no raw file" in r.stderr


def test_truncated_raw_fails(tmp_path):
    run = _folder(tmp_path)
    raw = run / "spec" / "startup" / "tt" / "startup.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    r = _cpu(run)
    assert r.returncode == 1
    assert "truncated" in r.stderr


def test_folder_without_deck_fails(tmp_path):
    run = _folder(tmp_path)
    (run / "spec" / "loft" / "tt_s0").mkdir(parents=True)
    r = _cpu(run)
    assert r.returncode == 1
    assert "no deck" in r.stderr


def test_no_spec_folder_fails(tmp_path):
    r = _cpu(tmp_path)
    assert r.returncode == 1
    assert "no spec folder" in r.stderr


def _nested(tmp_path, name="inner"):
    """The table that tools/cpu.py prints for a run folder of its own (a command fault's log holds it)."""
    return _cpu(_folder(tmp_path / name)).stdout


def _fault(run, name, log, text):
    """A fault folder faults/NAME with no deck and one log file in it."""
    f = run / "faults" / name
    f.mkdir(parents=True)
    (f / log).write_text(text)


def test_command_fault_read_from_its_log(tmp_path):
    """A command fault (no deck: its copy is removed) and signoff's clean run of the command: both read
    from the table of tools/cpu.py in their logs (1.58 us each)."""
    run = _folder(tmp_path)
    _fault(run, "f2_model", "command.log", "model gain 7.7 dB\n# its cost (tools/cpu.py):\n" + _nested(tmp_path))
    (run / "faults" / "clean-0123abcd.log").write_text(_nested(tmp_path, "inner2"))
    r = _cpu(run)
    assert r.returncode == 0, r.stderr
    rows = [ln for ln in r.stdout.splitlines() if ln.strip().startswith("fault ")]
    assert len(rows) == 2 and all(" 1.58 " in ln for ln in rows), r.stdout
    assert abs(float(_us(r.stdout)["total"]) - 4.74) < 1e-9


def test_command_fault_without_table_fails(tmp_path):
    run = _folder(tmp_path)
    _fault(run, "f2_model", "command.log", "model gain 7.7 dB\n")
    r = _cpu(run)
    assert r.returncode == 1
    assert "no table of tools/cpu.py" in r.stderr


def test_command_fault_with_incomplete_table_fails(tmp_path):
    inner = _folder(tmp_path / "inner")
    (inner / "spec" / "conv" / "tt" / "lo_lo0.raw").unlink()
    run = _folder(tmp_path)
    (run / "faults").mkdir()
    (run / "faults" / "clean-0123abcd.log").write_text(_cpu(inner).stdout)
    r = _cpu(run)
    assert r.returncode == 1
    assert "incomplete" in r.stderr


def test_layout_fault_counts_no_transient(tmp_path):
    """A fault that reruns LVS alone (F3) has no deck: 0 us, and its line says why."""
    run = _folder(tmp_path)
    _fault(run, "f3", "run.log.cmd", "cd /var/tmp/x && signoff run signoff/core.toml --only =lvs --out y\n")
    r = _cpu(run)
    assert r.returncode == 0, r.stderr
    assert "no simulation: signoff run --only lvs" in r.stdout


def test_fault_with_spec_only_and_no_deck_fails(tmp_path):
    run = _folder(tmp_path)
    _fault(run, "f9", "run.log.cmd", "signoff run signoff/nova.toml --only =spec --out y\n")
    r = _cpu(run)
    assert r.returncode == 1
    assert "no deck" in r.stderr
