#!/usr/bin/env python3
"""Reduce the sparam bench's Touchstone file to Dawlet's S-parameter figures.

Reads dawlet.s2p from $SIGNOFF_DIR (or the folder given as the first argument) and prints, as
'name = number' lines:
  s21_db        |S21| in dB at 2.44 GHz
  s21_band_db   lowest |S21| in dB across 2.40 to 2.48 GHz
  s11_db        |S11| in dB at 2.44 GHz (design review R1 wants it under -23 dB)
  s11_band_db   highest |S11| in dB across 2.40 to 2.48 GHz
  s22_band_db   highest |S22| in dB across the band (for the datasheet)
  mu_min        lowest Edwards-Sinsky mu from 0.1 to 10 GHz
  mu_min_ghz    where it lies
  mu_inner      lowest mu from 0.5 to 10 GHz (design review R17: mu_min sits at the sweep's 0.1 GHz
                edge, set by the DC-blocked ports, and can hide a dip inside the span)
  mu_inner_ghz  where it lies
Any file it cannot read, or a frequency range the file does not cover, is an error (exit 1).
"""

import os
import sys
from pathlib import Path

import numpy as np

F0 = 2.44e9
BAND = (2.40e9, 2.48e9)
MU_SPAN = (0.1e9, 10e9)
MU_INNER_FROM = 0.5e9


def fail(message):
    print(f"reduce.py: error: {message}", file=sys.stderr)
    sys.exit(1)


def load(path):
    import skrf

    try:
        network = skrf.Network(str(path))
    except Exception as error:  # scikit-rf raises several kinds on a bad file
        fail(f"cannot read {path}: {error}")
    if network.nports != 2:
        fail(f"{path} has {network.nports} ports, not 2")
    return network


def edwards_sinsky_mu(s):
    """mu = (1 - |S11|^2) / (|S22 - conj(S11) Delta| + |S12 S21|), Delta = S11 S22 - S12 S21."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))


def figures(network):
    f, s = network.f, network.s
    if f.min() > BAND[0] or f.max() < BAND[1]:
        fail(f"the file covers {f.min() / 1e9:g} to {f.max() / 1e9:g} GHz, not the band")
    if f.min() > MU_SPAN[0] * 1.001 or f.max() < MU_SPAN[1] * 0.999:
        fail(f"the file covers {f.min() / 1e9:g} to {f.max() / 1e9:g} GHz, not 0.1 to 10 GHz")
    band = (f >= BAND[0] - 1) & (f <= BAND[1] + 1)
    if band.sum() < 3:
        fail("fewer than three points in the band")
    db = lambda x: 20 * np.log10(abs(x))
    at = lambda x: np.interp(F0, f, db(x))
    span = (f >= MU_SPAN[0] * 0.999) & (f <= MU_SPAN[1] * 1.001)
    mu = edwards_sinsky_mu(s)[span]
    inner = f[span] >= MU_INNER_FROM * 0.999
    out = {
        "s21_db": at(s[:, 1, 0]),
        "s21_band_db": db(s[band, 1, 0]).min(),
        "s11_db": at(s[:, 0, 0]),
        "s11_band_db": db(s[band, 0, 0]).max(),
        "s22_band_db": db(s[band, 1, 1]).max(),
        "mu_min": mu.min(),
        "mu_min_ghz": f[span][mu.argmin()] / 1e9,
        "mu_inner": mu[inner].min(),
        "mu_inner_ghz": f[span][inner][mu[inner].argmin()] / 1e9,
    }
    if not all(np.isfinite(value) for value in out.values()):
        fail(f"a figure is not finite: {out}")
    return out


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "dawlet.s2p"
    if not path.is_file():
        fail(f"{path} is missing: the sparam deck wrote no Touchstone file")
    for name, value in figures(load(path)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
