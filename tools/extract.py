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

  extract.py FILE.s2p [--name lg]    prints l_nh, l_f0_nh, q and srf_ghz (as lg_l_nh ... with
                                     --name); srf_ghz only where the sweep crosses it
  extract.py --bench                 reads lg.s2p, ls.s2p, ld.s2p from $SIGNOFF_DIR (default: the
                                     current folder), the inductors bench's post script; there
                                     every spiral's srf_ghz is required
Lines are "name = number". Exits 2 with a message on a file it cannot read, a sweep with no
point from 0.5 to 1 GHz, one that does not cover 2.44 GHz, a network that is not inductive from
0.5 to 1 GHz, and (--bench) a sweep that misses a self-resonance.
"""
import argparse
import os
import sys
import warnings

import numpy as np

F_LO, F_HI = 0.5e9, 1.0e9
F_Q = 2.44e9
BENCH_FILES = ("lg", "ls", "ld")


class ExtractError(Exception):
    pass


def read(path):
    """Frequencies (Hz) and Y-parameters (N x 2 x 2) of a 2-port Touchstone file."""
    import skrf
    if not os.path.isfile(path):
        raise ExtractError(f"{path}: no such file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            net = skrf.Network(path)
    except Exception as exc:            # scikit-rf raises many kinds on a bad file
        raise ExtractError(f"{path}: not a readable Touchstone file ({type(exc).__name__}: {exc})")
    if net.nports != 2:
        raise ExtractError(f"{path}: {net.nports}-port data, a 2-port file is needed")
    f = np.asarray(net.f, dtype=float)
    y = np.asarray(net.y)
    if f.size < 2 or not np.all(np.isfinite(f)) or not np.all(np.isfinite(y)):
        raise ExtractError(f"{path}: empty or non-finite data")
    if np.any(np.diff(f) <= 0):
        raise ExtractError(f"{path}: frequencies are not increasing")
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
    if y11q.real <= 0:
        raise ExtractError(f"{name}: Re(Y11) at 2.44 GHz is not positive: {y11q.real:g}")
    y12q = np.interp(F_Q, f, y12.real) + 1j * np.interp(F_Q, f, y12.imag)
    out = {"l_nh": l * 1e9, "l_f0_nh": np.imag(-1.0 / y12q) / (2 * np.pi * F_Q) * 1e9,
           "q": -y11q.imag / y11q.real}
    im = y11.imag
    cross = np.nonzero((im[:-1] < 0) & (im[1:] >= 0))[0]
    if cross.size:
        i = cross[0]
        out["srf_ghz"] = (f[i] + (f[i + 1] - f[i]) * (-im[i]) / (im[i + 1] - im[i])) * 1e-9
    return out


def report(path, name, need_srf=False):
    f, y = read(path)
    res = extract(f, y, name or path)
    if need_srf and "srf_ghz" not in res:
        raise ExtractError(f"{path}: no self-resonance up to {f[-1]*1e-9:.4g} GHz: "
                           "extend the sweep")
    pre = f"{name}_" if name else ""
    return [f"{pre}{k} = {v:.6g}" for k, v in res.items()]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file", nargs="?", help="2-port Touchstone file")
    ap.add_argument("--name", default="", help="prefix of the printed names")
    ap.add_argument("--bench", action="store_true",
                    help="read lg.s2p, ls.s2p, ld.s2p from $SIGNOFF_DIR (default: .)")
    a = ap.parse_args(argv)
    try:
        if a.bench:
            if a.file:
                raise ExtractError("--bench takes no file")
            folder = os.environ.get("SIGNOFF_DIR") or "."
            lines = []
            for n in BENCH_FILES:
                lines += report(os.path.join(folder, f"{n}.s2p"), n, need_srf=True)
        elif a.file:
            lines = report(a.file, a.name)
        else:
            raise ExtractError("give a Touchstone file or --bench")
    except ExtractError as exc:
        print(f"extract.py: error: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
