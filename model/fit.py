#!/usr/bin/env python3
"""Dawlet's model bench: fit model/dawlet.va from runs of the blocks, run the model, compare.

Run by the sign-off tool as the command bench `model` (signoff/dawlet.toml), once per corner, from the
project's root, with SIGNOFF_HEADER (the corner's models and parameters), SIGNOFF_NETLIST (the drawn
core, dawlet_core, as signed off: its reduced extraction) and SIGNOFF_DIR (the working folder). Every
deck below is written to that folder and run by ngspice there.

Block runs (the macro's S21 is never read for the fit):
  core       the drawn core alone at its seven RF ports (rfin, lg, src, drn, rfout, tin, vdd), in
             amplifier mode with the bench's supply and bias reference (benches/supply.inc): its Y
             matrix at f0 = 2.44 GHz, one port driven at a time, the others held at their DC levels.
             The core is one drawn cell, so the stage is read with its bias and with the test circuits
             attached and off, as it is built.
  passives   each spiral model (Lg, Ls, Ld) and the RF pad model alone: their Y matrices at f0.
  sweep      the stage's amplitude sweep: the core in its embedding (spirals, pads, 50 ohm at each
             port), a 2.44 GHz tone stepped from -30 dBm upwards; only the gain's fall from its first,
             small-signal level is taken (the compression law), never the gain itself.
  detector   the detector alone: the core in test mode with rfin and rfout held by sources (the tap
             nodes' swing known exactly), a tone stepped through 0, 15, 30 and 60 mV peak on each tap
             in turn; vdet - vdetref per level gives each tap's law k (V per V^2) and the filter's
             time constant.
Fit: the blocks' Y matrices joined as in the sparam bench (Lg rfin-lg, Ls src-vss, Ld vdd-drn, pads
on rfin, rfout and tin, tin's 50 ohm termination), reduced to the two RF ports: S11, S21, S22 at f0
give the model's port admittances and transfer (model/dawlet.va); isat puts the tanh's 1 dB point
at the sweep's; kin, kout, tau and vref are the detector run's.
Model runs: the model's S-parameters at f0, its compression in a stepped transient (p1db_in_dbm: the
available input power at 1 dB of compression), and its detector at the same levels.
Reference: the transistors' S21 at f0 (the whole macro, as in the sparam bench) for s21_error_db.

Prints (name = value): s21_error_db, p1db_in_dbm, and the fit's figures; writes fit.json,
detector.csv, compression.csv and model_card.inc (the fitted .model line) in SIGNOFF_DIR.
Exit status: 0 with every figure printed; 1 on any failed simulation, unread figure or failed fit,
with the reason on stderr.
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

F0 = 2.44e9
Z0 = 50.0
PORTS = ("rfin", "lg", "src", "drn", "rfout", "tin", "vdd")   # the core's RF ports, in this order
# Stepped tones: available power of the sweep (dBm; to +3 dBm, so that a detuned stage still reaches
# its 1 dB point), and peak levels at the tap nodes (V).
SWEEP_DBM = (-30, -16, -13, -11, -9, -7, -5, -3, -1, 1, 3)
MODEL_DBM = tuple(np.arange(-30.0, 3.01, 1.0))
DET_V = (0.0, 0.015, 0.030, 0.060)
# Cycles per level: a settling lead then a reading window, whole cycles of f0. The sweep's compression
# read the same within 0.01 dB with leads of 60, 150 and 500 cycles (tt, extracted core, hand runs of
# 2026-12-25), so 60: the gate's bias does shift under a large tone, with about 150 ns, but the
# compression record (benches/compression.sp) found it worth 0.04 dB of gain at -5 dBm in all. The detector's lead is 10 of its
# time constants (about 10 ns), as in the testmode bench.
SWEEP_NSET, SWEEP_NWIN = 60, 20
# The model's own sweep: an inductive port (b > 0) carries a DC share of each level's switch-on that
# decays with L over the port's resistance (about 7 ns at tt) and shifts the tanh's operating point; 200
# cycles (80 ns) lets it die out (40 cycles read the compression up to 0.3 dB deeper).
MODEL_NSET = 200
# The sweep's largest step, with Gear's method: 20 ps read a false expansion of 0.06 dB at -16 dBm and
# put the 1 dB point at -10.31 dBm, 10 ps at -10.88, 5 ps at -11.03 (tt, extracted core, hand runs of
# 2026-12-25); the compression record found 2.5 ps within 0.005 dB of 5 ps on the schematic.
SWEEP_STEP = "5p"
DET_NSET, DET_NWIN = 250, 40
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"singular matrix|no such vector|is not converging", re.IGNORECASE)


class Failed(Exception):
    """A simulation or a fit that did not give its figures."""


def need_env(name):
    value = os.environ.get(name, "")
    if not value:
        raise Failed(f"{name} is not set: run as the sign-off tool's model bench "
                     f"(signoff sim signoff/dawlet.toml model --corner tt)")
    return value


class Bench:
    def __init__(self):
        self.header = need_env("SIGNOFF_HEADER")
        self.netlist = need_env("SIGNOFF_NETLIST")
        self.dir = need_env("SIGNOFF_DIR")
        self.vdd = float(need_env("SIGNOFF_VDD"))
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.root = os.getcwd()
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise Failed(f"{path} does not exist")
        self.osdi = os.path.join(self.dir, "dawlet.osdi")

    def inc(self, rel):
        return os.path.join(self.root, rel)

    def top(self, title, amp_mode=True):
        """A deck's first lines: the corner's models, the core as signed off, the benches' supply and bias
        reference, and the meter; with amp_mode, the benches' amplifier-mode surroundings (amp_mode.inc:
        tin terminated in 50 ohm, the meter, tm and tap low) and en high through 1 kohm."""
        lines = [f"* Dawlet model bench: {title}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 f".include {self.inc('benches/supply.inc')}"]
        if amp_mode:
            lines += [f".include {self.inc('benches/amp_mode.inc')}", "Ven en_s 0 dc {vdd}", "Ren en_s en 1k"]
        else:
            lines.append(f".include {self.inc('benches/meter.inc')}")
        return "\n".join(lines)

    def run(self, name, deck, want):
        """Write DIR/name.sp, run ngspice, and return the printed figures named in want."""
        path = os.path.join(self.dir, name + ".sp")
        with open(path, "w") as f:
            f.write(deck.rstrip() + "\n.end\n")
        log = os.path.join(self.dir, name + ".log")
        with open(log, "w") as out:
            proc = subprocess.run(["ngspice", "-b", path], cwd=self.dir, stdout=out,
                                  stderr=subprocess.STDOUT)
        text = open(log, errors="replace").read()
        if proc.returncode != 0:
            raise Failed(f"{name}: ngspice exited with {proc.returncode}; see {log}")
        for line in text.splitlines():
            if FAILURE.search(line) and not line.lstrip().startswith("*"):
                raise Failed(f"{name}: ngspice reported '{line.strip()}'; see {log}")
        values = {}
        for line in text.splitlines():
            m = re.match(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})\s*$", line, re.IGNORECASE)
            if m:
                values[m.group(1).lower()] = float(m.group(2))
        missing = [w for w in want if w not in values]
        if missing:
            raise Failed(f"{name}: ngspice printed no {', '.join(missing)}; see {log}")
        bad = [w for w in want if not math.isfinite(values[w])]
        if bad:
            raise Failed(f"{name}: {', '.join(bad)} not finite; see {log}")
        return values


# ---- block runs -------------------------------------------------------------------------------

def y_matrix_lines(sources, freq=F0, tag="y"):
    """Control lines driving each source alone at 1 V AC at freq and printing every source's current
    into the network (the Y matrix's column for that source)."""
    lines = []
    for k, sk in enumerate(sources):
        lines.append(f"alter @{sk}[acmag] = 1")
        lines.append(f"ac lin 1 {freq:g} {freq:g}")
        for j, sj in enumerate(sources):
            lines.append(f"let {tag}{j}_{k}r = -real(i({sj}))")
            lines.append(f"let {tag}{j}_{k}i = -imag(i({sj}))")
            lines.append(f"print {tag}{j}_{k}r {tag}{j}_{k}i")
        lines.append(f"alter @{sk}[acmag] = 0")
    return lines


def y_from(values, n, tag="y"):
    y = np.zeros((n, n), complex)
    for j in range(n):
        for k in range(n):
            y[j, k] = values[f"{tag}{j}_{k}r"] + 1j * values[f"{tag}{j}_{k}i"]
    return y


def y_names(n, tag="y"):
    return [f"{tag}{j}_{k}{p}" for j in range(n) for k in range(n) for p in "ri"]


def run_core_dc(b, rdc):
    """The core's DC levels at its RF ports as the macro sets them: the core with only the spirals' DC
    resistances (from their own run) and the ports' 50 ohm, the supply behind its bond wire."""
    lines = [b.top("block run, the drawn core's DC levels (amplifier mode)"),
             "Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core",
             f"Rlg rfin lg {rdc['lg']:.6g}", f"Rls src 0 {rdc['ls']:.6g}", f"Rld vdd drn {rdc['ld']:.6g}",
             "Rp1 rfin 0 50", "Rp2 rfout 0 50",
             ".control", "option sparse", "op"]
    for p in PORTS:
        lines += [f"let dc_{p} = v({p})", f"print dc_{p}"]
    lines.append(".endc")
    v = b.run("core_dc", "\n".join(lines), [f"dc_{p}" for p in PORTS])
    return {p: v[f"dc_{p}"] for p in PORTS}


def run_core(b, dc):
    """The drawn core alone at its RF ports: 7 x 7 Y at f0, amplifier mode, each port held at its DC
    level in the macro (run_core_dc)."""
    src = [f"vp_{p}" for p in PORTS]
    lines = [b.top("block run, the drawn core alone at its RF ports (amplifier mode)", amp_mode=False),
             "Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core"]
    for p, s in zip(PORTS, src):
        lines.append(f"{s} {p} 0 dc {dc[p]:.9g} ac 0")
    # amp_mode.inc's mode pins without its tin termination: tin is a port here.
    lines += ["Ven en_s 0 dc {vdd}", "Ren en_s en 1k",
              "Vtm tm_s 0 dc 0", "Rtm tm_s tm 1k", "Vtap tap_s 0 dc 0", "Rtap tap_s tap 1k",
              ".control", "option sparse"] + y_matrix_lines(src) + [".endc"]
    v = b.run("core", "\n".join(lines), y_names(len(PORTS)))
    return y_from(v, len(PORTS))


def run_passives(b):
    """Each spiral model and the RF pad model alone: Lg, Ls, Ld 2 x 2 and the pad 1 x 1 at f0."""
    lines = [f"* Dawlet model bench: block run, the spiral and pad models alone",
             f".include {b.header}",
             f".include {b.inc('circuit/dawlet_offcore.sp')}",
             "XLg lg_a lg_b 0 spiral_lg", "XLs ls_a ls_b 0 spiral_ls", "XLd ld_a ld_b 0 spiral_ld",
             "XPad pad 0 pad_rf"]
    nodes = ["lg_a", "lg_b", "ls_a", "ls_b", "ld_a", "ld_b", "pad"]
    src = [f"v_{n}" for n in nodes]
    for n, s in zip(nodes, src):
        lines.append(f"{s} {n} 0 dc 0 ac 0")
    lines += ([".control", "option sparse"] + y_matrix_lines(src) + y_matrix_lines(src[:6], 1e3, "d")
              + [".endc"])
    v = b.run("passives", "\n".join(lines), y_names(len(nodes)) + y_names(6, "d"))
    y = y_from(v, len(nodes))
    yd = y_from(v, 6, "d")                 # at 1 kHz: each spiral's DC resistance, -1/Y12
    rdc = {n: (-1 / yd[2 * i, 2 * i + 1]).real for i, n in enumerate(("lg", "ls", "ld"))}
    for a in range(len(nodes)):            # the four are apart: nothing may couple them
        for c in range(len(nodes)):
            if (a // 2 != c // 2 or a == 6 or c == 6) and a != c and abs(y[a, c]) > 1e-9:
                raise Failed(f"passives: {nodes[a]} and {nodes[c]} are coupled ({abs(y[a, c]):.3g} S)")
    for n, r in rdc.items():
        if not 0 < r < 100:
            raise Failed(f"passives: {n}'s DC resistance reads {r:.4g} ohm")
    return {"lg": y[0:2, 0:2], "ls": y[2:4, 2:4], "ld": y[4:6, 4:6], "pad": y[6, 6]}, rdc


def stepped_tone(prefix, node_from, node_to, amplitudes, nset, nwin, nlead):
    """Series 2.44 GHz sources stepping a tone's peak through amplitudes (the first level starts after
    nlead cycles); each step starts a whole number of cycles after the last, so they add in phase.
    Returns the lines and each level's reading window (start, stop) in seconds."""
    lines, windows = [], []
    prev_amp, prev_node, t = 0.0, node_from, nlead
    for i, amp in enumerate(amplitudes):
        node = node_to if i == len(amplitudes) - 1 else f"{prefix}{i}"
        lines.append(f"V{prefix}{i} {node} {prev_node} dc 0 sin(0 {amp - prev_amp:.9g} {F0:g} {t / F0:.9g})")
        windows.append(((t + nset) / F0, (t + nset + nwin) / F0))
        prev_amp, prev_node, t = amp, node, t + nset + nwin
    return lines, windows, t / F0


def fundamental_lines(vec, name, windows):
    """Control lines printing the peak of vec's 2.44 GHz fundamental in each window."""
    lines = [f"let fs_{name} = {vec}*sin(2*pi*{F0:g}*time)",
             f"let fc_{name} = {vec}*cos(2*pi*{F0:g}*time)"]
    for i, (a, c) in enumerate(windows):
        lines += [f"meas tran s_{name}{i} avg fs_{name} from={a:.9g} to={c:.9g}",
                  f"meas tran c_{name}{i} avg fc_{name} from={a:.9g} to={c:.9g}",
                  f"let {name}{i} = 2*sqrt(s_{name}{i}^2 + c_{name}{i}^2)",
                  f"print {name}{i}"]
    return lines


def emf(dbm):
    """Peak EMF of a 50 ohm source whose available power is dbm."""
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (dbm / 10))


def run_sweep(b):
    """The stage's amplitude sweep in its embedding; gain (transducer, dB) per level."""
    amps = [emf(p) for p in SWEEP_DBM]
    tone, windows, tstop = stepped_tone("rf", "0", "vs", amps, SWEEP_NSET, SWEEP_NWIN, 10)
    lines = [b.top("block run, the stage's amplitude sweep in its embedding (amplifier mode)"),
             f".include {b.inc('circuit/dawlet_offcore.sp')}",
             "Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core",
             "Xoff  rfin lg src drn rfout tin vdd 0 0 dawlet_offcore"] + tone + [
             "Rs vs rfin 50", "Rl rfout 0 50",
             ".option method=gear",
             ".control", "option sparse", "save v(rfout)",
             f"tran 2p {tstop:.9g} 0 {SWEEP_STEP}"] + fundamental_lines("v(rfout)", "vo", windows) + [".endc"]
    v = b.run("sweep", "\n".join(lines), [f"vo{i}" for i in range(len(amps))])
    return np.array([20 * math.log10(2 * v[f"vo{i}"] / a) for i, a in enumerate(amps)])


def run_detector(b, tap):
    """The detector alone, one tap: the core in test mode, rfin and rfout held by sources, the tone
    stepped through DET_V on the chosen tap's node. Returns vdet - vdetref per level, vdetref and the
    time constant of the last step."""
    node = "rfin" if tap == "in" else "rfout"
    other = "rfout" if tap == "in" else "rfin"
    tone, windows, tstop = stepped_tone("dt", "0", node, DET_V[1:], DET_NSET, DET_NWIN, DET_NSET + DET_NWIN)
    off = ((DET_NSET) / F0, (DET_NSET + DET_NWIN) / F0)
    windows = [off] + windows
    lines = [b.top(f"block run, the detector alone, {tap}put tap (test mode)", amp_mode=False),
             "Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core"] + tone + [
             f"Vhold {other} 0 dc 0",
             "Vlg lg 0 dc 0", "Vsrc src 0 dc 0", "Vdrn drn 0 dc {vdd}", "Rtin tin 0 50",
             "Ven en_s 0 dc {vdd}", "Ren en_s en 1k", "Vtm tm_s 0 dc {vdd}", "Rtm tm_s tm 1k",
             "Vtap tap_s 0 dc " + ("0" if tap == "in" else "{vdd}"), "Rtap tap_s tap 1k",
             ".option reltol=1e-6 vntol=1e-9 abstol=1e-15 method=trap trtol=100",
             ".control", "option sparse",
             "option reltol=1e-6 vntol=1e-9 abstol=1e-15 method=trap trtol=100",
             "save v(vdet) v(vdetref)",
             f"tran 2p {tstop:.9g} 0 20p",
             "let vd = v(vdet) - v(vdetref)"]
    for i, (a, c) in enumerate(windows):
        lines += [f"meas tran d{i} avg vd from={a:.9g} to={c:.9g}", f"print d{i}"]
    lines += [f"meas tran vref avg v(vdetref) from={off[0]:.9g} to={off[1]:.9g}", "print vref"]
    # time constant of the last step: 1 - 1/e of the way from the level before it
    n = len(windows)
    t_last = windows[-1][0] - DET_NSET / F0
    lines += [f"let v63 = d{n - 2} + (1 - exp(-1))*(d{n - 1} - d{n - 2})",
              f"meas tran t63 when vd=$&v63 td={t_last:.9g} rise=1",
              f"let tau_ns = (t63 - {t_last:.9g})*1e9", "print tau_ns", ".endc"]
    want = [f"d{i}" for i in range(n)] + ["vref", "tau_ns"]
    v = b.run(f"detector_{tap}", "\n".join(lines), want)
    return np.array([v[f"d{i}"] for i in range(n)]), v["vref"], v["tau_ns"] * 1e-9


def run_reference(b):
    """The transistors' S-parameters at f0: the whole macro as in the sparam bench."""
    lines = [b.top("reference, the whole macro's S-parameters at 2.44 GHz (amplifier mode)"),
             f".include {b.inc('circuit/dawlet_offcore.sp')}",
             "Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core",
             "Xoff  rfin lg src drn rfout tin vdd 0 0 dawlet_offcore",
             "Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50",
             ".control", "option sparse", f"sp lin 1 {F0:g} {F0:g}"]
    for s in ("1_1", "2_1", "1_2", "2_2"):
        lines += [f"let t{s}r = real(S_{s})", f"let t{s}i = imag(S_{s})", f"print t{s}r t{s}i"]
    lines.append(".endc")
    v = b.run("reference", "\n".join(lines), [f"t{s}{p}" for s in ("1_1", "2_1", "1_2", "2_2") for p in "ri"])
    return np.array([[v["t1_1r"] + 1j * v["t1_1i"], v["t1_2r"] + 1j * v["t1_2i"]],
                     [v["t2_1r"] + 1j * v["t2_1i"], v["t2_2r"] + 1j * v["t2_2i"]]])


# ---- fit ----------------------------------------------------------------------------------------

def join_blocks(ycore, pas):
    """The macro's nodal Y at f0 from its blocks, reduced to (rfin, rfout); returns S (2 x 2, 50 ohm)."""
    idx = {p: i for i, p in enumerate(PORTS)}
    y = ycore.copy()

    def stamp(y2, a, c):                   # a two-port between nodes a and c (None: ground)
        for i, ni in enumerate((a, c)):
            for j, nj in enumerate((a, c)):
                if ni is not None and nj is not None:
                    y[idx[ni], idx[nj]] += y2[i, j]
    stamp(pas["lg"], "rfin", "lg")
    stamp(pas["ls"], None, "src")          # Ls from vssls (the bench's ground) to src
    stamp(pas["ld"], "vdd", "drn")
    for n in ("rfin", "rfout", "tin"):
        y[idx[n], idx[n]] += pas["pad"]
    y[idx["tin"], idx["tin"]] += 1 / Z0    # tin terminated in the tester's 50 ohm (amplifier mode)
    keep = [idx["rfin"], idx["rfout"]]
    rest = [i for i in range(len(PORTS)) if i not in keep]
    y2 = (y[np.ix_(keep, keep)]
          - y[np.ix_(keep, rest)] @ np.linalg.solve(y[np.ix_(rest, rest)], y[np.ix_(rest, keep)]))
    eye = np.eye(2)
    return (eye - Z0 * y2) @ np.linalg.inv(eye + Z0 * y2)


def describing(a):
    """Fundamental of tanh(a sin wt) over a: the gain of a tanh stage at drive a (in units of isat)."""
    th = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return 2 * np.mean(np.tanh(a * np.sin(th)) * np.sin(th)) / a


def p1db_from(dbm, gain_db, what):
    """Input level where the gain is 1 dB under its first (small-signal) value, by interpolation
    between the last level above and the first below."""
    comp = np.asarray(gain_db) - gain_db[0]
    below = np.nonzero(comp <= -1)[0]
    if len(below) == 0:
        raise Failed(f"{what}: the gain never fell by 1 dB (least {comp.min():.3f} dB at "
                     f"{dbm[int(np.argmin(comp))]} dBm); the sweep does not reach compression")
    k = below[0]                           # at least 1: the first level's compression is 0 by definition
    x0, x1, c0, c1 = dbm[k - 1], dbm[k], comp[k - 1], comp[k]
    return x0 + (-1 - c0) * (x1 - x0) / (c1 - c0)


def fit_two_port(s):
    """The model's port admittances and transfer from the blocks' S at f0 (unilateral: S12 left out)."""
    y0 = 1 / Z0
    yin = y0 * (1 - s[0, 0]) / (1 + s[0, 0])
    yout = y0 * (1 - s[1, 1]) / (1 + s[1, 1])
    y21 = -s[1, 0] * (y0 + yin) * (y0 + yout) / (2 * y0)
    w0 = 2 * math.pi * F0
    p = {"gin": yin.real, "gout": yout.real, "g21": y21.real, "b21": y21.imag}
    for side, yy in (("in", yin), ("out", yout)):
        if yy.real <= 0:
            raise Failed(f"fit: the {side}put conductance is {yy.real:.4g} S: no passive port")
        p["c" + side] = max(yy.imag, 0) / w0
        p["b" + side] = max(-yy.imag, 0) * w0
    return p


def fit(b, s, sweep_db, det):
    """Every parameter: the two-port's, isat from the stage's sweep, the detector's from its run."""
    p = fit_two_port(s)
    w0 = 2 * math.pi * F0
    yin = p["gin"] + 1j * (w0 * p["cin"] - p["bin"] / w0)
    y21 = p["g21"] + 1j * p["b21"]
    # isat: the tanh's 1 dB point at the sweep's. At available power P the model's input swing is
    # |V1| = E |Zin/(Zin + 50)| and the drive |x| = |y21| |V1|; the tanh's gain is 1 dB down at
    # x/isat = a1 (describing(a1) = 10^(-1/20)).
    p1_t = p1db_from(SWEEP_DBM, sweep_db, "stage's amplitude sweep")
    lo, hi = 0.01, 10.0
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        if describing(mid) > 10 ** (-1 / 20):
            lo = mid
        else:
            hi = mid
    a1 = math.sqrt(lo * hi)
    zin = 1 / yin
    x1 = abs(y21) * emf(p1_t) * abs(zin / (zin + Z0))
    p["isat"] = x1 / a1
    (d_in, vref_in, _), (d_out, vref_out, tau) = det["in"], det["out"]
    v = np.array(DET_V[1:])
    for side, d in (("in", d_in), ("out", d_out)):
        steps = d[1:] - d[0]
        p["k" + side] = float(np.dot(steps, v ** 2) / np.dot(v ** 2, v ** 2))
        if not p["k" + side] > 0:
            raise Failed(f"fit: the {side}put tap's law k is {p['k' + side]:.4g}: no detection")
    p["tau"] = tau
    p["vref"] = 0.5 * (vref_in + vref_out)
    p["vth"] = b.vdd / 2
    return p, p1_t


def card(p):
    keys = ("gin", "cin", "bin", "gout", "cout", "bout", "g21", "b21", "isat", "kin", "kout", "tau",
            "vref", "vth")
    return ".model dawlet_fit dawlet (" + " ".join(f"{k}={p[k]:.9g}" for k in keys if k in p) + ")"


# ---- model runs ---------------------------------------------------------------------------------

def model_top(b, title, p):
    return "\n".join([f"* Dawlet model bench: {title}", card(p),
                      "Ndut rfin rfout vdet vdetref tap dawlet_fit"])


def model_control(b):
    """The model's runs: tight tolerances, so that the model's own figures carry no numerical error
    worth naming (a 20 ps step at reltol 1e-3 read the detector 2 to 9 % low), and Gear's method: the
    trapezoidal rule rings on the differentiated node quad after a level's switch-on, and tanh turned
    that ringing into up to 1 dB of false compression that moved with the step."""
    return [".option reltol=1e-5 vntol=1e-9 abstol=1e-12 method=gear", ".control",
            f"pre_osdi {b.osdi}"]


def run_model_sp(b, p):
    lines = [model_top(b, "the model's S-parameters at 2.44 GHz", p),
             "Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50",
             "Vtap tap 0 dc 0"] + model_control(b) + [f"sp lin 1 {F0:g} {F0:g}"]
    for s in ("1_1", "2_1", "2_2"):
        lines += [f"let m{s}r = real(S_{s})", f"let m{s}i = imag(S_{s})", f"print m{s}r m{s}i"]
    lines.append(".endc")
    v = b.run("model_sp", "\n".join(lines), [f"m{s}{q}" for s in ("1_1", "2_1", "2_2") for q in "ri"])
    return {s: v[f"m{s}r"] + 1j * v[f"m{s}i"] for s in ("1_1", "2_1", "2_2")}


def run_model_sweep(b, p):
    amps = [emf(x) for x in MODEL_DBM]
    tone, windows, tstop = stepped_tone("rf", "0", "vs", amps, MODEL_NSET, 10, 10)
    lines = [model_top(b, "the model's compression, a stepped tone from 50 ohm into 50 ohm", p)] + tone + [
             "Rs vs rfin 50", "Rl rfout 0 50", "Vtap tap 0 dc 0"] + model_control(b) + [
             f"tran 1p {tstop:.9g} 0 5p"] + fundamental_lines("v(rfout)", "vo", windows) + [".endc"]
    v = b.run("model_sweep", "\n".join(lines), [f"vo{i}" for i in range(len(amps))])
    return np.array([20 * math.log10(2 * v[f"vo{i}"] / a) for i, a in enumerate(amps)])


def run_model_detector(b, p, tap):
    node = "rfin" if tap == "in" else "rfout"
    other = "rfout" if tap == "in" else "rfin"
    tone, windows, tstop = stepped_tone("dt", "0", node, DET_V[1:], DET_NSET, DET_NWIN, DET_NSET + DET_NWIN)
    windows = [(DET_NSET / F0, (DET_NSET + DET_NWIN) / F0)] + windows
    lines = [model_top(b, f"the model's detector, {tap}put tap", p)] + tone + [
             f"Vhold {other} 0 dc 0", "Vtap tap 0 dc " + ("0" if tap == "in" else f"{b.vdd:g}")]
    lines += model_control(b) + [f"tran 1p {tstop:.9g} 0 2p", "let vd = v(vdet) - v(vdetref)"]
    for i, (a, c) in enumerate(windows):
        lines += [f"meas tran d{i} avg vd from={a:.9g} to={c:.9g}", f"print d{i}"]
    lines.append(".endc")
    v = b.run(f"model_detector_{tap}", "\n".join(lines), [f"d{i}" for i in range(len(windows))])
    return np.array([v[f"d{i}"] for i in range(len(windows))])


def db(x):
    return 20 * math.log10(abs(x))


def compile_model(b):
    va = b.inc("model/dawlet.va")
    proc = subprocess.run(["openvaf", va, "-o", b.osdi], capture_output=True, text=True)
    if proc.returncode != 0 or not os.path.isfile(b.osdi):
        raise Failed(f"openvaf could not compile {va}: {proc.stdout}{proc.stderr}")


def two_port(b):
    """The small-signal half: the blocks joined, the model's two-port fitted and run, the macro's S21.
    Prints the model's S21 and its error (bench model_two_port: the row model_s21 and its fault)."""
    compile_model(b)
    pas, rdc = run_passives(b)
    s_blocks = join_blocks(run_core(b, run_core_dc(b, rdc)), pas)
    p = fit_two_port(s_blocks)
    s_model = run_model_sp(b, p)
    s_ref = run_reference(b)
    figures = {"s21_model_db": db(s_model["2_1"]), "s21_transistor_db": db(s_ref[1, 0]),
               "s21_error_db": abs(db(s_model["2_1"]) - db(s_ref[1, 0])), "s11_db": db(s_model["1_1"]),
               "s22_db": db(s_model["2_2"])}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise Failed(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description="Dawlet's model bench (run by signoff)")
    ap.add_argument("--two-port", action="store_true",
                    help="the small-signal half alone: block runs of the core, spirals and pads, the "
                         "model's two-port and the macro's S21 (no sweep, no detector)")
    a = ap.parse_args(argv)
    b = Bench()
    os.makedirs(b.dir, exist_ok=True)
    if a.two_port:
        return two_port(b)
    compile_model(b)

    pas, rdc = run_passives(b)
    ycore = run_core(b, run_core_dc(b, rdc))
    s_blocks = join_blocks(ycore, pas)
    sweep_db = run_sweep(b)
    det = {tap: run_detector(b, tap) for tap in ("in", "out")}
    p, p1_t = fit(b, s_blocks, sweep_db, det)
    with open(os.path.join(b.dir, "model_card.inc"), "w") as f:
        f.write(f"* Dawlet model parameters at corner {b.corner}, fitted by model/fit.py (generated)\n")
        f.write(card(p) + "\n")

    s_model = run_model_sp(b, p)
    model_db = run_model_sweep(b, p)
    p1_m = p1db_from(list(MODEL_DBM), model_db, "model's compression")
    det_m = {tap: run_model_detector(b, p, tap) for tap in ("in", "out")}
    s_ref = run_reference(b)

    s21_t, s21_m = db(s_ref[1, 0]), db(s_model["2_1"])
    phase_err = math.degrees(abs(np.angle(s_model["2_1"] / s_ref[1, 0])))
    figures = {
        "s21_error_db": abs(s21_m - s21_t),
        "p1db_in_dbm": p1_m,
        "s21_transistor_db": s21_t,
        "s21_model_db": s21_m,
        "s21_blocks_db": db(s_blocks[1, 0]),
        "s21_phase_error_deg": phase_err,
        "s11_db": db(s_model["1_1"]),
        "s11_transistor_db": db(s_ref[0, 0]),
        "s22_db": db(s_model["2_2"]),
        "s12_transistor_db": db(s_ref[0, 1]),
        "p1db_stage_dbm": p1_t,
        "k_in": p["kin"],
        "k_out": p["kout"],
        "tap_ratio_db": 10 * math.log10(p["kout"] / p["kin"]),
        "tau_ns": p["tau"] * 1e9,
        "isat_ma": p["isat"] * 1e3,
    }
    v = np.array(DET_V)
    law = {}
    for tap in ("in", "out"):
        steps = det[tap][0] - det[tap][0][0]
        law[tap] = 10 * math.log10(steps[-1] / steps[-2])     # 60 over 30 mV: 6.02 dB in square law
        figures[f"law_{tap}_db"] = law[tap]
    for name, value in figures.items():
        if not math.isfinite(value):
            raise Failed(f"{name} is not finite")
        print(f"{name} = {value:.6g}")

    with open(os.path.join(b.dir, "fit.json"), "w") as f:
        json.dump({"corner": b.corner, **{k: figures[k] for k in (
            "s21_transistor_db", "s21_model_db", "s21_error_db", "s11_db", "s22_db", "p1db_in_dbm",
            "k_in", "k_out", "tau_ns")}, "params": p, "source": {
            "transistor": "extracted core (as signed off)", "model": "model/dawlet.va"}}, f, indent=1)
    with open(os.path.join(b.dir, "detector.csv"), "w") as f:
        f.write("tap,v_peak_mv,dv_transistor_mv,dv_model_mv\n")
        for tap in ("in", "out"):
            d_t = det[tap][0] - det[tap][0][0]
            d_m = det_m[tap] - det_m[tap][0]
            for vi, a, c in zip(v, d_t, d_m):
                f.write(f"{tap},{vi * 1e3:.6g},{a * 1e3:.6g},{c * 1e3:.6g}\n")
    with open(os.path.join(b.dir, "compression.csv"), "w") as f:
        f.write("pin_dbm,gain_transistor_db,gain_model_db\n")
        model_at = dict(zip(MODEL_DBM, model_db))
        for x, g in zip(SWEEP_DBM, sweep_db):
            f.write(f"{x},{g:.6g},{model_at.get(float(x), float('nan')):.6g}\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Failed as e:
        print(f"model/fit.py: {e}", file=sys.stderr)
        sys.exit(1)
