"""Tests of tools/testproc.py, the production test procedure (design review R10).

Each case is a folder under tests/cases/testproc/ (see its README.md), written by hand; the expected figures
are worked out in the case files' comments. The procedure runs as a subprocess, as the testmode bench's post
script does: a case that must fail is checked for its non-zero exit, for the reason on stderr and for no
figure on stdout.
"""
import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTPROC = os.path.join(ROOT, "tools", "testproc.py")
CASES = os.path.join(ROOT, "tests", "cases", "testproc")


def run(case=None, env_dir=None):
    """Run testproc on a case folder (by --dir, or by $SIGNOFF_DIR when env_dir is given)."""
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    args = [sys.executable, TESTPROC]
    if case is not None:
        args += ["--dir", os.path.join(CASES, case)]
    if env_dir is not None:
        env["SIGNOFF_DIR"] = os.path.join(CASES, env_dir)
    proc = subprocess.run(args, capture_output=True, text=True, env=env, cwd=ROOT)
    figures = {}
    for line in proc.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        assert m, f"stdout line is not 'name = number': {line!r}"
        figures[m.group(1)] = float(m.group(2))
    return proc, figures


def test_clean_square_law_gives_the_gain():
    proc, fig = run("clean")
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr == ""
    # 10 log10(5.0 mV / 200 uV) = 10 log10(25)
    assert fig["testmode_gain_db"] == pytest.approx(13.97940, abs=1e-4)
    # |-3.2 + 4.0j| = sqrt(26.24)
    assert fig["s21_db"] == pytest.approx(14.18964, abs=1e-4)
    assert fig["gain_error_db"] == pytest.approx(14.18964 - 13.97940, abs=2e-4)
    assert fig["law_in_db"] == pytest.approx(10 * math.log10(4), abs=1e-4)
    assert fig["law_out_db"] == pytest.approx(10 * math.log10(4), abs=1e-4)
    assert fig["step_in_up_uv"] == pytest.approx(200, abs=1e-6)
    assert fig["smallest_step_uv"] == pytest.approx(50, abs=1e-6)
    # |1.02 - 0.01j| = 1.020049
    assert fig["match_term_db"] == pytest.approx(0.17242, abs=1e-4)


def test_laws_inside_their_tolerances_pass():
    proc, fig = run("law_edge")
    assert proc.returncode == 0, proc.stderr
    # 10 log10(4.9125 mV / 220 uV) = 10 log10(22.32955)
    assert fig["testmode_gain_db"] == pytest.approx(13.48877, abs=1e-4)
    assert fig["law_out_db"] - 10 * math.log10(4) == pytest.approx(10 * math.log10(3.93 / 4), abs=1e-4)
    assert fig["law_in_db"] - 10 * math.log10(4) == pytest.approx(10 * math.log10(4.4 / 4), abs=1e-4)


def expect_error(case, code, *reasons):
    proc, fig = run(case)
    assert proc.returncode == code, (proc.returncode, proc.stderr)
    assert fig == {}, f"figures printed on an error: {fig}"
    for reason in reasons:
        assert reason in proc.stderr, f"{reason!r} not in stderr: {proc.stderr!r}"
    return proc.stderr


def test_compressed_law_is_an_error():
    err = expect_error("compressed", 1, "outside the square law: output tap", "3.6000", "5.563 dB")
    assert "input tap" not in err


def test_negative_step_is_an_error():
    err = expect_error("negative", 1, "negative step: input tap, lower level", "-10.000 uV")
    assert "output tap" not in err


def test_too_small_steps_are_errors():
    err = expect_error("small", 1, "step under its floor: input tap, lower level: 20.000 uV, floor 25 uV",
                       "step under its floor: input tap, upper level: 80.000 uV, floor 100 uV")
    assert "square law" not in err


def test_missing_reading_is_an_error():
    expect_error("missing", 2, "missing reading: out_up")


def test_garbled_line_is_an_error():
    expect_error("garbled", 2, "testmode_readings.txt:4: not a 'name = number' line")


def test_reads_signoff_dir_as_post_script():
    proc, fig = run(env_dir="clean")
    assert proc.returncode == 0, proc.stderr
    assert fig["testmode_gain_db"] == pytest.approx(13.97940, abs=1e-4)


def test_no_input_folder_is_an_error():
    proc, fig = run()
    assert proc.returncode == 2
    assert fig == {}
    assert "no input folder" in proc.stderr
