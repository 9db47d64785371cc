#!/usr/bin/env python3
"""Write Dawlet's datasheet, doc/datasheet.md, and its plots (doc/*.png) from the last runs.

Reads, and names in the datasheet, the run behind every figure:
  --run       the last `signoff run signoff/dawlet.toml` (build/signoff/dawlet): report.json (verdict),
              spec/table.md (each row as signoff judged it), spec/values.csv (each figure and its netlist),
              spec/BENCH/CORNER/run.log and post.log (each bench's printed "name = value" figures),
              spec/sparam/CORNER/dawlet.s2p (Touchstone, 0.1 to 10 GHz), spec/testmode/*/testmode_readings.txt
  --core-run  the last `signoff run signoff/dawlet_core.toml` (build/signoff/dawlet_core): area, DRC, LVS
  --nf-curves the noise bench's NF against frequency, nf_db.txt (written by its wrdata line), one folder a
              corner: a pattern with {corner} (default RUN/spec/noise/{corner}); its highest NF must be the
              sign-off run's nf row at that corner, so that the curve is the one the row judged
  --model     the model bench's folders, MODEL/CORNER/fit.json, detector.csv, compression.csv
              (default RUN/spec/model)
  --char      the transistor-level compression record at tt on the schematic (`make compression`):
              compression.csv (pin_dbm, pout_dbm, gain_db), compression.txt (signoff sim's summary) and
              compression_run/spec/compression/tt/post.log ("p1db_in_dbm = X", from tools/compression.py)
  --config, --geometry, benches/testmode.sp and benches/meter.inc (the production test's levels, timing and
              meter), tools/testproc.py (its rules), doc/layout.png (`make layout-png`; linked, not made here)

Writes --out (doc/datasheet.md) and, in --plots (doc/), sparam.png, nf.png, detector.png and
compression.png (small: 100 dpi, one colour a corner).

Sources, as the README's table of results (tools/results.py) names them: "extracted" is the drawn core's
extracted netlist (signoff's netlist "configured": the project's reduced extraction) with the spirals and
pads as 2-pi models; "spiral models" the inductors bench's models alone; "schematic" the five blocks as
transistors (no estimated wire loads since the core is drawn); "model" the Verilog-A model. The model bench's own transistor runs
are on the extracted core.

Pad-ring capacitance on rfin: each corner's Touchstone file with a shunt capacitance C added at port 1
(scikit-rf: a shunt capacitor two-port cascaded ahead of the macro, 50 ohm ports), swept from 0 in steps
of 1 fF; the largest C below which |S11| stays at or under -8 dB at every frequency of the file within
2.40 to 2.48 GHz, at every corner, refined by bisection to 0.1 fF.

Every input must be there: a missing file, column, key or figure is an error with its reason and exit 1,
and nothing is written. --not-run model and --not-run compression write those parts as not run (their
folders must then be absent): the datasheet then says so in its header and in the part.

  python3 tools/datasheet.py [--run build/signoff/dawlet] [--core-run build/signoff/dawlet_core]
        [--config signoff/dawlet.toml] [--geometry tools/geometry.toml] [--char build/char]
        [--model RUN/spec/model] [--nf-curves 'RUN/spec/noise/{corner}'] [--not-run model|compression]
        [--out doc/datasheet.md] [--plots doc]
"""
import argparse
import csv
import datetime
import json
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from results import source_kind  # noqa: E402  (the README table's reading of netlists)
import testproc  # noqa: E402  (the production test procedure's rules)

F0 = 2.44e9
BAND = (2.40e9, 2.48e9)
S11_PAD_LIMIT_DB = -8.0
PAD_STEP_F = 1e-15
PAD_MAX_F = 5e-12
TYPICAL = "tt"
CORNER_STYLE = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15}
NOT_RUN_PARTS = ("model", "compression")
TESTMODE_S11 = 0.07     # the architecture's test-mode budget: |S11| under 0.07 at 2.44 GHz (design review R1)
STEP_NAME = {"step_in_lo_uv": "the input tap's lower level", "step_in_up_uv": "the input tap's upper level",
             "step_out_lo_uv": "the output tap's lower level", "step_out_up_uv": "the output tap's upper level"}


class Fail(Exception):
    """An input that cannot be read: the message says which and why."""


def rel(path):
    return os.path.relpath(os.path.abspath(path), ROOT)


def need_file(path, what):
    if not os.path.isfile(path):
        raise Fail(f"{rel(path)} is missing ({what})")
    return path


def need_dir(path, what):
    if not os.path.isdir(path):
        raise Fail(f"{rel(path)} is missing ({what})")
    return path


def finite(text, where):
    try:
        x = float(text)
    except (TypeError, ValueError):
        raise Fail(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(x):
        raise Fail(f"{where}: {text!r} is not a finite number")
    return x


def spice_number(text, where):
    m = re.fullmatch(r"([+-]?[\d.]+(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise Fail(f"{where}: {text!r} is not a SPICE number")
    return finite(m.group(1), where) * SPICE_SCALE.get(m.group(2), 1.0)


def date_of(path):
    return datetime.date.fromtimestamp(os.path.getmtime(path)).isoformat()


# ---- runs: which command made a folder, and when

class Runs:
    """Every run the datasheet reads, by the folder it left; each gets a label used in the captions."""

    def __init__(self, config):
        self.config = config
        self.seen = {}          # label -> description, in order of first use

    def of(self, path):
        """The run that made `path`: the signoff output folder above it (its `.signoff` marker), or the
        folder itself for files that signoff did not write."""
        here = os.path.abspath(path if os.path.isdir(path) else os.path.dirname(path))
        top = here
        while True:
            if os.path.isfile(os.path.join(top, ".signoff")):
                break
            parent = os.path.dirname(top)
            if parent == top or not parent.startswith(ROOT):
                top = None
                break
            top = parent
        if top is not None and os.path.isfile(os.path.join(top, "report.json")):
            report = os.path.join(top, "report.json")
            rep = json.load(open(report))
            name = rep.get("name")
            if not name:
                raise Fail(f"{rel(report)} names no configuration")
            command = "signoff run --release" if rep.get("release") else "signoff run"
            label = f"`{command} signoff/{name}.toml` of {date_of(report)}"
            what = f"the whole sign-off run of signoff/{name}.toml, in {rel(top)}"
        elif top is not None:
            parts = os.path.relpath(here, top).split(os.sep)
            if len(parts) < 3 or parts[0] != "spec":
                raise Fail(f"{rel(here)}: not a bench's folder (spec/BENCH/CORNER) of the signoff sim in "
                           f"{rel(top)}")
            bench, corner = parts[1], parts[2]
            label = (f"`signoff sim {self.config} {bench} --corner {corner} --out {rel(top)}` of "
                     f"{date_of(os.path.join(top, '.signoff'))}")
            what = "one bench at one corner, not a sign-off"
        elif os.path.abspath(here) == os.path.join(ROOT, "build", "char"):
            label = f"`make compression` of {date_of(path)}"
            what = "the transistor-level record in build/char"
        else:
            label = f"the files in {rel(here)} of {date_of(path)}"
            what = "not written by signoff nor by make: check where they come from"
        self.seen.setdefault(label, what)
        return label


# ---- signoff's outputs

def read_figures(folder, what):
    """The "name = value" figures a bench printed: run.log, and post.log where the bench has a post script."""
    figs = {}
    log = need_file(os.path.join(folder, "run.log"), what)
    for path in (log, os.path.join(folder, "post.log")):
        if not os.path.isfile(path):
            continue
        for line in open(path, errors="replace"):
            m = FIGURE.match(line)
            if m:
                try:
                    figs[m.group(1)] = float(m.group(2))
                except ValueError:
                    continue
    return figs


def figure(figs, name, folder):
    if name not in figs:
        raise Fail(f"{rel(folder)}: the bench printed no {name} (run.log, post.log)")
    x = figs[name]
    if not math.isfinite(x):
        raise Fail(f"{rel(folder)}: {name} = {x} is not a finite number")
    return x


class SignoffRun:
    """The last whole `signoff run` of the macro: its rows, figures and bench folders."""

    def __init__(self, folder, config, runs):
        self.folder = need_dir(folder, "the last `signoff run signoff/dawlet.toml`")
        self.report_path = need_file(os.path.join(folder, "report.json"), "the run's verdict")
        report = json.load(open(self.report_path))
        self.verdict = report.get("verdict")
        if not self.verdict:
            raise Fail(f"{rel(self.report_path)} holds no verdict")
        self.label = runs.of(self.report_path)
        self.corners, self.specs = read_config(config)
        self.table = read_table(os.path.join(folder, "spec", "table.md"))
        self.values = read_values(os.path.join(folder, "spec", "values.csv"))
        self._figs = {}

    def bench(self, bench, corner):
        folder = os.path.join(self.folder, "spec", bench, corner)
        return need_dir(folder, f"the {bench} bench at {corner}")

    def fig(self, bench, corner, name):
        key = (bench, corner)
        if key not in self._figs:
            self._figs[key] = read_figures(self.bench(bench, corner), f"the {bench} bench's log at {corner}")
        return figure(self._figs[key], name, self.bench(bench, corner))

    def samples(self, bench):
        """Folders of the bench's mismatch samples (CORNER_sample_N)."""
        top = need_dir(os.path.join(self.folder, "spec", bench), f"the {bench} bench's runs")
        out = sorted(d for d in os.listdir(top) if re.fullmatch(r"\w+_sample_\d+", d))
        if not out:
            raise Fail(f"{rel(top)} holds no mismatch sample (CORNER_sample_N)")
        return [os.path.join(top, d) for d in out]


def read_config(config):
    """Corners and [[spec]] rows of the configuration and its included locked limits, in order; each
    row marked locked (from the included file) or the project's own."""
    need_file(config, "the sign-off configuration")
    with open(config, "rb") as fh:
        top = tomllib.load(fh)
    inc = top.get("include")
    if not inc:
        raise Fail(f"{config} includes no locked limits file")
    need_file(os.path.join(ROOT, inc), f"the locked limits, included by {config}")
    with open(os.path.join(ROOT, inc), "rb") as fh:
        locked = tomllib.load(fh)
    corners = [c["name"] for c in locked.get("corner", [])]
    if TYPICAL not in corners:
        raise Fail(f"{inc}: no corner named {TYPICAL}")
    specs = []
    for spec in locked.get("spec", []):
        specs.append(dict(spec, locked=True))
    for spec in top.get("spec", []):
        specs.append(dict(spec, locked=False))
    for spec in specs:
        if not spec.get("about") or "." not in spec.get("figure", ""):
            raise Fail(f"{config}: row {spec.get('name')!r} has no about text or no BENCH.NAME figure")
    return corners, specs


def read_table(path):
    """signoff's table.md: about text -> its cells (Limit, Worst, Unit, Where, Least, Greatest, Status)."""
    need_file(path, "the rows as signoff judged them; run `signoff run signoff/dawlet.toml`")
    lines = [ln.rstrip("\n") for ln in open(path) if ln.startswith("|")]
    if len(lines) < 3:
        raise Fail(f"{rel(path)} holds no rows")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    want = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if head != want:
        raise Fail(f"{rel(path)}: columns {head}, wanted {want}")
    rows = {}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) != len(want):
            raise Fail(f"{rel(path)}: a row without {len(want)} cells: {line!r}")
        row = dict(zip(want, cells))
        if not row["Status"].startswith(("met", "missed", "not measured")):
            raise Fail(f"{rel(path)}: a row's status is not one this script knows: {row['Status']!r}")
        rows[row["Row"]] = row
    return rows


def read_values(path):
    """values.csv: row name -> [(where, value, unit, netlist)]."""
    need_file(path, "each figure and its netlist; run `signoff run signoff/dawlet.toml`")
    out = {}
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise Fail(f"{rel(path)} has no column {', '.join(sorted(missing))}")
        for n, rec in enumerate(reader, 2):
            value = finite(rec["value"], f"{rel(path)}:{n}")
            out.setdefault(rec["row"], []).append((rec["where"], value, rec["unit"], rec["netlist"]))
    return out


def source_of(spec, values):
    """What a row's figures ran on, in the terms of the README's table (tools/results.py)."""
    bench, name = spec["figure"].split(".", 1)
    try:
        return source_kind(bench, name, {v[3] for v in values.get(spec["name"], [])})
    except ValueError as e:
        raise Fail(f"row {spec['name']}: {e}")


def margin(spec, x):
    """How far a figure is inside its limits (negative outside): the smallest over its bounds."""
    m = []
    if "min" in spec:
        m.append(x - spec["min"])
    if "max" in spec:
        m.append(spec["max"] - x)
    return min(m) if m else 0.0


def typical(spec, values):
    """The row's figure at tt; for a row with samples or a sweep at tt, the worst of them, said so."""
    vals = values.get(spec["name"], [])
    plain = [v for w, v, *_ in vals if w == TYPICAL]
    if plain:
        return g(plain[0], 5)
    at_tt = [v for w, v, *_ in vals if w.startswith(TYPICAL + " ")]
    if at_tt:
        worst = min(at_tt, key=lambda x: margin(spec, x))
        return f"{g(worst, 5)} (worst of {len(at_tt)} at {TYPICAL})"
    if not vals:
        return "not run"
    return f"not run at {TYPICAL}"


def g(x, digits=4):
    """A figure as the tables print it: `digits` significant digits."""
    if x == 0:
        return "0"
    return f"{x:.{digits}g}"


# ---- the drawn core's run

def read_core(folder, runs):
    report = need_file(os.path.join(folder, "report.json"), "the last `signoff run signoff/dawlet_core.toml`")
    data = json.load(open(report))
    if not data.get("verdict"):
        raise Fail(f"{rel(report)} holds no verdict")
    area = data.get("figures", {}).get("dawlet_core.area_um2")
    if area is None:
        raise Fail(f"{rel(report)}: no figure dawlet_core.area_um2 (the core's area)")
    checks = data.get("checks", {})
    out = {"label": runs.of(report), "verdict": data["verdict"], "area_um2": finite(area, rel(report))}
    for check in ("drc", "lvs", "pex"):
        if check not in checks:
            raise Fail(f"{rel(report)}: no {check} check")
        items = checks[check].get("items", [])
        out[check] = (checks[check].get("status"), "; ".join(i.get("text", "") for i in items))
    return out


# ---- Touchstone files, the noise curves, the model bench, the compression record

def load_s2p(path):
    import skrf

    need_file(path, "the sparam bench's Touchstone file")
    try:
        net = skrf.Network(path)
    except Exception as e:  # scikit-rf raises many kinds on a bad file
        raise Fail(f"{rel(path)}: not a Touchstone file scikit-rf can read: {e}") from None
    if net.nports != 2:
        raise Fail(f"{rel(path)}: {net.nports} ports, wanted 2")
    import numpy as np
    if not np.allclose(net.z0, 50):
        raise Fail(f"{rel(path)}: reference impedance is not 50 ohm")
    if not (net.f[0] <= 1e9 and net.f[-1] >= 4e9 and net.f[0] <= BAND[0] and net.f[-1] >= BAND[1]):
        raise Fail(f"{rel(path)}: covers {net.f[0]/1e9:g} to {net.f[-1]/1e9:g} GHz, wanted 1 to 4 GHz")
    if not np.all(np.isfinite(net.s)):
        raise Fail(f"{rel(path)}: holds a non-finite S-parameter")
    return net


def in_band(f):
    import numpy as np

    sel = (f >= BAND[0] * (1 - 1e-9)) & (f <= BAND[1] * (1 + 1e-9))
    if np.count_nonzero(sel) < 2:
        raise Fail(f"fewer than two frequencies within {BAND[0]/1e9:.2f} to {BAND[1]/1e9:.2f} GHz")
    return sel


def s11_band_with_pad(net, c):
    """Highest |S11| (linear) across the band with a shunt capacitance c (F) at port 1."""
    import numpy as np
    import skrf

    media = skrf.media.DefinedGammaZ0(frequency=net.frequency, z0=50)
    return float(np.abs((media.shunt_capacitor(c) ** net).s[:, 0, 0]).max())


def largest_pad_c(net, limit=10 ** (S11_PAD_LIMIT_DB / 20), at=None):
    """The largest shunt C at port 1 below which |S11| stays at or under `limit` (linear) at every
    frequency of the band (or at the file's frequency nearest `at`): a sweep from 0 in 1 fF steps to the
    first failure, then bisection to 0.1 fF."""
    import numpy as np

    if at is None:
        band = net[in_band(net.f)]
    else:
        k = int(np.argmin(np.abs(net.f - at)))
        band = net[k:k + 1]
    if s11_band_with_pad(band, 0.0) > limit:
        return 0.0
    c = 0.0
    while c < PAD_MAX_F:
        if s11_band_with_pad(band, c + PAD_STEP_F) > limit:
            lo, hi = c, c + PAD_STEP_F
            while hi - lo > 1e-16:
                mid = (lo + hi) / 2
                lo, hi = (mid, hi) if s11_band_with_pad(band, mid) <= limit else (lo, mid)
            return lo
        c += PAD_STEP_F
    raise Fail(f"|S11| stays under {20 * math.log10(limit):.1f} dB up to {PAD_MAX_F*1e12:g} pF: "
               "not a plausible input")


def read_nf_curve(folder):
    """nf_db.txt (wrdata: frequency, NF in dB) and the highest NF the same run printed."""
    import numpy as np

    path = need_file(os.path.join(folder, "nf_db.txt"),
                     "the noise bench's NF against frequency, written by its wrdata line: a sign-off run "
                     "from before that line has none; --nf-curves can name `signoff sim` folders")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise Fail(f"{rel(path)}: not two columns of numbers: {e}") from None
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise Fail(f"{rel(path)}: {data.shape[0]} rows of {data.shape[1]} columns, wanted frequency and NF")
    if not np.all(np.isfinite(data)):
        raise Fail(f"{rel(path)}: holds a non-finite value")
    f, nf = data[:, 0], data[:, 1]
    if f.min() > BAND[0] * (1 + 1e-9) or f.max() < BAND[1] * (1 - 1e-9):
        raise Fail(f"{rel(path)}: covers {f.min()/1e9:g} to {f.max()/1e9:g} GHz, wanted 2.40 to 2.48 GHz")
    printed = figure(read_figures(folder, "the noise bench's log"), "nf_band_db", folder)
    if abs(nf.max() - printed) > 1e-6:
        raise Fail(f"{rel(path)}: highest NF {nf.max():.6f} dB, but the same run printed nf_band_db = "
                   f"{printed:.6f} dB")
    return f, nf


def read_csv(path, columns, what):
    need_file(path, what)
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        missing = [c for c in columns if c not in (reader.fieldnames or [])]
        if missing:
            raise Fail(f"{rel(path)} has no column {', '.join(missing)}")
        rows = []
        for n, rec in enumerate(reader, 2):
            rows.append({c: (rec[c].strip() if c == "tap" else finite(rec[c], f"{rel(path)}:{n} {c}"))
                         for c in columns})
    if not rows:
        raise Fail(f"{rel(path)} holds no rows")
    return rows


FIT_KEYS = ("corner", "s21_transistor_db", "s21_model_db", "s21_error_db", "s11_db", "s22_db", "p1db_in_dbm",
            "k_in", "k_out", "tau_ns")


def read_model(folder, corners, runs):
    need_dir(folder, "the model bench's runs, one folder a corner; --not-run model leaves the model out, "
                     "and says so")
    out = {}
    for corner in corners:
        d = need_dir(os.path.join(folder, corner), f"the model bench at {corner}")
        path = need_file(os.path.join(d, "fit.json"), f"the model bench's fit at {corner}")
        try:
            fit = json.load(open(path))
        except json.JSONDecodeError as e:
            raise Fail(f"{rel(path)}: not JSON: {e}") from None
        missing = [k for k in FIT_KEYS if k not in fit]
        if missing:
            raise Fail(f"{rel(path)} has no {', '.join(missing)}")
        if fit["corner"] != corner:
            raise Fail(f"{rel(path)}: corner {fit['corner']!r} in the folder of {corner}")
        for k in FIT_KEYS[1:]:
            fit[k] = finite(fit[k], f"{rel(path)} {k}")
        det = read_csv(os.path.join(d, "detector.csv"), ("tap", "v_peak_mv", "dv_transistor_mv", "dv_model_mv"),
                       f"the detector's law at {corner}")
        taps = {r["tap"] for r in det}
        if taps != {"in", "out"}:
            raise Fail(f"{rel(os.path.join(d, 'detector.csv'))}: taps {sorted(taps)}, wanted in and out")
        comp = read_csv(os.path.join(d, "compression.csv"), ("pin_dbm", "gain_transistor_db", "gain_model_db"),
                        f"the model bench's compression at {corner}")
        out[corner] = {"fit": fit, "detector": det, "compression": comp, "label": runs.of(path)}
    return out


def read_char(folder, runs):
    rows = read_csv(os.path.join(folder, "compression.csv"), ("pin_dbm", "pout_dbm", "gain_db"),
                    "the transistor-level compression record at tt: run `make compression`")
    # The record's post script (tools/compression.py) prints p1db_in_dbm into its run's post.log;
    # compression.txt is signoff sim's summary of that run.
    need_file(os.path.join(folder, "compression.txt"), "the record's summary (`make compression`)")
    txt = need_file(os.path.join(folder, "compression_run", "spec", "compression", "tt", "post.log"),
                    "the record's P1dB, printed by tools/compression.py (`make compression`)")
    p1db = None
    for line in open(txt):
        m = FIGURE.match(line)
        if m and m.group(1) == "p1db_in_dbm":
            p1db = finite(m.group(2), f"{rel(txt)} p1db_in_dbm")
    if p1db is None:
        raise Fail(f"{rel(txt)} has no line \"p1db_in_dbm = X\"")
    return {"rows": rows, "p1db": p1db, "label": runs.of(os.path.join(folder, "compression.csv"))}


# ---- the production test: levels, timing and meter from the testmode bench

def read_test_condition(deck, meter):
    need_file(deck, "the testmode bench")
    need_file(meter, "the tester's meter, included by the benches")
    params = {}
    for line in open(deck):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=([^\s{}]+)(?=\s|$)", line):
                params[name] = value
    need = ("f0", "nlead", "nset", "nwin", "ainj")
    missing = [p for p in need if p not in params]
    if missing:
        raise Fail(f"{rel(deck)}: no .param {', '.join(missing)}")
    out = {p: spice_number(params[p], f"{rel(deck)} .param {p}") for p in need}
    src = re.search(r"^Rtg\s+\S+\s+tin\s+(\S+)", open(deck).read(), re.M | re.I)
    if not src:
        raise Fail(f"{rel(deck)}: no source resistor Rtg into tin")
    out["rsrc"] = spice_number(src.group(1), f"{rel(deck)} Rtg")
    text = open(meter).read()
    r = re.search(r"^Rmdet\s+vdet\s+0\s+(\S+)", text, re.M | re.I)
    c = re.search(r"^Cmdet\s+vdet\s+0\s+(\S+)", text, re.M | re.I)
    if not (r and c):
        raise Fail(f"{rel(meter)}: no Rmdet and Cmdet on vdet")
    out["meter_r"] = spice_number(r.group(1), f"{rel(meter)} Rmdet")
    out["meter_c"] = spice_number(c.group(1), f"{rel(meter)} Cmdet")
    return out


def read_readings(path):
    need_file(path, "the testmode bench's tester readings")
    vals = {}
    for line in open(path):
        m = FIGURE.match(line)
        if m:
            vals[m.group(1)] = finite(m.group(2), f"{rel(path)} {m.group(1)}")
    for k in testproc.READINGS:
        if k not in vals:
            raise Fail(f"{rel(path)} has no {k}")
    return vals


# ---- plots

def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.color": "0.85", "lines.linewidth": 1.2,
                         "savefig.dpi": 100})
    return plt


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    import matplotlib.pyplot as plt
    plt.close(fig)
    size = os.path.getsize(path)
    if size > 100_000:
        raise Fail(f"{rel(path)} is {size} bytes: over the 100 kB a plot may take")


def plot_sparam(nets, corners, path):
    import numpy as np
    plt = plot_setup()
    fig, (a21, a11) = plt.subplots(1, 2, figsize=(7.0, 2.8))
    for corner in corners:
        net = nets[corner]
        sel = (net.f >= 1e9) & (net.f <= 4e9)
        f = net.f[sel] / 1e9
        a21.plot(f, 20 * np.log10(np.abs(net.s[sel, 1, 0])), color=CORNER_STYLE.get(corner), label=corner)
        a11.plot(f, 20 * np.log10(np.abs(net.s[sel, 0, 0])), color=CORNER_STYLE.get(corner), label=corner)
    for ax, lim, name in ((a21, 10, "S21 (dB)"), (a11, -8, "S11 (dB)")):
        ax.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
        ax.axhline(lim, color="0.4", ls="--", lw=0.8)
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(name)
        ax.set_xlim(1, 4)
    a21.legend(loc="lower center", fontsize=7)
    save(fig, path)


def plot_nf(curves, corners, path):
    plt = plot_setup()
    fig, ax = plt.subplots(figsize=(4.2, 2.8))
    for corner in corners:
        f, nf = curves[corner]
        ax.plot(f / 1e9, nf, marker="o", ms=3, color=CORNER_STYLE.get(corner), label=corner)
    ax.axhline(4.5, color="0.4", ls="--", lw=0.8)
    ax.set_ylim(0, 5)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("NF (dB), 290 K source")
    ax.legend(loc="lower right", fontsize=7, ncol=2)
    save(fig, path)


def plot_detector(model, path):
    plt = plot_setup()
    fig, ax = plt.subplots(figsize=(4.2, 2.8))
    rows = model[TYPICAL]["detector"]
    for tap, colour, name in (("in", "tab:blue", "input tap"), ("out", "tab:red", "output tap")):
        pts = sorted((r for r in rows if r["tap"] == tap), key=lambda r: r["v_peak_mv"])
        v = [r["v_peak_mv"] for r in pts]
        ax.plot(v, [r["dv_model_mv"] for r in pts], color=colour, label=f"{name}, model")
        ax.plot(v, [r["dv_transistor_mv"] for r in pts], ls="none", marker="o", ms=3.5, mfc="none",
                color=colour, label=f"{name}, transistors (extracted)")
    from matplotlib.ticker import FormatStrFormatter, LogLocator, NullFormatter
    ax.set_xscale("log")
    ax.set_yscale("log")
    for axis in (ax.xaxis, ax.yaxis):
        axis.set_major_locator(LogLocator(base=10, subs=(1.0, 2.0, 5.0)))
        axis.set_major_formatter(FormatStrFormatter("%g"))
        axis.set_minor_formatter(NullFormatter())
    ax.set_xlabel("peak amplitude at the tapped node (mV)")
    ax.set_ylabel("vdet - vdetref step (mV)")
    ax.legend(loc="upper left", fontsize=7)
    save(fig, path)


def plot_compression(model, char, path):
    plt = plot_setup()
    fig, ax = plt.subplots(figsize=(4.2, 2.8))
    if model is not None:
        for corner, m in model.items():
            rows = m["compression"]
            ax.plot([r["pin_dbm"] for r in rows], [r["gain_model_db"] for r in rows],
                    color=CORNER_STYLE.get(corner), lw=1.0, label=f"model, {corner}")
        rows = model[TYPICAL]["compression"]
        ax.plot([r["pin_dbm"] for r in rows], [r["gain_transistor_db"] for r in rows], ls="none", marker="o",
                ms=3.5, mfc="none", color="black", label="transistors (extracted), tt")
    if char is not None:
        rows = char["rows"]
        ax.plot([r["pin_dbm"] for r in rows], [r["gain_db"] for r in rows], ls="none", marker="x", ms=3.5,
                color="tab:purple", label="transistor record (schematic), tt")
    ax.set_xlabel("input power (dBm)")
    ax.set_ylabel("gain (dB)")
    ax.legend(loc="lower left", fontsize=7)
    save(fig, path)


# ---- the datasheet

def md_table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return out


def corner_span(values):
    """'a (corner) to b (corner)' over {corner: value}."""
    lo = min(values, key=values.get)
    hi = max(values, key=values.get)
    return f"{g(values[lo])} ({lo}) to {g(values[hi])} ({hi})"


def build(a):
    runs = Runs(a.config)
    run = SignoffRun(a.run, a.config, runs)
    corners = run.corners
    core = read_core(a.core_run, runs)
    geometry = read_geometry(a.geometry)
    cond = read_test_condition(os.path.join(ROOT, "benches", "testmode.sp"),
                               os.path.join(ROOT, "benches", "meter.inc"))
    layout = need_file(a.layout_png, "the layout's picture; `make layout-png` makes it")

    nets = {c: load_s2p(os.path.join(run.bench("sparam", c), "dawlet.s2p")) for c in corners}
    for c in corners:   # the file is the one the rows judged
        import numpy as np
        k = int(np.argmin(np.abs(nets[c].f - F0)))
        s21 = 20 * np.log10(abs(nets[c].s[k, 1, 0]))
        printed = run.fig("sparam", c, "s21_db")
        if abs(s21 - printed) > 0.01:
            raise Fail(f"sparam at {c}: the Touchstone file's S21 at 2.44 GHz is {s21:.4f} dB, the bench "
                       f"printed {printed} dB")
    sparam_label = runs.of(os.path.join(run.bench("sparam", TYPICAL), "dawlet.s2p"))

    nf_pattern = a.nf_curves or os.path.join(a.run, "spec", "noise", "{corner}")
    curves, nf_labels = {}, []
    for c in corners:
        folder = need_dir(nf_pattern.format(corner=c), f"the noise bench's folder at {c}")
        curves[c] = read_nf_curve(folder)
        label = runs.of(folder)
        if label not in nf_labels:
            nf_labels.append(label)
        row = [v for w, v, *_ in run.values.get("nf", []) if w == c]
        if not row:
            raise Fail(f"the sign-off run has no nf figure at {c}")
        if abs(curves[c][1].max() - row[0]) > 1e-3:
            raise Fail(f"{rel(folder)}: highest NF {curves[c][1].max():.4f} dB at {c}, but the sign-off run's "
                       f"nf row read {row[0]:.4f} dB: the curve is not from the netlist the row judged")

    model_dir = a.model or os.path.join(a.run, "spec", "model")
    model = None
    if "model" in a.not_run:
        if os.path.exists(model_dir):
            raise Fail(f"--not-run model, but {rel(model_dir)} is there: read it (drop --not-run model)")
    else:
        model = read_model(model_dir, corners, runs)
    char = None
    if "compression" in a.not_run:
        if os.path.exists(os.path.join(a.char, "compression.csv")):
            raise Fail(f"--not-run compression, but {rel(a.char)}/compression.csv is there: drop --not-run")
    else:
        char = read_char(a.char, runs)

    # every figure the text states, read before anything is written
    F = {}
    for c in corners:
        F["iso", c] = run.fig("isolation", c, "isolation_db")
        for k in ("turn_on_ns",):
            F[k, c] = run.fig("function", c, k)
        for k in ("tm_open_isup_ma", "pd_ua_00", "pd_ua_01", "pd_ua_10", "pd_ua_11", "pd_max_ua",
                  "en_open_isup_ua"):
            F[k, c] = run.fig("pins", c, k)
        for k in ("iref_v", "iref_headroom_v"):
            F[k, c] = run.fig("bias", c, k)
        for k in ("s21_db", "s11_db", "s21_band_db", "s11_band_db", "s22_band_db", "mu_min"):
            F[k, c] = run.fig("sparam", c, k)
        for k in ("step_in_lo_uv", "step_in_up_uv", "step_out_lo_uv", "step_out_up_uv", "law_in_db",
                  "law_out_db", "gain_error_db", "testmode_gain_db"):
            F[k, c] = run.fig("testmode", c, k)
        for k in ("tau_ns", "settle_taus", "isup_tm_in_ma", "isup_tm_out_ma"):
            F[k, c] = run.fig("testmode", c, k)
        for s in geometry:
            for k in ("l_f0_nh", "l_nh", "q", "srf_ghz"):
                F[f"{s}_{k}", c] = run.fig("inductors", c, f"{s}_{k}")
    for k in ("power_mw", "supply_ma", "iref_ua"):
        F[k] = run.fig("power", TYPICAL, k)
    offsets, sample_steps = [], []
    for d in run.samples("testmode"):
        r = read_readings(os.path.join(d, "testmode_readings.txt"))
        offsets += [r["in_off"], r["out_off"]]
        figs = read_figures(d, "a mismatch sample of the testmode bench")
        sample_steps += [figure(figs, k, d) for k in ("step_in_lo_uv", "step_in_up_uv", "step_out_lo_uv",
                                                       "step_out_up_uv")]
    pads = {c: largest_pad_c(nets[c]) for c in corners}
    pads_tm = {c: largest_pad_c(nets[c], TESTMODE_S11, F0) for c in corners}

    # plots
    os.makedirs(a.plots, exist_ok=True)
    plots = {name: os.path.join(a.plots, f"{name}.png") for name in ("sparam", "nf", "detector", "compression")}
    plot_sparam(nets, corners, plots["sparam"])
    plot_nf(curves, corners, plots["nf"])
    if model is not None:
        plot_detector(model, plots["detector"])
    if model is not None or char is not None:
        plot_compression(model, char, plots["compression"])

    out_dir = os.path.dirname(os.path.abspath(a.out))

    def link(path):
        return os.path.relpath(os.path.abspath(path), out_dir)

    R = run.label
    L = []
    w = L.append
    w("# Dawlet datasheet")
    w("")
    used = list(runs.seen)
    not_run = ", ".join(
        {"model": "the model bench (P1dB from the model, the detector's law, the model's agreement)",
         "compression": "the transistor-level compression record (`make compression`)"}[p] for p in a.not_run)
    w("Generated by tools/datasheet.py (`make datasheet`) from " + "; ".join(used) +
      (f". Not run, so not in this datasheet: {not_run}" if a.not_run else "") +
      ". Do not edit by hand: rerun the generator.")
    w("")
    w("Each figure below names its run and its source: \"extracted\" is the drawn core's extracted netlist "
      "(capacitance; the project's reduced copy) with the spirals and pads as 2-pi models; \"spiral models\" "
      "the inductors bench on the 2-pi models alone; \"schematic\" the five blocks as transistors with "
      "no estimated wire loads (the core is drawn), spirals and pads as models; \"model\" the Verilog-A model. Typical is tt "
      "(1.2 V, 27 C); the corners are tt, ss_hot (ss, 1.08 V, 85 C), ss_cold (ss, 1.08 V, -40 C) and "
      "ff_cold (ff, 1.32 V, -40 C), each with its passives' and top metals' corner.")
    w("")
    w("## Runs")
    w("")
    L += md_table(["run", "what"], [(k, v) for k, v in runs.seen.items()])
    w("")
    w(f"The sign-off run's verdict: SIGNOFF {run.verdict} (open items: the project's list of open items, "
      "signoff/pending). The drawn core's run: SIGNOFF " + core["verdict"] + ".")
    w("")

    # what Dawlet is
    w("## What Dawlet is")
    w("")
    w("Dawlet is a 2.4 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive path of a low-power "
      "radio: an inductively degenerated cascode common-source stage, biased by a current mirror from the "
      "bench's 100 uA reference, with a power-down switch and a production test mode that reads the "
      "amplifier's gain as a DC voltage through a square-law detector. It runs from 1.08 to 1.32 V (1.2 V "
      "nominal), -40 to 85 C. The core (every MOS, rppd and cap_cmim) is drawn and signed off on its extracted "
      "netlist; the gate, source and load spirals and the RF pads sit outside the core as lumped 2-pi models "
      "generated from their geometry and the kit's layer stack.")
    w("")
    w("- lna_stage: M1 common source, M2 cascode with an rppd-cmim fed gate, DC block into the gate, the drain "
      "load de-Q'd by an rppd across Ld, output match to 50 Ohm, supply decoupling;")
    w("- lna_bias: a diode-connected replica of M1 held at M1's drain voltage, a decoupled mirror node, an "
      "rppd RF feed into the gate;")
    w("- lna_pdsw: en low takes the mirror, the gate and the cascode gates to vss (power-down);")
    w("- lna_inject: the test injection path, a transmission-gate switch into a cap_cmim coupler on rfin;")
    w("- lna_detector: a source-follower square-law detector with an RC filter, reading rfin or rfout "
      "through two matched cap_cmim taps chosen by the pin tap, and a matched follower with no RF into vdetref;")
    w("- off the core: Lg (rfin to the gate), Ls (source to vssls), Ld (vdd to the drain), and the RF pads "
      "on rfin, rfout and tin.")
    w("")
    w("There is no logic block: the few gates that decode en, tm and tap are transistors inside the blocks "
      "that use them (lna_pdsw, lna_inject, lna_detector), so no logic bench, RTL or logic flow applies.")
    w("")

    # pins and modes
    w("## Pins and modes")
    w("")
    L += md_table(["pin", "role"], [
        ("rfin, rfout", "RF input and output, 50 Ohm"),
        ("tin", "test injection input (test mode), 50 Ohm"),
        ("vdet, vdetref", "detector output and its matched reference, read as vdet - vdetref"),
        ("en, tm, tap", "CMOS mode pins, static; a floating pin has a state through a weak pull: en floating "
                        "is power-down, tm floating amplifier mode, tap floating the input tap"),
        ("iref", "bias reference current from the bench, 100 uA"),
        ("vdd, vss", "supply, 1.08 to 1.32 V (1.2 V nominal), and ground"),
        ("vssls", "ground of the source spiral Ls: a pad and bond wire of its own, joined to vss off the macro"),
    ])
    w("")
    amp = {c: F["tm_open_isup_ma", c] for c in corners}
    pd = {c: F["pd_max_ua", c] for c in corners}
    tm_in = {c: F["isup_tm_in_ma", c] for c in corners}
    tm_out = {c: F["isup_tm_out_ma", c] for c in corners}
    w(f"Supply current in each mode ({R}, extracted):")
    w("")
    L += md_table(["en", "tm", "tap", "mode", "vdd's current, tt", "over the corners", "bench and figure"], [
        ("1", "0", "x", "amplifier (injection open, detector off, both taps isolated)",
         f"{g(F['supply_ma'])} mA ({g(F['power_mw'])} mW with iref's {g(F['iref_ua'])} uA)",
         f"{corner_span(amp)} mA",
         "power bench at tt (supply_ma, power_mw); pins bench, tm let go into amplifier mode, at every "
         "corner (tm_open_isup_ma)"),
        ("1", "1", "0", "test mode, input tap", f"{g(F['isup_tm_in_ma', TYPICAL])} mA",
         f"{corner_span(tm_in)} mA",
         "testmode bench, the supply's current over the input tap's first off window (isup_tm_in_ma)"),
        ("1", "1", "1", "test mode, output tap", f"{g(F['isup_tm_out_ma', TYPICAL])} mA",
         f"{corner_span(tm_out)} mA",
         "testmode bench, the same on the output tap's run (isup_tm_out_ma)"),
        ("0", "x", "x", "power-down (the bench's iref taken to vss)",
         f"{g(F['pd_max_ua', TYPICAL])} uA", f"{corner_span(pd)} uA",
         "pins bench, the largest over tm, tap = 00, 01, 10, 11 (pd_max_ua)"),
    ])
    w("")
    w("Test mode adds the detector's followers and gate bias to the amplifier's current (the architecture, "
      "Budgets, puts the detector's share at 0.2 mA).")
    w("")
    ton = {c: F["turn_on_ns", c] for c in corners}
    hr = {c: F["iref_headroom_v", c] for c in corners}
    w(f"Turn-on: from en's edge to the supply current within 1 % of its final value, {corner_span(ton)} ns "
      f"(function bench, turn_on_ns; {R}, extracted). No block is self-biased: every current derives from "
      "iref, so there is no start-up circuit. The iref pin sits "
      f"{corner_span(hr)} V under vdd at 100 uA (bias bench, iref_headroom_v; {R}, extracted), so a "
      "reference source from the same supply has room.")
    w("")

    # rows
    w("## Specification rows")
    w("")
    w(f"Every row of the specification (the locked limits, stretch rows included) and the project's own rows, "
      f"from {R} (verdict SIGNOFF {run.verdict}). Typical is the row's figure at tt; Worst is signoff's worst "
      "figure and where it fell; Source says what the figures ran on. A stretch row is printed and gates "
      "nothing.")
    for locked, title in ((True, "The specification's rows (locked limits)"), (False, "The project's own rows")):
        w("")
        w(f"### {title}")
        w("")
        rows = []
        for spec in run.specs:
            if spec["locked"] != locked:
                continue
            t = run.table.get(spec["about"].strip())
            if t is None:
                raise Fail(f"row {spec['name']} is not in {rel(os.path.join(a.run, 'spec', 'table.md'))}")
            worst = f"{t['Worst']} ({t['Where']})" if t["Worst"] else "not run"
            rows.append((f"{spec['name']}: {spec['about'].strip()}", t["Limit"], t["Unit"] or "-",
                         typical(spec, run.values), worst, t["Status"], source_of(spec, run.values)))
        L += md_table(["row", "limit", "unit", "typical (tt)", "worst (where)", "status", "source"], rows)
    w("")

    # spirals
    w("## Spiral inductors")
    w("")
    w("Square spirals in TopMetal2 with a TopMetal1 underpass from the inner end (tools/spiral.py writes each "
      "2-pi model from this geometry and the kit's layer stack); sizes in um; each lead runs in TopMetal2 "
      "towards the core. The RF pads are TopMetal2 plates of "
      f"{g(geometry_pad(a.geometry))} um a side.")
    w("")
    geo_rows = []
    for s, gg in geometry.items():
        lead_a, lead_b = (f"{g(gg[k][0])} x {g(gg[k][1])}" for k in ("lead_a", "lead_b"))
        geo_rows.append((s.capitalize(), g(gg["n"]), g(gg["d"]), g(gg["w"]), g(gg["s"]), lead_a, lead_b,
                         "TopMetal2, TopMetal1 underpass"))
    L += md_table(["spiral", "turns", "outer diameter", "width", "spacing", "lead a (length x width)",
                   "lead b (length x width)", "metal"], geo_rows)
    w("")
    w(f"L, Q and self-resonance per corner (inductors bench, {R}, spiral models): L at 2.44 GHz and averaged "
      "over 0.5 to 1 GHz, both as Im(-1/Y12)/omega; Q = -Im(Y11)/Re(Y11) at 2.44 GHz and self-resonance, "
      "both with port 2 shorted. The corner acts through the top metals' sheet resistance and the "
      "temperature.")
    w("")
    ind_rows = []
    for s in geometry:
        for c in corners:
            ind_rows.append((s.capitalize(), c, g(F[f"{s}_l_f0_nh", c]), g(F[f"{s}_l_nh", c]),
                             g(F[f"{s}_q", c], 3), g(F[f"{s}_srf_ghz", c], 3)))
    L += md_table(["spiral", "corner", "L at 2.44 GHz (nH)", "L, 0.5 to 1 GHz (nH)", "Q at 2.44 GHz",
                   "self-resonance (GHz)"], ind_rows)
    w("")

    # RF curves
    w("## S-parameters and noise figure")
    w("")
    w(f"![S21 and S11 against frequency at each corner]({link(plots['sparam'])})")
    w("")
    w(f"S21 and S11 from 1 to 4 GHz at each corner, the band 2.40 to 2.48 GHz shaded and the limits dashed "
      f"(sparam bench's Touchstone files, {sparam_label}; extracted).")
    w("")
    w(f"![NF against frequency at each corner]({link(plots['nf'])})")
    w("")
    w(f"Noise figure across 2.40 to 2.48 GHz at each corner, from .noise with a 290 K source, the limit "
      f"dashed (noise bench, {'; '.join(nf_labels)}; extracted). Its highest point at each corner "
      "is the sign-off run's nf row.")
    w("")
    L += md_table(["corner", "S21 at 2.44 GHz (dB)", "lowest S21 in band (dB)", "S11 at 2.44 GHz (dB)",
                   "highest S11 in band (dB)", "highest S22 in band (dB)", "highest NF in band (dB)", "lowest mu"],
                  [(c, g(F["s21_db", c]), g(F["s21_band_db", c]), g(F["s11_db", c]), g(F["s11_band_db", c]),
                    g(F["s22_band_db", c]), g(float(curves[c][1].max())), g(F["mu_min", c]))
                   for c in corners])
    w("")
    w(f"(sparam and noise benches, {R}; extracted.)")
    w("")

    # compression
    w("## Compression (input 1 dB compression point)")
    w("")
    if model is not None:
        L += md_table(["corner", "P1dB in (dBm), model", "S21 at 2.44 GHz, transistors (dB)",
                       "S21, model (dB)", "model error (dB)", "run"],
                      [(c, g(m["fit"]["p1db_in_dbm"]), g(m["fit"]["s21_transistor_db"]),
                        g(m["fit"]["s21_model_db"]), g(m["fit"]["s21_error_db"], 3), m["label"])
                       for c, m in model.items()])
        w("")
        w("P1dB and S21 of the model are \"model\"; the transistors' S21 beside them is the model bench's own "
          "run on the extracted core, at the same corner.")
    else:
        w("From the model: not run (the model bench has not run; the stretch row p1db waits for it).")
    w("")
    if char is not None:
        w(f"From the transistor-level compression record at tt: input P1dB {g(char['p1db'])} dBm "
          f"({char['label']}; schematic).")
    else:
        w("From the transistor-level compression record at tt: not run (`make compression` has not run).")
    w("")
    if model is not None or char is not None:
        w(f"![gain against input power]({link(plots['compression'])})")
        w("")
        parts = []
        if model is not None:
            parts.append(f"the model at each corner (lines) and the model bench's transistors at tt (circles; "
                         f"extracted), {model[TYPICAL]['label']}")
        if char is not None:
            parts.append(f"the transistor record at tt (crosses; schematic), {char['label']}")
        w("Gain against available input power: " + "; ".join(parts) + ".")
        w("")

    # detector
    w("## Detector law")
    w("")
    if model is not None:
        w(f"![the detector's law at tt]({link(plots['detector'])})")
        w("")
        w("The detector's step, vdet - vdetref, against the peak amplitude at the tapped node, per tap at tt: "
          f"the model bench's transistors (circles; extracted) and the model's law (lines; model), "
          f"{model[TYPICAL]['label']}. Per corner, the law's k (V per V^2: the step over the squared peak "
          "amplitude) and the filter's time constant tau, as the model bench fitted them:")
        w("")
        L += md_table(["corner", "k, input tap (V/V^2)", "k, output tap (V/V^2)", "tau (ns)"],
                      [(c, g(m["fit"]["k_in"]), g(m["fit"]["k_out"]), g(m["fit"]["tau_ns"], 3))
                       for c, m in model.items()])
    else:
        w("Not run: the model bench, which records the law on the transistors and fits the model's, has not run.")
    w("")

    # production test
    f0 = cond["f0"]
    cyc = 1 / f0 * 1e9
    p_lo = 10 * math.log10(cond["ainj"] ** 2 / (8 * cond["rsrc"]) / 1e-3)
    p_up = 10 * math.log10((2 * cond["ainj"]) ** 2 / (8 * cond["rsrc"]) / 1e-3)
    lvl_ns = (cond["nset"] + cond["nwin"]) * cyc
    steps = {k: [F[k, c] for c in corners] + sample_steps[i::4]
             for i, k in enumerate(("step_in_lo_uv", "step_in_up_uv", "step_out_lo_uv", "step_out_up_uv"))}
    lo_key = min(steps, key=lambda k: min(steps[k]))
    hi_key = max(steps, key=lambda k: max(steps[k]))
    tau = {c: F["tau_ns", c] for c in corners}
    settle = {c: F["settle_taus", c] for c in corners}
    w("## Production test procedure")
    w("")
    w("The tester reads the amplifier's gain as a DC voltage (the production test procedure, tools/testproc.py, "
      "as the testmode bench runs it):")
    w("")
    w(f"1. Terminate rfin and rfout in 50 Ohm. Put the meter on vdet and on vdetref: "
      f"{g(cond['meter_r'] / 1e6)} MOhm with {g(cond['meter_c'] * 1e12)} pF on each (the filter's time "
      f"constant with that meter is {corner_span(tau)} ns).")
    w("2. Set en = 1, tm = 1; tap = 0 reads the input tap (rfin), tap = 1 the output tap (rfout).")
    tap_ns = (cond["nlead"] + 4 * cond["nwin"] + 3 * cond["nset"]) * cyc
    w(f"3. For each tap, with the part settled in test mode and tin's source off, read the off level; then "
      f"drive tin through {g(cond['rsrc'])} Ohm with a {g(f0 / 1e9)} GHz tone: the lower level, "
      f"{g(cond['ainj'])} V peak of EMF ({p_lo:.1f} dBm available), then the upper level 6 dB higher, "
      f"{g(2 * cond['ainj'])} V peak ({p_up:.1f} dBm available), then the source off again, each for "
      f"{g(cond['nset'] + cond['nwin'])} RF cycles ({g(lvl_ns, 3)} ns): {g(tap_ns, 3)} ns a tap with the "
      "first off reading.")
    w(f"4. Read vdet - vdetref averaged over {g(cond['nwin'])} whole RF cycles ({g(cond['nwin'] * cyc, 3)} ns) "
      f"at the end of each interval, {g(cond['nset'])} cycles ({g(cond['nset'] * cyc, 3)} ns: "
      f"{corner_span(settle)} of the filter's time constants) after the level's start.")
    w("5. Each step is a level's reading less that tap's off reading, the baseline corrected linearly "
      "between the two off readings (the lower level at a third of the way, the upper at two thirds).")
    w(f"6. Judge each tap's square law: upper step over lower step is 4 ({testproc.LAW_DB:.2f} dB), within "
      f"{testproc.LAW_TOL_DB['out']:.2f} dB on the output tap and {testproc.LAW_TOL_DB['in']:.2f} dB on the "
      "input tap. The procedure returns no gain, but an error with its reason, on a negative step, a step "
      "under its floor "
      f"({g(testproc.FLOOR_V['up'] * 1e6)} uV at the upper level, {g(testproc.FLOOR_V['lo'] * 1e6)} uV at the "
      f"lower), a step over {g(testproc.STEP_MAX_V * 1e3)} mV, a law outside its tolerance, or a drift of the "
      f"off reading over {g(testproc.DRIFT_MAX * 100)} % of the upper step.")
    w("7. Gain = 10 log10(output tap's upper step / input tap's upper step): the power ratio of rfout to "
      "rfin, S21 - 20 log|1 + S11|.")
    w("")
    w("The meter must read differences: vdet - vdetref, and each level against its own off reading. "
      f"Over the sign-off run's fixed-seed mismatch samples of taps and detector ({len(offsets) // 2} samples, "
      f"the four corners) the detector's offset, the off reading, spans {min(offsets) * 1e3:.1f} to "
      f"{max(offsets) * 1e3:.1f} mV, while the steps span {min(steps[lo_key]):.0f} uV "
      f"({STEP_NAME[lo_key]}) to {max(steps[hi_key]):.0f} uV ({STEP_NAME[hi_key]}) "
      f"({R}, testmode bench, extracted; nominal and sampled runs). "
      f"So the meter reads vdet - vdetref with about 1 uV of resolution across the offsets' span: 1 uV on "
      f"the smallest step is {10 * math.log10(1 + 1 / min(min(v) for v in steps.values())):.2f} dB.")
    w("")
    L += md_table(["corner", "input tap steps, lower / upper (uV)", "output tap steps, lower / upper (uV)",
                   "law, input / output tap (dB)", "test-mode gain (dB)", "against S21 (dB)"],
                  [(c, f"{g(F['step_in_lo_uv', c])} / {g(F['step_in_up_uv', c])}",
                    f"{g(F['step_out_lo_uv', c])} / {g(F['step_out_up_uv', c])}",
                    f"{F['law_in_db', c]:.3f} / {F['law_out_db', c]:.3f}", g(F["testmode_gain_db", c]),
                    g(F["gain_error_db", c], 3)) for c in corners])
    w("")
    w(f"(testmode bench, nominal devices, {R}; extracted.)")
    w("")

    # ESD and pad ring
    worst_c = min(pads, key=pads.get)
    w("## ESD and the pad ring")
    w("")
    w("The macro has no ESD protection: its RF pads are plain TopMetal2 plates modelled as a capacitance with "
      "their own substrate network. Protection belongs to the pad ring, whose capacitance on rfin detunes "
      "the input match.")
    w("")
    w(f"Up to {pads[worst_c] * 1e15:.0f} fF of pad-ring capacitance on rfin keeps S11 at or under "
      f"{S11_PAD_LIMIT_DB:g} dB across 2.40 to 2.48 GHz at every corner ({worst_c} sets it). Method: each "
      "corner's Touchstone file from the sparam bench "
      f"({sparam_label}; extracted) with a shunt capacitance at port 1, cascaded ahead of the macro in "
      "scikit-rf (50 Ohm ports), swept from 0 in 1 fF steps to the first value at which the band's highest "
      "|S11| exceeds -8 dB, then bisected to 0.1 fF; the band is every frequency of the file within 2.40 to "
      "2.48 GHz (10 MHz apart). The capacitance adds to the macro's own rfin pad, which the files include. "
      "This bound is the S11 row's alone: the test mode reads S21 - 20 log|1 + S11|, and the architecture's "
      f"test-mode budget holds |S11| under {TESTMODE_S11:g} at 2.44 GHz (design review R1), which "
      f"{min(pads_tm.values()) * 1e15:.0f} fF already spends at {min(pads_tm, key=pads_tm.get)} "
      "(the same method at 2.44 GHz alone).")
    w("")
    L += md_table(["corner", "highest S11 in band without it (dB)", "largest shunt C at rfin (fF)",
                   f"largest for abs(S11) under {TESTMODE_S11:g} at 2.44 GHz (fF)"],
                  [(c, g(F["s11_band_db", c]), f"{pads[c] * 1e15:.1f}", f"{pads_tm[c] * 1e15:.1f}")
                   for c in corners])
    w("")

    # layout
    w("## Layout and area")
    w("")
    w(f"![the drawn core]({link(layout)})")
    w("")
    w(f"The drawn core, dawlet_core (layout; `make layout-png` of {layout_date(layout)}, from the GDS that "
      "layout/core.py draws). The spirals and pads sit outside it.")
    w("")
    w(f"Core area: {core['area_um2']:,.0f} um² ({core['area_um2'] / 1e6:.4f} mm²), reported only, no limit "
      f"({core['label']}, verdict SIGNOFF {core['verdict']}; DRC: {core['drc'][0]}, {core['drc'][1]}; LVS: "
      f"{core['lvs'][0]}, {core['lvs'][1]}).")
    w("")

    # what was not run (the section stands only when something was left out)
    missing = ([] if model is not None else ["- Everything from the model: not run."]) + \
              ([] if char is not None else ["- The transistor-level compression record: not run."])
    if missing:
        w("## Not measured")
        w("")
        for line in missing:
            w(line)
        w("")
    made = {"sparam", "nf"} | ({"detector"} if model is not None else set()) | \
        ({"compression"} if model is not None or char is not None else set())
    return "\n".join(L) + "\n", {k: p for k, p in plots.items() if k in made}, \
        [p for k, p in plots.items() if k not in made]


def read_geometry(path):
    need_file(path, "each spiral's geometry")
    with open(path, "rb") as fh:
        table = tomllib.load(fh)
    spirals = table.get("spiral", {})
    for s in ("lg", "ls", "ld"):
        if s not in spirals:
            raise Fail(f"{rel(path)}: no [spiral.{s}]")
        for k in ("n", "d", "w", "s", "lead_a", "lead_b"):
            if k not in spirals[s]:
                raise Fail(f"{rel(path)}: [spiral.{s}] has no {k}")
    return {s: spirals[s] for s in ("lg", "ls", "ld")}


def geometry_pad(path):
    with open(path, "rb") as fh:
        side = tomllib.load(fh).get("pad", {}).get("rf", {}).get("side")
    if side is None:
        raise Fail(f"{rel(path)}: [pad.rf] has no side")
    return side


def layout_date(path):
    """The date of the last commit of the picture, or its file's date when it is not committed."""
    try:
        out = subprocess.run(["git", "log", "-1", "--format=%cs", "--", rel(path)], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        out = ""
    return out or date_of(path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default="build/signoff/dawlet")
    ap.add_argument("--core-run", default="build/signoff/dawlet_core")
    ap.add_argument("--config", default="signoff/dawlet.toml")
    ap.add_argument("--geometry", default="tools/geometry.toml")
    ap.add_argument("--char", default="build/char")
    ap.add_argument("--model", default=None, help="default: RUN/spec/model")
    ap.add_argument("--nf-curves", default=None,
                    help="a folder pattern with {corner}; default RUN/spec/noise/{corner}")
    ap.add_argument("--not-run", action="append", default=[], choices=NOT_RUN_PARTS,
                    help="write this part as not run (its input must be absent)")
    ap.add_argument("--layout-png", default="doc/layout.png")
    ap.add_argument("--out", default="doc/datasheet.md")
    ap.add_argument("--plots", default="doc")
    a = ap.parse_args(argv)
    try:
        text, plots, stale = build(a)
    except Fail as e:
        print(f"datasheet.py: error: {e}", file=sys.stderr)
        return 1
    for path in stale:   # a part not run leaves no picture from an earlier run behind
        if os.path.isfile(path):
            os.remove(path)
    with open(a.out, "w") as fh:
        fh.write(text)
    print(f"datasheet.py: wrote {rel(a.out)} and {', '.join(rel(p) for p in plots.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
