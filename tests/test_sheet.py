# =============================================================================
# test_sheet.py         datasheet table from signoff values
# =============================================================================

from pathlib import Path

import pytest

from gadtest import sheet
from gadtest.table import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def row_cells(text, label):
    line = next(line for line in text.splitlines() if line.startswith(f"| {label}"))
    return [cell.strip() for cell in line.strip("|").split("|")]


SOME_ROWS = [row for row in sheet.ROWS if row[0] in ("gain", "detector_rise", "model_gain")]


def test_values_land_in_their_corner_and_view():
    text = sheet.table(sheet.read_values(CASES / "sheet_schematic.csv"),
                       sheet.read_values(CASES / "sheet_extracted.csv"), SOME_ROWS)
    gain = row_cells(text, "Gain at 2.44 GHz")
    assert gain[2:10] == ["17.70", "17.01", "-", "-", "16.36", "15.58", "-", "-"]
    rise = row_cells(text, "Detector rise")
    assert rise[4:6] == ["31.5", "-"]
    model = row_cells(text, "Model gain")
    assert model[6:8] == ["-", "0.013"]


def test_mismatch_samples_stay_out_of_the_corner_columns():
    values = sheet.read_values(CASES / "sheet_schematic.csv")
    assert ("detector_rise_mismatch", "tt sample 1") in values
    assert ("detector_rise", "tt") not in values


def test_row_without_any_figure_fails():
    with pytest.raises(MeasureError):
        sheet.table(sheet.read_values(CASES / "sheet_schematic.csv"),
                    sheet.read_values(CASES / "sheet_extracted.csv"))


def test_garbled_or_missing_input_fails():
    with pytest.raises(MeasureError):
        sheet.read_values(CASES / "sheet_garbled.csv")
    with pytest.raises(MeasureError):
        sheet.read_values(CASES / "no_such_values.csv")
    assert sheet.main([str(CASES / "sheet_garbled.csv"), str(CASES / "sheet_extracted.csv")]) == 1
