"""The LEF abstract of Dawlet's drawn core, for an integrator: reads build/gds/dawlet_core.gds and
writes build/lef/dawlet_core.lef (generated, never committed).

    $PYTHON_EXE layout/lef.py [GDS [LEF]]

MACRO dawlet_core, CLASS BLOCK. ORIGIN and SIZE come from the cell's extent: the GDS keeps its own
coordinates (the stage's origin, not the lower-left corner), and ORIGIN moves the lower-left corner to
0 0 as the LEF reference reads it (geometry shifted by ORIGIN before placement).
A PIN for each port of circuit/dawlet_core.sp: its PORT is the metal under the port's label in the top
cell, on the label's own layer (the merged piece of that layer the label stands on, flattened through
the blocks). Labels that name no port (the benches' probes, xdet/fg ...) are not pins.
OBS: every other metal of the cell, layer by layer, so that all metal lies under a PIN or an OBS.
Layer names are the kit's tech LEF's (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef); GDS numbers are
layout/kit.py's, from the kit's layer map (drawing /0 and pin /2 are both metal; text is /25)."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
ROOT = os.path.dirname(HERE)

import klayout.db as db  # noqa: E402

from kit import LAYER, METALS  # noqa: E402

CELL = "dawlet_core"
TEXT = 25                       # label purpose of the metals (the kit's NAME .../PIN)
METAL_DT = (0, 2)               # drawing and pin purposes: both are metal on the mask
# Direction of each signal port (rfin, tin, iref, en, tm, tap are driven from outside; lg, g, src and drn
# join the off-core spirals and bias feed, so they carry current both ways); vdd and vss are supplies.
DIRECTION = {"rfin": "INPUT", "tin": "INPUT", "iref": "INPUT", "en": "INPUT", "tm": "INPUT", "tap": "INPUT",
             "rfout": "OUTPUT", "vdet": "OUTPUT", "vdetref": "OUTPUT",
             "lg": "INOUT", "g": "INOUT", "src": "INOUT", "drn": "INOUT",
             "vdd": "INOUT", "vss": "INOUT"}
USE = {"vdd": "POWER", "vss": "GROUND"}


def ports(path, name):
    """The port order of .subckt name in a SPICE file (continuation lines joined)."""
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        tok = line.split()
        if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1] == name:
            return tok[2:]
    raise ValueError(f"{path}: no .subckt {name}")


def metal(ly, cell, name):
    """All of one metal in the cell, flattened through the hierarchy and merged."""
    r = db.Region()
    for dt in METAL_DT:
        li = ly.find_layer(LAYER[name][0], dt)
        if li is not None:
            r.insert(cell.begin_shapes_rec(li))
    return r.merged()


def labels(ly, cell):
    """The top cell's own labels on the metals: [(text, metal, point in dbu)]."""
    out = []
    for name in METALS:
        li = ly.find_layer(LAYER[name][0], TEXT)
        if li is None:
            continue
        for sh in cell.shapes(li).each():
            if sh.is_text():
                out.append((sh.text_string, name, sh.text.trans.disp))
    return out


def rects(region):
    """A Manhattan region as rectangles (horizontal slabs of each merged polygon)."""
    out = []
    for p in region.merged().each():
        if not p.is_box() and not p.is_rectilinear():
            raise ValueError(f"non-Manhattan metal at {p.bbox()}: LEF RECTs cannot hold it")
        for t in p.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not t.is_box():
                raise ValueError(f"slab {t} is no rectangle")
            out.append(t.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left))


def main(gds, lef):
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(CELL)
    if cell is None:
        raise SystemExit(f"{gds}: no cell {CELL}")
    u = ly.dbu
    f = lambda v: f"{v * u:.3f}"
    bb = cell.bbox()
    names = ports(os.path.join(ROOT, "circuit", CELL + ".sp"), CELL)

    metals = {m: metal(ly, cell, m) for m in METALS}
    pins = {n: {} for n in names}                  # port: {metal: region}
    for text, m, pt in labels(ly, cell):
        if text not in pins:
            continue                               # a bench's probe, not a port
        probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
        piece = metals[m].interacting(probe)
        if piece.is_empty():
            raise SystemExit(f"{gds}: label {text} on {m} at {pt.x * u:.3f},{pt.y * u:.3f} stands on no {m}")
        pins[text].setdefault(m, db.Region()).insert(piece)
    missing = [n for n in names if not pins[n]]
    if missing:
        raise SystemExit(f"{gds}: ports without a label on metal in {CELL}: {' '.join(missing)}")
    # Two ports on one piece of metal would be a short: refuse it rather than write two pins over it.
    for m in METALS:
        owned = [(n, pins[n][m].merged()) for n in names if m in pins[n]]
        for i, (a, ra) in enumerate(owned):
            for b, rb in owned[i + 1:]:
                if not (ra & rb).is_empty():
                    raise SystemExit(f"{gds}: ports {a} and {b} label one piece of {m}")

    w = []
    w.append(f"# {CELL}.lef: generated by layout/lef.py from {os.path.relpath(gds, ROOT)}; do not edit.")
    w.append("# The LEF abstract of Dawlet's drawn core (IHP SG13G2); layer names of the kit's sg13g2_tech.lef.")
    w.append("VERSION 5.8 ;")
    w.append('BUSBITCHARS "[]" ;')
    w.append('DIVIDERCHAR "/" ;')
    w.append("UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n")
    w.append(f"MACRO {CELL}")
    w.append("  CLASS BLOCK ;")
    w.append(f"  ORIGIN {f(-bb.left)} {f(-bb.bottom)} ;")
    w.append(f"  FOREIGN {CELL} 0 0 ;")
    w.append(f"  SIZE {f(bb.width())} BY {f(bb.height())} ;")
    w.append("  SYMMETRY X Y ;")
    for n in names:
        w.append(f"  PIN {n}")
        w.append(f"    DIRECTION {DIRECTION[n]} ;")
        w.append(f"    USE {USE.get(n, 'SIGNAL')} ;")
        w.append("    PORT")
        for m in METALS:
            if m in pins[n]:
                w.append(f"      LAYER {m} ;")
                for b in rects(pins[n][m]):
                    w.append(f"        RECT {f(b.left)} {f(b.bottom)} {f(b.right)} {f(b.top)} ;")
        w.append("    END")
        w.append(f"  END {n}")
    w.append("  OBS")
    nobs = 0
    for m in METALS:
        rest = metals[m]
        for n in names:
            if m in pins[n]:
                rest = rest - pins[n][m]
        if rest.is_empty():
            continue
        w.append(f"    LAYER {m} ;")
        for b in rects(rest):
            w.append(f"      RECT {f(b.left)} {f(b.bottom)} {f(b.right)} {f(b.top)} ;")
            nobs += 1
    w.append("  END")
    w.append(f"END {CELL}\n")
    w.append("END LIBRARY")
    os.makedirs(os.path.dirname(os.path.abspath(lef)), exist_ok=True)
    with open(lef, "w") as fh:
        fh.write("\n".join(w) + "\n")
    print(f"{os.path.relpath(lef, ROOT)}: {CELL} {bb.width() * u:.2f} x {bb.height() * u:.2f} um, "
          f"{len(names)} pins, {nobs} OBS rectangles")


if __name__ == "__main__":
    a = sys.argv[1:]
    main(a[0] if a else os.path.join(ROOT, "build", "gds", CELL + ".gds"),
         a[1] if len(a) > 1 else os.path.join(ROOT, "build", "lef", CELL + ".lef"))
