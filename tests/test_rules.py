"""Tests of layout/rules.py on tiny layouts written here (into tmp) with known answers."""

import importlib.util
import math
from pathlib import Path

import pytest

import klayout.db as db  # make setup installs it; a missing module fails these tests, never skips them

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("rules", ROOT / "layout/rules.py")
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)


def gds(path, shapes, name="TOP"):
    """Write a one-cell GDS: shapes [(layer name, x0, y0, x1, y1) in um]; returns its path."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x0, y0, x1, y1 in shapes:
        index = layout.layer(*rules.LAYERS[layer])
        cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def tie(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1), ("pSD", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)]


def nplus(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1)]


def figures(tmp_path, shapes, name="t.gds"):
    out, notes = rules.check(gds(tmp_path / name, shapes))
    return out


# ---------------------------------------------------------------- LU.b

@pytest.mark.parametrize("gap", [15.0, 30.0])
def test_tie_at_a_known_distance(tmp_path, gap):
    # N+ from x = 0 to 1, a tie from x = 1 + gap: the far edge of the N+ lies 1 + gap from the tie
    shapes = nplus(0, 0, 1, 1) + tie(1 + gap, 0, 2 + gap, 1)
    assert figures(tmp_path, shapes)["lub_worst_um"] == pytest.approx(1 + gap, abs=0.01)


def test_distance_is_euclidean(tmp_path):
    # a small N+ square 30 um right and 40 um above a tie's corner: 50 um, not 70 (Manhattan) nor 40 (max)
    shapes = tie(-1, -1, 0, 0) + nplus(30, 40, 30.1, 40.1)
    assert figures(tmp_path, shapes)["lub_worst_um"] == pytest.approx(math.hypot(30.1, 40.1), abs=0.01)


def test_the_worst_area_is_picked_in_either_order(tmp_path):
    near = nplus(0, 0, 1, 1) + tie(6, 0, 7, 1)            # 6 um from its tie
    far = nplus(0, 100, 1, 101) + tie(19, 100, 20, 101)   # 19 um from its tie
    assert figures(tmp_path, near + far, "a.gds")["lub_worst_um"] == pytest.approx(19.0, abs=0.01)
    assert figures(tmp_path, far + near, "b.gds")["lub_worst_um"] == pytest.approx(19.0, abs=0.01)


def test_well_areas_neither_count_nor_tie(tmp_path):
    base = nplus(0, 0, 1, 1) + tie(11, 0, 12, 1)                     # 11 um
    in_well = [("NWell", 40, -5, 60, 5)] + nplus(45, 0, 46, 1)        # an n-tap in a well, far away: not counted
    p_in_well = [("NWell", -20, -5, -5, 5)] + tie(-8, 0, -7, 1)       # p+ in a well, nearer: not a tie
    assert figures(tmp_path, base + in_well + p_in_well)["lub_worst_um"] == pytest.approx(11.0, abs=0.01)


def test_lub_fails_without_nplus_or_tie(tmp_path):
    with pytest.raises(rules.RuleError, match="no N\\+ area"):
        figures(tmp_path, [("Metal1", 0, 0, 1, 1)] + tie(5, 0, 6, 1))
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        figures(tmp_path, nplus(0, 0, 1, 1))


# ---------------------------------------------------------------- wide-metal spacing

def pair(layer, width, space, run, length=20.0, neighbour=0.16):
    """A wide line (width x length) and a narrow neighbour above it at `space`, overlapping it by `run`."""
    return [(layer, 0, 0, length, width), (layer, 0, width + space, run, width + space + neighbour)]


BASE = nplus(0, -30, 1, -29) + tie(3, -30, 4, -29)   # every layout needs N+ and a tie for LU.b


@pytest.mark.parametrize("layer, width, inside, outside", [
    ("Metal1", 0.40, 0.21, 0.23),
    ("Metal2", 0.45, 0.23, 0.25),
    ("Metal5", 0.45, 0.23, 0.25),
])
def test_wide_line_space_just_inside_and_outside(tmp_path, layer, width, inside, outside):
    assert figures(tmp_path, BASE + pair(layer, width, inside, 5.0), "in.gds")["wide_space_violations"] == 1
    assert figures(tmp_path, BASE + pair(layer, width, outside, 5.0), "out.gds")["wide_space_violations"] == 0


@pytest.mark.parametrize("layer, narrow", [("Metal1", 0.29), ("Metal3", 0.38)])
def test_a_line_not_wider_than_the_rule_is_not_wide(tmp_path, layer, narrow):
    assert figures(tmp_path, BASE + pair(layer, narrow, 0.20, 5.0))["wide_space_violations"] == 0


def test_short_parallel_run_is_free(tmp_path):
    assert figures(tmp_path, BASE + pair("Metal1", 0.4, 0.21, 0.9), "short.gds")["wide_space_violations"] == 0
    assert figures(tmp_path, BASE + pair("Metal1", 0.4, 0.21, 1.2), "long.gds")["wide_space_violations"] == 1


def test_ten_micron_rule(tmp_path):
    # 12 um wide, neighbour 0.5 um away over 11 um: only the 0.6 um rule is broken
    assert figures(tmp_path, BASE + pair("Metal3", 12.0, 0.5, 11.0), "a.gds")["wide_space_violations"] == 1
    assert figures(tmp_path, BASE + pair("Metal3", 12.0, 0.62, 11.0), "b.gds")["wide_space_violations"] == 0
    assert figures(tmp_path, BASE + pair("Metal3", 12.0, 0.5, 9.0), "c.gds")["wide_space_violations"] == 0


def test_topmetal2_rule(tmp_path):
    wide = lambda space, run: BASE + pair("TopMetal2", 6.0, space, run, length=80.0, neighbour=2.0)
    assert figures(tmp_path, wide(4.9, 55.0), "a.gds")["wide_space_violations"] == 1
    assert figures(tmp_path, wide(5.1, 55.0), "b.gds")["wide_space_violations"] == 0
    assert figures(tmp_path, wide(4.9, 45.0), "c.gds")["wide_space_violations"] == 0


def test_a_wide_line_alone_and_its_own_corners_are_clean(tmp_path):
    shapes = BASE + [("Metal2", 0, 0, 20, 2), ("Metal2", 0, 0, 2, 20), ("Metal1", 0, 0, 30, 30)]
    assert figures(tmp_path, shapes)["wide_space_violations"] == 0


def test_violations_add_over_layers(tmp_path):
    shapes = BASE + pair("Metal1", 0.4, 0.21, 5.0) + pair("Metal4", 0.5, 0.2, 5.0)
    assert figures(tmp_path, shapes)["wide_space_violations"] == 2


# ---------------------------------------------------------------- the command

def test_missing_or_unreadable_gds_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 1
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is not a layout\x00\x01")
    assert rules.main([str(bad)]) == 1
    out, err = capsys.readouterr()
    assert "=" not in out and "no such file" in err and "not a readable layout" in err


def test_command_prints_both_figures(tmp_path, capsys):
    path = gds(tmp_path / "ok.gds", nplus(0, 0, 1, 1) + tie(8, 0, 9, 1) + pair("Metal2", 0.45, 0.23, 5.0))
    assert rules.main([str(path)]) == 0
    out, _ = capsys.readouterr()
    lub, wide = out.splitlines()
    assert lub.startswith("lub_worst_um = ") and float(lub.split("=")[1]) == pytest.approx(8.0, abs=0.01)
    assert wide == "wide_space_violations = 1"
    assert rules.main([str(path), "--top", "NOPE"]) == 1
