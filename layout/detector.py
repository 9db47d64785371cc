"""lna_detector drawn from its netlist: taps mirrored about the axis x = 0, followers interdigitated above."""

from kit import Cell, Mos, cap, pad, read_subckt, res, ring, size_um, snap, strip_to
from paths import circuit
from columns import columns, mos_of


def tap_half(ly, kit, dev, sfx="i"):
    """The input tap and its switches left of the axis; the output tap is this cell mirrored.
    Returns the cell and its joining points."""
    c = Cell(ly, "lna_detector_tap")
    n1, n2, n3, ct = "XMs1" + sfx, "XMs2" + sfx, "XMs3" + sfx, "XCt" + sfx
    w1, l1, g1 = mos_of(dev, n1)
    w2, l2, g2 = mos_of(dev, n2)
    w3, l3, g3 = mos_of(dev, n3)
    if g1 != 1 or g3 != 1 or g2 != 2:
        raise ValueError("lna_detector: the tap is drawn for one-finger series switches and a two-finger shunt")
    # Ms3 at the axis, the shunt in its own NWell, Ms1 outside
    wd3 = 0.38 + l3 + 0.3
    wd2 = 2 * (0.38 + l2) + 0.3
    wd1 = 0.38 + l1 + 0.3
    x3 = snap(-1.5 - wd3)
    nw1 = snap(x3 - 1.5)                          # NWell 1.5 um from N+
    x2 = snap(nw1 - 0.31 - wd2)
    nw0 = snap(x2 - 0.31)
    x1 = snap(nw0 - 1.5 - wd1)
    m3 = Mos(c, kit, "nmos", w3, l3, 1, x3, 0.0, n3)
    m2 = Mos(c, kit, "pmos", w2, l2, 2, x2, 0.0, n2)
    m1 = Mos(c, kit, "nmos", w1, l1, 1, x1, 0.0, n1)
    top = max(m1.top, m2.top, m3.top)
    # select line
    for m in (m1, m2, m3):
        m.gate_bar("top")
    ys = snap(top + 0.18)
    c.box("Metal1", x1 + 0.1, ys, x3 + wd3 - 0.1, ys + 0.26)
    c.box("Metal2", x1 + 0.1, ys, x3 + wd3 - 0.1, ys + 0.8)
    for x in (m1.gx(0), m2.gx(0), m2.gx(1), m3.gx(0)):
        c.box("Via1", x - 0.095, ys + 0.035, x + 0.095, ys + 0.225)
    # ti2 on Metal2 under the row
    yt = -1.0
    for m, i in ((m1, 1), (m2, 1), (m3, 0)):
        strip_to(m, i, yt - 0.2)
        c.box("Via1", m.sx(i) - 0.095, yt - 0.095, m.sx(i) + 0.095, yt + 0.095)
    c.box("Metal2", m1.sx(1) - 0.13, yt - 0.2, m3.sx(0) + 0.13, yt + 0.2)
    # vdl: the shunt's outer strips into an ntap
    nt = kit.pcell("ntap1", expect=(1.48, 1.48), w="1u", l="1u")
    ntx, nty = snap(m2.sx(1) - 0.5), -3.6
    c.place(nt, ntx, nty)
    c.box("NWell", nw0, nty - 0.24, nw1, top + 0.31)
    for i in (0, 2):
        strip_to(m2, i, nty + 0.5)
    c.box("Metal1", ntx + 0.08, nty + 0.02, ntx + 0.92, nty + 0.98)
    yv = snap(nty + 0.5)
    pad(c, ntx + 0.5, yv, "Metal1", "Metal2")
    # ti1 into the tap's bottom plate
    yi = -1.8
    strip_to(m1, 0, yi - 0.2)
    pad(c, m1.sx(0), yi, "Metal1", "Metal5")
    d = dev[ct]
    cw, cl = size_um(d, "w"), size_um(d, "l")
    cx1 = snap(x1 - 0.6 - 1.4)
    t = cap(c, kit, cw, cl, snap(cx1 - cw), snap(yi - 2.2))
    c.box("Metal5", t["bot"][2] - 0.5, yi - 0.2, m1.sx(0) + 0.2, yi + 0.2)
    # tsum stub to the axis
    ym = -2.2
    strip_to(m3, 1, ym - 0.2)
    c.box("Via1", m3.sx(1) - 0.095, ym - 0.095, m3.sx(1) + 0.095, ym + 0.095)
    c.box("Metal2", m3.sx(1) - 0.13, ym - 0.2, 0.0, ym + 0.2)
    xo = snap(t["bot"][0] - 1.0)
    c.box("Metal2", xo, yv - 0.2, ntx + 0.7, yv + 0.2)
    return c, dict(sel=(x1 + 0.1, ys, x3 + wd3 - 0.1, ys + 0.8), vdl=(xo, yv), vdl_pad=(ntx + 0.5, yv), tsum_y=ym,
                   cap=t, x_ends=(x1, x3 + wd3))


def detector(ly, kit):
    """Taps at the bottom, tsum up the axis into Cc, followers and sinks above, the large capacitors to
    the sides, the mode gates and the gate bias on top."""
    _, dev = read_subckt(circuit("lna_detector"), "lna_detector")
    c = Cell(ly, "lna_detector")
    c.netlist = (circuit("lna_detector"), len(dev))
    th, tp = tap_half(ly, kit, dev, "i")
    c.place(th.cell, 0.0, 0.0)
    c.place(th.cell, 0.0, 0.0, rot=180, mirror=True)      # output tap: x -> -x

    # tsum up the axis into Cc
    ym = tp["tsum_y"]
    d = dev["XCc"]
    cw, cl = size_um(d, "w"), size_um(d, "l")
    ccy = snap(tp["sel"][3] + 2.2)
    cc = cap(c, kit, cw, cl, snap(-cw / 2), ccy)
    ys0 = snap(cc["bot"][1] - 0.3 - 1.3)
    c.box("Metal2", -0.35, ym - 4.1, 0.35, ys0 + 0.5)
    c.stack(-1.0, ys0, 1.0, ys0 + 1.3, "Metal2", "Metal5")
    c.stack(-1.0, ys0, 1.0, ys0 + 1.3, "Metal5", "TopMetal1", draw_bottom=False)
    c.box("TopMetal1", -1.0, ys0, 1.0, cc["top"][1] + 0.5)
    # Rts under the right tap
    d = dev["XRts"]
    rw, rl = size_um(d, "w"), size_um(d, "l")
    ry = snap(ym - 4.1 + 0.3)
    rt = res(c, kit, rw, rl, 0.8, ry, rot=90)
    a = rt["a"]
    c.box("Metal1", -0.3, a[1], a[2], a[3])
    c.box("Via1", -0.2, a[1] + 0.05, -0.01, a[1] + 0.24)
    fol = followers(c, kit, dev, cc)
    rx0, ry0, rx1, ry1 = fol["ring"]

    # Rb and Rbr in the channels beside the ring
    tops = {}
    for s_, rn, yb in ((-1, "XRb", fol["yfg"]), (1, "XRbr", fol["yfr"])):
        d = dev[rn]
        rw, rl = size_um(d, "w"), size_um(d, "l")
        xr = snap(rx0 - 1.5 - rw / 2) if s_ < 0 else snap(rx1 + 1.5 - rw / 2)
        r = res(c, kit, rw, rl, xr, snap(yb + 0.7))
        a = r["a"]
        c.box("Metal1", a[0], yb - 0.2, a[2], a[3])
        c.box("Via1", (a[0] + a[2]) / 2 - 0.095, yb - 0.095, (a[0] + a[2]) / 2 + 0.095, yb + 0.095)
        tops[rn] = r["b"]
    sel = tp["sel"]                                       # select lines out to Metal4
    xsl = (snap(rx0 - 2.6), snap(rx0 - 2.2))
    for s_ in (-1, 1):
        xa_, xb_ = (xsl[0] - 0.2, sel[0] + 0.3) if s_ < 0 else (-sel[0] - 0.3, -xsl[0] + 0.2)
        c.box("Metal2", xa_, sel[1], xb_, sel[3])
        xp = xsl[0] - 0.2 if s_ < 0 else -xsl[1] - 0.2
        c.stack(xp, sel[1], xp + 0.8, sel[3], "Metal2", "Metal4", draw_bottom=False)

    side = {}
    for s_, cb_, rf_, cf_, yb in ((-1, "XCbyp", "XRf", "XCf", fol["ysf"]), (1, "XCbypr", "XRfr", "XCfr", fol["ysr"])):
        side[s_] = side_caps(c, kit, dev, s_, cb_, rf_, cf_, yb, rx0 if s_ < 0 else -rx1,
                             snap(tp["cap"]["bot"][3] + 2.0 + 0.6), fol)
    gt_, up = upper(c, kit, dev, tp, fol, side, tops, rt)

    # ptap under the taps
    cb_ = side[-1]["cb"]["bot"]
    yp = snap(rt["box"][1] - 1.0 - 0.78)
    xp = snap(tp["vdl"][0] - 6.0)
    c.place(kit.pcell("ptap1", expect=(-2 * xp, 0.78), w=f"{snap(-2 * xp):g}u", l="0.78u"), xp, yp)
    c.box("Metal1", xp + 0.08, yp + 0.08, -xp - 0.08, yp + 0.7)
    b = rt["b"]
    c.box("Metal1", b[0], yp + 0.5, b[2], b[3])
    c.box("Metal1", xp + 0.08, yp + 0.08, xp + 1.08, cb_[1] + 2.0)
    c.stack(xp + 0.08, cb_[1] + 0.6, xp + 1.08, cb_[1] + 2.0, "Metal1", "Metal5")
    c.label("Metal1", 0.0, yp + 0.4, "vss")
    # grounded Metal4 shield over tsum
    xsh = snap(max(-tp["x_ends"][1] + 0.9, 2.4))
    c.stack(-xsh, yp + 0.08, -xsh + 1.0, yp + 0.7, "Metal1", "Metal4")
    c.box("Metal4", -xsh, yp + 0.08, xsh, ys0 - 0.3)
    # pins on the caps' top plates
    pt = tp["cap"]["top"]
    for s_, net in ((-1, "rfin"), (1, "rfout")):
        x1_, x2_ = (pt[0] - 3.0, pt[0] + 2.0) if s_ < 0 else (-pt[0] - 2.0, -pt[0] + 3.0)
        c.box("TopMetal1", x1_, pt[1] + 1.0, x2_, pt[3] - 1.0)
        c.label("TopMetal1", snap((x1_ + x2_) / 2), snap((pt[1] + pt[3]) / 2), net)
    c.ports = dict(cf=side[-1]["cf"], vdet=side[-1]["cf"]["top"], vdetref=side[1]["cf"]["top"],
                   vdd_line=up["vdd_line"],
                   probes=dict(fg=fol["fg"], vb=up["cvb"]["top"],
                               **{n: (gt_["conn"][n][0] - 0.2, gt_["conn"][n][1] - 0.2, gt_["conn"][n][0] + 0.2,
                                      gt_["conn"][n][2] + 0.2) for n in ("seli", "selo")}))
    for s_, net in ((-1, "vdet"), (1, "vdetref")):
        p = side[s_]["cf"]["top"]
        c.box("TopMetal1", p[0] + 1.0, p[3] - 3.0, p[2] - 1.0, p[3] + 0.0)
        c.label("TopMetal1", snap((p[0] + p[2]) / 2), p[3] - 1.5, net)
    return c


def followers(c, kit, dev, cc):
    """Mf and Mfr in halves, D A B B A D on the axis with grounded dummies, their sinks likewise
    above, in one ptap ring."""
    wf_, lf, ngf = mos_of(dev, "XMf")
    if mos_of(dev, "XMfr") != (wf_, lf, ngf) or mos_of(dev, "XMkr") != mos_of(dev, "XMk"):
        raise ValueError("lna_detector: the reference follower and sink must equal the follower and sink")
    wk_, lk, ngk = mos_of(dev, "XMk")
    if ngf % 2 or ngk % 2:
        raise ValueError("lna_detector: followers and sinks are split in halves: even finger counts")
    hf, hk = ngf // 2, ngk // 2
    wdf, wdk = hf * (0.38 + lf) + 0.3, hk * (0.38 + lk) + 0.3
    wd = max(wdf, wdk)
    gap = 0.9
    order = "DABBAD"
    W = len(order) * wd + (len(order) - 1) * gap
    xs = [snap(-W / 2 + k * (wd + gap)) for k in range(len(order))]
    m5top = cc["bot"][3]
    ry0 = snap(m5top + 2.0)
    yvdf = (ry0 + 1.78, ry0 + 2.58)
    yfg, yfr = snap(ry0 + 3.2), snap(ry0 + 3.9)
    Yf = snap(yfr + 0.2 + 0.3 + 0.44)
    F = [Mos(c, kit, "nmos", wf_ / 2, lf, hf, x + (wd - wdf) / 2, Yf, "XMf" + o) for x, o in zip(xs, order)]
    top_f = F[0].top
    ysf, ysr = snap(top_f + 0.9), snap(top_f + 1.7)
    Ys = snap(ysr + 0.2 + 0.7)
    K = [Mos(c, kit, "nmos", wk_ / 2, lk, hk, x + (wd - wdk) / 2, Ys, "XMk" + o) for x, o in zip(xs, order)]
    top_k = K[0].top
    yvss = (top_k + 1.4, top_k + 2.2)
    rx0, rx1 = snap(xs[0] - 1.0 - 0.78), snap(xs[-1] + wd + 1.0 + 0.78)
    ry1 = snap(yvss[1] + 1.0 + 0.78)
    ring(c, kit, rx0, ry0, rx1, ry1)

    xa = [x for x, o in zip(xs, order) if o == "A"]
    xb = [x for x, o in zip(xs, order) if o == "B"]
    for m, o in zip(F, order):
        mb, _ = m.gate_bar("bottom")
        xm = snap(m.x + m.width / 2)
        if o == "D":                                    # dummy to the ring
            c.box("Metal1", m.x, mb[1], m.x + m.width, m.y + 0.05)
            c.box("Metal1", rx0 + 0.5 if m.x < 0 else m.x, mb[1], m.x + m.width if m.x < 0 else rx1 - 0.5, mb[3])
            continue
        yb = yfg if o == "A" else yfr
        c.box("Metal1", xm - 0.13, yb - 0.2, xm + 0.13, mb[3])
        c.box("Via1", xm - 0.095, yb - 0.095, xm + 0.095, yb + 0.095)
        for i in m.strips(1):                           # drains to vdf
            m.strip_vias(i, m.y + 0.1, min(m.y + 1.06, m.top - 0.1), "Metal3")
            c.box("Metal3", m.sx(i) - 0.105, yvdf[0], m.sx(i) + 0.105, m.y + 0.5)
        yb = ysf if o == "A" else ysr
        for i in m.strips(0):
            strip_to(m, i, yb + 0.2)
            c.box("Via1", m.sx(i) - 0.095, yb - 0.095, m.sx(i) + 0.095, yb + 0.095)
    fa = [m for m, o in zip(F, order) if o != "D"]
    c.box("Metal2", rx0 - 2.0, yfg - 0.2, max(m.x + m.width / 2 for m, o in zip(F, order) if o == "A") + 0.2, yfg + 0.2)
    xbr = [m.x + m.width / 2 for m, o in zip(F, order) if o == "B"]
    c.box("Metal2", min(xbr) - 0.2, yfr - 0.2, rx1 + 2.0, yfr + 0.2)
    c.box("Metal3", min(m.sx(1) for m in fa) - 0.2, yvdf[0], rx1 + 2.0, yvdf[1])
    sa = [m.sx(i) for m, o in zip(F, order) if o == "A" for i in m.strips(0)]
    sb = [m.sx(i) for m, o in zip(F, order) if o == "B" for i in m.strips(0)]
    for m, o in zip(K, order):                        # sinks' drains
        if o == "D":
            continue
        yb = ysf if o == "A" else ysr
        for i in m.strips(1):
            strip_to(m, i, yb - 0.2)
            c.box("Via1", m.sx(i) - 0.095, yb - 0.095, m.sx(i) + 0.095, yb + 0.095)
            (sa if o == "A" else sb).append(m.sx(i))
    c.box("Metal2", rx0 - 2.0, ysf - 0.2, max(sa) + 0.13, ysf + 0.2)
    c.box("Metal2", min(sb) - 0.13, ysr - 0.2, rx1 + 2.0, ysr + 0.2)
    for m, o in zip(K, order):
        mb, _ = m.gate_bar("top")
        if o == "D":
            c.box("Metal1", m.x, m.top - 0.05, m.x + m.width, mb[3])
            c.box("Metal1", rx0 + 0.5 if m.x < 0 else m.x, mb[1], m.x + m.width if m.x < 0 else rx1 - 0.5, mb[3])
            continue
        for i in m.strips(0):                           # sources to vss
            m.strip_vias(i, max(m.top - 1.06, m.y + 0.1), m.top - 0.1, "Metal3")
            c.box("Metal3", m.sx(i) - 0.105, m.top - 0.5, m.sx(i) + 0.105, yvss[1])
    ka = [m for m, o in zip(K, order) if o != "D"]
    yn = snap(top_k + 0.18)
    c.box("Metal1", ka[0].x + 0.14, yn, ka[-1].x + ka[-1].width - 0.14, yn + 0.26)
    c.box("Metal2", ka[0].x + 0.14, yn, rx1 + 2.0, yn + 0.8)
    for m in ka:
        for j in range(m.ng):
            x = m.gx(j)
            c.box("Via1", x - 0.095, yn + 0.035, x + 0.095, yn + 0.225)
    c.box("Metal3", rx0, yvss[0], rx1, yvss[1])
    for x in (rx0, rx1 - 0.78):
        c.stack(x, yvss[0], x + 0.78, yvss[1], "Metal1", "Metal3")
    # fg from Cc's bottom plate to its bus
    c.box("Metal5", -7.2, m5top - 0.5, -6.2, m5top + 1.3)
    c.stack(-7.2, m5top + 0.3, -6.2, m5top + 1.3, "Metal2", "Metal5")
    c.box("Metal2", -6.9, m5top + 0.3, -6.5, yfg + 0.2)
    # grounded Metal4 shield over fg
    xa_max = max(m.x + m.width / 2 for m, o in zip(F, order) if o == "A")
    c.box("Metal4", rx0 - 1.7, yfg - 0.35, xa_max + 0.35, yfg + 0.35)
    c.box("Metal4", -7.25, m5top + 1.6, -6.15, yfg + 0.35)
    c.stack(rx0 + 0.1, yfg + 0.55, rx0 + 0.68, yfg + 1.15, "Metal1", "Metal4")
    c.box("Metal4", rx0 + 0.1, yfg, rx0 + 0.68, yfg + 1.15)
    return dict(ring=(rx0, ry0, rx1, ry1), yvdf=yvdf, yfg=yfg, yfr=yfr, ysf=ysf, ysr=ysr, yn=(yn, yn + 0.8),
                yvss=yvss, fg=(rx0 - 2.0, yfg - 0.2, rx0 - 0.5, yfg + 0.2))


def side_caps(c, kit, dev, s, cbn, rfn, cfn, yb, rxo, y0, fol):
    """One follower's Cb, Rf and Cf beside the ring, drawn in the left frame and mirrored for s = +1;
    yb: the source bus, rxo: the ring's outer edge."""
    def X(x):
        return snap(-s * x) if s > 0 else snap(x)

    def box(layer, x1, y1, x2, y2):
        c.box(layer, X(x1), y1, X(x2), y2)

    def stk(x1, y1, x2, y2, b, t, draw_bottom=True):
        xa, xb = sorted((X(x1), X(x2)))
        c.stack(xa, y1, xb, y2, b, t, draw_bottom)

    def cap_at(w, l, x0):
        return cap(c, kit, w, l, X(x0 + w) if s > 0 else x0, y0)

    d = dev[cbn]
    bw, bl = size_um(d, "w"), size_um(d, "l")
    cbr = snap(rxo - 3.0)
    cb = cap_at(bw, bl, snap(cbr - 0.6 - bw))
    cbl = snap(cbr - 1.2 - bw)
    G = 8.0
    cfr = snap(cbl - G)
    d = dev[cfn]
    fw, fl = size_um(d, "w"), size_um(d, "l")
    cf = cap_at(fw, fl, snap(cfr - 0.6 - fw))
    d = dev[rfn]
    rw, rl = size_um(d, "w"), size_um(d, "l")
    bx0 = snap(cfr + (G - rl) / 2)
    ry = snap(yb - rw / 2)
    res(c, kit, rw, rl, bx0 if s < 0 else X(bx0 + rl), ry, rot=90)
    ta = (bx0 - 0.43, ry + 0.02, bx0 - 0.13, ry + rw - 0.02)            # outer end
    tb = (bx0 + rl + 0.13, ry + 0.02, bx0 + rl + 0.43, ry + rw - 0.02)  # inner end
    # Rf's outer end to Cf
    stk(cfr + 0.4, ry, cfr + 2.2, ry + rw, "Metal1", "Metal5")
    stk(cfr + 0.4, ry, cfr + 2.2, ry + rw, "Metal5", "TopMetal1", draw_bottom=False)
    box("TopMetal1", cfr - 1.5, ry, cfr + 2.2, ry + rw)
    box("Metal1", cfr + 2.1, ta[1], ta[0] + 0.1, ta[3])
    # Rf's inner end to Cb and the source bus
    stk(cbl - 2.2, ry, cbl - 0.4, ry + rw, "Metal1", "Metal5")
    stk(cbl - 2.2, ry, cbl - 0.4, ry + rw, "Metal5", "TopMetal1", draw_bottom=False)
    box("TopMetal1", cbl - 2.2, ry, cbl + 1.5, ry + rw)
    box("Metal1", tb[2] - 0.1, tb[1], cbl - 2.1, tb[3])
    box("Metal2", cbl - 1.0, yb - 0.2, rxo + 0.1, yb + 0.2)
    # vss plates to the ring
    box("Metal5", cfr - 0.5, cb["bot"][1], cbl + 0.5, cb["bot"][1] + 3.0)
    yv = fol["yvss"]
    box("Metal5", cbr - 0.5, yv[0], rxo + 0.78, yv[1])
    stk(rxo, yv[0], rxo + 0.78, yv[1], "Metal3", "Metal5", draw_bottom=False)
    return dict(cf=cf, cb=cb)


GATE_COLS = [("XMe1n", "XMe1p"), ("XMe2n", "XMe2p"), ("XMi1n", "XMi1p"), ("XMi2n", "XMi2p"), ("XMa1n", "XMa1p"),
             ("XMa2n", "XMa2p"), ("XMb1n", "XMb1p"), ("XMb2n", "XMb2p"), ("XMtn", None), ("XMpd", "XMtp"), (None, "XMpb")]
CONNECT_SIDE = {"seli": -1, "tonb": -1, "tapb": -1, "selo": 1, "nbs": 1, "nbias": 1}
PULL_COLS = [("XMwtm", None), ("XMwtap", None)]
PINS_UP = ("tm", "tap", "en")


def upper(c, kit, dev, tp, fol, side, tops, rt):
    """Above the followers: Ccr, the mode gates, the select caps, the gate bias, the vdf and vdl
    filters, the weak pulls and the pins."""
    rx0, ry0, rx1, ry1 = fol["ring"]
    cbl, cbr = side[-1]["cb"], side[1]["cb"]
    cfr = side[1]["cf"]
    ytop_caps = max(cbl["bot"][3], ry1)
    # Ccr above the ring, fgr up to it
    d = dev["XCcr"]
    w, l = size_um(d, "w"), size_um(d, "l")
    ccr = cap(c, kit, w, l, snap(-w / 2), snap(ytop_caps + 1.2 + 0.6 + 2.6))
    xg = snap(rx1 - 1.28)
    yfr = fol["yfr"]
    pad(c, xg, yfr, "Metal2", "Metal4")
    yk = snap(ry1 + 0.7)
    xk = snap(min(xg, ccr["top"][2] - 1.2))
    c.box("Metal4", xg - 0.2, yfr, xg + 0.2, yk + 1.3)
    c.stack(xk - 1.0, yk, max(xk + 1.0, xg + 0.2), yk + 1.3, "Metal4", "Metal5")
    c.stack(xk - 1.0, yk, xk + 1.0, yk + 1.3, "Metal5", "TopMetal1", draw_bottom=False)
    c.box("TopMetal1", xk - 1.0, yk, xk + 1.0, ccr["top"][1] + 0.5)
    c.stack(-3.0, ry1 - 0.78, -1.0, ry1, "Metal1", "Metal5")
    c.box("Metal5", -3.0, ry1 - 0.78, -1.0, ccr["bot"][1] + 0.5)
    # vb over Ccr
    ta, tb = tops["XRb"], tops["XRbr"]
    yvb = snap(max(ta[3], tb[3]) + 0.5)
    c.box("Metal1", ta[0], ta[1], ta[2], yvb + 0.2)
    c.box("Metal1", tb[0], tb[1], tb[2], yvb + 0.2)
    c.box("Metal1", ta[0], yvb - 0.2, tb[2] + 4.0, yvb + 0.2)
    # mode gates
    ysel = snap(yvb + 0.9)
    ynb = snap(ysel + 0.8)
    gt = columns(c, kit, dev, GATE_COLS, CONNECT_SIDE, -9.2, snap(ynb + 0.6), "lna_detector")
    cn = gt["conn"]
    # select lines from the taps
    xsl = snap(rx0 - 2.4)
    for s_, net in ((-1, "seli"), (1, "selo")):
        xc = s_ * -xsl
        c.box("Metal4", xc - 0.2, tp["sel"][1], xc + 0.2, ysel + 0.2)
        pad(c, xc, ysel, "Metal3", "Metal4")
        x_, y1, y2 = cn[net]
        c.box("Metal3", x_ - 0.2, ysel - 0.2, x_ + 0.2, y1 + 0.2)
        c.box("Metal3", min(x_, xc) - 0.2, ysel - 0.2, max(x_, xc) + 0.2, ysel + 0.2)
    # nbs from the sinks' strap
    xnb = 3.0
    c.box("Metal2", xnb - 0.2, fol["yn"][0], xnb + 0.2, ynb + 0.2)
    x_, y1, y2 = cn["nbs"]
    c.box("Metal2", xnb - 0.2, ynb - 0.2, x_ + 0.2, ynb + 0.2)
    c.box("Metal3", x_ - 0.2, ynb - 0.2, x_ + 0.2, y1 + 0.2)
    c.box("Via2", x_ - 0.095, ynb - 0.095, x_ + 0.095, ynb + 0.095)
    c.stack(-3.0, gt["ybot"], -1.0, gt["yt"], "Metal1", "Metal5")
    c.box("Metal5", -3.0, ccr["bot"][3] - 0.5, -1.0, gt["yt"])
    tr_p, tr_g = gt["ytr_p"], gt["ytr_g"]
    yb0 = snap(ytop_caps + 0.6 + 4.2)                     # upper row's MIM bottom

    # select caps
    for s_, net, cn_ in ((-1, "seli", "XCseli"), (1, "selo", "XCselo")):
        d = dev[cn_]
        w, l = size_um(d, "w"), size_um(d, "l")
        xc = s_ * -xsl
        ys = snap(ysel + 1.5)
        xm = snap(xc - 2.4 - w) if s_ < 0 else snap(xc + 2.4)
        cs = cap(c, kit, w, l, xm, ys)
        c.box("Metal4", xc - 0.2, ysel, xc + 0.2, ys + 2.0)
        c.stack(xc - 0.8, ys, xc + 0.8, ys + 2.0, "Metal4", "Metal5")
        tx = (cs["top"][2] - 1.0, xc + 0.8) if s_ < 0 else (xc - 0.8, cs["top"][0] + 1.0)
        c.stack(xc - 0.8, ys, xc + 0.8, ys + 2.0, "Metal5", "TopMetal1", draw_bottom=False)
        c.box("TopMetal1", tx[0], ys, tx[1], ys + 2.0)
        side[s_]["csel"] = cs

    # vdl: the taps' ntaps joined, up the left to the gates and Cdl
    nx = snap(tp["vdl_pad"][0])
    for x in (nx, -nx):
        pad(c, x, tp["vdl"][1], "Metal2", "Metal3")
    c.box("Metal3", nx - 0.2, tp["vdl"][1] - 0.2, -nx + 0.2, tp["vdl"][1] + 0.2)
    xv = tp["vdl"][0]
    yv = tr_p["vdl"]
    pad(c, xv + 0.2, tp["vdl"][1], "Metal2", "Metal3")
    c.box("Metal3", xv, tp["vdl"][1] - 0.2, xv + 0.4, yv + 0.2)
    pad(c, xv + 0.2, yv, "Metal3", "Metal4")
    nl = sum(1 for x_, _, _ in cn.values() if x_ < gt["xl"])
    nr = sum(1 for x_, _, _ in cn.values() if x_ > gt["xr"])
    xl4 = snap(gt["xl"] - 1.6 - nl * 0.8 - 0.4)
    c.box("Metal4", xv, yv - 0.2, xl4 + 0.2, yv + 0.2)
    pad(c, xl4, yv, "Metal2", "Metal4")
    a, b = gt["span"][("p", "vdl")]
    c.box("Metal2", xl4 - 0.2, yv - 0.2, a, yv + 0.2)
    d = dev["XCdl"]
    w, l = size_um(d, "w"), size_um(d, "l")
    cdl = cap(c, kit, w, l, snap(xv - 2.4 - 0.6 - w), yb0)
    yd = snap(cdl["mim"][1] + 2.0)
    c.stack(xv - 1.6, yd, xv + 0.4, yd + 2.0, "Metal3", "Metal5")
    c.stack(xv - 1.6, yd, xv + 0.4, yd + 2.0, "Metal5", "TopMetal1", draw_bottom=False)
    c.box("TopMetal1", cdl["top"][2] - 1.0, yd, xv + 0.4, yd + 2.0)
    # right: Cvb, Cnbs, Cdf with Rdf
    d = dev["XCvb"]
    w, l = size_um(d, "w"), size_um(d, "l")
    xr0 = snap(max(side[1]["csel"]["bot"][2], cn["selo"][0] + 0.4) + 4.0)
    cvb = cap(c, kit, w, l, xr0, yb0)
    c.box("Metal5", cvb["bot"][0] + 2.0, cbr["bot"][3] - 0.5, cvb["bot"][0] + 6.0, cvb["bot"][1] + 0.5)
    c.box("Metal1", tb[2], yvb - 0.2, xr0 - 2.2, yvb + 0.2)
    c.stack(xr0 - 3.2, yvb - 0.7, xr0 - 1.4, yvb + 1.0, "Metal1", "Metal5")
    c.stack(xr0 - 3.2, yvb - 0.7, xr0 - 1.4, yvb + 1.0, "Metal5", "TopMetal1", draw_bottom=False)
    c.box("TopMetal1", xr0 - 3.2, yvb - 0.7, cvb["top"][0] + 1.0, yvb + 1.0)
    d = dev["XCnbs"]
    w, l = size_um(d, "w"), size_um(d, "l")
    cnb = cap(c, kit, w, l, xr0, snap(cvb["bot"][3] + 2.0 + 0.6))
    c.box("Metal5", cnb["bot"][0], cvb["bot"][3] - 0.5, cnb["bot"][0] + 4.0, cnb["bot"][1] + 0.5)
    cs = side[1]["csel"]
    c.box("Metal5", cs["bot"][2] - 0.5, cs["bot"][1], cvb["bot"][0] + 0.5, cs["bot"][1] + 3.0)
    # nbs to Cnbs
    x_, y1, y2 = cn["nbs"]
    yq = snap(cnb["mim"][1] + 2.0)
    c.box("Metal3", x_ - 0.2, y2, x_ + 0.2, yq + 0.2)
    pad(c, x_, yq, "Metal3", "Metal4")
    c.box("Metal4", x_ - 0.2, yq - 0.2, xr0 - 1.2, yq + 0.2)
    c.stack(xr0 - 3.0, yq - 0.9, xr0 - 1.2, yq + 0.9, "Metal4", "Metal5")
    c.stack(xr0 - 3.0, yq - 0.9, xr0 - 1.2, yq + 0.9, "Metal5", "TopMetal1", draw_bottom=False)
    c.box("TopMetal1", xr0 - 3.0, yq - 0.9, cnb["top"][0] + 1.0, yq + 0.9)
    # Rdl across the top
    d = dev["XRdl"]
    w, l = size_um(d, "w"), size_um(d, "l")
    ytopr = snap(max(gt["ytop"], cdl["bot"][3], cnb["bot"][3], cvb["bot"][3]) + 2.0)
    rdl = res(c, kit, w, l, snap(xv + 0.8 - l), ytopr, rot=90)
    t = rdl["b"]
    c.box("Metal1", t[0], t[1], t[2] + 0.3, t[3])
    pad(c, t[2] + 0.1, snap((t[1] + t[3]) / 2), "Metal1", "Metal3")
    c.box("Metal3", xv, yv, xv + 0.4, ytopr + w / 2 + 0.2)
    c.box("Metal3", xv, snap((t[1] + t[3]) / 2) - 0.2, t[2] + 0.3, snap((t[1] + t[3]) / 2) + 0.2)
    vdd_pts = [(rdl["a"][0] + 0.15, snap((t[1] + t[3]) / 2))]
    # vss plates on the left
    c.box("Metal5", cdl["bot"][0] + 2.0, cbl["bot"][3] - 0.5, cdl["bot"][0] + 6.0, cdl["bot"][1] + 0.5)
    cs = side[-1]["csel"]
    c.box("Metal5", cdl["bot"][2] - 0.5, cs["bot"][1], cs["bot"][0] + 0.5, cs["bot"][1] + 3.0)

    # Rb1 across the top, Rb2 folded above it, vb down to Cvb
    d1, d2 = dev["XRb1"], dev["XRb2"]
    w1, l1 = size_um(d1, "w"), size_um(d1, "l")
    w2, l2 = size_um(d2, "w"), size_um(d2, "l")
    x1 = snap(cnb["bot"][2] + 2.0 - 0.6 - l1)
    r1 = res(c, kit, w1, l1, x1, ytopr, rot=90)
    y2 = snap(ytopr + w1 + 1.4)
    r2 = res(c, kit, w2, l2, snap(x1 + l1 - l2), y2, rot=90)
    xj = snap(r1["b"][0])
    c.stack(xj, ytopr, xj + 1.8, y2 + w2, "Metal1", "Metal5")
    c.stack(xj, ytopr, xj + 1.8, y2 + w2, "Metal5", "TopMetal1", draw_bottom=False)
    c.box("TopMetal1", xj, cvb["top"][3] - 1.8, xj + 1.8, y2 + w2)
    t = r2["a"]                                            # Rb2's vss end
    cs = side[-1]["csel"]
    c.stack(t[0], y2, t[0] + 1.8, y2 + w2, "Metal1", "Metal5")
    c.box("Metal5", t[0], cs["bot"][3] - 0.5, t[0] + 1.8, y2 + w2)
    # vbt to Rb1
    a, b = gt["span"][("p", "vbt")]
    yt_ = tr_p["vbt"]
    t = r1["a"]
    c.box("Metal2", a - 0.2, yt_ - 0.2, t[2], yt_ + 0.2)
    c.box("Metal1", t[0], yt_ - 0.2, t[2], t[3])
    c.box("Via1", (t[0] + t[2]) / 2 - 0.095, yt_ - 0.095, (t[0] + t[2]) / 2 + 0.095, yt_ + 0.095)
    d = dev["XCdf"]
    w, l = size_um(d, "w"), size_um(d, "l")
    xdf = snap(max(cvb["bot"][2], cnb["bot"][2]) + 2.6 + 3.0)
    cdf = cap(c, kit, w, l, xdf, yb0)
    c.box("Metal5", cdf["bot"][0] + 2.0, cfr["bot"][3] - 0.5, cdf["bot"][0] + 8.0, cdf["bot"][1] + 0.5)
    # vdf into Cdf
    xv3 = snap(rx1 + 1.05)
    yq = snap(cbr["bot"][3] + 1.3)
    c.box("Metal3", xv3 - 0.2, fol["yvdf"][0], xv3 + 0.2, yq + 0.2)
    c.box("Metal3", xv3 - 0.2, yq - 0.2, xdf - 2.6, yq + 0.2)
    c.stack(xdf - 3.6, yq - 0.2, xdf - 1.6, yq + 1.2, "Metal3", "Metal5")
    c.stack(xdf - 3.6, yq - 0.2, xdf - 1.6, yq + 1.2, "Metal5", "TopMetal1", draw_bottom=False)
    c.box("TopMetal1", xdf - 3.6, yq - 0.2, cdf["top"][0] + 1.8, cdf["top"][1] + 1.8)
    d = dev["XRdf"]
    w, l = size_um(d, "w"), size_um(d, "l")
    rdf = res(c, kit, w, l, snap(cdf["bot"][2] + 2.2), yb0 + 2.0)
    t = rdf["a"]
    c.stack(t[0], t[1] - 1.6, t[2], t[3], "Metal1", "Metal5")
    c.stack(t[0], t[1] - 1.6, t[2], t[3], "Metal5", "TopMetal1", draw_bottom=False)
    c.box("TopMetal1", cdf["top"][2] - 1.0, t[1] - 1.6, t[2], t[3])
    vdd_pts.append((snap((rdf["b"][0] + rdf["b"][2]) / 2), rdf["b"][3]))

    # vdd line on Metal4
    yvdd = snap(ytopr + size_um(dev["XRb1"], "w") + 1.4 + size_um(dev["XRb2"], "w") + 1.6)
    xa_ = snap(vdd_pts[0][0])
    xb_ = snap(vdd_pts[1][0])
    c.box("Metal4", xa_ - 0.5, yvdd - 0.5, xb_ + 0.5, yvdd + 0.5)
    t = rdl["a"]
    c.box("Metal1", t[0] - 0.3, t[1], t[2], t[3])
    yc_ = snap((t[1] + t[3]) / 2)
    pad(c, xa_, yc_, "Metal1", "Metal4")
    c.box("Metal4", xa_ - 0.2, yc_, xa_ + 0.2, yvdd)
    t = rdf["b"]
    c.stack(t[0], t[1], t[2], t[3] + 1.0, "Metal1", "Metal4")
    c.box("Metal4", xb_ - 0.5, t[3], xb_ + 0.5, yvdd)
    a, b = gt["span"][("p", "vdd")]
    yq = tr_p["vdd"]
    xq = snap(gt["xr"] + 1.6 + nr * 0.8 + 0.4)
    c.box("Metal2", a - 0.2, yq - 0.2, xq + 0.2, yq + 0.2)
    pad(c, xq, yq, "Metal2", "Metal4")
    c.box("Metal4", xq - 0.2, yq, xq + 0.2, yvdd)
    c.label("Metal4", snap((xa_ + xb_) / 2), yvdd, "vdd")
    # weak pulls above the vdd line
    x0p = snap(gt["xl"] - 1.6 - nl * 0.8 - 1.2 - len(PINS_UP) * 0.8 - 2.0)
    pl = columns(c, kit, dev, PULL_COLS, {}, snap(x0p - 61.0), snap(yvdd + 1.5), "lna_detector")
    a, b = pl["span"][("g", "vdd")]
    yg = pl["ytr_g"]["vdd"]
    xg = snap(min(max(a, xa_ + 0.5), b))
    pad(c, xg, yg, "Metal2", "Metal4")
    c.box("Metal4", xg - 0.2, yvdd, xg + 0.2, yg)
    t = r2["a"]
    xs_ = snap(max(t[0], pl["xl"]) + 0.9)
    if xs_ + 1.0 > pl["xr"]:
        raise ValueError("lna_detector: the pulls' ptap does not reach over Rb2's vss end")
    c.stack(xs_ - 0.9, pl["ybot"], xs_ + 0.9, pl["yt"], "Metal1", "Metal5")
    c.box("Metal5", xs_ - 0.9, y2, xs_ + 0.9, pl["yt"])
    c.box("Metal5", min(xs_ - 0.9, t[0]), y2, max(xs_ + 0.9, t[0] + 1.8), y2 + w2)
    # tm, tap, en and nbias to the top edge
    ytop_pins = snap(pl["ytop"] + 1.5)
    for k, net in enumerate(PINS_UP):
        a, b = gt["span"][("g", net)]
        y = tr_g[net]
        xq = snap(gt["xl"] - 1.6 - nl * 0.8 - 1.2 - k * 0.8)
        c.box("Metal2", xq - 0.2, y - 0.2, a, y + 0.2)
        pad(c, xq, y, "Metal2", "Metal3")
        c.box("Metal3", xq - 0.2, y, xq + 0.2, ytop_pins)
        c.label("Metal3", xq, snap(ytop_pins - 0.4), net)
        if net in pl["ytr_n"]:
            yp_ = pl["ytr_n"][net]
            a, b = pl["span"][("n", net)]
            c.box("Metal2", min(a, xq) - 0.2, yp_ - 0.2, max(b, xq) + 0.2, yp_ + 0.2)
            c.box("Via2", xq - 0.095, yp_ - 0.095, xq + 0.095, yp_ + 0.095)
    x_, y1, y2 = cn["nbias"]
    c.box("Metal3", x_ - 0.2, y2, x_ + 0.2, ytop_pins)
    c.label("Metal3", x_, snap(ytop_pins - 0.4), "nbias")
    return gt, dict(cvb=cvb, vdd_line=(xa_ - 0.5, yvdd - 0.5, xb_ + 0.5, yvdd + 0.5))
