# =============================================================================
# test_records.py       searches and crossings of the model records
# =============================================================================

import numpy as np
import pytest

from gadtest import records
from gadtest.table import MeasureError


def test_trip_offset_finds_known_threshold():
    found = records.trip_offset(lambda offset: offset >= -7.3, -30.0, 6.0, 14)
    assert found == pytest.approx(-7.3, abs=0.01)


def test_trip_offset_fails_without_a_change():
    with pytest.raises(MeasureError):
        records.trip_offset(lambda offset: True, -30.0, 6.0, 10)
    with pytest.raises(MeasureError):
        records.trip_offset(lambda offset: False, -30.0, 6.0, 10)
    with pytest.raises(MeasureError):
        records.trip_offset(lambda offset: offset < -7.3, -30.0, 6.0, 10)


def test_crossing_down_interpolates():
    levels = np.array([-30.0, -25.0, -20.0, -15.0])
    changes = np.array([-0.1, -0.3, -0.8, -1.6])
    assert records.crossing_down(levels, changes, -1.0) == pytest.approx(-18.75)


def test_crossing_down_fails_when_never_reached():
    with pytest.raises(MeasureError):
        records.crossing_down(np.array([-30.0, -20.0]), np.array([-0.1, -0.5]), -1.0)


def test_read_coefficients_needs_every_one(tmp_path):
    path = tmp_path / "coefficients.txt"
    path.write_text("core_a1 = 9.2\ncore_a3 = -38\n")
    with pytest.raises(MeasureError):
        records.read_coefficients(path)
    with pytest.raises(MeasureError):
        records.read_coefficients(tmp_path / "missing.txt")
    path.write_text("".join(f"{name} = {index + 1}.5\n"
                            for index, name in enumerate(records.COEFFICIENTS)))
    assert records.read_coefficients(path)["buffer_a1"] == 4.5
