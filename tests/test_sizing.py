"""The first-cut sizing still reads the gm/ID tables: tools/sizing.py exits 0 when every drawn width is
within 25 % of the table's, and prints one row a device."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_sizing_reads_tables():
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "sizing.py")], capture_output=True,
                       text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    rows = [line for line in r.stdout.splitlines()[1:] if line.strip()]
    assert len(rows) == 6
    assert "nova_gm" in r.stdout and "nova_quad" in r.stdout and "nova_bias" in r.stdout


def test_sizing_flags_a_wrong_width(tmp_path):
    src = (ROOT / "tools" / "sizing.py").read_text()
    bad = src.replace('"nfet_01v8", 0.15, 15, 1.0e-3, 0.3, 200,', '"nfet_01v8", 0.15, 15, 1.0e-3, 0.3, 400,')
    assert bad != src
    (tmp_path / "sizing.py").write_text(bad.replace(
        'os.path.join(os.path.dirname(os.path.abspath(__file__)), "gmid")', repr(str(ROOT / "tools" / "gmid"))))
    r = subprocess.run([sys.executable, str(tmp_path / "sizing.py")], capture_output=True, text=True,
                       timeout=60)
    assert r.returncode == 1
    assert "off by more than 25 %" in r.stdout
