#!/usr/bin/env python3
"""Mixed-mode S-parameter figures of dawlet_diff from its four-port sparam run."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from reduce import edwards_sinsky_mu

F0 = 2.44e9
BAND = (2.40e9, 2.48e9)
MU_SPAN = (0.1e9, 10e9)
DATA = "dawlet_diff_s.dat"
TOUCHSTONE = "dawlet_diff.s4p"
PORTS = ["rfin_p", "rfin_n", "rfout_p", "rfout_n"]
Z0 = 50.0

# A magnitude under 1e-15 is numerical zero (Sdc21 of a symmetric circuit) and prints as -300 dB.
FLOOR = 1e-15


def fail(message):
    print(f"mixed.py: error: {message}", file=sys.stderr)
    sys.exit(1)


def db(x):
    return 20 * np.log10(np.maximum(abs(x), FLOOR))


# WRDATA TABLE
def load(path):
    """Frequencies and the 4 x 4 S matrix from wrdata's table (wr_singlescale, wr_vecnames)."""
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        fail(f"{path} is empty")

    header = lines[0][1]
    if header[0].lower() != "frequency" or len(header) % 2 == 0:
        fail(f"{path}:1: not wrdata's header (frequency, then each S_i_j twice)")
    names = header[1::2]
    if [name.lower() for name in names] != [name.lower() for name in header[2::2]]:
        fail(f"{path}:1: the S_i_j columns do not come in real and imaginary pairs")
    pairs = []
    for name in names:
        m = re.fullmatch(r"s_(\d+)_(\d+)", name, re.I)
        if not m:
            fail(f"{path}:1: {name} is not an S_i_j vector")
        pairs.append((int(m.group(1)), int(m.group(2))))
    ports = max(max(pair) for pair in pairs)
    full = {(i, j) for i in range(1, ports + 1) for j in range(1, ports + 1)}
    if len(pairs) != len(set(pairs)) or set(pairs) != full:
        fail(f"{path}:1: the S_i_j columns are not one full {ports} x {ports} matrix")
    if ports != 4:
        fail(f"{path} has {ports} ports, not 4")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            fail(f"{path}:{number}: {len(fields)} columns, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            fail(f"{path}:{number}: not a row of numbers")
    if len(rows) < 2:
        fail(f"{path} has fewer than two frequencies")
    table = np.array(rows)
    if not np.isfinite(table).all():
        number = lines[1 + int(np.argwhere(~np.isfinite(table))[0][0])][0]
        fail(f"{path}:{number}: a value is not finite")

    f = table[:, 0]
    if (np.diff(f) <= 0).any():
        fail(f"{path}: the frequencies do not rise")
    s = np.zeros((len(f), 4, 4), dtype=complex)
    for column, (i, j) in enumerate(pairs):
        s[:, i - 1, j - 1] = table[:, 1 + 2 * column] + 1j * table[:, 2 + 2 * column]
    return f, s


# TOUCHSTONE FOR INTEGRATORS
def touchstone(f, s, folder):
    """Write dawlet_diff.s4p and return it as scikit-rf reads it back (it must equal the table)."""
    import skrf

    path = folder / TOUCHSTONE
    try:
        network = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=Z0)
        network.port_names = PORTS
        network.write_touchstone(str(path), skrf_comment=False)
        back = skrf.Network(str(path))
    except Exception as error:  # scikit-rf raises several kinds on a write or read
        fail(f"cannot write and read back {path}: {error}")
    if back.nports != 4 or not np.array_equal(back.f, f) or not np.allclose(back.s, s, rtol=1e-12, atol=0):
        fail(f"{path} does not read back equal to the table")
    return back


# MIXED-MODE FIGURES
def check_span(f, path):
    if f.min() > BAND[0] or f.max() < BAND[1]:
        fail(f"{path} covers {f.min() / 1e9:g} to {f.max() / 1e9:g} GHz, not the band")
    if f.min() > MU_SPAN[0] * 1.001 or f.max() < MU_SPAN[1] * 0.999:
        fail(f"{path} covers {f.min() / 1e9:g} to {f.max() / 1e9:g} GHz, not 0.1 to 10 GHz")


def figures(network):
    f = network.f
    band = (f >= BAND[0] - 1) & (f <= BAND[1] + 1)
    if band.sum() < 3:
        fail("fewer than three points in the band")

    # se2gmm pairs ports 1-2 and 3-4, p first: d = (p - n)/sqrt(2), order dd1 dd2 cc1 cc2
    mixed = network.copy()
    mixed.se2gmm(p=2)
    if not np.allclose(mixed.z0, [2 * Z0, 2 * Z0, Z0 / 2, Z0 / 2]):
        fail(f"se2gmm left reference impedances {mixed.z0[0]}, not 100 and 25 ohm")
    s = mixed.s
    dd, cc = s[:, 0:2, 0:2], s[:, 2:4, 2:4]
    sdd21, sdd11, sdd22 = dd[:, 1, 0], dd[:, 0, 0], dd[:, 1, 1]
    scc21, sdc21 = cc[:, 1, 0], s[:, 1, 2]

    at = lambda x: np.interp(F0, f, x)
    span = (f >= MU_SPAN[0] * 0.999) & (f <= MU_SPAN[1] * 1.001)
    mu_dd = edwards_sinsky_mu(dd)[span]
    mu_cc = edwards_sinsky_mu(cc)[span]
    mu = np.minimum(mu_dd, mu_cc)

    out = {
        "sdd21_db": at(db(sdd21)),
        "sdd21_band_db": db(sdd21[band]).min(),
        "sdd11_db": at(db(sdd11)),
        "sdd11_band_db": db(sdd11[band]).max(),
        "sdd22_band_db": db(sdd22[band]).max(),
        "scc21_db": at(db(scc21)),
        "cmrr_db": at(db(sdd21)) - at(db(scc21)),
        "sdc21_db": at(db(sdc21)),
        "mu_dd_min": mu_dd.min(),
        "mu_cc_min": mu_cc.min(),
        "mu_min": mu.min(),
        "mu_min_ghz": f[span][mu.argmin()] / 1e9,
        "sdd21_re": at(sdd21.real),
        "sdd21_im": at(sdd21.imag),
        "sdd11_re": at(sdd11.real),
        "sdd11_im": at(sdd11.imag),
    }
    if not all(np.isfinite(value) for value in out.values()):
        fail(f"a figure is not finite: {out}")
    return out


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / DATA
    if not path.is_file():
        fail(f"{path} is missing: the sparam deck wrote no four-port table")
    f, s = load(path)
    check_span(f, path)
    for name, value in figures(touchstone(f, s, folder)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
