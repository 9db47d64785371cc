"""Dawlet's drawn core: the five blocks from their netlists, wired, written to build/gds/."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else os.path.join(os.getcwd(), "layout")
sys.path.insert(0, HERE)
ROOT = os.path.dirname(HERE)

import klayout.db as db  # noqa: E402

from kit import LAYER, Cell, Kit, pad, snap  # noqa: E402
from stage import stage  # noqa: E402
from detector import detector  # noqa: E402
from blocks import bias, inject, pdsw  # noqa: E402


def pins(cell):
    """A block's top-cell labels: {name: [(layer, x, y), ...]}."""
    out = {}
    ly = cell.ly
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != 25:
            continue
        layer = next(k for k, v in LAYER.items() if v[0] == info.layer)
        for sh in cell.cell.shapes(li).each():
            if sh.is_text():
                p = sh.text.trans.disp.to_dtype(ly.dbu)
                out.setdefault(sh.text_string, []).append((layer, p.x, p.y))
    return out


def core(ly, st, de, bi, pd, ij):
    """The stage at the bottom right, lna_pdsw under lna_bias in a column at its left, lna_inject and
    lna_detector in a band above; rfin and rfout on TopMetal2 in the channel between."""
    c = Cell(ly, "dawlet_core")
    S = st.ports

    def put(blk, dx, dy):
        c.place(blk.cell, dx, dy)
        return {k: [(l, snap(x + dx), snap(y + dy)) for l, x, y in v] for k, v in pins(blk).items()}

    def mv(b, d):
        return (snap(b[0] + d[0]), snap(b[1] + d[1]), snap(b[2] + d[0]), snap(b[3] + d[1]))

    def m3(x, y1, y2):
        c.box("Metal3", x - 0.2, min(y1, y2) - 0.2, x + 0.2, max(y1, y2) + 0.2)

    def m4(y, x1, x2):
        c.box("Metal4", min(x1, x2) - 0.2, y - 0.2, max(x1, x2) + 0.2, y + 0.2)

    P = {"lna_stage": put(st, 0.0, 0.0)}
    sb = st.bbox()
    pin = lambda blk, n, k=0: P[blk][n][k]
    # the column, then the nbias and vdd lanes
    x_vdd = snap(sb.left - 2.5)
    x_nb = snap(sb.left - 4.5)
    xcol = snap(sb.left - 6.0)
    pb = pd.bbox()
    dp = (snap(xcol - pb.right), snap(sb.bottom - pb.bottom))
    P["lna_pdsw"] = put(pd, *dp)
    PC = {n: (snap(x + dp[0]), snap(y1 + dp[1]), snap(y2 + dp[1])) for n, (x, y1, y2) in pd.ports["conn"].items()}
    ypt = snap(dp[1] + pb.top)
    GAP = 5.0                                             # jog levels
    bb = bi.bbox()
    db_ = (snap(xcol - bb.right), snap(ypt + GAP - bb.bottom))
    P["lna_bias"] = put(bi, *db_)
    B = bi.ports
    BC = {n: (snap(x + db_[0]), snap(y1 + db_[1]), snap(y2 + db_[1])) for n, (x, y1, y2) in B["conn"].items()}
    if db_[1] + bb.top > sb.top:
        raise ValueError("dawlet_core: lna_pdsw and lna_bias stand taller than the stage")
    xl = snap(min(dp[0] + pb.left, db_[0] + bb.left) - 2.0)        # left edge
    jog = {n: snap(ypt + 0.8 + k * 0.8) for k, n in enumerate(("vdd", "en", "iref", "nbias", "vcg"))}

    def up_across(x, y2, net):
        """A lna_pdsw connector up to its jog level and across to the bias's."""
        y = jog[net]
        m3(x, y2, y)
        pad(c, x, y, "Metal3", "Metal4")
        xb, yb1, _ = BC[net]
        m4(y, x, xb)
        pad(c, xb, y, "Metal3", "Metal4")
        m3(xb, y, yb1)

    # g into Cblk's top plate
    g = mv(B["g"], db_)
    c.box("TopMetal1", g[0], g[1], S["cblk"]["top"][0] + 1.8, g[3])
    c.label("TopMetal1", snap((x_nb + x_vdd) / 2), snap((g[1] + g[3]) / 2), "g")
    x, y1, y2 = PC["g"]
    yg = snap((g[1] + g[3]) / 2)
    m3(x, y2, yg)
    pad(c, x, yg, "Metal3", "Metal4")
    m4(yg, x, g[0] + 0.5)
    # vdd into Cd1 and Cd4
    cd1 = S["caps"][S["dk"][0]]
    cd4 = S["caps"][S["dk"][3]]
    x, y1, y2 = PC["vdd"]
    y = jog["vdd"]
    m3(x, y2, y)
    pad(c, x, y, "Metal3", "Metal4")
    m4(y, x, x_vdd)
    yv = snap(cd1["top"][1] + 4.0)
    c.box("Metal4", x_vdd - 0.2, y - 0.2, x_vdd + 0.2, yv)
    c.stack(x_vdd - 1.0, yv - 1.0, x_vdd + 1.0, yv + 1.0, "Metal4", "TopMetal1")
    c.box("TopMetal1", x_vdd - 1.0, yv - 1.0, cd1["top"][0] + 1.8, yv + 1.0)
    x, y1, y2 = BC["vdd"]
    yb4 = snap(db_[1] + B["ytop"] + 0.6)
    m3(x, y2, yb4 + 1.0)
    c.stack(x - 1.0, yb4, x + 1.0, yb4 + 2.0, "Metal3", "TopMetal1")
    if not (cd4["top"][1] + 1.0 < yb4 and yb4 + 2.0 < cd4["top"][3] - 1.0):
        raise ValueError("dawlet_core: the bias's vdd stack is not level with Cd4")
    c.box("TopMetal1", x - 1.0, yb4, cd4["top"][0] + 1.8, yb4 + 2.0)
    # iref pin on the left edge
    x, y1, y2 = PC["iref"]
    pad(c, x, y1, "Metal3", "Metal4")
    m4(y1, xl + 0.2, x)
    c.label("Metal4", xl + 0.5, y1, "iref")
    up_across(x, y2, "iref")
    # vcg to the bias and under the stage to Rcas
    x, y1, y2 = PC["vcg"]
    up_across(x, y2, "vcg")
    ylow = snap(sb.bottom - 1.5)
    m3(x, y1, ylow)
    v = S["vcg"]
    xs_ = snap((v[0] + v[2]) / 2)
    c.box("Metal3", x - 0.2, ylow - 0.2, xs_ + 0.2, ylow + 0.2)
    m3(xs_, ylow, v[1] + 0.5)
    pad(c, xs_, v[1] + 0.5, "Metal2", "Metal3")
    # nbias to its lane
    nb = mv(B["nbias"], db_)
    yn0 = snap((nb[1] + nb[3]) / 2)
    c.box("Metal4", nb[0], yn0 - 0.5, x_nb + 0.2, yn0 + 0.5)
    x, y1, y2 = PC["nbias"]
    y = jog["nbias"]
    m3(x, y2, y)
    pad(c, x, y, "Metal3", "Metal4")
    m4(y, x, x_nb)
    # vss of the column to Cd1 and the vss exit
    cy = mv(B["cy"]["bot"], db_)
    y = snap(cy[1] + 1.5)
    c.box("Metal5", cy[2] - 0.5, y, cd1["bot"][0] + 0.5, y + 4.0)
    t = pd.ports["tiers"][0]
    xq = snap(dp[0] + t["xl"] + 3.0)
    yq = snap(sb.bottom - 2.5)
    c.stack(xq - 0.5, dp[1] + t["ybot"], xq + 0.5, dp[1] + t["yt"], "Metal1", "Metal4")
    c.box("Metal4", xq - 0.2, yq - 0.2, xq + 0.2, dp[1] + t["yt"])
    vx = S["vss"]
    m4(yq, xq, vx[0] + 1.0)
    c.box("Metal4", vx[0] + 0.5, yq - 0.2, vx[0] + 1.5, vx[1] + 1.0)
    # en pin on the left edge
    x_en = snap(xl + 0.6)
    x, y1, y2 = PC["en"]
    y = jog["en"]
    m3(x, y2, y)
    pad(c, x, y, "Metal3", "Metal4")
    m4(y, x, x_en)
    c.label("Metal4", x_en, snap(y + 2.0), "en")

    # the band
    ych = snap(sb.top)                                     # channel: ych .. yb
    yb = snap(ych + 6.0)
    ib = ij.bbox()
    di = (snap(xl + 1.6 - ib.left), snap(yb - ib.bottom))
    P["lna_inject"] = put(ij, *di)
    eb = de.bbox()
    dd = (snap(sb.right - eb.right), snap(yb - eb.bottom))
    P["lna_detector"] = put(de, *dd)
    x_gap = snap(di[0] + ib.right + 2.0)
    if dd[0] + eb.left < x_gap + 2.0:
        raise ValueError("dawlet_core: lna_inject and lna_detector leave no gap for nbias; widen the band")
    ytop = snap(max(dd[1] + eb.top, di[1] + ib.top))
    ylines = {n: snap(ytop + 1.5 + k * 1.2) for k, n in enumerate(("nbias", "tm", "en"))}
    yt_edge = snap(ytop + 1.5 + 3 * 1.2 + 1.0)
    xr_edge = snap(sb.right + 3.8)

    # nbias through the gap between the band's blocks
    ync = snap(ych + 5.0)
    c.box("Metal4", x_nb - 0.2, yn0 - 0.5, x_nb + 0.2, ync + 0.2)
    c.box("Metal4", x_nb - 0.2, jog["nbias"] - 0.2, x_nb + 0.2, yn0)
    m4(ync, x_nb, x_gap)
    y = ylines["nbias"]
    c.box("Metal4", x_gap - 0.2, ync, x_gap + 0.2, y + 0.2)
    _, x, yp = pin("lna_detector", "nbias")
    m4(y, x_gap, x)
    pad(c, x, y, "Metal3", "Metal4")
    m3(x, yp, y)
    def over_top(net, y, xs):
        """The net's band pins joined on Metal5 at y with xs; returns the x's."""
        for blk in ("lna_inject", "lna_detector"):
            _, x, yp = pin(blk, net)
            m3(x, yp, y)
            pad(c, x, y, "Metal3", "Metal5")
            xs.append(x)
        c.box("Metal5", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
        return xs

    # en over the band
    y = ylines["en"]
    c.box("Metal4", x_en - 0.2, jog["en"], x_en + 0.2, y + 0.2)
    pad(c, x_en, y, "Metal4", "Metal5")
    over_top("en", y, [x_en])
    # tm pin over the band
    y = ylines["tm"]
    xs = over_top("tm", y, [])
    c.label("Metal5", snap((xs[0] + xs[1]) / 2), y, "tm")
    # tap pin
    _, x, y = pin("lna_detector", "tap")
    m3(x, y, yt_edge - 0.2)
    c.label("Metal3", x, snap(yt_edge - 0.6), "tap")
    # vdd to the band, up the right edge
    vd = S["vdd"]
    vl = mv(de.ports["vdd_line"], dd)
    yvl = snap((vl[1] + vl[3]) / 2)
    c.box("TopMetal1", vd[0], vd[1], xr_edge, vd[3])
    c.box("TopMetal1", xr_edge - 2.0, vd[1], xr_edge, yvl + 1.0)
    c.stack(xr_edge - 2.0, yvl - 1.0, xr_edge, yvl + 1.0, "Metal4", "TopMetal1")
    c.box("Metal4", vl[2] - 1.0, vl[1], xr_edge, vl[3])
    _, x, yp = pin("lna_inject", "vdd")
    m3(x, yp, yvl)
    pad(c, x, yvl, "Metal3", "Metal5")
    c.box("Metal5", x - 0.2, yvl - 0.2, vl[0] + 0.6, yvl + 0.2)
    pad(c, vl[0] + 0.4, yvl, "Metal4", "Metal5")
    # vss to the band
    _, x, y = pin("lna_inject", "vss")
    xs = snap(x - 1.0)
    c.box("Metal5", xs, ych + 2.6, xs + 2.0, yb + 2.0)
    c.box("Metal5", xs, ych + 2.6, cd4["bot"][0] + 2.5, ych + 4.6)
    c.box("Metal5", cd4["bot"][0] + 0.5, cd4["bot"][3] - 0.5, cd4["bot"][0] + 2.5, ych + 4.6)
    cfb = mv(de.ports["cf"]["bot"], dd)
    xq = snap(max(cfb[0], cd4["bot"][0]) + 10.0)
    c.box("Metal5", xq, cd4["bot"][3] - 0.5, xq + 4.0, cfb[1] + 0.5)
    # rfin along the channel to Cinj and the input tap
    yr = (snap(ych + 1.6), snap(ych + 3.6))
    _, xt, yt = pin("lna_detector", "rfin")
    _, xj, yj = pin("lna_inject", "rfin")
    c.box("TopMetal2", xl, yr[0], xt + 1.0, yr[1])
    for x, y in ((xj, yj), (xt, yt)):
        c.stack(x - 1.0, yr[0], x + 1.0, yr[1], "TopMetal1", "TopMetal2")
        c.box("TopMetal1", x - 1.0, yr[0], x + 1.0, y)
    c.label("TopMetal2", xl + 1.0, snap((yr[0] + yr[1]) / 2), "rfin")
    # rfout from the stage's exit to the output tap
    rf = S["rfout"]
    _, xt, yt = pin("lna_detector", "rfout")
    c.box("TopMetal2", rf[0], rf[1], rf[2], yr[1])
    c.box("TopMetal2", xt - 1.0, yr[0], rf[2], yr[1])
    c.stack(xt - 1.0, yr[0], xt + 1.0, yr[1], "TopMetal1", "TopMetal2")
    c.box("TopMetal1", xt - 1.0, yr[0], xt + 1.0, yt)
    c.label("TopMetal2", snap((rf[0] + rf[2]) / 2), snap((rf[1] + rf[3]) / 2), "rfout")
    # tin
    _, x, y = pin("lna_inject", "tin")
    c.box("TopMetal1", xl, y - 3.0, x, y + 3.0)
    c.label("TopMetal1", xl + 1.0, y, "tin")
    # vdet, vdetref to the top edge
    for n in ("vdet", "vdetref"):
        _, x, y = pin("lna_detector", n)
        p = mv(de.ports[n], dd)
        c.box("TopMetal1", x - 2.0, p[3] - 1.8, x + 2.0, p[3] + 3.5)
        c.stack(x - 2.0, p[3] + 1.0, x + 2.0, p[3] + 3.5, "TopMetal1", "TopMetal2", draw_bottom=False)
        c.box("TopMetal2", x - 1.0, p[3] + 1.0, x + 1.0, yt_edge)
        c.label("TopMetal2", x, snap(yt_edge - 1.0), n)
    # the stage's exits
    for n in ("lg", "src", "vss", "drn", "vdd"):
        b = S[n]
        c.box("TopMetal2", *b)
        c.label("TopMetal2", snap((b[0] + b[2]) / 2), snap((b[1] + b[3]) / 2), n)
    # Probes: a copy of each probed shape in the top cell, where the extraction keeps its label.
    layers = dict(fg="Metal2", vb="TopMetal1", selib="Metal3", selob="Metal3", y="TopMetal1")
    for blk, d, off in (("xdet", de, dd), ("xbias", bi, db_)):
        for n, b in d.ports["probes"].items():
            b = mv(b, off)
            c.box(layers[n], *b)
            c.label(layers[n], snap((b[0] + b[2]) / 2), snap((b[1] + b[3]) / 2), f"{blk}/{n}")
    c.netlist = (os.path.join(ROOT, "circuit", "dawlet_core.sp"), 5)
    return c


def main():
    """Each block and the core as a GDS of its own."""
    out = os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    kit = Kit(ly)
    st = stage(ly, kit)
    de = detector(ly, kit)
    bi = bias(ly, kit)
    pd = pdsw(ly, kit)
    ij = inject(ly, kit)
    co = core(ly, st, de, bi, pd, ij)
    for cell in (st, de, bi, pd, ij, co):
        o = db.SaveLayoutOptions()
        o.select_all_cells = False
        o.add_cell(cell.cell.cell_index())
        path = os.path.join(out, cell.name + ".gds")
        ly.write(path, o)
        bb = cell.bbox()
        src, n = cell.netlist
        first = open(src).readline().strip()
        print(f"{os.path.relpath(path, ROOT)}: {bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2; "
              f"{os.path.relpath(src, ROOT)} ({n} devices): {first[:60]}")


main()
