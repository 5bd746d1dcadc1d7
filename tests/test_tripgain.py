# =============================================================================
# test_tripgain.py      trip gain from tone sweeps with known answers
# =============================================================================

import math

import pytest

from gadtest import tripgain
from gadtest.table import MeasureError


def power_law(tone, trip_dbm, exponent=1.6, threshold=10.0):
    """Rise that reaches the threshold exactly at trip_dbm."""
    return threshold * 10 ** (exponent * (tone - trip_dbm) / 20)


def sweep_rows(corner, trip_dbm, tones, sample=0, rows=("detector_rise", "pass_with_tone")):
    values = {}
    for tone in tones:
        rise = power_law(tone, trip_dbm)
        values[(rows[0], corner, tone, sample)] = rise
        values[(rows[1], corner, tone, sample)] = 1.0 if rise > 10.0 else 0.0
    return values


def write_csv(path, records):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},mV,schematic" for row, where, value in records]
    path.write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_trip_tone_from_power_law():
    levels = [(tone, int(power_law(tone, -31.7) > 10), power_law(tone, -31.7))
              for tone in (-29, -31, -33, -35)]
    tone, bracket = tripgain.trip_tone(levels)
    assert tone == pytest.approx(-31.7, abs=1e-9)
    assert bracket == pytest.approx(2.0)


def test_trip_gain_is_gain_less_distance_to_trip():
    sweep = sweep_rows("tt", -31.7, (-29, -31, -33, -35))
    result = tripgain.trip_gains({"tt": 16.4}, sweep, "detector_rise", "pass_with_tone")
    gain, _ = result[("tt", 0)]
    # 16.4 dB less the 6.7 dB from -25 down to -31.7 dBm
    assert gain == pytest.approx(9.7, abs=1e-9)


def test_flags_alone_give_the_midpoint():
    levels = [(-29, 1, None), (-31, 1, None), (-33, 0, None)]
    tone, bracket = tripgain.trip_tone(levels)
    assert tone == pytest.approx(-32.0)
    assert bracket == pytest.approx(2.0)


def test_worst_corners_in_both_orders(tmp_path):
    for order in ((("ss_hot", 15.0, -30.5), ("ff_cold", 17.0, -33.0)),
                  (("ff_cold", 17.0, -33.0), ("ss_hot", 15.0, -30.5))):
        gains = {corner: gain for corner, gain, _ in order}
        sweep = {}
        for corner, _, trip in order:
            sweep.update(sweep_rows(corner, trip, (-29, -31, -33, -35)))
        result = tripgain.trip_gains(gains, sweep, "detector_rise", "pass_with_tone")
        assert result[("ss_hot", 0)][0] == pytest.approx(9.5)
        assert result[("ff_cold", 0)][0] == pytest.approx(9.0)


def test_command_line_prints_lowest_and_highest(tmp_path, capsys):
    gain_csv = tmp_path / "ac.csv"
    write_csv(gain_csv, [("gain", "tt", 16.0), ("gain", "ss_hot", 15.0)])
    records = []
    for corner, trip in (("tt", -32.0), ("ss_hot", -30.0)):
        for tone in (-29, -31, -33):
            rise = power_law(tone, trip)
            records.append(("detector_rise", f"{corner} tone_dbm={tone}.0", rise))
            records.append(("pass_with_tone", f"{corner} tone_dbm={tone}.0", float(rise > 10)))
    sweep_csv = tmp_path / "sweep.csv"
    write_csv(sweep_csv, records)

    assert tripgain.main([str(gain_csv), str(sweep_csv)]) == 0
    out = capsys.readouterr().out
    assert "trip_gain_min_db = 9.00" in out
    assert "trip_gain_max_db = 10.00" in out


def write_sample_sweep(tmp_path, trips):
    """A tone sweep of one sample for each trip tone, in signoff's values.csv form."""
    records = []
    for sample, trip in enumerate(trips, start=1):
        for tone in (-29, -31.5, -34):
            rise = power_law(tone, trip)
            where = f"tt tone_dbm={tone} sample {sample}"
            records.append(("detector_rise_mismatch", where, rise))
            records.append(("pass_with_tone_mismatch", where, float(rise > 10)))
    sweep_csv = tmp_path / "sweep.csv"
    write_csv(sweep_csv, records)
    return sweep_csv


def test_samples_are_read_apart(tmp_path, capsys):
    gain_csv = tmp_path / "ac.csv"
    write_csv(gain_csv, [("gain", "tt", 16.0)])
    sweep_csv = write_sample_sweep(tmp_path, (-31.0, -33.0))

    assert tripgain.main([str(gain_csv), str(sweep_csv), "--samples"]) == 0
    out = capsys.readouterr().out
    # samples take the midpoint of their flag bracket
    assert "tt sample 1: gain 16.00 dB, trip_gain_db = 10.75" in out
    assert "tt sample 2: gain 16.00 dB, trip_gain_db = 8.25" in out


def test_sample_outside_the_sweep_is_listed(tmp_path, capsys):
    gain_csv = tmp_path / "ac.csv"
    write_csv(gain_csv, [("gain", "tt", 16.0)])
    sweep_csv = write_sample_sweep(tmp_path, (-31.0, -40.0))

    assert tripgain.main([str(gain_csv), str(sweep_csv), "--samples"]) == 0
    out = capsys.readouterr().out
    assert "tt sample 2: the flag sets at every tone down to -34.0 dBm (outside the sweep)" in out
    assert "outside_sweep = 1" in out


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_flag_that_is_not_monotonic_fails():
    with pytest.raises(MeasureError, match="monotonic"):
        tripgain.trip_tone([(-33, 1, 12.0), (-31, 0, 9.0), (-29, 1, 20.0)])


def test_flag_that_never_sets_fails():
    with pytest.raises(MeasureError, match="never sets"):
        tripgain.trip_tone([(-33, 0, 2.0), (-31, 0, 4.0)])


def test_flag_set_everywhere_fails():
    with pytest.raises(MeasureError, match="every tone"):
        tripgain.trip_tone([(-33, 1, 12.0), (-31, 1, 14.0)])


def test_part_with_a_missing_level_fails():
    sweep = sweep_rows("tt", -31.0, (-29, -31, -33))
    sweep.update(sweep_rows("ss_hot", -30.0, (-29, -33)))
    with pytest.raises(MeasureError, match="ss_hot sample 0: no flag at -31 dBm"):
        tripgain.trip_gains({"tt": 16.0, "ss_hot": 15.0}, sweep, "detector_rise", "pass_with_tone")


def test_corner_without_gain_fails():
    sweep = sweep_rows("ss_cold", -31.0, (-29, -33))
    with pytest.raises(MeasureError, match="no gain"):
        tripgain.trip_gains({"tt": 16.0}, sweep, "detector_rise", "pass_with_tone")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        tripgain.read_values(tmp_path / "none.csv", {"gain"})


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    write_csv(path, [("gain", "tt", "16.x")])
    with pytest.raises(MeasureError, match="not a number"):
        tripgain.read_values(path, {"gain"})


def test_unreadable_where_fails(tmp_path):
    path = tmp_path / "values.csv"
    write_csv(path, [("gain", "tt vdd=1.1 extra words", 16.0)])
    with pytest.raises(MeasureError, match="cannot read where"):
        tripgain.read_values(path, {"gain"})


def test_command_line_fails_on_missing_rows(tmp_path):
    gain_csv = tmp_path / "ac.csv"
    write_csv(gain_csv, [("s11", "tt", -20.0)])
    assert tripgain.main([str(gain_csv), str(gain_csv)]) == 1
