"""Tests of tools/crossings.py on saved runs in tests/cases/crossings/."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import crossings  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "crossings")
NAMES = ["slow_cold_best", "fast_hot_low"]


def read(case, bench):
    rows = crossings.bench_rows(crossings.read_rows(os.path.join(CASES, "rows.toml")), bench)
    return crossings.read_bench(os.path.join(CASES, case), bench, rows, NAMES)


def test_good_output_gives_every_row_at_every_corner():
    data = read("good", "sparam")
    assert data["date"] == "2026-12-25 21:40 UTC"
    cold, fast = data["runs"]["slow_cold_best"], data["runs"]["fast_hot_low"]
    assert cold["reason"] is None and fast["reason"] is None
    assert cold["values"] == {"s21_typ": 14.159, "s21": 14.0951, "s11": -25.3382, "mu": 1.0525}
    assert fast["values"]["s21"] == pytest.approx(12.3257)
    assert fast["netlists"] == {"configured"}
    assert data["verdicts"]["s21"][0] == "met"


def test_missing_figure_is_a_failed_run_with_its_reason():
    data = read("missing", "inductors")
    assert data["runs"]["slow_cold_best"]["reason"] is None
    assert data["runs"]["slow_cold_best"]["values"] == {"lg_q": pytest.approx(13.8168)}
    failed = data["runs"]["fast_hot_low"]
    assert failed["values"] == {}
    assert "exited with 1" in failed["reason"]


def test_row_without_its_figure_is_failed():
    data = read("missing", "noise")
    assert data["runs"]["slow_cold_best"]["reason"] is None
    assert data["runs"]["fast_hot_low"]["reason"] == "printed no value for nf"


def test_unfinished_run_fails_every_corner():
    data = read("unfinished", "sparam")
    for run in data["runs"].values():
        assert run["values"] == {}
        assert run["reason"].startswith("signoff sim did not finish")


@pytest.mark.parametrize("bench", ["sparam", "noise", "pins"])
def test_garbled_output_is_refused(bench):
    with pytest.raises(crossings.RecordError):
        read("garbled", bench)


def test_judge_and_limits():
    assert crossings.judge(105.04, {"min": 100})[0] == "met"
    assert crossings.judge(105.04, {"min": 100})[1] == pytest.approx(0.0504)
    assert crossings.judge(-7.9, {"max": -8})[0] == "missed"
    assert crossings.limit_text({"min": 6.45, "max": 6.7, "unit": "nH"}) == "≥ 6.45, ≤ 6.7 nH"


def test_record_names_failed_runs_and_exits_non_zero(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(crossings, "BLOCKS", [("Noise and spirals", ["noise", "inductors"])])
    monkeypatch.setattr(crossings, "BENCHES", ["noise", "inductors"])
    out = tmp_path / "crossings.md"
    monkeypatch.setattr(sys, "argv", ["crossings.py", "record", "--run", os.path.join(CASES, "missing"),
                                      "--config", os.path.join(CASES, "rows.toml"), "-o", str(out)])
    assert crossings.main() == 1
    text = out.read_text()
    assert "from `make crossings` of 2026-12-25 21:40 UTC" in text
    assert "**failed**: inductors at fast_hot_low: the post of bench inductors exited with 1" in text
    assert "**failed**: noise at fast_hot_low: printed no value for nf" in text
    assert "| lg_q (stretch) | inductors.lg_q | ≥ 10 | 13.817 | **failed** |" in text
    assert "gave no value" in capsys.readouterr().err
