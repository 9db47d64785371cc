"""Tests of tools/noisycheck.py, the noisy test-mode check: where it puts the gate resistors' noise, the
tester's tone it steps through the reading, and the steps it reads back. The cases are netlists under
tests/cases/noisycheck/ (see its README.md)."""
import math
import os
import re

import pytest

import noisycheck
import testproc

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "noisycheck")


def lines_of(case):
    with open(os.path.join(CASES, case)) as fh:
        return fh.read().splitlines()


def test_finds_the_gate_resistors_inside_the_block():
    lines = lines_of("schematic.spice")
    found = noisycheck.gate_resistors(lines, "dawlet")
    names = [lines[i].split()[0] for i, *_ in found]
    assert names == ["XRhi", "XRho"]
    assert [(a, b) for _, a, b, _ in found] == [("vb", "hi"), ("ho", "vb")]
    assert found[0][3] == "w=0.5u l=1u"


def test_finds_the_gate_resistors_in_a_flat_extraction():
    lines = lines_of("extracted.spice")
    found = noisycheck.gate_resistors(lines, "dawlet")
    assert [lines[i].split()[0] for i, *_ in found] == ["X208", "X287"]
    assert found[1][1:3] == ("xdet_ho", "xdet_vb")


def test_a_missing_gate_resistor_fails():
    with pytest.raises(noisycheck.Failed, match="no gate resistor joins vb and ho"):
        noisycheck.gate_resistors(lines_of("missing.spice"), "dawlet")


def test_two_resistors_on_one_pair_fail():
    with pytest.raises(noisycheck.Failed, match="two rppd join hi and vb"):
        noisycheck.gate_resistors(lines_of("twice.spice"), "dawlet")


def test_the_tone_steps_through_the_readings_levels():
    """Each source adds the change of level at its interval's start, on a whole cycle: the running sum
    is 0, then lower, upper (twice the lower), off, for every repeat."""
    vinj = 0.3
    sources, node, stop = noisycheck.tone(vinj)
    wins, period = testproc.windows()
    starts, total, levels = [], 0.0, []
    for line in sources:
        m = re.search(r"sin\(0 (\S+) (\S+) (\S+)\)", line)
        amplitude, freq, start = (float(x) for x in m.groups())
        assert freq == pytest.approx(testproc.F0)
        cycles = start * testproc.F0
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
        total += amplitude
        levels.append(total)
        starts.append(start)
    assert levels == pytest.approx([vinj, 2 * vinj, 0.0] * noisycheck.REPEATS, abs=1e-12)
    # each level starts where the previous interval's window ends, and its own window closes the interval
    ends = [wins[0][1]] + [b + k * period for k in range(noisycheck.REPEATS) for a, b in wins[1:]]
    assert starts == pytest.approx(ends[:-1], rel=1e-9)
    assert stop == pytest.approx(ends[-1], rel=1e-9)
    assert node == f"tt{len(sources)}"


def test_the_measures_open_the_readings_windows():
    lines, names = noisycheck.measures("in")
    wins, _ = testproc.windows()
    assert names[0] == "in_off_0" and names[-1] == f"in_off_{noisycheck.REPEATS}"
    for line, (a, b) in zip(lines, wins):
        m = re.search(r"from=(\S+) to=(\S+)", line)
        assert float(m.group(1)) == pytest.approx(a, rel=1e-9)
        assert float(m.group(2)) == pytest.approx(b, rel=1e-9)


def test_the_windows_average_into_the_testers_readings():
    """in_off and in_off2 are the means of the first and the last REPEATS off windows, each level the
    mean of its windows: the procedure's steps of the averaged readings are the repeats' mean steps."""
    n = noisycheck.REPEATS
    windows = {}
    for tap, scale in (("in", 1.0), ("out", 10.0)):
        for k in range(n + 1):
            windows[f"{tap}_off_{k}"] = scale * (1.0 + 0.5 * k)          # a linear drift
        for k in range(1, n + 1):
            base = scale * (1.0 + 0.5 * (k - 1))
            windows[f"{tap}_lo_{k}"] = base + scale * (0.5 / 3 + 0.2 * k)
            windows[f"{tap}_up_{k}"] = base + scale * (1.0 / 3 + 0.8 * k)
    avg = noisycheck.averaged(windows)
    assert avg["in_off"] == pytest.approx(sum(1.0 + 0.5 * k for k in range(n)) / n)
    assert avg["in_off2"] == pytest.approx(sum(1.0 + 0.5 * k for k in range(1, n + 1)) / n)
    steps = testproc.corrected(avg)[0]
    assert steps["in", "lo"] == pytest.approx(sum(0.2 * k for k in range(1, n + 1)) / n)
    assert steps["in", "up"] == pytest.approx(sum(0.8 * k for k in range(1, n + 1)) / n)
    assert steps["out", "up"] == pytest.approx(10 * sum(0.8 * k for k in range(1, n + 1)) / n)


def test_the_steps_are_testprocs():
    """The steps noisycheck reads back (testproc.corrected, also for a refused reading) equal the
    procedure's printed ones, drift corrected."""
    folder = os.path.join(ROOT, "tests", "cases", "testproc", "drift_linear")
    readings = testproc.read_values(os.path.join(folder, "testmode_readings.txt"))
    sparams = testproc.read_values(os.path.join(folder, "testmode_sp.txt"))
    figures, errors = testproc.judge(readings, sparams)
    assert errors == []
    steps = testproc.corrected({k: float(v) for k, v in readings.items()})[0]
    fig = dict(figures)
    for tap in ("in", "out"):
        for level in ("lo", "up"):
            assert steps[tap, level] * 1e6 == pytest.approx(fig[f"step_{tap}_{level}_uv"], rel=1e-9)
    assert 10 * math.log10(steps["out", "up"] / steps["in", "up"]) == pytest.approx(
        fig["testmode_gain_db"], abs=1e-9)


def test_the_level_is_the_testmode_benchs():
    assert noisycheck.level(os.path.join(CASES, "levels_ok"), "dawlet") == pytest.approx(0.3)
    with pytest.raises(noisycheck.Failed, match="no .param ainj"):
        noisycheck.level(os.path.join(CASES, "levels_missing"), "dawlet")
