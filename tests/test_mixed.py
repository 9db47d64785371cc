"""Tests of tools/mixed.py, the differential macro's mixed-mode S-parameter reduction."""
import math
import os
import re
import shutil
import subprocess
import sys
import warnings

import numpy as np
import pytest

from conftest import run_ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MIXED = os.path.join(ROOT, "tools", "mixed.py")
CASES = os.path.join(ROOT, "tests", "cases", "mixed")
DATA = "dawlet_diff_s.dat"

F = np.linspace(0.1e9, 10e9, 991)
F0 = 2.44e9
Z0 = 50.0

# TOY BALANCED AMPLIFIER
# As tests/cases/mixed/toy.sp: per side Rin to ground, a VCCS gm (inverting), Rf from output to input,
# Rd and one half of a coupled load (L, k) to ground; Rx across the two inputs.
TOY = dict(rin=100.0, rx=300.0, gm=0.1, rf=1000.0, rd=200.0, l=2e-9, k=0.5)


def half_circuit(mode, f=F, rin=100.0, rx=300.0, gm=0.1, rf=1000.0, rd=200.0, l=2e-9, k=0.5):
    """S of the half circuit at 50 ohm, by the two-port Y-to-S formulas: the differential mode
    sees Rx/2 at the input and L + M at the output, the common mode no Rx and L - M."""
    w = 2 * np.pi * f
    load = l * (1 + k) if mode == "d" else l * (1 - k)
    y11 = (1 / rin + 1 / rf + (2 / rx if mode == "d" else 0)) * Z0 + 0j * f
    y12 = -Z0 / rf + 0j * f
    y21 = (gm - 1 / rf) * Z0 + 0j * f
    y22 = (1 / rd + 1 / rf + 1 / (1j * w * load)) * Z0
    delta = (1 + y11) * (1 + y22) - y12 * y21
    s = np.empty((len(f), 2, 2), dtype=complex)
    s[:, 0, 0] = ((1 - y11) * (1 + y22) + y12 * y21) / delta
    s[:, 0, 1] = -2 * y12 / delta
    s[:, 1, 0] = -2 * y21 / delta
    s[:, 1, 1] = ((1 + y11) * (1 - y22) + y12 * y21) / delta
    return s


def four_port(f=F, gm_n=None, rin_n=None, rin=100.0, rx=300.0, gm=0.1, rf=1000.0, rd=200.0, l=2e-9, k=0.5):
    """The toy's single-ended S (ports rfin_p, rfin_n, rfout_p, rfout_n) from its nodal Y matrix;
    gm_n and rin_n unbalance the n side."""
    gm_n = gm if gm_n is None else gm_n
    rin_n = rin if rin_n is None else rin_n
    w = 2 * np.pi * f
    y = np.zeros((len(f), 4, 4), dtype=complex)
    for port, r in ((0, rin), (1, rin_n)):
        y[:, port, port] += 1 / r
    y[:, 0:2, 0:2] += np.array([[1, -1], [-1, 1]]) / rx
    for side, g in ((0, gm), (1, gm_n)):
        i, o = side, side + 2
        y[:, o, i] += g
        y[:, [i, o], [i, o]] += 1 / rf
        y[:, i, o] -= 1 / rf
        y[:, o, i] -= 1 / rf
        y[:, o, o] += 1 / rd
    # coupled halves, Z = jw [[L, -M], [-M, L]] from each output to ground
    z = 1j * w[:, None, None] * l * np.array([[1, -k], [-k, 1]])
    y[:, 2:4, 2:4] += np.linalg.inv(z)
    eye = np.eye(4)
    return np.linalg.solve(eye + Z0 * y, eye - Z0 * y)


def write_table(folder, f, s, name=DATA):
    """The table as wrdata writes it (wr_singlescale, wr_vecnames, numdgt=15)."""
    n = s.shape[1]
    pairs = [(i, j) for i in range(n) for j in range(n)]
    lines = [" frequency " + " ".join(f"S_{i + 1}_{j + 1} S_{i + 1}_{j + 1}" for i, j in pairs)]
    for row, freq in enumerate(f):
        values = [freq] + [v for i, j in pairs for v in (s[row, i, j].real, s[row, i, j].imag)]
        lines.append(" " + " ".join(f"{v: .15e}" for v in values))
    path = os.path.join(folder, name)
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return path


def run(folder=None, env_dir=None):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    args = [sys.executable, MIXED]
    if folder is not None:
        args.append(str(folder))
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    proc = subprocess.run(args, capture_output=True, text=True, env=env, cwd=ROOT)
    figures = {}
    for line in proc.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        assert m, f"stdout line is not 'name = number': {line!r}"
        figures[m.group(1)] = float(m.group(2))
    return proc, figures


def good(folder, s=None):
    write_table(folder, F, four_port() if s is None else s)
    proc, fig = run(folder)
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr == ""
    return fig


def db(x):
    return 20 * math.log10(abs(x))


def es_mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))


# BALANCED AMPLIFIER BY HAND

def test_balanced_amplifier_gives_the_half_circuit_figures(tmp_path):
    fig = good(tmp_path)
    i0 = int(np.argmin(abs(F - F0)))
    dd, cc = half_circuit("d"), half_circuit("c")
    sdd21, sdd11, scc21 = dd[i0, 1, 0], dd[i0, 0, 0], cc[i0, 1, 0]
    # about 9.321 dB, -26.57 dB and 5.045 dB
    assert fig["sdd21_db"] == pytest.approx(db(sdd21), abs=1e-4)
    assert fig["sdd11_db"] == pytest.approx(db(sdd11), abs=1e-3)
    assert fig["scc21_db"] == pytest.approx(db(scc21), abs=1e-4)
    assert fig["cmrr_db"] == pytest.approx(db(sdd21) - db(scc21), abs=1e-4)
    assert fig["sdd21_re"] == pytest.approx(sdd21.real, rel=1e-5)
    assert fig["sdd21_im"] == pytest.approx(sdd21.imag, rel=1e-5)
    assert fig["sdd11_re"] == pytest.approx(sdd11.real, rel=1e-5)
    assert fig["sdd11_im"] == pytest.approx(sdd11.imag, rel=1e-5)

    band = (F >= 2.40e9 - 1) & (F <= 2.48e9 + 1)
    assert band.sum() == 9
    assert fig["sdd21_band_db"] == pytest.approx(min(db(x) for x in dd[band, 1, 0]), abs=1e-4)
    assert fig["sdd11_band_db"] == pytest.approx(max(db(x) for x in dd[band, 0, 0]), abs=1e-3)
    assert fig["sdd22_band_db"] == pytest.approx(max(db(x) for x in dd[band, 1, 1]), abs=1e-4)

    mu_dd, mu_cc = es_mu(dd), es_mu(cc)
    assert fig["mu_dd_min"] == pytest.approx(mu_dd.min(), rel=1e-5)
    assert fig["mu_cc_min"] == pytest.approx(mu_cc.min(), rel=1e-5)
    assert fig["mu_min"] == pytest.approx(min(mu_dd.min(), mu_cc.min()), rel=1e-5)
    lower = np.minimum(mu_dd, mu_cc)
    assert fig["mu_min_ghz"] == pytest.approx(F[lower.argmin()] / 1e9, abs=1e-6)


def test_mixed_mode_needs_no_half_circuit(tmp_path):
    """Different common- and differential-mode figures for a pure balun pair built in the mixed-mode
    domain: d = (p - n)/sqrt(2), c = (p + n)/sqrt(2) on each pair, Sdc = Scd = 0."""
    r = math.sqrt(0.5)
    m = r * np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]])
    smm = np.zeros((4, 4), dtype=complex)
    smm[0:2, 0:2] = [[0.1 - 0.05j, 0.01], [3.0 + 4.0j, 0.2j]]       # Sdd21 = 5, 13.979 dB
    smm[2:4, 2:4] = [[0.3, 0.02], [0.4 - 0.3j, -0.1]]              # Scc21 = 0.5, -6.021 dB
    s = np.broadcast_to(m.T @ smm @ m, (len(F), 4, 4)).copy()
    fig = good(tmp_path, s)
    assert fig["sdd21_db"] == pytest.approx(20 * math.log10(5), abs=1e-4)
    assert fig["scc21_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert fig["cmrr_db"] == pytest.approx(20 * math.log10(10), abs=1e-4)
    assert fig["sdd11_db"] == pytest.approx(20 * math.log10(abs(0.1 - 0.05j)), abs=1e-4)
    assert fig["sdd22_band_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert (fig["sdd21_re"], fig["sdd21_im"]) == (pytest.approx(3.0), pytest.approx(4.0))
    assert fig["sdc21_db"] == -300


def test_touchstone_reads_back_equal(tmp_path):
    import skrf

    s = four_port()
    good(tmp_path, s)
    back = skrf.Network(str(tmp_path / "dawlet_diff.s4p"))
    assert back.nports == 4
    assert back.port_names == ["rfin_p", "rfin_n", "rfout_p", "rfout_n"]
    np.testing.assert_allclose(back.f, F, rtol=1e-15)
    np.testing.assert_allclose(back.s, s, rtol=1e-13, atol=1e-15)
    np.testing.assert_allclose(back.z0, 50)


def test_reads_signoff_dir_as_post_script(tmp_path):
    write_table(tmp_path, F, four_port())
    proc, fig = run(env_dir=tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert fig["sdd21_db"] == pytest.approx(db(half_circuit("d")[234, 1, 0]), abs=1e-4)


# MU, SECOND METHOD

def load_plane_mu(s, points=1 << 16):
    """Edwards and Sinsky's mu as the load plane's distance from its centre to the unstable region,
    found on that region's edge: the loads that make |gamma_in| = 1, by the inverse map."""
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    g = np.exp(2j * np.pi * np.arange(points) / points) - s11
    return abs(g / (s12 * s21 + s22 * g)).min()


@pytest.mark.parametrize("mode", ["d", "c"])
def test_mu_formula_against_load_plane_scan(mode):
    s = half_circuit(mode)
    mu = es_mu(s)
    for index in (0, 50, 234, 600, 990):
        assert load_plane_mu(s[index]) == pytest.approx(mu[index], rel=1e-6)


def test_mu_is_reduce_py_formula(tmp_path):
    from reduce import edwards_sinsky_mu

    fig = good(tmp_path)
    assert fig["mu_dd_min"] == pytest.approx(edwards_sinsky_mu(half_circuit("d")).min(), rel=1e-5)


# PORT SWAPS

def test_swapping_p_and_n(tmp_path):
    s = four_port(gm_n=0.09, rin_n=110.0)
    for name in ("base", "both", "out"):
        (tmp_path / name).mkdir()
    base = good(tmp_path / "base", s)

    # the lead's in-deck sums, p first: Sdd21 = (S31 - S32 - S41 + S42)/2, Sdc21 = (S31 + S32 - S41 - S42)/2
    i0 = 234
    sdd21 = (s[i0, 2, 0] - s[i0, 2, 1] - s[i0, 3, 0] + s[i0, 3, 1]) / 2
    sdc21 = (s[i0, 2, 0] + s[i0, 2, 1] - s[i0, 3, 0] - s[i0, 3, 1]) / 2
    assert base["sdd21_re"] == pytest.approx(sdd21.real, rel=1e-5)
    assert base["sdd21_im"] == pytest.approx(sdd21.imag, rel=1e-5)
    assert base["sdc21_db"] == pytest.approx(db(sdc21), abs=1e-4)
    assert -60 < base["sdc21_db"] < -10

    both = [1, 0, 3, 2]
    swapped = good(tmp_path / "both", s[:, both][:, :, both])
    for name in base:
        assert swapped[name] == pytest.approx(base[name], rel=1e-5, abs=1e-9), name

    out = [0, 1, 3, 2]
    flipped = good(tmp_path / "out", s[:, out][:, :, out])
    assert flipped["sdd21_re"] == pytest.approx(-base["sdd21_re"], rel=1e-5)
    assert flipped["sdd21_im"] == pytest.approx(-base["sdd21_im"], rel=1e-5)
    for name in ("sdd21_db", "sdd21_band_db", "sdd11_db", "scc21_db", "sdc21_db", "mu_min",
                 "sdd11_re", "sdd11_im"):
        assert flipped[name] == pytest.approx(base[name], rel=1e-5, abs=1e-9), name


# SYMMETRIC NETWORK

def test_symmetric_network_puts_sdc21_at_the_floor(tmp_path):
    s = four_port()
    swap = [1, 0, 3, 2]
    s = (s + s[:, swap][:, :, swap]) / 2
    fig = good(tmp_path, s)
    assert fig["sdc21_db"] == -300


def test_log_of_zero_is_the_floor():
    import mixed

    with warnings.catch_warnings():
        warnings.simplefilter("error")
        assert mixed.db(np.array([0.0, 1e-16, 1.0])).tolist() == [-300, -300, 0]


# BAD INPUT

def expect_error(folder, *reasons):
    proc, fig = run(folder)
    assert proc.returncode == 1, (proc.returncode, proc.stderr)
    assert fig == {}, f"figures printed on an error: {fig}"
    assert proc.stdout == ""
    for reason in reasons:
        assert reason in proc.stderr, f"{reason!r} not in stderr: {proc.stderr!r}"
    assert not os.path.exists(os.path.join(folder, "dawlet_diff.s4p"))


def test_missing_table_is_an_error(tmp_path):
    expect_error(tmp_path, "is missing")


def test_printed_table_is_an_error(tmp_path):
    shutil.copy(os.path.join(CASES, "printed.dat"), tmp_path / DATA)
    expect_error(tmp_path, "not wrdata's header")


def test_truncated_table_is_an_error(tmp_path):
    path = write_table(tmp_path, F, four_port())
    text = open(path).read()
    with open(path, "w") as fh:
        fh.write(text[: len(text) // 2])
    expect_error(tmp_path, "columns, not 33")


def test_three_ports_is_an_error(tmp_path):
    write_table(tmp_path, F, four_port()[:, :3, :3])
    expect_error(tmp_path, "has 3 ports, not 4")


def test_real_columns_are_an_error(tmp_path):
    path = write_table(tmp_path, F, four_port())
    lines = open(path).read().splitlines()
    names = lines[0].split()
    lines[0] = " ".join(names[:1] + names[1::2] + names[1::2][:16])
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    expect_error(tmp_path, "real and imaginary pairs")


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "-inf"])
def test_non_finite_value_is_an_error(tmp_path, value):
    s = four_port()
    path = write_table(tmp_path, F, s)
    lines = open(path).read().splitlines()
    fields = lines[500].split()
    fields[7] = value
    lines[500] = " ".join(fields)
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    expect_error(tmp_path, f"{DATA}:501: a value is not finite")


@pytest.mark.parametrize("start, stop, reason", [
    (0.1e9, 5e9, "not 0.1 to 10 GHz"),
    (0.5e9, 10e9, "not 0.1 to 10 GHz"),
    (2.45e9, 10e9, "not the band"),
])
def test_short_sweep_is_an_error(tmp_path, start, stop, reason):
    f = np.linspace(start, stop, 200)
    write_table(tmp_path, f, four_port(f))
    expect_error(tmp_path, reason)


def test_falling_frequencies_are_an_error(tmp_path):
    write_table(tmp_path, F[::-1], four_port()[::-1])
    expect_error(tmp_path, "do not rise")


def test_header_only_is_an_error(tmp_path):
    write_table(tmp_path, F[:0], four_port()[:0])
    expect_error(tmp_path, "fewer than two frequencies")


# TOY DECK THROUGH NGSPICE

def test_toy_deck_through_ngspice(tmp_path):
    with open(os.path.join(CASES, "toy.sp")) as fh:
        deck = fh.read()
    assert deck.count(".control\n") == 1
    deck = deck.replace(".control\n", ".control\nset num_threads=1\n")
    run_ngspice(deck, str(tmp_path), [])
    assert (tmp_path / DATA).is_file(), "the toy deck wrote no table"

    proc, fig = run(tmp_path)
    assert proc.returncode == 0, proc.stderr
    i0 = 234
    assert F[i0] == pytest.approx(F0)
    dd, cc = half_circuit("d", **TOY), half_circuit("c", **TOY)
    assert fig["sdd21_db"] == pytest.approx(db(dd[i0, 1, 0]), abs=1e-3)
    assert fig["scc21_db"] == pytest.approx(db(cc[i0, 1, 0]), abs=1e-3)
    assert fig["sdd11_db"] == pytest.approx(db(dd[i0, 0, 0]), abs=1e-3)
    assert fig["sdd21_re"] == pytest.approx(dd[i0, 1, 0].real, rel=1e-5)
    assert fig["sdd21_im"] == pytest.approx(dd[i0, 1, 0].imag, rel=1e-5)
    assert fig["mu_min"] == pytest.approx(min(es_mu(dd).min(), es_mu(cc).min()), rel=1e-5)
    assert fig["sdc21_db"] < -200


def control_lines(path):
    """The .control block's commands, comments dropped."""
    with open(path) as fh:
        text = fh.read()
    block = text[text.index(".control"):text.index(".endc")]
    return [line.strip() for line in block.splitlines() if line.strip() and not line.startswith("*")]


def test_the_bench_writes_the_table_as_the_toy_deck_does():
    """The toy deck's run stands for the bench's only while both write the table the same way."""
    bench = control_lines(os.path.join(ROOT, "benches", "diff", "sparam.sp"))
    toy = control_lines(os.path.join(ROOT, "tests", "cases", "mixed", "toy.sp"))
    assert bench == toy
