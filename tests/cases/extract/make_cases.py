#!/usr/bin/env python3
"""Writes the synthetic Touchstone cases of tests/test_extract.py (numpy only, not scikit-rf, so
that the reader under test does not write its own inputs). The garbled files beside them are
written by hand.

The network: a pi of a series R + L (R = 5 ohm, L = 5 nH) with a shunt C at each port
(C1 = 100 fF at port 1, C2 = 50 fF at port 2), in 50 ohm:
  Y11 = Ys + j w C1,  Y22 = Ys + j w C2,  Y12 = Y21 = -Ys,  Ys = 1 / (R + j w L)
  S = (I - Z0 Y)(I + Z0 Y)^-1
Files:
  pi.s2p           port 1 at C1; Hz, RI
  pi_swapped.s2p   the same network, ports swapped (port 1 at C2); Hz, RI
  pi_ma_ghz.s2p    as pi.s2p in GHz, MA (magnitude, angle in degrees)
  pi_to5g.s2p      as pi.s2p, swept only to 5 GHz (below the self-resonance)
  pi_from3g.s2p    as pi.s2p, swept from 3 GHz (no point from 0.5 to 1 GHz, 2.44 GHz not covered)
  pi_lossless.s2p  as pi.s2p with R = 0: a lossless inductor (Q unbounded)
  pi_y.s2p         the pi's Y-parameters ("# Hz Y RI R 50"): a Y file, to be refused
  pi_z.s2p         the pi's Z-parameters ("# Hz Z RI R 50"): a Z file, to be refused
Frequencies: 0.1 to 0.4 GHz, 0.5 to 1.0 GHz in 50 MHz steps (the points L is averaged over),
2.44 GHz itself, and 10 MHz steps from 6.9 to 7.3 GHz around the port-1 resonance (7.116 GHz).

  python3 tests/cases/extract/make_cases.py [FOLDER]     (default: this script's folder)
"""
import os
import sys

import numpy as np

R, L, C1, C2, Z0 = 5.0, 5e-9, 100e-15, 50e-15, 50.0


def grid():
    g = [0.1, 0.2, 0.3, 0.4]
    g += [0.5 + 0.05 * i for i in range(11)]
    g += [1.5, 2.0, 2.4, 2.44, 2.5]
    g += [3.0 + 0.5 * i for i in range(8)]             # 3.0 .. 6.5
    g += [6.9 + 0.01 * i for i in range(41)]           # 6.90 .. 7.30
    g += [7.5 + 0.5 * i for i in range(6)]             # 7.5 .. 10.0
    return np.round(np.array(g), 6) * 1e9


def y_params(f, c_p1, c_p2, r=R):
    w = 2 * np.pi * f
    ys = 1 / (r + 1j * w * L)
    return [np.array([[ys[k] + 1j * w[k] * c_p1, -ys[k]], [-ys[k], ys[k] + 1j * w[k] * c_p2]])
            for k in range(f.size)]


def s_params(f, c_p1, c_p2, r=R):
    eye = np.eye(2)
    return [(eye - Z0 * y) @ np.linalg.inv(eye + Z0 * y) for y in y_params(f, c_p1, c_p2, r)]


def write(path, f, s, unit="Hz", fmt="RI", title="", param="S"):
    scale = {"Hz": 1.0, "GHz": 1e-9}[unit]
    lines = [f"! {title}", "! written by tests/cases/extract/make_cases.py",
             f"# {unit} {param} {fmt} R 50"]
    for fk, sk in zip(f, s):
        vals = []
        for i, j in ((0, 0), (1, 0), (0, 1), (1, 1)):     # 2-port order: S11 S21 S12 S22
            v = sk[i, j]
            if fmt == "RI":
                vals += [v.real, v.imag]
            else:
                vals += [abs(v), np.degrees(np.angle(v))]
        lines.append(f"{fk * scale:.9g} " + " ".join(f"{x:.12e}" for x in vals))
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.path.dirname(os.path.abspath(__file__))
    f = grid()
    desc = "pi: series 5 ohm + 5 nH, shunt 100 fF at port 1 and 50 fF at port 2, 50 ohm"
    s = s_params(f, C1, C2)
    write(os.path.join(folder, "pi.s2p"), f, s, title=desc)
    write(os.path.join(folder, "pi_swapped.s2p"), f, s_params(f, C2, C1),
          title=desc + "; ports swapped")
    write(os.path.join(folder, "pi_ma_ghz.s2p"), f, s, unit="GHz", fmt="MA", title=desc)
    lo = f <= 5e9
    write(os.path.join(folder, "pi_to5g.s2p"), f[lo], [x for x, k in zip(s, lo) if k],
          title=desc + "; to 5 GHz")
    hi = f >= 3e9
    write(os.path.join(folder, "pi_from3g.s2p"), f[hi], [x for x, k in zip(s, hi) if k],
          title=desc + "; from 3 GHz")
    write(os.path.join(folder, "pi_lossless.s2p"), f, s_params(f, C1, C2, r=0.0),
          title=desc.replace("5 ohm + ", "") + "; lossless (R = 0)")
    y = y_params(f, C1, C2)
    write(os.path.join(folder, "pi_y.s2p"), f, y, title=desc + "; Y-parameters in siemens", param="Y")
    write(os.path.join(folder, "pi_z.s2p"), f, [np.linalg.inv(m) for m in y],
          title=desc + "; Z-parameters in ohm", param="Z")
    return 0


if __name__ == "__main__":
    sys.exit(main())
