"""lna_stage drawn from its netlist: M1 under M2 in a ptap ring, the capacitors and the decoupling array."""

from kit import Cell, Mos, cap, read_subckt, res, ring, size_um, snap
from paths import circuit

# bus heights: source, gate strap, mid (M1 drain to M2 source), drain
HS = 4.0
HG = 1.5
HM = 2.0
HD = 3.0
# exits as wide as the spirals' leads
SRC_W = 10.0
LG_W = 14.0
LD_W = 8.0
GAP = 2.0      # MIM to MIM of different nets


def stage(ly, kit):
    """Bottom band: Cblk, M1 under M2, Rcas and Ccas, Cout, Rd and Ro; the decoupling array above;
    lg, src, vss and vcg leave at the bottom, drn, vdd and rfout on the right."""
    _, dev = read_subckt(circuit("lna_stage"), "lna_stage")
    c = Cell(ly, "lna_stage")
    c.netlist = (circuit("lna_stage"), len(dev))

    def mos_of(n):
        d = dev[n]
        return size_um(d, "w"), size_um(d, "l"), int(round(d[2]["ng"]))

    w1, l1, ng1 = mos_of("XM1")
    w2, l2, ng2 = mos_of("XM2")
    p1, p2 = 0.38 + l1, 0.38 + l2
    wd1, wd2 = ng1 * p1 + 0.3, ng2 * p2 + 0.3
    wd = max(wd1, wd2)

    # M1
    m1 = Mos(c, kit, "nmos", w1, l1, ng1, snap((wd - wd1) / 2), 0.0, "XM1")
    X0, X1 = -0.3, snap(wd + 0.3)
    ys0, ys1 = -0.6 - HS, -0.6
    c.stack(X0, ys0, X1, ys1, "Metal1", "TopMetal2")                 # src bus
    for i in m1.strips(0):
        m1.strip_m1(i, ys1 - 0.1, 0.0)
    def drains_up(m, h, bottom, top):
        """m's drains up on Metal3 past its gate strap into a bus h high; returns the strap and the
        bus's bottom and top."""
        for i in m.strips(1):
            m.strip_vias(i, m.top - 1.06, m.top - 0.1, "Metal3")
        _, strap = m.gate_bar("top", strap=HG)
        y0 = snap(strap[3] + 0.6)
        y1 = snap(y0 + h)
        for i in m.strips(1):
            x = m.sx(i)
            c.box("Metal3", x - 0.105, m.top - 1.06, x + 0.105, y0 + 0.5)
        c.stack(X0, y0, X1, y1, bottom, top)
        return strap, y0, y1

    g_strap, _, ym1 = drains_up(m1, HM, "Metal1", "Metal3")

    # M2
    Y2 = snap(ym1 + 0.6)
    m2 = Mos(c, kit, "nmos", w2, l2, ng2, snap((wd - wd2) / 2), Y2, "XM2")
    for i in m2.strips(0):
        m2.strip_m1(i, ym1 - 0.1, Y2)
    v_strap, yd0, yd1 = drains_up(m2, HD, "Metal3", "TopMetal2")

    # g and vcas up to TopMetal1 beside the rows
    gb = (X0 - 4.2, 1.2, X0 - 1.2, g_strap[3])
    c.box("Metal2", gb[0], g_strap[1], g_strap[0] + 0.2, g_strap[3])
    c.stack(*gb, "Metal2", "TopMetal1")
    vb = (X1 + 1.2, Y2, X1 + 4.2, v_strap[3])
    c.box("Metal2", v_strap[2] - 0.2, v_strap[1], vb[2], v_strap[3])
    c.stack(*vb, "Metal2", "Metal5")
    vt = (vb[0], vb[1], vb[2], snap(yd0 - 1.7))
    c.stack(*vt, "Metal5", "TopMetal1", draw_bottom=False)

    # guard ring
    rx0, rx1 = snap(gb[0] - 1.0 - 0.78), snap(vb[2] + 1.0 + 0.78)
    ry0, ry1 = snap(ys0 - 1.0 - 0.78), snap(yd1 + 1.0 + 0.78)
    ring(c, kit, rx0, ry0, rx1, ry1)

    ybot = snap(ry0 - 3.0)
    xc = snap(wd / 2)
    # src exit from the bus's middle
    c.box("TopMetal2", xc - SRC_W / 2, ybot, xc + SRC_W / 2, ys1)
    c.label("TopMetal2", xc, ybot + 1.0, "src")
    # vss exit from the ring
    vx0 = snap(xc + SRC_W / 2 + 4.0)
    c.stack(vx0, ybot, vx0 + SRC_W, ry0 + 0.78, "Metal1", "Metal5")
    c.stack(vx0, ybot, vx0 + SRC_W, snap(ys0 - 2.1), "Metal5", "TopMetal2", draw_bottom=False)
    c.label("TopMetal2", vx0 + SRC_W / 2, ybot + 1.0, "vss")

    # Cblk left of the ring
    d = dev["XCblk"]
    cw, cl = size_um(d, "w"), size_um(d, "l")
    cb = cap(c, kit, cw, cl, snap(rx0 - GAP - 0.6 - cw), snap(ry0 + 1.0))
    c.box("TopMetal1", cb["top"][2] - 1.0, gb[1], gb[0] + 0.5, gb[3])
    c.label("TopMetal1", snap((cb["top"][2] + gb[0]) / 2), snap((gb[1] + gb[3]) / 2), "g")
    lgx = snap(cb["mim"][0] + cw / 2)
    lgb = (lgx - LG_W / 2, ybot, lgx + LG_W / 2, snap(cb["mim"][1] - 0.6))
    c.box("Metal5", *lgb)
    c.stack(lgb[0], lgb[1], lgb[2], snap(cb["top"][1] - 1.7), "Metal5", "TopMetal2", draw_bottom=False)
    c.label("TopMetal2", lgx, ybot + 1.0, "lg")

    # Rcas right of the ring, Ccas beyond it
    d = dev["XRcas"]
    rw, rl = size_um(d, "w"), size_um(d, "l")
    rcx = snap(rx1 + 1.5)
    ytop = snap((vb[1] + vb[3]) / 2)
    rc = res(c, kit, rw, rl, rcx, snap(ytop - rl - 0.28))
    t = rc["b"]
    c.box("Metal1", t[0], t[1], t[2], t[3] + 0.4)
    c.stack(t[0], t[1], t[2], t[3] + 0.4, "Metal1", "Metal2", draw_bottom=False)
    c.box("Metal2", vb[2] - 0.5, t[1], t[2], t[3] + 0.4)
    t = rc["a"]
    c.box("Metal1", t[0], t[1] - 0.4, t[2], t[3])
    c.stack(t[0], t[1] - 0.4, t[2], t[3], "Metal1", "Metal2", draw_bottom=False)
    c.box("Metal2", t[0], ybot, t[2], t[3])
    c.label("Metal2", snap((t[0] + t[2]) / 2), ybot + 0.5, "vcg")
    t_vcg = (t[0], ybot, t[2], ybot + 1.0)

    d = dev["XCcas"]
    cw, cl = size_um(d, "w"), size_um(d, "l")
    cc = cap(c, kit, cw, cl, snap(rc["box"][2] + 2.0 + 0.6), snap(ry0 + 1.0))
    c.box("TopMetal1", vt[0], vt[1], cc["top"][0] + 1.0, vt[3])
    # Ccas's bottom plate to the ring
    sb = (rx1 - 0.78, ry0 + 1.0, rx1, ry0 + 4.0)
    c.stack(*sb, "Metal1", "Metal5")
    c.box("Metal5", sb[0], sb[1], cc["bot"][0] + 0.5, sb[3])

    # drn line over Ccas to Cout, Rd and the exit
    d = dev["XCout"]
    ow, ol = size_um(d, "w"), size_um(d, "l")
    xr0 = snap(cc["bot"][2] + GAP)
    co = cap(c, kit, ow, ol, snap(xr0 + 0.6), snap(yd1 + 4.0))
    tab = (co["top"][0] + 2.0, yd0, co["top"][2] - 2.0, co["top"][1] + 1.0)
    c.box("TopMetal1", *tab)
    c.stack(tab[0], yd0, tab[2], yd1, "TopMetal1", "TopMetal2", draw_bottom=False)
    d = dev["XRd"]
    dw, dl = size_um(d, "w"), size_um(d, "l")
    rdx = snap(co["bot"][2] + 2.5)
    rd = res(c, kit, dw, dl, rdx, snap(yd1 + 1.2))
    t = rd["a"]
    c.stack(t[0], yd0, t[2], t[3], "Metal1", "TopMetal2")
    t = rd["b"]
    rdv = (t[0] - 0.2, t[1], t[2] + 0.2, t[3] + 2.0)
    c.stack(*rdv, "Metal1", "TopMetal1")
    xe = snap(rd["box"][2] + 4.0)                                     # right edge
    c.box("TopMetal2", X1 - 1.0, yd0, xe, yd1)
    ydc = snap((yd0 + yd1) / 2)
    c.box("TopMetal2", xe - 6.0, ydc - LD_W / 2, xe, ydc + LD_W / 2)
    c.label("TopMetal2", xe - 3.0, ydc, "drn")

    # Ro under the drn line
    d = dev["XRo"]
    qw, ql = size_um(d, "w"), size_um(d, "l")
    rox = snap(xr0 + 2.0)
    ro = res(c, kit, qw, ql, rox, snap(yd0 - 3.0 - ql))
    t = ro["b"]                                                       # rfout end
    rb = (t[0] - 0.4, t[1], t[2] + 0.4, t[3] + 1.0)
    c.stack(*rb, "Metal1", "Metal5")
    c.box("Metal5", rb[0], rb[1], rb[2], co["bot"][1] + 0.5)
    t = ro["a"]                                                       # vss end
    ra = (t[0] - 0.4, t[1] - 1.0, t[2] + 0.4, t[3])
    c.stack(*ra, "Metal1", "Metal5")
    c.box("Metal5", cc["bot"][2] - 0.5, ra[1], ra[2], ra[3])
    # rfout along Metal5 under Rd, then up the right edge
    yrf = snap(co["mim"][1] + ol / 2)
    xrf = (snap(xe - 3.5), snap(xe - 1.5))
    c.box("Metal5", co["bot"][2] - 0.5, yrf - 1.0, xrf[1], yrf + 1.0)

    # decoupling array: Cd1 to Cd3 below, Cd4 to Cd6 above, the damping rppd in the row gap
    dk = sorted(k for k in dev if k.startswith("XCd"))
    if len(dk) != 6:
        raise ValueError(f"lna_stage: the array is drawn for six decoupling cmim, the netlist has {dk}")
    dw_, dl_ = size_um(dev[dk[0]], "w"), size_um(dev[dk[0]], "l")
    RG = 8.0                                                          # row gap
    ya = snap(max(cb["bot"][3], cc["bot"][3], co["bot"][3], rdv[3]) + GAP + 0.6)
    xa = snap(cb["mim"][0])
    pitch = snap(dw_ + GAP + 1.2)
    caps = {}
    for j, k in enumerate(dk):
        col, row = j % 3, j // 3
        caps[k] = cap(c, kit, dw_, dl_, xa + col * pitch, snap(ya + row * (dl_ + RG)))
    lo, hi = [caps[k] for k in dk[:3]], [caps[k] for k in dk[3:]]
    for row in (lo, hi):                                              # vdd
        for a, b in zip(row, row[1:]):
            ym = snap((a["top"][1] + a["top"][3]) / 2)
            c.box("TopMetal1", a["top"][2] - 1.0, ym - 10.0, b["top"][0] + 1.0, ym + 10.0)
    for a, b in zip(lo, hi):
        xm = snap((a["top"][0] + a["top"][2]) / 2)
        c.box("TopMetal1", xm - 10.0, a["top"][3] - 1.0, xm + 10.0, b["top"][1] + 1.0)
    for a, b in zip(lo, lo[1:]):                                      # vss
        ym = snap((a["bot"][1] + a["bot"][3]) / 2)
        c.box("Metal5", a["bot"][2] - 0.5, ym - 10.0, b["bot"][0] + 0.5, ym + 10.0)
    a, b = lo[0], hi[0]
    c.box("Metal5", a["bot"][0], a["bot"][3] - 0.5, a["bot"][0] + 20.0, b["bot"][1] + 0.5)
    c.box("Metal5", cc["bot"][0], cc["bot"][3] - 0.5, cc["bot"][2], lo[2]["bot"][1] + 0.5)
    for k, lower, upper in zip(dk[4:], lo[1:], hi[1:]):
        rk = "XRd" + k[3:]
        d = dev[rk]
        ww, ll = size_um(d, "w"), size_um(d, "l")
        y0 = snap(lower["mim"][3] + (RG - ll) / 2)
        x0 = snap((upper["mim"][0] + upper["mim"][2] - ww) / 2)
        r = res(c, kit, ww, ll, x0, y0)
        t = r["a"]                                                    # vss end
        c.stack(t[0], lower["bot"][3] - 0.5, t[2], t[3], "Metal1", "Metal5")
        t = r["b"]                                                    # damped end
        c.stack(t[0], t[1], t[2], upper["bot"][1] + 0.5, "Metal1", "Metal5")
    # vdd exit, and Rd's vdd end up to it
    top3 = lo[2]["top"]
    yv = snap(top3[1] + 4.0)
    c.box("TopMetal1", top3[2] - 1.0, yv, xe, yv + LD_W)
    c.stack(xe - 6.0, yv, xe, yv + LD_W, "TopMetal1", "TopMetal2", draw_bottom=False)
    c.label("TopMetal2", xe - 3.0, yv + LD_W / 2, "vdd")
    c.box("TopMetal1", rdv[0], rdv[1], rdv[0] + 2.0, yv + 1.0)

    # rfout exit at the top right, under the output tap
    ytop = snap(max(k["bot"][3] for k in hi) + 1.0)
    c.box("Metal5", xrf[0], yrf - 1.0, xrf[1], ytop - 1.0)
    rfp = (xe - 6.0, ytop - 3.0, xe, ytop)
    c.stack(*rfp, "Metal5", "TopMetal2")
    c.label("TopMetal2", xe - 3.0, ytop - 1.5, "rfout")
    c.ports = dict(rfout=rfp, vcg=t_vcg, cblk=cb, caps=caps, dk=dk,
                   src=(xc - SRC_W / 2, ybot, xc + SRC_W / 2, ybot + 2.0), vss=(vx0, ybot, vx0 + SRC_W, ybot + 2.0),
                   lg=(lgx - LG_W / 2, ybot, lgx + LG_W / 2, ybot + 2.0), drn=(xe - 6.0, ydc - LD_W / 2, xe, ydc + LD_W / 2),
                   vdd=(xe - 6.0, yv, xe, yv + LD_W))
    return c


