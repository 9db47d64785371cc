#!/usr/bin/env python3
"""Writes the synthetic Touchstone cases of tests/test_ctspiral.py (numpy only, not scikit-rf). The
garbled file beside them is written by hand.

The network: two coupled halves from the ends a (port 1) and b (port 2) to the tap, which is the
ports' ground, with a shunt C at each end and Cp across them, in 50 ohm. Port currents run into a
and into b, so a current into b runs against the differential current (a to b) and Z12 = -j w M:
  Z_series = [[Ra + j w La, -j w M], [-j w M, Rb + j w Lb]]
  Y = Z_series^-1 + [[j w (Ca + Cp), -j w Cp], [-j w Cp, j w (Cb + Cp)]]
  S = (I - Z0 Y)(I + Z0 Y)^-1
Files:
  ct.s2p            La = Lb = 3 nH, k = 0.7 (M = 2.1 nH), Ra = Rb = 2.5 ohm, Ca = Cb = 60 fF, Cp = 15 fF
  ct_series.s2p     the same halves with no shunt C (no self-resonance)
  ct_uneven.s2p     La = 3.0 nH, Lb = 3.3 nH, M = 2.0 nH, Ra = 2.2 ohm, Rb = 2.8 ohm, Ca = 70 fF,
                    Cb = 40 fF, Cp = 10 fF
  ct_uneven_swapped.s2p  the same network with a and b exchanged
  ct_reversed.s2p   as ct.s2p with M = -2.1 nH: half b wound the wrong way
Frequencies: 0.1 to 0.4 GHz, 0.5 to 1.0 GHz in 50 MHz steps (the points L_a, L_b and M are averaged
over), 1.5 to 2.5 GHz with 2.44 GHz itself, 3.0 to 6.5 GHz, 10 MHz steps from 7.0 to 7.8 GHz around
ct.s2p's differential resonance (7.428 GHz), then to 10 GHz.

  python3 tests/cases/ctspiral/make_cases.py [FOLDER]     (default: this script's folder)
"""
import os
import sys

import numpy as np

Z0 = 50.0
EVEN = dict(la=3e-9, lb=3e-9, m=2.1e-9, ra=2.5, rb=2.5, ca=60e-15, cb=60e-15, cp=15e-15)
UNEVEN = dict(la=3.0e-9, lb=3.3e-9, m=2.0e-9, ra=2.2, rb=2.8, ca=70e-15, cb=40e-15, cp=10e-15)


def grid():
    g = [0.1, 0.2, 0.3, 0.4]
    g += [0.5 + 0.05 * i for i in range(11)]
    g += [1.5, 2.0, 2.4, 2.44, 2.5]
    g += [3.0 + 0.5 * i for i in range(8)]             # 3.0 .. 6.5
    g += [7.0 + 0.01 * i for i in range(81)]           # 7.00 .. 7.80
    g += [8.0 + 0.5 * i for i in range(5)]             # 8.0 .. 10.0
    return np.round(np.array(g), 6) * 1e9


def s_params(f, la, lb, m, ra, rb, ca, cb, cp):
    eye = np.eye(2)
    out = []
    for fk in f:
        w = 2 * np.pi * fk
        zs = np.array([[ra + 1j * w * la, -1j * w * m], [-1j * w * m, rb + 1j * w * lb]])
        y = np.linalg.inv(zs) + np.array([[1j * w * (ca + cp), -1j * w * cp],
                                          [-1j * w * cp, 1j * w * (cb + cp)]])
        out.append((eye - Z0 * y) @ np.linalg.inv(eye + Z0 * y))
    return out


def write(path, f, s, title):
    lines = [f"! {title}", "! written by tests/cases/ctspiral/make_cases.py", "# Hz S RI R 50"]
    for fk, sk in zip(f, s):
        vals = []
        for i, j in ((0, 0), (1, 0), (0, 1), (1, 1)):     # 2-port order: S11 S21 S12 S22
            vals += [sk[i, j].real, sk[i, j].imag]
        lines.append(f"{fk:.9g} " + " ".join(f"{x:.12e}" for x in vals))
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.path.dirname(os.path.abspath(__file__))
    f = grid()
    even = ("coupled halves: La = Lb = 3 nH, M = 2.1 nH, Ra = Rb = 2.5 ohm, Ca = Cb = 60 fF, "
            "Cp = 15 fF, the tap grounded, 50 ohm")
    write(os.path.join(folder, "ct.s2p"), f, s_params(f, **EVEN), even)
    write(os.path.join(folder, "ct_series.s2p"), f,
          s_params(f, **dict(EVEN, ca=0.0, cb=0.0, cp=0.0)), even + "; no shunt C")
    uneven = ("coupled halves: La = 3.0 nH, Lb = 3.3 nH, M = 2.0 nH, Ra = 2.2 ohm, Rb = 2.8 ohm, "
              "Ca = 70 fF, Cb = 40 fF, Cp = 10 fF, the tap grounded, 50 ohm")
    write(os.path.join(folder, "ct_uneven.s2p"), f, s_params(f, **UNEVEN), uneven)
    swapped = dict(UNEVEN, la=UNEVEN["lb"], lb=UNEVEN["la"], ra=UNEVEN["rb"], rb=UNEVEN["ra"],
                   ca=UNEVEN["cb"], cb=UNEVEN["ca"])
    write(os.path.join(folder, "ct_uneven_swapped.s2p"), f, s_params(f, **swapped),
          uneven + "; ends swapped")
    write(os.path.join(folder, "ct_reversed.s2p"), f, s_params(f, **dict(EVEN, m=-2.1e-9)),
          even.replace("M = 2.1 nH", "M = -2.1 nH (half b wound the wrong way)"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
