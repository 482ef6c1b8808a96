# ----------------------------------------------------------------------------
# test_layout_rules.py    LU.b and wide-line space margins
# ----------------------------------------------------------------------------

import re

import klayout.db as db
import pytest

from acacia import layout_rules
from acacia.layout_rules import (ACTIV, METAL1, METAL2, NWELL, PSD, TOPMETAL2,
                                 LayoutRuleError)

# one tie, 1 um square at the origin
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1))]

# a Metal1 line too narrow to be wide, so every case holds some metal
THIN_METAL1 = [(METAL1, (0, -5, 0.2, -3))]


def write_gds(path, shapes, cell="column"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, (left, bottom, right, top_edge) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def measure(path, cell="column"):
    layout, top = layout_rules.read_cell(path, cell)
    return layout_rules.measure_latchup(layout, top), \
        layout_rules.measure_wide_spaces(layout, top)


def run(capsys, *args):
    code = layout_rules.main([str(arg) for arg in args])
    return code, capsys.readouterr()


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = value
    return found


# ============================================================================
# LU.b
# ============================================================================

def test_margin_counts_the_far_side_of_the_area(tmp_path):
    # near edge 4 um from the tie, far edge 5 um
    path = write_gds(tmp_path / "near.gds", TIE + THIN_METAL1 + [(ACTIV, (5, 0, 6, 1))])
    latchup, _ = measure(path)
    assert latchup.distance_um == pytest.approx(5.0, abs=0.002)
    assert latchup.margin_um == pytest.approx(15.0, abs=0.002)


def test_margin_printed_and_passed(tmp_path, capsys):
    path = write_gds(tmp_path / "near.gds", TIE + THIN_METAL1 + [(ACTIV, (5, 0, 6, 1))])
    code, output = run(capsys, path, "column")
    assert code == 0
    assert float(figures(output.out)["lu_b_margin_um"]) == pytest.approx(15.0, abs=0.002)
    assert "latch-up" in output.out


def test_far_area_is_a_violation(tmp_path, capsys):
    path = write_gds(tmp_path / "far.gds", TIE + THIN_METAL1 + [(ACTIV, (23, 0, 25, 1))])
    code, output = run(capsys, path, "column")
    assert code == 1
    assert float(figures(output.out)["lu_b_margin_um"]) == pytest.approx(-4.0, abs=0.002)
    assert "violation: LU.b" in output.out
    place = re.search(r"at \(([-\d.]+), ([-\d.]+)\) um", output.out)
    assert float(place.group(1)) == pytest.approx(25.0, abs=0.002)


@pytest.mark.parametrize("areas", [[(4, 6), (10, 13)], [(10, 13), (4, 6)]])
def test_worst_of_two_areas_either_order(tmp_path, areas):
    shapes = TIE + THIN_METAL1 + [(ACTIV, (left, 0, right, 1)) for left, right in areas]
    latchup, _ = measure(write_gds(tmp_path / "two.gds", shapes))
    assert latchup.margin_um == pytest.approx(8.0, abs=0.002)


def test_diagonal_distance_is_euclidean(tmp_path):
    # far corner (4, 5) from the tie's corner (1, 1)
    path = write_gds(tmp_path / "corner.gds", TIE + THIN_METAL1 + [(ACTIV, (3, 3, 4, 5))])
    latchup, _ = measure(path)
    assert latchup.distance_um == pytest.approx(5.0, abs=0.003)


def test_nplus_in_nwell_is_not_counted(tmp_path):
    shapes = TIE + THIN_METAL1 + [(ACTIV, (5, 0, 6, 1)), (ACTIV, (40, 0, 41, 1)),
                                  (NWELL, (39, -1, 42, 2))]
    latchup, _ = measure(write_gds(tmp_path / "ntap.gds", shapes))
    assert latchup.margin_um == pytest.approx(15.0, abs=0.002)


def test_area_with_no_tie_is_a_violation(tmp_path, capsys):
    path = write_gds(tmp_path / "untied.gds", THIN_METAL1 + [(ACTIV, (5, 0, 6, 1))])
    code, output = run(capsys, path)
    assert code == 1
    assert "no substrate tie" in output.out


def test_no_nplus_cannot_be_measured(tmp_path, capsys):
    code, output = run(capsys, write_gds(tmp_path / "metal.gds", TIE + THIN_METAL1))
    assert code == 2
    assert "cannot be measured" in output.err


# ============================================================================
# Space beside wide lines
# ============================================================================

def metal2_lines(gaps):
    """1 um wide, 5 um long Metal2 lines side by side with the given gaps."""
    shapes, left = [], 0.0
    for gap in [None] + list(gaps):
        left += 0 if gap is None else 1.0 + gap
        shapes.append((METAL2, (left, 0, left + 1.0, 5)))
    return TIE + [(ACTIV, (2, 0, 3, 1))] + shapes


def test_metal2_margin_of_a_known_gap(tmp_path, capsys):
    code, output = run(capsys, write_gds(tmp_path / "gap.gds", metal2_lines([0.3])))
    assert code == 0
    found = figures(output.out)
    assert float(found["wide_space_margin_metal2_um"]) == pytest.approx(0.06, abs=1e-6)
    assert found["wide_space_margin_metal1_um"] == "none (no wide line)"
    assert "bridge" in output.out


def test_metal2_gap_below_the_rule_is_a_violation(tmp_path, capsys):
    code, output = run(capsys, write_gds(tmp_path / "tight.gds", metal2_lines([0.2])))
    assert code == 1
    assert float(figures(output.out)["wide_space_margin_metal2_um"]) == \
        pytest.approx(-0.04, abs=1e-6)
    assert "violation: Mn.e" in output.out


def test_narrow_neighbour_of_a_wide_line(tmp_path):
    # 0.5 um counts as wide, 1.5 um of run as long
    shapes = TIE + [(ACTIV, (2, 0, 3, 1)), (METAL2, (0, 0, 0.5, 5)),
                    (METAL2, (0.75, 0, 0.95, 1.5))]
    _, spaces = measure(write_gds(tmp_path / "narrow_neighbour.gds", shapes))
    assert spaces["metal2"].margin_um == pytest.approx(0.01, abs=1e-6)


@pytest.mark.parametrize("gaps", [[0.5, 0.3], [0.3, 0.5]])
def test_worst_of_two_gaps_either_order(tmp_path, gaps):
    _, spaces = measure(write_gds(tmp_path / "gaps.gds", metal2_lines(gaps)))
    assert spaces["metal2"].margin_um == pytest.approx(0.06, abs=1e-6)


def test_line_of_exactly_the_width_is_not_wide(tmp_path):
    shapes = TIE + [(ACTIV, (2, 0, 3, 1)), (METAL2, (0, 0, 0.39, 5)),
                    (METAL2, (0.59, 0, 0.98, 5))]
    _, spaces = measure(write_gds(tmp_path / "narrow.gds", shapes))
    assert spaces["metal2"] is None


def test_short_run_is_not_checked(tmp_path):
    shapes = TIE + [(ACTIV, (2, 0, 3, 1)), (METAL2, (0, 0, 1, 5)),
                    (METAL2, (1.1, 0, 1.5, 1.0))]
    _, spaces = measure(write_gds(tmp_path / "short.gds", shapes))
    assert spaces["metal2"].space_um == float("inf")


def test_very_wide_metal1_needs_the_larger_space(tmp_path, capsys):
    shapes = TIE + [(ACTIV, (2, 0, 3, 1)), (METAL1, (0, 0, 12, 20)),
                    (METAL1, (12.5, 0, 24.5, 20))]
    code, output = run(capsys, write_gds(tmp_path / "plates.gds", shapes))
    assert code == 1
    assert float(figures(output.out)["wide_space_margin_metal1_um"]) == \
        pytest.approx(-0.1, abs=1e-6)
    assert "violation: M1.f" in output.out


def test_topmetal2_wide_space(tmp_path):
    shapes = TIE + [(ACTIV, (2, 0, 3, 1)), (TOPMETAL2, (0, 0, 6, 60)),
                    (TOPMETAL2, (11.5, 0, 14, 60))]
    _, spaces = measure(write_gds(tmp_path / "top.gds", shapes))
    assert spaces["topmetal2"].margin_um == pytest.approx(0.5, abs=1e-6)


# ============================================================================
# Inputs that must fail
# ============================================================================

def test_missing_file(tmp_path, capsys):
    code, output = run(capsys, tmp_path / "absent.gds")
    assert code == 2
    assert "does not exist" in output.err
    with pytest.raises(LayoutRuleError):
        layout_rules.read_cell(tmp_path / "absent.gds")


@pytest.mark.parametrize("content", [b"", b"HEADER garbled\n" * 4])
def test_garbled_file(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    code, output = run(capsys, path)
    assert code == 2
    assert "cannot be read" in output.err


def test_truncated_file(tmp_path, capsys):
    whole = write_gds(tmp_path / "whole.gds", metal2_lines([0.3])).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    code, _ = run(capsys, path)
    assert code == 2


def test_missing_cell(tmp_path, capsys):
    code, output = run(capsys, write_gds(tmp_path / "gap.gds", metal2_lines([0.3])), "bitcell")
    assert code == 2
    assert "no cell bitcell" in output.err
