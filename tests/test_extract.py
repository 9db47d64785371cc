"""Tests of tools/extract.py on the Touchstone cases in tests/cases/extract/: the synthetic pi
files are written by make_cases.py beside them (numpy, not scikit-rf); the garbled_* files were
made by hand (each says in its first line what was changed), as were the bad_* files (review R22:
non-finite data, unreadable encodings, a zero reference, two option lines, a negative frequency).

The pi network: series R = 5 ohm + L = 5 nH, shunt C1 = 100 fF at port 1 and C2 = 50 fF at port 2.
By hand, at f0 = 2.44 GHz: w0 = 2 pi 2.44e9 = 1.533097e10 rad/s, X = w0 L = 76.65486 ohm,
R^2 + X^2 = 5900.968 ohm^2.
  L: -1/Y12 = R + j w L at every frequency, so Im(-1/Y12)/w = 5 nH exactly (0.5 to 1 GHz and f0).
  Q (port 2 shorted): Y11 = (R - j X)/(R^2 + X^2) + j w C1, so
     Q = -Im(Y11)/Re(Y11) = (X - w C1 (R^2 + X^2)) / R
  port 1 at C1: w0 C1 (R^2 + X^2) = 1.533097e-3 x 5900.968 = 9.046757;  Q = 67.60810/5 = 13.52162
  port 1 at C2 (swapped): w0 C2 (R^2 + X^2) = 4.523379;                Q = 72.13148/5 = 14.42630
  SRF (Im Y11 = 0): w^2 = 1/(L C) - R^2/L^2
     C1: 2e21 - 1e18 = 1.999e21, w = 4.471018e10, f = 7.115846 GHz
     C2: 4e21 - 1e18, f = 10.0646 GHz, beyond the 10 GHz sweep: no srf printed
"""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, parse_figures, run_tool

import extract

CASE_DIR = os.path.join(CASES, "extract")
SCRIPT = os.path.join(ROOT, "tools", "extract.py")

L_NH = 5.0
Q_PORT_C1 = 13.52162
Q_PORT_C2 = 14.42630
SRF_C1_GHZ = 7.115846


def case(name):
    return os.path.join(CASE_DIR, name)


def run(*args, env=None):
    return run_tool("extract.py", *args, env=env)


parse = parse_figures


def test_case_files_are_what_the_generator_writes(tmp_path):
    proc = subprocess.run([sys.executable, case("make_cases.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    written = sorted(os.listdir(tmp_path))
    assert written == ["pi.s2p", "pi_from3g.s2p", "pi_lossless.s2p", "pi_ma_ghz.s2p",
                       "pi_swapped.s2p", "pi_to5g.s2p", "pi_y.s2p", "pi_z.s2p"]
    for name in written:
        assert_same_touchstone(tmp_path / name, case(name))


# The generator's last printed digit follows the BLAS kernel that numpy picks on the machine, so the
# numbers are compared to 1e-9 of their size (1e-15 absolute for a zero); text lines must be equal.
REL_TOL = 1e-9
ABS_TOL = 1e-15


def assert_same_touchstone(got_path, want_path):
    with open(got_path) as fh:
        got = fh.read().splitlines()
    with open(want_path) as fh:
        want = fh.read().splitlines()
    name = os.path.basename(want_path)
    assert len(got) == len(want), name
    for number, (a, b) in enumerate(zip(got, want), 1):
        if b.startswith(("!", "#")) or not b.strip():
            assert a == b, f"{name}, line {number}"
            continue
        x, y = a.split(), b.split()
        assert len(x) == len(y), f"{name}, line {number}"
        for u, v in zip(x, y):
            assert float(u) == pytest.approx(float(v), rel=REL_TOL, abs=ABS_TOL), f"{name}, line {number}"


def test_touchstone_comparison_catches_a_changed_number(tmp_path):
    bad = tmp_path / "pi.s2p"
    with open(case("pi.s2p")) as fh:
        lines = fh.read().splitlines()
    row = lines[3].split()
    row[1] = repr(float(row[1]) * (1 + 1e-6))
    lines[3] = " ".join(row)
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(AssertionError):
        assert_same_touchstone(bad, case("pi.s2p"))


def test_pi_network_returns_its_own_l_q_and_srf():
    proc = run(case("pi.s2p"))
    assert proc.returncode == 0, proc.stderr
    got = parse(proc.stdout)
    assert set(got) == {"l_nh", "l_f0_nh", "q", "srf_ghz"}
    assert got["l_nh"] == pytest.approx(L_NH, rel=1e-6)
    assert got["l_f0_nh"] == pytest.approx(L_NH, rel=1e-6)
    assert got["q"] == pytest.approx(Q_PORT_C1, rel=1e-5)
    # 10 MHz steps around the resonance, interpolated linearly
    assert got["srf_ghz"] == pytest.approx(SRF_C1_GHZ, rel=1e-4)


def test_swapped_ports_give_the_same_l():
    a = parse(run(case("pi.s2p")).stdout)
    proc = run(case("pi_swapped.s2p"))
    assert proc.returncode == 0, proc.stderr
    b = parse(proc.stdout)
    assert b["l_nh"] == pytest.approx(a["l_nh"], rel=1e-9)
    assert b["l_f0_nh"] == pytest.approx(a["l_f0_nh"], rel=1e-9)
    # Q is seen from port 1, now the C2 side: the hand value for that side
    assert b["q"] == pytest.approx(Q_PORT_C2, rel=1e-5)
    assert "srf_ghz" not in b


def test_ma_ghz_format_reads_the_same():
    a = parse(run(case("pi.s2p")).stdout)
    proc = run(case("pi_ma_ghz.s2p"), "--name", "lg")
    assert proc.returncode == 0, proc.stderr
    b = parse(proc.stdout)
    assert set(b) == {"lg_" + k for k in a}
    for k, v in a.items():
        assert b["lg_" + k] == pytest.approx(v, rel=1e-8)


@pytest.mark.parametrize("name", ["garbled_token.s2p", "garbled_short_row.s2p",
                                  "garbled_truncated.s2p", "garbled_shifted.s2p",
                                  "garbled_prose.s2p"])
def test_garbled_file_fails_with_a_clear_message(name):
    proc = run(case(name))
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert "not a readable Touchstone file" in proc.stderr and name in proc.stderr


def test_empty_and_missing_files_fail(tmp_path):
    empty = tmp_path / "empty.s2p"
    empty.write_text("")
    proc = run(str(empty))
    assert proc.returncode != 0 and proc.stdout == ""
    assert "empty.s2p" in proc.stderr and "not a readable Touchstone file" in proc.stderr
    proc = run(str(tmp_path / "none.s2p"))
    assert proc.returncode != 0 and "no such file" in proc.stderr


def test_one_port_file_fails(tmp_path):
    p = tmp_path / "one.s1p"
    p.write_text("# GHz S RI R 50\n0.5 0.1 0.2\n1.0 0.1 0.3\n2.5 0.1 0.4\n")
    proc = run(str(p))
    assert proc.returncode != 0 and "2-port file is needed" in proc.stderr


def test_sweep_without_the_low_band_fails():
    proc = run(case("pi_from3g.s2p"))
    assert proc.returncode != 0 and proc.stdout == ""
    assert "no point from 0.5 to 1 GHz" in proc.stderr


def test_capacitor_is_not_an_inductor():
    f = np.linspace(0.5e9, 3e9, 26)
    w = 2 * np.pi * f
    y = np.zeros((f.size, 2, 2), dtype=complex)
    ys = 1j * w * 1e-12 + 1e-3            # 1 pF with 1 mS across: Im(-1/Y12) < 0
    y[:, 0, 0] = y[:, 1, 1] = ys
    y[:, 0, 1] = y[:, 1, 0] = -ys
    with pytest.raises(extract.ExtractError, match="not an inductor"):
        extract.extract(f, y, "cap")


def bench_dir(tmp_path, files):
    for dst, src in files.items():
        shutil.copy(case(src), tmp_path / f"{dst}.s2p")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return env


def test_bench_mode_prints_every_spiral(tmp_path):
    env = bench_dir(tmp_path, {"lg": "pi.s2p", "ls": "pi.s2p", "ld": "pi_ma_ghz.s2p"})
    proc = run("--bench", env=env)
    assert proc.returncode == 0, proc.stderr
    got = parse(proc.stdout)
    assert list(got) == [f"{n}_{k}" for n in ("lg", "ls", "ld")
                         for k in ("l_nh", "l_f0_nh", "q", "srf_ghz")]
    assert got["ld_q"] == pytest.approx(Q_PORT_C1, rel=1e-5)


def test_bench_mode_fails_on_a_missing_resonance(tmp_path):
    env = bench_dir(tmp_path, {"lg": "pi.s2p", "ls": "pi.s2p", "ld": "pi_to5g.s2p"})
    proc = run("--bench", env=env)
    assert proc.returncode != 0
    assert "ld.s2p" in proc.stderr and "no self-resonance" in proc.stderr


def test_bench_mode_fails_on_a_missing_file(tmp_path):
    env = bench_dir(tmp_path, {"lg": "pi.s2p", "ld": "pi.s2p"})
    proc = run("--bench", env=env)
    assert proc.returncode != 0 and "ls.s2p: no such file" in proc.stderr


# ---- bad input (review R22) --------------------------------------------------------------------

@pytest.mark.parametrize("name,words", [
    ("pi_y.s2p", ["Y-parameter data", "only S-parameter files"]),
    ("pi_z.s2p", ["Z-parameter data", "only S-parameter files"]),
    ("bad_nan.s2p", ["non-finite data"]),
    ("bad_inf.s2p", ["non-finite data"]),
    ("bad_utf16.s2p", ["UTF-16"]),
    ("bad_cp1252.s2p", ["not UTF-8", "cp1252"]),
    ("bad_ref_zero.s2p", ["reference impedance"]),
    ("bad_two_options.s2p", ["2 option lines"]),
    ("bad_negative_freq.s2p", ["frequencies must be positive"]),
])
def test_bad_file_is_refused_with_a_message(name, words):
    proc = run(case(name))
    assert proc.returncode == 2, proc.stderr
    assert proc.stdout == ""
    assert "Traceback" not in proc.stderr, proc.stderr
    assert name in proc.stderr
    for w in words:
        assert w in proc.stderr, (w, proc.stderr)


def test_y_file_is_refused_in_bench_mode_too(tmp_path):
    env = bench_dir(tmp_path, {"lg": "pi.s2p", "ls": "pi_y.s2p", "ld": "pi.s2p"})
    proc = run("--bench", env=env)
    assert proc.returncode == 2 and proc.stdout == ""
    assert "ls.s2p" in proc.stderr and "Y-parameter data" in proc.stderr


def test_lossless_inductor_has_an_unbounded_q():
    """R = 0: Re(Y11) at 2.44 GHz is rounding only; Q is reported as unbounded, not as a number."""
    proc = run(case("pi_lossless.s2p"))
    assert proc.returncode == 0, proc.stderr
    got = parse(proc.stdout)
    assert math.isinf(got["q"]) and got["q"] > 0
    assert got["l_nh"] == pytest.approx(L_NH, rel=1e-6)
    assert "Q unbounded" in proc.stderr and "lossless" in proc.stderr


def test_lossless_inductor_fails_the_bench(tmp_path):
    env = bench_dir(tmp_path, {"lg": "pi.s2p", "ls": "pi_lossless.s2p", "ld": "pi.s2p"})
    proc = run("--bench", env=env)
    assert proc.returncode == 2 and proc.stdout == ""
    assert "ls.s2p" in proc.stderr and "Q unbounded" in proc.stderr


def test_q_just_below_the_unbounded_bound_is_a_number():
    """A pi with Q about 5000 at 2.44 GHz (R = w0 L/5000) gives that number, not inf."""
    f = np.array([0.5e9, 0.75e9, 1e9, 2.44e9, 3e9])
    w = 2 * np.pi * f
    r = 2 * np.pi * 2.44e9 * 5e-9 / 5000
    ys = 1 / (r + 1j * w * 5e-9)
    y = np.zeros((f.size, 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = ys
    y[:, 0, 1] = y[:, 1, 0] = -ys
    got = extract.extract(f, y, "q5000")
    assert got["q"] == pytest.approx(5000, rel=1e-6)
