"""Drawing helpers: the kit's PCells, boxes, via stacks, labels and the block netlists, in um."""

import re

import klayout.db as db

# (layer, datatype) of the kit's layer map
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "prBoundary": (189, 4),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut above METALS[i]: layer, size, space (the array value), enclosure below, above
CUT = [("Via1", 0.19, 0.29, 0.05, 0.05), ("Via2", 0.19, 0.29, 0.05, 0.05),
       ("Via3", 0.19, 0.29, 0.05, 0.05), ("Via4", 0.19, 0.29, 0.05, 0.05),
       ("TopVia1", 0.42, 0.42, 0.10, 0.42), ("TopVia2", 0.90, 1.06, 0.50, 0.50)]
GRID = 0.005


def snap(v):
    """Nearest point of the 5 nm grid."""
    return round(round(v / GRID) * GRID, 3)


def dbu(v):
    return int(round(snap(v) * 1000))


class Cell:
    """A cell being drawn."""

    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def li(self, layer):
        return self.ly.layer(*LAYER[layer])

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        if x2 - x1 < 1e-6 or y2 - y1 < 1e-6:
            raise ValueError(f"{self.name}: empty {layer} box {x1},{y1},{x2},{y2}")
        self.cell.shapes(self.li(layer)).insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))
        return (snap(x1), snap(y1), snap(x2), snap(y2))

    def cuts(self, k, x1, y1, x2, y2):
        """The box filled with cut k, centred; both metals must cover the box."""
        layer, s, sp, e1, e2 = CUT[k]
        e = max(e1, e2)
        w, h = x2 - x1 - 2 * e, y2 - y1 - 2 * e
        nx, ny = int((w + sp) // (s + sp) + 1e-9), int((h + sp) // (s + sp) + 1e-9)
        if nx < 1 or ny < 1:
            raise ValueError(f"{self.name}: {layer} does not fit in {x1},{y1},{x2},{y2}")
        ox = snap(x1 + (x2 - x1 - (nx * s + (nx - 1) * sp)) / 2 - GRID / 2)
        oy = snap(y1 + (y2 - y1 - (ny * s + (ny - 1) * sp)) / 2 - GRID / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = ox + i * (s + sp), oy + j * (s + sp)
                self.box(layer, x, y, x + s, y + s)

    def stack(self, x1, y1, x2, y2, bottom, top, draw_bottom=True):
        """Every metal from bottom to top over the box, and every cut between."""
        b, t = METALS.index(bottom), METALS.index(top)
        for k in range(b, t + 1):
            if k > b or draw_bottom:
                self.box(METALS[k], x1, y1, x2, y2)
        for k in range(b, t):
            self.cuts(k, x1, y1, x2, y2)

    def place(self, sub, x, y, rot=0, mirror=False):
        """A PCell variant or a block with its origin at x, y."""
        t = db.DCplxTrans(1.0, rot, mirror, x, y)
        self.cell.insert(db.DCellInstArray(sub.cell_index() if hasattr(sub, "cell_index") else sub.cell.cell_index(), t))

    def label(self, layer, x, y, text):
        """A label on the metal's text purpose (25), over a drawn shape."""
        l, _ = LAYER[layer]
        self.cell.shapes(self.ly.layer(l, 25)).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))

    def bbox(self):
        return self.cell.dbbox()


class Kit:
    """The kit's PCells (SG13_dev), one variant per parameter set."""

    def __init__(self, layout):
        self.ly = layout
        self.cache = {}
        if db.Library.library_by_name("SG13_dev") is None:
            raise RuntimeError("library SG13_dev not found: run with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")

    def pcell(self, name, expect=None, **params):
        """A PCell checked against its expected size; sizes as strings with a unit ('3.3u'), since a
        bare number is read in metres."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            c = self.ly.create_cell(name, "SG13_dev", params)
            if c is None:
                raise RuntimeError(f"PCell {name} {params} not created")
            bb = c.dbbox()
            if bb.empty() or bb.width() > 500 or bb.height() > 500:
                raise RuntimeError(f"PCell {name} {params}: bounding box {bb} (a unit slip?)")
            if expect is not None:
                ew, eh = expect
                if abs(bb.width() - ew) > 2.0 or abs(bb.height() - eh) > 2.0:
                    raise RuntimeError(f"PCell {name} {params}: bounding box {bb}, expected about {ew} x {eh}")
            self.cache[key] = c
        return self.cache[key]


def um(v):
    """A size as the PCells want it ('3.3u')."""
    return f"{snap(v):g}u"


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"(?<![A-Za-z_])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?![A-Za-z_0-9])", re.I)


def _expr(text, params):
    """A SPICE value or {expression}, in SI units."""
    t = text.strip()
    if t.startswith("{") and t.endswith("}"):
        t = t[1:-1]
    t = _NUM.sub(lambda m: repr(float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)), t)
    return float(eval(t, {"__builtins__": {}}, dict(params)))


def read_subckt(path, name):
    """A .subckt's ports and devices {instance: (nodes, model, {param: SI value})}; an unread line
    is an error."""
    lines = []
    for raw in open(path):
        s = raw.rstrip("\n")
        if s.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    params, devices, ports, inside = {}, {}, None, False
    for s in lines:
        s = s.split(";")[0].strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            tok = s.split()
            if tok[1] == name:
                inside, ports = True, [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
                for k, v in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", " ".join(tok[2:])):
                    params[k] = _expr(v, params)
            continue
        if low.startswith(".ends"):
            if inside:
                break
            continue
        if low.startswith(".param"):
            if inside or ports is None:
                for k, v in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", s[6:]):
                    params[k] = _expr(v, params)
            continue
        if not inside:
            continue
        if s[0] in "xX":
            tok = re.findall(r"\w+\s*=\s*\{[^}]*\}|\S+", s)
            pos = [t for t in tok if "=" not in t]
            kv = dict(re.match(r"(\w+)\s*=\s*(.*)", t).groups() for t in tok if "=" in t)
            model = pos[-1]
            if model == "cparasitic":
                raise ValueError(f"{path}: {pos[0]} is an estimated wire load; the core is drawn and "
                                 "extracted, so the block netlists hold none")
            vals = {k: _expr(v, params) for k, v in kv.items()}
            devices[pos[0]] = (pos[1:-1], model, vals)
        else:
            raise ValueError(f"{path}: line not understood in {name}: {s}")
    if ports is None:
        raise ValueError(f"{path}: no .subckt {name}")
    return ports, devices


def size_um(dev, key):
    return snap(dev[2][key] * 1e6)


class Mos:
    """A kit nmos or pmos, first strip's active corner at (x, y), fingers vertical; strip i is a
    source (even) or a drain (odd), gate i lies between strips i and i + 1."""

    def __init__(self, c, kit, kind, w, l, ng, x, y, name=""):
        self.c, self.l, self.ng, self.x, self.y = c, snap(l), int(ng), snap(x), snap(y)
        self.wf = snap(w / ng)
        if self.wf < 0.3 and ng > 1 or self.wf < 0.15:
            raise ValueError(f"{name}: finger {self.wf} um too narrow for contacts")
        # under 0.3 um the PCell draws a dog bone: 0.3 um contact pads, strip pitch l + 0.44 um
        self.bone = self.wf < 0.3
        self.g0 = 0.37 if self.bone else 0.34
        self.p = snap((0.44 if self.bone else 0.38) + self.l)
        self.width = snap(self.ng * self.p + 0.3)
        self.top = snap(self.y + max(self.wf, 0.3))
        exp_w = self.width + (0.62 if kind == "pmos" else 0)
        exp_h = max(self.wf, 0.3) + (0.62 if kind == "pmos" else 0.36 if not self.bone else 0.21)
        self.pc = kit.pcell(kind, expect=(exp_w, exp_h), w=um(w), l=um(l), ng=str(self.ng))
        c.place(self.pc, self.x, self.y)
        self.name = name

    def sx(self, i):
        """Centre of strip i."""
        return snap(self.x + i * self.p + 0.15)

    def gx(self, i):
        """Centre of gate finger i."""
        return snap(self.x + self.g0 + i * self.p + self.l / 2)

    def strips(self, parity):
        return [i for i in range(self.ng + 1) if i % 2 == parity]

    def strip_m1(self, i, y1, y2):
        """Metal1 on strip i, 0.26 um wide."""
        xc = self.sx(i)
        self.c.box("Metal1", xc - 0.13, y1, xc + 0.13, y2)

    def strip_vias(self, i, y1, y2, top="Metal3", w=0.21):
        """A column of vias on strip i from Metal1 up to top, each metal only w wide: wider strips
        add drain-source coupling."""
        xc = self.sx(i)
        x1, x2 = xc - w / 2, xc + w / 2
        t = METALS.index(top)
        for k in range(0, t + 1):
            self.c.box(METALS[k], x1, y1, x2, y2)
        for k in range(0, t):
            layer, s, sp, _, _ = CUT[k]
            n = int((y2 - y1 - 0.1 + sp) // (s + sp) + 1e-9)
            if n < 1:
                raise ValueError(f"{self.name}: no room for {layer} on strip {i}")
            oy = snap(y1 + (y2 - y1 - (n * s + (n - 1) * sp)) / 2 - GRID / 2)
            for j in range(n):
                self.c.box(layer, xc - 0.095, oy + j * (s + sp), xc + 0.095, oy + j * (s + sp) + s)

    def gate_bar(self, side="top", strap=0.0):
        """Every finger strapped by a poly bar, a contact each and a Metal1 bus; strap > 0 adds a
        Metal2 bus that high. Returns the Metal1 and Metal2 bus boxes."""
        s = 1 if side == "top" else -1
        e = self.top if side == "top" else self.y
        half = max(self.l / 2, 0.08)
        gx0, gx1 = self.gx(0), self.gx(self.ng - 1)
        self.c.box("GatPoly", gx0 - half - 0.07, e + s * 0.07, gx1 + half + 0.07, e + s * 0.46)
        for i in range(self.ng):
            g = self.gx(i)
            self.c.box("Cont", g - 0.08, e + s * 0.23, g + 0.08, e + s * 0.39)
        bx0, bx1 = min(gx0 - 0.2, self.x + 0.2), max(gx1 + 0.2, self.x + self.width - 0.2)
        m1 = self.c.box("Metal1", bx0, e + s * 0.18, bx1, e + s * 0.44)
        if strap <= 0:
            return m1, None
        m2 = self.c.box("Metal2", bx0, e + s * 0.18, bx1, e + s * (0.18 + strap))
        n = int((bx1 - bx0 - 0.1 + 0.29) // 0.48)
        ox = snap(bx0 + (bx1 - bx0 - (n * 0.19 + (n - 1) * 0.29)) / 2 - GRID / 2)
        yc = e + s * 0.31
        for j in range(n):
            self.c.box("Via1", ox + j * 0.48, yc - 0.095, ox + j * 0.48 + 0.19, yc + 0.095)
        return m1, m2


def ring(c, kit, x1, y1, x2, y2, wr=0.78, tap="ptap1"):
    """A ring of four tap cells, outer edges x1..x2, y1..y2, with Metal1 joining them."""
    wx, hy = snap(x2 - x1), snap(y2 - y1 - 2 * wr)
    for yy in (y1, y2 - wr):
        c.place(kit.pcell(tap, expect=(wx, wr), w=um(wx), l=um(wr)), x1, yy)
    for xx in (x1, x2 - wr):
        c.place(kit.pcell(tap, expect=(wr, hy), w=um(wr), l=um(hy)), xx, y1 + wr)
    m = 0.08
    c.box("Metal1", x1 + m, y1 + m, x2 - m, y1 + wr - m)
    c.box("Metal1", x1 + m, y2 - wr + m, x2 - m, y2 - m)
    c.box("Metal1", x1 + m, y1 + m, x1 + wr - m, y2 - m)
    c.box("Metal1", x2 - wr + m, y1 + m, x2 - m, y2 - m)


def cap(c, kit, w, l, x, y):
    """A kit cmim, MIM's lower-left corner at (x, y); returns the MIM, top (PLUS) and bottom plates."""
    pc = kit.pcell("cmim", expect=(w + 1.2, l + 1.2), w=um(w), l=um(l))
    c.place(pc, x, y)

    def plate(layer):
        bb = db.Box()
        for sh in pc.shapes(c.li(layer)).each():
            bb += sh.bbox()
        b = bb.to_dtype(c.ly.dbu)
        return (snap(x + b.left), snap(y + b.bottom), snap(x + b.right), snap(y + b.top))
    return dict(mim=(x, y, x + w, y + l), top=plate("TopMetal1"), bot=plate("Metal5"))


def res(c, kit, w, l, x, y, rot=0):
    """A kit rppd, body's lower-left corner at (x, y), along y (rot 0) or x (rot 90); returns the
    terminals a (lower or left) and b, and the outline with its pSD."""
    pc = kit.pcell("rppd", expect=(w + 0.4, l + 1.22), w=um(w), l=um(l))
    if rot == 0:
        c.place(pc, x, y)
        return dict(a=(x + 0.02, y - 0.43, x + w - 0.02, y - 0.13),
                    b=(x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43),
                    box=(x - 0.2, y - 0.61, x + w + 0.2, y + l + 0.61))
    c.place(pc, x + l, y, rot=90)
    return dict(a=(x - 0.43, y + 0.02, x - 0.13, y + w - 0.02),
                b=(x + l + 0.13, y + 0.02, x + l + 0.43, y + w - 0.02),
                box=(x - 0.61, y - 0.2, x + l + 0.61, y + w + 0.2))


def pad(c, x, y, bottom, top, w=0.4, h=0.4):
    """A small via stack centred at (x, y); 0.4 um pads meet the minimum metal area."""
    c.stack(x - w / 2, y - h / 2, x + w / 2, y + h / 2, bottom, top)


def strip_to(m, i, y, w=0.26):
    """Strip i's Metal1 carried out to y."""
    xc = m.sx(i)
    if y < m.y:
        m.c.box("Metal1", xc - w / 2, y, xc + w / 2, m.y + 0.1)
    else:
        m.c.box("Metal1", xc - w / 2, m.top - 0.1, xc + w / 2, y)
