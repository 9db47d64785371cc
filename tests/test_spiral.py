"""Tests of tools/spiral.py on stated cases (tests/cases/spiral/; their numbers are worked by hand
in the case files' comments): the modified Wheeler inductance, the DC resistance at 27 C and at
85 C and -40 C, the TopMetal2 skin ratio at 2.44 GHz, the layer-stack reader, and the generated
netlist's own elements run in ngspice (R_DC at DC, R_AC and L at 2.44 GHz)."""
import math
import os
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import CASES, ROOT, run_ngspice

import spiral

CASE_DIR = os.path.join(CASES, "spiral")
TSM = 3.0e-6              # TopMetal2 thickness of the kit's stack (sg13g2_typ.itf)
TT_RSH2, TT_RSH1 = 0.011, 0.018


def load_case():
    with open(os.path.join(CASE_DIR, "square_n3.toml"), "rb") as fh:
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
    sheet = 4e-7 * math.pi * n * n * davg * 1.27 / 2 * (math.log(2.07 / rho) + 0.18 * rho
                                                          + 0.13 * rho * rho)
    assert sheet * 1e9 == pytest.approx(c["L_sheet_nh"], rel=2e-5)
    assert spiral.wheeler_l(n, d, w, s) == pytest.approx(sheet, rel=0.03)


def test_trace_length_is_four_n_davg_and_the_sum_of_the_sides():
    c = load_case()["case"]
    n, d, w, s = int(c["n"]), c["d"] * 1e-6, c["w"] * 1e-6, c["s"] * 1e-6
    sides = sum(4 * (d - w - 2 * i * (w + s)) for i in range(n))
    got = spiral.trace_length(n, d, w, s)
    assert got * 1e6 == pytest.approx(c["length_um"], rel=1e-9)
    assert got == pytest.approx(sides, rel=1e-12)


@pytest.mark.parametrize("temp,key", [(27, "rdc_27"), (85, "rdc_85"), (-40, "rdc_m40")])
def test_dc_resistance_of_the_turns(temp, key):
    """rsh l / w with 3800 ppm/K: values() (what the netlist's expressions give) against the case."""
    case = load_case()
    dsg = spiral.design(geom(case), fake_stack())
    v = spiral.values(dsg, TT_RSH2, TT_RSH1, temp)
    assert 2 * v["rdc_sp"] == pytest.approx(case["case"][key], rel=2e-5)
    assert v["rdc_la"] == 0 and v["rdc_lb"] == 0


def test_skin_ratio_of_topmetal2_at_2p44_ghz():
    c = load_case()["case"]
    assert spiral.skin_ratio(TT_RSH2, TSM, 2.44e9) == pytest.approx(c["skin_27"], rel=2e-5)
    rsh85 = TT_RSH2 * (1 + 3800e-6 * 58)
    assert spiral.skin_ratio(rsh85, TSM, 2.44e9) == pytest.approx(c["skin_85"], rel=2e-5)
    # the architecture's "about 2 R_DC at 2.44 GHz in TopMetal2"
    assert 1.9 < c["skin_27"] < 2.1


def test_lead_inductance_greenhouse_bar():
    lc = load_case()["leads"]
    assert spiral.bar_l(100e-6, 10e-6, TSM) * 1e12 == pytest.approx(lc["L_lead_b_ph"], rel=2e-5)
    assert spiral.bar_l(50e-6, 10e-6, TSM) * 1e12 == pytest.approx(lc["L_lead_a_ph"], rel=2e-5)


def test_rl_section_evaluated_gives_r_ac_and_l_at_f0():
    """The series chain R_DC + (Rsk || Lsk) + L_main of values(), evaluated at 2.44 GHz and 27 C:
    real part R_AC (the case's), imaginary part omega0 times the model's L; at DC, R_DC."""
    case = load_case()
    dsg = spiral.design(geom(case, leads=True), fake_stack())
    v = spiral.values(dsg, TT_RSH2, TT_RSH1, 27)
    w0 = 2 * math.pi * spiral.F0
    z = 0j
    for part, count in (("sp", 2), ("la", 1), ("lb", 1)):
        zs = v[f"rsk_{part}"] * 1j * w0 * v[f"lsk_{part}"] / (v[f"rsk_{part}"] + 1j * w0 * v[f"lsk_{part}"])
        z += count * (v[f"rdc_{part}"] + zs + 1j * w0 * v[f"l_{part}"])
    z += v["r_under"]
    lc = case["leads"]
    assert z.real == pytest.approx(lc["rac_27"], rel=2e-5)
    assert z.imag / w0 * 1e9 == pytest.approx(lc["l_f0_nh"], rel=2e-5)
    rdc = 2 * v["rdc_sp"] + v["rdc_la"] + v["rdc_lb"] + v["r_under"]
    assert rdc == pytest.approx(lc["rdc_27"], rel=2e-5)


# ---- the generated netlist, run in ngspice ----------------------------------------------------

SHUNT = re.compile(r"^(C\w*|Rsub\w*)\s", re.I)


def write_model(case, folder, itf, shunts=True):
    dsg = spiral.design(geom(case, leads=True), spiral.stack(itf))
    text = spiral.netlist("case", geom(case, leads=True), dsg, spiral.stack(itf))
    if not shunts:
        kept, dropped = [], []
        for ln in text.splitlines():
            (dropped if SHUNT.match(ln) else kept).append(ln)
        names = sorted(ln.split()[0] for ln in dropped)
        # the shunt elements of the 2-pi; a change in topology must show up here
        assert names == sorted(["Cp", "Cox1", "Rsub1", "Csi1", "Coxm", "Rsubm", "Csim",
                                "Cox2", "Rsub2", "Csi2"]), names
        text = "\n".join(kept) + "\n"
    path = os.path.join(folder, "spiral_case.sp")
    with open(path, "w") as fh:
        fh.write(text)
    return path


def deck(model, temp, ac):
    lines = [
        "spiral.py test: the generated model between a (1 A in) and b (grounded)",
        f".param tm2_rsh={TT_RSH2} tm1_rsh={TT_RSH1}",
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
            "let zl = imag(v(a)) / (2 * pi * 2.44e9)",
            'echo "zr_meas = $&zr"',
            'echo "zl_meas = $&zl"',
        ]
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.mark.parametrize("temp,key", [(27, "rdc_27"), (85, "rdc_85"), (-40, "rdc_m40")])
def test_netlist_gives_r_dc_at_dc(tmp_path, kit_itf, temp, key):
    """The whole generated model (shunts included; they are open at DC), b and sub grounded."""
    case = load_case()
    model = write_model(case, str(tmp_path), kit_itf)
    got = run_ngspice(deck(model, temp, ac=False), str(tmp_path), ["rdc_meas"])
    assert got["rdc_meas"] == pytest.approx(case["leads"][key], rel=1e-4)


def test_netlist_series_path_gives_r_ac_and_l_at_f0_at_27c(tmp_path, kit_itf):
    """The model's series path (its shunt elements removed) at 2.44 GHz, 27 C."""
    case = load_case()
    model = write_model(case, str(tmp_path), kit_itf, shunts=False)
    got = run_ngspice(deck(model, 27, ac=True), str(tmp_path), ["rdc_meas", "zr_meas", "zl_meas"])
    lc = case["leads"]
    assert got["rdc_meas"] == pytest.approx(lc["rdc_27"], rel=1e-4)
    assert got["zr_meas"] == pytest.approx(lc["rac_27"], rel=1e-4)
    assert got["zl_meas"] * 1e9 == pytest.approx(lc["l_f0_nh"], rel=1e-4)


def test_netlist_series_path_at_85c(tmp_path, kit_itf):
    """At 85 C: R_DC exact; R_AC within 3 % of its skin part (the sections' inductances stay at
    their 27 C values, as the module's docstring says)."""
    case = load_case()
    model = write_model(case, str(tmp_path), kit_itf, shunts=False)
    got = run_ngspice(deck(model, 85, ac=True), str(tmp_path), ["rdc_meas", "zr_meas"])
    lc = case["leads"]
    assert got["rdc_meas"] == pytest.approx(lc["rdc_85"], rel=1e-4)
    assert abs(got["zr_meas"] - lc["rac_85"]) <= 0.03 * lc["skin_part_85"]


def test_no_inductor_value_depends_on_temper(kit_itf):
    """ngspice turns an inductor whose value names temper into a behavioural source (transients
    stall): no L line may reach temper, directly or through a .func or .param."""
    case = load_case()
    stk = spiral.stack(kit_itf)
    g = geom(case, leads=True)
    text = spiral.netlist("case", g, spiral.design(g, stk), stk)
    defs = {}
    for m in re.finditer(r"^\.func\s+(\w+)\s*\([^)]*\)\s*\{(.*)\}\s*$", text, re.M):
        defs[m.group(1).lower()] = m.group(2)
    for m in re.finditer(r"^\.param\s+(.*)$", text, re.M):
        for name, val in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", m.group(1)):
            defs[name.lower()] = val

    def reaches_temper(expr, seen=()):
        for word in re.findall(r"[A-Za-z_]\w*", expr):
            word = word.lower()
            if word == "temper":
                return True
            if word in defs and word not in seen and reaches_temper(defs[word], seen + (word,)):
                return True
        return False

    inductors = [ln for ln in text.splitlines() if re.match(r"^L\w*\s", ln)]
    assert len(inductors) == 8        # two halves and two leads, each a main L and a section's L
    for ln in inductors:
        assert not reaches_temper(ln.split(None, 3)[3]), ln
    resistors = [ln for ln in text.splitlines() if re.match(r"^R\w*\s", ln) and "{" in ln]
    assert resistors and all(reaches_temper(ln.split(None, 3)[3]) for ln in resistors)


def test_generator_writes_each_table_spiral(tmp_path, kit_itf):
    """Every spiral of tools/geometry.toml is generated with the a b sub interface."""
    with open(os.path.join(ROOT, "tools", "geometry.toml"), "rb") as fh:
        table = tomllib.load(fh)
    for name in table["spiral"]:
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
