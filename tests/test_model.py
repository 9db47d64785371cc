"""Tests of the Verilog-A model (model/dawlet.va) and the model bench's fit (model/fit.py).

The model's two-port is checked against the unilateral S-parameters worked by hand from its parameters;
its detector against k v^2; the fit's helpers on inputs whose answer is known in closed form.
"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402

W0 = 2 * math.pi * fit.F0


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("va") / "dawlet.osdi"
    proc = subprocess.run(["openvaf", os.path.join(ROOT, "model", "dawlet.va"), "-o", str(out)],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return str(out)


def ngspice(tmp_path, deck):
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    proc = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    values = {}
    for line in proc.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            try:
                values[parts[0].strip()] = float(parts[1])
            except ValueError:
                pass
    return values


def test_model_two_port_is_the_unilateral_s_of_its_parameters(tmp_path, osdi):
    # An inductive input (b) and a capacitive output (c): both branches of the model used.
    p = dict(gin=0.018, cin=0, bin=2.0e8, gout=0.025, cout=0.3e-12, bout=0, g21=0.09, b21=-0.14)
    yin = p["gin"] - 1j * p["bin"] / W0
    yout = p["gout"] + 1j * W0 * p["cout"]
    y21 = p["g21"] + 1j * p["b21"]
    y0 = 1 / 50
    s11 = (y0 - yin) / (y0 + yin)
    s22 = (y0 - yout) / (y0 + yout)
    s21 = -2 * y21 * y0 / ((y0 + yin) * (y0 + yout))
    card = " ".join(f"{k}={v:.9g}" for k, v in p.items())
    v = ngspice(tmp_path, f"""* model two-port
.model dm dawlet ({card})
Ndut rfin rfout vdet vdetref tap dm
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Vtap tap 0 dc 0
.control
pre_osdi {osdi}
sp lin 1 2.44G 2.44G
let s11r = real(S_1_1)
let s11i = imag(S_1_1)
let s21r = real(S_2_1)
let s21i = imag(S_2_1)
let s22r = real(S_2_2)
let s22i = imag(S_2_2)
let s12r = real(S_1_2)
print s11r
print s11i
print s21r
print s21i
print s22r
print s22i
print s12r
.endc
.end
""")
    assert v["s11r"] + 1j * v["s11i"] == pytest.approx(s11, abs=1e-6)
    assert v["s21r"] + 1j * v["s21i"] == pytest.approx(s21, abs=1e-6)
    assert v["s22r"] + 1j * v["s22i"] == pytest.approx(s22, abs=1e-6)
    assert v["s12r"] == pytest.approx(0, abs=1e-9)


def test_model_detector_reads_k_v_squared_on_the_chosen_tap(tmp_path, osdi):
    # 40 mV peak on rfin, 80 mV on rfout; kin 0.7, kout 0.9: the input tap reads 1.12 mV, the output 5.76.
    v = ngspice(tmp_path, f"""* model detector
.model dm dawlet (kin=0.7 kout=0.9 tau=5n vref=0.4 vth=0.6)
Ndut rfin rfout vdet vdetref tap dm
Vi rfin 0 dc 0 sin(0 0.04 2.44G)
Vo rfout 0 dc 0 sin(0 0.08 2.44G)
Vtap tap 0 dc 0
.option method=gear reltol=1e-6
.control
pre_osdi {osdi}
tran 1p 100n 0 2p
let vd = v(vdet) - v(vdetref)
meas tran din avg vd from=80n to=100n
meas tran ref avg v(vdetref) from=80n to=100n
print din
print ref
alter vtap dc = 1.2
tran 1p 100n 0 2p
let vd = v(vdet) - v(vdetref)
meas tran dout avg vd from=80n to=100n
print dout
.endc
.end
""")
    assert v["din"] == pytest.approx(0.7 * 0.04 ** 2, rel=2e-3)
    assert v["dout"] == pytest.approx(0.9 * 0.08 ** 2, rel=2e-3)
    assert v["ref"] == pytest.approx(0.4, abs=1e-9)


def test_describing_function_of_tanh():
    # small drive: tanh x = x - x^3/3 gives a fundamental gain of 1 - a^2/4
    assert fit.describing(0.05) == pytest.approx(1 - 0.05 ** 2 / 4, rel=1e-6)
    # saturated: the fundamental of a square wave of unit height is 4/pi, so the gain tends to 4/(pi a)
    assert fit.describing(200.0) == pytest.approx(4 / (math.pi * 200.0), rel=1e-2)


def test_p1db_interpolates_and_refuses_a_sweep_without_compression():
    dbm = [-30, -20, -10, 0]
    assert fit.p1db_from(dbm, [12.0, 11.9, 11.5, 10.5], "case") == pytest.approx(-5.0)
    with pytest.raises(fit.Failed, match="never fell by 1 dB"):
        fit.p1db_from(dbm, [12.0, 11.9, 11.8, 11.5], "case")


def test_join_blocks_on_a_through():
    # A core that joins rfin to rfout by a near-short, every other node held by a small conductance and
    # no spirals or pads: a matched through, S21 = 1, S11 = 0.
    n = len(fit.PORTS)
    i, o = fit.PORTS.index("rfin"), fit.PORTS.index("rfout")
    y = np.eye(n, dtype=complex) * 1e-3
    y[i, i] = y[o, o] = 0
    g = 1e6
    y[i, i] += g
    y[o, o] += g
    y[i, o] -= g
    y[o, i] -= g
    zero2 = np.zeros((2, 2), complex)
    s = fit.join_blocks(y, {"lg": zero2, "ls": zero2, "ld": zero2, "pad": 0j})
    assert s[1, 0] == pytest.approx(1, abs=1e-4)
    assert abs(s[0, 0]) < 1e-4


def test_fit_refuses_to_run_outside_the_sign_off_tool(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "model", "fit.py")], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    assert proc.returncode == 1
    assert "SIGNOFF_HEADER is not set" in proc.stderr
    assert "Traceback" not in proc.stderr
