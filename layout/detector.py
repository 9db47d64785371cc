"""lna_detector drawn from its netlist: taps mirrored about the axis x = 0, followers interdigitated above."""

from kit import Cell, Mos, cap, pad, read_subckt, res, ring, size_um, snap, strip_to
from paths import circuit
from columns import columns, mos_of, stack

TAP_MOS = (("XMs1", "pmos", 2), ("XMs2", "nmos", 1), ("XMs3", "pmos", 2), ("XMh", "pmos", 1))


def tap_half(ly, kit, dev, sfx="i"):
    """The input tap, its switches and its hold left of the axis; the output tap is this cell mirrored.
    Returns the cell and its joining points."""
    c = Cell(ly, "lna_detector_tap")
    for n, kind, ng in TAP_MOS:
        if dev[n + sfx][1] != "sg13_lv_" + kind or mos_of(dev, n + sfx)[2] != ng:
            raise ValueError("lna_detector: the tap is drawn for two-finger PMOS series switches, a one-finger "
                             "NMOS shunt and a one-finger PMOS hold")
    (w1, l1, _), (w2, l2, _), (w3, l3, _), (wh, lh, _) = (mos_of(dev, n + sfx) for n, _, _ in TAP_MOS)
    wd1, wd2 = snap(2 * (0.38 + l1) + 0.3), snap(0.38 + l2 + 0.3)
    wd3, wdh = snap(2 * (0.38 + l3) + 0.3), snap(0.38 + lh + 0.3)
    # Ms3 at the axis, the shunt between two wells, Ms1 and the hold outside
    x3 = snap(-1.5 - wd3)
    x2 = snap(x3 - 0.31 - 1.5 - wd2)                      # N+ 1.5 um from either well
    x1 = snap(x2 - 1.5 - 0.31 - wd1)
    xh = snap(x1 - 0.7 - wdh)                              # pSD apart by 0.31 um
    m3 = Mos(c, kit, "pmos", w3, l3, 2, x3, 0.0, "XMs3" + sfx)
    m2 = Mos(c, kit, "nmos", w2, l2, 1, x2, 0.0, "XMs2" + sfx)
    m1 = Mos(c, kit, "pmos", w1, l1, 2, x1, 0.0, "XMs1" + sfx)
    mh = Mos(c, kit, "pmos", wh, lh, 1, xh, 0.0, "XMh" + sfx)
    top = max(m.top for m in (m1, m2, m3, mh))
    # select line
    for m in (mh, m1, m2, m3):
        m.gate_bar("top")
    ys = snap(top + 0.18)
    c.box("Metal1", xh + 0.1, ys, x3 + wd3 - 0.1, ys + 0.26)
    c.box("Metal2", xh + 0.1, ys, x3 + wd3 - 0.1, ys + 0.8)
    for m in (mh, m1, m2, m3):
        for j in range(m.ng):
            x = m.gx(j)
            c.box("Via1", x - 0.095, ys + 0.035, x + 0.095, ys + 0.225)
    # fg, ti2 and ti1 under the row
    yf, yt, yi = -1.0, -1.8, -2.6
    for m, i, y in ((m3, 0, yf), (m3, 2, yf), (m3, 1, yt), (m2, 1, yt), (m1, 0, yt), (m1, 2, yt),
                    (m1, 1, yi), (mh, 1, yi)):
        strip_to(m, i, y - 0.2)
        c.box("Via1", m.sx(i) - 0.095, y - 0.095, m.sx(i) + 0.095, y + 0.095)
    c.box("Metal2", m3.sx(0) - 0.13, yf - 0.2, 0.0, yf + 0.2)
    c.box("Metal2", m1.sx(0) - 0.13, yt - 0.2, m3.sx(1) + 0.13, yt + 0.2)
    # hold resistor beside the well
    d = dev["XRh" + sfx]
    rw, rl = size_um(d, "w"), size_um(d, "l")
    xr = snap(xh - 0.31 - 1.0 - rw)
    r = res(c, kit, rw, rl, xr, snap(yf - rl - 0.28))
    strip_to(mh, 0, yf - 0.2)
    c.box("Metal1", r["b"][0], yf - 0.2, mh.sx(0) + 0.13, yf + 0.2)
    # ti1 into the tap's bottom plate
    xs = snap(xr - 1.0)
    c.box("Metal2", xs - 0.2, yi - 0.2, m1.sx(1) + 0.13, yi + 0.2)
    pad(c, xs, yi, "Metal2", "Metal5")
    d = dev["XCt" + sfx]
    cw, cl = size_um(d, "w"), size_um(d, "l")
    t = cap(c, kit, cw, cl, snap(xs - 1.4 - cw), -4.0)
    c.box("Metal5", t["bot"][2] - 0.5, yi - 0.2, xs + 0.2, yi + 0.2)
    # well ties, vdl to the axis
    nty = -4.6
    yv = snap(nty + 0.5)
    nt = kit.pcell("ntap1", expect=(1.48, 1.48), w="1u", l="1u")
    wells = ((xh, x1 + wd1), (x3, x3 + wd3))
    xts = []
    for a, b in wells:
        xt = snap((a + b) / 2 - 0.5)
        c.box("NWell", a - 0.31, nty - 0.24, b + 0.31, top + 0.31)
        c.place(nt, xt, nty)
        pad(c, xt + 0.5, yv, "Metal1", "Metal3")
        xts.append(snap(xt + 0.5))
    c.box("Metal3", xts[0] - 0.2, yv - 0.2, 0.0, yv + 0.2)
    # vb to the axis
    yb = -5.6
    a = r["a"]
    xa = snap((a[0] + a[2]) / 2)
    c.box("Metal1", a[0], yb - 0.2, a[2], a[3])
    c.box("Via1", xa - 0.095, yb - 0.095, xa + 0.095, yb + 0.095)
    c.box("Metal2", xa - 0.2, yb - 0.2, 0.0, yb + 0.2)
    # shunt to the ptap
    yp = -7.2
    strip_to(m2, 0, yp + 0.5)
    return c, dict(sel=(xh + 0.1, ys, x3 + wd3 - 0.1, ys + 0.8), vdl=(xts[0], yv), vb=(xa, yb), yp=yp, yf=yf,
                   cap=t, x_in=x3 + wd3)


def detector(ly, kit):
    """Taps at the bottom, fg up the axis to the followers and sinks in their ring, the followers' capacitors
    to the sides; above them the mode gates, the select, vb, vdl and vdf capacitors, the resistors from
    vdd and the weak pulls."""
    _, dev = read_subckt(circuit("lna_detector"), "lna_detector")
    c = Cell(ly, "lna_detector")
    c.netlist = (circuit("lna_detector"), len(dev))
    for n in [n for n, _, _ in TAP_MOS] + ["XRh", "XCt"]:
        if dev[n + "i"][2] != dev[n + "o"][2]:
            raise ValueError(f"lna_detector: {n}i and {n}o differ; the output tap is the input tap mirrored")
    th, tp = tap_half(ly, kit, dev, "i")
    c.place(th.cell, 0.0, 0.0)
    c.place(th.cell, 0.0, 0.0, rot=180, mirror=True)      # output tap: x -> -x
    fol = followers(c, kit, dev, snap(tp["sel"][3] + 1.5))
    rx0, ry0, rx1, ry1 = fol["ring"]

    # fg up the axis
    c.box("Metal2", -0.2, tp["yf"] - 0.2, 0.2, fol["yfg"] + 0.2)
    # select lines out to Metal4
    sel = tp["sel"]
    xsl = snap(rx0 - 2.4)
    for s_ in (-1, 1):
        xa_, xb_ = (xsl - 0.4, sel[0] + 0.3) if s_ < 0 else (-sel[0] - 0.3, -xsl + 0.4)
        c.box("Metal2", xa_, sel[1], xb_, sel[3])
        xp = xsl - 0.4 if s_ < 0 else -xsl - 0.4
        c.stack(xp, sel[1], xp + 0.8, sel[3], "Metal2", "Metal4", draw_bottom=False)
    side = {}
    for s_, cb_, rf_, cf_, yb in ((-1, "XCbyp", "XRf", "XCf", fol["ysf"]), (1, "XCbypr", "XRfr", "XCfr", fol["ysr"])):
        side[s_] = side_caps(c, kit, dev, s_, cb_, rf_, cf_, yb, rx0 if s_ < 0 else -rx1,
                             snap(tp["cap"]["bot"][3] + 2.0 + 0.6), fol)
    # ptap under the taps, tied to Cf's plate
    yp = tp["yp"]
    cbl, cfl = side[-1]["cb"]["bot"], side[-1]["cf"]["bot"]
    xp = snap(cfl[2] - 8.0 - 1.0)
    c.place(kit.pcell("ptap1", expect=(-2 * xp, 0.78), w=f"{snap(-2 * xp):g}u", l="0.78u"), xp, yp)
    c.box("Metal1", xp + 0.08, yp + 0.08, -xp - 0.08, yp + 0.7)
    c.box("Metal1", xp + 0.08, yp + 0.08, xp + 1.08, cfl[1] + 0.5)
    c.stack(xp + 0.08, cfl[1] - 0.9, xp + 1.08, cfl[1] + 0.5, "Metal1", "Metal5")
    c.label("Metal1", 0.0, yp + 0.4, "vss")
    # grounded Metal4 shield over fg
    xsh = snap(-tp["x_in"] + 1.5)
    c.stack(-xsh, yp + 0.08, -xsh + 1.0, yp + 0.7, "Metal1", "Metal4")
    c.box("Metal4", -xsh, yp + 0.08, xsh, tp["sel"][1] - 0.3)
    c.box("Metal4", -1.0, yp + 0.08, 1.0, ry0 + 0.7)

    # vb under the taps, up both sides
    yb = tp["vb"][1]
    xvl = snap(cfl[2] - 2.4)                                # under Cf, clear of Rf's stacks
    xvr = snap(-cbl[0] - 3.3)                               # under Cbypr, clear of Rfr's stacks
    c.box("Metal2", xvl - 0.2, yb - 0.2, tp["vb"][0], yb + 0.2)
    c.box("Metal2", -tp["vb"][0], yb - 0.2, xvr + 0.2, yb + 0.2)
    for x in (xvl, xvr):
        c.box("Via2", x - 0.095, yb - 0.095, x + 0.095, yb + 0.095)
    c.box("Metal3", xvr - 0.2, yb - 0.2, xvr + 0.2, fol["yfr"] + 0.2)
    c.box("Metal2", rx1 + 1.8, fol["yfr"] - 0.2, xvr + 0.2, fol["yfr"] + 0.2)
    c.box("Via2", xvr - 0.095, fol["yfr"] - 0.095, xvr + 0.095, fol["yfr"] + 0.095)
    # vdl to its riser
    xdl = snap(xvr - 6.0)
    yv = tp["vdl"][1]
    c.box("Metal3", -tp["vdl"][0] - 0.2, yv - 0.2, xdl + 0.2, yv + 0.2)

    # XMfg0 beside the ring
    mf = fg_pull(c, kit, dev, fol)
    gt_, up = upper(c, kit, dev, tp, fol, side, dict(xvl=xvl, xdl=xdl, yb=yb, yv=yv, mf=mf))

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
                                      gt_["conn"][n][2] + 0.2) for n in ("selib", "selob")}))
    for s_, net in ((-1, "vdet"), (1, "vdetref")):
        p = side[s_]["cf"]["top"]
        c.box("TopMetal1", p[0] + 1.0, p[3] - 3.0, p[2] - 1.0, p[3] + 0.0)
        c.label("TopMetal1", snap((p[0] + p[2]) / 2), p[3] - 1.5, net)
    return c


def followers(c, kit, dev, ry0):
    """Mf and Mfr in halves, D A B B A D on the axis with grounded dummies, their sinks likewise
    above, in one ptap ring from ry0."""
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
    ry0 = snap(ry0)
    yvdf = (ry0 + 1.78, ry0 + 2.58)
    yfg, yfr = snap(ry0 + 3.2), snap(ry0 + 3.9)
    Yf = snap(yfr + 0.2 + 0.3 + 0.44)
    # right-aligned: sink drains share the followers' source vias
    F = [Mos(c, kit, "nmos", wf_ / 2, lf, hf, x + wd - wdf, Yf, "XMf" + o) for x, o in zip(xs, order)]
    top_f = F[0].top
    ysf, ysr = snap(top_f + 0.9), snap(top_f + 1.7)
    Ys = snap(ysr + 0.2 + 0.7)
    K = [Mos(c, kit, "nmos", wk_ / 2, lk, hk, x + wd - wdk, Ys, "XMk" + o) for x, o in zip(xs, order)]
    for f, k in zip(F, K):
        if any(0 < abs(f.sx(i) - k.sx(j)) < 0.5 for i in f.strips(0) for j in k.strips(1)):
            raise ValueError("lna_detector: a sink's drain via overlaps a follower's source via")
    top_k = K[0].top
    yvss = (top_k + 1.4, top_k + 2.2)
    rx0, rx1 = snap(xs[0] - 1.0 - 0.78), snap(xs[-1] + wd + 1.0 + 0.78)
    ry1 = snap(yvss[1] + 1.0 + 0.78)
    ring(c, kit, rx0, ry0, rx1, ry1)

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
    # fg and vb buses
    xa_max = max(m.x + m.width / 2 for m, o in zip(F, order) if o == "A")
    c.box("Metal2", rx0 - 2.0, yfg - 0.2, xa_max + 0.2, yfg + 0.2)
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
    c.box("Metal2", ka[0].x + 0.14, yn, ka[-1].x + ka[-1].width - 0.14, yn + 0.8)
    for m in ka:
        for j in range(m.ng):
            x = m.gx(j)
            c.box("Via1", x - 0.095, yn + 0.035, x + 0.095, yn + 0.225)
    c.box("Metal3", rx0, yvss[0], rx1, yvss[1])
    for x in (rx0, rx1 - 0.78):
        c.stack(x, yvss[0], x + 0.78, yvss[1], "Metal1", "Metal3")
    # grounded Metal4 shield over fg
    c.box("Metal4", rx0 - 1.7, yfg - 0.35, xa_max + 0.35, yfg + 0.35)
    c.stack(rx0 + 0.1, yfg + 0.55, rx0 + 0.68, yfg + 1.15, "Metal1", "Metal4")
    c.box("Metal4", rx0 + 0.1, yfg, rx0 + 0.68, yfg + 1.15)
    return dict(ring=(rx0, ry0, rx1, ry1), yvdf=yvdf, yfg=yfg, yfr=yfr, ysf=ysf, ysr=ysr, yn=(yn, yn + 0.8),
                yvss=yvss, fg=(rx0 - 2.0, yfg - 0.2, rx0 - 0.5, yfg + 0.2))


def fg_pull(c, kit, dev, fol):
    """XMfg0 in the channel left of the ring: drain on fg's bus, source to the ring, gate bar below for
    tonb; returns the gate bar."""
    w, l, ng = mos_of(dev, "XMfg0")
    if ng != 1:
        raise ValueError("lna_detector: XMfg0 is drawn with one finger")
    rx0, ry0, _, _ = fol["ring"]
    yfg = fol["yfg"]
    wd = snap(0.38 + l + 0.3)
    x = snap(rx0 - 1.0 - wd)
    m = Mos(c, kit, "nmos", w, l, 1, x, snap(yfg - 1.4), "XMfg0")
    strip_to(m, 0, yfg + 0.2)
    c.box("Metal2", m.sx(0) - 0.2, yfg - 0.2, rx0 - 1.8, yfg + 0.2)
    c.box("Via1", m.sx(0) - 0.095, yfg - 0.095, m.sx(0) + 0.095, yfg + 0.095)
    c.box("Metal1", m.sx(1) - 0.13, m.y + 0.1, rx0 + 0.5, m.y + 0.4)
    mb, _ = m.gate_bar("bottom")
    return mb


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


# bias switches under the select decode, XMtn between the wells
GATE_TIERS = [[("XMvb0", "XMpb"), ("XMpd", "XMtp"), ("XMtn", None), ("XMe1n", "XMe1p"), ("XMe2n", "XMe2p")],
              [("XMi1n", "XMi1p"), ("XMi2n", "XMi2p"), ("XMa1n", "XMa1p"), ("XMa2n", "XMa2p"), ("XMb1n", "XMb1p"),
               ("XMb2n", "XMb2p")]]
CONNECT_SIDE = {"nbias": -1, "nbs": -1, "vb": -1, "tonb": -1, "selib": 1, "selob": 1, "tapb": 1, "ton": 1, "vdl": 1}
PULL_COLS = [("XMwtm", None), ("XMwtap", None)]
PINS_UP = ("en", "tm", "tap")
LANE = 0.8      # level pitch under the row


def upper(c, kit, dev, tp, fol, side, low):
    """Above the followers: Cnbs over the ring; one row of Cvb, the mode gates, Cseli, Cselo, Cdl and Cdf,
    joined on four levels under it; Rdl and Rdf beside their capacitors, Rvb and the vdd line over the
    row, the weak pulls and the pins on top."""
    rx0, ry0, rx1, ry1 = fol["ring"]
    cf_l, cf_r = side[-1]["cf"]["bot"], side[1]["cf"]["bot"]
    ytl = max(cf_l[3], side[-1]["cb"]["bot"][3], ry1)
    y1, y2, y3, y4 = (snap(ytl + k * LANE) for k in (1, 2, 3, 4))
    yst = (snap(ytl + 3.8), snap(ytl + 5.6))              # stacks into the row's top plates
    ycap = snap(yst[1] + 0.9)                            # the row's MIM bottom

    def cap_of(n, x, y):
        d = dev[n]
        return cap(c, kit, size_um(d, "w"), size_um(d, "l"), x, y)

    def up_into(k, x, bottom):
        """A stack from `bottom` to TopMetal1 at x over the stack levels, its TopMetal1 up into k's top plate."""
        c.stack(x - 1.0, yst[0], x + 1.0, yst[1], bottom, "TopMetal1")
        c.box("TopMetal1", x - 1.0, yst[0], x + 1.0, k["top"][1] + 1.8)

    # Cnbs over the ring
    xn = 3.0
    yq = (snap(ry1 + 0.3), snap(ry1 + 2.1))
    cnb = cap_of("XCnbs", -6.0, snap(yq[1] + 0.9))
    if cnb["bot"][3] > ytl:
        raise ValueError("lna_detector: Cnbs stands above the followers' capacitors")
    c.box("Metal2", xn - 0.2, fol["yn"][0], xn + 0.2, y2 + 0.2)
    c.stack(xn - 0.9, yq[0], xn + 0.9, yq[1], "Metal2", "TopMetal1")
    c.box("TopMetal1", xn - 0.9, yq[0], xn + 0.9, cnb["top"][1] + 1.8)
    c.stack(-5.0, ry1 - 0.78, -3.0, ry1, "Metal1", "Metal5")
    c.box("Metal5", -5.0, ry1 - 0.78, -3.0, cnb["bot"][1] + 0.5)

    # the row, plates abutting
    cvb = cap_of("XCvb", snap(cf_l[0] + 0.6), ycap)
    x0 = snap(cvb["bot"][2] + 1.0 + 9.2)
    tiers, cn = stack(c, kit, dev, GATE_TIERS, CONNECT_SIDE, x0, snap(ycap - 0.6), "lna_detector")
    xg1 = snap(max(x_ for x_, _, _ in cn.values()) + 0.2 + 1.0 + 0.6)    # Cseli's MIM left edge
    row = {"XCvb": cvb}
    x = xg1
    for n in ("XCseli", "XCselo", "XCdl", "XCdf"):
        row[n] = cap_of(n, x, ycap)
        x = snap(row[n]["mim"][2] + 1.2)
    cse, cso, cdl, cdf = (row[n] for n in ("XCseli", "XCselo", "XCdl", "XCdf"))
    xsl = snap(rx0 - 2.4)
    if not (cse["mim"][0] + 1.0 < xsl < cse["mim"][2] - 1.0 and cso["mim"][0] + 1.0 < -xsl < cso["mim"][2] - 1.0):
        raise ValueError("lna_detector: the select caps are not over their lines from the taps")
    xdl, xvl = low["xdl"], low["xvl"]
    if not cdl["mim"][0] + 1.0 < xdl < cdl["mim"][2] - 1.0:
        raise ValueError("lna_detector: Cdl is not over vdl's riser")

    # LEVELS UNDER THE ROW
    def via2(x, y):
        c.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def conn_down(net, y):
        x_, y1_, _ = cn[net]
        c.box("Metal3", x_ - 0.2, y - 0.2, x_ + 0.2, y1_ + 0.2)
        return x_

    # y1: tonb to XMfg0, vdf to Cdf
    xt = conn_down("tonb", y1)
    xtd = snap(xsl - 0.9)
    c.box("Metal2", xt - 0.2, y1 - 0.2, xtd + 0.2, y1 + 0.2)
    via2(xt, y1)
    via2(xtd, y1)
    mb = low["mf"]
    ym = snap((mb[1] + mb[3]) / 2)
    c.box("Metal1", xtd - 0.2, mb[1], mb[2], mb[3])
    pad(c, xtd, ym, "Metal1", "Metal3")
    c.box("Metal3", xtd - 0.2, ym, xtd + 0.2, y1 + 0.2)
    xv3 = snap(rx1 + 1.05)
    xdf = snap(cdf["mim"][0] + 2.0)
    c.box("Metal3", xv3 - 0.2, fol["yvdf"][0], xv3 + 0.2, y1 + 0.2)
    via2(xv3, y1)
    c.box("Metal2", xv3 - 0.2, y1 - 0.2, xdf + 0.2, y1 + 0.2)
    c.box("Metal2", xdf - 0.2, y1 - 0.2, xdf + 0.2, yst[0] + 0.5)
    up_into(cdf, xdf, "Metal2")
    # y2: nbs; selib on Metal4
    x_ = conn_down("nbs", y2)
    c.box("Metal2", x_ - 0.2, y2 - 0.2, xn + 0.2, y2 + 0.2)
    via2(x_, y2)
    c.box("Metal4", xsl - 0.2, tp["sel"][1], xsl + 0.2, yst[0] + 0.5)
    x_ = conn_down("selib", y2)
    pad(c, x_, y2, "Metal3", "Metal4")
    c.box("Metal4", x_ - 0.2, y2 - 0.2, xsl + 0.2, y2 + 0.2)
    up_into(cse, xsl, "Metal4")
    # y3: selob; vb on Metal4
    c.box("Metal4", -xsl - 0.2, tp["sel"][1], -xsl + 0.2, yst[0] + 0.5)
    pad(c, -xsl, y3, "Metal3", "Metal4")
    x_ = conn_down("selob", y3)
    c.box("Metal3", x_ - 0.2, y3 - 0.2, -xsl + 0.2, y3 + 0.2)
    up_into(cso, -xsl, "Metal4")
    c.box("Metal3", xvl - 0.2, low["yb"] - 0.2, xvl + 0.2, yst[0] + 0.5)
    pad(c, xvl, y3, "Metal3", "Metal4")
    x_ = conn_down("vb", y3)
    pad(c, x_, y3, "Metal3", "Metal4")
    c.box("Metal4", xvl - 0.2, y3 - 0.2, x_ + 0.2, y3 + 0.2)
    up_into(cvb, xvl, "Metal3")
    # y4: vdl
    c.box("Metal3", xdl - 0.2, low["yv"] - 0.2, xdl + 0.2, yst[0] + 0.5)
    x_ = conn_down("vdl", y4)
    c.box("Metal3", x_ - 0.2, y4 - 0.2, xdl + 0.2, y4 + 0.2)
    up_into(cdl, xdl, "Metal3")

    # VSS
    # gates' ptaps to the plates
    t0, t1 = tiers
    xs = snap(x0 + 2.0)
    for t in tiers:
        c.stack(xs - 1.0, t["ybot"], xs + 1.0, t["yt"], "Metal1", "Metal5")
    c.box("Metal5", xs - 1.0, t0["ybot"], xs + 1.0, t1["yt"])
    c.box("Metal5", cvb["bot"][2] - 0.5, t0["ybot"], cse["bot"][0] + 0.5, t0["yt"])
    for s_, k in ((-1, cvb), (1, cdf)):                  # down to Cf and Cfr
        xq = snap(k["bot"][0] + 8.0) if s_ < 0 else snap(k["bot"][2] - 12.0)
        c.box("Metal5", xq, (cf_l if s_ < 0 else cf_r)[3] - 0.5, xq + 4.0, k["bot"][1] + 0.5)

    # RESISTORS
    ytb = max(cvb["bot"][3], cdf["bot"][3])
    # Rdf beside Cdf
    d = dev["XRdf"]
    w, l = size_um(d, "w"), size_um(d, "l")
    rdf = res(c, kit, w, l, snap(cdf["bot"][2] + 2.2), snap(ycap + 2.0))
    t = rdf["a"]
    c.stack(t[0], t[1] - 1.6, t[2], t[3], "Metal1", "TopMetal1")
    c.box("TopMetal1", cdf["top"][2] - 1.0, t[1] - 1.6, t[2], t[3])
    # Rdl over Cselo and Cdl
    d = dev["XRdl"]
    w, l = size_um(d, "w"), size_um(d, "l")
    yr = snap(cdl["bot"][3] + 1.2)
    xr = snap(cdf["bot"][0] - 2.0 - 1.8 - 0.43 - l)
    rdl = res(c, kit, w, l, xr, yr, rot=90)
    t = rdl["b"]
    c.stack(t[0], yr - 0.6, t[0] + 1.8, yr + 1.2, "Metal1", "TopMetal1")
    c.box("TopMetal1", t[0], cdl["top"][3] - 1.8, t[0] + 1.8, yr + 1.2)
    t = rdl["a"]
    xa_ = snap(t[2] - 0.9)
    c.stack(t[2] - 1.8, yr - 0.6, t[2], yr + 1.2, "Metal1", "Metal4")
    # Rvb over Cvb
    d = dev["XRvb"]
    w, l = size_um(d, "w"), size_um(d, "l")
    yrv = snap(ytb + 1.0)
    xrv = snap(cvb["bot"][0] + 2.2)
    rvb = res(c, kit, w, l, xrv, yrv, rot=90)
    t = rvb["a"]
    c.stack(t[0] - 1.6, ytb + 0.4, t[2], ytb + 2.2, "Metal1", "TopMetal1")
    c.box("TopMetal1", t[0] - 1.6, cvb["top"][3] - 1.8, t[2], ytb + 2.2)
    a, _ = t0["span"][("p", "vbt")]
    yt_ = t0["ytr_p"]["vbt"]
    xq = snap(x0 - 1.6 - 6.6)
    if rvb["b"][2] > xq - 0.6:
        raise ValueError("lna_detector: Rvb reaches over the gates' lines")
    c.box("Metal2", xq - 0.2, yt_ - 0.2, a + 0.2, yt_ + 0.2)
    via2(xq, yt_)
    c.box("Metal3", xq - 0.2, yt_ - 0.2, xq + 0.2, yrv + w / 2 + 0.2)
    t = rvb["b"]
    c.box("Metal1", t[0], t[1], xq + 0.2, t[3])
    pad(c, xq, snap(yrv + w / 2), "Metal1", "Metal3")

    # VDD LINE
    yvdd = snap(ytb + 3.2)
    xb_ = snap((rdf["b"][0] + rdf["b"][2]) / 2)
    xl_ = snap(cvb["bot"][0])
    c.box("Metal4", xl_, yvdd - 0.5, xb_ + 0.5, yvdd + 0.5)
    t = rdf["b"]
    c.stack(t[0], t[1], t[2], t[3] + 1.0, "Metal1", "Metal4")
    c.box("Metal4", xb_ - 0.5, t[3], xb_ + 0.5, yvdd)
    c.box("Metal4", xa_ - 0.5, yr, xa_ + 0.5, yvdd)
    a, _ = t0["span"][("p", "vdd")]
    yq_ = t0["ytr_p"]["vdd"]
    xq = snap(x0 - 1.6 - 7.4)
    c.box("Metal2", xq - 0.2, yq_ - 0.2, a + 0.2, yq_ + 0.2)
    pad(c, xq, yq_, "Metal2", "Metal4")
    c.box("Metal4", xq - 0.2, yq_, xq + 0.2, yvdd)
    c.label("Metal4", snap((xl_ + xb_) / 2), yvdd, "vdd")

    # WEAK PULLS AND PINS
    pl = columns(c, kit, dev, PULL_COLS, {}, snap(cvb["bot"][0] + 1.0), snap(yvdd + 1.5), "lna_detector")
    a, b = pl["span"][("g", "vdd")]
    yg = pl["ytr_g"]["vdd"]
    xg = snap(min(max(a, xa_ + 1.0), b))
    pad(c, xg, yg, "Metal2", "Metal4")
    c.box("Metal4", xg - 0.2, yvdd, xg + 0.2, yg)
    xs_ = snap(cvb["bot"][0] + 20.0)
    c.stack(xs_ - 0.9, pl["ybot"], xs_ + 0.9, pl["yt"], "Metal1", "Metal5")
    c.box("Metal5", xs_ - 0.9, cvb["bot"][3] - 0.5, xs_ + 0.9, pl["yt"])
    ytop_pins = snap(pl["ytop"] + 1.5)
    for k, net in enumerate(PINS_UP):
        t = t0 if net in t0["ytr_g"] else t1
        a, b = t["span"][("g", net)]
        y = t["ytr_g"][net]
        xq = snap(x0 - 1.6 - 4.2 - k * 0.8)
        c.box("Metal2", xq - 0.2, y - 0.2, a, y + 0.2)
        pad(c, xq, y, "Metal2", "Metal3")
        c.box("Metal3", xq - 0.2, y, xq + 0.2, ytop_pins)
        c.label("Metal3", xq, snap(ytop_pins - 0.4), net)
        if net in pl["ytr_n"]:
            yp_ = pl["ytr_n"][net]
            a, b = pl["span"][("n", net)]
            c.box("Metal2", min(a, xq) - 0.2, yp_ - 0.2, max(b, xq) + 0.2, yp_ + 0.2)
            via2(xq, yp_)
    x_, _, y2_ = cn["nbias"]
    c.box("Metal3", x_ - 0.2, y2_, x_ + 0.2, ytop_pins)
    c.label("Metal3", x_, snap(ytop_pins - 0.4), "nbias")
    return dict(conn=cn), dict(cvb=cvb, vdd_line=(xl_, yvdd - 0.5, xb_ + 0.5, yvdd + 0.5))
