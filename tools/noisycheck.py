#!/usr/bin/env python3
"""Dawlet's noisy test-mode check: the tester's reading in one transient per tap with the detector gate
resistors' thermal noise injected, judged by the production test procedure (tools/testproc.py).

Run by the sign-off tool as the command bench testmode_noisy, once per corner, from the project's root,
with SIGNOFF_HEADER (the corner's models and parameters), SIGNOFF_NETLIST (the core as signed off) and
SIGNOFF_DIR; --diff for dawlet_diff. ngspice's devices are silent in transient, so each gate resistor
gets a current source in parallel: a seeded Gaussian sequence (trrandom) held for TS, whose one-sided
density 2 sigma^2 TS (flat to well above the reading's band) is the resistor's own 4kT/R at the corner.
That density comes from a .noise run of a lone copy of the resistor (its open-circuit voltage density
over its resistance from an operating point), which also prints the resistor's noise temperature over
the circuit's as a check that the kit's resistor is noisy. Every other device stays silent, so the
check is a lower bound on the reading's noise; testproc --noise in the testmode bench gives the whole.

The deck is the testmode bench's circuit, ports, pins and meter, with the tester's tone (the bench's
levels) stepped through the reading as testproc's timing gives it: off, then REPEATS times lower level,
upper level, off; the tester reads testproc.REPEATS repeats, this check 2. The
readings go to testproc's rules; the gain error is printed from the steps also when a rule refuses the
reading, so that a refused reading still shows how far it lay from S21.

Prints (name = value): accepted (1 when testproc accepts the readings, else 0, its reasons on stderr),
gain_error_db, testmode_gain_db, the four steps in uV, resistors (how many had noise put in) and
resistor_tn_ratio (the sized resistors' noise temperature over the circuit's, the lowest).
Exit status: 0 with every figure printed; 1 on a failed simulation or a netlist without the resistors.
"""
import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import testproc  # noqa: E402

BOLTZMANN = 1.380649e-23
SEED = 20261226                            # the noise's fixed seed (the output tap's, one more)
HOLD = 1e-9                                # trrandom's hold time: flat to 0.3 GHz within 1.3 dB
REPEATS = 2                                # repeats the transient runs (the tester reads testproc.REPEATS)
# The gate resistors, the taps' holds, by the two nets they join inside the detector block; an extracted
# netlist is flat and names a block's nets with the block's instance (xdet_).
MACROS = {
    "dawlet": {"cell": "dawlet_core", "block": "lna_detector", "prefix": "xdet_", "bench": "benches/testmode.sp",
               "resistors": (("vb", "hi"), ("vb", "ho"))},
    "dawlet_diff": {"cell": "dawlet_diff_core", "block": "lna_detector_diff", "prefix": "xdet_",
                    "bench": "benches/diff/testmode.sp",
                    "resistors": (("tip1", "hip"), ("tin1", "hin"), ("top1", "hop"), ("ton1", "hon"))},
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"singular matrix|no such vector|is not converging", re.IGNORECASE)
RPPD = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+(.*)$", re.IGNORECASE)


class Failed(Exception):
    """A simulation, or a netlist, that does not give the check its figures."""


def need_env(name):
    value = os.environ.get(name, "")
    if not value:
        raise Failed(f"{name} is not set: run as the sign-off tool's command bench "
                     f"(signoff sim signoff/dawlet.toml testmode_noisy --corner tt)")
    return value


def run(folder, name, deck, want):
    """Write folder/name.sp, run ngspice there and return the figures in want, printed "name = value"."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as fh:
        fh.write(deck.rstrip() + "\n.end\n")
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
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
    missing = [w for w in want if w not in values or not math.isfinite(values[w])]
    if missing:
        raise Failed(f"{name}: ngspice printed no finite {', '.join(missing)}; see {log}")
    return values


def gate_resistors(lines, macro):
    """Indices and fields of the gate resistors' lines: inside the block's .subckt in a hierarchical
    netlist, or with the block's net prefix in a flat one. Every pair must be found once."""
    spec = MACROS[macro]
    want = {frozenset(p): p for p in spec["resistors"]}
    found, inside, flat = {}, False, not any(
        ln.lower().startswith(f".subckt {spec['block']} ") for ln in lines)
    for i, line in enumerate(lines):
        low = line.strip().lower()
        if low.startswith(".subckt "):
            inside = low.split()[1] == spec["block"]
        elif low.startswith(".ends"):
            inside = False
        m = RPPD.match(line.strip())
        if not m or not (inside or flat):
            continue
        a, b = m.group(2), m.group(3)
        if flat:
            if not (a.startswith(spec["prefix"]) and b.startswith(spec["prefix"])):
                continue
            a, b = a[len(spec["prefix"]):], b[len(spec["prefix"]):]
        key = frozenset((a, b))
        if key in want:
            if key in found:
                raise Failed(f"two rppd join {' and '.join(sorted(key))} in the netlist")
            found[key] = (i, m.group(2), m.group(3), m.group(5))
    missing = [" and ".join(want[k]) for k in want if k not in found]
    if missing:
        raise Failed(f"no gate resistor joins {'; '.join(missing)} in {spec['block']}")
    return [found[k] for k in want]


def size(folder, header, params, temp):
    """The lone resistor's current-noise density (A^2/Hz) and noise temperature over temp."""
    deck = "\n".join([
        "* Dawlet noisy check: a lone gate resistor",
        f".include {header}",
        f"Xr a 0 0 rppd {params}",
        "Ir 0 a dc 1u ac 1",
        ".control",
        "op",
        "let r_ohm = v(a)/1u",
        "print r_ohm",
        "option sparse",
        "noise v(a) ir lin 3 1e5 1e6",
        "setplot noise1",
        "let en_v = onoise_spectrum[1]",
        "print en_v",
        ".endc",
    ])
    v = run(folder, "resistor", deck, ("r_ohm", "en_v"))
    r, e = v["r_ohm"], v["en_v"]
    return (e / r) ** 2, e * e / (4 * BOLTZMANN * (temp + 273.15) * r)


def level(root, macro):
    """The tester's lower level (V peak EMF, a pin), the testmode bench's ainj."""
    path = os.path.join(root, MACROS[macro]["bench"])
    m = re.search(r"^\.param\b.*\bainj=(\S+)", open(path).read(), re.MULTILINE | re.IGNORECASE)
    if not m:
        raise Failed(f"{path}: no .param ainj")
    return float(m.group(1))


def tone(vinj):
    """Series sources of the tester's tone through the reading: each level starts on a whole cycle."""
    wins, _ = testproc.windows()
    lead = testproc.LEAD
    interval = testproc.SETTLE + testproc.WINDOW
    levels = [0.0] + [vinj, 2 * vinj, 0.0] * REPEATS
    lines, node, prev = [], "0", 0.0
    for k, level in enumerate(levels[1:], 1):
        start = lead + testproc.WINDOW + (k - 1) * interval
        lines.append(f"Vt{k} tt{k} {node} dc 0 sin(0 {level - prev:.6g} {testproc.F0:.6g} "
                     f"{start / testproc.F0:.12g})")
        node, prev = f"tt{k}", level
    stop = lead + testproc.WINDOW + len(levels[1:]) * interval
    return lines, node, stop / testproc.F0


def window_names(tap):
    names = [f"{tap}_off_0"]
    for k in range(1, REPEATS + 1):
        names += [f"{tap}_lo_{k}", f"{tap}_up_{k}", f"{tap}_off_{k}"]
    return names


def averaged(windows_read):
    """The tester's readings from the windows: each level's mean over the repeats, and the off
    readings' means over the first and the last REPEATS off windows (testproc's in_off, in_off2)."""
    out = {}
    for tap in ("in", "out"):
        w = [windows_read[n] for n in window_names(tap)]
        out[f"{tap}_off"] = sum(w[0:3 * REPEATS:3]) / REPEATS
        out[f"{tap}_off2"] = sum(w[3:3 * REPEATS + 1:3]) / REPEATS
        out[f"{tap}_lo"] = sum(w[1::3]) / REPEATS
        out[f"{tap}_up"] = sum(w[2::3]) / REPEATS
    return out


def measures(tap):
    """meas lines for the reading's windows of one tap, and the names they print."""
    wins, period = testproc.windows()
    spans = [wins[0]] + [(a + k * period, b + k * period) for k in range(REPEATS) for a, b in wins[1:]]
    names = window_names(tap)
    lines = [f"meas tran {n} avg vd from={a:.12g} to={b:.12g}" for n, (a, b) in zip(names, spans)]
    return lines, names


SINGLE_TOP = """Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core
Xoff  rfin lg src drn rfout tin vdd 0 0 dawlet_offcore
Vp1 rfin  0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Rtg {tone} tin 50"""
SINGLE_SP = """sp lin 1 2.44G 2.44G
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
let s11_re = real(S_1_1)
let s11_im = imag(S_1_1)
print s21_re s21_im s11_re s11_im > testmode_sp.txt"""
DIFF_TOP = """Xcore rfin_p rfin_n lg_p lg_n g_p g_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdet vdetref en tm tap iref vdd 0 dawlet_diff_core
Xoff rfin_p rfin_n lg_p lg_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdd 0 vssls dawlet_diff_offcore
Lls vssls 0 0.5n
Vp1 rfin_p  0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfin_n  0 dc 0 ac 1 portnum 2 z0 50
Vp3 rfout_p 0 dc 0 ac 0 portnum 3 z0 50
Vp4 rfout_n 0 dc 0 ac 0 portnum 4 z0 50
Etp tgp 0 {tone} 0 1
Etn tgn 0 {tone} 0 -1
Rtgp tgp tin_p 50
Rtgn tgn tin_n 50"""
DIFF_SP = """sp lin 1 2.44G 2.44G
let sdd21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
let sdd11 = (S_1_1 - S_1_2 - S_2_1 + S_2_2)/2
let sdd21_re = real(sdd21)
let sdd21_im = imag(sdd21)
let sdd11_re = real(sdd11)
let sdd11_im = imag(sdd11)
print sdd21_re sdd21_im sdd11_re sdd11_im > testmode_sp.txt"""


def deck(header, netlist, root, macro, vdd, vinj):
    diff = macro == "dawlet_diff"
    sources, node, stop = tone(vinj)
    offcore = "circuit/dawlet_diff_offcore.sp" if diff else "circuit/dawlet_offcore.sp"
    lines = [f"* Dawlet noisy test-mode check ({macro})",
             f".include {header}",
             f".include {netlist}",
             f".include {os.path.join(root, offcore)}",
             f".include {os.path.join(root, 'benches/supply.inc')}",
             f".include {os.path.join(root, 'benches/meter.inc')}",
             (DIFF_TOP if diff else SINGLE_TOP).format(tone=node),
             *sources,
             f"Ven  en_s  0 dc {vdd}", "Ren  en_s  en 1k",
             "Vtm  tm_s  0 dc 0", "Rtm  tm_s  tm 1k",
             "Vtap tap_s 0 dc 0", "Rtap tap_s tap 1k",
             ".option reltol=1e-6 vntol=1e-9 abstol=1e-13 method=trap trtol=100",
             ".control",
             "set num_threads=1",
             # the testmode bench's tolerances: its S-parameters at the sparam bench's, its transients tight
             "option reltol=1e-4 vntol=1e-6 abstol=1e-12",
             DIFF_SP if diff else SINGLE_SP,
             "option reltol=1e-6 vntol=1e-9 abstol=1e-13 method=trap trtol=100"]
    names = []
    for tap, level in (("in", 0), ("out", vdd)):
        meas, tap_names = measures(tap)
        names += tap_names
        if tap == "out":
            # after a transient the next operating point kept the coupled load's state: reset first
            lines += ["reset", "option reltol=1e-6 vntol=1e-9 abstol=1e-13 method=trap trtol=100"]
        # a seed a tap, set after a reset (which puts back the header's)
        lines += [f"setseed {SEED + (tap == 'out')}", f"alter vtm dc = {vdd}", f"alter vtap dc = {level}",
                  "save v(vdet) v(vdetref)", f"tran 2p {stop:.12g} 0 20p",
                  "let vd = v(vdet) - v(vdetref)", *meas,
                  f"print {' '.join(tap_names)} {'>' if tap == 'in' else '>>'} testmode_windows.txt"]
    lines.append(".endc")
    return "\n".join(lines), names


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--diff", action="store_true", help="the differential macro (dawlet_diff)")
    args = ap.parse_args(argv)
    macro = "dawlet_diff" if args.diff else "dawlet"
    try:
        header, netlist = need_env("SIGNOFF_HEADER"), need_env("SIGNOFF_NETLIST")
        folder, vdd = need_env("SIGNOFF_DIR"), float(need_env("SIGNOFF_VDD"))
        temp = float(need_env("SIGNOFF_TEMP"))
        lines = open(netlist).read().splitlines()
        found = gate_resistors(lines, macro)
        sized = {}
        for _, _, _, params in found:
            if params not in sized:
                sized[params] = size(folder, header, params, temp)
        for k, (i, a, b, params) in sorted(enumerate(found), key=lambda e: -e[1][0]):
            sigma = math.sqrt(sized[params][0] / (2 * HOLD))
            lines.insert(i + 1, f"Inz{k} {a} {b} dc 0 trrandom(2 {HOLD:g} 0 {sigma:.6g} 0)")
        noisy = os.path.join(folder, "netlist_noisy.spice")
        with open(noisy, "w") as fh:
            fh.write("\n".join(lines) + "\n")
        text, names = deck(header, noisy, os.getcwd(), macro, vdd, level(os.getcwd(), macro))
        run(folder, "reading", text, ())
        windows_read = testproc.read_values(os.path.join(folder, "testmode_windows.txt"))
        missing = [n for tap in ("in", "out") for n in window_names(tap) if n not in windows_read]
        if missing:
            raise Failed(f"reading: no {', '.join(missing)} in testmode_windows.txt")
        values = averaged({k: float(v) for k, v in windows_read.items()})
        sparams = testproc.read_values(os.path.join(folder, "testmode_sp.txt"))
    except (Failed, testproc.Unreadable, OSError, ValueError) as e:
        print(f"noisycheck: error: {e}", file=sys.stderr)
        return 1
    readings = {k: repr(v) for k, v in values.items()}
    figures, errors = testproc.judge(readings, sparams, diff=args.diff, repeats=REPEATS)
    for e in errors:
        print(f"noisycheck: refused: {e}", file=sys.stderr)
    steps = testproc.corrected(values)[0]
    s = {k: float(v) for k, v in sparams.items()}
    s21 = math.hypot(s["sdd21_re" if args.diff else "s21_re"], s["sdd21_im" if args.diff else "s21_im"])
    gain = 10 * math.log10(steps["out", "up"] / steps["in", "up"]) if min(steps.values()) > 0 else float("nan")
    out = [("accepted", 0 if errors else 1), ("gain_error_db", abs(gain - 20 * math.log10(s21))),
           ("testmode_gain_db", gain)]
    out += [(f"step_{tap}_{level}_uv", steps[tap, level] * 1e6) for tap, level in steps]
    out += [("resistors", len(found)), ("resistor_tn_ratio", min(v[1] for v in sized.values()))]
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
