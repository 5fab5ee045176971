"""meas.cli.run_post: figures on stdout as 'name = value', any failure to exit status 1."""

import math

import pytest

from meas import NoTone, run_post


def test_prints_figures(capsys):
    run_post(lambda: {"gain_db": 26.25, "s11_db": -11.5})
    out = capsys.readouterr().out.splitlines()
    assert out == ["gain_db = 26.25", "s11_db = -11.5"]


@pytest.mark.parametrize("main", [
    lambda: (_ for _ in ()).throw(NoTone("no IF tone")),
    lambda: {"gain_db": math.nan},
    lambda: {"gain_db": None},
    lambda: None,
    lambda: {},
    lambda: {"ok": 1.0, "bad": math.inf},
])
def test_failure_exits_1(capsys, main):
    with pytest.raises(SystemExit) as exc:
        run_post(main)
    assert exc.value.code == 1
    cap = capsys.readouterr()
    assert cap.err.startswith("error: ") and cap.out == ""


POST = """
import sys
from meas import read_raw, run_post, tone

def main():
    raw = read_raw(sys.argv[1])
    t, x = raw["time"], raw["v(out)"]
    sel = t > 20e-9
    return {"if_mv": 1e3 * tone(t[sel], x[sel], 10.3e6, 3e6).amp}

run_post(main)
"""


def test_post_script_exit_status(cases, tmp_path):
    """A bench's post script: figures and status 0 on the ngspice file, status 1 and
    nothing on stdout for a truncated copy."""
    import pathlib
    import subprocess
    import sys
    root = pathlib.Path(__file__).resolve().parents[1]
    script = tmp_path / "post.py"
    script.write_text(POST)
    env = {"PYTHONPATH": str(root), "PATH": "/usr/bin:/bin"}
    ok = subprocess.run([sys.executable, str(script), str(cases / "tones.raw")],
                        capture_output=True, text=True, env=env)
    assert ok.returncode == 0, ok.stderr
    name, value = ok.stdout.strip().split(" = ")
    assert name == "if_mv" and abs(float(value) - 9.979) < 0.01
    cut = tmp_path / "cut.raw"
    cut.write_bytes((cases / "tones.raw").read_bytes()[:-5000])
    bad = subprocess.run([sys.executable, str(script), str(cut)],
                         capture_output=True, text=True, env=env)
    assert bad.returncode == 1 and bad.stdout == ""
    assert bad.stderr.startswith("error: RawError") and "truncated" in bad.stderr
