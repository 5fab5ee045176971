"""tools/tempsweep.py on written run folders: each temperature's figures land on its own line in order, a
temperature whose run left no log fails, and a run that printed no gain is written 'nan' and fails."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "tempsweep.py"
TEMPS = [-40, 0, 27, 60, 85, 105]


def _runs(tmp_path, skip=None, no_gain=None):
    for k, t in enumerate(TEMPS):
        if t == skip:
            continue
        d = tmp_path / "spec" / "model" / f"tt_temp_{float(t)}"
        d.mkdir(parents=True)
        lines = [f"transistor_s11_db = {-20 - k}", f"model_gain_db = {24 + k}", f"i_run_ma = {1.5 + 0.1 * k}",
                 f"swing_v = {0.6 - 0.01 * k}"]
        if t != no_gain:
            lines.append(f"transistor_gain_db = {23 + k}")      # unequal, rising with the index
        (d / "command.log").write_text("model: a note line\n" + "\n".join(lines) + "\n")


def _run(tmp_path):
    out = tmp_path / "out.txt"
    r = subprocess.run([sys.executable, str(TOOL), str(tmp_path), "tt", str(out)], capture_output=True,
                       text=True, timeout=60)
    return r, out


def test_rows_in_temperature_order(tmp_path):
    _runs(tmp_path)
    r, out = _run(tmp_path)
    assert r.returncode == 0, r.stderr
    rows = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
    assert [float(x[0]) for x in rows] == TEMPS
    assert [float(x[1]) for x in rows] == [23 + k for k in range(6)]
    assert [float(x[3]) for x in rows] == [24 + k for k in range(6)]


def test_missing_run_fails(tmp_path):
    _runs(tmp_path, skip=60)
    r, _ = _run(tmp_path)
    assert r.returncode != 0
    assert "no run log" in r.stderr


def test_run_with_no_gain_fails(tmp_path):
    _runs(tmp_path, no_gain=105)
    r, out = _run(tmp_path)
    assert r.returncode != 0
    assert out.read_text().splitlines()[-1].split()[1] == "nan"
