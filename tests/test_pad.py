"""Tests of tools/pad.py on the small made-up stack tests/cases/spiral/stack_small.itf
(h(TM2) = 9 um, er = 9/3.25 = 2.76923, t(TM2) = 3 um), a 70 um pad, rho_sub = 50 ohm cm.
By hand:
  eps = 8.8541878e-12 x 2.76923 = 2.451929e-11 F/m
  plate  = eps A/h = 2.451929e-11 x (70e-6)^2 / 9e-6                      = 13.3494 fF
  fringe = eps 4 a 1.40 (t/h)^0.222 = 2.451929e-11 x 280e-6 x 1.40 x 0.783572 = 7.5314 fF
  Rsub = rho/(4 r), r = sqrt(A/pi) = 39.4933 um: 0.5 / 157.973e-6            = 3165.10 ohm
  Csi  = 11.9 eps0 rho / Rsub = 11.9 x 8.8541878e-12 x 0.5 / 3165.10          = 16.6448 fF
"""
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

import pad
import spiral

STACK = os.path.join(CASES, "spiral", "stack_small.itf")


def test_pad_capacitance_and_substrate_of_a_small_stack():
    d = pad.design(70.0, spiral.stack(STACK), 50.0)
    assert d["c_plate"] * 1e15 == pytest.approx(13.3494, rel=1e-5)
    assert d["c_fringe"] * 1e15 == pytest.approx(7.5314, rel=1e-5)
    assert d["rsub"] == pytest.approx(3165.10, rel=1e-5)
    assert d["csi"] * 1e15 == pytest.approx(16.6448, rel=1e-5)


def test_pad_missing_stack_fails_with_a_clear_message(tmp_path):
    out = tmp_path / "pad.sp"
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "pad.py"), "rf",
                           "--itf", str(tmp_path / "nokit_typ.itf"), "-o", str(out)],
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "layer stack not found" in proc.stderr and "nokit_typ.itf" in proc.stderr
    assert not out.exists()


# ---- bad input (review R22): each file under tests/cases/pad/ says what it holds -----------------

PAD_BAD = os.path.join(CASES, "pad")
PAD_CASES = {
    "side_nan.toml": ["pad side", "not a finite number"],
    "side_inf.toml": ["pad side", "not a finite number"],
    "side_zero.toml": ["pad side", "must be at least 10"],
    "side_negative.toml": ["pad side", "must be at least 10"],
    "side_true.toml": ["pad side", "a number is needed"],
    "side_string.toml": ["pad side", "a number is needed"],
    "side_huge.toml": ["pad side", "must be at most 500"],
    "utf16.toml": ["UTF-16"],
    "cp1252.toml": ["not UTF-8", "cp1252"],
}


@pytest.mark.parametrize("fname", sorted(PAD_CASES))
def test_bad_pad_table_is_refused_with_a_message(tmp_path, fname):
    out = tmp_path / "pad.sp"
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "pad.py"), "rf",
                           "-t", os.path.join(PAD_BAD, fname), "--itf", STACK, "-o", str(out)],
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "Traceback" not in proc.stderr, proc.stderr
    for w in PAD_CASES[fname]:
        assert w in proc.stderr, (w, proc.stderr)
    assert not out.exists()


@pytest.mark.parametrize("rho", ["nan", "inf", "0", "-50"])
def test_bad_pad_substrate_resistivity_is_refused(tmp_path, rho):
    out = tmp_path / "pad.sp"
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "pad.py"), "rf",
                           "--itf", STACK, "--rho-sub", rho, "-o", str(out)], capture_output=True, text=True)
    assert proc.returncode != 0 and "Traceback" not in proc.stderr and "rho_sub" in proc.stderr
    assert not out.exists()


def test_pad_case_files_are_each_tested():
    assert sorted(os.listdir(PAD_BAD)) == sorted(PAD_CASES)


def test_pad_model_is_plain_elements_without_temper():
    """R13: the pad's substrate resistor is a plain element (noisy in .noise)."""
    text = pad.netlist("rf", pad.design(70.0, spiral.stack(STACK), 50.0), spiral.stack(STACK))
    assert "temper" not in text.lower()
    assert re.search(r"^Rsub ps sub [\d.]+\s", text, re.M)
