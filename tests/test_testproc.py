"""Tests of tools/testproc.py, the production test procedure (design review R10, R22).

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

import numpy as np
import pytest

import testproc

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTPROC = os.path.join(ROOT, "tools", "testproc.py")
CASES = os.path.join(ROOT, "tests", "cases", "testproc")


def run(case=None, env_dir=None, extra=()):
    """Run testproc on a case folder (by --dir, or by $SIGNOFF_DIR when env_dir is given)."""
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    args = [sys.executable, TESTPROC, *extra]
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


def test_the_differential_macro_reads_its_mixed_mode_parameters():
    proc, fig = run("diff_clean", extra=["--diff"])
    assert proc.returncode == 0, proc.stderr
    assert "s21_db" not in fig
    assert fig["sdd21_db"] == pytest.approx(14.18964, abs=1e-4)
    assert fig["testmode_gain_db"] == pytest.approx(13.97940, abs=1e-4)
    assert fig["gain_error_db"] == pytest.approx(14.18964 - 13.97940, abs=2e-4)
    assert fig["match_term_db"] == pytest.approx(0.17242, abs=1e-4)


def test_the_differential_macro_refuses_the_single_macros_file():
    proc, fig = run("diff_single_names", extra=["--diff"])
    assert proc.returncode == 2
    assert fig == {}
    assert "missing reading: sdd21_re" in proc.stderr and "missing reading: sdd21_im" in proc.stderr


def test_the_single_macro_refuses_the_differential_file():
    proc, fig = run("diff_clean")
    assert proc.returncode == 2
    assert fig == {}
    assert "missing reading: s21_re" in proc.stderr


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
    expect_error("garbled", 2, "testmode_readings.txt:5: not a 'name = number' line")


def test_reads_signoff_dir_as_post_script():
    proc, fig = run(env_dir="clean")
    assert proc.returncode == 0, proc.stderr
    assert fig["testmode_gain_db"] == pytest.approx(13.97940, abs=1e-4)


def test_no_input_folder_is_an_error():
    proc, fig = run()
    assert proc.returncode == 2
    assert fig == {}
    assert "no input folder" in proc.stderr


# ---- drift, the detector's range, the floors, bad input (review R22) ------------------------------

def test_linear_drift_is_corrected():
    proc, fig = run("drift_linear")
    assert proc.returncode == 0, proc.stderr
    assert fig["testmode_gain_db"] == pytest.approx(13.97940, abs=1e-4)
    assert fig["step_in_up_uv"] == pytest.approx(200, abs=1e-6)
    assert fig["step_in_lo_uv"] == pytest.approx(50, abs=1e-6)
    assert fig["step_out_up_uv"] == pytest.approx(5000, abs=1e-6)
    assert fig["drift_in_uv"] == pytest.approx(1.5, abs=1e-6)
    assert fig["drift_out_uv"] == pytest.approx(30, abs=1e-6)
    assert fig["law_in_db"] == pytest.approx(10 * math.log10(4), abs=1e-4)


def test_drift_beyond_its_bound_is_refused():
    err = expect_error("drift_large", 1, "drift: input tap", "20.000 uV", "1 % of the upper step")
    assert "output tap" not in err


def test_step_exactly_at_its_floor_is_accepted():
    proc, fig = run("floor_exact")
    assert proc.returncode == 0, proc.stderr
    assert fig["step_in_lo_uv"] == pytest.approx(25, abs=1e-6)
    assert fig["smallest_step_uv"] == pytest.approx(25, abs=1e-6)
    assert fig["testmode_gain_db"] == pytest.approx(13.97940, abs=1e-4)


def test_a_tap_read_in_mv_is_beyond_the_detectors_range():
    err = expect_error("range_mv", 1, "step beyond the detector's range: input tap, lower level",
                       "step beyond the detector's range: input tap, upper level")
    assert "output tap" not in err


@pytest.mark.parametrize("case,code,reasons", [
    ("utf16", 2, ["UTF-16"]),
    ("cp1252", 2, ["not UTF-8", "cp1252"]),
    ("nan_reading", 2, ["in_up = 'nan'", "is not a finite number"]),
    ("inf_reading", 2, ["out_lo = '-inf'", "is not a finite number"]),
    ("bool_reading", 2, ["in_lo = 'true'", "is not a number"]),
    ("big_reading", 1, ["out of range: out_up = 6.9"]),
    ("six_readings", 2, ["missing reading: in_off2", "missing reading: out_off2"]),
    ("s21_nan", 2, ["s21_re", "is not a finite number"]),
])
def test_bad_input_is_refused_with_its_reason(case, code, reasons):
    err = expect_error(case, code, *reasons)
    assert "Traceback" not in err


def test_every_case_folder_is_tested():
    """Each folder under tests/cases/testproc/ is named in this file (a case is never left unrun)."""
    with open(__file__) as fh:
        text = fh.read()
    for name in os.listdir(CASES):
        if os.path.isdir(os.path.join(CASES, name)):
            assert f'"{name}"' in text, name


# ---- the reading's noise model (testproc --noise) -------------------------------------------------

def window_means(f, phase, wins, shift=0.0):
    """Each window's mean of cos(2 pi f t + phase), worked out in closed form."""
    w = 2 * math.pi * f
    return [(math.sin(w * (b + shift) + phase) - math.sin(w * (a + shift) + phase)) / (w * (b - a))
            for a, b in wins]


@pytest.mark.parametrize("level", ["lo", "up"])
@pytest.mark.parametrize("repeats", [1, 3])
def test_step_transfer_is_the_readings_own(level, repeats):
    """|H(f)|^2 against the step read off a tone in the time domain: the mean square of the step over
    the tone's phase is |H|^2 / 2. A swapped weight, a window out of place or a wrong kernel fails."""
    wins, period = testproc.windows()
    weights = testproc.STEP_WEIGHTS[level]
    for f in (0.37e6, 1.9e6, 7.3e6, 41e6):
        squares = []
        for phase in np.linspace(0, 2 * math.pi, 48, endpoint=False):
            step = 0.0
            for k in range(repeats):
                means = window_means(f, phase, wins, k * period)
                step += sum(w * m for w, m in zip(weights, means)) / repeats
            squares.append(step * step)
        want = 2 * float(np.mean(squares))
        got = float(testproc.step_transfer(np.array([f]), level, repeats)[0])
        assert got == pytest.approx(want, rel=1e-6, abs=1e-12)


@pytest.mark.parametrize("repeats", [1, 2, 5])
def test_a_white_density_gives_the_closed_form(repeats):
    """White noise of one-sided density e^2 averaged over T has variance e^2 / (2 T); the averaged upper
    step weighs its windows 1/N (upper), -1/(3N) and -2/(3N) (first and last off), -1/N (the others)."""
    e = 20e-9
    f = np.array([10.0, 1e6, 3e9])
    span = testproc.WINDOW / testproc.F0
    n = repeats
    weights2 = (2 * n - 1 + 5 / 9) / n ** 2
    want = e * math.sqrt(weights2 / (2 * span))
    for level in ("lo", "up"):
        got = testproc.reading_noise(f, np.full(3, e), level, repeats)
        assert got == pytest.approx(want, rel=5e-3)


def test_noise_option_prints_the_readings_noise():
    proc, fig = run("noise_white", extra=["--noise"])
    assert proc.returncode == 0, proc.stderr
    span = testproc.WINDOW / testproc.F0
    n = testproc.REPEATS
    rms = math.sqrt((2 * n - 1 + 5 / 9) / n ** 2 / (2 * span))
    assert fig["noise_in_up_uv"] == pytest.approx(20e-9 * rms * 1e6, rel=5e-3)
    assert fig["noise_in_lo_uv"] == pytest.approx(20e-9 * rms * 1e6, rel=5e-3)
    assert fig["noise_out_up_uv"] == pytest.approx(40e-9 * rms * 1e6, rel=5e-3)
    # the case's steps: 200 uV (input tap) and 5 mV (output tap), upper level
    assert fig["noise_in_up_pct"] == pytest.approx(100 * 20e-9 * rms / 200e-6, rel=5e-3)
    want = 10 / math.log(10) * math.hypot(20e-9 * rms / 200e-6, 40e-9 * rms / 5e-3)
    assert fig["gain_rms_db"] == pytest.approx(want, rel=5e-3)
    assert fig["testmode_gain_db"] == pytest.approx(13.97940, abs=1e-4)


@pytest.mark.parametrize("case,reason", [
    ("noise_garbled", "testmode_noise_out.txt:2: not two numbers"),
    ("noise_falling", "the frequencies must be positive and rise"),
    ("clean", "cannot read"),
])
def test_noise_option_refuses_an_unreadable_density(case, reason):
    proc, fig = run(case, extra=["--noise"])
    assert proc.returncode == 2, (proc.returncode, proc.stderr)
    assert fig == {}
    assert reason in proc.stderr
    assert "Traceback" not in proc.stderr


# ---- the rules against the reading's noise ------------------------------------------------------

@pytest.mark.parametrize("case,reason,gain", [
    ("law_noisy", "outside the square law: input tap", 12.83996),
    ("drift_noisy", "drift: input tap", 13.97940),
])
def test_the_noise_allowance_follows_the_repeats(case, reason, gain):
    """A law or drift outside the bound of the tester's 1024 repeats is refused; read as 2 repeats, whose
    noise is 23 times larger, the same readings lie inside the bound widened by 4 times that noise."""
    err = expect_error(case, 1, reason)
    assert "output tap" not in err
    proc, fig = run(case, extra=["--repeats", "2"])
    assert proc.returncode == 0, proc.stderr
    assert fig["testmode_gain_db"] == pytest.approx(gain, abs=1e-4)


def test_no_repeats_is_refused():
    proc, fig = run("clean", extra=["--repeats", "0"])
    assert proc.returncode == 2
    assert fig == {}
    assert "at least one repeat" in proc.stderr

