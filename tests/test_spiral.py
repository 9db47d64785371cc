"""Tests of tools/spiral.py on stated cases (tests/cases/spiral/; their numbers are worked by hand
in the case files' comments) and on the table's spirals:
  - the drawn geometry (lengths, the inner end, the underpass) and Greenhouse's segment summation,
    against a partial-inductance sum written here (each bar split into filaments, Neumann's integral
    with its inner integral in closed form and the outer by Gauss-Legendre), and against Mohan's
    modified Wheeler formula (the cross-check; each spiral's difference is printed);
  - the skin ladder: R_DC at DC, R_AC from the skin depth at 2.44 GHz (exact at 27 C at every corner's
    sheet resistance, within 0.5 % from -40 to 85 C), L(DC) = L_GH, and its inductance change;
  - the generated netlist run in ngspice: R_DC and R_AC at three temperatures; the extractor's L over
    0.5 to 1 GHz within 2 % of the generator's L and its Q at 2.44 GHz from R_AC at every corner;
    no `temper` anywhere; each model's one-port noise temperature equal to the circuit's (R13);
  - bad input: non-finite, non-numeric (TOML booleans, strings), out of range, unreadable encodings.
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

from conftest import CASES, ROOT, run_ngspice

import extract
import spiral

CASE_DIR = os.path.join(CASES, "spiral")
TSM = 3.0e-6              # TopMetal2 thickness of the kit's stack (sg13g2_typ.itf)
TT_RSH2, TT_RSH1 = 0.011, 0.018
MU0 = 4e-7 * math.pi
F0 = 2.44e9
W0 = 2 * math.pi * F0
CORNERS = {"tt": (0.011, 0.018, 27), "ss_hot": (0.0145, 0.021, 85),
           "ss_cold": (0.0145, 0.021, -40), "ff_cold": (0.0075, 0.015, -40)}


def load_case():
    with open(os.path.join(CASE_DIR, "square_n3.toml"), "rb") as fh:
        return tomllib.load(fh)


def table():
    with open(os.path.join(ROOT, "tools", "geometry.toml"), "rb") as fh:
        return tomllib.load(fh)


def fake_stack(t_tm2=TSM):
    """Only what design() reads; the oxide numbers do not enter L or R."""
    return {"er_tm2": 4.0, "h_tm2": 10e-6, "er_gap": 4.0, "h_gap": 3e-6, "er_tm1": 4.0,
            "h_tm1": 6e-6, "t_tm2": t_tm2, "t_tm1": 2e-6, "source": "test"}


def geom(case, leads=False):
    g = {k: case["case"][k] for k in ("n", "d", "w", "s")}
    if leads:
        g["lead_a"] = case["leads"]["lead_a"]
        g["lead_b"] = case["leads"]["lead_b"]
    return g


def law(rsh, t, f=F0):
    """R_AC/R_DC from the skin depth, written here: (t/delta)/(1 - exp(-t/delta))."""
    delta = math.sqrt(rsh * t / (math.pi * f * MU0))
    return (t / delta) / (1 - math.exp(-t / delta))


# ---- closed forms ---------------------------------------------------------------------------

def test_wheeler_inductance_of_the_stated_spiral():
    c = load_case()["case"]
    got = spiral.wheeler_l(c["n"], c["d"] * 1e-6, c["w"] * 1e-6, c["s"] * 1e-6)
    assert got * 1e9 == pytest.approx(c["L_nh"], rel=2e-5)


def test_wheeler_agrees_with_the_current_sheet_expression():
    """Mohan et al. 1999 give both; the test evaluates the current-sheet one itself."""
    c = load_case()["case"]
    d, w, s, n = c["d"] * 1e-6, c["w"] * 1e-6, c["s"] * 1e-6, c["n"]
    din = d - 2 * n * w - 2 * (n - 1) * s
    davg, rho = (d + din) / 2, (d - din) / (d + din)
    sheet = MU0 * n * n * davg * 1.27 / 2 * (math.log(2.07 / rho) + 0.18 * rho + 0.13 * rho * rho)
    assert sheet * 1e9 == pytest.approx(c["L_sheet_nh"], rel=2e-5)
    assert spiral.wheeler_l(n, d, w, s) == pytest.approx(sheet, rel=0.03)


def test_skin_ratio_of_topmetal2_and_topmetal1_at_2p44_ghz():
    c = load_case()["case"]
    assert spiral.skin_ratio(TT_RSH2, TSM, F0) == pytest.approx(c["skin_27"], rel=2e-5)
    rsh85 = TT_RSH2 * (1 + 3800e-6 * 58)
    assert spiral.skin_ratio(rsh85, TSM, F0) == pytest.approx(c["skin_85"], rel=2e-5)
    assert spiral.skin_ratio(TT_RSH1, 2e-6, F0) == pytest.approx(c["skin_tm1_27"], rel=2e-5)
    # the architecture's "about 2 R_DC at 2.44 GHz in TopMetal2"
    assert 1.9 < c["skin_27"] < 2.1


# ---- the drawn geometry and Greenhouse's summation -------------------------------------------

def test_drawn_turns_underpass_and_squares():
    case = load_case()
    dsg = spiral.design(geom(case, leads=True), fake_stack())
    turns = [sg["length"] * 1e6 for sg in dsg["segments"] if sg["part"] == "turns"]
    assert turns == pytest.approx([190, 190, 190, 178, 178, 166, 166, 154, 154, 142, 142, 130])
    assert dsg["length"] * 1e6 == pytest.approx(case["case"]["length_um"])
    assert dsg["l_under"] * 1e6 == pytest.approx(case["case"]["under_um"])
    assert dsg["sq_a"] == pytest.approx(case["leads"]["sq_a"])
    assert dsg["sq_b"] == pytest.approx(case["leads"]["sq_b"])
    # every turn segment runs on the outside of the next inner one (no overlap): the pitch
    ys = sorted({round(sg["pos"] * 1e6, 6) for sg in dsg["segments"]
                 if sg["part"] == "turns" and sg["axis"] == 1})
    assert np.diff(ys).min() >= case["case"]["w"] + case["case"]["s"] - 1e-6


def test_a_lone_bar_is_its_own_self_inductance():
    seg = {"part": "turns", "axis": 0, "pos": 0.0, "z": 0.0, "lo": 0.0, "hi": 100e-6, "sign": 1,
           "length": 100e-6, "w": 10e-6, "t": TSM}
    assert spiral.greenhouse([seg]) == [pytest.approx(spiral.bar_l(100e-6, 10e-6, TSM), rel=1e-12)]
    # the Greenhouse bar: mu0/(2 pi) l (ln(2 l/(w + t)) + 0.50049 + (w + t)/(3 l)), by hand: 65.544 pH
    assert spiral.bar_l(100e-6, 10e-6, TSM) * 1e12 == pytest.approx(65.544, rel=2e-5)


GL_X, GL_W = np.polynomial.legendre.leggauss(48)


def filament_mutual(a, b, g):
    """Neumann's integral for parallel filaments spanning a = (a1, a2) and b = (b1, b2) along one
    axis at distance g: the inner integral in closed form, the outer by 48-point Gauss-Legendre on
    each half of the span, as mu0/(4 pi) times the double integral of 1/r. Collinear filaments
    (g = 0) only ever meet end to end in the drawn geometry."""
    total = 0.0
    for lo, hi in ((a[0], 0.5 * (a[0] + a[1])), (0.5 * (a[0] + a[1]), a[1])):
        x = 0.5 * (hi - lo) * GL_X + 0.5 * (hi + lo)
        if g > 0:
            inner = np.arcsinh((b[1] - x) / g) - np.arcsinh((b[0] - x) / g)
        else:       # on one line (segments that only meet at an end): the limit g -> 0
            u1, u0 = b[1] - x, b[0] - x
            inner = np.sign(u1) * np.log(np.abs(u1)) - np.sign(u0) * np.log(np.abs(u0))
        total += 0.5 * (hi - lo) * np.dot(GL_W, inner)
    return 1e-7 * total


def partial_sum(segs, nw=3, nt=2):
    """Loop inductance from the segments: each bar's cross-section split into nw x nt filaments of
    equal current, every pair of parallel filaments summed; a filament with itself is the Greenhouse
    bar of its own sub-section (the only place the generator's formula is reused)."""
    fils = []
    for k, sg in enumerate(segs):
        for i in range(nw):
            for j in range(nt):
                u = (i + 0.5) / nw - 0.5
                v = (j + 0.5) / nt - 0.5
                fils.append((k, sg, sg["pos"] + u * sg["w"], sg["z"] + v * sg["t"]))
    n_per = nw * nt
    total = 0.0
    for k1, s1, p1, z1 in fils:
        for k2, s2, p2, z2 in fils:
            if s1["axis"] != s2["axis"]:
                continue
            if s1 is s2 and p1 == p2 and z1 == z2:
                m = spiral.bar_l(s1["length"], s1["w"] / nw, s1["t"] / nt)
            else:
                m = s1["sign"] * s2["sign"] * filament_mutual((s1["lo"], s1["hi"]), (s2["lo"], s2["hi"]),
                                                              math.hypot(p1 - p2, z1 - z2))
            total += m / (n_per * n_per)
    return total


def test_greenhouse_against_a_partial_inductance_sum_written_here(kit_itf):
    """The stated case with leads and each table spiral: L_GH within 1 % of the filament sum."""
    stk = spiral.stack(kit_itf)
    case = load_case()
    cases = {"case": geom(case, leads=True)}
    cases.update(table()["spiral"])
    for name, g in cases.items():
        dsg = spiral.design(g, stk)
        ref = partial_sum(dsg["segments"])
        print(f"{name}: Greenhouse {dsg['L_gh']*1e9:.4f} nH, filament sum {ref*1e9:.4f} nH "
              f"({(dsg['L_gh']/ref - 1)*100:+.2f} %)")
        assert dsg["L_gh"] == pytest.approx(ref, rel=0.01), name


def test_mohan_cross_check_of_the_turns(kit_itf):
    """Mohan's modified Wheeler against Greenhouse for the turns alone (no leads, no underpass):
    within 10 %, the difference printed (the review read Ls +8.2 %, Lg +4.2 %)."""
    stk = spiral.stack(kit_itf)
    cases = {"case": geom(load_case())}
    cases.update(table()["spiral"])
    for name, g in cases.items():
        dsg = spiral.design(g, stk)
        diff = dsg["L_wheeler"] / dsg["L_turns"] - 1
        print(f"{name}: Wheeler {dsg['L_wheeler']*1e9:.4f} nH, Greenhouse turns "
              f"{dsg['L_turns']*1e9:.4f} nH: Wheeler {diff*100:+.2f} %")
        assert abs(diff) < 0.10, name


# ---- the skin ladder --------------------------------------------------------------------------

@pytest.mark.parametrize("corner", list(CORNERS))
def test_ladder_gives_r_dc_at_dc_and_r_ac_at_f0(corner):
    """values() and series_z() at each corner's sheet resistances: R_DC at DC exact; R_AC at 2.44 GHz
    from the skin depth (computed here per metal) exact at 27 C, within 0.5 % at the corner's
    temperature; L(DC) = L_GH."""
    r2, r1, temp = CORNERS[corner]
    case = load_case()
    dsg = spiral.design(geom(case, leads=True), fake_stack())
    sq2 = case["leads"]["sq_a"] + case["leads"]["sq_b"]
    squ = case["case"]["under_um"] / case["case"]["w"]
    for t_c, tol in ((27, 1e-9), (temp, 5e-3)):
        f2, f1 = 1 + 3800e-6 * (t_c - 27), 1 + 3700e-6 * (t_c - 27)
        rdc = r2 * f2 * sq2 + (r1 * squ + 0.088) * f1
        rac = r2 * f2 * sq2 * law(r2 * f2, TSM) + r1 * f1 * squ * law(r1 * f1, 2e-6) + 0.088 * f1
        v = spiral.values(dsg, r2, r1, t_c)
        assert spiral.series_z(v, 1e-3).real == pytest.approx(rdc, rel=1e-9)
        assert spiral.series_z(v, F0).real == pytest.approx(rac, rel=tol)
        assert spiral.series_z(v, 1e-3).imag / (2 * math.pi * 1e-3) == pytest.approx(dsg["L_gh"], rel=1e-9)


def test_fitted_skin_tc_residual_is_stated_and_small():
    """The skin resistors' tc1/tc2 fit: R_AC at 2.44 GHz within 0.3 % of the formula from -40 to
    85 C at the process's sheet resistances, for both metals (the netlist states the residual)."""
    for t, rshs, tc in ((TSM, spiral.RSH_TM2, spiral.TC_TM2), (2e-6, spiral.RSH_TM1, spiral.TC_TM1)):
        tc1, tc2, worst = spiral.skin_tc(t, rshs, tc)
        assert worst < 3e-3, (t, worst)
        assert tc1 < 0          # the section's X/R < 1: its real part falls as R_s rises


def test_ladder_inductance_change_to_f0_is_within_the_internal_inductance():
    """L(DC) - L(f0) of the skin sections is under the trace's internal inductance, mu0 t/3 a square
    (a one-sided current sheet of thickness t, the picture behind the R_AC formula), at every corner;
    and at 0.5 to 1 GHz the change is under 2 % of L_GH for every table spiral."""
    stk = fake_stack()
    for name, g in [("case", geom(load_case(), leads=True))] + list(table()["spiral"].items()):
        dsg = spiral.design(g, stk)
        lint = MU0 * TSM / 3 * (dsg["sq_a"] + dsg["sq_b"]) + MU0 * 2e-6 / 3 * dsg["sq_under"]
        for r2, r1, temp in CORNERS.values():
            v = spiral.values(dsg, r2, r1, temp)
            l0 = spiral.series_z(v, 1e3).imag / (2 * math.pi * 1e3)
            lf0 = spiral.series_z(v, F0).imag / W0
            assert 0 < l0 - lf0 < lint, name
            for f in (0.5e9, 0.75e9, 1e9):
                lf = spiral.series_z(v, f).imag / (2 * math.pi * f)
                assert abs(lf / dsg["L_gh"] - 1) < 0.02, (name, f)


@pytest.mark.xfail(strict=True, reason="listed miss: the R_AC formula (2.02 R_DC at 2.44 GHz) needs an "
                   "inductance change from DC to infinity of at least 2 (R_AC - R_DC)/omega0 in any "
                   "passive R-L network, 1.16 times mu0 t/3 a square at tt; the ladder uses 1.46 times")
def test_ladder_inductance_change_to_infinity_is_within_the_internal_inductance():
    dsg = spiral.design(geom(load_case(), leads=True), fake_stack())
    v = spiral.values(dsg, TT_RSH2, TT_RSH1, 27)
    lint = MU0 * TSM / 3 * (dsg["sq_a"] + dsg["sq_b"]) + MU0 * 2e-6 / 3 * dsg["sq_under"]
    assert v["lsk_a"] + v["lsk_b"] + v["lsk_u"] <= lint


def test_ladder_change_to_infinity_is_near_the_passive_minimum():
    """Every passive R-L one-port has dR(omega0) <= omega0 (L(0) - L(inf))/2: the ladder sits within
    1.3 times that minimum (X/R = 1/2 at f0 costs 1.25)."""
    dsg = spiral.design(geom(load_case(), leads=True), fake_stack())
    for r2, r1, _ in CORNERS.values():
        v = spiral.values(dsg, r2, r1, 27)
        dr = spiral.series_z(v, F0).real - spiral.series_z(v, 1e-3).real
        change = v["lsk_a"] + v["lsk_b"] + v["lsk_u"]
        assert 2 * dr / W0 <= change <= 1.3 * 2 * dr / W0


# ---- the generated netlist, run in ngspice ----------------------------------------------------

SHUNT = re.compile(r"^(C\w*|Rsub\w*)\s", re.I)


def write_model(case, folder, itf, shunts=True, name="case", g=None):
    g = g or geom(case, leads=True)
    stk = spiral.stack(itf)
    text = spiral.netlist(name, spiral.design(g, stk), stk)
    if not shunts:
        kept, dropped = [], []
        for ln in text.splitlines():
            (dropped if SHUNT.match(ln) else kept).append(ln)
        names = sorted(ln.split()[0] for ln in dropped)
        # the shunt elements of the 2-pi; a change in topology must show up here
        assert names == sorted(["Cp", "Cox1", "Rsub1", "Csi1", "Coxm", "Rsubm", "Csim",
                                "Cox2", "Rsub2", "Csi2"]), names
        text = "\n".join(kept) + "\n"
    path = os.path.join(folder, f"spiral_{name}.sp")
    with open(path, "w") as fh:
        fh.write(text)
    return path


def deck(model, temp, ac, rsh=(TT_RSH2, TT_RSH1)):
    lines = [
        "spiral.py test: the generated model between a (1 A in) and b (grounded)",
        f".param tm2_rsh={rsh[0]} tm1_rsh={rsh[1]}",
        f".temp {temp}",
        f".include {model}",
        "I1 0 a dc 1 ac 1",
        "X1 a 0 0 spiral_case",
        ".control",
        "set num_threads=1",
        "op",
        "let rdc = v(a)",
        'echo "rdc_meas = $&rdc"',
    ]
    if ac:
        lines += [
            "ac lin 1 2.44e9 2.44e9",
            "let zr = real(v(a))",
            'echo "zr_meas = $&zr"',
        ]
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.mark.parametrize("temp,key", [(27, "rdc_27"), (85, "rdc_85"), (-40, "rdc_m40")])
def test_netlist_gives_r_dc_at_dc(tmp_path, kit_itf, temp, key):
    """The whole generated model (shunts included; they are open at DC), b and sub grounded."""
    case = load_case()
    model = write_model(case, str(tmp_path), kit_itf)
    got = run_ngspice(deck(model, temp, ac=False), str(tmp_path), ["rdc_meas"])
    assert got["rdc_meas"] == pytest.approx(case["leads"][key], rel=1e-4)


@pytest.mark.parametrize("temp,key,tol", [(27, "rac_27", 1e-4), (85, "rac_85", 5e-3),
                                          (-40, "rac_m40", 5e-3)])
def test_netlist_series_path_gives_r_ac_at_f0(tmp_path, kit_itf, temp, key, tol):
    """The model's series path (its shunt elements removed) at 2.44 GHz: the case's hand R_AC, exact
    at 27 C and within 0.5 % at 85 and -40 C (the skin resistors' fitted tc1/tc2)."""
    case = load_case()
    model = write_model(case, str(tmp_path), kit_itf, shunts=False)
    got = run_ngspice(deck(model, temp, ac=True), str(tmp_path), ["zr_meas"])
    assert got["zr_meas"] == pytest.approx(case["leads"][key], rel=tol)


def test_no_value_names_temper_and_every_resistor_is_plain(kit_itf):
    """ngspice turns an element whose value names temper into a behavioural source (noiseless, and
    an inductor stalls transients): no element, .param or .func may reach temper; every series
    resistor carries its temperature as tc1 (and tc2)."""
    stk = spiral.stack(kit_itf)
    g = geom(load_case(), leads=True)
    text = spiral.netlist("case", spiral.design(g, stk), stk)
    body = "\n".join(ln.split(";")[0] for ln in text.splitlines() if not ln.startswith("*"))
    assert "temper" not in body.lower()
    assert ".func" not in body.lower()
    resistors = [ln for ln in body.splitlines() if re.match(r"^R\w*\s", ln)]
    series = [ln for ln in resistors if not ln.startswith("Rsub")]
    assert len(series) == 6
    assert all(re.search(r"\btc1=-?[\d.]", ln) for ln in series)
    inductors = [ln for ln in body.splitlines() if re.match(r"^L\w*\s", ln)]
    assert len(inductors) == 5


def sp_deck(name, model, rsh2, rsh1, temp):
    return "\n".join([
        f"spiral.py test: S-parameters of spiral_{name}",
        f".param tm2_rsh={rsh2} tm1_rsh={rsh1}",
        f".temp {temp}",
        ".csparam Rbase=50",
        f".include {model}",
        "V1 a 0 dc 0 ac 1 portnum 1 z0 50",
        "V2 b 0 dc 0 ac 0 portnum 2 z0 50",
        f"X1 a b 0 spiral_{name}",
        ".sp lin 201 0.5G 2.5G",     # 10 MHz steps: 2.44 GHz on a point
        ".control",
        "set num_threads=1",
        "run",
        "wrs2p sp.s2p",
        'echo "done = 1"',
        ".endc", ".end", ""])


def extracted(tmp_path, name, model, corner):
    r2, r1, temp = CORNERS[corner]
    run_ngspice(sp_deck(name, model, r2, r1, temp), str(tmp_path), ["done"])
    return extract.extract(*extract.read(str(tmp_path / "sp.s2p")), name)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_extractor_reads_the_generators_l_within_2_percent(tmp_path, kit_itf, corner):
    """Every table spiral, whole model, at each corner: tools/extract.py's L over 0.5 to 1 GHz within
    2 % of the generator's L (L_GH, the drawn geometry's DC inductance; review R14)."""
    stk = spiral.stack(kit_itf)
    for name, g in table()["spiral"].items():
        model = write_model(None, str(tmp_path), kit_itf, name=name, g=g)
        got = extracted(tmp_path, name, model, corner)
        l_gh = spiral.design(g, stk)["L_gh"] * 1e9
        print(f"{corner} {name}: extracted {got['l_nh']:.4f} nH, generator {l_gh:.4f} nH "
              f"({(got['l_nh']/l_gh - 1)*100:+.2f} %)")
        assert got["l_nh"] == pytest.approx(l_gh, rel=0.02), name


@pytest.mark.parametrize("corner", list(CORNERS))
def test_extractor_q_at_f0_comes_from_r_ac(tmp_path, kit_itf, corner):
    """Series path (shunts removed), port 2 shorted: Q = omega L/R, so the R the extractor implies,
    omega0 l_f0/q, is R_AC: the skin-depth formula per metal (written here) on the generator's squares,
    plus the vias, within 0.5 % at the corner's temperature."""
    r2, r1, temp = CORNERS[corner]
    f2, f1 = 1 + 3800e-6 * (temp - 27), 1 + 3700e-6 * (temp - 27)
    stk = spiral.stack(kit_itf)
    for name, g in table()["spiral"].items():
        dsg = spiral.design(g, stk)
        model = write_model(None, str(tmp_path), kit_itf, shunts=False, name=name, g=g)
        got = extracted(tmp_path, name, model, corner)
        rac = (r2 * f2 * (dsg["sq_a"] + dsg["sq_b"]) * law(r2 * f2, stk["t_tm2"])
               + r1 * f1 * dsg["sq_under"] * law(r1 * f1, stk["t_tm1"]) + dsg["r_vias"] * f1)
        r_read = W0 * got["l_f0_nh"] * 1e-9 / got["q"]
        assert r_read == pytest.approx(rac, rel=5e-3), name


NOISE_DECK = """spiral.py test: one-port noise temperature, b shorted
.param tm2_rsh={r2} tm1_rsh={r1}
.temp {temp}
.include {model}
I1 0 a dc 0 ac 1
X1 a 0 0 spiral_{name}
.control
set num_threads=1
ac lin 1 2.44G 2.44G
let rz = real(v(a))
set rzv = $&rz
option sparse
noise v(a) I1 lin 1 2.44G 2.44G
let tn = onoise_spectrum^2/(4*1.380649e-23*$rzv)
echo "tn_k = $&tn"
.endc
.end
"""


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_models_make_the_noise_of_their_temperature(tmp_path, kit_itf, corner):
    """R13: each table model's one-port noise temperature at 2.44 GHz (S_v/(4 k Re Z), .noise on the
    Sparse solver) equals the circuit's temperature within 0.1 %."""
    r2, r1, temp = CORNERS[corner]
    for name, g in table()["spiral"].items():
        model = write_model(None, str(tmp_path), kit_itf, name=name, g=g)
        got = run_ngspice(NOISE_DECK.format(r2=r2, r1=r1, temp=temp, model=model, name=name),
                          str(tmp_path), ["tn_k"])
        assert got["tn_k"] == pytest.approx(temp + 273.15, rel=1e-3), name


def test_noise_check_catches_a_resistor_that_names_temper(tmp_path):
    """The same measurement on the fault it guards against: a resistor whose value names temper is
    noiseless in ngspice 45 (tools/spiral.py's docstring), so its noise temperature reads about 0."""
    model = tmp_path / "bad.sp"
    model.write_text(".subckt spiral_bad a b sub\n"
                     "L1 a n1 1n\n"
                     "R1 n1 b r={5*(1+0.0038*(temper-27))}\n"
                     ".ends spiral_bad\n")
    got = run_ngspice(NOISE_DECK.format(r2=0.011, r1=0.018, temp=27, model=str(model), name="bad"),
                      str(tmp_path), ["tn_k"])
    assert got["tn_k"] < 1.0


def test_generator_writes_each_table_spiral(tmp_path, kit_itf):
    """Every spiral of tools/geometry.toml is generated with the a b sub interface."""
    for name in table()["spiral"]:
        out = tmp_path / f"{name}.sp"
        assert spiral.main([name, "--itf", kit_itf, "-o", str(out)]) == 0
        assert f".subckt spiral_{name} a b sub" in out.read_text()


# ---- the layer stack ------------------------------------------------------------------------

def test_stack_heights_of_a_small_stack():
    stk = spiral.stack(os.path.join(CASE_DIR, "stack_small.itf"))
    assert stk["h_tm1"] == pytest.approx(4e-6)
    assert stk["er_tm1"] == pytest.approx(2.0)
    assert stk["h_tm2"] == pytest.approx(9e-6)
    assert stk["er_tm2"] == pytest.approx(9 / 3.25)
    assert stk["h_gap"] == pytest.approx(3e-6)
    assert stk["er_gap"] == pytest.approx(4.0)
    assert stk["t_tm2"] == pytest.approx(3e-6) and stk["t_tm1"] == pytest.approx(2e-6)


def test_kit_stack_topmetal2(kit_itf):
    """The kit's stack as the netlists' headers state it: TopMetal2 3 um thick, 11.63 um up."""
    stk = spiral.stack(kit_itf)
    assert stk["t_tm2"] == pytest.approx(3.0e-6)
    assert stk["h_tm2"] == pytest.approx(11.63e-6, rel=1e-6)
    assert stk["h_gap"] == pytest.approx(2.8e-6, rel=1e-6)


def test_missing_stack_fails_with_a_clear_message(tmp_path):
    missing = str(tmp_path / "nokit_typ.itf")
    with pytest.raises(spiral.StackError, match=r"layer stack not found: .*nokit_typ\.itf"):
        spiral.stack(missing)
    out = tmp_path / "lg.sp"
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "spiral.py"), "lg",
                           "--itf", missing, "-o", str(out)], capture_output=True, text=True)
    assert proc.returncode != 0
    assert "layer stack not found" in proc.stderr and "nokit_typ.itf" in proc.stderr
    assert not out.exists()


def test_garbled_stack_line_fails_with_its_line_number():
    with pytest.raises(spiral.StackError, match=r"stack_bad_line\.itf:3: cannot parse"):
        spiral.stack(os.path.join(CASE_DIR, "stack_bad_line.itf"))


# ---- bad input (review R22): each case file under tests/cases/spiral/bad/ says what it holds ----

BAD = os.path.join(CASE_DIR, "bad")
BAD_CASES = {
    # file: (spiral name, words the message must hold)
    "n_nan.toml": ("lg", ["spiral.n", "not a finite number"]),
    "n_inf.toml": ("lg", ["spiral.n", "not a finite number"]),
    "n_zero.toml": ("lg", ["spiral.n", "must be above 0"]),
    "n_half.toml": ("lg", ["spiral.n", "whole turns"]),
    "w_true.toml": ("lg", ["spiral.w", "a number is needed"]),
    "d_string.toml": ("lg", ["spiral.d", "a number is needed"]),
    "d_negative.toml": ("lg", ["spiral.d", "must be at least"]),
    "s_zero.toml": ("lg", ["spiral.s", "must be at least"]),
    "lead_nan.toml": ("lg", ["lead_b", "not a finite number"]),
    "lead_short.toml": ("lg", ["lead_a", "[length, width]"]),
    "too_many_turns.toml": ("lg", ["do not fit"]),
    "missing_w.toml": ("lg", ["w is missing"]),
    "utf16.toml": ("lg", ["UTF-16"]),
    "cp1252.toml": ("lg", ["not UTF-8", "cp1252"]),
    "not_toml.toml": ("lg", ["cannot parse"]),
}


@pytest.mark.parametrize("fname", sorted(BAD_CASES))
def test_bad_geometry_is_refused_with_a_message(tmp_path, kit_itf, fname):
    name, words = BAD_CASES[fname]
    out = tmp_path / "out.sp"
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "spiral.py"), name,
                           "-t", os.path.join(BAD, fname), "--itf", kit_itf, "-o", str(out)],
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "Traceback" not in proc.stderr, proc.stderr
    for w in words:
        assert w in proc.stderr, (w, proc.stderr)
    assert not out.exists()


@pytest.mark.parametrize("rho", ["nan", "inf", "0", "-50", "fifty"])
def test_bad_substrate_resistivity_is_refused(tmp_path, kit_itf, rho):
    out = tmp_path / "out.sp"
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "spiral.py"), "lg",
                           "--itf", kit_itf, "--rho-sub", rho, "-o", str(out)],
                          capture_output=True, text=True)
    assert proc.returncode != 0 and "Traceback" not in proc.stderr
    assert "rho" in proc.stderr.lower()
    assert not out.exists()


def test_bad_case_files_are_each_tested():
    assert sorted(f for f in os.listdir(BAD) if f.endswith(".toml")) == sorted(BAD_CASES)
