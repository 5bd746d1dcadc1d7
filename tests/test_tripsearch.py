# =============================================================================
# test_tripsearch.py    trip gain by bisection of the tone
# =============================================================================

from pathlib import Path

import pytest

from gadtest.table import MeasureError
from gadtest.tripsearch import bisect, main, render, spread, summary, trip_gain

ROOT = Path(__file__).resolve().parent.parent


def flag(threshold):
    calls = []

    def passes(tone):
        calls.append(tone)
        return tone >= threshold
    return passes, calls


# -----------------------------------------------------------------------------
# Bisection
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [-33.1, -26.0, -39.9])
def test_bracket_holds_the_threshold(threshold):
    passes, calls = flag(threshold)
    low, high = bisect(passes, -40.0, -25.0)
    assert low < threshold <= high
    assert high - low <= 0.25
    assert len(calls) <= 8


def test_part_clear_at_the_test_level_fails():
    passes, _ = flag(-20.0)
    with pytest.raises(MeasureError):
        bisect(passes, -40.0, -25.0)


def test_part_passing_at_the_lowest_tone_fails():
    passes, _ = flag(-45.0)
    with pytest.raises(MeasureError):
        bisect(passes, -40.0, -25.0)


def test_trip_gain_known_answer():
    # 18 dB part passing from -32.5 dBm: trips at 18 - 7.5 = 10.5 dB
    assert trip_gain(18.0, (-32.75, -32.25)) == pytest.approx(10.5)
    assert trip_gain(16.0, (-32.75, -32.25)) == pytest.approx(8.5)
    with pytest.raises(MeasureError):
        trip_gain(18.0, (-32.25, -32.75))


# -----------------------------------------------------------------------------
# Spread
# -----------------------------------------------------------------------------

def test_spread_known_answer_either_order():
    for values in ([10.0, 11.0, 12.0], [12.0, 10.0, 11.0]):
        mean, sigma, lowest, highest = spread(values)
        assert mean == pytest.approx(11.0)
        assert sigma == pytest.approx(1.0)
        assert (lowest, highest) == (10.0, 12.0)


def test_spread_needs_two_finite_values():
    with pytest.raises(MeasureError):
        spread([11.0])
    with pytest.raises(MeasureError):
        spread([11.0, float("nan")])


def write_part(folder, default, auto):
    folder.mkdir()
    (folder / "trip.txt").write_text(f"gain_db = 17.9\ndefault_trip_gain_db = {default}\n"
                                     f"auto_trip_gain_db = {auto}\nruns = 13\n")
    return folder


def test_summary_over_parts(tmp_path):
    parts = [write_part(tmp_path / "a", 9.0, 10.8), write_part(tmp_path / "b", 11.0, 11.2)]
    result = summary(parts)
    assert result["default"][0] == pytest.approx(10.0)
    assert result["auto"][0] == pytest.approx(11.0)
    assert result["auto"][1] < result["default"][1]


def test_summary_missing_or_garbled_part_fails(tmp_path):
    good = write_part(tmp_path / "a", 9.0, 10.8)
    with pytest.raises(MeasureError):
        summary([good, tmp_path / "none"])
    garbled = write_part(tmp_path / "b", "nine", 10.8)
    with pytest.raises(MeasureError):
        summary([good, garbled])
    assert main(["--summary", str(good), str(tmp_path / "none")]) == 1


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def test_render_sets_the_tone_once():
    text = render("benches/testmode.sp", ROOT, "header.spice", "cells.spice", {"tone_dbm": -31.5})
    assert text.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    assert ".param tone_dbm = -31.5" in text
    assert "$ROOT" not in text and ".subckt gadtest_lna" in text


def test_render_unknown_parameter_fails():
    with pytest.raises(MeasureError):
        render("benches/testmode.sp", ROOT, "header.spice", "cells.spice", {"no_such": 1.0})
