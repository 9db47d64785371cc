"""tools/compression.py, the compression record's reduction, on the cases in tests/cases/compression/."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "compression")


def run(case, tmp_path):
    out = tmp_path / "compression.csv"
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "compression.py"),
                           os.path.join(CASES, case), "--csv", str(out)], capture_output=True, text=True)
    return proc, out


def test_the_1_db_point_is_interpolated_between_the_levels_around_it(tmp_path):
    proc, out = run("good", tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert "p1db_in_dbm = -7.500" in proc.stdout
    assert out.read_text().splitlines()[0] == "pin_dbm,pout_dbm,gain_db"


def test_a_sweep_short_of_compression_is_refused(tmp_path):
    proc, out = run("flat", tmp_path)
    assert proc.returncode == 1
    assert "short of 1 dB" in proc.stderr
    assert not out.exists()


def test_a_reading_that_is_not_a_number_is_refused(tmp_path):
    proc, out = run("nan", tmp_path)
    assert proc.returncode == 1
    assert "not finite" in proc.stderr and "Traceback" not in proc.stderr
    assert not out.exists()
