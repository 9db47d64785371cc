#!/usr/bin/env python3
"""Lumped 2-pi model of a square planar spiral in TopMetal2 with a TopMetal1 underpass and its leads.

Writes `.subckt spiral_NAME a b sub` (a: outer end, at the pad or supply; b: core end; sub: the
substrate's ground) from turns n, outer diameter d, width w and spacing s (tools/geometry.toml),
the kit's layer stack (libs.tech/parasitics/itf/sg13g2_typ.itf) and the substrate resistivity.

The drawn geometry (centre lines, um in the table, metres in this file; p = w + s, D = d - w):
  turns   4 n straight TopMetal2 segments from the outer end A = (-D/2, -D/2): +x D, +y D, -x D,
          then -y, +x, +y, -x ... each pair a pitch p shorter (D - p, D - p, D - 2p, ...), n whole turns
  underpass  from the inner end along -x in TopMetal1, under the turns, to one pitch outside the
          outer turn's centre line (x = -D/2 - p), with a TopVia2 array at each end
  lead b  from there along -x in TopMetal2 (lead_b = [length, width]) to the core pin b
  lead a  from A along -x in TopMetal2 (lead_a; length 0: the pad abuts the outer turn)
Both leads leave on the side facing the core; their currents run opposite ways.

Inductance: Greenhouse's segment summation (Greenhouse, "Design of planar rectangular
microelectronic inductors", IEEE Trans. Parts, Hybrids and Packaging 10(2), 1974):
  L = sum_i L_i + sum_(i != j) s_ij M_ij over every pair of parallel segments, s_ij = +1 for
  currents in the same direction and -1 for opposite ones (perpendicular segments couple nothing)
  L_i   = mu0/(2 pi) l (ln(2 l/(w + t)) + 0.50049 + (w + t)/(3 l))      (a bar's self-inductance)
  M_ij  = mu0/(4 pi) [F(q2 - r1) - F(q2 - r2) - F(q1 - r1) + F(q1 - r2)], F(x) = x asinh(x/g) - sqrt(x^2 + g^2)
          for filaments spanning [r1, r2] and [q1, q2] along their common axis at distance g
          (Grover's parallel filaments; for equal, aligned segments this is Greenhouse's 2 l Q)
  g     = the geometric mean distance: for side-by-side tapes of width w at centre distance c,
          ln g = ln c - 1/(12 (c/w)^2) - 1/(60 (c/w)^4) - 1/(168 (c/w)^6) - 1/(360 (c/w)^8) (Greenhouse);
          for segments on one line, 0.2235 (w + t) (a rectangle's own GMD); across layers, c itself.
This is the uniform-current (DC) inductance L_GH; the model's L at DC is exactly L_GH.
Mohan's modified Wheeler formula (Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for
planar spiral inductances", IEEE JSSC 34(10), 1999) stays as a cross-check (wheeler_l, tests).

Series resistance: R_DC = rsh sq (sq = centre-line length / width), R_AC at f0 = 2.44 GHz from the
skin depth, R_AC = rho l/(w delta (1 - exp(-t/delta))), rho = rsh t, delta = sqrt(rho/(pi f mu0)).
Each side of the model (a: lead a and the outer half of the turns; b: the inner half, the
underpass and lead b) carries R_DC in series with one skin section per metal, R_s || L_s:
  dR  = R_AC - R_DC at f0 and 27 C, from the corner's sheet resistance
  R_s = dR (1 + x0^2)/x0^2,  L_s = dR (1 + x0^2)/(x0 omega0),  x0 = omega0 L_s/R_s = 1/2
so the section's real part at f0 is dR exactly, and its corner (R_s/L_s) sits at twice f0: the
section keeps most of its inductance through the band and gives it up above it. The side's main inductor is
its share of L_GH less L_s, so that L(DC) = L_GH. What the section changes: L(DC) - L(f0) = x0 dR/omega0,
under the trace's internal inductance mu0 t/3 a square (a one-sided current sheet of thickness t,
the same picture as the R_AC formula); L(DC) - L(inf) = L_s = 2.5 dR/omega0. No passive network can
give the R_AC formula with less than 2 dR/omega0 (for any R-L one-port, dR(omega) <= omega (L(0) -
L(inf))/2), which is 1.16 (tt) to 1.31 (ss) times mu0 t/3 a square (1.0 at ff): the formula's R_AC
(2.02 R_DC in TopMetal2 at tt) is above the exact one-sided slab's (Re of (1+j)/(sigma delta)
coth((1+j) t/delta): 1.49 R_DC), whose change is mu0 t/3 a square. The tests list that miss.

Temperature: every resistor is a plain element (no `temper` in any value: ngspice would make it a
noiseless behavioural source). R_DC follows the metal's coefficient (tc1 = 3800 ppm/K TopMetal2,
3700 ppm/K TopMetal1; TopVia2 taken with TopMetal1's). The skin section's inductance is fixed, so its
real part follows R_s the wrong way round (x0 < 1): tc1/tc2 of R_s are fitted (skin_tc) so that
R_AC at f0 tracks the formula over -40 to 85 C at the process's sheet resistances (TopMetal2 7.5,
11, 14.5 mOhm/sq; TopMetal1 15, 18, 21); the netlist's header states the residual.
Every value is a parameter expression of the global parameters tm2_rsh and tm1_rsh (ohm/sq at 27 C,
never defined here: the deck holds typical values, the sign-off corner sets its own).

Oxide and substrate: Cox = l w eps_ox/(2 h) at each end, a half at the middle node;
Cp = n w^2 eps_ox/h(TM2-TM1) across the spiral; Rsub Csi = eps_r(Si) eps_0 rho_sub (substrate()).

The centre-tapped spiral ([ctspiral.NAME]: n, d, w, s, leads, lead_tap) writes
`.subckt spiral_NAME a b tap sub`: a symmetric octagonal spiral of n concentric TopMetal2 rings
(apothem (d - w)/2 - k p, sides at 0, 45, 90 and 135 degrees), each split on the y axis into a left
and a right half. From a, the current runs up the left half of ring 0, crosses to the right half of
ring 1, down to the bottom, across to ring 2's left half, and so on to the innermost ring, whose two
halves meet at the tap; it comes back out by the other halves to b. Rings j and j + 1 cross on the top
side (j even) or the bottom side (j odd) by two 45-degree jogs of one pitch, one of them a TopMetal1
underpass with a TopVia2 array at each end (the underpass falls on half b, then half a, and so on).
The ends leave the outer ring's bottom side one pitch either side of the axis, and `leads` runs both
along -y towards the core. The tap sits on the innermost ring's far side: at the bottom, between
the port leads, for even n; at the top for odd n. `lead_tap` runs along the axis from there, in
TopMetal1 under the turns that it crosses (where it passes a crossing, a drawing takes it one metal
lower; the model keeps TopMetal1) and in TopMetal2 beyond the outer ring for its stated length.
  L      the halves' Greenhouse matrix: L_a, L_b (each half's segments) and M (one half's segments
         against the other's), current taken from a to b, so that L_dd = L_a + L_b + 2 M and
         k = M/sqrt(L_a L_b). Parallel pairs as above; perpendicular pairs nothing; inclined pairs
         (45 and 135 degrees) by Neumann's integral between the centre-line filaments,
         mu0/(4 pi) (u_i . u_j) double integral of 1/r, the inner integral in closed form, the
         outer by Gauss-Legendre on pieces graded towards the ends where two segments meet (the
         tests hold it against Grover's formula for filaments meeting at an angle and against a
         filament sum). The tap lead carries only common-mode current; its own L_GH is in series
         with the tap and its coupling to the halves is left out.
  model  each half is one section of the form above (main L, R_DC, a skin section per metal, its
         L_s off the main L), so the model is a 2-pi with the tap as its middle node; the main
         inductors are coupled by K = M/sqrt(L1 L2), L1 and L2 being L_a, L_b less their skin
         sections' L_s. The pair must stay passive: L1 L2 > M^2 at every corner, a condition that a
         tightly coupled spiral of narrow turns can miss, since the ladder's L_s is 1.46 times the
         trace's internal inductance at tt (above); design refuses such a geometry.
  shunts Cox of each half's winding split between its two ends (the leads' own at a and b, the tap
         lead's at the tap), Rsub-Csi for a quarter of the octagon's area at a and b and a half at
         the tap, and Cp = n w^2 eps_ox/h(TM2-TM1) across a and b.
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
RSH_TM2 = (0.0075, 0.011, 0.0145)   # TopMetal2 sheet resistance, min/typ/max (ohm/sq, 27 C)
RSH_TM1 = (0.015, 0.018, 0.021)     # TopMetal1
T_FIT = (-40.0, 85.0)    # the specification's temperature range, C
F0 = 2.44e9              # the band centre, where R_AC is made exact
W0 = 2 * math.pi * F0
X0 = 0.5                 # skin section's X/R at f0 and 27 C: its corner at f0/X0
VIA_TV2_R = 1.1          # itf: TopVia2 RPV (ohm per via), AREA 0.81 um^2
VIA_TV2_PITCH = 1.9e-6   # 0.9 um via with 1.0 um spacing (estimate of the array pitch)
GMD_SELF = 0.2235        # a rectangle's own GMD over (w + t) (Grover; Greenhouse)
LIMITS_UM = {"d": (20.0, 2000.0), "w": (2.0, 100.0), "s": (2.0, 100.0)}   # WMIN, SMIN of TopMetal2
N_MAX = 20

DEFAULT_ITF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")


class StackError(Exception):
    pass


class GeometryError(ValueError):
    """A geometry value that is missing, not a number, not finite or out of range."""


# ---- reading inputs ------------------------------------------------------------------------

def read_text(path, what):
    """A text file as str: UTF-8 only (a BOM-less UTF-16 or a cp1252 file is refused, not guessed)."""
    try:
        with open(path, "rb") as fh:
            raw = fh.read()
    except FileNotFoundError:
        raise StackError(f"{what} not found: {path}")
    except OSError as exc:
        raise StackError(f"{what} {path}: cannot read: {exc.strerror}")
    if raw.startswith((b"\xff\xfe", b"\xfe\xff")) or (len(raw) > 1 and b"\x00" in raw[:200]):
        raise StackError(f"{what} {path}: UTF-16 (or another wide encoding): UTF-8 text is needed")
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as exc:
        raise StackError(f"{what} {path}: not UTF-8 text (byte 0x{raw[exc.start]:02x} at offset "
                         f"{exc.start}; cp1252?): UTF-8 text is needed")
    return text.removeprefix("\ufeff")


def real(value, name, lo=None, hi=None, lo_open=True):
    """A finite real number from a TOML value (int or float, never a boolean or a string), within
    (lo, hi] (or [lo, hi] with lo_open False); GeometryError names the value otherwise."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise GeometryError(f"{name} = {value!r}: a number is needed")
    x = float(value)
    if not math.isfinite(x):
        raise GeometryError(f"{name} = {value!r}: not a finite number")
    if lo is not None and (x <= lo if lo_open else x < lo):
        raise GeometryError(f"{name} = {value!r}: must be {'above' if lo_open else 'at least'} {lo:g}")
    if hi is not None and x > hi:
        raise GeometryError(f"{name} = {value!r}: must be at most {hi:g}")
    return x


def turns_and_leads(geom, where, leads, min_turns=1):
    """n (whole turns), d, w, s and the named leads ([length, width], default none) of a geometry
    table, each checked; GeometryError names a missing, unknown or bad value."""
    if not isinstance(geom, dict):
        raise GeometryError(f"{where}: a table of n, d, w, s is needed")
    for key in ("n", "d", "w", "s"):
        if key not in geom:
            raise GeometryError(f"{where}: {key} is missing")
    unknown = set(geom) - {"n", "d", "w", "s", *leads}
    if unknown:
        raise GeometryError(f"{where}: unknown keys {sorted(unknown)}")
    n = real(geom["n"], f"{where}.n", 0.0, N_MAX)
    if n != int(n):
        raise GeometryError(f"{where}.n = {geom['n']!r}: whole turns are needed")
    if n < min_turns:
        raise GeometryError(f"{where}.n = {geom['n']!r}: a centre-tapped spiral needs at least "
                            f"{min_turns} turns")
    g = {"n": int(n)}
    for key, (lo, hi) in LIMITS_UM.items():
        g[key] = real(geom[key], f"{where}.{key}", lo, hi, lo_open=False)
    for key in leads:
        lead = geom.get(key, [0.0, g["w"]])
        if not isinstance(lead, list) or len(lead) != 2:
            raise GeometryError(f"{where}.{key} = {lead!r}: [length, width] in um is needed")
        length = real(lead[0], f"{where}.{key}[0] (length)", 0.0, 2000.0, lo_open=False)
        width = real(lead[1], f"{where}.{key}[1] (width)", *LIMITS_UM["w"], lo_open=False)
        g[key] = [length, width]
    return g


def check_geometry(geom, where="spiral"):
    """Validated geometry (um): n (whole turns), d, w, s, lead_a, lead_b ([length, width])."""
    g = turns_and_leads(geom, where, ("lead_a", "lead_b"))
    p = g["w"] + g["s"]
    inner = g["d"] - g["w"] - (2 * g["n"] - 1) * p      # the last segment's centre-line length
    if inner < p:
        raise GeometryError(f"{where}: {g['n']} turns of {g['w']:g} um at {p:g} um pitch do not fit "
                            f"in d = {g['d']:g} um (innermost side {inner:.1f} um, at least {p:g} needed)")
    return g


def parse_itf(path):
    """Layers of an ITF file, top first: dicts with kind, name, t (m) and er or rpsq."""
    text = read_text(path, "layer stack")
    layers = []
    pat = re.compile(r"^(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}\s*$")
    for num, raw in enumerate(text.splitlines(), 1):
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
        vals = [lay["t"], lay.get("er", 1.0), lay.get("rpsq", 1.0)]
        if not all(math.isfinite(v) and v > 0 for v in vals):
            raise StackError(f"{path}:{num}: thickness, ER and RPSQ must be positive finite numbers")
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


def wheeler_l(n, d, w, s, k1=2.34, k2=2.75):
    """Modified Wheeler formula (Mohan et al. 1999, Section II-A, Table I; square K1, K2 by default):
    the cross-check."""
    din = inner_diameter(n, d, w, s)
    if din <= 0:
        raise ValueError(f"spiral does not fit: inner diameter {din*1e6:.1f} um")
    davg = 0.5 * (d + din)
    fill = (d - din) / (d + din)
    return k1 * MU0 * n * n * davg / (1 + k2 * fill)


def bar_l(length, w, t):
    """Self-inductance of a straight rectangular bar (Greenhouse 1974, after Grover)."""
    if length <= 0:
        return 0.0
    return MU0 / (2 * math.pi) * length * (
        math.log(2 * length / (w + t)) + 0.50049 + (w + t) / (3 * length))


def skin_ratio(rsh, t, f):
    """R_AC / R_DC = (t/delta) / (1 - exp(-t/delta)), rho = rsh t."""
    x = math.sqrt(math.pi * f * MU0 * t / rsh)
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


# ---- Greenhouse's segment summation ----------------------------------------------------------

def segments(g, stk):
    """Straight segments of the drawn geometry (SI units), in the order the current runs from a to b:
    dicts with part (lead_a, turns, under, lead_b), axis (0: x, 1: y), pos (the other in-plane
    coordinate), z (centre height), lo, hi (span along the axis), sign (+1: current towards +axis),
    length, w, t."""
    n, p = g["n"], (g["w"] + g["s"]) * 1e-6
    w, D = g["w"] * 1e-6, (g["d"] - g["w"]) * 1e-6
    t2, t1 = stk["t_tm2"], stk["t_tm1"]
    z2, z1 = stk["h_tm2"] + t2 / 2, stk["h_tm1"] + t1 / 2
    segs = []

    def add(part, x0, y0, x1, y1, width, t, z):
        axis = 0 if y0 == y1 else 1
        a0, a1 = (x0, x1) if axis == 0 else (y0, y1)
        segs.append({"part": part, "axis": axis, "pos": y0 if axis == 0 else x0, "z": z,
                     "lo": min(a0, a1), "hi": max(a0, a1), "sign": 1 if a1 > a0 else -1,
                     "length": abs(a1 - a0), "w": width, "t": t})

    ax, ay = -D / 2, -D / 2
    la, wa = (v * 1e-6 for v in g["lead_a"])
    if la > 0:
        add("lead_a", ax - la, ay, ax, ay, wa, t2, z2)
    x, y = ax, ay
    dirs = ((1, 0), (0, 1), (-1, 0), (0, -1))
    for k in range(4 * n):
        length = D if k == 0 else D - ((k - 1) // 2) * p
        dx, dy = dirs[k % 4]
        add("turns", x, y, x + dx * length, y + dy * length, w, t2, z2)
        x, y = x + dx * length, y + dy * length
    xu = -D / 2 - p
    add("under", x, y, xu, y, w, t1, z1)
    lb, wb = (v * 1e-6 for v in g["lead_b"])
    if lb > 0:
        add("lead_b", xu, y, xu - lb, y, wb, t2, z2)
    return segs


def gmd(si, sj):
    """Geometric mean distance of two parallel segments (Greenhouse's tape series in one layer)."""
    dp, dz = abs(si["pos"] - sj["pos"]), abs(si["z"] - sj["z"])
    c = math.hypot(dp, dz)
    wt = 0.5 * (si["w"] + si["t"] + sj["w"] + sj["t"])
    if c < 0.5 * GMD_SELF * wt:
        return GMD_SELF * wt                 # on one line: the bar's own GMD
    wm = 0.5 * (si["w"] + sj["w"])
    if dz == 0 and c >= wm:
        r = c / wm
        return c * math.exp(-(1 / (12 * r**2) + 1 / (60 * r**4) + 1 / (168 * r**6)
                              + 1 / (360 * r**8)))
    return c


def mutual(si, sj):
    """Mutual partial inductance of two parallel segments (Grover's filaments at their GMD)."""
    if si["axis"] != sj["axis"]:
        return 0.0
    g = gmd(si, sj)

    def F(x):
        return x * math.asinh(x / g) - math.hypot(x, g)
    r1, r2, q1, q2 = si["lo"], si["hi"], sj["lo"], sj["hi"]
    m = MU0 / (4 * math.pi) * (F(q2 - r1) - F(q2 - r2) - F(q1 - r1) + F(q1 - r2))
    return si["sign"] * sj["sign"] * m


def greenhouse(segs):
    """Each segment's share of the loop inductance, L_i + sum_j s_ij M_ij (their sum is L_GH)."""
    share = []
    for i, si in enumerate(segs):
        acc = bar_l(si["length"], si["w"], si["t"])
        for j, sj in enumerate(segs):
            if j != i:
                acc += mutual(si, sj)
        share.append(acc)
    return share


# ---- the design ---------------------------------------------------------------------------

def design(geom, stk, rho_sub_ohm_cm=RHO_SUB_OHM_CM):
    """Numbers of one spiral that do not depend on corner or temperature (SI units)."""
    g = check_geometry(geom)
    rho_sub = real(rho_sub_ohm_cm, "rho_sub (ohm cm)", 0.0, 1e4) * 1e-2
    n, d, w, s = g["n"], g["d"] * 1e-6, g["w"] * 1e-6, g["s"] * 1e-6
    segs = segments(g, stk)
    share = greenhouse(segs)
    turns = [i for i, sg in enumerate(segs) if sg["part"] == "turns"]
    length = sum(segs[i]["length"] for i in turns)
    # the middle node m sits at half the turns' length: the segment holding it is shared in proportion
    half, acc, side_a_l = length / 2, 0.0, 0.0
    for i in turns:
        seg_l = segs[i]["length"]
        frac = min(max((half - acc) / seg_l, 0.0), 1.0)
        side_a_l += frac * share[i]
        acc += seg_l
    l_lead_a = sum(share[i] for i, sg in enumerate(segs) if sg["part"] == "lead_a")
    l_turns = sum(share[i] for i in turns)
    l_rest = sum(share[i] for i, sg in enumerate(segs) if sg["part"] in ("under", "lead_b"))
    la, wa = (v * 1e-6 for v in g["lead_a"])
    lb, wb = (v * 1e-6 for v in g["lead_b"])
    lu = next(sg["length"] for sg in segs if sg["part"] == "under")
    cox_pa = EPS0 * stk["er_tm2"] / stk["h_tm2"]          # F/m^2, TopMetal2 to silicon
    out = {
        "g": g, "n": n, "d": d, "w": w, "s": s, "d_in": inner_diameter(n, d, w, s),
        "length": length, "segments": segs,
        "L_gh": sum(share), "L_turns": l_turns, "L_lead_a": l_lead_a, "L_rest": l_rest,
        "L_side_a": l_lead_a + side_a_l, "L_side_b": l_turns - side_a_l + l_rest,
        "L_wheeler": wheeler_l(n, d, w, s),
        "sq_a": half / w + (la / wa if la > 0 else 0.0),            # TopMetal2 squares, side a
        "sq_b": half / w + (lb / wb if lb > 0 else 0.0),            # TopMetal2 squares, side b
        "sq_under": lu / w, "l_under": lu, "r_vias": 2 * vias(w),
        "lead_a": (la, wa), "lead_b": (lb, wb),
        "cox_end": length * w * cox_pa / 2,
        "cox_lead_a": la * wa * cox_pa, "cox_lead_b": lb * wb * cox_pa,
        "cp": n * w * w * EPS0 * stk["er_gap"] / stk["h_gap"],
        "cox_under": lu * w * EPS0 * stk["er_tm1"] / stk["h_tm1"],
        "t2": stk["t_tm2"], "t1": stk["t_tm1"], "rho_sub": rho_sub,
        "area": d * d,
    }
    out["rsub_end"], out["csi_end"] = substrate(out["area"] / 4, rho_sub)
    out["rsub_mid"], out["csi_mid"] = substrate(out["area"] / 2, rho_sub)
    out["fit_tm2"] = skin_tc(stk["t_tm2"], RSH_TM2, TC_TM2)
    out["fit_tm1"] = skin_tc(stk["t_tm1"], RSH_TM1, TC_TM1)
    # the main inductors must stay positive at the largest sheet resistance
    for side in ("a", "b"):
        ls_max = skin_section(RSH_TM2[-1], stk["t_tm2"], out[f"sq_{side}"])[1]
        if side == "b":
            ls_max += skin_section(RSH_TM1[-1], stk["t_tm1"], out["sq_under"])[1]
        if out[f"L_side_{side}"] - ls_max <= 0:
            raise GeometryError(f"side {side}: its inductance ({out[f'L_side_{side}']*1e9:.3f} nH) "
                                "does not hold its skin section: leads too long for the turns")
    return out


def skin_section(rsh, t, sq, f0=F0):
    """R_s and L_s (27 C) of the skin section of sq squares at sheet resistance rsh: real part at f0
    R_AC - R_DC, X/R = X0."""
    dr = rsh * sq * (skin_ratio(rsh, t, f0) - 1)
    return dr * (1 + X0**2) / X0**2, dr * (1 + X0**2) / (X0 * 2 * math.pi * f0)


def section_real(rs, ls, w):
    return rs * (w * ls) ** 2 / (rs**2 + (w * ls) ** 2)


def skin_tc(t, rshs, tc_metal, temps=None):
    """tc1, tc2 of a skin section's resistor, fitted by least squares so that R_DC (with the metal's
    tc1) plus the section's real part follows R_AC at f0 over T_FIT at each sheet resistance in rshs.
    Returns (tc1, tc2, worst relative error of R_AC). Per temperature the exact R_s is the larger root
    of R_s X^2/(R_s^2 + X^2) = dR(T), and (R_s(T)/R_s(27) - 1) = tc1 dT + tc2 dT^2 is fitted."""
    temps = temps or [T_FIT[0] + k * (T_FIT[1] - T_FIT[0]) / 25 for k in range(26)]
    rows, rhs = [], []
    for rsh in rshs:
        rs0, ls0 = skin_section(rsh, t, 1.0)
        x2 = (W0 * ls0) ** 2
        for temp in temps:
            r_t = rsh * (1 + tc_metal * (temp - 27))
            dr = r_t * (skin_ratio(r_t, t, F0) - 1)
            disc = x2 * x2 - 4 * dr * dr * x2
            if disc < 0:
                raise ValueError("skin section cannot reach R_AC at this temperature: raise X0")
            rs_t = (x2 + math.sqrt(disc)) / (2 * dr)
            dt = temp - 27
            rows.append((dt, dt * dt))
            rhs.append(rs_t / rs0 - 1)
    s11 = sum(a * a for a, _ in rows)
    s12 = sum(a * b for a, b in rows)
    s22 = sum(b * b for _, b in rows)
    y1 = sum(a * y for (a, _), y in zip(rows, rhs))
    y2 = sum(b * y for (_, b), y in zip(rows, rhs))
    det = s11 * s22 - s12 * s12
    tc1, tc2 = (y1 * s22 - y2 * s12) / det, (s11 * y2 - s12 * y1) / det
    worst = 0.0
    for rsh in rshs:
        rs0, ls0 = skin_section(rsh, t, 1.0)
        for temp in temps:
            dt = temp - 27
            r_t = rsh * (1 + tc_metal * dt)
            model = r_t + section_real(rs0 * (1 + tc1 * dt + tc2 * dt * dt), ls0, W0)
            worst = max(worst, abs(model / (r_t * skin_ratio(r_t, t, F0)) - 1))
    return tc1, tc2, worst


def values(dsg, tm2_rsh, tm1_rsh, temp):
    """Element values at one corner and temperature, as the netlist's expressions and the
    resistors' tc1/tc2 give them (used by the tests and for design)."""
    dt = temp - 27
    tc2a, tc2b, _ = dsg["fit_tm2"]
    tc1a, tc1b, _ = dsg["fit_tm1"]
    f2 = 1 + TC_TM2 * dt
    f1 = 1 + TC_TM1 * dt
    v = {}
    lsum = {"a": 0.0, "b": 0.0}
    for side in ("a", "b"):
        rs, ls = skin_section(tm2_rsh, dsg["t2"], dsg[f"sq_{side}"])
        v[f"rdc_{side}"] = tm2_rsh * dsg[f"sq_{side}"] * f2
        v[f"rsk_{side}"] = rs * (1 + tc2a * dt + tc2b * dt * dt)
        v[f"lsk_{side}"] = ls
        lsum[side] += ls
    rs, ls = skin_section(tm1_rsh, dsg["t1"], dsg["sq_under"])
    v["rdc_u"] = (tm1_rsh * dsg["sq_under"] + dsg["r_vias"]) * f1
    v["rsk_u"] = rs * (1 + tc1a * dt + tc1b * dt * dt)
    v["lsk_u"] = ls
    lsum["b"] += ls
    v["l_a"] = dsg["L_side_a"] - lsum["a"]
    v["l_b"] = dsg["L_side_b"] - lsum["b"]
    return v


def series_z(v, f):
    """The model's series impedance (shunts left out) at f from values()."""
    w = 2 * math.pi * f
    z = 1j * w * (v["l_a"] + v["l_b"])
    for part in ("a", "b", "u"):
        zs = v[f"rsk_{part}"] * 1j * w * v[f"lsk_{part}"] / (v[f"rsk_{part}"] + 1j * w * v[f"lsk_{part}"])
        z += v[f"rdc_{part}"] + zs
    return z


def netlist(name, dsg, stk):
    g = dsg["g"]
    fF = lambda x: f"{x*1e15:.5g}f"
    nH = lambda x: f"{x*1e9:.5g}n"
    la, wa = dsg["lead_a"]
    lb, wb = dsg["lead_b"]
    tc2a, tc2b, res2 = dsg["fit_tm2"]
    tc1a, tc1b, res1 = dsg["fit_tm1"]
    k2 = math.pi * F0 * MU0 * dsg["t2"]        # (t/delta)^2 = k/rsh
    k1 = math.pi * F0 * MU0 * dsg["t1"]
    cr = (1 + X0**2) / X0**2
    cl = (1 + X0**2) / (X0 * W0)
    lines = [
        f"* spiral_{name}: generated by tools/spiral.py from tools/geometry.toml; do not edit.",
        f"* square spiral in TopMetal2, n={g['n']} d={g['d']:g}u w={g['w']:g}u s={g['s']:g}u "
        f"(d_in={dsg['d_in']*1e6:.1f}u, turns {dsg['length']*1e6:.0f}u of centre line),",
        f"* TopMetal1 underpass {dsg['l_under']*1e6:.1f}u; leads (TopMetal2, towards the core): "
        f"a {la*1e6:g}u x {wa*1e6:g}u, b {lb*1e6:g}u x {wb*1e6:g}u.",
        f"* stack: {stk['source']}: h(TM2)={stk['h_tm2']*1e6:.3f}u er={stk['er_tm2']:.3f}, "
        f"h(TM2-TM1)={stk['h_gap']*1e6:.3f}u er={stk['er_gap']:.3f}, "
        f"h(TM1)={stk['h_tm1']*1e6:.3f}u, t(TM2)={stk['t_tm2']*1e6:.3g}u; "
        f"rho_sub={dsg['rho_sub']*100:g} ohm cm.",
        "* a: outer end (pad or supply side), b: core end, sub: substrate ground.",
        f"* L (Greenhouse 1974, segment summation, {len(dsg['segments'])} segments): "
        f"{nH(dsg['L_gh'])}H at DC = turns {nH(dsg['L_turns'])}H + lead a {nH(dsg['L_lead_a'])}H",
        f"* + underpass and lead b {nH(dsg['L_rest'])}H (shares with their mutuals); "
        f"modified Wheeler for the turns alone: {nH(dsg['L_wheeler'])}H.",
        "* Series path per side: main L, R_DC, and a skin section R_s || L_s per metal whose real part",
        "* at 2.44 GHz is R_AC - R_DC (R_AC from the skin depth) with X/R = 1/2; its L_s comes off the",
        "* main L, so L(DC) = L_GH. Temperature through tc1/tc2 only (no temper in any value):",
        f"* R_DC {TC_TM2*1e6:g} ppm/K (TopMetal2), {TC_TM1*1e6:g} ppm/K (TopMetal1, TopVia2); skin resistors "
        f"fitted: TM2 tc1={tc2a:.5g} tc2={tc2b:.4g},",
        f"* TM1 tc1={tc1a:.5g} tc2={tc1b:.4g}; R_AC at 2.44 GHz within {res2*100:.2f} % (TM2) and "
        f"{res1*100:.2f} % (TM1) of the formula over -40 to 85 C.",
        "* Needs the global parameters tm2_rsh and tm1_rsh (ohm/sq at 27 C), set by the deck or the corner.",
        f".subckt spiral_{name} a b sub",
        f".param sqa={dsg['sq_a']:.6g} sqb={dsg['sq_b']:.6g} squ={dsg['sq_under']:.6g}"
        f" rvia={dsg['r_vias']:.6g}   ; TopMetal2 squares per side, TopMetal1 squares, TopVia2 arrays",
        f".param lsa={dsg['L_side_a']:.6g} lsb={dsg['L_side_b']:.6g}   ; L_GH shares of side a and b",
        "* skin term per square at 2.44 GHz and 27 C: (R_AC - R_DC)/sq = rsh (x/(1 - exp(-x)) - 1),",
        "* x = t/delta = sqrt(pi f0 mu0 t/rsh)",
        f".param x2={{sqrt({k2:.8g}/tm2_rsh)}} dr2={{tm2_rsh*(x2/(1-exp(-x2))-1)}}",
        f".param x1={{sqrt({k1:.8g}/tm1_rsh)}} dr1={{tm1_rsh*(x1/(1-exp(-x1))-1)}}",
        f".param cr={cr:.6g} cl={cl:.8g}   ; R_s = cr dR, L_s = cl dR: (1 + x0^2)/x0^2 and (1 + x0^2)/(x0 w0)",
        "* side a: lead a and the outer half of the turns",
        "L1 a n1 l={lsa-cl*dr2*sqa}",
        f"R1 n1 n2 r={{tm2_rsh*sqa}} tc1={TC_TM2:g}",
        f"Rs1 n2 m r={{cr*dr2*sqa}} tc1={tc2a:.6g} tc2={tc2b:.6g}",
        "Ls1 n2 m l={cl*dr2*sqa}",
        "* side b: the inner half, the underpass (TopMetal1, TopVia2 at both ends) and lead b",
        "L2 m n3 l={lsb-cl*dr2*sqb-cl*dr1*squ}",
        f"R2 n3 n4 r={{tm2_rsh*sqb}} tc1={TC_TM2:g}",
        f"Rs2 n4 n5 r={{cr*dr2*sqb}} tc1={tc2a:.6g} tc2={tc2b:.6g}",
        "Ls2 n4 n5 l={cl*dr2*sqb}",
        f"Ru n5 n6 r={{tm1_rsh*squ+rvia}} tc1={TC_TM1:g}",
        f"Rsu n6 b r={{cr*dr1*squ}} tc1={tc1a:.6g} tc2={tc1b:.6g}",
        "Lsu n6 b l={cl*dr1*squ}",
        f"Cp a b {fF(dsg['cp'])}     ; n w^2 eps/h(TM2-TM1): underpass under the turns",
        "* oxide and substrate: a quarter of the turns at each end, a half at the middle",
        f"Cox1 a s1 {fF(dsg['cox_end']/2 + dsg['cox_lead_a'])}   ; with lead a",
        f"Rsub1 s1 sub {dsg['rsub_end']:.5g}",
        f"Csi1 s1 sub {fF(dsg['csi_end'])}",
        f"Coxm m sm {fF(dsg['cox_end'])}",
        f"Rsubm sm sub {dsg['rsub_mid']:.5g}",
        f"Csim sm sub {fF(dsg['csi_mid'])}",
        f"Cox2 b s2 {fF(dsg['cox_end']/2 + dsg['cox_under'] + dsg['cox_lead_b'])}"
        "   ; with the underpass (TM1) and lead b",
        f"Rsub2 s2 sub {dsg['rsub_end']:.5g}",
        f"Csi2 s2 sub {fF(dsg['csi_end'])}",
        f".ends spiral_{name}",
        "",
    ]
    return "\n".join(lines)


# ---- the centre-tapped spiral ------------------------------------------------------------------

TAN8 = math.tan(math.pi / 8)     # an octagon's half side over its apothem
CT_KEYS = ("n", "d", "w", "s", "leads", "lead_tap")


def gauss_legendre(m):
    """Nodes and weights of the m-point Gauss-Legendre rule on [-1, 1] (Newton on P_m)."""
    nodes, weights = [], []
    for i in range(1, m + 1):
        x = math.cos(math.pi * (i - 0.25) / (m + 0.5))
        for _ in range(100):
            p0, p1 = 1.0, x
            for k in range(2, m + 1):
                p0, p1 = p1, ((2 * k - 1) * x * p1 - (k - 1) * p0) / k
            dp = m * (x * p1 - p0) / (x * x - 1)
            step = p1 / dp
            x -= step
            if abs(step) < 1e-15:
                break
        nodes.append(x)
        weights.append(2 / ((1 - x * x) * dp * dp))
    return nodes, weights


GL_X, GL_W = gauss_legendre(8)
# The outer integral's pieces crowd towards both ends, where inclined segments meet at a corner.
NEUMANN_BREAKS = (0.0, 1e-5, 1e-4, 1e-3, 1e-2, 0.05, 0.2, 0.5, 0.8, 0.95, 0.99, 0.999, 0.9999,
                  0.99999, 1.0)


def check_ct_geometry(geom, where="ctspiral"):
    """Validated centre-tapped geometry (um): n (whole turns, at least 2), d, w, s, leads (both
    ends) and lead_tap, each [length, width]."""
    g = turns_and_leads(geom, where, CT_KEYS[4:], min_turns=2)
    p = g["w"] + g["s"]
    inner = ((g["d"] - g["w"]) / 2 - (g["n"] - 1) * p) * TAN8     # innermost half side
    if inner < p:
        raise GeometryError(f"{where}: {g['n']} turns of {g['w']:g} um at {p:g} um pitch do not fit "
                            f"in d = {g['d']:g} um (innermost half side {inner:.1f} um, at least "
                            f"{p:g} needed for the crossing)")
    if g["n"] % 2 == 0 and g["lead_tap"][0] > 0:
        gap = p - g["leads"][1] / 2 - g["lead_tap"][1] / 2
        if gap < LIMITS_UM["s"][0]:
            raise GeometryError(f"{where}: the tap lead ({g['lead_tap'][1]:g} um) between the port "
                                f"leads ({g['leads'][1]:g} um, {p:g} um off its axis) leaves "
                                f"{gap:.2f} um, under {LIMITS_UM['s'][0]:g} um")
    return g


def wheeler_octagon_l(n, d, w, s):
    """Modified Wheeler formula for an octagonal spiral (Mohan et al. 1999, Table I: K1 = 2.25,
    K2 = 3.55): the cross-check of L_dd."""
    return wheeler_l(n, d, w, s, k1=2.25, k2=3.55)


def ct_segments(g, stk):
    """Segments of the centre-tapped spiral (SI units) in the order the current runs from a to b,
    and those of the tap lead (empty without one). Each is a dict: part (lead_a, turns, jog, lead_b,
    tap), layer (2: TopMetal2, 1: TopMetal1), ends x0 y0 x1 y1, z, w, t, length, ux uy (its
    direction), vias (TopVia2 arrays) and half (0: a to the tap, 1: the tap to b)."""
    n = g["n"]
    w, p = g["w"] * 1e-6, (g["w"] + g["s"]) * 1e-6
    t2, t1 = stk["t_tm2"], stk["t_tm1"]
    z2, z1 = stk["h_tm2"] + t2 / 2, stk["h_tm1"] + t1 / 2
    apo = [(g["d"] - g["w"]) / 2 * 1e-6 - k * p for k in range(n)]

    def site_side(j):                   # crossing between rings j and j + 1
        return "top" if j % 2 == 0 else "bottom"

    def end_offset(k, side):
        if k == 0 and side == "bottom":
            return p                    # the ports, with room for a tap lead between them
        if any(0 <= j <= n - 2 and site_side(j) == side for j in (k - 1, k)):
            return p / 2                # a crossing: two 45-degree jogs of one pitch
        return 0.0                      # the innermost ring's far side: the tap

    def half_ring(k, hand):
        r, h = apo[k], apo[k] * TAN8
        if hand == "L":                 # up the left side, clockwise seen from above
            return [(-end_offset(k, "bottom"), -r), (-h, -r), (-r, -h), (-r, h), (-h, r),
                    (-end_offset(k, "top"), r)]
        return [(end_offset(k, "top"), r), (h, r), (r, h), (r, -h), (h, -r),
                (end_offset(k, "bottom"), -r)]

    order = [(k, "L" if k % 2 == 0 else "R") for k in range(n)]
    order.append((n - 1, "R" if (n - 1) % 2 == 0 else "L"))
    order += [(k, "R" if k % 2 == 0 else "L") for k in range(n - 2, -1, -1)]
    segs = []

    def add(part, a, b, layer, width, half, vias=0):
        length = math.hypot(b[0] - a[0], b[1] - a[1])
        if length <= 0:
            return
        t, z = (t2, z2) if layer == 2 else (t1, z1)
        segs.append({"part": part, "layer": layer, "x0": a[0], "y0": a[1], "x1": b[0], "y1": b[1],
                     "z": z, "w": width, "t": t, "length": length, "ux": (b[0] - a[0]) / length,
                     "uy": (b[1] - a[1]) / length, "vias": vias, "half": half})

    la, wl = (v * 1e-6 for v in g["leads"])
    start = half_ring(*order[0])[0]
    if la > 0:
        add("lead_a", (start[0], start[1] - la), start, 2, wl, 0)
    prev = None
    for idx, (k, hand) in enumerate(order):
        half = 0 if idx < n else 1
        pts = half_ring(k, hand)
        if prev is not None and prev != pts[0]:
            j = min(k, order[idx - 1][0])
            under = (half == 1) == (j % 2 == 0)      # underpasses alternate: half b, half a, ...
            add("jog", prev, pts[0], 1 if under else 2, w, half, vias=2 if under else 0)
        for a, b in zip(pts[:-1], pts[1:]):
            add("turns", a, b, 2, w, half)
        prev = pts[-1]
    if la > 0:
        add("lead_b", prev, (prev[0], prev[1] - la), 2, wl, 1)
    path = segs
    segs = []
    lt, wt = (v * 1e-6 for v in g["lead_tap"])
    if lt > 0:
        y_tap = apo[n - 1] if n % 2 else -apo[n - 1]     # the innermost ring's far side
        out = 1.0 if n % 2 else -1.0
        y_out = out * apo[0]
        if n > 2:       # under the turns that it crosses
            add("tap", (0.0, y_tap), (0.0, y_out), 1, wt, None, vias=2)
            add("tap", (0.0, y_out), (0.0, y_out + out * lt), 2, wt, None)
        else:           # between the port ends of the outer turn
            add("tap", (0.0, y_tap), (0.0, y_out + out * lt), 2, wt, None)
    return path, segs


def neumann(si, sj):
    """Mutual partial inductance of two straight filaments on the segments' centre lines at an
    angle (Neumann's integral): mu0/(4 pi) (ui . uj) times the double integral of 1/r, the inner
    integral in closed form (asinh), the outer by 8-point Gauss-Legendre on pieces that crowd
    towards the ends."""
    dot = si["ux"] * sj["ux"] + si["uy"] * sj["uy"]
    li, lj = si["length"], sj["length"]
    dz = si["z"] - sj["z"]
    total = 0.0
    for b0, b1 in zip(NEUMANN_BREAKS[:-1], NEUMANN_BREAKS[1:]):
        half, mid = 0.5 * (b1 - b0) * li, 0.5 * (b1 + b0) * li
        acc = 0.0
        for xg, wg in zip(GL_X, GL_W):
            s = mid + half * xg
            rx = si["x0"] + s * si["ux"] - sj["x0"]
            ry = si["y0"] + s * si["uy"] - sj["y0"]
            t0 = rx * sj["ux"] + ry * sj["uy"]
            rho = math.sqrt(max((rx * sj["uy"] - ry * sj["ux"]) ** 2 + dz * dz, 1e-36))
            acc += wg * (math.asinh((lj - t0) / rho) + math.asinh(t0 / rho))
        total += half * acc
    return MU0 / (4 * math.pi) * dot * total


def ct_mutual(si, sj):
    """Mutual partial inductance of two segments at any angle in the plane: parallel ones by
    Grover's filaments at the GMD (mutual()), perpendicular ones nothing, inclined ones neumann()."""
    cross = si["ux"] * sj["uy"] - si["uy"] * sj["ux"]
    dot = si["ux"] * sj["ux"] + si["uy"] * sj["uy"]
    if abs(dot) < 1e-9:
        return 0.0
    if abs(cross) > 1e-9:
        return neumann(si, sj)
    ux, uy = si["ux"], si["uy"]
    r1 = si["x0"] * ux + si["y0"] * uy
    qa, qb = sj["x0"] * ux + sj["y0"] * uy, sj["x1"] * ux + sj["y1"] * uy
    offset = (sj["x0"] - si["x0"]) * uy - (sj["y0"] - si["y0"]) * ux
    a = {"axis": 0, "pos": 0.0, "z": si["z"], "lo": r1, "hi": r1 + si["length"], "sign": 1,
         "w": si["w"], "t": si["t"]}
    b = {"axis": 0, "pos": offset, "z": sj["z"], "lo": min(qa, qb), "hi": max(qa, qb),
         "sign": 1 if dot > 0 else -1, "w": sj["w"], "t": sj["t"]}
    return mutual(a, b)


def ct_matrix(segs):
    """[[L_a, M], [M, L_b]]: the halves' partial self and mutual inductances summed over their
    segments, signs from the current's direction a to b (Greenhouse's summation)."""
    lmat = [[0.0, 0.0], [0.0, 0.0]]
    for i, si in enumerate(segs):
        lmat[si["half"]][si["half"]] += bar_l(si["length"], si["w"], si["t"])
        for sj in segs[i + 1:]:
            m = ct_mutual(si, sj)
            lmat[si["half"]][sj["half"]] += m
            lmat[sj["half"]][si["half"]] += m
    return lmat


def ct_design(geom, stk, rho_sub_ohm_cm=RHO_SUB_OHM_CM):
    """Numbers of one centre-tapped spiral that do not depend on corner or temperature (SI)."""
    g = check_ct_geometry(geom)
    rho_sub = real(rho_sub_ohm_cm, "rho_sub (ohm cm)", 0.0, 1e4) * 1e-2
    n, d, w, s = g["n"], g["d"] * 1e-6, g["w"] * 1e-6, g["s"] * 1e-6
    segs, tap = ct_segments(g, stk)
    lmat = ct_matrix(segs)
    cox2 = EPS0 * stk["er_tm2"] / stk["h_tm2"]
    cox1 = EPS0 * stk["er_tm1"] / stk["h_tm1"]
    halves = []
    for h in (0, 1):
        mine = [sg for sg in segs if sg["half"] == h]
        halves.append({
            "sq2": sum(sg["length"] / sg["w"] for sg in mine if sg["layer"] == 2),
            "sq1": sum(sg["length"] / sg["w"] for sg in mine if sg["layer"] == 1),
            "vias": sum(sg["vias"] for sg in mine),
            "cox": sum(sg["length"] * sg["w"] * (cox2 if sg["layer"] == 2 else cox1)
                       for sg in mine if sg["part"] in ("turns", "jog")),
            "cox_lead": sum(sg["length"] * sg["w"] * cox2 for sg in mine
                            if sg["part"] in ("lead_a", "lead_b")),
        })
    area = 2 * TAN8 * d * d                         # the regular octagon of width d
    out = {
        "g": g, "n": n, "d": d, "w": w, "s": s, "d_in": inner_diameter(n, d, w, s),
        "segments": segs, "tap_segments": tap, "lmat": lmat, "halves": halves,
        "L_half_a": lmat[0][0], "L_half_b": lmat[1][1], "M": lmat[0][1],
        "k": lmat[0][1] / math.sqrt(lmat[0][0] * lmat[1][1]),
        "L_dd": lmat[0][0] + lmat[1][1] + 2 * lmat[0][1],
        "L_wheeler": wheeler_octagon_l(n, d, w, s),
        "winding": sum(sg["length"] for sg in segs if sg["part"] in ("turns", "jog")),
        "crossings": n - 1, "via_r": vias(w),
        "cp": n * w * w * EPS0 * stk["er_gap"] / stk["h_gap"],
        "t2": stk["t_tm2"], "t1": stk["t_tm1"], "rho_sub": rho_sub, "area": area,
    }
    if tap:
        wt = tap[0]["w"]
        lt = 0.0
        for i, si in enumerate(tap):
            lt += bar_l(si["length"], si["w"], si["t"])
            lt += 2 * sum(ct_mutual(si, sj) for sj in tap[i + 1:])
        out["tap"] = {
            "length": sum(sg["length"] for sg in tap), "w": wt, "L": lt,
            "sq2": sum(sg["length"] / wt for sg in tap if sg["layer"] == 2),
            "sq1": sum(sg["length"] / wt for sg in tap if sg["layer"] == 1),
            "via_r": sum(sg["vias"] for sg in tap) * vias(wt),
            "cox": sum(sg["length"] * wt * (cox2 if sg["layer"] == 2 else cox1) for sg in tap),
        }
    out["rsub_end"], out["csi_end"] = substrate(area / 4, rho_sub)
    out["rsub_mid"], out["csi_mid"] = substrate(area / 2, rho_sub)
    out["fit_tm2"] = skin_tc(stk["t_tm2"], RSH_TM2, TC_TM2)
    out["fit_tm1"] = skin_tc(stk["t_tm1"], RSH_TM1, TC_TM1)
    if out["M"] <= 0:
        raise GeometryError(f"the halves' mutual inductance is {out['M']*1e9:.4g} nH, not positive: "
                            "a half wound the wrong way")
    # the main inductors, less their skin sections, must stay a passive coupled pair at every corner
    for rsh2, rsh1 in zip(RSH_TM2, RSH_TM1):
        la, lb = ct_main(out, rsh2, rsh1)
        if min(la, lb) <= 0 or la * lb <= out["M"] ** 2:
            raise GeometryError(f"the halves' main inductors less their skin sections ({la*1e9:.3f}, "
                                f"{lb*1e9:.3f} nH) do not hold their mutual {out['M']*1e9:.3f} nH at "
                                f"{rsh2:g} ohm/sq: the coupling is too tight for the traces' skin "
                                "sections (wider or fewer turns)")
    return out


def ct_main(dsg, tm2_rsh, tm1_rsh):
    """Each half's main inductor: its self-inductance less its skin sections' L_s."""
    main = []
    for h, hv in enumerate(dsg["halves"]):
        ls = skin_section(tm2_rsh, dsg["t2"], hv["sq2"])[1]
        if hv["sq1"] > 0:
            ls += skin_section(tm1_rsh, dsg["t1"], hv["sq1"])[1]
        main.append(dsg["lmat"][h][h] - ls)
    return main


def ct_values(dsg, tm2_rsh, tm1_rsh, temp):
    """Series elements of each half at one corner and temperature, as the netlist gives them."""
    dt = temp - 27
    tc2a, tc2b, _ = dsg["fit_tm2"]
    tc1a, tc1b, _ = dsg["fit_tm1"]
    out = []
    for hv, lm in zip(dsg["halves"], ct_main(dsg, tm2_rsh, tm1_rsh)):
        rs, ls = skin_section(tm2_rsh, dsg["t2"], hv["sq2"])
        v = {"l": lm, "rdc": tm2_rsh * hv["sq2"] * (1 + TC_TM2 * dt),
             "rsk": rs * (1 + tc2a * dt + tc2b * dt * dt), "lsk": ls,
             "rdc_u": 0.0, "rsk_u": 0.0, "lsk_u": 0.0}
        if hv["sq1"] > 0:
            rs, ls = skin_section(tm1_rsh, dsg["t1"], hv["sq1"])
            v["rdc_u"] = (tm1_rsh * hv["sq1"] + hv["vias"] * dsg["via_r"]) * (1 + TC_TM1 * dt)
            v["rsk_u"] = rs * (1 + tc1a * dt + tc1b * dt * dt)
            v["lsk_u"] = ls
        out.append(v)
    return out


def ct_series_z(dsg, v, f):
    """The series path's 2 x 2 impedance matrix (shunts left out, the tap grounded; port currents
    into a and into b) at f from ct_values()."""
    w = 2 * math.pi * f
    zh = []
    for x in v:
        z = 1j * w * x["l"] + x["rdc"] + x["rdc_u"]
        for r, l in ((x["rsk"], x["lsk"]), (x["rsk_u"], x["lsk_u"])):
            if r > 0:
                z += r * 1j * w * l / (r + 1j * w * l)
        zh.append(z)
    zm = -1j * w * dsg["M"]             # a current into b runs b to the tap, against a to b
    return [[zh[0], zm], [zm, zh[1]]]


def ct_netlist(name, dsg, stk):
    g = dsg["g"]
    fF = lambda x: f"{x*1e15:.5g}f"
    nH = lambda x: f"{x*1e9:.5g}n"
    la, wl = g["leads"]
    tc2a, tc2b, res2 = dsg["fit_tm2"]
    tc1a, tc1b, res1 = dsg["fit_tm1"]
    k2 = math.pi * F0 * MU0 * dsg["t2"]
    k1 = math.pi * F0 * MU0 * dsg["t1"]
    cr = (1 + X0**2) / X0**2
    cl = (1 + X0**2) / (X0 * W0)
    hv = dsg["halves"]
    tap = dsg.get("tap")
    centre = "c" if tap else "tap"
    if tap:
        where = "with the ports" if g["n"] % 2 == 0 else "opposite the ports"
        metal = "TopMetal2" if g["n"] == 2 else "TopMetal1 under the turns, then TopMetal2"
        tap_text = (f"tap lead {g['lead_tap'][0]:g}u x {g['lead_tap'][1]:g}u ({metal}, {where}; "
                    f"{nH(tap['L'])}H, in the port view in both L_a and L_b and off M)")
    else:
        tap_text = "no tap lead"
    lines = [
        f"* spiral_{name}: generated by tools/spiral.py from tools/geometry.toml; do not edit.",
        f"* symmetric octagonal centre-tapped spiral in TopMetal2, n={g['n']} d={g['d']:g}u "
        f"w={g['w']:g}u s={g['s']:g}u (d_in={dsg['d_in']*1e6:.1f}u, winding {dsg['winding']*1e6:.0f}u "
        "of centre line),",
        f"* {dsg['crossings']} crossing(s), each with one TopMetal1 underpass; port leads (TopMetal2, "
        f"towards the core) {la:g}u x {wl:g}u;",
        f"* {tap_text}.",
        f"* stack: {stk['source']}: h(TM2)={stk['h_tm2']*1e6:.3f}u er={stk['er_tm2']:.3f}, "
        f"h(TM2-TM1)={stk['h_gap']*1e6:.3f}u er={stk['er_gap']:.3f}, "
        f"h(TM1)={stk['h_tm1']*1e6:.3f}u, t(TM2)={stk['t_tm2']*1e6:.3g}u; "
        f"rho_sub={dsg['rho_sub']*100:g} ohm cm.",
        "* a, b: the ends on the outer turn; tap: the winding's middle; sub: substrate ground.",
        f"* L (Greenhouse 1974, segment summation over {len(dsg['segments'])} segments, inclined pairs "
        f"by Neumann's integral): half a {nH(dsg['L_half_a'])}H, half b {nH(dsg['L_half_b'])}H,",
        f"* M {nH(dsg['M'])}H (k={dsg['k']:.4f}); L_dd = L_a + L_b + 2M = {nH(dsg['L_dd'])}H at DC; "
        f"modified Wheeler (octagon): {nH(dsg['L_wheeler'])}H.",
        "* Series path per half: main L, R_DC, and a skin section R_s || L_s per metal whose real part",
        "* at 2.44 GHz is R_AC - R_DC with X/R = 1/2; its L_s comes off the main L, so each half's L(DC)",
        "* is its Greenhouse sum, and the main inductors carry M through K.",
        f"* Temperature through tc1/tc2 only (no temper in any value): R_DC {TC_TM2*1e6:g} ppm/K "
        f"(TopMetal2), {TC_TM1*1e6:g} ppm/K (TopMetal1, TopVia2);",
        f"* skin resistors fitted: TM2 tc1={tc2a:.5g} tc2={tc2b:.4g}, TM1 tc1={tc1a:.5g} "
        f"tc2={tc1b:.4g}; R_AC within {res2*100:.2f} % (TM2), {res1*100:.2f} % (TM1), -40 to 85 C.",
        "* Needs the global parameters tm2_rsh and tm1_rsh (ohm/sq at 27 C), set by the deck or the corner.",
        f".subckt spiral_{name} a b tap sub",
        f".param sq1={hv[0]['sq2']:.6g} sq2={hv[1]['sq2']:.6g}   ; TopMetal2 squares per half",
        f".param su1={hv[0]['sq1']:.6g} su2={hv[1]['sq1']:.6g} rv1={hv[0]['vias'] * dsg['via_r']:.6g}"
        f" rv2={hv[1]['vias'] * dsg['via_r']:.6g}   ; underpasses: TopMetal1 squares, TopVia2 arrays",
        f".param lh1={dsg['L_half_a']:.6g} lh2={dsg['L_half_b']:.6g} m12={dsg['M']:.6g}"
        "   ; halves' L_GH and their mutual",
        "* skin term per square at 2.44 GHz and 27 C: (R_AC - R_DC)/sq = rsh (x/(1 - exp(-x)) - 1),",
        "* x = t/delta = sqrt(pi f0 mu0 t/rsh)",
        f".param x2={{sqrt({k2:.8g}/tm2_rsh)}} dr2={{tm2_rsh*(x2/(1-exp(-x2))-1)}}",
        f".param x1={{sqrt({k1:.8g}/tm1_rsh)}} dr1={{tm1_rsh*(x1/(1-exp(-x1))-1)}}",
        f".param cr={cr:.6g} cl={cl:.8g}   ; R_s = cr dR, L_s = cl dR: (1 + x0^2)/x0^2 and (1 + x0^2)/(x0 w0)",
        ".param lm1={lh1-cl*dr2*sq1-cl*dr1*su1} lm2={lh2-cl*dr2*sq2-cl*dr1*su2}   ; main inductors",
    ]
    for h, (start, end, title) in enumerate((("a", centre, "HALF A: lead a to the tap"),
                                             (centre, "b", "HALF B: the tap to lead b"))):
        i = h + 1
        skin_end = f"n{i}3" if hv[h]["sq1"] > 0 else end
        lines += [
            f"* {title}",
            f"L{i} {start} n{i}1 l={{lm{i}}}",
            f"R{i} n{i}1 n{i}2 r={{tm2_rsh*sq{i}}} tc1={TC_TM2:g}",
            f"Rs{i} n{i}2 {skin_end} r={{cr*dr2*sq{i}}} tc1={tc2a:.6g} tc2={tc2b:.6g}",
            f"Ls{i} n{i}2 {skin_end} l={{cl*dr2*sq{i}}}",
        ]
        if hv[h]["sq1"] > 0:
            lines += [
                f"Ru{i} n{i}3 n{i}4 r={{tm1_rsh*su{i}+rv{i}}} tc1={TC_TM1:g}",
                f"Rsu{i} n{i}4 {end} r={{cr*dr1*su{i}}} tc1={tc1a:.6g} tc2={tc1b:.6g}",
                f"Lsu{i} n{i}4 {end} l={{cl*dr1*su{i}}}",
            ]
    lines += [
        "K12 L1 L2 {m12/sqrt(lm1*lm2)}   ; current a to b: the halves' fluxes add",
        f"Cp a b {fF(dsg['cp'])}     ; n w^2 eps/h(TM2-TM1): the crossings",
    ]
    if tap:
        lines += [
            "* TAP LEAD",
            f".param sqt={tap['sq2']:.6g} sut={tap['sq1']:.6g} rvt={tap['via_r']:.6g} lt={tap['L']:.6g}"
            "   ; TopMetal2, TopMetal1 squares, TopVia2 arrays, L_GH",
            "Lt c nt1 l={lt-cl*dr2*sqt-cl*dr1*sut}",
            f"Rt nt1 nt2 r={{tm2_rsh*sqt}} tc1={TC_TM2:g}",
        ]
        skin_end = "nt3" if tap["sq1"] > 0 else "tap"
        lines += [
            f"Rst nt2 {skin_end} r={{cr*dr2*sqt}} tc1={tc2a:.6g} tc2={tc2b:.6g}",
            f"Lst nt2 {skin_end} l={{cl*dr2*sqt}}",
        ]
        if tap["sq1"] > 0:
            lines += [
                f"Rut nt3 nt4 r={{tm1_rsh*sut+rvt}} tc1={TC_TM1:g}",
                f"Rsut nt4 tap r={{cr*dr1*sut}} tc1={tc1a:.6g} tc2={tc1b:.6g}",
                "Lsut nt4 tap l={cl*dr1*sut}",
            ]
    lines += [
        "* OXIDE AND SUBSTRATE",
        f"Cox1 a s1 {fF(hv[0]['cox']/2 + hv[0]['cox_lead'])}   ; with lead a",
        f"Rsub1 s1 sub {dsg['rsub_end']:.5g}",
        f"Csi1 s1 sub {fF(dsg['csi_end'])}",
        f"Coxm {centre} sm {fF((hv[0]['cox'] + hv[1]['cox'])/2 + (tap['cox'] if tap else 0.0))}"
        + ("   ; with the tap lead" if tap else ""),
        f"Rsubm sm sub {dsg['rsub_mid']:.5g}",
        f"Csim sm sub {fF(dsg['csi_mid'])}",
        f"Cox2 b s2 {fF(hv[1]['cox']/2 + hv[1]['cox_lead'])}   ; with lead b",
        f"Rsub2 s2 sub {dsg['rsub_end']:.5g}",
        f"Csi2 s2 sub {fF(dsg['csi_end'])}",
        f".ends spiral_{name}",
        "",
    ]
    return "\n".join(lines)


def load_table(path, tool="spiral.py"):
    """The geometry table; SystemExit with a clear message on a missing, unreadable or bad file."""
    try:
        text = read_text(path, "geometry table")
        return tomllib.loads(text)
    except StackError as exc:
        raise SystemExit(f"{tool}: {exc}")
    except tomllib.TOMLDecodeError as exc:
        raise SystemExit(f"{tool}: cannot parse {path}: {exc}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("name", help="spiral name in the table (lg, ls, ld; ldd: [ctspiral.ldd])")
    ap.add_argument("-t", "--table", default=os.path.join(os.path.dirname(__file__), "geometry.toml"))
    ap.add_argument("--itf", default=DEFAULT_ITF)
    ap.add_argument("--rho-sub", default=str(RHO_SUB_OHM_CM), help="ohm cm")
    ap.add_argument("-o", "--out", required=True)
    ap.add_argument("--report", action="store_true", help="print the design numbers")
    a = ap.parse_args(argv)
    table = load_table(a.table)
    found = [kind for kind in ("spiral", "ctspiral")
             if isinstance(table.get(kind), dict) and a.name in table[kind]]
    if not found:
        raise SystemExit(f"spiral.py: no [spiral.{a.name}] or [ctspiral.{a.name}] in {a.table}")
    if len(found) > 1:
        raise SystemExit(f"spiral.py: {a.table}: both [spiral.{a.name}] and [ctspiral.{a.name}]")
    kind = found[0]
    geom = table[kind][a.name]
    try:
        rho = float(a.rho_sub)
    except ValueError:
        raise SystemExit(f"spiral.py: --rho-sub {a.rho_sub!r}: a number is needed")
    try:
        stk = stack(a.itf)
        dsg = design(geom, stk, rho) if kind == "spiral" else ct_design(geom, stk, rho)
    except (StackError, ValueError) as exc:
        raise SystemExit(f"spiral.py: {a.table}: {exc}" if isinstance(exc, GeometryError)
                         else f"spiral.py: {exc}")
    text = netlist(a.name, dsg, stk) if kind == "spiral" else ct_netlist(a.name, dsg, stk)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as fh:
        fh.write(text)
    if a.report and kind == "ctspiral":
        zm = ct_series_z(dsg, ct_values(dsg, RSH_TM2[1], RSH_TM1[1], 27), F0)
        z = zm[0][0] + zm[1][1] - 2 * zm[0][1]
        print(f"{a.name}: L_half={dsg['L_half_a']*1e9:.4f}/{dsg['L_half_b']*1e9:.4f} nH "
              f"M={dsg['M']*1e9:.4f} nH k={dsg['k']:.4f} L_dd={dsg['L_dd']*1e9:.4f} nH (Wheeler "
              f"{dsg['L_wheeler']*1e9:.4f}) series at f0: L_dd={z.imag/W0*1e9:.4f} nH "
              f"R_dd={z.real:.4f} ohm Q_dd={z.imag/z.real:.3f}")
    elif a.report:
        v = values(dsg, RSH_TM2[1], RSH_TM1[1], 27)
        z = series_z(v, F0)
        print(f"{a.name}: L_GH={dsg['L_gh']*1e9:.4f} nH (turns {dsg['L_turns']*1e9:.4f}, Wheeler "
              f"{dsg['L_wheeler']*1e9:.4f}) series at f0: L={z.imag/W0*1e9:.4f} nH R_AC={z.real:.4f} ohm "
              f"Q={z.imag/z.real:.3f}; R_DC={v['rdc_a']+v['rdc_b']+v['rdc_u']:.4f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
