# =============================================================================
# test_views.py         extracted netlist views
# =============================================================================

from pathlib import Path

import pytest

from gadtest.table import MeasureError
from gadtest.views import main, merged_fingers, without_wiring

CASES = Path(__file__).parent / "cases"
CORE = (CASES / "views_lna.spice").read_text()


def devices(text, gate):
    return [line for line in text.splitlines()
            if "sg13_lv_nmos" in line and line.split()[2] == gate]


def test_wiring_taken_out_and_devices_kept():
    view = without_wiring(CORE)
    assert "Cw" not in view
    assert len(devices(view, "g1")) == 90 and len(devices(view, "g2")) == 72
    assert "Rfloat0" in view and "cap_cmim" in view


def test_fingers_merged_once_each():
    view = merged_fingers(CORE)
    assert devices(view, "g1") == ["XM1 d1 g1 src vss sg13_lv_nmos w=360u l=0.13u ng=90 pre_layout=0"]
    assert devices(view, "g2") == ["XM2 out g2 d1 vss sg13_lv_nmos w=288u l=0.13u ng=72 pre_layout=0"]
    assert "Cw1 d1 out" in view and "rppd" in view


def test_netlist_without_wiring_fails():
    with pytest.raises(MeasureError):
        without_wiring(without_wiring(CORE))


def test_missing_finger_fails():
    lines = CORE.splitlines()
    first = next(index for index, line in enumerate(lines) if " g2 " in line and "sg13_lv_nmos" in line)
    with pytest.raises(MeasureError):
        merged_fingers("\n".join(lines[:first] + lines[first + 1:]))


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "lna.spice").write_text(CORE)
    assert main([str(tmp_path), str(tmp_path / "out")]) == 2
