"""Tests of layout/rules.py on small layouts drawn in memory."""
import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402

DBU = 0.001
STEP = 0.005
SCRIPT = os.path.join(ROOT, "layout", "rules.py")


# DRAWING
def box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def region(*boxes):
    return db.Region([box(*b) for b in boxes])


def pair(width_a, width_b, space, run):
    """Two lines along y, side by side over `run`."""
    return region((0, 0, width_a, run), (width_a + space, 0, width_a + space + width_b, run))


def found(name, metal, inductor=None):
    return {rule: pairs.count() for rule, pairs in rules.wide_space_rules(name, metal, DBU, inductor)}


def only(name, rule, count):
    return {r: (count if r == rule else 0) for layer, r, *_ in FAMILIES if layer == name}


def drawn(shapes, cell_name="dawlet_core"):
    """A layout with one cell holding {(layer, datatype): [boxes]}."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(cell_name)
    for (number, datatype), boxes in shapes.items():
        index = layout.layer(number, datatype)
        for b in boxes:
            cell.shapes(index).insert(box(*b))
    return layout, cell


def latchup(ties, nplus, wells=(), well_taps=()):
    shapes = {(1, 0): list(ties) + list(nplus) + list(well_taps), (14, 0): list(ties) + list(well_taps),
              (31, 0): list(wells)}
    layout, cell = drawn(shapes)
    far, worst = rules.lu_b(*rules.latchup_layers(layout, cell), DBU)
    return far.count(), worst


TIE = (0, 0, 1, 1)
METALS = {(8, 0): [(0, 0, 0.16, 5)], (10, 0): [(0, 0, 0.2, 5)], (30, 0): [(0, 0, 0.2, 5)],
          (50, 0): [(0, 0, 0.2, 5)], (67, 0): [(0, 0, 0.2, 5)], (134, 0): [(0, 0, 2, 5)]}
WELL = (20, 10, 24, 14)


def core(**changes):
    """Every layer the core is drawn on, no rule broken; changes replace a layer's boxes."""
    shapes = {(1, 0): [TIE, (3, 0, 4, 1), (21, 11, 22, 12)], (14, 0): [TIE, (21, 11, 22, 12)],
              (31, 0): [WELL], **METALS}
    for key, boxes in changes.items():
        shapes[rules.LAYER[key]] = boxes
    return drawn({k: v for k, v in shapes.items() if v})


# SPACE BESIDE A WIDE LINE
# (layer, rule, wider than, run above, space, narrowest line) as the kit's deck states them
FAMILIES = [("Metal1", "M1.e", 0.3, 1.0, 0.22, 0.16), ("Metal1", "M1.f", 10.0, 10.0, 0.6, 0.16)]
FAMILIES += [(f"Metal{n}", f"M{n}.e", 0.39, 1.0, 0.24, 0.2) for n in range(2, 6)]
FAMILIES += [(f"Metal{n}", f"M{n}.f", 10.0, 10.0, 0.6, 0.2) for n in range(2, 6)]
FAMILIES += [("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0, 2.0)]
IDS = [f[1] for f in FAMILIES]


@pytest.mark.parametrize("name, rule, wider, run, space, narrow", FAMILIES, ids=IDS)
def test_two_wide_lines_closer_than_the_space_are_flagged(name, rule, wider, run, space, narrow):
    assert found(name, pair(wider + STEP, wider + STEP, space - STEP, run + STEP)) == only(name, rule, 1)


@pytest.mark.parametrize("name, rule, wider, run, space, narrow", FAMILIES, ids=IDS)
def test_the_space_itself_is_clean(name, rule, wider, run, space, narrow):
    assert found(name, pair(wider + STEP, wider + STEP, space, run + STEP)) == only(name, rule, 0)
    assert found(name, pair(wider + STEP, wider + STEP, 2 * space, run + STEP)) == only(name, rule, 0)


@pytest.mark.parametrize("name, rule, wider, run, space, narrow", FAMILIES, ids=IDS)
def test_lines_of_the_width_itself_are_not_wide(name, rule, wider, run, space, narrow):
    assert found(name, pair(wider, wider, space - STEP, run + STEP)) == only(name, rule, 0)


@pytest.mark.parametrize("name, rule, wider, run, space, narrow", FAMILIES, ids=IDS)
def test_a_run_of_the_limit_itself_is_clean(name, rule, wider, run, space, narrow):
    assert found(name, pair(wider + STEP, wider + STEP, space - STEP, run)) == only(name, rule, 0)


@pytest.mark.parametrize("name, rule, wider, run, space, narrow", FAMILIES, ids=IDS)
def test_a_wide_line_beside_a_narrow_one_is_flagged_on_either_side(name, rule, wider, run, space, narrow):
    assert found(name, pair(wider + STEP, narrow, space - STEP, run + STEP)) == only(name, rule, 1)
    assert found(name, pair(narrow, wider + STEP, space - STEP, run + STEP)) == only(name, rule, 1)
    assert found(name, pair(wider + STEP, narrow, space, run + STEP)) == only(name, rule, 0)


@pytest.mark.parametrize("name, rule, wider, run, space, narrow", FAMILIES, ids=IDS)
def test_two_narrow_lines_are_left_to_the_plain_space_rule(name, rule, wider, run, space, narrow):
    assert found(name, pair(narrow, narrow, space - STEP, run + STEP)) == only(name, rule, 0)


def test_the_pairs_the_kit_deck_reads_as_clean_are_flagged():
    assert found("Metal2", pair(1, 1, 0.22, 10)) == only("Metal2", "M2.e", 1)
    assert found("Metal5", pair(12, 12, 0.4, 12)) == only("Metal5", "M5.f", 1)
    assert found("TopMetal2", pair(6, 6, 3, 60)) == only("TopMetal2", "TM2.bR", 1)


def test_the_run_counts_only_beside_the_wide_part():
    def bulge(length):
        return region((0, 0, 0.2, 10), (0, 4, 1, 4 + length), (1.22, 0, 1.42, 10))
    assert found("Metal2", bulge(1.0)) == only("Metal2", "M2.e", 0)
    assert found("Metal2", bulge(1.0 + STEP)) == only("Metal2", "M2.e", 1)


def test_topmetal2_under_an_inductor_is_not_wide():
    lines = pair(6, 6, 3, 60)
    assert found("TopMetal2", lines, region((-1, -1, 16, 61))) == only("TopMetal2", "TM2.bR", 0)
    assert found("TopMetal2", lines, region((100, 0, 110, 10))) == only("TopMetal2", "TM2.bR", 1)


# LATCH-UP
def test_nplus_19_um_from_a_tie_passes_and_21_um_fails():
    assert latchup([TIE], [(5, 0, 20, 1)]) == (0, pytest.approx(19.0, abs=0.002))
    assert latchup([TIE], [(5, 0, 21, 1)]) == (0, pytest.approx(20.0, abs=0.002))
    assert latchup([TIE], [(5, 0, 22, 1)]) == (1, pytest.approx(21.0, abs=0.002))


def test_the_distance_is_euclidean():
    assert latchup([TIE], [(14.5, 14.5, 15, 15)]) == (0, pytest.approx(14 * 2 ** 0.5, abs=0.002))
    assert latchup([TIE], [(15, 15, 15.5, 15.5)]) == (1, pytest.approx(14.5 * 2 ** 0.5, abs=0.002))


def test_nplus_inside_a_well_does_not_count():
    near = (3, 0, 4, 1)
    assert latchup([TIE], [near, (30, 0, 31, 1)]) == (1, pytest.approx(30.0, abs=0.002))
    assert latchup([TIE], [near, (30, 0, 31, 1)], wells=[(29, -1, 32, 2)]) == (0, pytest.approx(3.0, abs=0.002))


def test_pplus_inside_a_well_is_no_substrate_tie():
    count, worst = latchup([TIE], [(30, 0, 31, 1)], wells=[(27, -1, 29.5, 2)], well_taps=[(28, 0, 29, 1)])
    assert (count, worst) == (1, pytest.approx(30.0, abs=0.002))


# REPORT AND ERRORS
def figures(layout, cell, expected=rules.EXPECTED):
    values, remarks = rules.measure(layout, cell, expected)
    return dict(values), remarks


def test_a_clean_core_reports_every_layer():
    values, remarks = figures(*core())
    assert remarks == []
    assert values["lu_b_violations"] == 0 and values["lu_b_worst_um"] == pytest.approx(3.0, abs=0.002)
    assert values["wide_space_violations"] == 0
    assert values["metal2_shapes"] == 1 and values["metal2_area_um2"] == pytest.approx(1.0)
    assert values["topmetal2_shapes"] == 1 and values["topmetal2_area_um2"] == pytest.approx(10.0)


def test_violations_reach_the_totals():
    values, _ = figures(*core(Metal2=[(0, 0, 1, 10), (1.22, 0, 2.22, 10)], Activ=[TIE, (3, 0, 25, 1)]))
    assert values["wide_space_metal2_e_violations"] == 1 and values["wide_space_metal2_violations"] == 1
    assert values["wide_space_violations"] == 1
    assert values["lu_b_violations"] == 1 and values["lu_b_worst_um"] == pytest.approx(24.0, abs=0.002)


@pytest.mark.parametrize("name", rules.EXPECTED)
def test_an_expected_layer_with_no_shapes_fails(name):
    with pytest.raises(rules.RulesError, match=name):
        rules.measure(*core(**{name: []}))


def test_a_rule_layer_not_drawn_is_said_plainly():
    expected = [name for name in rules.EXPECTED if name != "TopMetal2"]
    values, remarks = figures(*core(TopMetal2=[]), expected)
    assert remarks == ["TopMetal2 is not drawn in the core: its wide-space rule was not measured"]
    assert not any("topmetal2" in name for name in values)


def test_no_substrate_tie_and_no_nplus_fail():
    with pytest.raises(rules.RulesError, match="no substrate tie"):
        rules.measure(*core(pSD=[(21, 11, 22, 12)]))
    with pytest.raises(rules.RulesError, match="no N\\+ active"):
        rules.measure(*core(Activ=[TIE, (21, 11, 22, 12)]))


def run(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True, cwd=ROOT)


def test_the_script_prints_numbers(tmp_path):
    layout, _ = core()
    path = str(tmp_path / "core.gds")
    layout.write(path)
    result = run(path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["lu_b_worst_um"]) == pytest.approx(3.0, abs=0.002)
    assert {lines["lu_b_violations"], lines["wide_space_violations"]} == {"0"}


def test_a_missing_garbled_or_truncated_file_fails(tmp_path):
    layout, _ = core()
    whole = tmp_path / "core.gds"
    layout.write(str(whole))
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole.read_bytes()[:200])
    garbled = tmp_path / "garbled.gds"
    with open(os.path.join(CASES, "rules", "garbled_stream.txt"), "rb") as fh:
        garbled.write_bytes(fh.read())
    for path in (str(tmp_path / "missing.gds"), str(garbled), str(truncated)):
        result = run(path)
        assert result.returncode != 0 and "violations" not in result.stdout
        assert result.stderr.startswith("rules: ")


def test_a_missing_top_cell_fails(tmp_path):
    layout, _ = drawn({(8, 0): [(0, 0, 1, 1)]}, "another")
    path = str(tmp_path / "another.gds")
    layout.write(path)
    result = run(path)
    assert result.returncode != 0 and "no cell dawlet_core" in result.stderr
