"""lna_bias, lna_pdsw and lna_inject drawn from their netlists, transistors as columns in tiers."""

from columns import columns, stack
from kit import Cell, cap, pad, read_subckt, res, size_um, snap
from paths import circuit


def need(dev, names, block):
    missing = [n for n in names if n not in dev]
    if missing:
        raise ValueError(f"{block}: the layout places {missing}, which the netlist no longer has")


# reference and copy; cascodes, tail mirror and replica; A1's pair over its load
BIAS_TIERS = [[("XMN0", None), ("XMNr", None)],
              [("XMNc0", "XMPtd"), ("XMNc", "XMPt"), ("XMNt", "XMPc"), ("XMNcb", "XMPoff"),
               ("XMB2", None), ("XMB1", None), ("XMB3", None)],
              [("XMNm", "XMPa"), ("XMNo", "XMPb")]]
BIAS_SIDES = {"iref": -1, "vcg": -1, "f0": -1, "f": -1, "vdd": 1, "y": 1}


def bias(ly, kit):
    """Cnb with Rfeed and Rf beside it, Cy above, the tiers above Cy; g at the bottom right."""
    _, dev = read_subckt(circuit("lna_bias"), "lna_bias")
    c = Cell(ly, "lna_bias")
    c.netlist = (circuit("lna_bias"), len(dev))
    need(dev, [n for t in BIAS_TIERS for col in t for n in col if n] + ["XRf", "XRfeed", "XCy", "XCnb"], "lna_bias")
    d = dev["XCnb"]
    cnb = cap(c, kit, size_um(d, "w"), size_um(d, "l"), 0.0, 0.0)
    # Rfeed right of Cnb, Rf above it
    d = dev["XRfeed"]
    w, l = size_um(d, "w"), size_um(d, "l")
    xr = snap(cnb["bot"][2] + 1.6)
    rfeed = res(c, kit, w, l, xr, 1.0)
    d = dev["XRf"]
    wf_, lf_ = size_um(d, "w"), size_um(d, "l")
    rf = res(c, kit, wf_, lf_, xr, snap(rfeed["box"][3] + 1.0 + 0.61))
    # nbias into Cnb's top plate
    ta, tb = rfeed["b"], rf["a"]
    c.box("Metal1", ta[0], ta[1], ta[2], tb[3])
    nb = (snap(ta[0] - 0.7), snap(ta[1] - 1.6), snap(ta[2] + 0.7), ta[3])
    c.stack(*nb, "Metal1", "TopMetal1")
    c.box("TopMetal1", cnb["top"][2] - 1.8, cnb["top"][3] - 1.8, nb[2], nb[3])
    c.label("TopMetal1", snap((nb[0] + nb[2]) / 2), snap((nb[1] + nb[3]) / 2), "nbias")
    # g pad
    t = rfeed["a"]
    gp = (snap(t[0] - 0.7), snap(t[1] - 1.6), snap(t[2] + 0.7), t[3])
    c.box("Metal1", t[0], gp[1], t[2], t[3])
    c.stack(*gp, "Metal1", "TopMetal1")
    c.label("TopMetal1", snap((gp[0] + gp[2]) / 2), snap((gp[1] + gp[3]) / 2), "g")
    # Cy above Cnb
    d = dev["XCy"]
    cy = cap(c, kit, size_um(d, "w"), size_um(d, "l"), 0.0, snap(cnb["mim"][3] + 4.0))
    c.box("Metal5", 2.0, cnb["bot"][3] - 0.5, 6.0, cy["bot"][1] + 0.5)
    # y into Cy's top plate
    t = rf["b"]
    yq = (snap(t[1]), snap(t[3] + 1.6))
    ys_ = (snap(t[0] - 0.7), yq[0], snap(t[2] + 0.7), yq[1])
    c.box("Metal1", t[0], t[1], t[2], yq[1])
    c.stack(*ys_, "Metal1", "TopMetal1")
    c.box("TopMetal1", cy["top"][2] - 1.8, yq[0], ys_[2], yq[1])
    x0 = 3.4
    tiers, cn = stack(c, kit, dev, BIAS_TIERS, BIAS_SIDES, x0, snap(cy["bot"][3] + 2.0), "lna_bias")
    x, y1, y2 = cn["y"]
    c.box("Metal3", x - 0.2, yq[0], x + 0.2, y1 + 0.2)
    c.box("Metal3", ys_[0], yq[0], x + 0.2, yq[0] + 0.6)
    # vss down to Cy's bottom plate
    t1 = tiers[0]
    xs = snap(t1["xl"] + 2.0)
    c.stack(xs - 1.0, t1["ybot"], xs + 1.0, t1["yt"], "Metal1", "Metal5")
    c.box("Metal5", xs - 1.0, cy["bot"][3] - 0.5, xs + 1.0, t1["yt"])
    c.label("Metal1", xs, snap((t1["ybot"] + t1["yt"]) / 2), "vss")
    ytop = snap(tiers[-1]["ytop"] + 0.5)
    for n in ("iref", "vcg", "vdd"):
        x, y1, y2 = cn[n]
        c.box("Metal3", x - 0.2, y2, x + 0.2, ytop + 1.5)
        c.label("Metal3", x, snap(ytop + 1.1), n)
    c.ports = dict(cy=cy, g=gp, nbias=nb, conn=cn, ytop=snap(ytop + 1.5), probes=dict(y=cy["top"]))
    return c


# the long pull-down alone, the rest above its right end
PDSW_TIERS = [[("XMNl", None)],
              [("XMNi", "XMPi"), ("XMNc", "XMPc"), ("XMSn", None), ("XMSg", None), ("XMSi", None)]]
PDSW_SIDES = {"en": -1, "iref": -1, "nbias": 1, "g": 1, "vcg": 1, "vdd": 1}


def pdsw(ly, kit):
    """Two tiers, every port on a labelled Metal3 connector."""
    ports, dev = read_subckt(circuit("lna_pdsw"), "lna_pdsw")
    c = Cell(ly, "lna_pdsw")
    c.netlist = (circuit("lna_pdsw"), len(dev))
    need(dev, [n for t in PDSW_TIERS for col in t for n in col if n], "lna_pdsw")
    missing = [p for p in ports if p not in PDSW_SIDES and p != "vss"]
    if missing:
        raise ValueError(f"lna_pdsw: ports {missing} have no side")
    tiers, cn = stack(c, kit, dev, PDSW_TIERS, PDSW_SIDES, 0.0, 0.0, "lna_pdsw", align=["left", "right"])
    for n in PDSW_SIDES:
        x, y1, y2 = cn[n]
        c.label("Metal3", x, y2, n)
    t = tiers[0]
    c.label("Metal1", snap((t["xl"] + t["xr"]) / 2), snap((t["ybot"] + t["yt"]) / 2), "vss")
    c.ports = dict(tiers=tiers, conn=cn)
    return c


INJECT_COLS = [("XMa1n", "XMa1p"), ("XMa2n", "XMa2p"), ("XMi1n", "XMi1p"), 3.0, ("XMsh", "XMswp"), ("XMsw", "XMpch")]
INJECT_SIDES = {"na": -1, "vct": -1, "g": -1, "vdl": -1, "ton": -1, "vdd": -1, "en": -1, "tm": -1, "ci": 1, "tonb": 1}
RCH_PIECES = 3      # Rch1 in series pieces, which LVS merges, to stand no taller than the bank


def pieces(l, k):
    """k lengths on the 5 nm grid that add up to l exactly."""
    base = snap(l / k)
    out = [base] * (k - 1)
    return out + [snap(l - sum(out))]


def inject(ly, kit):
    """Bottom row: Cdc, a bank of standing resistors, the columns, Cinj; top row: Cdl, Cgt, Cgp."""
    _, dev = read_subckt(circuit("lna_inject"), "lna_inject")
    c = Cell(ly, "lna_inject")
    c.netlist = (circuit("lna_inject"), len(dev))
    need(dev, [n for col in INJECT_COLS if not isinstance(col, float) for n in col if n]
         + ["XRdl", "XCdl", "XCgt", "XCgp", "XRg", "XCdc", "XRdc", "XRch1", "XRch2", "XCinj"], "lna_inject")
    nodes = {k: v[0] for k, v in dev.items()}
    for n, want in (("XRdc", ["na", "vch"]), ("XRch2", ["vch", "vss"]), ("XRch1", ["vct", "vch"]),
                    ("XRg", ["ton", "g"]), ("XRdl", ["vdd", "vdl"]), ("XCdc", ["tin", "na"]), ("XCinj", ["rfin", "ci"]),
                    ("XCgt", ["ton", "vss"]), ("XCgp", ["tonb", "vss"]), ("XCdl", ["vdl", "vss"])):
        if nodes[n][:2] != want:
            raise ValueError(f"lna_inject: {n} is drawn between {want}, the netlist has {nodes[n][:2]}")
    d = dev["XCdc"]
    cdc = cap(c, kit, size_um(d, "w"), size_um(d, "l"), 0.0, 0.0)
    # the bank: (name, lower net, upper net), tops level
    d = dev["XRch1"]
    lp = pieces(size_um(d, "l"), RCH_PIECES)
    bank = [("XRdc", "na", "vch"), ("XRch2", "vss", "vch"), ("XRch1a", "rc1", "vch")]
    for k in range(1, RCH_PIECES):
        lo, hi = (f"rc{k}", f"rc{k + 1}") if k % 2 else (f"rc{k + 1}", f"rc{k}")
        bank.append((f"XRch1{'abcdefg'[k]}", lo, hi))
    last = f"rc{RCH_PIECES}"
    bank = [(n, "vct" if a == last else a, "vct" if b == last else b) for n, a, b in bank]
    bank += [("XRg", "g", "ton"), ("XRdl", "vdl", "vdd")]
    ltop = max(size_um(dev["XRch2"], "l"), max(lp), size_um(dev["XRg"], "l"), size_um(dev["XRdl"], "l"))
    xb = snap(cdc["bot"][2] + 1.6)
    ends = {}
    for k, (n, lo, hi) in enumerate(bank):
        src = n[:5] if n.startswith("XRch1") else n
        d = dev[src]
        w = size_um(d, "w")
        l = lp["abcdefg".index(n[5])] if n.startswith("XRch1") else size_um(d, "l")
        x = snap(xb + k * 2.1)
        r = res(c, kit, w, l, x, snap(1.0 + ltop - l))
        ends.setdefault(lo, []).append(("lo", r["a"]))
        ends.setdefault(hi, []).append(("hi", r["b"]))
    xbank = snap(xb + (len(bank) - 1) * 2.1 + 0.5)
    # ends of one net side by side join on Metal1
    for net, es in ends.items():
        if len(es) > 1:
            ts = [t for _, t in es]
            if len({round(t[1], 3) for t in ts}) == 1:
                c.box("Metal1", min(t[0] for t in ts), ts[0][1], max(t[2] for t in ts), ts[0][3])
    nleft = sum(1 for v in INJECT_SIDES.values() if v < 0)
    x0 = snap(xbank + 1.2 + 1.6 + 1.8 + nleft * 0.8)
    cl = columns(c, kit, dev, INJECT_COLS, INJECT_SIDES, x0, 0.0, "lna_inject", apart=("na", "ci"))
    trn = cl["ytr_n"]
    cn = cl["conn"]

    def conn_to(net, y):
        """The net's connector carried to y."""
        x, y1, y2 = cn[net]
        c.box("Metal3", x - 0.2, min(y, y1) - 0.2, x + 0.2, max(y, y2) + 0.2)
        return x

    # lower ends: a Metal4 level a net, below the bank
    low = [net for net in ("na", "vct", "g", "vdl", "vss") if net in ends]
    ylow = {net: snap(-1.0 - k * 0.8) for k, net in enumerate(low)}
    for net in low:
        y = ylow[net]
        xs = []
        for side, t in ends[net]:
            if side != "lo":
                continue
            xm = snap((t[0] + t[2]) / 2)
            c.box("Metal1", xm - 0.2, y - 0.2, xm + 0.2, t[3])
            pad(c, xm, y, "Metal1", "Metal4")
            xs.append(xm)
        if net == "vss":
            xv = snap(cl["xl"] + 2.0)
            c.box("Metal4", min(xs) - 0.2, y - 0.2, xv + 0.2, y + 0.2)
            pad(c, xv, y, "Metal4", "Metal5")
            continue
        x = conn_to(net, y)
        pad(c, x, y, "Metal3", "Metal4")
        c.box("Metal4", min(xs + [x]) - 0.2, y - 0.2, max(xs + [x]) + 0.2, y + 0.2)
    # upper ends above the bank
    ytop = snap(1.0 + ltop + 0.43)
    high = [net for net in ("ton", "vdd") if net in ends]
    yhigh = {net: snap(ytop + 1.0 + k * 0.8) for k, net in enumerate(high)}
    for net in high:
        y = yhigh[net]
        xs = []
        for side, t in ends[net]:
            if side != "hi":
                continue
            xm = snap((t[0] + t[2]) / 2)
            c.box("Metal1", xm - 0.2, t[1], xm + 0.2, y + 0.2)
            pad(c, xm, y, "Metal1", "Metal4")
            xs.append(xm)
        x = conn_to(net, y)
        pad(c, x, y, "Metal3", "Metal4")
        c.box("Metal4", min(xs + [x]) - 0.2, y - 0.2, max(xs + [x]) + 0.2, y + 0.2)
    # na: Cdc's bottom plate
    yn = trn["na"]
    x = conn_to("na", yn)
    pad(c, x, yn, "Metal3", "Metal5")
    c.box("Metal5", cdc["bot"][2] - 0.5, yn - 0.5, x + 0.2, yn + 0.5)
    c.label("TopMetal1", snap((cdc["top"][0] + cdc["top"][2]) / 2), snap((cdc["top"][1] + cdc["top"][3]) / 2), "tin")
    # Cinj right of the columns
    d = dev["XCinj"]
    w, l = size_um(d, "w"), size_um(d, "l")
    xr_c = max(x for x, _, _ in cn.values())
    yc = trn["ci"]
    cij = cap(c, kit, w, l, snap(xr_c + 2.6), snap(yc - l / 2))
    x = conn_to("ci", yc)
    pad(c, x, yc, "Metal3", "Metal5")
    c.box("Metal5", x - 0.2, yc - 0.5, cij["bot"][0] + 0.5, yc + 0.5)
    c.label("TopMetal1", snap((cij["top"][0] + cij["top"][2]) / 2), snap((cij["top"][1] + cij["top"][3]) / 2), "rfin")
    # top row
    yB = snap(max(cl["ytop"], cdc["bot"][3], max(yhigh.values()) + 0.2) + 2.0 + 2.6 + 0.6)
    caps = {}
    d = dev["XCdl"]
    caps["vdl"] = cap(c, kit, size_um(d, "w"), size_um(d, "l"), 0.0, yB)
    d = dev["XCgt"]
    w = size_um(d, "w")
    xg = snap(max(caps["vdl"]["bot"][2] + 2.0 + 0.6, cn["ton"][0] - w / 2))
    caps["ton"] = cap(c, kit, w, size_um(d, "l"), xg, yB)
    d = dev["XCgp"]
    w = size_um(d, "w")
    xp = snap(max(caps["ton"]["bot"][2] + 2.0 + 0.6, cn["tonb"][0] - w + 2.0))
    caps["tonb"] = cap(c, kit, w, size_um(d, "l"), xp, yB)
    # each top plate from its net's connector
    for net in ("vdl", "ton", "tonb"):
        k = caps[net]
        ys = (snap(k["bot"][1] - 0.3 - 2.0), snap(k["bot"][1] - 0.3))
        yq = snap(ys[0] + 0.5)
        x = conn_to(net, yq)
        pad(c, x, yq, "Metal3", "Metal4")
        xa = snap(min(max(x - 1.0, k["top"][0]), k["top"][2] - 2.0))
        c.box("Metal4", min(x, xa + 1.0) - 0.2, yq - 0.2, max(x, xa + 1.0) + 0.2, yq + 0.2)
        c.stack(xa, ys[0], xa + 2.0, ys[1], "Metal4", "TopMetal1")
        c.box("TopMetal1", xa, ys[0], xa + 2.0, k["top"][1] + 1.8)
    # vss on Metal5 up to the top row's bottom plates
    xv = snap(cl["xl"] + 2.0)
    c.stack(xv - 1.0, cl["ybot"], xv + 1.0, cl["yt"], "Metal1", "Metal5")
    c.box("Metal5", xv - 1.0, ylow["vss"] - 0.5 if "vss" in ylow else cl["ybot"], xv + 1.0, yB)
    kb = [caps[n]["bot"] for n in ("vdl", "ton", "tonb")]
    c.box("Metal5", kb[0][0], yB - 0.6, kb[2][2], yB + 2.0)
    c.label("Metal1", xv, snap((cl["ybot"] + cl["yt"]) / 2), "vss")
    # en, tm, vdd to the top edge
    ytop_b = snap(max(k["bot"][3] for k in caps.values()) + 1.5)
    for net in ("en", "tm", "vdd"):
        x = conn_to(net, ytop_b)
        c.label("Metal3", x, snap(ytop_b - 0.3), net)
    return c
