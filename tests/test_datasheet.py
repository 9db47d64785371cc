"""Tests of tools/datasheet.py: it refuses what it cannot read, its summary holds every locked row, and its
pad-ring capacitance method finds the value worked out by hand. Cases in tests/cases/datasheet/.
"""
import math
import os
import subprocess
import sys

import pytest

import datasheet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")


def test_missing_run_is_refused_and_nothing_written(tmp_path):
    out = tmp_path / "datasheet.md"
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "datasheet.py"),
                           "--run", str(tmp_path / "no_run"), "--out", str(out), "--plots", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert proc.returncode == 1
    assert "datasheet.py: error:" in proc.stderr and "no_run is missing" in proc.stderr
    assert "signoff run signoff/dawlet.toml" in proc.stderr
    assert proc.stdout == ""
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []


def test_largest_pad_capacitance_on_a_matched_through():
    net = datasheet.load_s2p(os.path.join(CASES, "matched.s2p"))
    gamma = 10 ** (-8 / 20)
    expected = 2 * gamma / math.sqrt(1 - gamma ** 2) / (2 * math.pi * 2.48e9 * 50)   # 1.1139 pF
    assert datasheet.largest_pad_c(net) == pytest.approx(expected, abs=0.2e-15)


def test_garbled_nf_curve_is_refused():
    with pytest.raises(datasheet.Fail, match="nf_db.txt: not two columns of numbers"):
        datasheet.read_nf_curve(os.path.join(CASES, "nf_garbled"))


def test_nf_curve_that_is_not_the_printed_figure_is_refused():
    with pytest.raises(datasheet.Fail, match="highest NF 1.828774 dB, but the same run printed nf_band_db"):
        datasheet.read_nf_curve(os.path.join(CASES, "nf_not_the_row"))


def test_model_fit_without_a_key_is_refused():
    runs = datasheet.Runs("signoff/dawlet.toml")
    with pytest.raises(datasheet.Fail, match="fit.json has no p1db_in_dbm"):
        datasheet.read_model(os.path.join(CASES, "model_no_p1db"), ["tt"], runs)


def read_summary_case():
    _, specs = datasheet.read_config(os.path.join(ROOT, "signoff", "dawlet.toml"))
    folder = os.path.join(CASES, "summary")
    table = datasheet.read_table(os.path.join(folder, "table.md"))
    values = datasheet.read_values(os.path.join(folder, "values.csv"))
    return specs, table, values, os.path.join(folder, "table.md")


def test_summary_has_each_locked_row_with_limit_typical_and_worst():
    specs, table, values, path = read_summary_case()
    lines = datasheet.summary_table(specs, table, values, path)
    assert lines[0] == "| " + " | ".join(datasheet.SUMMARY_HEAD) + " |"
    head = datasheet.SUMMARY_HEAD
    rows = {}
    for line in lines[2:]:
        cells = dict(zip(head, (c.strip() for c in line.strip().strip("|").split("|"))))
        rows[cells["row"]] = cells
    locked = [s for s in specs if s["locked"]]
    assert sorted(rows) == sorted(s["name"] for s in locked)
    for spec in locked:
        judged = table[spec["about"].strip()]
        row = rows[spec["name"]]
        assert row["limit"] == judged["Limit"]
        assert row["worst"] == judged["Worst"] and row["worst at"] == judged["Where"]
        assert row["typical"] not in ("", "not run", f"not run at {datasheet.TYPICAL}")
        if spec.get("corners") == [datasheet.TYPICAL]:
            assert row["typical"] == row["worst"], spec["name"]
    assert rows["s21"]["typical"] == "12.9" and rows["s21"]["worst"] == "11.2"
    assert rows["testmode_mismatch"]["typical"] == "0.4 (worst of 2 at tt)"


def test_summary_refuses_a_locked_row_that_the_run_did_not_judge():
    specs, table, values, path = read_summary_case()
    del table["highest noise figure across 2.40 to 2.48 GHz, from .noise with a 290 K source"]
    with pytest.raises(datasheet.Fail, match="row nf is not in .*summary/table.md"):
        datasheet.summary_table(specs, table, values, path)
