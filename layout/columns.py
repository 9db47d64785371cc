"""Small transistors in columns, NMOS under PMOS, each net on a Metal2 track taken from the netlist."""

from kit import Mos, size_um, snap, strip_to

PT = 0.7        # track pitch
LU = 17.0       # n-well tie reach, under the rule's 20 um


def mos_of(dev, n):
    d = dev[n]
    return size_um(d, "w"), size_um(d, "l"), int(round(d[2]["ng"]))


def _nets(dev, n):
    d = dev[n][0]
    return {"d": d[0], "g": d[1], "s": d[2], "b": d[3]}


def _wd(dev, n):
    w, l, ng = mos_of(dev, n)
    if (w / ng < 0.3 and ng > 1) or w / ng < 0.15:
        raise ValueError(f"{n}'s fingers are too narrow for contacts")
    return ng * ((0.44 if w / ng < 0.3 else 0.38) + l) + 0.3


def _gx_last(dev, n, x):
    w, l, ng = mos_of(dev, n)
    bone = w / ng < 0.3
    return x + (0.37 if bone else 0.34) + (ng - 1) * ((0.44 if bone else 0.38) + l) + l / 2


def layout_x(dev, table, x0):
    """Each column's x and PMOS shift, and the table's right end."""
    cols, x = [], x0
    for e in table:
        if isinstance(e, (int, float)):
            x += e
            continue
        nn, pn = e
        wd = max(_wd(dev, n) for n in (nn, pn) if n)
        dxp = 0.0
        if nn and pn and _nets(dev, nn)["g"] != _nets(dev, pn)["g"]:
            gn = x + (0.37 if mos_of(dev, nn)[0] / mos_of(dev, nn)[2] < 0.3 else 0.34) + mos_of(dev, nn)[1] / 2
            gp = _gx_last(dev, pn, x)
            if gp - gn < 0.5:
                dxp = snap(0.5 - (gp - gn))
                wd = max(wd, _wd(dev, pn) + dxp)
        cols.append((snap(x), nn, pn, dxp))
        x += max(2.2, wd + 1.4)
    return cols, snap(x - 1.4)


def groups(dev, table):
    """The track groups (n, p, g) of each net."""
    out = {}
    for e in table:
        if isinstance(e, (int, float)):
            continue
        nn, pn = e
        for n, tr in ((nn, "n"), (pn, "p")):
            if n:
                for t in ("s", "d"):
                    out.setdefault(_nets(dev, n)[t], set()).add(tr)
                out.setdefault(_nets(dev, n)["g"], set()).add("g")
    return out


def columns(c, kit, dev, table, sides, x0, ybot, block, conn_x=None, apart=None):
    """Draw table [(nmos, pmos) or a gap in um, ...] from x0, its ptap at ybot. A net on several
    track groups gets a Metal3 connector (sides: -1 left, +1 right; conn_x: fixed x); apart: two nets
    kept at opposite ends of their track groups. A column's NMOS and PMOS may differ in gate, each then
    rising to its own track."""
    conn_x = conn_x or {}
    cols, _ = layout_x(dev, table, x0)
    ntr, ptr, gtr = [], [], []
    for x, nn, pn, _ in cols:
        for n, tr in ((nn, ntr), (pn, ptr)):
            if n:
                for t in ("s", "d"):
                    if _nets(dev, n)[t] not in tr:
                        tr.append(_nets(dev, n)[t])
                if _nets(dev, n)["g"] not in gtr:
                    gtr.append(_nets(dev, n)["g"])
    if apart:
        a, b = apart
        for tr in (ntr, ptr, gtr):
            if a in tr and b in tr:
                tr.remove(a)
                tr.remove(b)
                tr.insert(0, a)
                tr.append(b)
    y0 = snap(ybot + 0.78 + 1.2 + (len(ntr) - 1) * PT + 1.0)
    wn = max((max(size_um(dev[n], "w") / mos_of(dev, n)[2], 0.3) for _, n, _, _ in cols if n), default=0.3)
    wp = max((max(size_um(dev[p], "w") / mos_of(dev, p)[2], 0.3) for _, _, p, _ in cols if p), default=0.0)
    yn_top = snap(y0 + wn)
    ytr_n = {net: snap(y0 - 1.0 - k * PT) for k, net in enumerate(ntr)}
    yg0 = snap(yn_top + 0.44 + 0.6)
    ytr_g = {net: snap(yg0 + k * PT) for k, net in enumerate(gtr)}
    yP = snap(yg0 + (len(gtr) - 1) * PT + 0.6 + 0.44)
    yp_top = snap(yP + wp)
    ytr_p = {net: snap(yp_top + 1.0 + k * PT) for k, net in enumerate(ptr)}
    span = {}

    def use(tr, net, x):
        a = span.setdefault((tr, net), [x, x])
        a[0], a[1] = min(a[0], x), max(a[1], x)

    wells = {}
    placed = []
    for x, nn, pn, dxp in cols:
        mn = mp = None
        if nn:
            w, l, ng = mos_of(dev, nn)
            mn = Mos(c, kit, "nmos", w, l, ng, x, y0, nn)
            mn.gate_bar("top")
            for i, t in ((i, "sd"[i % 2]) for i in range(ng + 1)):
                net = _nets(dev, nn)[t]
                y = ytr_n[net]
                strip_to(mn, i, y - 0.2)
                c.box("Via1", mn.sx(i) - 0.095, y - 0.095, mn.sx(i) + 0.095, y + 0.095)
                use("n", net, mn.sx(i))
        if pn:
            w, l, ng = mos_of(dev, pn)
            mp = Mos(c, kit, "pmos", w, l, ng, x + dxp, yP, pn)
            mp.gate_bar("bottom")
            for i, t in ((i, "sd"[i % 2]) for i in range(ng + 1)):
                net = _nets(dev, pn)[t]
                y = ytr_p[net]
                strip_to(mp, i, y + 0.2)
                c.box("Via1", mp.sx(i) - 0.095, y - 0.095, mp.sx(i) + 0.095, y + 0.095)
                use("p", net, mp.sx(i))
            wells.setdefault(_nets(dev, pn)["b"], []).append(mp)
        placed += [m for m in (mn, mp) if m]
        gn = _nets(dev, nn)["g"] if nn else None
        gp = _nets(dev, pn)["g"] if pn else None
        if mn and mp and gn == gp:                         # one riser for both gates
            gx = mn.gx(0)
            c.box("Metal1", gx - 0.13, mn.top + 0.18, gx + 0.13, yP - 0.18)
            c.box("Via1", gx - 0.095, ytr_g[gn] - 0.095, gx + 0.095, ytr_g[gn] + 0.095)
            use("g", gn, gx)
            continue
        if mn:
            gx, y = mn.gx(0), ytr_g[gn]
            c.box("Metal1", gx - 0.13, mn.top + 0.18, gx + 0.13, y + 0.2)
            c.box("Via1", gx - 0.095, y - 0.095, gx + 0.095, y + 0.095)
            use("g", gn, gx)
        if mp:
            gx, y = mp.gx(mp.ng - 1), ytr_g[gp]
            c.box("Metal1", gx - 0.13, y - 0.2, gx + 0.13, yP - 0.18)
            c.box("Via1", gx - 0.095, y - 0.095, gx + 0.095, y + 0.095)
            use("g", gp, gx)
    # an n-well per bulk net, tied at the nearer end, and at both where LU requires
    xl = cols[0][0]
    xr = max(m.x + m.width for m in placed)
    wbox = []
    for b, ms in wells.items():
        left = ms[0].x - xl < xr - (ms[-1].x + ms[-1].width)
        nl = snap(ms[0].x - 0.31 - 0.24 - 1.0)
        nr = snap(ms[-1].x + ms[-1].width + 0.31 + 0.24)
        far = (ms[-1].x + ms[-1].width - nl - 1.0) if left else (nr - ms[0].x)
        nxs = [nl, nr] if far > LU else [nl if left else nr]
        x1, x2 = ms[0].x - 0.31, ms[-1].x + ms[-1].width + 0.31
        # tie as tall as the row: a square one leaves nBuLay notches under 1 um (NBL.a)
        ht = snap(max(1.0, wp))
        for nx in nxs:
            c.place(kit.pcell("ntap1", expect=(1.48, ht + 0.48), w="1u", l=f"{ht:g}u"), nx, yP)
            x1, x2 = min(x1, nx - 0.24), max(x2, nx + 1.24)
            y = ytr_p[b]
            c.box("Metal1", nx + 0.37, yP + 0.1, nx + 0.63, y + 0.2)
            c.box("Via1", nx + 0.405, y - 0.095, nx + 0.595, y + 0.095)
            use("p", b, nx + 0.5)
        c.box("NWell", x1, yP - 0.31, x2, yp_top + 0.31)
        for ox1, ox2, ob in wbox:
            if x1 < ox2 + 2.5 and ox1 < x2 + 2.5:
                raise ValueError(f"{block}: the n-wells of {b} and {ob} are too close: order the table or add a gap")
        wbox.append((x1, x2, b))
    # ptap under the NMOS tracks
    yt = snap(min(ytr_n.values()) - 1.2) if ytr_n else snap(ybot + 0.78 + 1.2)
    c.place(kit.pcell("ptap1", expect=(xr - xl + 2.0, 0.78), w=f"{snap(xr - xl + 2.0):g}u", l="0.78u"), xl - 1.0, yt - 0.78)
    # connectors
    grp = {}
    for (tr, net) in span:
        grp.setdefault(net, []).append(tr)
    conn = {}
    kl = kr = 0
    for net, trs in sorted(grp.items()):
        if len(trs) < 2 and net not in sides and net not in conn_x:
            continue
        if net in conn_x:
            xc = conn_x[net]
        elif sides.get(net, 1) < 0:
            xc = snap(xl - 1.6 - kl * 0.8)
            kl += 1
        else:
            xc = snap(xr + 1.6 + kr * 0.8)
            kr += 1
        ys = [dict(n=ytr_n, p=ytr_p, g=ytr_g)[t][net] for t in trs]
        c.box("Metal3", xc - 0.2, min(ys) - 0.2, xc + 0.2, max(ys) + 0.2)
        for y in ys:
            c.box("Via2", xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
        for t in trs:
            use(t, net, xc)
        conn[net] = (xc, min(ys), max(ys))
    # vss track down to the ptap
    if "vss" in ytr_n:
        xq = snap(xl - 0.6)
        y = ytr_n["vss"]
        c.box("Metal1", xq - 0.13, yt - 0.7, xq + 0.13, y + 0.2)
        c.box("Via1", xq - 0.095, y - 0.095, xq + 0.095, y + 0.095)
        use("n", "vss", xq)
    for (tr, net), (a, b) in span.items():
        y = dict(n=ytr_n, p=ytr_p, g=ytr_g)[tr][net]
        c.box("Metal2", a - 0.2, y - 0.2, b + 0.2, y + 0.2)
    return dict(ytr_n=ytr_n, ytr_p=ytr_p, ytr_g=ytr_g, span=span, conn=conn, xl=xl, xr=xr, yt=yt,
                ytop=max(list(ytr_p.values()) + list(ytr_g.values())) + 0.2, ybot=yt - 0.78)


def stack(c, kit, dev, tables, sides, x0, ybot, block, gap=1.5, align=None):
    """The tables as tiers from ybot up; a net in one tier gets its connector beside that tier, a net
    in several one Metal3 line beyond them all. align: per tier, "left" or "right". Returns the tiers
    and the connectors' x and extent."""
    nets_t = [groups(dev, t) for t in tables]
    align = align or ["left"] * len(tables)
    wmax = max(layout_x(dev, t, x0)[1] for t in tables)
    x0s = [x0 if a == "left" else snap(x0 + wmax - layout_x(dev, t, x0)[1]) for t, a in zip(tables, align)]
    count = {}
    for g in nets_t:
        for n in g:
            count[n] = count.get(n, 0) + 1
    ends = [layout_x(dev, t, xt)[1] for t, xt in zip(tables, x0s)]
    cx_t, nloc = [], []
    for g, xr, xt in zip(nets_t, ends, x0s):
        loc = sorted(n for n in g if count[n] == 1 and (len(g[n]) > 1 or n in sides))
        kl = kr = 0
        d = {}
        for n in loc:
            if sides.get(n, 1) < 0:
                d[n] = snap(xt - 1.6 - kl * 0.8)
                kl += 1
            else:
                d[n] = snap(xr + 1.6 + kr * 0.8)
                kr += 1
        cx_t.append(d)
        nloc.append((kl, kr))
    xr0 = snap(max(xr + 1.6 + kr * 0.8 for xr, (_, kr) in zip(ends, nloc)) + 1.0)
    xl0 = snap(min(xt - 1.6 - kl * 0.8 for xt, (kl, _) in zip(x0s, nloc)) - 1.0)
    shared = sorted(n for n in count if count[n] > 1)
    cx, kl, kr = {}, 0, 0
    for n in shared:
        if sides.get(n, 1) < 0:
            cx[n] = snap(xl0 - kl * 0.8)
            kl += 1
        else:
            cx[n] = snap(xr0 + kr * 0.8)
            kr += 1
    res, y = [], ybot
    for t, g, loc, xt in zip(tables, nets_t, cx_t, x0s):
        fixed = dict(loc)
        fixed.update({n: cx[n] for n in g if n in cx})
        r = columns(c, kit, dev, t, {}, xt, y, block, conn_x=fixed)
        res.append(r)
        y = snap(r["ytop"] + gap)
    joined = {}
    for r in res:
        for n, (x, y1, y2) in r["conn"].items():
            if n in joined:
                joined[n] = (x, min(joined[n][1], y1), max(joined[n][2], y2))
            else:
                joined[n] = (x, y1, y2)
    for n in cx:
        x, y1, y2 = joined[n]
        c.box("Metal3", x - 0.2, y1 - 0.2, x + 0.2, y2 + 0.2)
    return res, joined
