# =============================================================================
# test_zeroing.py       residual offset of the auto-zeroed trim
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from gadtest.table import MeasureError, read_table
from gadtest.zeroing import CODE_BITS, PINNED_MV, main, run, trip_bracket, zeroing_figures

CASES = Path(__file__).parent / "cases"
COLUMNS = ["strobe", "det", "rep", "decision", "tone_req", "vdd"] + \
          [f"code{bit}" for bit in range(CODE_BITS)]


def trimmed(final_mv=None):
    time, table = read_table(CASES / "zeroing_trimmed.txt", COLUMNS)
    det = table["det"].copy()
    if final_mv is not None:
        det[-1] = table["rep"][-1] + final_mv * 1e-3
    codes = [table[f"code{bit}"] for bit in range(CODE_BITS)]
    return time, table["strobe"], det, table["rep"], table["decision"], table["tone_req"], \
        table["vdd"], codes


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_trimmed_record():
    figures = run(CASES / "zeroing_trimmed.txt")
    assert figures["code"] == 51
    assert figures["pinned"] == 0
    assert figures["bracket_mv"] == pytest.approx(0.21, abs=1e-3)
    assert figures["residual_mv"] == pytest.approx(0.331, abs=1e-3)


def test_residual_takes_the_farther_end():
    near_high = zeroing_figures(*trimmed(final_mv=0.15))
    near_low = zeroing_figures(*trimmed(final_mv=-0.26))
    assert near_high["residual_mv"] == pytest.approx(0.31, abs=1e-3)
    assert near_low["residual_mv"] == pytest.approx(0.31, abs=1e-3)
    outside = zeroing_figures(*trimmed(final_mv=0.5))
    assert outside["residual_mv"] == pytest.approx(0.66, abs=1e-3)


def test_bracket_in_both_orders():
    inputs = [-0.4e-3, 0.9e-3, -0.1e-3, 0.2e-3]
    decisions = [0, 1, 0, 1]
    assert trip_bracket(inputs, decisions) == pytest.approx((-0.1e-3, 0.2e-3))
    assert trip_bracket(inputs[::-1], decisions[::-1]) == pytest.approx((-0.1e-3, 0.2e-3))


def test_pinned_code_fails_the_limit():
    figures = run(CASES / "zeroing_pinned.txt")
    assert figures["code"] == 127
    assert figures["pinned"] == 1
    assert figures["residual_mv"] == PINNED_MV
    assert figures["residual_mv"] > 0.6
    assert trip_bracket([1e-3, 2e-3], [0, 0]) is None


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_inverted_bracket_raises():
    with pytest.raises(MeasureError, match="inverted"):
        trip_bracket([0.3e-3, 0.1e-3], [0, 1])
    with pytest.raises(MeasureError, match="inverted"):
        trip_bracket([0.1e-3, 0.3e-3], [1, 0])


def test_garbled_record_raises():
    with pytest.raises(MeasureError, match="not a number"):
        run(CASES / "zeroing_garbled.txt")


def test_missing_record_and_column_raise(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        run(tmp_path / "zeroing.txt")
    lines = (CASES / "zeroing_trimmed.txt").read_text().splitlines()
    header = lines[0].replace("decision", "q")
    (tmp_path / "zeroing.txt").write_text("\n".join([header] + lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="missing column"):
        run(tmp_path / "zeroing.txt")


def test_zeroing_without_tone_request_raises():
    with pytest.raises(MeasureError, match="tone_req"):
        run(CASES / "zeroing_no_tone.txt")


def test_wrong_strobe_count_raises():
    time, strobe, *rest = trimmed()
    strobe = np.where(time < 190e-9, 0.0, strobe)
    with pytest.raises(MeasureError, match="zeroing strobes"):
        zeroing_figures(time, strobe, *rest)


def test_command_line_fails_without_record(tmp_path, capsys):
    assert main(["--dir", str(tmp_path)]) != 0
    assert "no such file" in capsys.readouterr().err
