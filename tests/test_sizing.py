"""The first-cut sizing reads the finger-width gm/ID tables: tools/sizing.py prints one row a device
(the table's fingers and width beside the drawn finger width x fingers), exits 0 when every drawn width
is within 25 % of the table's, and exits 1 and marks the row when one is not."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
MSF = '"pfet_01v8", 0.35, 10, 0.25e-3, 0.9, 10, (10, 8),'


def _run(path):
    return subprocess.run([sys.executable, str(path)], capture_output=True, text=True, timeout=60)


def _variant(tmp_path, old, new):
    src = (ROOT / "tools" / "sizing.py").read_text()
    bad = src.replace(old, new)
    assert bad != src, f"{old!r} not in tools/sizing.py"
    (tmp_path / "sizing.py").write_text(bad.replace(
        'os.path.join(os.path.dirname(os.path.abspath(__file__)), "gmid")', repr(str(ROOT / "tools" / "gmid"))))
    return _run(tmp_path / "sizing.py")


def _row(stdout, name):
    rows = [line for line in stdout.splitlines() if line.startswith(name)]
    assert len(rows) == 1, stdout
    return rows[0]


def test_sizing_reads_finger_tables():
    r = _run(ROOT / "tools" / "sizing.py")
    assert r.returncode in (0, 1) and not r.stderr, r.stdout + r.stderr
    rows = [line for line in r.stdout.splitlines()[1:] if line.strip()]
    assert len(rows) == 5, r.stdout
    assert "nova_gm" in r.stdout and "nova_quad" in r.stdout and "nova_bias" in r.stdout
    assert "10 x 8 = 80" in _row(r.stdout, "Msf"), r.stdout       # drawn finger width x fingers


def test_drawn_sizes_match_tables():
    r = _run(ROOT / "tools" / "sizing.py")
    assert r.returncode == 0, r.stdout + r.stderr


def test_sizing_flags_a_wrong_width(tmp_path):
    r = _variant(tmp_path, MSF, MSF.replace("(10, 8)", "(10, 16)"))
    assert r.returncode == 1, r.stdout + r.stderr
    assert "off by more than 25 %" in _row(r.stdout, "Msf"), r.stdout


def test_sizing_marks_a_finger_width_without_table(tmp_path):
    r = _variant(tmp_path, MSF, MSF.replace("(10, 8)", "(7, 11)"))
    assert "no table at 7 um fingers" in _row(r.stdout, "Msf"), r.stdout
