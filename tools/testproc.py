#!/usr/bin/env python3
"""Dawlet production test procedure (design review R10, R22): gain from the test-mode detector readings.

The tester sets test mode (en=1, tm=1), and for each tap (tap=0 input tap on rfin, tap=1 output tap on
rfout) steps the tone on tin through off, lower level, upper level 6 dB higher, off again, REPEATS
times in a row (LEAD, SETTLE, WINDOW below: each interval lasts SETTLE + WINDOW cycles of F0 and is read
as the mean of vdet - vdetref over its last WINDOW cycles). It averages the windows of each kind: the
lower and the upper level's, the first REPEATS off windows (off) and the last REPEATS (off2). A step is
a level's reading less the detector's baseline at that time: the off reading, corrected for a linear
drift between the two off readings (off + (off2 - off)/3 at the lower level, off + 2 (off2 - off)/3 at
the upper), which is the mean of each repeat's own interpolated baseline. The follower detects v^2, so
on each tap the upper step over the lower step is 4 (6 dB in power, 10 log10 4 = 6.02 dB) while the
detector is in its square-law region and nothing ahead of it compresses. The gain is 10 log10(output
tap's upper step / input tap's upper step): the taps and the detector are common, so this is the power
ratio of rfout to rfin, S21 - 20 log|1+S11| (architecture, "Test-mode error").

The detector's own noise is part of every reading. NOISE_STEP_V and NOISE_OFF_V state it for the worst
corner: the rms of one repeat's step, and of off_N - off_0 over the tester's REPEATS (the testmode
bench's --noise figures hold each corner to the statement). A reading of N repeats carries
NOISE_STEP_V / sqrt(N) on a step, and NOISE_OFF_V / N on its drift; the laws and the drift are judged
against their bounds widened by ALLOWANCE times that noise, so that a good part is refused by noise less
than once in 10^4 readings a rule. At the tester's REPEATS the widening is small (a few hundredths of a
dB on the output tap's law); a shorter reading (the noisy check's 2 repeats) is judged by the same
rules with its own, larger noise. The floors and the range are not widened.

Rules (every one is an error with its reason on stderr, a non-zero exit and no figures):
  - every reading present, once, a plain finite number (no unit, no 'nan'), and within +-1.5 V (vdet and
    vdetref sit between the rails, 1.32 V at most: anything else is not a reading in volts);
  - S21 finite with 0 < |S21| <= 100 (40 dB); S11, when given, finite with |S11| < 1;
  - drift: |off2 - off|, the off reading's mean change a repeat, at most 1 % of that tap's upper step
    (and the noise's allowance). The correction is exact for a linear drift; for a drift of unknown shape
    a repeat's upper-step baseline can be off by up to 2/3 of its change, so 1 % keeps the gain's error
    from drift under 10 log10(1 + 0.0067) = 0.03 dB, inside the 0.05 dB numerics share of the error
    budget (architecture). A larger drift is refused, not corrected;
  - every step positive and at or above its floor: 100 uV at the upper level (R3: the input tap's upper
    step), 25 uV at the lower level (the upper floor over 4, as the law puts it); a step at its floor is
    accepted (a relative margin of 1e-9 absorbs the subtraction's rounding);
  - every step within the detector's range: at most 16 mV, the end of the follower's square law (about
    80 mV of gate swing); a tap read in mV (steps of tens of mV or volts) is refused;
  - the law, 10 log10(upper step / lower step), within 0.10 dB of 6.02 dB on the output tap (its upper
    level carries the largest swing: 0.10 dB here is about 0.13 dB of departure at the upper level, inside
    the 0.15 dB share of the error budget) and within 0.50 dB on the input tap (its lower step is a few
    tens of uV), each with the noise's allowance.

The differential macro (--diff) is read the same way with its mixed-mode parameters: the taps are pairs,
the detector is a source-coupled square-law cell, and the gain is Sdd21 - 20 log|1+Sdd11|. Its
testmode_sp.txt holds sdd21_re sdd21_im (sdd11_re sdd11_im optional) and the figure is sdd21_db; its
detector's range and stated noise are its own.

The noise model (--noise) takes the one-sided density of vdet - vdetref from .noise at the test-mode
operating point, for each tap, and weights it by this reading: a step is a linear functional of the
waveform (a window's mean less two others' weighted means), so its variance is the density's integral
against |H(f)|^2, H the functional's transfer (a window of length T at centre t is sinc(f T)
exp(-j 2 pi f t)); N repeats of one period P average as the kernel sin(pi f N P) / (N sin(pi f P)). It
prints the rms of each step for the tester's reading, the input tap's upper step's rms over that step,
the gain's rms error (10 log10(e) times the root sum of squares of the two upper steps' relative rms
errors: the two taps are read at different times, so their noise is independent), one repeat's largest
step rms, the larger tap's off drift rms, and noise_statement, the statement's margin over both.

Input, in one folder (the testmode bench writes both; lines "name = number", as ngspice's print writes;
blank lines and lines starting with '*' or '#' are skipped; UTF-8 or ASCII text only):
  testmode_readings.txt  in_off in_lo in_up in_off2 out_off out_lo out_up out_off2 (volts, vdet - vdetref,
                         each the mean over the repeats; --repeats says how many, the tester's by default)
  testmode_sp.txt        s21_re s21_im (S21 at 2.44 GHz, amplifier mode; s11_re s11_im optional)
The folder is --dir, else $SIGNOFF_DIR (as the bench's post script).

With --noise, also testmode_noise_in.txt and testmode_noise_out.txt: the density of vdet - vdetref
(V/rtHz) against frequency (Hz) with each tap chosen, two columns, as ngspice's wrdata writes them.

Output, "name = number": testmode_gain_db, s21_db, gain_error_db = |testmode_gain_db - s21_db|, the four
steps in uV (drift-corrected), smallest_step_uv, drift_in_uv, drift_out_uv (off2 - off), law_in_db,
law_out_db, and match_term_db = 20 log10|1 + S11| when S11 is given; with --noise, noise_in_lo_uv,
noise_in_up_uv, noise_out_lo_uv, noise_out_up_uv, noise_in_up_pct, gain_rms_db, noise_step1_uv,
noise_off_uv and noise_statement.
Exit status: 0 pass; 1 a reading outside the rules; 2 an input that cannot be read.
"""
import argparse
import math
import os
import re
import sys

import numpy as np

READINGS = ("in_off", "in_lo", "in_up", "in_off2", "out_off", "out_lo", "out_up", "out_off2")
SPARAMS = ("s21_re", "s21_im")
SPARAMS_OPTIONAL = ("s11_re", "s11_im")
DIFF_NAMES = {"s21_re": "sdd21_re", "s21_im": "sdd21_im", "s11_re": "sdd11_re", "s11_im": "sdd11_im"}
LAW_DB = 10 * math.log10(4)                    # 6.0206 dB: the upper level is 6 dB above the lower
LAW_TOL_DB = {"in": 0.50, "out": 0.10}         # looser on the input tap, tight on the output tap
FLOOR_V = {"lo": 25e-6, "up": 100e-6}          # R3: 100 uV at the upper level; the lower is a quarter
FLOOR_MARGIN = 1e-9                            # relative: a step at its floor passes
STEP_MAX_V = 16e-3                             # the detector's range: 80 mV of gate swing (docstring)
DIFF_STEP_MAX_V = 16e-3                        # the pair's square law within 0.1 dB: 17.8 mV at ss_cold
READING_MAX_V = 1.5                            # a reading in volts lies between the rails
DRIFT_MAX = 0.01                               # |off2 - off| over the tap's upper step
S21_MAX = 100.0
BASELINE = {"lo": 1 / 3, "up": 2 / 3}          # where each level's window sits between the off windows
TAP_NAME = {"in": "input tap", "out": "output tap"}
LEVEL_NAME = {"lo": "lower level", "up": "upper level"}
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")

# THE READING
F0 = 2.44e9                                    # the tester's tone
LEAD, SETTLE, WINDOW = 10, 300, 400            # cycles of F0
REPEATS = 1024
# The reading's noise as stated (the testmode bench's --noise figures check it at every corner): the
# rms of one repeat's step, and of off_N - off_0 over the production reading, for the worst corner.
NOISE_STEP_V = {"single": 25e-6, "diff": 20e-6}
NOISE_OFF_V = {"single": 50e-6, "diff": 40e-6}
ALLOWANCE = 4                                  # standard deviations of the reading's noise
# a step's weights on the windows off, lower, upper, off again: the level less the interpolated baseline
STEP_WEIGHTS = {"lo": (-2 / 3, 1.0, 0.0, -1 / 3), "up": (-1 / 3, 0.0, 1.0, -2 / 3)}
NOISE_FILES = {"in": "testmode_noise_in.txt", "out": "testmode_noise_out.txt"}


class Unreadable(Exception):
    """An input file that is missing or cannot be parsed."""


def read_values(path):
    """Read 'name = number' lines; blank lines and comments ('*' or '#' first) are skipped, anything
    else is an error. The file must be UTF-8 (or ASCII) text: UTF-16 and cp1252 are refused by name."""
    try:
        with open(path, "rb") as f:
            raw = f.read()
    except OSError as e:
        raise Unreadable(f"cannot read {path}: {e.strerror}") from e
    if raw.startswith((b"\xff\xfe", b"\xfe\xff")) or b"\x00" in raw:
        raise Unreadable(f"{path}: UTF-16 (or another wide encoding): the readings must be UTF-8 text")
    try:
        text = raw.decode("utf-8").removeprefix("\ufeff")
    except UnicodeDecodeError as e:
        raise Unreadable(f"{path}: not UTF-8 text (byte 0x{raw[e.start]:02x} at offset {e.start}; "
                         "cp1252?): the readings must be UTF-8 text") from e
    values = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith(("*", "#")):
            continue
        name, sep, rest = line.partition("=")
        name, rest = name.strip(), rest.strip()
        if not sep or not name or not rest or len(rest.split()) != 1:
            raise Unreadable(f"{path}:{n}: not a 'name = number' line: {line.strip()!r}")
        if name in values:
            raise Unreadable(f"{path}:{n}: {name} given twice")
        values[name] = rest
    return values


def number(values, name, where, errors, limit=None):
    """The named value as a finite float (plain decimal notation), or None with the reason appended to
    errors; with limit, |value| must not exceed it."""
    if name not in values:
        errors.append(f"missing reading: {name} is not in {where}")
        return None
    text = values[name]
    if not NUMBER.match(text):
        what = "is not a finite number" if text.lower().lstrip("+-") in ("nan", "inf", "infinity") \
            else "is not a number"
        errors.append(f"unreadable reading: {name} = {text!r} in {where} {what}")
        return None
    x = float(text)
    if not math.isfinite(x):
        errors.append(f"unreadable reading: {name} = {text} in {where} is not a finite number")
        return None
    if limit is not None and abs(x) > limit:
        errors.append(f"out of range: {name} = {text} in {where}: beyond +-{limit:g} "
                      "(not a reading in volts?)")
        return None
    return x


def corrected(r):
    """The drift-corrected steps {(tap, level): V} of the readings r (numbers), and each tap's drift
    off2 - off (V)."""
    steps, drift = {}, {}
    for tap in ("in", "out"):
        drift[tap] = r[f"{tap}_off2"] - r[f"{tap}_off"]
        for level in ("lo", "up"):
            steps[tap, level] = r[f"{tap}_{level}"] - (r[f"{tap}_off"] + BASELINE[level] * drift[tap])
    return steps, drift


def judge(readings, sparams, rfile="readings", sfile="sp", diff=False, repeats=REPEATS):
    """Apply the rules to readings averaged over `repeats` repeats (diff: the differential macro's
    names, detector range and stated noise). Returns (figures, errors): figures is an ordered list of
    (name, value), empty when errors holds any reason."""
    errors = []
    macro = "diff" if diff else "single"
    noise = NOISE_STEP_V[macro] / math.sqrt(repeats)
    names = DIFF_NAMES if diff else {k: k for k in SPARAMS + SPARAMS_OPTIONAL}
    s21_name, s11_name = ("Sdd21", "Sdd11") if diff else ("S21", "S11")
    step_max = DIFF_STEP_MAX_V if diff else STEP_MAX_V
    r = {k: number(readings, k, rfile, errors, READING_MAX_V) for k in READINGS}
    s = {k: number(sparams, names[k], sfile, errors) for k in SPARAMS}
    s11 = None
    if any(names[k] in sparams for k in SPARAMS_OPTIONAL):
        s11 = {k: number(sparams, names[k], sfile, errors) for k in SPARAMS_OPTIONAL}
    if errors:
        return [], errors
    s21_mag = math.hypot(s["s21_re"], s["s21_im"])
    if not 0 < s21_mag <= S21_MAX:
        errors.append(f"out of range: |{s21_name}| = {s21_mag:g} in {sfile}: wanted above 0 and at most "
                      f"{S21_MAX:g}")
    if s11 is not None and not math.hypot(s11["s11_re"], s11["s11_im"]) < 1:
        errors.append(f"out of range: |{s11_name}| = {math.hypot(s11['s11_re'], s11['s11_im']):g} in "
                      f"{sfile}: wanted under 1")

    steps, drift = corrected(r)
    for tap in ("in", "out"):
        up = steps[tap, "up"]
        bound = DRIFT_MAX * abs(up) + ALLOWANCE * NOISE_OFF_V[macro] / repeats
        if abs(drift[tap]) > bound:
            errors.append(f"drift: {TAP_NAME[tap]}: the off reading moved {drift[tap] * 1e6:.3f} uV "
                          f"({tap}_off2 - {tap}_off) a repeat, over {DRIFT_MAX * 100:g} % of the upper step "
                          f"({abs(up) * 1e6:.3f} uV) and the noise's {bound * 1e6 - DRIFT_MAX * abs(up) * 1e6:.3f} uV: "
                          "not corrected")
        for level in ("lo", "up"):
            step = steps[tap, level]
            what = f"{TAP_NAME[tap]}, {LEVEL_NAME[level]}"
            if step <= 0:
                errors.append(f"negative step: {what}: {tap}_{level} less the off baseline = "
                              f"{step * 1e6:.3f} uV (the detector's output must rise with the level)")
            elif step < FLOOR_V[level] * (1 - FLOOR_MARGIN):
                errors.append(f"step under its floor: {what}: {step * 1e6:.3f} uV, "
                              f"floor {FLOOR_V[level] * 1e6:.0f} uV")
            elif step > step_max:
                errors.append(f"step beyond the detector's range: {what}: {step * 1e3:.4g} mV, at most "
                              f"{step_max * 1e3:g} mV (the end of its square law; a tap read in mV?)")
    law = {}
    for tap in ("in", "out"):
        lo, up = steps[tap, "lo"], steps[tap, "up"]
        if lo <= 0 or up <= 0:
            continue
        law[tap] = 10 * math.log10(up / lo)
        tol = LAW_TOL_DB[tap] + ALLOWANCE * 10 / math.log(10) * noise * math.hypot(1 / up, 1 / lo)
        if abs(law[tap] - LAW_DB) > tol:
            errors.append(f"outside the square law: {TAP_NAME[tap]}: upper step over lower step is "
                          f"{up / lo:.4f} ({law[tap]:.3f} dB), wanted 4 ({LAW_DB:.3f} dB) "
                          f"within {tol:.2f} dB ({LAW_TOL_DB[tap]:.2f} dB and the noise's)")
    if errors:
        return [], errors

    gain = 10 * math.log10(steps["out", "up"] / steps["in", "up"])
    s21_db = 20 * math.log10(s21_mag)
    figures = [
        ("testmode_gain_db", gain),
        ("sdd21_db" if diff else "s21_db", s21_db),
        ("gain_error_db", abs(gain - s21_db)),
        ("step_in_lo_uv", steps["in", "lo"] * 1e6),
        ("step_in_up_uv", steps["in", "up"] * 1e6),
        ("step_out_lo_uv", steps["out", "lo"] * 1e6),
        ("step_out_up_uv", steps["out", "up"] * 1e6),
        ("smallest_step_uv", min(steps.values()) * 1e6),
        ("drift_in_uv", drift["in"] * 1e6),
        ("drift_out_uv", drift["out"] * 1e6),
        ("law_in_db", law["in"]),
        ("law_out_db", law["out"]),
    ]
    if s11 is not None:
        figures.append(("match_term_db", 20 * math.log10(abs(complex(1 + s11["s11_re"], s11["s11_im"])))))
    return figures, []


def windows(lead=LEAD, settle=SETTLE, window=WINDOW):
    """The reading's first four windows as (start, end) in seconds (off, lower, upper, off again), and
    the period of one repeat (three intervals)."""
    wins, t = [(lead, lead + window)], lead + window
    for _ in range(3):
        wins.append((t + settle, t + settle + window))
        t += settle + window
    return [(a / F0, b / F0) for a, b in wins], 3 * (settle + window) / F0


def one_repeat(f, level, **timing):
    """|H(f)|^2 of one repeat's step (level "lo" or "up") at frequencies f (Hz); "drift" gives a lone
    window's sinc^2, the drift's repeat kernel being applied by repeat_kernel."""
    wins, _ = windows(**timing)
    if level == "drift":
        return np.sinc(f * (wins[0][1] - wins[0][0])) ** 2
    h = np.zeros(np.shape(f), dtype=complex)
    for weight, (a, b) in zip(STEP_WEIGHTS[level], wins):
        if weight:
            h += weight * np.sinc(f * (b - a)) * np.exp(-1j * np.pi * f * (a + b))
    return np.abs(h) ** 2


def repeat_kernel(u, level, repeats):
    """The repeats' kernel at u = f P (P a repeat's period), periodic in u: the mean of N shifted
    copies for a step, sin(pi N u)^2 / (N sin(pi u))^2; for the drift, (off_N - off_0) / N, whose
    transfer is (exp(-j 2 pi N u) - 1) / N times a window's."""
    x = np.pi * np.asarray(u)
    if level == "drift":
        return 4 * np.sin(repeats * x) ** 2 / repeats ** 2
    s = np.sin(x)
    near = np.abs(s) < 1e-12
    return np.where(near, 1.0, np.sin(repeats * x) / (repeats * np.where(near, 1.0, s))) ** 2


def step_transfer(f, level, repeats=REPEATS, **timing):
    """|H(f)|^2 of a step averaged over `repeats` repeats, or of the drift per repeat, at f (Hz)."""
    _, period = windows(**timing)
    return one_repeat(f, level, **timing) * repeat_kernel(np.asarray(f) * period, level, repeats)


def reading_noise(freq, density, level, repeats=REPEATS, **timing):
    """rms (V) of a step averaged over `repeats` repeats (level "lo" or "up"), or of the drift per
    repeat ("drift", (off_N - off_0) / N), for the one-sided density `density` (V/rtHz) of
    vdet - vdetref at the increasing frequencies `freq` (Hz), interpolated on log-log axes and flat
    below the first point. The repeats' kernel is periodic in f with the repeat rate 1/P, so above 1/P
    the density times one repeat's transfer is folded onto one period (a sum over its aliases, sampled
    at 1025 points) and integrated against the kernel on a grid of 32 points a kernel period; below
    1/P the integral is taken directly on the same fine grid. The sum ends at 100 window rates or at
    the last point: beyond, a window passes under 0.1 % of a white density's power."""
    wins, period = windows(**timing)
    top = min(freq[-1], 100 / (wins[0][1] - wins[0][0]))

    def psd(f):
        return np.exp(np.interp(np.log(f), np.log(freq), np.log(np.maximum(density, 1e-300) ** 2)))

    fine = np.linspace(0, 1, 32 * max(repeats, 32) + 1)
    low = fine[1:] / period
    total = np.trapezoid(np.concatenate(([0.0], psd(low) * step_transfer(low, level, repeats, **timing))),
                         fine / period)
    aliases = np.arange(1, max(int(math.ceil(top * period)), 1) + 1)
    u = np.linspace(0, 1, 1025)
    f = (aliases[:, None] + u[None, :]) / period
    g = np.minimum(f, top)
    folded = np.where(f <= top, psd(g) * one_repeat(g, level, **timing), 0.0).sum(axis=0)
    total += np.trapezoid(np.interp(fine, u, folded) * repeat_kernel(fine, level, repeats), fine) / period
    return math.sqrt(total)


def read_density(path):
    """Two columns, frequency (Hz) and density (V/rtHz), as wrdata writes one vector. Frequencies must
    rise and be positive, densities finite and not negative; Unreadable otherwise."""
    try:
        with open(path, "rb") as fh:
            raw = fh.read()
    except OSError as e:
        raise Unreadable(f"cannot read {path}: {e.strerror}") from e
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as e:
        raise Unreadable(f"{path}: not UTF-8 text") from e
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 or not all(NUMBER.match(p) for p in parts):
            raise Unreadable(f"{path}:{n}: not two numbers: {line.strip()!r}")
        rows.append((float(parts[0]), float(parts[1])))
    if len(rows) < 2:
        raise Unreadable(f"{path}: {len(rows)} points: a density needs two or more")
    f, d = np.array(rows).T
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise Unreadable(f"{path}: the frequencies must be positive and rise")
    if np.any(d < 0):
        raise Unreadable(f"{path}: a negative density")
    return f, d


def noise_figures(folder, steps, diff=False):
    """The noise model's figures for the reading, from the two densities in folder and the steps (V):
    the production reading's rms steps and gain error, and the stated noise's margin (at least 1 when
    the statement holds: one repeat's steps and the off drift under NOISE_STEP_V and NOISE_OFF_V)."""
    macro = "diff" if diff else "single"
    rms, single, drift = {}, [], []
    for tap, name in NOISE_FILES.items():
        f, d = read_density(os.path.join(folder, name))
        for level in ("lo", "up"):
            rms[tap, level] = reading_noise(f, d, level)
            single.append(reading_noise(f, d, level, 1))
        drift.append(reading_noise(f, d, "drift") * REPEATS)
    rel = [rms[tap, "up"] / steps[tap, "up"] for tap in ("in", "out")]
    margin = min(NOISE_STEP_V[macro] / max(single), NOISE_OFF_V[macro] / max(drift))
    return [(f"noise_{tap}_{level}_uv", rms[tap, level] * 1e6) for tap, level in rms] + [
        ("noise_in_up_pct", 100 * rel[0]),
        ("gain_rms_db", 10 / math.log(10) * math.hypot(*rel)),
        ("noise_step1_uv", max(single) * 1e6),
        ("noise_off_uv", max(drift) * 1e6),
        ("noise_statement", margin),
    ]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--dir", help="folder with testmode_readings.txt and testmode_sp.txt "
                                  "(default: $SIGNOFF_DIR)")
    ap.add_argument("--diff", action="store_true", help="the differential macro (dawlet_diff)")
    ap.add_argument("--repeats", type=int, default=REPEATS,
                    help=f"the repeats the readings average (default {REPEATS}, the tester's reading)")
    ap.add_argument("--noise", action="store_true", help="also the reading's noise, from the densities "
                                                         "testmode_noise_in.txt and testmode_noise_out.txt")
    args = ap.parse_args(argv)
    if args.repeats < 1:
        print(f"testproc: error: --repeats {args.repeats}: at least one repeat", file=sys.stderr)
        return 2
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("testproc: error: no input folder: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    rfile = os.path.join(folder, "testmode_readings.txt")
    sfile = os.path.join(folder, "testmode_sp.txt")
    try:
        readings = read_values(rfile)
        sparams = read_values(sfile)
    except Unreadable as e:
        print(f"testproc: error: {e}", file=sys.stderr)
        return 2
    figures, errors = judge(readings, sparams, rfile, sfile, args.diff, args.repeats)
    if errors:
        for e in errors:
            print(f"testproc: error: {e}", file=sys.stderr)
        unreadable = all(e.startswith(("missing reading", "unreadable reading")) for e in errors)
        return 2 if unreadable else 1
    if args.noise:
        values = dict(figures)
        steps = {(tap, level): values[f"step_{tap}_{level}_uv"] * 1e-6 for tap in ("in", "out")
                 for level in ("lo", "up")}
        try:
            figures += noise_figures(folder, steps, args.diff)
        except Unreadable as e:
            print(f"testproc: error: {e}", file=sys.stderr)
            return 2
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
