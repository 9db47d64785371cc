#!/usr/bin/env python3
"""Write Dawlet's datasheet, doc/datasheet.md, and its plots from the last runs.

Reads the last `signoff run signoff/dawlet.toml` (build/signoff/dawlet), the drawn core's run
(build/signoff/dawlet_core), the compression record (build/char), tools/geometry.toml, the testmode bench
and its meter, and doc/layout.png. A missing or unreadable input is an error that names it, and then
nothing is written.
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
TESTMODE_S11 = 0.07     # test-mode budget, |S11| at 2.44 GHz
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

class Run:
    """One run behind the datasheet's figures: a short name for the captions, its command, date and verdict."""

    def __init__(self, name, command, date, verdict):
        self.name, self.command, self.date, self.verdict = name, command, date, verdict


class Runs:
    """Every run the datasheet reads, in order of first use."""

    def __init__(self, config):
        self.config = config
        self.main = os.path.splitext(os.path.basename(config))[0]
        self.seen = {}

    def add(self, run):
        return self.seen.setdefault((run.command, run.date), run)

    def signoff_run(self, report):
        """The whole sign-off run whose report.json is `report`."""
        run = self.of(report)
        if not run.verdict.startswith("SIGNOFF"):
            raise Fail(f"{rel(report)} is not in a signoff output folder (no .signoff marker above it)")
        return run

    def of(self, path):
        """The run that made `path`: the signoff output folder above it (its `.signoff` marker), or the
        folder itself for files that signoff did not write."""
        here = os.path.abspath(path if os.path.isdir(path) else os.path.dirname(path))
        top = here
        while not os.path.isfile(os.path.join(top, ".signoff")):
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
            if not rep.get("verdict"):
                raise Fail(f"{rel(report)} holds no verdict")
            command = "signoff run --release" if rep.get("release") else "signoff run"
            return self.add(Run("sign-off run" if name == self.main else f"{name} sign-off run",
                                f"{command} signoff/{name}.toml", date_of(report), f"SIGNOFF {rep['verdict']}"))
        if top is not None:
            parts = os.path.relpath(here, top).split(os.sep)
            if len(parts) < 3 or parts[0] != "spec":
                raise Fail(f"{rel(here)}: not a bench's folder (spec/BENCH/CORNER) of the signoff sim in "
                           f"{rel(top)}")
            bench, corner = parts[1], parts[2]
            return self.add(Run(f"{bench} run at {corner}",
                                f"signoff sim {self.config} {bench} --corner {corner} --out {rel(top)}",
                                date_of(os.path.join(top, ".signoff")), "not a sign-off"))
        if here == os.path.join(ROOT, "build", "char"):
            return self.add(Run("compression record", "make compression", date_of(path),
                                "a record, judged by no row"))
        return self.add(Run(f"files in {rel(here)}", f"unknown: neither signoff nor make wrote {rel(here)}",
                            date_of(path), "none"))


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
        self.run = runs.signoff_run(self.report_path)
        self.corner_info, self.specs = read_config(config)
        self.corners = list(self.corner_info)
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
    """Corners (name -> entry) and [[spec]] rows of the configuration and its included locked limits, in
    order, each row marked locked (from the included file) or the project's own."""
    need_file(config, "the sign-off configuration")
    with open(config, "rb") as fh:
        top = tomllib.load(fh)
    inc = top.get("include")
    if not inc:
        raise Fail(f"{config} includes no locked limits file")
    need_file(os.path.join(ROOT, inc), f"the locked limits, included by {config}")
    with open(os.path.join(ROOT, inc), "rb") as fh:
        locked = tomllib.load(fh)
    corners = {c["name"]: c for c in locked.get("corner", [])}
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
    area = data.get("figures", {}).get("dawlet_core.area_um2")
    if area is None:
        raise Fail(f"{rel(report)}: no figure dawlet_core.area_um2 (the core's area)")
    checks = data.get("checks", {})
    out = {"run": runs.signoff_run(report), "area_um2": finite(area, rel(report))}
    for check in ("drc", "lvs"):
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
        out[corner] = {"fit": fit, "detector": det, "compression": comp, "run": runs.of(path)}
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
    return {"rows": rows, "p1db": p1db, "run": runs.of(os.path.join(folder, "compression.csv"))}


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


def plot_sparam(nets, corners, path, s21_min, s11_max):
    import numpy as np
    plt = plot_setup()
    fig, (a21, a11) = plt.subplots(1, 2, figsize=(7.0, 2.8))
    for corner in corners:
        net = nets[corner]
        sel = (net.f >= 1e9) & (net.f <= 4e9)
        f = net.f[sel] / 1e9
        a21.plot(f, 20 * np.log10(np.abs(net.s[sel, 1, 0])), color=CORNER_STYLE.get(corner), label=corner)
        a11.plot(f, 20 * np.log10(np.abs(net.s[sel, 0, 0])), color=CORNER_STYLE.get(corner), label=corner)
    for ax, lim, name in ((a21, s21_min, "S21 (dB)"), (a11, s11_max, "S11 (dB)")):
        ax.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
        ax.axhline(lim, color="0.4", ls="--", lw=0.8)
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(name)
        ax.set_xlim(1, 4)
    a21.legend(loc="lower center", fontsize=7)
    save(fig, path)


def plot_nf(curves, corners, path, nf_max):
    plt = plot_setup()
    fig, ax = plt.subplots(figsize=(4.2, 2.8))
    for corner in corners:
        f, nf = curves[corner]
        ax.plot(f / 1e9, nf, marker="o", ms=3, color=CORNER_STYLE.get(corner), label=corner)
    ax.axhline(nf_max, color="0.4", ls="--", lw=0.8)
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

SUMMARY_HEAD = ["parameter", "row", "unit", "limit", "typical", "worst", "worst at", "status", "source"]
PASSIVES = {"wcs": "worst-case passives", "bcs": "best-case passives"}
TESTMODE_STEPS = ("step_in_lo_uv", "step_in_up_uv", "step_out_lo_uv", "step_out_up_uv")


def md_table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return out


def corner_span(values, unit=""):
    """'a (corner) to b unit (corner)' over {corner: value}, lowest first."""
    lo = min(values, key=values.get)
    hi = max(values, key=values.get)
    return f"{g(values[lo])} ({lo}) to {g(values[hi])}{unit} ({hi})"


def limit_of(specs, name, bound):
    for spec in specs:
        if spec["name"] == name and bound in spec:
            return spec[bound]
    raise Fail(f"the configuration has no row {name} with a {bound} limit")


def summary_row(spec, table, values, table_path):
    """A row as the summary prints it: its cells in the order of SUMMARY_HEAD."""
    t = table.get(spec["about"].strip())
    if t is None:
        raise Fail(f"row {spec['name']} is not in {rel(table_path)}")
    worst, where = (t["Worst"], t["Where"]) if t["Worst"] else ("not run", "-")
    return (spec["about"].strip(), spec["name"], t["Unit"] or "-", t["Limit"], typical(spec, values), worst,
            where, t["Status"], source_of(spec, values))


def summary_table(specs, table, values, table_path, locked=True):
    """The locked rows (or the project's own) as a table."""
    return md_table(SUMMARY_HEAD, [summary_row(s, table, values, table_path) for s in specs
                                   if s["locked"] == locked])


def corner_text(name, corner):
    passives = PASSIVES.get(corner.get("res"), "typical passives")
    return f"{name} ({corner['process']}, {g(corner['vdd'])} V, {g(corner['temp'])} C, {passives})"


def join_words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def build(a):
    runs = Runs(a.config)
    run = SignoffRun(a.run, a.config, runs)
    corners, specs = run.corners, run.specs
    core = read_core(a.core_run, runs)
    geometry = read_geometry(a.geometry)
    cond = read_test_condition(os.path.join(ROOT, "benches", "testmode.sp"),
                               os.path.join(ROOT, "benches", "meter.inc"))
    layout = need_file(a.layout_png, "the layout's picture; `make layout-png` makes it")
    s21_min = limit_of(specs, "s21", "min")
    s11_max = limit_of(specs, "s11", "max")
    nf_max = limit_of(specs, "nf", "max")

    import numpy as np
    nets = {c: load_s2p(os.path.join(run.bench("sparam", c), "dawlet.s2p")) for c in corners}
    for c in corners:   # the file is the one the rows judged
        k = int(np.argmin(np.abs(nets[c].f - F0)))
        s21 = 20 * np.log10(abs(nets[c].s[k, 1, 0]))
        printed = run.fig("sparam", c, "s21_db")
        if abs(s21 - printed) > 0.01:
            raise Fail(f"sparam at {c}: the Touchstone file's S21 at 2.44 GHz is {s21:.4f} dB, the bench "
                       f"printed {printed} dB")
    sparam_run = runs.of(os.path.join(run.bench("sparam", TYPICAL), "dawlet.s2p"))

    nf_pattern = a.nf_curves or os.path.join(a.run, "spec", "noise", "{corner}")
    curves, nf_runs = {}, []
    for c in corners:
        folder = need_dir(nf_pattern.format(corner=c), f"the noise bench's folder at {c}")
        curves[c] = read_nf_curve(folder)
        made_by = runs.of(folder)
        if made_by not in nf_runs:
            nf_runs.append(made_by)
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
    picture = runs.add(Run("layout picture", "make layout-png", layout_date(layout), "a picture, judged by no row"))

    # every figure the text states, read before anything is written
    F = {}
    for c in corners:
        F["turn_on_ns", c] = run.fig("function", c, "turn_on_ns")
        for k in ("tm_open_isup_ma", "pd_max_ua"):
            F[k, c] = run.fig("pins", c, k)
        F["iref_headroom_v", c] = run.fig("bias", c, "iref_headroom_v")
        for k in ("s21_db", "s11_db", "s21_band_db", "s11_band_db", "s22_band_db", "mu_min"):
            F[k, c] = run.fig("sparam", c, k)
        for k in TESTMODE_STEPS + ("law_in_db", "law_out_db", "gain_error_db", "testmode_gain_db", "tau_ns",
                                   "settle_taus", "isup_tm_in_ma", "isup_tm_out_ma", "noise_step1_uv",
                                   "noise_off_uv", "gain_rms_db"):
            F[k, c] = run.fig("testmode", c, k)
        for s in geometry:
            for k in ("l_f0_nh", "l_nh", "q", "srf_ghz"):
                F[f"{s}_{k}", c] = run.fig("inductors", c, f"{s}_{k}")
    for k in ("power_mw", "supply_ma", "iref_ua"):
        F[k] = run.fig("power", TYPICAL, k)
    offsets, sample_steps, sample_corners = [], [], set()
    for d in run.samples("testmode"):
        r = read_readings(os.path.join(d, "testmode_readings.txt"))
        offsets += [r["in_off"], r["out_off"]]
        figs = read_figures(d, "a mismatch sample of the testmode bench")
        sample_steps += [figure(figs, k, d) for k in TESTMODE_STEPS]
        sample_corners.add(os.path.basename(d).rsplit("_sample_", 1)[0])
    pads = {c: largest_pad_c(nets[c], 10 ** (s11_max / 20)) for c in corners}
    pads_tm = {c: largest_pad_c(nets[c], TESTMODE_S11, F0) for c in corners}
    band_f = nets[TYPICAL].f[in_band(nets[TYPICAL].f)]
    band_step = float(np.median(np.diff(band_f)))

    # plots
    os.makedirs(a.plots, exist_ok=True)
    plots = {name: os.path.join(a.plots, f"{name}.png") for name in ("sparam", "nf", "detector", "compression")}
    plot_sparam(nets, corners, plots["sparam"], s21_min, s11_max)
    plot_nf(curves, corners, plots["nf"], nf_max)
    if model is not None:
        plot_detector(model, plots["detector"])
    if model is not None or char is not None:
        plot_compression(model, char, plots["compression"])

    out_dir = os.path.dirname(os.path.abspath(a.out))

    def link(path):
        return os.path.relpath(os.path.abspath(path), out_dir)

    info = run.corner_info
    vdds = [info[c]["vdd"] for c in corners]
    temps = [info[c]["temp"] for c in corners]
    supply = f"{g(min(vdds))} to {g(max(vdds))} V ({g(info[TYPICAL]['vdd'])} V nominal)"
    R = run.run.name
    L = []
    w = L.append

    # DESIGN
    w("# Dawlet datasheet")
    w("")
    w("Dawlet is a 2.4 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive path of a low-power "
      "radio. An inductively degenerated cascode stage sets its gain and noise figure, and a current-mirror "
      "bias fed by a 100 uA reference current from the bench sets the stage's current. A production test "
      "mode lets a tester read the gain as a DC voltage through a square-law detector. The macro runs from "
      f"{supply} and from {g(min(temps))} to {g(max(temps))} C.")
    w("")
    w("The drawn core contains every MOS, rppd resistor and cap_cmim capacitor, and we sign it off on its "
      "extracted netlist. The gate, source and load spirals (Lg, Ls and Ld) and the RF pads sit outside the "
      "core as lumped 2-pi models, which we generate from their geometry and the kit's layer stack. The core "
      "has five blocks.")
    w("")
    w("- lna_stage is the amplifier. M1 is the common-source device with Ls in its source and Lg in its gate, "
      "and M2 is its cascode. An rppd across Ld sets the drain load, so the gain does not follow Ld's Q, and a "
      "cap_cmim matches the output to 50 Ohm.")
    w("- lna_bias sets M1's current by comparison. A copy of iref in a scaled copy of M2 sets a reference "
      "voltage, and a loop amplifier drives the gate of a 1:30 replica of M1 and M2 until the replica's drain "
      "sits at that voltage. The replica's gate, filtered, is the mirror node that biases M1's gate through an "
      "rppd.")
    w("- lna_pdsw is the power-down switch. With en low it holds the mirror node, M1's gate, the iref pin and "
      "the cascode gates at vss.")
    w("- lna_inject is the test injection path. In test mode a transmission gate connects tin to a cap_cmim "
      "coupler on rfin.")
    w("- lna_detector is a source-follower square-law detector with an RC filter. It reads rfin or rfout "
      "through two matched cap_cmim taps chosen by the pin tap, and a matched follower with no RF drives "
      "vdetref.")
    w("")
    w("Every current derives from iref, so no block needs a start-up circuit. The few gates that decode en, "
      "tm and tap are transistors inside the blocks that use them, so there is no logic block.")
    w("")

    # SUMMARY
    table_path = os.path.join(a.run, "spec", "table.md")
    tt_only = [s["name"] for s in specs if s["locked"] and s.get("corners") == [TYPICAL]]
    sources = ["- \"extracted\" is the drawn core's extracted netlist (capacitance only, the project's "
               "reduced extraction) with the spirals and pads as 2-pi models.",
               "- \"schematic\" is the five blocks as transistors without estimated wire loads, with the "
               "spirals and pads as models.",
               "- \"spiral models\" is the inductors bench, which holds the 2-pi models alone.",
               "- \"model\" is the Verilog-A model, with its parameters fitted from block runs on the netlist "
               "named beside it."]
    if any("extracted (full)" in source_of(s, run.values) for s in specs):
        sources.insert(1, "- \"extracted (full)\" is signoff's own extraction of the drawn core, with the same "
                          "models.")
    w("## Summary")
    w("")
    L.extend(summary_table(specs, run.table, run.values, table_path))
    w("")
    w(f"Every figure comes from the {R} (`{run.run.command}` of {run.run.date}, {run.run.verdict}) unless "
      f"its caption names another run. Typical is the figure at {TYPICAL}. Worst is signoff's worst figure "
      "over the corners, with the corner where it fell and, where the row has them, the mismatch sample or "
      f"package case. The rows judged at {TYPICAL} alone ({join_words(tt_only)}) give their {TYPICAL} "
      "figure as both typical and worst. A stretch row is reported and gates nothing.")
    w("")
    w("The corners are " + join_words(corner_text(c, info[c]) for c in corners) + ". The top metals' sheet "
      "resistance follows the passives. The sources are as follows.")
    w("")
    L.extend(sources)
    w("")
    w("### The project's own rows")
    w("")
    w(f"We hold the macro to these rows in the same run. They cover the pins, the bias, the spirals, the "
      "package and the test mode's parts.")
    w("")
    L.extend(summary_table(specs, run.table, run.values, table_path, locked=False))
    w("")

    # PINS AND MODES
    w("## Pins and modes")
    w("")
    L.extend(md_table(["pin", "type", "function"], [
        ("rfin", "RF input", "amplifier input, 50 Ohm"),
        ("rfout", "RF output", "amplifier output, 50 Ohm"),
        ("tin", "RF input", "test tone in test mode, 50 Ohm"),
        ("vdet", "analog output", "detector output, read against vdetref"),
        ("vdetref", "analog output", "detector reference, a matched follower with no RF"),
        ("en", "CMOS input", "high enables the macro, floating is power-down"),
        ("tm", "CMOS input", "high selects test mode, floating is amplifier mode"),
        ("tap", "CMOS input", "low reads the input tap and high the output tap, floating is the input tap"),
        ("iref", "current input", "bias reference, 100 uA from the bench"),
        ("vdd", "supply", supply),
        ("vss", "ground", "core ground"),
        ("vssls", "ground", "ground of Ls, with its own pad and bond wire, joined to vss off the macro"),
    ]))
    w("")
    w("The mode pins are static, and a weak pull inside the macro gives each a state when it floats. The "
      "supply current from vdd in each mode is below.")
    w("")
    modes = [("1", "0", "x", "amplifier", "tm_open_isup_ma", "mA"),
             ("1", "1", "0", "test mode, input tap", "isup_tm_in_ma", "mA"),
             ("1", "1", "1", "test mode, output tap", "isup_tm_out_ma", "mA"),
             ("0", "x", "x", "power-down", "pd_max_ua", "uA")]
    L.extend(md_table(["en", "tm", "tap", "mode"] + corners + ["unit"],
                      [(en, tm, tap, mode) + tuple(g(F[k, c]) for c in corners) + (unit,)
                       for en, tm, tap, mode, k, unit in modes]))
    w("")
    w("The amplifier-mode current is the pins bench's, with tm left floating. With tm driven low the power "
      f"bench reads {g(F['supply_ma'])} mA at {TYPICAL}, or {g(F['power_mw'])} mW with iref's "
      f"{g(F['iref_ua'])} uA (the power row). The test-mode currents are the testmode bench's, over each tap's "
      "off reading. The power-down current is the largest over the four states of tm and tap. It excludes the "
      "bench's reference current, which lna_pdsw sinks to vss.")
    w("")
    ton = {c: F["turn_on_ns", c] for c in corners}
    headroom = {c: F["iref_headroom_v", c] for c in corners}
    w(f"The function bench finds the supply current within 1 % of its final value {corner_span(ton, ' ns')} "
      f"after en rises. The bias bench puts the iref pin {corner_span(headroom, ' V')} below vdd at 100 uA, so "
      "a reference source on the same supply has room.")
    w("")

    # S-PARAMETERS
    w("## S-parameters")
    w("")
    w(f"![S21 and S11 against frequency at each corner]({link(plots['sparam'])})")
    w("")
    w(f"S21 and S11 from 1 to 4 GHz at each corner, with the band shaded and the limits dashed (sparam bench, "
      f"{sparam_run.name}, extracted).")
    w("")
    L.extend(md_table(["corner", "S21 at 2.44 GHz (dB)", "lowest S21 in band (dB)", "S11 at 2.44 GHz (dB)",
                       "highest S11 in band (dB)", "highest S22 in band (dB)", "lowest mu, 0.1 to 10 GHz"],
                      [(c, g(F["s21_db", c]), g(F["s21_band_db", c]), g(F["s11_db", c]), g(F["s11_band_db", c]),
                        g(F["s22_band_db", c]), g(F["mu_min", c])) for c in corners]))
    w("")

    # NOISE FIGURE
    nf_high = {c: float(curves[c][1].max()) for c in corners}
    w("## Noise figure")
    w("")
    w(f"![NF against frequency at each corner]({link(plots['nf'])})")
    w("")
    w(f"Noise figure across the band at each corner from .noise with a 290 K source, with the limit dashed "
      f"(noise bench, {join_words(r.name for r in nf_runs)}, extracted). The highest point at each corner is "
      f"the nf row's figure, from {corner_span(nf_high, ' dB')}.")
    w("")

    # COMPRESSION
    w("## Compression")
    w("")
    if model is not None or char is not None:
        w(f"![gain against input power]({link(plots['compression'])})")
        w("")
        text = "Gain against available input power."
        if model is not None:
            text += (f" Lines are the model at each corner (model) and circles the model bench's transistors at "
                     f"{TYPICAL} (extracted), both from the {model[TYPICAL]['run'].name}.")
        if char is not None:
            text += (f" Crosses are the transistor-level record at {TYPICAL} (schematic) from the "
                     f"{char['run'].name}.")
        w(text)
        w("")
    if model is not None:
        p1db = {c: m["fit"]["p1db_in_dbm"] for c, m in model.items()}
        w(f"The model puts the input 1 dB compression point at {corner_span(p1db, ' dBm')}. Its tanh is set "
          "so that its 1 dB point matches the transistors' amplitude sweep at the same corner. Its S21 comes "
          "from block runs, and the model row compares it with the whole macro's.")
        w("")
        L.extend(md_table(["corner", "input P1dB, model (dBm)", "S21 at 2.44 GHz, transistors (dB)",
                           "S21 at 2.44 GHz, model (dB)", "difference (dB)"],
                          [(c, g(m["fit"]["p1db_in_dbm"]), g(m["fit"]["s21_transistor_db"]),
                            g(m["fit"]["s21_model_db"]), g(m["fit"]["s21_error_db"], 3)) for c, m in model.items()]))
        w("")
    else:
        w("The model bench has not run, so this datasheet gives no P1dB from the model, and the stretch row "
          "p1db waits for it.")
        w("")
    if char is not None:
        w(f"The transistor-level record at {TYPICAL} on the schematic puts the input P1dB at {g(char['p1db'])} "
          f"dBm ({char['run'].name}).")
    else:
        w("The transistor-level compression record (`make compression`) has not run.")
    w("")

    # DETECTOR LAW
    w("## Detector law")
    w("")
    if model is not None:
        w(f"![the detector's law at tt]({link(plots['detector'])})")
        w("")
        w("The detector's step (vdet - vdetref) against the peak amplitude at the tapped node for each tap at "
          f"{TYPICAL}. Circles are the model bench's transistors (extracted) and lines the model's law "
          f"(model), from the {model[TYPICAL]['run'].name}.")
        w("")
        w("The step follows k v^2 for a peak amplitude v at the tap. The model bench fits k for each tap and "
          "the filter's time constant at each corner, with the tester's meter as the load. It reads the time "
          "constant from its own last step at the output tap, not at the tester's levels, so the figure differs "
          "a little from the testmode bench's in the production test.")
        w("")
        L.extend(md_table(["corner", "k, input tap (V/V^2)", "k, output tap (V/V^2)", "time constant (ns)"],
                          [(c, g(m["fit"]["k_in"]), g(m["fit"]["k_out"]), g(m["fit"]["tau_ns"], 3))
                           for c, m in model.items()]))
    else:
        w("The model bench has not run, so the law is not recorded here.")
    w("")

    # SPIRALS
    w("## Spiral inductors")
    w("")
    w("Each spiral is a square spiral in TopMetal2 with a TopMetal1 underpass from its inner end, and its "
      "leads run in TopMetal2 towards the core. tools/spiral.py writes each 2-pi model from this geometry "
      f"and the kit's layer stack. The RF pads are TopMetal2 plates of {g(geometry_pad(a.geometry))} um a side.")
    w("")
    geo_rows = []
    for s, gg in geometry.items():
        lead_a, lead_b = (f"{g(gg[k][0])} x {g(gg[k][1])}" for k in ("lead_a", "lead_b"))
        geo_rows.append((s.capitalize(), g(gg["n"]), g(gg["d"]), g(gg["w"]), g(gg["s"]), lead_a, lead_b))
    L.extend(md_table(["spiral", "turns", "outer diameter (um)", "width (um)", "spacing (um)",
                       "lead a, length x width (um)", "lead b, length x width (um)"], geo_rows))
    w("")
    w("We read L as Im(-1/Y12)/omega, at 2.44 GHz and averaged over 0.5 to 1 GHz. Q is -Im(Y11)/Re(Y11) at "
      "2.44 GHz with port 2 shorted, and so is the self-resonance. The corner acts through the top metals' "
      f"sheet resistance and the temperature (inductors bench, {R}, spiral models).")
    w("")
    L.extend(md_table(["spiral", "corner", "L at 2.44 GHz (nH)", "L, 0.5 to 1 GHz (nH)", "Q at 2.44 GHz",
                       "self-resonance (GHz)"],
                      [(s.capitalize(), c, g(F[f"{s}_l_f0_nh", c]), g(F[f"{s}_l_nh", c]), g(F[f"{s}_q", c], 3),
                        g(F[f"{s}_srf_ghz", c], 3)) for s in geometry for c in corners]))
    w("")

    # PRODUCTION TEST
    f0 = cond["f0"]
    cycle_ns = 1 / f0 * 1e9
    p_lo = 10 * math.log10(cond["ainj"] ** 2 / (8 * cond["rsrc"]) / 1e-3)
    p_up = 10 * math.log10((2 * cond["ainj"]) ** 2 / (8 * cond["rsrc"]) / 1e-3)
    level_cycles = testproc.SETTLE + testproc.WINDOW
    tap_us = (testproc.LEAD + testproc.WINDOW + 3 * testproc.REPEATS * level_cycles) * cycle_ns / 1e3
    steps = {k: [F[k, c] for c in corners] + sample_steps[i::len(TESTMODE_STEPS)]
             for i, k in enumerate(TESTMODE_STEPS)}
    lo_key = min(steps, key=lambda k: min(steps[k]))
    hi_key = max(steps, key=lambda k: max(steps[k]))
    smallest = min(min(v) for v in steps.values())
    tau = {c: F["tau_ns", c] for c in corners}
    settle = {c: F["settle_taus", c] for c in corners}
    step1 = {c: F["noise_step1_uv", c] for c in corners}
    off1 = {c: F["noise_off_uv", c] for c in corners}
    gain_rms = {c: F["gain_rms_db", c] for c in corners}
    w("## Production test procedure")
    w("")
    w("The tester reads the amplifier's gain as a DC voltage. The procedure below is the one tools/testproc.py "
      "implements.")
    w("")
    w(f"1. Terminate rfin and rfout in 50 Ohm, and load vdet and vdetref each with the meter, "
      f"{g(cond['meter_r'] / 1e6)} MOhm in parallel with {g(cond['meter_c'] * 1e12)} pF. With this load the "
      f"detector's filter has a time constant of {corner_span(tau, ' ns')}.")
    w("2. Set en and tm high. Set tap low to read the input tap (rfin) or high to read the output tap (rfout).")
    w(f"3. For each tap, read the off level with tin's source off. Then drive tin through {g(cond['rsrc'])} Ohm "
      f"with a {g(f0 / 1e9)} GHz tone at the lower level, {g(cond['ainj'])} V peak EMF ({p_lo:.1f} dBm "
      f"available), then at the upper level, {g(2 * cond['ainj'])} V peak ({p_up:.1f} dBm available), and turn "
      f"the source off again. Repeat the three levels {testproc.REPEATS} times in a row. Each interval lasts "
      f"{g(level_cycles)} RF cycles ({g(level_cycles * cycle_ns, 3)} ns), and a tap takes {tap_us:.0f} us.")
    w(f"4. Read vdet - vdetref as its average over the last {g(testproc.WINDOW)} RF cycles "
      f"({g(testproc.WINDOW * cycle_ns, 3)} ns) of each interval. The window opens {g(testproc.SETTLE)} cycles "
      f"({g(testproc.SETTLE * cycle_ns, 3)} ns) after the level starts, which is {corner_span(settle)} time "
      "constants of the filter. Average the readings of each kind over the repeats: the lower level's, the "
      "upper level's, the first repeats' off windows (off) and the last repeats' (off again).")
    w("5. Take each level's step as its reading less the tap's off reading. The off reading is interpolated "
      "linearly between off and off again, a third of the way for the lower level and two thirds for the "
      "upper.")
    w(f"6. Check each tap's square law. The upper step must be 4 times the lower ({testproc.LAW_DB:.2f} dB) "
      f"within {testproc.LAW_TOL_DB['out']:.2f} dB on the output tap and {testproc.LAW_TOL_DB['in']:.2f} dB "
      "on the input tap, each widened by the reading's noise (below).")
    w("7. The gain is 10 log10 of the output tap's upper step over the input tap's upper step. Each tap reads "
      "the square of its node's amplitude, so this is S21 - 20 log10|1 + S11| in dB.")
    w("")
    w("The procedure returns an error with its reason instead of a gain when a step is negative, when it is "
      f"below its floor ({g(testproc.FLOOR_V['up'] * 1e6)} uV at the upper level and "
      f"{g(testproc.FLOOR_V['lo'] * 1e6)} uV at the lower) or above {g(testproc.STEP_MAX_V * 1e3)} mV, when a "
      "law is outside its tolerance, and when off again differs from off, the off reading's mean change a "
      f"repeat, by more than {g(testproc.DRIFT_MAX * 100)} % of the upper step and the noise's allowance.")
    w("")
    w("The detector's own noise is in every reading: ngspice's devices are silent in a transient, so the "
      "testmode bench reads its steps noiselessly over 40 cycles once (a settled level reads the same over the "
      "tester's windows and repeats), and its .noise densities of vdet - vdetref are weighted by the reading "
      f"above (testproc --noise). One repeat's step carries {corner_span(step1, ' uV')} rms, and the off "
      f"reading's change over the whole reading {corner_span(off1, ' uV')}; the procedure states "
      f"{g(testproc.NOISE_STEP_V['single'] * 1e6)} and {g(testproc.NOISE_OFF_V['single'] * 1e6)} uV, and "
      f"widens the laws and the drift bound by {testproc.ALLOWANCE} times that noise for the repeats read. "
      f"Over {testproc.REPEATS} repeats the gain's rms error from noise is {corner_span(gain_rms, ' dB')} "
      f"(testmode bench, {R}, extracted).")
    w("")
    w(f"The meter must read differences. Over the {len(offsets) // 2} fixed-seed mismatch samples of taps and "
      f"detector at {len(sample_corners)} corners, the detector's offset (the off reading) spans "
      f"{min(offsets) * 1e3:.1f} to {max(offsets) * 1e3:.1f} mV, while the steps span {min(steps[lo_key]):.0f} "
      f"uV ({STEP_NAME[lo_key]}) to {max(steps[hi_key]):.0f} uV ({STEP_NAME[hi_key]}). The meter therefore "
      "needs a resolution of about 1 uV over the offsets' span, and 1 uV on the smallest step is "
      f"{10 * math.log10(1 + 1 / smallest):.2f} dB.")
    w("")
    w(f"The steps, laws and gains with nominal devices (testmode bench, {R}, extracted) are below.")
    w("")
    L.extend(md_table(["corner", "input tap, lower / upper step (uV)", "output tap, lower / upper step (uV)",
                       "law, input / output tap (dB)", "test-mode gain (dB)", "against S21 (dB)"],
                      [(c, f"{g(F['step_in_lo_uv', c])} / {g(F['step_in_up_uv', c])}",
                        f"{g(F['step_out_lo_uv', c])} / {g(F['step_out_up_uv', c])}",
                        f"{F['law_in_db', c]:.3f} / {F['law_out_db', c]:.3f}", g(F["testmode_gain_db", c]),
                        g(F["gain_error_db", c], 3)) for c in corners]))
    w("")

    # ESD AND PAD RING
    worst_pad = min(pads, key=pads.get)
    worst_tm = min(pads_tm, key=pads_tm.get)
    w("## ESD and the pad ring")
    w("")
    w("The macro has no ESD protection. Its RF pads are plain TopMetal2 plates, modelled as a capacitance "
      "with their own substrate network, and protection belongs to the pad ring. The ring's capacitance on "
      "rfin detunes the input match.")
    w("")
    w(f"Up to {pads[worst_pad] * 1e15:.0f} fF on rfin keeps S11 at or under {g(s11_max)} dB across the band at "
      f"every corner, and {worst_pad} sets the bound. The test mode allows less. It reads "
      "S21 - 20 log10|1 + S11|, and the test-mode budget (Dawlet architecture, Budgets) holds |S11| under "
      f"{TESTMODE_S11:g} at 2.44 GHz, which {pads_tm[worst_tm] * 1e15:.0f} fF already spends at {worst_tm}.")
    w("")
    L.extend(md_table(["corner", "highest S11 in band, no added C (dB)",
                       f"largest C for S11 at or under {g(s11_max)} dB (fF)",
                       f"largest C for abs(S11) under {TESTMODE_S11:g} at 2.44 GHz (fF)"],
                      [(c, g(F["s11_band_db", c]), f"{pads[c] * 1e15:.1f}", f"{pads_tm[c] * 1e15:.1f}")
                       for c in corners]))
    w("")
    w(f"We add a shunt capacitance at port 1 of each corner's Touchstone file from the sparam bench ({R}, "
      "extracted) in scikit-rf, with 50 Ohm ports. It is swept from 0 in 1 fF steps until the highest |S11| "
      "passes the limit, and the last step is bisected to 0.1 fF. The band is every point of the file from "
      f"2.40 to 2.48 GHz, {g(band_step / 1e6)} MHz apart, or the point nearest 2.44 GHz for the test-mode "
      "column. The files include the macro's own rfin pad, so the capacitance found adds to it.")
    w("")

    # LAYOUT
    core_run = core["run"]
    w("## Layout and area")
    w("")
    w(f"![the drawn core]({link(layout)})")
    w("")
    w(f"The drawn core, dawlet_core, from the GDS that layout/core.py draws ({picture.name}). The spirals and "
      "pads sit outside it.")
    w("")
    w(f"The core's area is {core['area_um2']:,.0f} um² ({core['area_um2'] / 1e6:.4f} mm²), reported with no "
      f"limit ({core_run.name}). In that run DRC reports {core['drc'][0]} ({core['drc'][1]}) and LVS "
      f"{core['lvs'][0]} ({core['lvs'][1]}).")
    w("")

    # RUNS
    w("## Runs")
    w("")
    L.extend(md_table(["run", "command", "date", "verdict"],
                      [(r.name, f"`{r.command}`", r.date, r.verdict) for r in runs.seen.values()]))
    w("")
    if a.not_run:
        parts = {"model": "the model bench (P1dB from the model, the detector's law, the model's agreement)",
                 "compression": "the transistor-level compression record (`make compression`)"}
        w(f"Not run, so not in this datasheet: {join_words(parts[p] for p in a.not_run)}.")
        w("")
    w("The sign-off run's open items are listed in signoff/pending. This file is generated by "
      "tools/datasheet.py (`make datasheet`) from the runs above and is not edited by hand.")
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
