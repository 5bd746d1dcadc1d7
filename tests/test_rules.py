# =============================================================================
# test_rules.py         LU.b and wide-metal space on made-up layouts
# =============================================================================

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
IND       = (27, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

TIE = [(0.0, 0.0, 1.0, 1.0)]        # pSD Activ at the origin


def write_gds(path, shapes):
    """One top cell holding boxes, given in um as {layer: [(x1, y1, x2, y2)]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def measure(path):
    """Figures by name (without the cell) and verdicts by rule."""
    lines, passed = rules.check_cell(path)
    figures, verdicts = {}, {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.split(".", 1)[1]] = value
        else:
            _, rule, verdict = line.split()[:3]
            verdicts[rule] = verdict.rstrip(",")
    return figures, verdicts, passed


def lu_b(tmp_path, areas, ties=TIE, extra=None):
    shapes = {ACTIV: areas + ties, PSD: ties}
    shapes.update(extra or {})
    return measure(write_gds(tmp_path / "cell.gds", shapes))


def beside(layer, line, neighbour_space, neighbour_width, length):
    """A line (x1, y1, x2, y2) and a neighbour to its right, level with its bottom."""
    left = line[2] + neighbour_space
    return {layer: [line, (left, line[1], left + neighbour_width, line[1] + length)]}


def wide(tmp_path, shapes):
    return measure(write_gds(tmp_path / "cell.gds", shapes))


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("far_edge, met", [(20.0, True), (22.0, False)])
def test_far_end_of_an_area_counts(tmp_path, far_edge, met):
    # the near end is 2 um from the tie, the far end 19 or 21 um
    figures, verdicts, passed = lu_b(tmp_path, [(3.0, 0.0, far_edge, 1.0)])
    assert float(figures["lu_b_distance_um"]) == pytest.approx(far_edge - 1.0, abs=0.005)
    assert verdicts["LU.b"] == ("met" if met else "MISSED")
    assert passed is met


@pytest.mark.parametrize("corner, met", [(19.0, True), (21.0, False)])
def test_distance_is_euclidian(tmp_path, corner, met):
    # far corner on the diagonal from the tie's corner at (1, 1)
    reach = 1.0 + corner / math.sqrt(2)
    figures, verdicts, passed = lu_b(tmp_path, [(2.0, 2.0, reach, reach)])
    assert float(figures["lu_b_distance_um"]) == pytest.approx(corner, abs=0.01)
    assert passed is met


def test_worst_area_in_both_orders(tmp_path):
    near = (3.0, 0.0, 13.0, 1.0)
    far = (-19.0, 0.0, -3.0, 1.0)
    for areas in ([near, far], [far, near]):
        figures, _, passed = lu_b(tmp_path, areas)
        assert float(figures["lu_b_distance_um"]) == pytest.approx(19.0, abs=0.005)
        assert passed


def test_nearest_of_two_ties(tmp_path):
    area = [(3.0, 0.0, 30.0, 1.0)]
    for ties in ([(0.0, 0.0, 1.0, 1.0), (35.0, 0.0, 36.0, 1.0)],
                 [(35.0, 0.0, 36.0, 1.0), (0.0, 0.0, 1.0, 1.0)]):
        figures, _, passed = lu_b(tmp_path, area, ties)
        # the middle of the area, at x = 18, is 17 um from both ties
        assert float(figures["lu_b_distance_um"]) == pytest.approx(17.0, abs=0.005)
        assert passed


def test_well_tap_and_nwell_pactiv_do_not_count(tmp_path):
    # N+ in NWell is a well tap, and pSD Activ in NWell is no substrate tie, so
    # the area at x = 30 to 38 is 37 um from the only tie
    well = (40.0, -5.0, 80.0, 5.0)
    nwell_pactiv = (41.0, 0.0, 42.0, 1.0)
    extra = {NWELL: [well], PSD: TIE + [nwell_pactiv]}
    areas = [(30.0, 0.0, 38.0, 1.0), (60.0, 0.0, 70.0, 1.0), nwell_pactiv]
    figures, verdicts, passed = lu_b(tmp_path, areas, extra=extra)
    assert float(figures["lu_b_distance_um"]) == pytest.approx(37.0, abs=0.005)
    assert verdicts["LU.b"] == "MISSED"
    assert not passed


def test_no_nplus_area_is_said(tmp_path):
    figures, verdicts, passed = lu_b(tmp_path, [])
    assert figures["lu_b_distance_um"].startswith("none, no N+")
    assert verdicts["LU.b"] == "met"
    assert passed


def test_nplus_without_tie_fails(tmp_path):
    figures, verdicts, passed = lu_b(tmp_path, [(3.0, 0.0, 5.0, 1.0)], ties=[])
    assert figures["lu_b_distance_um"] == "none, no substrate tie"
    assert verdicts["LU.b"] == "MISSED"
    assert not passed


# -----------------------------------------------------------------------------
# Wide-line space
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("space, met", [(0.21, False), (0.23, True)])
def test_metal1_wide_line(tmp_path, space, met):
    figures, verdicts, passed = wide(tmp_path, beside(METAL1, (0, 0, 0.5, 5), space, 0.2, 5))
    assert float(figures["metal1_wide_space_um"]) == pytest.approx(space, abs=1e-6)
    assert verdicts["M1.e"] == ("met" if met else "MISSED")
    assert passed is met


@pytest.mark.parametrize("width", [0.2, 0.3])
def test_metal1_narrow_line_is_legal_at_021(tmp_path, width):
    figures, verdicts, passed = wide(tmp_path, beside(METAL1, (0, 0, width, 5), 0.21, 0.2, 5))
    assert figures["metal1_wide_space_um"].startswith("none")
    assert verdicts["M1.e"] == "met"
    assert passed


def test_metal1_just_wide_line(tmp_path):
    figures, _, passed = wide(tmp_path, beside(METAL1, (0, 0, 0.32, 5), 0.21, 0.2, 5))
    assert float(figures["metal1_wide_space_um"]) == pytest.approx(0.21, abs=1e-6)
    assert not passed


@pytest.mark.parametrize("run, met", [(0.9, True), (1.1, False)])
def test_metal1_parallel_run(tmp_path, run, met):
    shapes = {METAL1: [(0, 0, 0.5, 5), (0.71, 2, 0.91, 2 + run)]}
    figures, _, passed = wide(tmp_path, shapes)
    assert passed is met
    if met:
        assert figures["metal1_wide_space_um"] == "> 0.88"


def test_metal1_worst_neighbour_in_both_orders(tmp_path):
    line = (1, 0, 1.5, 5)
    for first, second in ((0.23, 0.30), (0.30, 0.23)):
        shapes = {METAL1: [line,
                           (line[0] - first - 0.2, 0, line[0] - first, 5),
                           (line[2] + second, 0, line[2] + second + 0.2, 5)]}
        figures, _, passed = wide(tmp_path, shapes)
        assert float(figures["metal1_wide_space_um"]) == pytest.approx(0.23, abs=1e-6)
        assert passed


def test_two_wide_lines_facing(tmp_path):
    figures, _, passed = wide(tmp_path, beside(METAL1, (0, 0, 0.5, 5), 0.21, 0.5, 5))
    assert float(figures["metal1_wide_space_um"]) == pytest.approx(0.21, abs=1e-6)
    assert not passed


@pytest.mark.parametrize("layer, name", [(METAL2, "metal2"), (METAL3, "metal3"),
                                         (METAL4, "metal4"), (METAL5, "metal5")])
@pytest.mark.parametrize("space, met", [(0.23, False), (0.25, True)])
def test_upper_metal_wide_line(tmp_path, layer, name, space, met):
    figures, _, passed = wide(tmp_path, beside(layer, (0, 0, 0.5, 5), space, 0.2, 5))
    assert float(figures[f"{name}_wide_space_um"]) == pytest.approx(space, abs=1e-6)
    assert figures[f"{name}_very_wide_space_um"].startswith("none")
    assert passed is met


def test_space_at_the_limit_is_met(tmp_path):
    figures, _, passed = wide(tmp_path, beside(METAL2, (0, 0, 0.5, 5), 0.24, 0.2, 5))
    assert figures["metal2_wide_space_um"] == "0.240"
    assert passed


@pytest.mark.parametrize("layer, name", [(METAL3, "metal3"), (METAL1, "metal1"),
                                         (METAL2, "metal2"), (METAL4, "metal4"),
                                         (METAL5, "metal5")])
@pytest.mark.parametrize("space, met", [(0.5, False), (0.7, True)])
def test_very_wide_line(tmp_path, layer, name, space, met):
    figures, verdicts, passed = wide(tmp_path, beside(layer, (0, 0, 11, 12), space, 0.3, 12))
    rule = "M" + name[-1]
    assert float(figures[f"{name}_wide_space_um"]) == pytest.approx(space, abs=1e-6)
    assert float(figures[f"{name}_very_wide_space_um"]) == pytest.approx(space, abs=1e-6)
    assert verdicts[f"{rule}.e"] == "met"
    assert verdicts[f"{rule}.f"] == ("met" if met else "MISSED")
    assert passed is met


@pytest.mark.parametrize("run, met", [(9.0, True), (11.0, False)])
def test_very_wide_parallel_run(tmp_path, run, met):
    shapes = {METAL3: [(0, 0, 11, 12), (11.5, 0.5, 11.8, 0.5 + run)]}
    figures, verdicts, passed = wide(tmp_path, shapes)
    assert float(figures["metal3_wide_space_um"]) == pytest.approx(0.5, abs=1e-6)
    assert verdicts["M3.f"] == ("met" if met else "MISSED")
    assert passed is met


@pytest.mark.parametrize("space, met", [(4.9, False), (5.1, True)])
def test_topmetal2_wide_line(tmp_path, space, met):
    figures, verdicts, passed = wide(tmp_path, beside(TOPMETAL2, (0, 0, 6, 60), space, 2, 60))
    assert float(figures["topmetal2_wide_space_um"]) == pytest.approx(space, abs=1e-6)
    assert verdicts["TM2.bR"] == ("met" if met else "MISSED")
    assert passed is met


def test_topmetal2_inside_inductor_is_left_out(tmp_path):
    shapes = beside(TOPMETAL2, (0, 0, 6, 60), 4.9, 2, 60)
    shapes[IND] = [(-10, -10, 20, 70)]
    figures, _, passed = wide(tmp_path, shapes)
    assert figures["topmetal2_wide_space_um"].startswith("none")
    assert passed


# Every rule on both sides of its width and its run threshold, typed here
# apart from the script's table: (figure, rule, layer, width, run, space)
THRESHOLDS = [
    ("metal1_wide",         "M1.e",   METAL1,     0.30,  1.0, 0.22),
    ("metal1_very_wide",    "M1.f",   METAL1,    10.00, 10.0, 0.60),
    ("metal2_wide",         "M2.e",   METAL2,     0.39,  1.0, 0.24),
    ("metal2_very_wide",    "M2.f",   METAL2,    10.00, 10.0, 0.60),
    ("metal3_wide",         "M3.e",   METAL3,     0.39,  1.0, 0.24),
    ("metal3_very_wide",    "M3.f",   METAL3,    10.00, 10.0, 0.60),
    ("metal4_wide",         "M4.e",   METAL4,     0.39,  1.0, 0.24),
    ("metal4_very_wide",    "M4.f",   METAL4,    10.00, 10.0, 0.60),
    ("metal5_wide",         "M5.e",   METAL5,     0.39,  1.0, 0.24),
    ("metal5_very_wide",    "M5.f",   METAL5,    10.00, 10.0, 0.60),
    ("topmetal2_wide",      "TM2.bR", TOPMETAL2,  5.00, 50.0, 5.00),
]


def threshold_case(layer, width, run, space, line_width, neighbour_run):
    """A line and a narrow neighbour 0.01 um closer than the rule's space,
    facing it over neighbour_run, centred along a longer line."""
    length = neighbour_run + 4.0
    neighbour_width = 2.0 if layer == TOPMETAL2 else 0.3
    left = line_width + space - 0.01
    return {layer: [(0, 0, line_width, length),
                    (left, 2.0, left + neighbour_width, 2.0 + neighbour_run)]}


@pytest.mark.parametrize("figure, rule, layer, width, run, space", THRESHOLDS)
@pytest.mark.parametrize("side", ["width_above", "width_below", "run_above", "run_below"])
def test_rule_on_both_sides_of_its_thresholds(tmp_path, figure, rule, layer, width, run,
                                              space, side):
    line_width = width + (0.02 if side != "width_below" else -0.02)
    neighbour_run = run + (0.1 if side != "run_below" else -0.1)
    figures, verdicts, passed = wide(tmp_path, threshold_case(layer, width, run, space,
                                                              line_width, neighbour_run))
    measured = side in ("width_above", "run_above")
    assert verdicts[rule] == ("MISSED" if measured else "met")
    assert passed is not measured
    if measured:
        assert float(figures[f"{figure}_space_um"]) == pytest.approx(space - 0.01, abs=1e-6)


# -----------------------------------------------------------------------------
# Command line and bad input
# -----------------------------------------------------------------------------

def run_script(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True)


def test_clean_cell_passes(tmp_path):
    good = write_gds(tmp_path / "good.gds", {ACTIV: [(3, 0, 10, 1)] + TIE, PSD: TIE})
    result = run_script(good)
    assert result.returncode == 0
    assert "good.lu_b_distance_um = 9.000" in result.stdout
    assert "good: LU.b met" in result.stdout


def test_missed_rule_fails(tmp_path):
    bad = write_gds(tmp_path / "bad.gds", beside(METAL2, (0, 0, 0.5, 5), 0.23, 0.2, 5))
    result = run_script(bad)
    assert result.returncode != 0
    assert "bad: M2.e MISSED" in result.stdout


@pytest.mark.parametrize("content", [None, b"", b"not a layout\n"])
def test_unreadable_input_fails(tmp_path, content):
    good = write_gds(tmp_path / "good.gds", {ACTIV: [(3, 0, 10, 1)] + TIE, PSD: TIE})
    path = tmp_path / "broken.gds"
    if content is not None:
        path.write_bytes(content)
    result = run_script(good, path)
    assert result.returncode != 0
    assert "broken: checks not run" in result.stdout
    assert "good: LU.b met" in result.stdout
    assert "broken: LU.b" not in result.stdout


def test_other_layout_format_fails(tmp_path):
    oasis = write_gds(tmp_path / "cell.oas", {ACTIV: [(3, 0, 10, 1)] + TIE, PSD: TIE})
    path = tmp_path / "broken.gds"
    oasis.rename(path)
    with pytest.raises(rules.RuleError, match="not a GDS file"):
        rules.check_cell(path)


def test_gds_without_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(rules.RuleError, match="0 top cells"):
        rules.check_cell(path)
    assert run_script(path).returncode != 0
