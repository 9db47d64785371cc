"""Tests of the centre-tapped spiral: its generator (tools/spiral.py, [ctspiral.*]) and its reading
by tools/extract.py --diff, on the cases in tests/cases/ctspiral/ and the table's spirals.

The synthetic pair (ct.s2p, make_cases.py): La = Lb = L = 3 nH, M = 2.1 nH (k = 0.7), Ra = Rb = 2.5
ohm, 60 fF from each end to the tap and Cp = 15 fF across the ends. Driven between its ends, the
tap sits midway by symmetry, so the pair is Rd + j w Ld in parallel with Cd:
  Ld = 2 (L + M) = 10.2 nH, Rd = 2 R = 5 ohm, Cd = 60/2 + 15 = 45 fF
At f0 = 2.44 GHz: w0 = 1.5330972e10 rad/s, X = w0 Ld = 156.37592 ohm, Rd^2 + X^2 = 24478.427 ohm^2,
w0 Cd = 6.8989375e-4 S:
  Q_dd = (X - w0 Cd (Rd^2 + X^2))/Rd = (156.37592 - 16.887514)/5 = 27.897680
  Z_dd = (Rd + jX)/(1 - w0 Cd X + j w0 Cd Rd) = (5 + j156.37592)/(0.89211733 + j0.0034494688):
  L_dd = Im(Z_dd)/w0 = 11.431890 nH
  SRF_dd (Im Y_dd = 0): w^2 = 1/(Ld Cd) - Rd^2/Ld^2 = 2.1786492e21 - 2.4029220e17, f = 7.4283069 GHz
ct_series.s2p (no shunt C) gives L_half = 3, M = 2.1 nH, k = 0.7, L_dd = 10.2 nH and Q_dd = X/Rd =
31.275183 exactly; the shunts move the low-band L_half and k by under 2 %.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT, parse_figures, run_ngspice, run_tool

import extract
import spiral

CASE_DIR = os.path.join(CASES, "ctspiral")
EXTRACT_CASES = os.path.join(CASES, "extract")
SCRIPT = os.path.join(ROOT, "tools", "extract.py")
MU0 = 4e-7 * math.pi
F0 = 2.44e9
W0 = 2 * math.pi * F0
CORNERS = {"tt": (0.011, 0.018, 27), "ss_hot": (0.0145, 0.021, 85), "ff_cold": (0.0075, 0.015, -40)}

Q_DD = 27.897680
L_DD_NH = 11.431890
SRF_DD_GHZ = 7.4283069
Q_SERIES = 31.275183


def case(name):
    return os.path.join(CASE_DIR, name)


def load_case():
    with open(case("octagon_n2.toml"), "rb") as fh:
        return tomllib.load(fh)


def table():
    with open(os.path.join(ROOT, "tools", "geometry.toml"), "rb") as fh:
        return tomllib.load(fh)


def run(*args, env=None):
    return run_tool("extract.py", *args, env=env)


parse = parse_figures


def law(rsh, t, f=F0):
    """R_AC/R_DC from the skin depth, written here: (t/delta)/(1 - exp(-t/delta))."""
    delta = math.sqrt(rsh * t / (math.pi * f * MU0))
    return (t / delta) / (1 - math.exp(-t / delta))


# ---- inclined filaments ---------------------------------------------------------------------------

def seg(x0, y0, x1, y1, z=0.0):
    length = math.hypot(x1 - x0, y1 - y0)
    return {"x0": x0, "y0": y0, "x1": x1, "y1": y1, "z": z, "length": length,
            "ux": (x1 - x0) / length, "uy": (y1 - y0) / length}


def grover_meeting(l, m, turn):
    """Grover's mutual inductance of two filaments meeting at a point, the current running in along
    the first (length l) and out along the second (length m), which turns by `turn` radians:
    M = mu0/(4 pi) 2 cos(turn) [l atanh(m/(l + R)) + m atanh(l/(m + R))], R the far ends' distance."""
    eps = math.pi - turn
    far = math.sqrt(l * l + m * m - 2 * l * m * math.cos(eps))
    return 1e-7 * 2 * math.cos(turn) * (l * math.atanh(m / (l + far)) + m * math.atanh(l / (m + far)))


@pytest.mark.parametrize("turn_deg,l,m", [(45, 100e-6, 60e-6), (45, 20e-6, 300e-6),
                                          (135, 80e-6, 80e-6), (60, 50e-6, 10e-6)])
def test_neumann_against_grover_for_filaments_meeting_at_an_angle(turn_deg, l, m):
    turn = math.radians(turn_deg)
    a = seg(-l, 0.0, 0.0, 0.0)
    b = seg(0.0, 0.0, m * math.cos(turn), m * math.sin(turn))
    assert spiral.neumann(a, b) == pytest.approx(grover_meeting(l, m, turn), rel=1e-6)
    assert spiral.neumann(b, a) == pytest.approx(grover_meeting(l, m, turn), rel=1e-6)


def test_neumann_across_layers_against_a_direct_double_integral():
    """A 45-degree TopMetal1 jog under a TopMetal2 segment whose end sits above the jog's start:
    the generator's integral against a plain 2-D Gauss-Legendre sum of 1/r (no closed form)."""
    a = seg(-5e-6, 170e-6, 5e-6, 180e-6, z=7.8e-6)
    b = seg(5e-6, 180e-6, 80e-6, 180e-6, z=13.1e-6)
    x, w = np.polynomial.legendre.leggauss(200)
    s = 0.5 * (x + 1) * a["length"]
    t = 0.5 * (x + 1) * b["length"]
    pa = np.stack([a["x0"] + s * a["ux"], a["y0"] + s * a["uy"]], axis=1)
    pb = np.stack([b["x0"] + t * b["ux"], b["y0"] + t * b["uy"]], axis=1)
    r = np.sqrt(((pa[:, None, :] - pb[None, :, :]) ** 2).sum(2) + (a["z"] - b["z"]) ** 2)
    direct = 1e-7 * (a["ux"] * b["ux"] + a["uy"] * b["uy"]) * \
        (w[:, None] * w[None, :] / r).sum() * 0.25 * a["length"] * b["length"]
    assert spiral.neumann(a, b) == pytest.approx(direct, rel=1e-6)


def test_parallel_and_perpendicular_pairs():
    """Parallel segments at any angle go to Grover's filaments at the GMD (the square spiral's
    mutual(), here on a 45-degree pair); perpendicular ones couple nothing."""
    r = 1 / math.sqrt(2)
    a = dict(seg(0.0, 0.0, 100e-6 * r, 100e-6 * r), w=10e-6, t=3e-6)
    b = dict(seg(30e-6 * r - 20e-6 * r, 30e-6 * r + 20e-6 * r,
                 130e-6 * r - 20e-6 * r, 130e-6 * r + 20e-6 * r), w=10e-6, t=3e-6)
    flat_a = {"axis": 0, "pos": 0.0, "z": 0.0, "lo": 0.0, "hi": 100e-6, "sign": 1, "w": 10e-6, "t": 3e-6}
    flat_b = dict(flat_a, pos=20e-6, lo=30e-6, hi=130e-6)
    assert spiral.ct_mutual(a, b) == pytest.approx(spiral.mutual(flat_a, flat_b), rel=1e-9)
    back = dict(b, x0=b["x1"], y0=b["y1"], x1=b["x0"], y1=b["y0"], ux=-b["ux"], uy=-b["uy"])
    assert spiral.ct_mutual(a, back) == pytest.approx(-spiral.mutual(flat_a, flat_b), rel=1e-9)
    up = dict(seg(0.0, 0.0, -50e-6 * r, 50e-6 * r), w=10e-6, t=3e-6)
    assert spiral.ct_mutual(a, up) == 0.0


# ---- the drawn geometry ---------------------------------------------------------------------------

def fake_stack():
    return {"er_tm2": 4.0, "h_tm2": 10e-6, "er_gap": 4.0, "h_gap": 3e-6, "er_tm1": 4.0,
            "h_tm1": 6e-6, "t_tm2": 3e-6, "t_tm1": 2e-6, "source": "test"}


def test_drawn_octagon_of_the_stated_case():
    c = load_case()
    dsg = spiral.ct_design(c["case"], fake_stack())
    h = c["hand"]
    assert dsg["winding"] * 1e6 == pytest.approx(h["winding_um"], rel=1e-7)
    assert dsg["halves"][0]["sq2"] == pytest.approx(h["sq_a"], rel=1e-7)
    assert dsg["halves"][1]["sq2"] == pytest.approx(h["sq_b"], rel=1e-7)
    assert dsg["halves"][0]["sq1"] == 0
    assert dsg["halves"][1]["sq1"] == pytest.approx(h["su_b"], rel=1e-7)
    assert dsg["halves"][1]["vias"] == 2 and dsg["halves"][0]["vias"] == 0
    assert dsg["tap"]["sq2"] == pytest.approx(3.2) and dsg["tap"]["sq1"] == 0


@pytest.mark.parametrize("n", [2, 3, 4, 5])
def test_drawn_path_is_symmetric_and_octagonal(n):
    """Every turn count: one continuous path from a to b; segments at 0, 45, 90, 135 degrees only;
    2(n - 1) jogs, n - 1 of them underpasses alternating between the halves; half b the mirror
    image of half a run backwards; the tap at half the winding, on the innermost ring's bottom
    (even n, between the ports) or top (odd n)."""
    g = spiral.check_ct_geometry({"n": n, "d": 400.0, "w": 10.0, "s": 5.0, "leads": [30.0, 10.0],
                                  "lead_tap": [30.0, 10.0]})
    segs, tap = spiral.ct_segments(g, fake_stack())
    for a, b in zip(segs[:-1], segs[1:]):
        assert (a["x1"], a["y1"]) == pytest.approx((b["x0"], b["y0"]), abs=1e-12)
    for sg in segs:
        ang = math.degrees(math.atan2(sg["uy"], sg["ux"])) % 180
        assert min(abs(ang - a) for a in (0, 45, 90, 135, 180)) < 1e-9
    jogs = [sg for sg in segs if sg["part"] == "jog"]
    assert len(jogs) == 2 * (n - 1)
    under = [sg for sg in jogs if sg["layer"] == 1]
    assert len(under) == n - 1
    halves = [sg["half"] for sg in sorted(under, key=lambda sg: abs(sg["y0"] + sg["y1"]), reverse=True)]
    assert halves == [1 - (j % 2) for j in range(n - 1)]      # outermost crossing first: b, a, b ...
    half_a = [sg for sg in segs if sg["half"] == 0]
    half_b = [sg for sg in segs if sg["half"] == 1]
    assert len(half_a) == len(half_b)
    for sa, sb in zip(half_a, reversed(half_b)):
        assert (sa["x0"], sa["y0"], sa["x1"], sa["y1"]) == \
            pytest.approx((-sb["x1"], sb["y1"], -sb["x0"], sb["y0"]), abs=1e-12)
    tap_point = (half_a[-1]["x1"], half_a[-1]["y1"])
    r_in = (400.0 - 10.0) / 2 * 1e-6 - (n - 1) * 15e-6
    assert tap_point == pytest.approx((0.0, r_in if n % 2 else -r_in), abs=1e-12)
    assert (tap[0]["x0"], tap[0]["y0"]) == pytest.approx(tap_point, abs=1e-12)
    length_a = sum(sg["length"] for sg in half_a if sg["part"] != "lead_a")
    length_b = sum(sg["length"] for sg in half_b if sg["part"] != "lead_b")
    assert length_a == pytest.approx(length_b, rel=1e-12)
    assert all(max(abs(sg["x0"]), abs(sg["x1"])) < 200e-6 for sg in segs)


# ---- Greenhouse's summation against a filament sum ------------------------------------------------

GL_X, GL_W = np.polynomial.legendre.leggauss(16)
BREAKS = np.array([0, 1e-6, 1e-5, 1e-4, 1e-3, 1e-2, 0.05, 0.15, 0.3, 0.5, 0.7, 0.85, 0.95, 0.99,
                   0.999, 0.9999, 0.99999, 0.999999, 1.0])


def filament_pair(a, u, la, b, v, lb):
    """Neumann's integral for straight filaments a + s u (0 <= s <= la) and b + t v, in 3-D: the
    inner integral over t in closed form, the outer by 16-point Gauss-Legendre on graded pieces."""
    dot = float(u @ v)
    if abs(dot) < 1e-12:
        return 0.0
    s = ((BREAKS[1:, None] - BREAKS[:-1, None]) * 0.5 * (GL_X[None, :] + 1) + BREAKS[:-1, None]).ravel() * la
    wts = ((BREAKS[1:, None] - BREAKS[:-1, None]) * 0.5 * GL_W[None, :]).ravel() * la
    r = a[None, :] + s[:, None] * u[None, :] - b[None, :]
    t0 = r @ v
    rho = np.sqrt(np.maximum((r * r).sum(1) - t0 * t0, 1e-40))
    return 1e-7 * dot * float(wts @ (np.arcsinh((lb - t0) / rho) + np.arcsinh(t0 / rho)))


def filament_matrix(segs, nw=3, nt=2):
    """The halves' 2 x 2 inductance matrix with each bar split into nw x nt filaments of equal
    current, every pair of filaments summed (inclined and parallel alike); a filament with itself is
    the Greenhouse bar of its own sub-section (the only place the generator's formula is reused)."""
    fils = []
    for sg in segs:
        normal = np.array([-sg["uy"], sg["ux"], 0.0])
        u = np.array([sg["ux"], sg["uy"], 0.0])
        for i in range(nw):
            for j in range(nt):
                off = ((i + 0.5) / nw - 0.5) * sg["w"] * normal + \
                    np.array([0.0, 0.0, ((j + 0.5) / nt - 0.5) * sg["t"]])
                fils.append((sg["half"], np.array([sg["x0"], sg["y0"], sg["z"]]) + off, u,
                             sg["length"], sg["w"] / nw, sg["t"] / nt))
    lmat = np.zeros((2, 2))
    share = 1.0 / (nw * nt) ** 2
    for i, (hi, a, u, la, wi, ti) in enumerate(fils):
        lmat[hi, hi] += share * spiral.bar_l(la, wi, ti)
        for hj, b, v, lb, _, _ in fils[i + 1:]:
            m = share * filament_pair(a, u, la, b, v, lb)
            lmat[hi, hj] += m
            lmat[hj, hi] += m
    return lmat


def test_greenhouse_against_a_filament_sum_written_here(kit_itf):
    """L_a, L_b and M: within 2 % for the small stated case (its 45-degree corners are short beside
    the trace's width) and 1 % for each table spiral; the differences are printed."""
    stk = spiral.stack(kit_itf)
    cases = {"octagon_n2": (load_case()["case"], 0.02)}
    cases.update({name: (g, 0.01) for name, g in table()["ctspiral"].items()})
    for name, (g, tol) in cases.items():
        dsg = spiral.ct_design(g, stk)
        ref = filament_matrix(dsg["segments"])
        gen = np.array(dsg["lmat"])
        print(f"{name}: Greenhouse L_a {gen[0, 0]*1e9:.4f} M {gen[0, 1]*1e9:.4f} nH, filament sum "
              f"L_a {ref[0, 0]*1e9:.4f} M {ref[0, 1]*1e9:.4f} nH ({(gen[0, 0]/ref[0, 0] - 1)*100:+.2f} %, "
              f"{(gen[0, 1]/ref[0, 1] - 1)*100:+.2f} %)")
        assert gen == pytest.approx(ref, rel=tol), name


def test_mohan_octagon_cross_check(kit_itf):
    """Mohan's modified Wheeler for an octagonal spiral against L_dd (leads included): within 10 %,
    the difference printed; the stated case's Wheeler value by hand."""
    c = load_case()
    g = c["case"]
    assert spiral.wheeler_octagon_l(g["n"], g["d"] * 1e-6, g["w"] * 1e-6, g["s"] * 1e-6) * 1e9 == \
        pytest.approx(c["hand"]["wheeler_nh"], rel=1e-6)
    stk = spiral.stack(kit_itf)
    cases = {"octagon_n2": g}
    cases.update(table()["ctspiral"])
    for name, g in cases.items():
        dsg = spiral.ct_design(g, stk)
        diff = dsg["L_wheeler"] / dsg["L_dd"] - 1
        print(f"{name}: Wheeler {dsg['L_wheeler']*1e9:.4f} nH, Greenhouse L_dd {dsg['L_dd']*1e9:.4f} nH: "
              f"Wheeler {diff*100:+.2f} %")
        assert abs(diff) < 0.10, name


def test_halves_are_equal_and_add_their_flux(kit_itf):
    """Each table spiral: the halves within 0.5 % of each other (the underpasses alternate), M
    positive, 0 < k < 1, L_dd above twice L_half."""
    stk = spiral.stack(kit_itf)
    for name, g in table()["ctspiral"].items():
        dsg = spiral.ct_design(g, stk)
        assert dsg["L_half_a"] == pytest.approx(dsg["L_half_b"], rel=5e-3), name
        assert 0 < dsg["k"] < 1, name
        assert dsg["L_dd"] > dsg["L_half_a"] + dsg["L_half_b"], name


def test_a_half_wound_the_wrong_way_is_refused(monkeypatch):
    """Half b run backwards (each of its segments reversed): M turns negative and design refuses."""
    drawn = spiral.ct_segments

    def backwards(g, stk):
        segs, tap = drawn(g, stk)
        for sg in segs:
            if sg["half"] == 1:
                sg["x0"], sg["y0"], sg["x1"], sg["y1"] = sg["x1"], sg["y1"], sg["x0"], sg["y0"]
                sg["ux"], sg["uy"] = -sg["ux"], -sg["uy"]
        return segs, tap
    monkeypatch.setattr(spiral, "ct_segments", backwards)
    with pytest.raises(spiral.GeometryError, match="not positive: a half wound the wrong way"):
        spiral.ct_design(load_case()["case"], fake_stack())


def test_coupling_too_tight_for_the_skin_sections_is_refused(kit_itf):
    """Four turns of 6 um at 1500 um: k about 0.87 leaves the main inductors, less the skin sections'
    L_s, unable to hold M at the lowest sheet resistance: refused, not written as an active pair."""
    g = {"n": 4, "d": 1500.0, "w": 6.0, "s": 2.5}
    with pytest.raises(spiral.GeometryError, match="do not hold their mutual"):
        spiral.ct_design(g, spiral.stack(kit_itf))


# ---- the netlist ------------------------------------------------------------------------------------

def write_model(folder, g, itf, name="ct", shunts=True):
    stk = spiral.stack(itf)
    text = spiral.ct_netlist(name, spiral.ct_design(g, stk), stk)
    if not shunts:
        text = "\n".join(ln for ln in text.splitlines() if not re.match(r"^(C\w*|Rsub\w*)\s", ln)) + "\n"
    path = os.path.join(folder, f"spiral_{name}.sp")
    with open(path, "w") as fh:
        fh.write(text)
    return path


def test_netlist_is_plain_and_passive(kit_itf):
    """No temper and no .func anywhere; every series resistor carries tc1 (and the skin ones tc2);
    one K element between the halves' main inductors; the shunts of a 2-pi with the tap as middle."""
    stk = spiral.stack(kit_itf)
    text = spiral.ct_netlist("case", spiral.ct_design(load_case()["case"], stk), stk)
    assert ".subckt spiral_case a b tap sub" in text
    body = "\n".join(ln.split(";")[0] for ln in text.splitlines() if not ln.startswith("*"))
    assert "temper" not in body.lower() and ".func" not in body.lower()
    resistors = [ln for ln in body.splitlines() if re.match(r"^R\w*\s", ln)]
    series = [ln for ln in resistors if not ln.startswith("Rsub")]
    assert len(series) == 8        # R, Rs per half, Ru and Rsu on half b, Rt and Rst on the tap lead
    assert all(re.search(r"\btc1=-?[\d.]", ln) for ln in series)
    assert [ln.split()[0] for ln in body.splitlines() if ln.startswith("K")] == ["K12"]
    assert re.search(r"^K12 L1 L2 \{m12/sqrt\(lm1\*lm2\)\}", body, re.M)
    shunts = sorted(ln.split()[0] for ln in body.splitlines() if re.match(r"^(C\w*|Rsub\w*)\s", ln))
    assert shunts == sorted(["Cp", "Cox1", "Rsub1", "Csi1", "Coxm", "Rsubm", "Csim", "Cox2", "Rsub2",
                             "Csi2"])


DC_DECK = """ctspiral test: DC resistance between {p} and {q}
.param tm2_rsh=0.011 tm1_rsh=0.018
.temp {temp}
.include {model}
I1 0 {p} dc 1
V0 {q} 0 dc 0
X1 a b tap 0 spiral_ct
{bias}
.control
set num_threads=1
op
let r = v({p})
echo "r_meas = $&r"
.endc
.end
"""


@pytest.mark.parametrize("temp", [27, 85])
@pytest.mark.parametrize("p,q,key", [("a", "tap", "r_a_tap"), ("b", "tap", "r_b_tap"), ("a", "b", "r_a_b")])
def test_netlist_gives_the_hand_r_dc(tmp_path, kit_itf, p, q, key, temp):
    """The stated case's model in ngspice, 1 A from one pin to another, the third pin open (held
    by 1 Gohm): the hand R_DC of the case file at 27 and 85 C."""
    model = write_model(str(tmp_path), load_case()["case"], kit_itf)
    other = ({"a", "b", "tap"} - {p, q}).pop()
    deck = DC_DECK.format(p=p, q=q, temp=temp, model=model, bias=f"Rleak {other} 0 1e9")
    got = run_ngspice(deck, str(tmp_path), ["r_meas"])
    assert got["r_meas"] == pytest.approx(load_case()["hand"][f"{key}_{temp}"], rel=1e-5)


SP_DECK = """ctspiral test: S-parameters of spiral_{name}, ends as the ports, the tap grounded
.param tm2_rsh={r2} tm1_rsh={r1}
.temp {temp}
.csparam Rbase=50
.include {model}
V1 a 0 dc 0 ac 1 portnum 1 z0 50
V2 b 0 dc 0 ac 0 portnum 2 z0 50
X1 a b 0 0 spiral_{name}
.sp lin 251 0.5G 3G
.control
set num_threads=1
run
wrs2p sp.s2p
echo "done = 1"
.endc
.end
"""


def extracted(tmp_path, model, corner, name="ct"):
    r2, r1, temp = CORNERS[corner]
    run_ngspice(SP_DECK.format(name=name, r2=r2, r1=r1, temp=temp, model=model), str(tmp_path), ["done"])
    return extract.extract_diff(*extract.read(str(tmp_path / "sp.s2p")), name)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_extracted_halves_and_mutual_agree_with_the_greenhouse_sum(tmp_path, kit_itf, corner):
    """The second method for L: each table spiral and the stated case, whole model in ngspice, read
    by extract.py --diff. The port view puts the tap lead's L_t into both halves and takes it off M:
    L_half = (L_a + L_b)/2 + L_t and M - L_t from the Greenhouse sum, within 3 %; the figures printed."""
    stk = spiral.stack(kit_itf)
    cases = {"octagon_n2": load_case()["case"]}
    cases.update(table()["ctspiral"])
    for name, g in cases.items():
        dsg = spiral.ct_design(g, stk)
        lt = dsg["tap"]["L"] if "tap" in dsg else 0.0
        got = extracted(tmp_path, write_model(str(tmp_path), g, kit_itf), corner)
        l_half = (0.5 * (dsg["L_half_a"] + dsg["L_half_b"]) + lt) * 1e9
        m = (dsg["M"] - lt) * 1e9
        print(f"{corner} {name}: extracted L_half {got['l_half_nh']:.4f} M {got['m_nh']:.4f} nH, "
              f"Greenhouse {l_half:.4f}, {m:.4f} nH ({(got['l_half_nh']/l_half - 1)*100:+.2f} %, "
              f"{(got['m_nh']/m - 1)*100:+.2f} %)")
        assert got["l_half_nh"] == pytest.approx(l_half, rel=0.03), name
        assert got["m_nh"] == pytest.approx(m, rel=0.03), name
        assert got["l_dd_nh"] > 2 * got["l_half_nh"], name


@pytest.mark.parametrize("corner", list(CORNERS))
def test_extracted_q_dd_comes_from_r_ac(tmp_path, kit_itf, corner):
    """Series path (shunts removed): the R that the extractor implies, omega0 L_dd/Q_dd, is R_AC of
    both halves, the skin-depth formula per metal (written here) on the generator's squares plus the
    underpasses' vias, within 0.5 % at the corner's temperature."""
    r2, r1, temp = CORNERS[corner]
    f2, f1 = 1 + 3800e-6 * (temp - 27), 1 + 3700e-6 * (temp - 27)
    stk = spiral.stack(kit_itf)
    for name, g in table()["ctspiral"].items():
        dsg = spiral.ct_design(g, stk)
        got = extracted(tmp_path, write_model(str(tmp_path), g, kit_itf, shunts=False), corner)
        rac = sum(r2 * f2 * hv["sq2"] * law(r2 * f2, stk["t_tm2"])
                  + r1 * f1 * hv["sq1"] * law(r1 * f1, stk["t_tm1"]) + hv["vias"] * dsg["via_r"] * f1
                  for hv in dsg["halves"])
        r_read = W0 * got["l_dd_nh"] * 1e-9 / got["q_dd"]
        assert r_read == pytest.approx(rac, rel=5e-3), name


NOISE_DECK = """ctspiral test: one-port noise temperature between the ends, the tap grounded
.param tm2_rsh={r2} tm1_rsh={r1}
.temp {temp}
.include {model}
I1 b a dc 0 ac 1
X1 a b 0 0 spiral_ct
.control
set num_threads=1
ac lin 1 2.44G 2.44G
let rz = real(v(a) - v(b))
set rzv = $&rz
option sparse
noise v(a,b) I1 lin 1 2.44G 2.44G
let tn = onoise_spectrum^2/(4*1.380649e-23*$rzv)
echo "tn_k = $&tn"
.endc
.end
"""


@pytest.mark.parametrize("corner", list(CORNERS))
def test_model_makes_the_noise_of_its_temperature(tmp_path, kit_itf, corner):
    """Each table spiral's noise temperature between its ends (S_v/(4 k Re Z)) equals the circuit's
    within 0.1 %: every resistor a plain, noisy element."""
    r2, r1, temp = CORNERS[corner]
    for name, g in table()["ctspiral"].items():
        model = write_model(str(tmp_path), g, kit_itf)
        got = run_ngspice(NOISE_DECK.format(r2=r2, r1=r1, temp=temp, model=model), str(tmp_path), ["tn_k"])
        assert got["tn_k"] == pytest.approx(temp + 273.15, rel=1e-3), name


# ---- the command line -----------------------------------------------------------------------------

def test_generator_writes_each_table_ctspiral(tmp_path, kit_itf):
    for name in table()["ctspiral"]:
        out = tmp_path / f"{name}.sp"
        assert spiral.main([name, "--itf", kit_itf, "-o", str(out)]) == 0
        assert f".subckt spiral_{name} a b tap sub" in out.read_text()


BAD = {
    "one turn": ({"n": 1}, "at least 2 turns"),
    "unknown key": ({"lead_a": [10.0, 10.0]}, "unknown keys"),
    "too many turns": ({"n": 9}, "do not fit"),
    "wide tap lead": ({"lead_tap": [20.0, 14.0]}, "tap lead"),
    "half a turn": ({"n": 2.5}, "whole turns"),
    "lead string": ({"leads": ["20", 10.0]}, "a number is needed"),
}


@pytest.mark.parametrize("what", sorted(BAD))
def test_bad_geometry_is_refused_with_a_message(tmp_path, kit_itf, what):
    change, words = BAD[what]
    g = dict(load_case()["case"], **change)
    lines = ["[ctspiral.bad]"] + [f"{k} = {v!r}".replace("'", '"') for k, v in g.items()]
    table_path = tmp_path / "bad.toml"
    table_path.write_text("\n".join(lines) + "\n")
    out = tmp_path / "bad.sp"
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "spiral.py"), "bad", "-t",
                           str(table_path), "--itf", kit_itf, "-o", str(out)], capture_output=True, text=True)
    assert proc.returncode != 0
    assert "Traceback" not in proc.stderr and words in proc.stderr, proc.stderr
    assert not out.exists()


def test_a_name_in_both_sections_or_neither_is_refused(tmp_path, kit_itf):
    g = load_case()["case"]
    body = "\n".join(f"{k} = {v!r}" for k, v in g.items())
    both = tmp_path / "both.toml"
    both.write_text(f"[spiral.x]\nn = 2\nd = 200.0\nw = 10.0\ns = 2.0\n\n[ctspiral.x]\n{body}\n")
    for name, words in (("x", "both [spiral.x] and [ctspiral.x]"), ("y", "no [spiral.y] or [ctspiral.y]")):
        proc = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "spiral.py"), name, "-t",
                               str(both), "--itf", kit_itf, "-o", str(tmp_path / "o.sp")],
                              capture_output=True, text=True)
        assert proc.returncode != 0 and words in proc.stderr, proc.stderr


# ---- the extractor on synthetic pairs --------------------------------------------------------------

def test_case_files_are_what_the_generator_writes(tmp_path):
    proc = subprocess.run([sys.executable, case("make_cases.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    written = sorted(os.listdir(tmp_path))
    assert written == ["ct.s2p", "ct_reversed.s2p", "ct_series.s2p", "ct_uneven.s2p",
                       "ct_uneven_swapped.s2p"]
    for name in written:
        got = (tmp_path / name).read_text().splitlines()
        want = open(case(name)).read().splitlines()
        assert len(got) == len(want), name
        for a, b in zip(got, want):
            if b.startswith(("!", "#")):
                assert a == b, name
                continue
            assert [float(x) for x in a.split()] == pytest.approx([float(x) for x in b.split()],
                                                                  rel=1e-9, abs=1e-15), name


def test_series_pair_returns_its_own_l_half_m_k_and_q():
    proc = run(case("ct_series.s2p"), "--diff")
    assert proc.returncode == 0, proc.stderr
    got = parse(proc.stdout)
    assert list(got) == ["l_half_nh", "m_nh", "k", "l_dd_nh", "q_dd"]
    assert got["l_half_nh"] == pytest.approx(3.0, rel=1e-6)
    assert got["m_nh"] == pytest.approx(2.1, rel=1e-6)
    assert got["k"] == pytest.approx(0.7, rel=1e-6)
    assert got["l_dd_nh"] == pytest.approx(10.2, rel=1e-6)
    assert got["q_dd"] == pytest.approx(Q_SERIES, rel=1e-6)


def test_shunted_pair_returns_its_hand_q_l_dd_and_resonance():
    proc = run(case("ct.s2p"), "--diff", "--name", "ld")
    assert proc.returncode == 0, proc.stderr
    got = parse(proc.stdout)
    assert got["ld_q_dd"] == pytest.approx(Q_DD, rel=1e-5)
    assert got["ld_l_dd_nh"] == pytest.approx(L_DD_NH, rel=1e-5)
    assert got["ld_srf_ghz"] == pytest.approx(SRF_DD_GHZ, rel=1e-4)
    assert got["ld_l_half_nh"] == pytest.approx(3.0, rel=0.02)
    assert got["ld_k"] == pytest.approx(0.7, rel=0.02)
    assert got["ld_l_dd_nh"] > 2 * got["ld_l_half_nh"]


def test_ends_swapped_give_the_same_answer():
    a = run(case("ct_uneven.s2p"), "--diff")
    b = run(case("ct_uneven_swapped.s2p"), "--diff")
    assert a.returncode == 0 and b.returncode == 0, a.stderr + b.stderr
    got_a, got_b = parse(a.stdout), parse(b.stdout)
    assert set(got_a) == {"l_half_nh", "m_nh", "k", "l_dd_nh", "q_dd", "srf_ghz"}
    for key, value in got_a.items():
        assert got_b[key] == pytest.approx(value, rel=1e-6), key
    # unequal halves: L_half is their mean, k = M/sqrt(La Lb), all from the low band (shunts: 2 %)
    assert got_a["l_half_nh"] == pytest.approx(3.15, rel=0.02)
    assert got_a["k"] == pytest.approx(2.0 / math.sqrt(3.0 * 3.3), rel=0.02)


def test_negative_mutual_is_refused():
    proc = run(case("ct_reversed.s2p"), "--diff")
    assert proc.returncode == 2 and proc.stdout == ""
    assert "ct_reversed.s2p" in proc.stderr and "wired the wrong way" in proc.stderr
    assert "Traceback" not in proc.stderr


def test_lossless_pair_has_an_unbounded_q():
    f = np.array([0.5e9, 0.75e9, 1e9, 2.44e9, 3e9])
    w = 2 * np.pi * f
    z = np.zeros((f.size, 2, 2), dtype=complex)
    z[:, 0, 0] = z[:, 1, 1] = 1j * w * 3e-9
    z[:, 0, 1] = z[:, 1, 0] = -1j * w * 2.1e-9
    got = extract.extract_diff(f, np.linalg.inv(z), "lossless")
    assert math.isinf(got["q_dd"]) and got["k"] == pytest.approx(0.7, rel=1e-9)


@pytest.mark.parametrize("name", ["ct_garbled.s2p"])
def test_garbled_file_fails(name):
    proc = run(case(name), "--diff")
    assert proc.returncode == 2 and proc.stdout == ""
    assert "not a readable Touchstone file" in proc.stderr and name in proc.stderr


@pytest.mark.parametrize("name,words", [("garbled_token.s2p", "not a readable Touchstone file"),
                                        ("pi_y.s2p", "Y-parameter data"),
                                        ("bad_nan.s2p", "non-finite data")])
def test_the_single_spirals_bad_files_fail_in_diff_mode_too(name, words):
    proc = run(os.path.join(EXTRACT_CASES, name), "--diff")
    assert proc.returncode == 2 and proc.stdout == ""
    assert words in proc.stderr and "Traceback" not in proc.stderr


def bench_dir(tmp_path, files):
    for dst, src in files.items():
        shutil.copy(src, tmp_path / f"{dst}.s2p")
    return dict(os.environ, SIGNOFF_DIR=str(tmp_path))


def test_diff_bench_prints_every_spiral(tmp_path):
    pi = os.path.join(EXTRACT_CASES, "pi.s2p")
    env = bench_dir(tmp_path, {"lg": pi, "ls": pi, "ld": case("ct.s2p")})
    proc = run("--bench", "diff", env=env)
    assert proc.returncode == 0, proc.stderr
    got = parse(proc.stdout)
    single = ("l_nh", "l_f0_nh", "q", "srf_ghz")
    assert list(got) == [f"lg_{k}" for k in single] + [f"ls_{k}" for k in single] + \
        [f"ld_{k}" for k in ("l_half_nh", "m_nh", "k", "l_dd_nh", "q_dd", "srf_ghz")]
    assert got["ld_q_dd"] == pytest.approx(Q_DD, rel=1e-5)


@pytest.mark.parametrize("files,words", [
    ({"lg": "pi", "ls": "pi", "ld": "ct_series"}, ["ld.s2p", "no self-resonance"]),
    ({"lg": "pi", "ld": "ct"}, ["ls.s2p: no such file"]),
    ({"lg": "pi", "ls": "pi", "ld": "pi"}, ["ld.s2p", "not an inductor"]),
])
def test_diff_bench_fails_with_a_message(tmp_path, files, words):
    paths = {k: (os.path.join(EXTRACT_CASES, "pi.s2p") if v == "pi" else case(f"{v}.s2p"))
             for k, v in files.items()}
    proc = run("--bench", "diff", env=bench_dir(tmp_path, paths))
    assert proc.returncode == 2 and proc.stdout == ""
    for w in words:
        assert w in proc.stderr, proc.stderr


def test_unknown_bench_set_fails():
    proc = run("--bench", "quad")
    assert proc.returncode == 2 and "--bench quad" in proc.stderr
