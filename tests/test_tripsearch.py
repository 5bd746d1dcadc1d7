# =============================================================================
# test_tripsearch.py    trip gain by bisection of the tone
# =============================================================================

from pathlib import Path

import pytest

from gadtest.table import MeasureError
from gadtest.tripsearch import bisect, main, render, search, spread, summary, trip_gain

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


# -----------------------------------------------------------------------------
# Whole search on a made-up part
# -----------------------------------------------------------------------------

class MadeUpPart:
    """A part of 18 dB whose flags follow a rise law: rise 2 mV per dB of
    tone around 10.5 mV at -32.5 dBm, and the flag sets where the rise
    exceeds the step by the offset."""

    count = 0

    def __init__(self, offset_mv):
        self.offset = offset_mv * 1e-3

    def rise(self, tone):
        return 10.5e-3 + 2e-3 * (tone + 32.5)

    def gain(self):
        return 18.0

    def sequence(self, name, params):
        return {"rise_mv": self.rise(params["tone_dbm"]) * 1e3}

    def passes(self, name, tone, step_after=10e-3):
        self.count += 1
        return self.rise(tone) > step_after + self.offset


@pytest.mark.parametrize("offset_mv", [0.0, 0.6, -0.6])
def test_forced_step_follows_the_flag_not_the_rise(offset_mv):
    part = MadeUpPart(offset_mv)
    figures = search(part, ["auto"], True)
    # at the 11 dB tone, -32 dBm, the rise is 11.5 mV
    assert figures["auto_step_rise_mv"] == pytest.approx(11.5)
    assert figures["auto_step_mv"] == pytest.approx(11.5 - offset_mv, abs=0.1)
    # the 10 mV step trips where the rise reaches 10 mV plus the offset
    assert figures["auto_trip_gain_db"] == pytest.approx(18.0 - 7.75 + offset_mv / 2.0, abs=0.15)


def test_forced_step_outside_its_span_fails():
    with pytest.raises(MeasureError):
        search(MadeUpPart(3.0), ["auto"], True)
