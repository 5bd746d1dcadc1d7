# =============================================================================
# test_supplysplit.py   block supply currents from a known device table
# =============================================================================

import pytest

from gadtest import supplysplit
from gadtest.table import MeasureError

NETLIST = """\
.subckt top rfin out vdd vss
xld vdd out vss coil k=1
xlna gate src out vbias vdd vss lna
xbias vbias vdd vss bias
xbuf out rfout vbias vdd vss buffer
.ends top
.subckt lna in src out vbias vdd vss
X0 d1 g1 src vss sg13_lv_nmos w=4u l=0.13u
X1 src g1 d1 vss sg13_lv_nmos w=4u l=0.13u
X2 out g2 d1 vss sg13_lv_nmos w=4u l=0.13u
X3 d1 g2
+ out vss sg13_lv_nmos w=4u l=0.13u
X4 vdd out vss rppd w=4u l=1.7u
.ends
.subckt bias vbias vdd vss
XM8 vbias pa vdd vdd sg13_lv_pmos w=16u l=0.5u
XM2 pa pa vdd vdd sg13_lv_pmos w=16u l=0.5u
XD1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.5u
XM9 vbias vbias vss vss sg13_lv_nmos w=4u l=0.13u
.ends
.subckt buffer in out vb vdd vss
XM1 vdd in out vss sg13_lv_nmos w=96u l=0.13u
XM2 out vb vss vss sg13_lv_nmos w=128u l=0.13u
.ends
"""


def show_table(currents, kind="PSP103VA"):
    """The columns `show n : ids` prints, three devices to a group."""
    names = list(currents)
    text = ""
    for start in range(0, len(names), 3):
        group = names[start:start + 3]
        text += f" {kind}: A simulator independent device loaded with OSDI\n"
        text += "     device " + " ".join(f"n.{name}.nsg13"[:20] for name in group) + "\n"
        text += "      model " + " ".join(f"{name}:sg13g2_lv"[:21] for name in group) + "\n"
        text += "        ids " + " ".join(f"{currents[name]:.6g}" for name in group) + "\n\n"
    return text


CURRENTS = {
    "xfe.xlna.x0": 2.0e-3, "xfe.xlna.x1": 2.0e-3, "xfe.xlna.x2": 2.5e-3, "xfe.xlna.x3": 1.5e-3,
    "xfe.xbias.xm8": -50e-6, "xfe.xbias.xm2": -40e-6, "xfe.xbias.xd1": 0.0, "xfe.xbias.xm9": 50e-6,
    "xfe.xbuf.xm1": 1.2e-3, "xfe.xbuf.xm2": 1.2e-3,
}


def write_case(tmp_path, currents=CURRENTS, extra=""):
    table = tmp_path / "currents.txt"
    table.write_text(show_table(currents) + extra)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    return table, netlist


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_each_block_sums_the_devices_on_its_feed(tmp_path):
    table, netlist = write_case(tmp_path)
    figures = supplysplit.supply_split(table, [netlist], top_cell="top", top_instance="xfe")
    # the core is fed at out (x2 and x3), the others at vdd, PMOS currents by magnitude
    assert figures["lna_ma"] == pytest.approx(4.0)
    assert figures["bias_ma"] == pytest.approx(0.09)
    assert figures["buffer_ma"] == pytest.approx(1.2)
    assert figures["blocks_ma"] == pytest.approx(5.29)


def test_other_device_kinds_are_left_out(tmp_path):
    resistors = (" r3_cmc: A simulator independent device loaded with OSDI\n"
                 "     device n.xfe.xlna.x4.nr1\n"
                 "      model xfe.xlna.x4:rmod_rhi\n"
                 "        ids ?????????\n\n")
    table, netlist = write_case(tmp_path, extra=resistors)
    figures = supplysplit.supply_split(table, [netlist], top_cell="top", top_instance="xfe")
    assert figures["lna_ma"] == pytest.approx(4.0)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_missing_device_current_fails(tmp_path):
    currents = dict(CURRENTS)
    del currents["xfe.xlna.x3"]
    table, netlist = write_case(tmp_path, currents)
    with pytest.raises(MeasureError, match="no current for xfe.xlna.x3"):
        supplysplit.supply_split(table, [netlist], top_cell="top", top_instance="xfe")


def test_garbled_current_fails(tmp_path):
    table, netlist = write_case(tmp_path)
    table.write_text(table.read_text().replace("0.0025", "2.5mA"))
    with pytest.raises(MeasureError, match="not a number"):
        supplysplit.read_currents(table)


def test_truncated_instance_fails(tmp_path):
    table = tmp_path / "currents.txt"
    table.write_text(" PSP103VA: A simulator independent device loaded with OSDI\n"
                     "     device n.xfe.xlna.x0.nsg13\n"
                     "      model xfe.xverylongblockna\n"
                     "        ids 1e-3\n")
    with pytest.raises(MeasureError, match="cannot read the instance"):
        supplysplit.read_currents(table)


def test_missing_files_fail(tmp_path):
    table, netlist = write_case(tmp_path)
    with pytest.raises(MeasureError, match="no such file"):
        supplysplit.supply_split(tmp_path / "none.txt", [netlist], top_cell="top")
    with pytest.raises(MeasureError, match="no such file"):
        supplysplit.supply_split(table, [tmp_path / "none.spice"], top_cell="top")


def test_empty_table_fails(tmp_path):
    table = tmp_path / "currents.txt"
    table.write_text("\n")
    with pytest.raises(MeasureError, match="no device currents"):
        supplysplit.read_currents(table)


def test_unknown_top_cell_fails(tmp_path):
    table, netlist = write_case(tmp_path)
    with pytest.raises(MeasureError, match="no subcircuit"):
        supplysplit.supply_split(table, [netlist], top_cell="gadtest_lna", top_instance="xfe")
