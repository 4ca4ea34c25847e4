# ------------------------------------------------------------------------------
# test_layout_rules.py  --  tests of the LU.b and wide-metal measurement
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"

ACTIV     = (1, 0)
NSD       = (7, 0)
PSD       = (14, 0)
IND       = (27, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL3    = (30, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

METAL_FIGURES = ["wide_space_metal1", "wide_space_metal2", "wide_space_metal3",
                 "wide_space_metal4", "wide_space_metal5", "wide_space_topmetal2"]
FIGURES = ["lub_worst_um", "lub_violations", "wide_space_violations"] + METAL_FIGURES


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def write_gds(path, shapes, name="TOP"):
    """One top cell holding (layer, (x1, y1, x2, y2)) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line.strip())
        assert match, f"unparsed line {line!r}"
        assert match.group(1) not in figures, f"{match.group(1)} printed twice"
        figures[match.group(1)] = float(match.group(2))
    return result, figures


def measure(*paths):
    result, figures = run(*paths)
    assert result.returncode == 0, result.stderr
    assert sorted(figures) == sorted(FIGURES)
    return figures, result.stderr


def tie(x1, x2=None, y1=-20.0, y2=20.0):
    """Substrate tie strip: Activ under pSD, outside any well."""
    x2 = x1 + 0.6 if x2 is None else x2
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03))]


def nplus(x1, x2, y1=0.0, y2=1.0):
    return [(ACTIV, (x1, y1, x2, y2))]


def wide_pair(layer, width, gap, run_length, neighbour=0.2, length=5.0):
    """A wide line and a thin neighbour beside it over run_length."""
    return [(layer, (0.0, 0.0, width, length)),
            (layer, (width + gap, 1.0, width + gap + neighbour, 1.0 + run_length))]


# ------------------------------------------------------------------------------
# Clean layout
# ------------------------------------------------------------------------------

def test_clean_layout_passes_with_exact_figures(tmp_path):
    shapes = tie(0.0) + nplus(5.6, 10.6, 0.0, 2.0)
    shapes += wide_pair(METAL1, 0.5, 0.25, 2.0)
    shapes += [(layer, (x + 20.0, y1, x2 + 20.0, y2)) for layer, (x, y1, x2, y2)
               in wide_pair(METAL3, 0.5, 0.26, 2.0)]
    shapes += [(TOPMETAL2, (40.0, 0.0, 46.0, 60.0)), (TOPMETAL2, (51.5, 0.0, 53.5, 60.0))]
    figures, messages = measure(write_gds(tmp_path / "clean.gds", shapes))
    assert figures == {
        "lub_worst_um": 10.0,
        "lub_violations": 0,
        "wide_space_violations": 0,
        **{name: 0 for name in METAL_FIGURES},
    }
    assert messages == ""


def test_layout_without_nplus_or_metal_reads_zero(tmp_path):
    figures, _ = measure(write_gds(tmp_path / "tie_only.gds", tie(0.0)))
    assert figures["lub_worst_um"] == 0.0
    assert figures["lub_violations"] == 0
    assert figures["wide_space_violations"] == 0


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_nplus_25um_from_its_only_tie_fails(tmp_path):
    figures, messages = measure(write_gds(tmp_path / "far.gds", tie(0.0) + nplus(24.6, 25.6)))
    assert figures["lub_worst_um"] == pytest.approx(25.0, abs=0.01)
    assert figures["lub_violations"] == 1
    assert re.search(r"LU\.b N\+ Activ at \(25\.100, 0\.500\) um is 25\.0\d\d um "
                     r".* near \(25\.(59\d|60\d), 0\.500\) um", messages)


def test_tie_moved_within_15um_passes(tmp_path):
    figures, messages = measure(write_gds(tmp_path / "near.gds", tie(10.0) + nplus(24.6, 25.6)))
    assert figures["lub_worst_um"] == pytest.approx(15.0, abs=0.01)
    assert figures["lub_violations"] == 0
    assert "LU.b" not in messages


def test_tie_on_the_far_side_measures_to_the_near_one(tmp_path):
    shapes = tie(0.0) + tie(40.0) + nplus(24.6, 25.6)
    figures, _ = measure(write_gds(tmp_path / "two_ties.gds", shapes))
    assert figures["lub_worst_um"] == pytest.approx(15.4, abs=0.01)


@pytest.mark.parametrize("corner, worst, violations", [
    (13.0, 13.0 * 2 ** 0.5, 0),
    (15.0, 15.0 * 2 ** 0.5, 1),
])
def test_diagonal_distance_is_euclidean(tmp_path, corner, worst, violations):
    shapes = tie(-1.0, 0.0, -1.0, 0.0) + nplus(corner - 1.0, corner, corner - 1.0, corner)
    figures, _ = measure(write_gds(tmp_path / "diagonal.gds", shapes))
    assert figures["lub_worst_um"] == pytest.approx(worst, abs=0.02)
    assert figures["lub_violations"] == violations


def test_nplus_inside_nwell_is_not_counted(tmp_path):
    shapes = tie(0.0) + nplus(4.6, 5.6) + nplus(24.6, 25.6) + [(NWELL, (23.0, -3.0, 28.0, 3.0))]
    figures, _ = measure(write_gds(tmp_path / "in_well.gds", shapes))
    assert figures["lub_worst_um"] == pytest.approx(5.0, abs=0.01)
    assert figures["lub_violations"] == 0


def test_only_the_part_outside_the_well_is_counted(tmp_path):
    shapes = tie(0.0) + nplus(15.6, 30.6) + [(NWELL, (20.0, -3.0, 33.0, 3.0))]
    figures, _ = measure(write_gds(tmp_path / "half_in_well.gds", shapes))
    assert figures["lub_worst_um"] == pytest.approx(19.4, abs=0.01)
    assert figures["lub_violations"] == 0


def test_pplus_in_nwell_is_no_tie_and_nsd_changes_nothing(tmp_path):
    well_tap = [(NWELL, (25.8, -3.0, 28.0, 3.0)), (ACTIV, (26.5, 0.0, 27.1, 1.0)),
                (PSD, (26.4, -0.1, 27.2, 1.1))]
    shapes = tie(0.0) + nplus(24.6, 25.6) + well_tap
    plain, _ = measure(write_gds(tmp_path / "plain.gds", shapes))
    marked, _ = measure(write_gds(tmp_path / "marked.gds", shapes + [(NSD, (24.4, -0.2, 25.7, 1.2))]))
    assert plain["lub_worst_um"] == pytest.approx(25.0, abs=0.01)
    assert plain["lub_violations"] == 1
    assert marked == plain


def test_activ_under_psd_is_a_tie_not_nplus(tmp_path):
    shapes = tie(0.0) + nplus(4.6, 5.6) + tie(60.0, 61.0, 0.0, 1.0)
    figures, _ = measure(write_gds(tmp_path / "psd.gds", shapes))
    assert figures["lub_worst_um"] == pytest.approx(5.0, abs=0.01)
    assert figures["lub_violations"] == 0


def test_each_far_area_is_one_violation(tmp_path):
    shapes = tie(0.0) + nplus(24.6, 25.6, 0.0, 1.0) + nplus(29.6, 30.6, 5.0, 6.0) + nplus(9.6, 10.6)
    figures, messages = measure(write_gds(tmp_path / "three.gds", shapes))
    assert figures["lub_violations"] == 2
    assert figures["lub_worst_um"] == pytest.approx(30.0, abs=0.01)
    assert len(re.findall(r"LU\.b", messages)) == 2


def test_nplus_without_any_tie_fails_the_row(tmp_path):
    figures, messages = measure(write_gds(tmp_path / "no_tie.gds", nplus(0.0, 1.0)))
    assert figures["lub_worst_um"] > 20.0
    assert figures["lub_violations"] == 1
    assert "no substrate tie" in messages


def test_shapes_in_a_placed_subcell_are_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    child = layout.create_cell("CHILD")
    for layer, box in tie(0.0) + nplus(24.6, 25.6) + nplus(4.6, 5.6):
        child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(100.0, 50.0))))
    top.shapes(layout.layer(*NWELL)).insert(db.DBox(98.0, 73.0, 101.0, 77.0))
    path = tmp_path / "placed.gds"
    layout.write(str(path))
    figures, _ = measure(path)
    assert figures["lub_worst_um"] == pytest.approx(5.0, abs=0.01)
    assert figures["lub_violations"] == 0


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def check_layer(tmp_path, shapes, figure, expected):
    figures, messages = measure(write_gds(tmp_path / "metal.gds", shapes))
    assert figures[figure] == expected
    assert figures["wide_space_violations"] == expected
    assert all(figures[name] == 0 for name in METAL_FIGURES if name != figure)
    return messages


@pytest.mark.parametrize("width, gap, run_length, expected", [
    (0.50, 0.20, 2.0, 1),
    (0.50, 0.25, 2.0, 0),
    (0.25, 0.20, 2.0, 0),
    (0.50, 0.20, 0.5, 0),
    (0.32, 0.20, 2.0, 1),
    (0.30, 0.20, 2.0, 0),
    (0.50, 0.20, 1.2, 1),
    (0.50, 0.20, 1.0, 0),
])
def test_metal1(tmp_path, width, gap, run_length, expected):
    check_layer(tmp_path, wide_pair(METAL1, width, gap, run_length), "wide_space_metal1", expected)


def test_metal1_message_gives_layer_and_place(tmp_path):
    messages = check_layer(tmp_path, wide_pair(METAL1, 0.5, 0.2, 2.0), "wide_space_metal1", 1)
    assert re.search(r"Metal1 space 0\.200 um .* over 2\.000 um at \(0\.600, 2\.000\) um, needs 0\.22 um",
                     messages)


def test_two_wide_lines_make_one_violation(tmp_path):
    shapes = [(METAL1, (0.0, 0.0, 0.5, 5.0)), (METAL1, (0.7, 0.0, 1.2, 5.0))]
    check_layer(tmp_path, shapes, "wide_space_metal1", 1)


def test_notch_of_one_wide_polygon_counts(tmp_path):
    shapes = [(METAL1, (0.0, 0.0, 0.5, 5.0)), (METAL1, (0.0, 5.0, 0.9, 5.5)),
              (METAL1, (0.7, 1.0, 0.9, 5.0))]
    check_layer(tmp_path, shapes, "wide_space_metal1", 1)


@pytest.mark.parametrize("width, gap, run_length, expected", [
    (0.50, 0.22, 2.0, 1),
    (0.50, 0.26, 2.0, 0),
    (0.35, 0.22, 2.0, 0),
])
def test_metal3(tmp_path, width, gap, run_length, expected):
    check_layer(tmp_path, wide_pair(METAL3, width, gap, run_length), "wide_space_metal3", expected)


@pytest.mark.parametrize("gap, run_length, expected", [
    (0.50, 11.0, 1),
    (0.65, 11.0, 0),
    (0.50, 9.0, 0),
])
def test_metal3_above_10um(tmp_path, gap, run_length, expected):
    shapes = [(METAL3, (0.0, 0.0, 11.0, 11.0)), (METAL3, (11.0 + gap, 0.0, 22.0 + gap, run_length))]
    check_layer(tmp_path, shapes, "wide_space_metal3", expected)


@pytest.mark.parametrize("gap, run_length, expected", [
    (4.0, 60.0, 1),
    (5.5, 60.0, 0),
    (4.0, 40.0, 0),
])
def test_topmetal2(tmp_path, gap, run_length, expected):
    shapes = [(TOPMETAL2, (0.0, 0.0, 6.0, 60.0)), (TOPMETAL2, (6.0 + gap, 0.0, 8.0 + gap, run_length))]
    check_layer(tmp_path, shapes, "wide_space_topmetal2", expected)


def test_topmetal2_inside_an_inductor_is_not_checked(tmp_path):
    shapes = [(TOPMETAL2, (0.0, 0.0, 6.0, 60.0)), (TOPMETAL2, (10.0, 0.0, 12.0, 60.0)),
              (IND, (-5.0, -5.0, 17.0, 65.0))]
    check_layer(tmp_path, shapes, "wide_space_topmetal2", 0)


def test_layers_add_up(tmp_path):
    shapes = wide_pair(METAL1, 0.5, 0.2, 2.0) + wide_pair(METAL5, 0.5, 0.2, 2.0)
    figures, messages = measure(write_gds(tmp_path / "two_layers.gds", shapes))
    assert figures["wide_space_metal1"] == 1
    assert figures["wide_space_metal5"] == 1
    assert figures["wide_space_violations"] == 2
    assert "Metal1 space" in messages and "Metal5 space" in messages


# ------------------------------------------------------------------------------
# Worst over files and areas, both orders
# ------------------------------------------------------------------------------

def test_worst_over_files_in_both_orders(tmp_path):
    near = write_gds(tmp_path / "near.gds", tie(0.0) + nplus(7.6, 8.6) + wide_pair(METAL1, 0.5, 0.2, 2.0))
    far = write_gds(tmp_path / "far.gds", tie(0.0) + nplus(12.6, 13.6) + wide_pair(METAL3, 0.5, 0.2, 2.0))
    forward, _ = measure(near, far)
    backward, _ = measure(far, near)
    assert forward["lub_worst_um"] == pytest.approx(13.0, abs=0.01)
    assert forward["wide_space_violations"] == 2
    assert backward == forward


def test_violation_in_either_file_in_both_orders(tmp_path):
    clean = write_gds(tmp_path / "clean.gds", tie(0.0) + nplus(7.6, 8.6))
    failing = write_gds(tmp_path / "failing.gds", tie(0.0) + nplus(24.6, 25.6))
    forward, _ = measure(clean, failing)
    backward, _ = measure(failing, clean)
    assert forward["lub_worst_um"] == pytest.approx(25.0, abs=0.01)
    assert forward["lub_violations"] == 1
    assert backward == forward


@pytest.mark.parametrize("left, right", [(8.0, 13.0), (13.0, 8.0)])
def test_worst_over_areas_in_both_orders(tmp_path, left, right):
    shapes = tie(0.0) + nplus(-left, -left + 1.0) + nplus(0.6 + right - 1.0, 0.6 + right)
    figures, _ = measure(write_gds(tmp_path / "areas.gds", shapes))
    assert figures["lub_worst_um"] == pytest.approx(13.0, abs=0.01)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def assert_fails(*paths, match):
    result, _ = run(*paths)
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(match, result.stderr), result.stderr


def test_missing_file_fails(tmp_path):
    assert_fails(tmp_path / "absent.gds", match="no such file")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fails(path, match="empty file")


def test_garbage_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"\x93lirreg layout?\n" * 16 + bytes(range(256)))
    assert_fails(path, match="not a GDS file")


def test_gds_without_cells_fails(tmp_path):
    path = tmp_path / "no_cells.gds"
    layout = db.Layout()
    layout.write(str(path))
    assert_fails(path, match="no cell")


def test_top_cell_without_shapes_fails(tmp_path):
    assert_fails(write_gds(tmp_path / "blank.gds", []), match="holds no shapes")


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("FIRST", "SECOND"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0.0, 0.0, 1.0, 1.0))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    assert_fails(path, match="2 top cells")


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", tie(0.0) + nplus(7.6, 8.6))
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:60])
    assert_fails(path, match="unreadable GDS|no cell")


def test_oasis_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("TOP").shapes(layout.layer(*METAL1)).insert(db.DBox(0.0, 0.0, 1.0, 1.0))
    path = tmp_path / "layout.oas"
    layout.write(str(path))
    assert_fails(path, match="not a GDS file")


def test_one_bad_file_among_good_ones_fails(tmp_path):
    good = write_gds(tmp_path / "good.gds", tie(0.0) + nplus(7.6, 8.6))
    assert_fails(good, tmp_path / "absent.gds", match="no such file")


def test_no_arguments_fails():
    assert_fails(match="usage")


# ------------------------------------------------------------------------------
# The netlist whose rows the figures join
# ------------------------------------------------------------------------------

def write_netlist(path, *names):
    path.write_text("* cells\n" + "".join(f".subckt {name} A B\nR1 A B 1k\n.ends {name}\n"
                                         for name in names))
    return path


def test_layout_in_the_netlist_passes(tmp_path):
    gds = write_gds(tmp_path / "cell.gds", tie(0.0) + nplus(7.6, 8.6), name="lirreg_cell")
    netlist = write_netlist(tmp_path / "cells.spice", "other", "lirreg_cell")
    figures, _ = measure("--netlist", netlist, gds)
    assert figures["lub_worst_um"] == 8.0   # far edge 8.6 um, tie edge 0.6 um


def test_layout_not_in_the_netlist_fails(tmp_path):
    gds = write_gds(tmp_path / "cell.gds", tie(0.0) + nplus(7.6, 8.6), name="lirreg_cell")
    netlist = write_netlist(tmp_path / "cells.spice", "lirreg_other")
    assert_fails("--netlist", netlist, gds, match="not in")


def test_missing_netlist_fails(tmp_path):
    gds = write_gds(tmp_path / "cell.gds", tie(0.0) + nplus(7.6, 8.6), name="lirreg_cell")
    assert_fails("--netlist", tmp_path / "absent.spice", gds, match="cannot be read")


def test_netlist_without_subcircuit_fails(tmp_path):
    gds = write_gds(tmp_path / "cell.gds", tie(0.0) + nplus(7.6, 8.6), name="lirreg_cell")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing here\nR1 a b 1k\n")
    assert_fails("--netlist", netlist, gds, match="no subcircuit")


def test_netlist_option_without_layout_fails(tmp_path):
    netlist = write_netlist(tmp_path / "cells.spice", "lirreg_cell")
    assert_fails("--netlist", netlist, match="usage")
