#!/usr/bin/env python3
"""Dawlet production test procedure (design review R10): gain from the test-mode detector readings.

The tester sets test mode (en=1, tm=1), and for each tap (tap=0 input tap on rfin, tap=1 output tap on
rfout) reads vdet - vdetref three times: source off, lower level, upper level 6 dB higher. A step is a
reading at a level less the reading with the source off. The follower detects v^2, so on each tap the upper
step over the lower step is 4 (6 dB in power, 10 log10 4 = 6.02 dB) while the detector is in its square-law
region and nothing ahead of it compresses. The gain is 10 log10(output tap's upper step / input tap's upper
step): the taps and the detector are common, so this is the power ratio of rfout to rfin, S21 - 20 log|1+S11|
(architecture, "Test-mode error").

Rules (every one is an error with its reason on stderr, a non-zero exit and no figures):
  - every reading present, once, and a finite number;
  - every step positive and at or above its floor: 100 uV at the upper level (R3: the input tap's upper
    step), 25 uV at the lower level (the upper floor over 4, as the law puts it); the same floors on both
    taps;
  - the law, 10 log10(upper step / lower step), within 0.10 dB of 6.02 dB on the output tap (its upper
    level carries the largest swing: 0.10 dB here is about 0.13 dB of departure at the upper level, inside
    the 0.15 dB share of the error budget) and within 0.50 dB on the input tap (its lower step is about
    30 uV, where 1 uV of meter error alone is 0.15 dB).

Input, in one folder (the testmode bench writes both; lines "name = number", as ngspice's print writes;
blank lines and lines starting with '*' or '#' are skipped):
  testmode_readings.txt  in_off in_lo in_up out_off out_lo out_up (volts, vdet - vdetref)
  testmode_sp.txt        s21_re s21_im (S21 at 2.44 GHz, amplifier mode; s11_re s11_im optional)
The folder is --dir, else $SIGNOFF_DIR (as the bench's post script).

Output, "name = number": testmode_gain_db, s21_db, gain_error_db = |testmode_gain_db - s21_db|, the four
steps in uV, smallest_step_uv, law_in_db, law_out_db, and match_term_db = 20 log10|1 + S11| when S11 is given.
Exit status: 0 pass; 1 a reading outside the rules; 2 an input that cannot be read.
"""
import argparse
import math
import os
import sys

READINGS = ("in_off", "in_lo", "in_up", "out_off", "out_lo", "out_up")
SPARAMS = ("s21_re", "s21_im")
SPARAMS_OPTIONAL = ("s11_re", "s11_im")
LAW_DB = 10 * math.log10(4)                    # 6.0206 dB: the upper level is 6 dB above the lower
LAW_TOL_DB = {"in": 0.50, "out": 0.10}         # looser on the input tap, tight on the output tap
FLOOR_V = {"lo": 25e-6, "up": 100e-6}          # R3: 100 uV at the upper level; the lower is a quarter
TAP_NAME = {"in": "input tap", "out": "output tap"}
LEVEL_NAME = {"lo": "lower level", "up": "upper level"}


class Unreadable(Exception):
    """An input file that is missing or cannot be parsed."""


def read_values(path):
    """Read 'name = number' lines; blank lines and comments ('*' or '#' first) are skipped, anything
    else is an error."""
    try:
        with open(path, encoding="utf-8") as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise Unreadable(f"cannot read {path}: {e.strerror}") from e
    values = {}
    for n, line in enumerate(lines, 1):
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


def number(values, name, where, errors):
    """The named value as a finite float, or None with the reason appended to errors."""
    if name not in values:
        errors.append(f"missing reading: {name} is not in {where}")
        return None
    try:
        x = float(values[name])
    except ValueError:
        errors.append(f"unreadable reading: {name} = {values[name]!r} in {where} is not a number")
        return None
    if not math.isfinite(x):
        errors.append(f"unreadable reading: {name} = {values[name]} in {where} is not a finite number")
        return None
    return x


def judge(readings, sparams, rfile="readings", sfile="sp"):
    """Apply the rules. Returns (figures, errors): figures is an ordered list of (name, value), empty
    when errors holds any reason."""
    errors = []
    r = {k: number(readings, k, rfile, errors) for k in READINGS}
    s = {k: number(sparams, k, sfile, errors) for k in SPARAMS}
    s11 = None
    if any(k in sparams for k in SPARAMS_OPTIONAL):
        s11 = {k: number(sparams, k, sfile, errors) for k in SPARAMS_OPTIONAL}
    if errors:
        return [], errors

    steps = {}
    for tap in ("in", "out"):
        for level in ("lo", "up"):
            step = r[f"{tap}_{level}"] - r[f"{tap}_off"]
            steps[tap, level] = step
            what = f"{TAP_NAME[tap]}, {LEVEL_NAME[level]}"
            if step <= 0:
                errors.append(f"negative step: {what}: {tap}_{level} - {tap}_off = {step * 1e6:.3f} uV "
                              f"(the detector's output must rise with the level)")
            elif step < FLOOR_V[level]:
                errors.append(f"step under its floor: {what}: {step * 1e6:.3f} uV, "
                              f"floor {FLOOR_V[level] * 1e6:.0f} uV")
    law = {}
    for tap in ("in", "out"):
        lo, up = steps[tap, "lo"], steps[tap, "up"]
        if lo <= 0 or up <= 0:
            continue
        law[tap] = 10 * math.log10(up / lo)
        if abs(law[tap] - LAW_DB) > LAW_TOL_DB[tap]:
            errors.append(f"outside the square law: {TAP_NAME[tap]}: upper step over lower step is "
                          f"{up / lo:.4f} ({law[tap]:.3f} dB), wanted 4 ({LAW_DB:.3f} dB) "
                          f"within {LAW_TOL_DB[tap]:.2f} dB")
    s21_mag = math.hypot(s["s21_re"], s["s21_im"])
    if s21_mag <= 0:
        errors.append("unreadable reading: S21 is zero")
    if errors:
        return [], errors

    gain = 10 * math.log10(steps["out", "up"] / steps["in", "up"])
    s21_db = 20 * math.log10(s21_mag)
    figures = [
        ("testmode_gain_db", gain),
        ("s21_db", s21_db),
        ("gain_error_db", abs(gain - s21_db)),
        ("step_in_lo_uv", steps["in", "lo"] * 1e6),
        ("step_in_up_uv", steps["in", "up"] * 1e6),
        ("step_out_lo_uv", steps["out", "lo"] * 1e6),
        ("step_out_up_uv", steps["out", "up"] * 1e6),
        ("smallest_step_uv", min(steps.values()) * 1e6),
        ("law_in_db", law["in"]),
        ("law_out_db", law["out"]),
    ]
    if s11 is not None:
        figures.append(("match_term_db", 20 * math.log10(abs(complex(1 + s11["s11_re"], s11["s11_im"])))))
    return figures, []


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--dir", help="folder with testmode_readings.txt and testmode_sp.txt "
                                  "(default: $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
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
    figures, errors = judge(readings, sparams, rfile, sfile)
    if errors:
        for e in errors:
            print(f"testproc: error: {e}", file=sys.stderr)
        unreadable = all(e.startswith(("missing reading", "unreadable reading")) for e in errors)
        return 2 if unreadable else 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
