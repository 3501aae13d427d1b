# ============================================================================
# test_kit_rules.py    Tests of the LU.b and wide-spacing measurement
# ============================================================================

import math

import klayout.db as db
import pytest

from layout.kit_rules import latchup, main, wide_spacing

ACTIV       = (1, 0)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
TOPMETAL2   = (134, 0)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("top")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))
        return self

    def lines(self, layer, width, run, space):
        self.box(layer, 0, 0, width, run)
        return self.box(layer, width + space, 0, 2 * width + space, run)

    def save(self, path):
        self.layout.write(str(path))
        return str(path)


def nplus_and_tie(gap):
    drawing = Drawing().box(ACTIV, 0, 0, 1, 1)
    drawing.box(ACTIV, gap, 0, gap + 1, 1).box(PSD, gap - 0.1, -0.1, gap + 1.1, 1.1)
    return drawing


def spacing_of(drawing):
    return wide_spacing(drawing.layout, drawing.cell)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def test_nplus_19um_from_tie_passes():
    drawing = nplus_and_tie(19)
    distance, beyond = latchup(drawing.layout, drawing.cell)
    assert distance == pytest.approx(19.0, abs=0.01)
    assert beyond == 0


def test_nplus_21um_from_tie_fails():
    drawing = nplus_and_tie(21)
    distance, beyond = latchup(drawing.layout, drawing.cell)
    assert distance == pytest.approx(21.0, abs=0.01)
    assert beyond == 1


def test_far_end_of_a_long_nplus_area_counts():
    drawing = Drawing().box(ACTIV, 0, 0, 10, 1)
    drawing.box(ACTIV, 25, 0, 26, 1).box(PSD, 24.9, -0.1, 26.1, 1.1)
    distance, beyond = latchup(drawing.layout, drawing.cell)
    assert distance == pytest.approx(25.0, abs=0.01)
    assert beyond == 1


def test_diagonal_distance_is_euclidean():
    drawing = Drawing().box(ACTIV, 0, 0, 1, 1)
    drawing.box(ACTIV, 13, 13, 14, 14).box(PSD, 13, 13, 14, 14)
    distance, beyond = latchup(drawing.layout, drawing.cell)
    assert distance == pytest.approx(math.hypot(13, 13), abs=0.02)
    assert beyond == 0


def test_nplus_inside_nwell_needs_no_tie():
    drawing = Drawing().box(ACTIV, 0, 0, 1, 1).box(NWELL, -1, -1, 2, 2)
    drawing.box(ACTIV, 60, 0, 61, 1).box(PSD, 60, 0, 61, 1)
    assert latchup(drawing.layout, drawing.cell) == (None, 0)


def test_nplus_under_pwell_block_needs_no_tie():
    drawing = Drawing().box(ACTIV, 0, 0, 1, 1).box(PWELL_BLOCK, -1, -1, 2, 2)
    drawing.box(ACTIV, 60, 0, 61, 1).box(PSD, 60, 0, 61, 1)
    assert latchup(drawing.layout, drawing.cell) == (None, 0)


def test_pplus_inside_nwell_is_no_tie():
    drawing = nplus_and_tie(5).box(NWELL, 4, -1, 7, 2)
    distance, beyond = latchup(drawing.layout, drawing.cell)
    assert distance == math.inf
    assert beyond == 1


def test_activ_without_psd_is_no_tie():
    drawing = Drawing().box(ACTIV, 0, 0, 1, 1).box(ACTIV, 5, 0, 6, 1)
    distance, beyond = latchup(drawing.layout, drawing.cell)
    assert distance == math.inf
    assert beyond == 2


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("space, violations", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_lines(space, violations):
    results = spacing_of(Drawing().lines(METAL1, 0.5, 2, space))
    assert results["Metal1"][0] == violations
    assert results["Metal1"][1] == pytest.approx(space, abs=0.001)


def test_metal1_narrow_lines_are_not_wide():
    results = spacing_of(Drawing().lines(METAL1, 0.25, 2, 0.21))
    assert results["Metal1"] == (0, None)


def test_metal1_short_run_is_not_counted():
    results = spacing_of(Drawing().lines(METAL1, 0.5, 0.9, 0.21))
    assert results["Metal1"] == (0, None)


@pytest.mark.parametrize("space, violations", [(0.23, 1), (0.25, 0)])
def test_metal3_wide_lines(space, violations):
    results = spacing_of(Drawing().lines(METAL3, 0.5, 2, space))
    assert list(results) == ["Metal3"]
    assert results["Metal3"][0] == violations
    assert results["Metal3"][1] == pytest.approx(space, abs=0.001)


@pytest.mark.parametrize("space, violations", [(0.55, 1), (0.65, 0)])
def test_metal2_very_wide_lines(space, violations):
    results = spacing_of(Drawing().lines(METAL2, 12, 12, space))
    assert list(results) == ["Metal2"]
    assert results["Metal2"][0] == violations
    assert results["Metal2"][1] == pytest.approx(space, abs=0.001)


@pytest.mark.parametrize("space, violations", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide_lines(space, violations):
    results = spacing_of(Drawing().lines(TOPMETAL2, 6, 60, space))
    assert list(results) == ["TopMetal2"]
    assert results["TopMetal2"][0] == violations
    assert results["TopMetal2"][1] == pytest.approx(space, abs=0.001)


def test_topmetal2_short_run_is_not_counted():
    results = spacing_of(Drawing().lines(TOPMETAL2, 6, 40, 4.9))
    assert results["TopMetal2"] == (0, None)


# ----------------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------------

def run(capsys, *argv):
    status = main([str(arg) for arg in argv])
    return status, capsys.readouterr().out.splitlines()


def test_clean_layout_passes(tmp_path, capsys):
    path = nplus_and_tie(10).lines(METAL1, 0.5, 2, 0.23).save(tmp_path / "clean.gds")
    status, lines = run(capsys, path)
    assert status == 0
    assert lines[-1] == "kit_rules: PASS"
    assert float(lines[0].split("distance ")[1].split()[0]) == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("gap, space", [(21, 0.23), (10, 0.21)])
def test_either_rule_fails_the_layout(tmp_path, capsys, gap, space):
    path = nplus_and_tie(gap).lines(METAL1, 0.5, 2, space).save(tmp_path / "bad.gds")
    status, lines = run(capsys, path)
    assert status == 1
    assert lines[-1] == "kit_rules: FAIL"


def test_missing_file_fails(tmp_path, capsys):
    status, lines = run(capsys, tmp_path / "absent.gds")
    assert status == 1
    assert "no such file" in lines[0]
    assert lines[-1] == "kit_rules: FAIL"


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"\xa5" * 300)
    status, lines = run(capsys, path)
    assert status == 1
    assert "unreadable" in lines[0]
    assert lines[-1] == "kit_rules: FAIL"


def test_missing_cell_fails(tmp_path, capsys):
    path = nplus_and_tie(10).lines(METAL1, 0.5, 2, 0.23).save(tmp_path / "clean.gds")
    status, lines = run(capsys, path, "--cell", "lucsac_core")
    assert status == 1
    assert "no cell named lucsac_core" in lines[0]


def test_layout_without_rule_layers_fails(tmp_path, capsys):
    path = Drawing().box((99, 0), 0, 0, 1, 1).save(tmp_path / "other.gds")
    status, lines = run(capsys, path)
    assert status == 1
    assert lines[0].startswith("LU.b: cannot run")
    assert lines[1].startswith("wide spacing: cannot run")
    assert lines[-1] == "kit_rules: FAIL"
