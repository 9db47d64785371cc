#!/usr/bin/env python3
"""L, Q and self-resonance of a two-port spiral from its Touchstone file (scikit-rf).

  L   = Im(-1/Y12) / omega, averaged over the points from 0.5 to 1 GHz (l_nh); also the same
        at 2.44 GHz (l_f0_nh, Y12 interpolated linearly), where tools/spiral.py sets the
        models' L (their skin sections add inductance below 2.44 GHz, so l_nh reads higher)
  Q   = -Im(Y11) / Re(Y11) at 2.44 GHz (Y11 interpolated linearly between the two points
        around it), port 2 shorted: the spiral as seen from port 1
  SRF = the first frequency where Im(Y11) turns from negative (inductive) to positive,
        interpolated; printed only when the sweep crosses it
(the lecture chapter "High frequency passive devices", parameter extraction of the pi circuit).

The centre-tapped spiral (--diff), a two-port between its ends a and b with the tap at AC ground
(the same chapter, the 3-terminal inductor's "Model parameter extraction" and "Single-ended vs.
diff.-mode inductance"), Z = Y^-1:
  Z_dd    = Z11 + Z22 - Z12 - Z21, the impedance between the ends
  L_dd    = Im(Z_dd) / omega and Q_dd = Im(Z_dd) / Re(Z_dd) at 2.44 GHz (interpolated linearly)
  L_a, L_b = Im(Z11) / omega, Im(Z22) / omega; M = -Im(Z12 + Z21) / (2 omega), each averaged over
          0.5 to 1 GHz (a current into b runs against the differential current, hence the sign);
          k = M / sqrt(L_a L_b); L_dd = L_a + L_b + 2 M
  SRF_dd  = where Im(Z_dd) turns from positive to negative, read as the zero of Im(1/Z_dd), which
          passes through it smoothly where Im(Z_dd) changes sign through a pole
A negative M (a half wired the wrong way, so that L_dd falls below L_a + L_b) is an error, as is a
k of 1 or more. Whatever sits in series with the tap (a tap lead) is in both L_a and L_b and off M;
L_dd does not see it.

  extract.py FILE.s2p [--name lg]    prints l_nh, l_f0_nh, q and srf_ghz (as lg_l_nh ... with
                                     --name); srf_ghz only where the sweep crosses it
  extract.py FILE.s2p --diff [--name ld]
                                     prints l_half_nh (the mean of L_a and L_b), m_nh, k, l_dd_nh,
                                     q_dd and srf_ghz (the differential one, where crossed)
  extract.py --bench                 reads lg.s2p, ls.s2p, ld.s2p from $SIGNOFF_DIR (default: the
                                     current folder), the inductors bench's post script; there
                                     every spiral's srf_ghz is required
  extract.py --bench diff            the same for the differential macro's inductors bench: lg.s2p
                                     and ls.s2p as above, ld.s2p (the centre-tapped load) as --diff
Lines are "name = number". Exits 2 with a message (never a traceback) on a file it cannot read:
missing, not UTF-8 text (UTF-16, cp1252), not Touchstone, not S-parameters (the option line is read
here: Y, Z, H and G files are refused, since scikit-rf 2.3 mis-scales version-1 Y data by R), a
reference impedance that is not a positive real number, non-finite data (nan, inf), frequencies that
are not positive and increasing; on a sweep with no point from 0.5 to 1 GHz, one that does not cover
2.44 GHz, a network that is not inductive from 0.5 to 1 GHz, and (--bench) a sweep that misses a
self-resonance.
Q is unbounded where Re(Y11) at 2.44 GHz is at most |Im(Y11)|/Q_MAX (1e4: no on-chip spiral comes
near; below it the data's own rounding sets the figure, 1e7 to 1e13 for a lossless network written
to 7 digits): a lossless inductor. It is then printed as "q = inf" with a note on stderr, and
--bench, whose rows need a finite Q, exits 2 naming the spiral.
"""
import argparse
import math
import os
import sys
import warnings

import numpy as np

F_LO, F_HI = 0.5e9, 1.0e9
F_Q = 2.44e9
Q_MAX = 1e4
BENCH_SETS = {"single": (("lg", False), ("ls", False), ("ld", False)),
              "diff": (("lg", False), ("ls", False), ("ld", True))}
UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}


class ExtractError(Exception):
    pass


def option_line(path):
    """Check the file's text and its option line ("# unit parameter format R z0", read here, not by
    scikit-rf): UTF-8 text, S-parameters, a positive real reference. No option line is the standard's
    default, "# GHz S MA R 50"."""
    try:
        with open(path, "rb") as fh:
            raw = fh.read()
    except OSError as exc:
        raise ExtractError(f"{path}: cannot read: {exc.strerror}")
    if raw.startswith((b"\xff\xfe", b"\xfe\xff")) or b"\x00" in raw:
        raise ExtractError(f"{path}: UTF-16 (or another wide encoding): not a readable Touchstone file")
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as exc:
        raise ExtractError(f"{path}: not UTF-8 text (byte 0x{raw[exc.start]:02x} at offset {exc.start}; "
                           "cp1252?): not a readable Touchstone file")
    options = [ln.split("!", 1)[0].strip() for ln in text.splitlines() if ln.lstrip().startswith("#")]
    if len(options) > 1:
        raise ExtractError(f"{path}: {len(options)} option lines: not a readable Touchstone file")
    tokens = options[0][1:].upper().split() if options else []
    param, z0 = "S", 50.0
    k = 0
    while k < len(tokens):
        tok = tokens[k]
        if tok == "R":
            if k + 1 >= len(tokens):
                raise ExtractError(f"{path}: option line ends after R: not a readable Touchstone file")
            try:
                z0 = float(tokens[k + 1])
            except ValueError:
                raise ExtractError(f"{path}: reference {tokens[k + 1]!r} on the option line is not a "
                                   "number: not a readable Touchstone file")
            k += 2
            continue
        if tok in ("S", "Y", "Z", "H", "G"):
            param = tok
        elif tok not in UNITS and tok not in ("MA", "DB", "RI"):
            raise ExtractError(f"{path}: option line token {tok!r} is not Touchstone: "
                               "not a readable Touchstone file")
        k += 1
    if param != "S":
        raise ExtractError(f"{path}: {param}-parameter data: only S-parameter files are read "
                           "(convert to S first; scikit-rf 2.3 mis-scales version-1 Y and Z data)")
    if not (math.isfinite(z0) and z0 > 0):
        raise ExtractError(f"{path}: reference impedance R {z0:g}: a positive finite number is needed")
    return z0


def read(path):
    """Frequencies (Hz) and Y-parameters (N x 2 x 2) of a 2-port Touchstone S-parameter file."""
    import skrf
    if not os.path.isfile(path):
        raise ExtractError(f"{path}: no such file")
    z0 = option_line(path)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            net = skrf.Network(path)
    except Exception as exc:            # scikit-rf raises many kinds on a bad file
        raise ExtractError(f"{path}: not a readable Touchstone file ({type(exc).__name__}: {exc})")
    if net.nports != 2:
        raise ExtractError(f"{path}: {net.nports}-port data, a 2-port file is needed")
    f = np.asarray(net.f, dtype=float)
    s = np.asarray(net.s)
    if f.size < 2:
        raise ExtractError(f"{path}: fewer than two frequencies")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(s)):
        bad = int(np.count_nonzero(~np.isfinite(s)) + np.count_nonzero(~np.isfinite(f)))
        raise ExtractError(f"{path}: non-finite data (nan or inf) in {bad} value(s)")
    if f[0] <= 0:
        raise ExtractError(f"{path}: frequencies must be positive (first {f[0]:g} Hz)")
    if np.any(np.diff(f) <= 0):
        raise ExtractError(f"{path}: frequencies are not increasing")
    # Y = (I - S)(I + S)^-1 / z0 for one real reference at both ports (done here, not by scikit-rf)
    eye = np.eye(2)
    try:
        y = np.array([(eye - sk) @ np.linalg.inv(eye + sk) / z0 for sk in s])
    except np.linalg.LinAlgError:
        raise ExtractError(f"{path}: S + I is singular at some frequency: no Y-parameters")
    if not np.all(np.isfinite(y)):
        raise ExtractError(f"{path}: Y-parameters are not finite (S + I near singular)")
    return f, y


def extract(f, y, name=""):
    """Dictionary of l_nh, q and (if crossed) srf_ghz."""
    w = 2 * np.pi * f
    sel = (f >= F_LO * (1 - 1e-9)) & (f <= F_HI * (1 + 1e-9))
    if not np.any(sel):
        raise ExtractError(f"{name}: no point from 0.5 to 1 GHz (sweep {f[0]:.4g} to {f[-1]:.4g} Hz)")
    y12 = y[:, 0, 1]
    if np.any(y12[sel] == 0):
        raise ExtractError(f"{name}: Y12 is zero: the two ports are not connected")
    l = np.mean(np.imag(-1.0 / y12[sel]) / w[sel])
    if not l > 0:
        raise ExtractError(f"{name}: Im(-1/Y12) is not positive from 0.5 to 1 GHz (L = {l:g} H): "
                           "not an inductor")
    if not (f[0] <= F_Q <= f[-1]):
        raise ExtractError(f"{name}: the sweep ({f[0]:.4g} to {f[-1]:.4g} Hz) does not cover 2.44 GHz")
    y11 = y[:, 0, 0]
    y11q = np.interp(F_Q, f, y11.real) + 1j * np.interp(F_Q, f, y11.imag)
    if y11q.real <= abs(y11q.imag) / Q_MAX:
        if y11q.real < -abs(y11q.imag) / Q_MAX:
            raise ExtractError(f"{name}: Re(Y11) at 2.44 GHz is negative ({y11q.real:g} S): "
                               "an active network, not an inductor")
        q = math.inf                    # lossless within the data's precision
    else:
        q = -y11q.imag / y11q.real
    y12q = np.interp(F_Q, f, y12.real) + 1j * np.interp(F_Q, f, y12.imag)
    out = {"l_nh": l * 1e9, "l_f0_nh": np.imag(-1.0 / y12q) / (2 * np.pi * F_Q) * 1e9, "q": q}
    im = y11.imag
    cross = np.nonzero((im[:-1] < 0) & (im[1:] >= 0))[0]
    if cross.size:
        i = cross[0]
        out["srf_ghz"] = (f[i] + (f[i + 1] - f[i]) * (-im[i]) / (im[i + 1] - im[i])) * 1e-9
    return out


def extract_diff(f, y, name=""):
    """Dictionary of l_half_nh, m_nh, k, l_dd_nh, q_dd and (if crossed) srf_ghz of a centre-tapped
    spiral: port 1 at a, port 2 at b, the tap grounded."""
    w = 2 * np.pi * f
    sel = (f >= F_LO * (1 - 1e-9)) & (f <= F_HI * (1 + 1e-9))
    if not np.any(sel):
        raise ExtractError(f"{name}: no point from 0.5 to 1 GHz (sweep {f[0]:.4g} to {f[-1]:.4g} Hz)")
    if not (f[0] <= F_Q <= f[-1]):
        raise ExtractError(f"{name}: the sweep ({f[0]:.4g} to {f[-1]:.4g} Hz) does not cover 2.44 GHz")
    det = y[:, 0, 0] * y[:, 1, 1] - y[:, 0, 1] * y[:, 1, 0]
    if np.any(det == 0):
        raise ExtractError(f"{name}: Y is singular at some frequency: no Z-parameters")
    z = np.linalg.inv(y)
    if not np.all(np.isfinite(z)):
        raise ExtractError(f"{name}: Z-parameters are not finite (Y near singular)")
    la = np.mean(z[sel, 0, 0].imag / w[sel])
    lb = np.mean(z[sel, 1, 1].imag / w[sel])
    m = np.mean(-(z[sel, 0, 1] + z[sel, 1, 0]).imag / (2 * w[sel]))
    if not (la > 0 and lb > 0):
        raise ExtractError(f"{name}: Im(Z11)/omega = {la:g} H, Im(Z22)/omega = {lb:g} H from 0.5 to "
                           "1 GHz: not an inductor on both halves")
    k = m / math.sqrt(la * lb)
    if m <= 0:
        raise ExtractError(f"{name}: the halves' mutual inductance is negative (M = {m*1e9:.4g} nH, "
                           f"k = {k:.4g}): L_dd falls below L_a + L_b, a half is wired the wrong way")
    if k >= 1:
        raise ExtractError(f"{name}: k = {k:.4g} from 0.5 to 1 GHz: a coupling of 1 or more is "
                           "not a pair of inductors")
    zdd = z[:, 0, 0] + z[:, 1, 1] - z[:, 0, 1] - z[:, 1, 0]
    zq = np.interp(F_Q, f, zdd.real) + 1j * np.interp(F_Q, f, zdd.imag)
    if zq.real <= abs(zq.imag) / Q_MAX:
        if zq.real < -abs(zq.imag) / Q_MAX:
            raise ExtractError(f"{name}: Re(Z_dd) at 2.44 GHz is negative ({zq.real:g} ohm): "
                               "an active network, not an inductor")
        q = math.inf
    else:
        q = zq.imag / zq.real
    if not zq.imag > 0:
        raise ExtractError(f"{name}: Im(Z_dd) at 2.44 GHz is not positive ({zq.imag:g} ohm): "
                           "the differential mode is not inductive there")
    out = {"l_half_nh": 0.5 * (la + lb) * 1e9, "m_nh": m * 1e9, "k": k,
           "l_dd_nh": zq.imag / (2 * np.pi * F_Q) * 1e9, "q_dd": q}
    with np.errstate(divide="ignore", invalid="ignore"):
        im = (1.0 / zdd).imag
    cross = np.nonzero((im[:-1] < 0) & (im[1:] >= 0))[0]
    if cross.size:
        i = cross[0]
        out["srf_ghz"] = (f[i] + (f[i + 1] - f[i]) * (-im[i]) / (im[i + 1] - im[i])) * 1e-9
    return out


def report(path, name, need_srf=False, diff=False):
    f, y = read(path)
    res = (extract_diff if diff else extract)(f, y, path)
    if need_srf and "srf_ghz" not in res:
        raise ExtractError(f"{path}: no self-resonance up to {f[-1]*1e-9:.4g} GHz: "
                           "extend the sweep")
    q = res["q_dd" if diff else "q"]
    if math.isinf(q):
        part = "Re(Z_dd)" if diff else "Re(Y11)"
        ref = "|Im(Z_dd)|" if diff else "|Im(Y11)|"
        note = (f"{path}: Q unbounded: {part} at 2.44 GHz is under {ref}/{Q_MAX:g}, "
                "a lossless inductor")
        if need_srf:
            raise ExtractError(note + ": the bench needs a finite Q")
        print(f"extract.py: note: {note}", file=sys.stderr)
    pre = f"{name}_" if name else ""
    return [f"{pre}{k} = {v:.6g}" for k, v in res.items()]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file", nargs="?", help="2-port Touchstone file")
    ap.add_argument("--name", default="", help="prefix of the printed names")
    ap.add_argument("--diff", action="store_true",
                    help="a centre-tapped spiral: port 1 at a, port 2 at b, the tap grounded")
    ap.add_argument("--bench", nargs="?", const="single", metavar="SET",
                    help="read lg.s2p, ls.s2p, ld.s2p from $SIGNOFF_DIR (default: .); SET diff "
                         "reads ld.s2p as a centre-tapped spiral")
    a = ap.parse_args(argv)
    try:
        if a.bench:
            if a.file:
                raise ExtractError("--bench takes no file")
            if a.diff:
                raise ExtractError("--diff reads one file; --bench diff reads the set")
            if a.bench not in BENCH_SETS:
                raise ExtractError(f"--bench {a.bench}: the sets are {', '.join(BENCH_SETS)}")
            folder = os.environ.get("SIGNOFF_DIR") or "."
            lines = []
            for n, diff in BENCH_SETS[a.bench]:
                lines += report(os.path.join(folder, f"{n}.s2p"), n, need_srf=True, diff=diff)
        elif a.file:
            lines = report(a.file, a.name, diff=a.diff)
        else:
            raise ExtractError("give a Touchstone file or --bench")
    except ExtractError as exc:
        print(f"extract.py: error: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
