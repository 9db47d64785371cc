#!/usr/bin/env python3
"""Lumped 2-pi model of a square planar spiral in TopMetal2 with a TopMetal1 underpass.

Writes `.subckt spiral_NAME a b sub` (a: outer end, at the pad or supply; b: core end; sub: the
substrate's ground) from turns n, outer diameter d, width w and spacing s (tools/geometry.toml),
the kit's layer stack (libs.tech/parasitics/itf/sg13g2_typ.itf) and the substrate resistivity.

Equations (all lengths in metres inside this file, um in the table):
  d_in  = d - 2 n w - 2 (n - 1) s,  d_avg = (d + d_in)/2,  rho_fill = (d - d_in)/(d + d_in)
  L     = K1 mu0 n^2 d_avg / (1 + K2 rho_fill), K1 = 2.34, K2 = 2.75 (square)
          Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral
          inductances", IEEE JSSC 34(10), 1999, Section II-A (modified Wheeler formula), Table I.
  l     = 4 n d_avg  (centre-line length of the turns; exact for a square spiral of whole turns)
  R_DC  = tm2_rsh l / w (1 + 3800e-6 (T - 27))  (SG13G2 Process Specification, section 2.13)
  R_AC  = rho l / (w delta (1 - exp(-t/delta))), delta = sqrt(rho / (pi f mu0)), rho = rsh(T) t
  Cox   = l w eps_ox / (2 h) at each end (h: TopMetal2 to silicon, eps_ox: series mean of the stack)
  Cp    = n w^2 eps_ox / h(TM2-TM1) across the spiral (underpass overlaps)
  Rsub Csi = eps_r(Si) eps_0 rho_sub, sized from the spiral's area (see substrate()).
The skin effect is a series R_DC with one R||L section per conductor, at DC a short. At 27 C
the section's reactance at f0 = 2.44 GHz is four times its resistance, R = (17/16) (R_AC - R_DC):
its real part at f0 is then R_AC - R_DC exactly, and the inductance it adds there (a quarter of
R_AC - R_DC over omega0) comes off the main L, so that L and R_AC are both exact at f0.
Sheet resistances are the global parameters tm2_rsh and tm1_rsh (never defined here). Every
resistance follows the simulation temperature through `temper`; inductances do not (ngspice
turns an inductor whose value names `temper` into a behavioural source, which stalls transients),
so the section's inductance is set at 27 C, and its real part at f0 follows R_AC - R_DC to about
3 % of itself over -40 to 85 C (X = 4 R keeps the section nearly linear in R).
"""
import argparse
import math
import os
import re
import sys
import tomllib

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
EPS_SI = 11.9            # relative permittivity of silicon
RHO_SUB_OHM_CM = 50.0    # SG13G2 Process Specification, 2.13: substrate resistivity RSBLK 37.5/50/62.5
TC_TM2 = 3800e-6         # SG13G2 Process Specification, 2.13: TC1RSTM2
TC_TM1 = 3700e-6         # SG13G2 Process Specification, 2.13: TC1RSTM1
F0 = 2.44e9              # the band centre, where R_AC is made exact
SKIN_X = 17 / 16         # skin section R over (R_AC - R_DC): R X^2/(R^2 + X^2) with X = 4 R
K1_SQ, K2_SQ = 2.34, 2.75  # Mohan et al. 1999, Table I, square
VIA_TV2_R = 1.1          # itf: TopVia2 RPV (ohm per via), AREA 0.81 um^2
VIA_TV2_PITCH = 1.9e-6   # 0.9 um via with 1.0 um spacing (estimate of the array pitch)

DEFAULT_ITF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")


class StackError(Exception):
    pass


def parse_itf(path):
    """Layers of an ITF file, top first: dicts with kind, name, t (m) and er or rpsq."""
    if not os.path.isfile(path):
        raise StackError(f"layer stack not found: {path}")
    layers = []
    pat = re.compile(r"^(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}\s*$")
    with open(path) as fh:
        for num, raw in enumerate(fh, 1):
            line = raw.strip()
            if not line or line.startswith("$"):
                continue
            if not line.startswith(("DIELECTRIC", "CONDUCTOR")):
                continue   # TECHNOLOGY, VIA and the like are not part of the vertical stack
            m = pat.match(line)
            if not m:
                raise StackError(f"{path}:{num}: cannot parse layer line: {line!r}")
            fields = {}
            for item in m.group(3).split():
                if "=" not in item:
                    raise StackError(f"{path}:{num}: bad field {item!r}")
                k, v = item.split("=", 1)
                fields[k.upper()] = v
            try:
                lay = {"kind": m.group(1), "name": m.group(2),
                       "t": float(fields["THICKNESS"]) * 1e-6}
                if m.group(1) == "DIELECTRIC":
                    lay["er"] = float(fields["ER"])
                else:
                    lay["rpsq"] = float(fields["RPSQ"])
            except (KeyError, ValueError) as exc:
                raise StackError(f"{path}:{num}: missing or bad THICKNESS/ER/RPSQ: {exc}")
            if lay["t"] <= 0:
                raise StackError(f"{path}:{num}: thickness must be positive")
            layers.append(lay)
    return layers


def stack(path=DEFAULT_ITF):
    """Heights and permittivities that the models need, from the ITF (listed top first:
    a conductor's bottom is the top of the dielectrics listed below it)."""
    layers = parse_itf(path)
    diel = []            # (z_bottom, z_top, er), built from the bottom up
    z = 0.0
    bottoms = {}
    thick = {}
    for lay in reversed(layers):
        if lay["kind"] == "DIELECTRIC":
            diel.append((z, z + lay["t"], lay["er"]))
            z += lay["t"]
        else:
            bottoms[lay["name"]] = z
            thick[lay["name"]] = lay["t"]
    for need in ("TopMetal2", "TopMetal1"):
        if need not in bottoms:
            raise StackError(f"{path}: no CONDUCTOR {need} in the stack")
    if not diel:
        raise StackError(f"{path}: no DIELECTRIC layers")

    def eps_between(lo, hi):
        acc = 0.0
        for zb, zt, er in diel:
            ov = min(hi, zt) - max(lo, zb)
            if ov > 0:
                acc += ov / er
        if acc <= 0:
            raise StackError(f"{path}: no dielectric between {lo} and {hi} m")
        return (hi - lo) / acc

    h2 = bottoms["TopMetal2"]
    h1 = bottoms["TopMetal1"]
    gap = h2 - (h1 + thick["TopMetal1"])
    if h1 <= 0 or gap <= 0:
        raise StackError(f"{path}: TopMetal1/TopMetal2 heights do not make sense")
    return {
        "h_tm2": h2, "er_tm2": eps_between(0.0, h2),
        "h_tm1": h1, "er_tm1": eps_between(0.0, h1),
        "h_gap": gap, "er_gap": eps_between(h1 + thick["TopMetal1"], h2),
        "t_tm2": thick["TopMetal2"], "t_tm1": thick["TopMetal1"],
        "source": path,
    }


# ---- closed forms --------------------------------------------------------------------------

def inner_diameter(n, d, w, s):
    return d - 2 * n * w - 2 * (n - 1) * s


def wheeler_l(n, d, w, s):
    """Modified Wheeler formula (Mohan et al. 1999, Section II-A, Table I, square)."""
    din = inner_diameter(n, d, w, s)
    if din <= 0:
        raise ValueError(f"spiral does not fit: inner diameter {din*1e6:.1f} um")
    davg = 0.5 * (d + din)
    fill = (d - din) / (d + din)
    return K1_SQ * MU0 * n * n * davg / (1 + K2_SQ * fill)


def trace_length(n, d, w, s):
    """Centre-line length of n square turns: sum of 4 (d - w - 2 i (w + s)) = 4 n d_avg."""
    din = inner_diameter(n, d, w, s)
    return 4 * n * 0.5 * (d + din)


def bar_l(length, w, t):
    """Self-inductance of a straight rectangular bar (Greenhouse, "Design of planar rectangular
    microelectronic inductors", IEEE Trans. PHP 10(2), 1974, the Grover segment formula)."""
    if length <= 0:
        return 0.0
    return MU0 / (2 * math.pi) * length * (
        math.log(2 * length / (w + t)) + 0.50049 + (w + t) / (3 * length))


def skin_ratio(rsh, t, f):
    """R_AC / R_DC = (t/delta) / (1 - exp(-t/delta)), rho = rsh t."""
    delta = math.sqrt(rsh * t / (math.pi * f * MU0))
    x = t / delta
    return x / (1 - math.exp(-x))


def substrate(area, rho_sub):
    """Rsub and Csi for one end carrying `area` of the footprint: the spreading resistance of a
    disc of equal area on a half-space, rho/(4 a) (Holm, "Electric Contacts", constriction
    resistance), and Csi = eps_r(Si) eps_0 rho / Rsub, so that Rsub Csi = eps_r eps_0 rho."""
    a = math.sqrt(area / math.pi)
    rsub = rho_sub / (4 * a)
    return rsub, EPS_SI * EPS0 * rho_sub / rsub


def vias(w):
    """TopVia2 array under a w-wide trace end: resistance of the array."""
    per_side = max(1, int(w / VIA_TV2_PITCH))
    return VIA_TV2_R / (per_side * per_side)


def design(geom, stk, rho_sub_ohm_cm=RHO_SUB_OHM_CM):
    """Numbers of one spiral that do not depend on corner or temperature (SI units)."""
    n = float(geom["n"])
    d, w, s = (geom[k] * 1e-6 for k in ("d", "w", "s"))
    if n < 1 or w <= 0 or s <= 0 or d <= 0:
        raise ValueError("n >= 1 and positive d, w, s are needed")
    lb, wb = (x * 1e-6 for x in geom.get("lead_b", [0.0, geom["w"]]))
    la, wa = (x * 1e-6 for x in geom.get("lead_a", [0.0, geom["w"]]))
    rho = rho_sub_ohm_cm * 1e-2
    din = inner_diameter(n, d, w, s)
    length = trace_length(n, d, w, s)
    cox_pa = EPS0 * stk["er_tm2"] / stk["h_tm2"]          # F/m^2, TopMetal2 to silicon
    # underpass: from the inner end out across the turns, with a turn's width of margin
    lu = 0.5 * (d - din) + w if n > 1 else 0.0
    out = {
        "n": n, "d": d, "w": w, "s": s, "d_in": din, "length": length,
        "L_spiral": wheeler_l(n, d, w, s),
        "sq_spiral": length / w,
        "sq_under": lu / w, "l_under": lu, "r_vias": 2 * vias(w) if n > 1 else 0.0,
        "cox_end": length * w * cox_pa / 2,
        "cp": n * w * w * EPS0 * stk["er_gap"] / stk["h_gap"] if n > 1 else 0.0,
        "cox_under": lu * w * EPS0 * stk["er_tm1"] / stk["h_tm1"],
        "t": stk["t_tm2"], "rho_sub": rho,
        "area": d * d,
    }
    # each end carries half the footprint (outer end) and half (inner end plus the middle)
    # in the 2-pi: a quarter at each end and a half at the middle node
    out["rsub_end"], out["csi_end"] = substrate(out["area"] / 4, rho)
    out["rsub_mid"], out["csi_mid"] = substrate(out["area"] / 2, rho)
    for tag, ll, wl in (("b", lb, wb), ("a", la, wa)):
        out[f"lead_{tag}"] = (ll, wl)
        out[f"L_lead_{tag}"] = bar_l(ll, wl, stk["t_tm2"])
        out[f"sq_lead_{tag}"] = ll / wl if ll > 0 else 0.0
        out[f"cox_lead_{tag}"] = ll * wl * cox_pa
    out["L_total"] = out["L_spiral"] + out["L_lead_a"] + out["L_lead_b"]
    return out


def values(dsg, tm2_rsh, tm1_rsh, temp):
    """Element values at one corner and temperature, exactly as the netlist's expressions
    evaluate them (used by the tests and for design)."""
    r2 = tm2_rsh * (1 + TC_TM2 * (temp - 27))
    r1 = tm1_rsh * (1 + TC_TM1 * (temp - 27))
    k = skin_ratio(r2, dsg["t"], F0)
    k27 = skin_ratio(tm2_rsh, dsg["t"], F0)
    w0 = 2 * math.pi * F0
    v = {"rsh2": r2, "rsh1": r1, "k": k}
    for part, sq, lind in (("sp", dsg["sq_spiral"] / 2, dsg["L_spiral"] / 2),
                           ("la", dsg["sq_lead_a"], dsg["L_lead_a"]),
                           ("lb", dsg["sq_lead_b"], dsg["L_lead_b"])):
        rdc = r2 * sq
        dr = rdc * (k - 1)                  # R_AC - R_DC at f0 and temp
        dr27 = tm2_rsh * sq * (k27 - 1)     # the same at 27 C, which sets the inductances
        v[f"rdc_{part}"] = rdc
        v[f"rsk_{part}"] = SKIN_X * dr      # R||L section: real part dr at f0 where X = 4 R
        v[f"lsk_{part}"] = 4 * SKIN_X * dr27 / w0
        v[f"l_{part}"] = lind - dr27 / (4 * w0)   # the section adds R X^2/(R^2+X^2)/4 = dr/4 at f0
    v["r_under"] = r1 * dsg["sq_under"] + dsg["r_vias"]
    return v


def netlist(name, geom, dsg, stk):
    g = geom
    um = lambda x: f"{x*1e6:.4g}u"
    fF = lambda x: f"{x*1e15:.5g}f"
    nH = lambda x: f"{x*1e9:.5g}n"
    lb, wb = dsg["lead_b"]
    la, wa = dsg["lead_a"]
    lines = [
        f"* spiral_{name}: generated by tools/spiral.py from tools/geometry.toml; do not edit.",
        f"* square spiral in TopMetal2, n={g['n']:g} d={g['d']:g}u w={g['w']:g}u s={g['s']:g}u "
        f"(d_in={dsg['d_in']*1e6:.1f}u, trace {dsg['length']*1e6:.0f}u),",
        f"* TopMetal1 underpass {dsg['l_under']*1e6:.0f}u; leads: b {lb*1e6:g}u x {wb*1e6:g}u, "
        f"a {la*1e6:g}u x {wa*1e6:g}u (TopMetal2).",
        f"* stack: {stk['source']}: h(TM2)={stk['h_tm2']*1e6:.3f}u er={stk['er_tm2']:.3f}, "
        f"h(TM2-TM1)={stk['h_gap']*1e6:.3f}u er={stk['er_gap']:.3f}, "
        f"h(TM1)={stk['h_tm1']*1e6:.3f}u, t(TM2)={stk['t_tm2']*1e6:.3g}u; "
        f"rho_sub={dsg['rho_sub']*100:g} ohm cm.",
        "* a: outer end (pad or supply side), b: core end, sub: substrate ground.",
        "* L: modified Wheeler (Mohan, Hershenson, Boyd, Lee, IEEE JSSC 1999, II-A, Table I);",
        f"* spiral {nH(dsg['L_spiral'])}H, leads {nH(dsg['L_lead_b'])}H (b) and "
        f"{nH(dsg['L_lead_a'])}H (a) (Greenhouse 1974, straight bar); total {nH(dsg['L_total'])}H.",
        "* Needs the global parameters tm2_rsh and tm1_rsh (ohm/sq at 27 C), set by the deck or",
        "* the sign-off corner; resistances follow the simulation temperature (3800/3700 ppm/K).",
        f".subckt spiral_{name} a b sub",
        f".param sq_sp={dsg['sq_spiral']/2:.6g} l_sp={dsg['L_spiral']/2:.6g}"
        "   ; per half: squares and inductance",
        f".param sq_la={dsg['sq_lead_a']:.6g} l_la={dsg['L_lead_a']:.6g}"
        f" sq_lb={dsg['sq_lead_b']:.6g} l_lb={dsg['L_lead_b']:.6g}",
        f".param sq_un={dsg['sq_under']:.6g} r_via={dsg['r_vias']:.6g}"
        "   ; underpass squares (TopMetal1), TopVia2 arrays at both ends",
        f".param tm={dsg['t']:.6g} f0={F0:g} w0={2*math.pi*F0:.8g} mu0={MU0:.8g}",
        "* TopMetal2 sheet resistance at the simulation temperature, and the skin ratio at f0",
        f".func rs2() {{tm2_rsh*(1+{TC_TM2:g}*(temper-27))}}",
        f".func rs1() {{tm1_rsh*(1+{TC_TM1:g}*(temper-27))}}",
        ".func skx() {tm/sqrt(rs2()*tm/(pi*f0*mu0))}",
        ".func skk() {skx()/(1-exp(-skx()))}",
        "* the skin ratio at 27 C, for the inductances (no temper in an inductor's value)",
        ".param skx27={tm/sqrt(tm2_rsh*tm/(3.14159265358979*f0*mu0))}",
        ".param skk27={skx27/(1-exp(-skx27))}",
        "* a conductor of sq squares: R_DC = rs2 sq; section R||L with X = 4 R at f0 and 27 C,",
        "* R = (17/16) R_DC (k - 1), real part R_DC (k - 1) at f0; the section's inductance at",
        "* f0, R_DC (k - 1)/(4 w0), comes off the main L",
        ".func rdc(sq) {rs2()*sq}",
        f".func rsk(sq) {{{SKIN_X:.6g}*rs2()*sq*(skk()-1)}}",
        f".func lsk(sq) {{{4*SKIN_X:.6g}*tm2_rsh*sq*(skk27-1)/w0}}",
        ".func lmain(l, sq) {l-tm2_rsh*sq*(skk27-1)/(4*w0)}",
    ]
    body = []
    # outer-end lead (a side), only where that end returns to the core
    if la > 0:
        body += [
            "* lead at a: back to the core (its oxide capacitance sits with Cox1)",
            "Lla a la1 l={lmain(l_la, sq_la)}",
            "Rla la1 la2 r={rdc(sq_la)}",
            "Rsla la2 n1 r={rsk(sq_la)}",
            "Lsla la2 n1 l={lsk(sq_la)}",
        ]
        na = "n1"
    else:
        na = "a"
    nb = "n2" if lb > 0 else "b"
    body += [
        "* outer half of the spiral",
        f"L1 {na} h1 l={{lmain(l_sp, sq_sp)}}",
        "R1 h1 h2 r={rdc(sq_sp)}",
        "Rs1 h2 m r={rsk(sq_sp)}     ; skin-effect section",
        "Ls1 h2 m l={lsk(sq_sp)}",
        "* inner half",
        "L2 m h3 l={lmain(l_sp, sq_sp)}",
        "R2 h3 h4 r={rdc(sq_sp)}",
        "Rs2 h4 ni r={rsk(sq_sp)}",
        "Ls2 h4 ni l={lsk(sq_sp)}",
        "* underpass from the inner end (TopMetal1 and two TopVia2 arrays)",
        f"Ru ni {nb} r={{rs1()*sq_un+r_via}}",
        f"Cp {na} {nb} {fF(dsg['cp'])}     ; n w^2 eps/h(TM2-TM1): underpass under the turns",
        "* oxide and substrate: a quarter of the trace at each end, a half at the middle",
        f"Cox1 {na} s1 {fF(dsg['cox_end']/2 + dsg['cox_lead_a'])}   ; with the a lead",
        f"Rsub1 s1 sub {dsg['rsub_end']:.5g}",
        f"Csi1 s1 sub {fF(dsg['csi_end'])}",
        f"Coxm m sm {fF(dsg['cox_end'])}",
        f"Rsubm sm sub {dsg['rsub_mid']:.5g}",
        f"Csim sm sub {fF(dsg['csi_mid'])}",
        f"Cox2 {nb} s2 {fF(dsg['cox_end']/2 + dsg['cox_under'] + dsg['cox_lead_b'])}"
        "   ; with the underpass (TM1) and the b lead",
        f"Rsub2 s2 sub {dsg['rsub_end']:.5g}",
        f"Csi2 s2 sub {fF(dsg['csi_end'])}",
    ]
    if lb > 0:
        body += [
            "* lead at b: to the core pin (its oxide capacitance sits with Cox2)",
            "Llb n2 lb1 l={lmain(l_lb, sq_lb)}",
            "Rlb lb1 lb2 r={rdc(sq_lb)}",
            "Rslb lb2 b r={rsk(sq_lb)}",
            "Lslb lb2 b l={lsk(sq_lb)}",
        ]
    return "\n".join(lines + body + [f".ends spiral_{name}", ""])


def load_table(path):
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except FileNotFoundError:
        raise SystemExit(f"spiral.py: geometry table not found: {path}")
    except tomllib.TOMLDecodeError as exc:
        raise SystemExit(f"spiral.py: cannot parse {path}: {exc}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("name", help="spiral name in the table (lg, ls, ld)")
    ap.add_argument("-t", "--table", default=os.path.join(os.path.dirname(__file__), "geometry.toml"))
    ap.add_argument("--itf", default=DEFAULT_ITF)
    ap.add_argument("--rho-sub", type=float, default=RHO_SUB_OHM_CM, help="ohm cm")
    ap.add_argument("-o", "--out", required=True)
    ap.add_argument("--report", action="store_true", help="print the design numbers")
    a = ap.parse_args(argv)
    table = load_table(a.table)
    try:
        geom = table["spiral"][a.name]
    except KeyError:
        raise SystemExit(f"spiral.py: no [spiral.{a.name}] in {a.table}")
    try:
        stk = stack(a.itf)
        dsg = design(geom, stk, a.rho_sub)
    except (StackError, ValueError, KeyError) as exc:
        raise SystemExit(f"spiral.py: {exc}")
    text = netlist(a.name, geom, dsg, stk)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as fh:
        fh.write(text)
    if a.report:
        v = values(dsg, 0.011, 0.018, 27)
        print(f"{a.name}: L_spiral={dsg['L_spiral']*1e9:.3f} nH L_total={dsg['L_total']*1e9:.3f} nH "
              f"R_DC(tt)={2*v['rdc_sp']+v['rdc_la']+v['rdc_lb']+v['r_under']:.3f} ohm "
              f"skin k={v['k']:.3f} cox_end={dsg['cox_end']*1e15:.1f} fF cp={dsg['cp']*1e15:.2f} fF "
              f"rsub_end={dsg['rsub_end']:.0f} csi_end={dsg['csi_end']*1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
