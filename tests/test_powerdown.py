# =============================================================================
# test_powerdown.py     power-down and wake-up figures on known signals
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from gadtest import powerdown
from gadtest.table import MeasureError
from records import uneven_time, write_table

CASES = Path(__file__).resolve().parent / "cases"

NETLIST = """\
.subckt gadtest_lna rfin rfout en vdd vss
xbias vbias vbuf vdet en vdd vss bias
xbuf out rfout vbuf vdd vss buffer
.ends gadtest_lna
.subckt bias vbias vbuf vdet en vdd vss
XM10 vbuf pa vdd vdd sg13_lv_pmos w=16u l=0.5u
XM11 vbuf vbuf vss vss sg13_lv_nmos w=4u l=0.13u
.ends
.subckt buffer in out vb vdd vss
X0 vdd in out vss sg13_lv_nmos w=4u l=0.13u
X1 out in vdd vss sg13_lv_nmos w=4u l=0.13u
X2 out vb vss vss sg13_lv_nmos w=4u l=0.13u
.ends
"""


def show_table(currents):
    """The columns `show n : ids` prints, three devices to a group."""
    names = list(currents)
    text = ""
    for start in range(0, len(names), 3):
        group = names[start:start + 3]
        text += " PSP103VA: A simulator independent device loaded with OSDI\n"
        text += "     device " + " ".join(f"n.{name}.nsg13"[:20] for name in group) + "\n"
        text += "      model " + " ".join(f"{name}:sg13g2_lv"[:21] for name in group) + "\n"
        text += "        ids " + " ".join(f"{currents[name]:.6g}" for name in group) + "\n\n"
    return text


# -----------------------------------------------------------------------------
# Power-down current
# -----------------------------------------------------------------------------

def powerdown_record(idle, testing, decay=0.0, tau=10e-6):
    time = uneven_time(40e-6, 20e-9, seed=3)
    test = np.where(time < 20e-6, 0.0, 1.2)
    current = np.where(time < 20e-6, idle, testing) + decay * np.exp(-time / tau)
    return time, current, test


@pytest.mark.parametrize("idle, testing", [(0.3e-6, 0.6e-6), (0.6e-6, 0.3e-6)])
def test_powerdown_reads_each_half_and_the_larger(idle, testing):
    figures = powerdown.powerdown_figures(*powerdown_record(idle, testing))
    assert figures["supply_idle_ua"] == pytest.approx(idle * 1e6, rel=1e-3)
    assert figures["supply_test_ua"] == pytest.approx(testing * 1e6, rel=1e-3)
    assert figures["supply_ua"] == pytest.approx(0.6, rel=1e-3)


def test_powerdown_takes_a_decaying_current_as_it_stands():
    # 0.1 uA decaying with 10 us averages 17.56 nA over 15 to 20 us
    figures = powerdown.powerdown_figures(*powerdown_record(0.2e-6, 0.2e-6, decay=0.1e-6))
    assert figures["supply_idle_ua"] == pytest.approx(0.2 + 0.01756, rel=1e-3)


def test_powerdown_refuses_a_rising_current():
    time, current, test = powerdown_record(0.2e-6, 0.2e-6)
    current = current + 0.2e-6 * time / 40e-6
    with pytest.raises(MeasureError, match="still rises"):
        powerdown.powerdown_figures(time, current, test)


def test_powerdown_needs_test_en_to_rise():
    time, current, _ = powerdown_record(0.2e-6, 0.2e-6)
    with pytest.raises(MeasureError, match="test_en never rises"):
        powerdown.powerdown_figures(time, current, np.zeros_like(time))


def write_powerdown(folder, idle, testing):
    time, current, test = powerdown_record(idle, testing)
    write_table(folder / "powerdown.txt", {"time": time, "isup": current, "test": test})
    currents = {"xfe.xbias.xm10": -20e-9, "xfe.xbias.xm11": 20e-9,
                "xfe.xbuf.x0": 0.1e-6, "xfe.xbuf.x1": 0.2e-6, "xfe.xbuf.x2": 0.3e-6}
    (folder / "currents.txt").write_text(show_table(currents))
    (folder / "cells.spice").write_text(NETLIST)
    (folder / "run.sp").write_text("* run\n")


def test_powerdown_files_from_the_deck(tmp_path):
    write_powerdown(tmp_path, 0.25e-6, 0.5e-6)
    figures = powerdown.run("powerdown", tmp_path)
    assert figures["supply_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["buffer_ua"] == pytest.approx(0.3)
    assert figures["bias_ua"] == pytest.approx(0.02)


def test_powerdown_without_device_currents_fails(tmp_path):
    write_powerdown(tmp_path, 0.25e-6, 0.5e-6)
    (tmp_path / "currents.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        powerdown.run("powerdown", tmp_path)


@pytest.mark.parametrize("case", ["powerdown_garbled.txt", "powerdown_missing_column.txt"])
def test_powerdown_bad_table_fails(tmp_path, case):
    (tmp_path / "powerdown.txt").write_text((CASES / case).read_text())
    with pytest.raises(MeasureError):
        powerdown.run("powerdown", tmp_path)


def test_powerdown_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        powerdown.run("powerdown", tmp_path)


# -----------------------------------------------------------------------------
# Wake-up
# -----------------------------------------------------------------------------

T_EN = 3e-6


def wake_record(delay=0.1e-6, tau=0.2e-6, gm_start=0.05e-6, vgs_start=0.08e-6):
    """en at T_EN, an amplifier current rising as 1 - exp after a delay, and
    loop voltages ramping to their finals, 90% reached at gm_start and vgs_start."""
    time = uneven_time(10e-6, 2e-9, seed=3)
    en = np.where(time < T_EN, 0.0, 1.2)
    after = np.clip(time - T_EN - delay, 0.0, None)
    amplifier = 4e-3 * (1 - np.exp(-after / tau))
    gm = 0.086 * np.clip((time - T_EN) / (gm_start / 0.9), 0.0, 1.0)
    vgs = 0.238 * np.clip((time - T_EN) / (vgs_start / 0.9), 0.0, 1.0)
    return time, en, amplifier, gm, vgs


def buffer_record(settle):
    """Snapshots every 50 ns, at 1.5 mA from settle on and half of it before."""
    time = T_EN + 50e-9 * np.arange(1, 140)
    current = np.where(time < T_EN + settle, 0.75e-3, 1.5e-3)
    return time, current


def test_wakeup_amplifier_settles_as_computed():
    delay, tau = 0.1e-6, 0.2e-6
    record = wake_record(delay, tau)
    figures = powerdown.wakeup_figures(*record, *buffer_record(0.1e-6))
    expected = (delay + tau * math.log(50)) * 1e6
    assert figures["amplifier_wake_us"] == pytest.approx(expected, abs=0.005)
    assert figures["wake_us"] == pytest.approx(expected, abs=0.005)
    assert figures["amplifier_ma"] == pytest.approx(4.0, rel=1e-3)
    assert figures["buffer_ma"] == pytest.approx(1.5, rel=1e-3)


def test_wakeup_takes_the_later_of_amplifier_and_buffer():
    # buffer slower than the amplifier, then the other way round
    slow_buffer = powerdown.wakeup_figures(*wake_record(0.0, 0.1e-6), *buffer_record(1.5e-6))
    assert slow_buffer["buffer_wake_us"] == pytest.approx(1.5, abs=0.05)
    assert slow_buffer["wake_us"] == pytest.approx(slow_buffer["buffer_wake_us"])

    slow_amplifier = powerdown.wakeup_figures(*wake_record(0.0, 0.4e-6), *buffer_record(0.2e-6))
    assert slow_amplifier["wake_us"] == pytest.approx(slow_amplifier["amplifier_wake_us"])
    assert slow_amplifier["amplifier_wake_us"] > slow_amplifier["buffer_wake_us"]


def test_wakeup_reads_each_loop_start():
    figures = powerdown.wakeup_figures(*wake_record(gm_start=0.05e-6, vgs_start=0.4e-6),
                                       *buffer_record(0.1e-6))
    assert figures["start_gm_us"] == pytest.approx(0.05, abs=0.003)
    assert figures["start_vgs_us"] == pytest.approx(0.4, abs=0.003)


def test_wakeup_overshoot_settles_from_above():
    time, en, amplifier, gm, vgs = wake_record()
    after = np.clip(time - T_EN, 0.0, None)
    # settles from 20% high, with 2% reached at tau ln(10)
    amplifier = 4e-3 * (1 + 0.2 * np.exp(-after / 0.3e-6))
    figures = powerdown.wakeup_figures(time, en, amplifier, gm, vgs, *buffer_record(0.1e-6))
    assert figures["amplifier_wake_us"] == pytest.approx(0.3 * math.log(10), abs=0.005)


@pytest.mark.parametrize("stalled", ["gm", "vgs"])
def test_wakeup_loop_that_never_starts_takes_the_whole_record(stalled):
    time, en, amplifier, gm, vgs = wake_record()
    dead = np.full_like(time, 3e-3)
    loops = (dead, vgs) if stalled == "gm" else (gm, dead)
    figures = powerdown.wakeup_figures(time, en, amplifier, *loops, *buffer_record(0.1e-6))
    record_us = (time[-1] - T_EN) * 1e6
    assert figures[f"start_{stalled}_us"] == pytest.approx(record_us, abs=0.01)
    assert figures["wake_us"] == pytest.approx(record_us, abs=0.01)


def test_wakeup_waits_for_the_later_loop_in_both_orders():
    for gm_start, vgs_start in ((0.05e-6, 1.8e-6), (1.8e-6, 0.05e-6)):
        figures = powerdown.wakeup_figures(*wake_record(gm_start=gm_start, vgs_start=vgs_start),
                                           *buffer_record(0.1e-6))
        assert figures["wake_us"] == pytest.approx(1.8, abs=0.005)


def test_wakeup_unsettled_current_fails():
    time, en, amplifier, gm, vgs = wake_record(tau=3e-6)
    with pytest.raises(MeasureError, match="not settled"):
        powerdown.wakeup_figures(time, en, amplifier, gm, vgs, *buffer_record(0.1e-6))


def test_wakeup_needs_en_to_rise():
    time, _, amplifier, gm, vgs = wake_record()
    with pytest.raises(MeasureError, match="en never rises"):
        powerdown.wakeup_figures(time, np.zeros_like(time), amplifier, gm, vgs,
                                 *buffer_record(0.1e-6))


# -----------------------------------------------------------------------------
# Buffer current from device-current snapshots
# -----------------------------------------------------------------------------

def write_snapshots(folder, times, scale):
    lines = []
    for index, (when, factor) in enumerate(zip(times, scale)):
        lines.append(f"{index} {when:.6E}")
        currents = {"xfe.xbias.xm10": -50e-6 * factor, "xfe.xbias.xm11": 50e-6 * factor,
                    "xfe.xbuf.x0": 0.6e-3 * factor, "xfe.xbuf.x1": 0.9e-3 * factor,
                    "xfe.xbuf.x2": 1.5e-3 * factor}
        (folder / f"ids{index}").write_text(show_table(currents))
    (folder / "snapshots.txt").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text(NETLIST)


def test_buffer_history_sums_the_devices_on_vdd(tmp_path):
    write_snapshots(tmp_path, [1e-6, 2e-6, 3e-6], [0.5, 1.0, 1.0])
    times, current = powerdown.block_history(tmp_path, "buffer", [tmp_path / "cells.spice"])
    assert times == pytest.approx([1e-6, 2e-6, 3e-6])
    assert current == pytest.approx([0.75e-3, 1.5e-3, 1.5e-3])


def test_buffer_history_missing_snapshot_fails(tmp_path):
    write_snapshots(tmp_path, [1e-6, 2e-6, 3e-6], [1.0, 1.0, 1.0])
    (tmp_path / "ids1").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        powerdown.block_history(tmp_path, "buffer", [tmp_path / "cells.spice"])


def test_garbled_snapshot_listing_fails(tmp_path):
    write_snapshots(tmp_path, [1e-6, 2e-6, 3e-6], [1.0, 1.0, 1.0])
    (tmp_path / "snapshots.txt").write_text((CASES / "powerdown_snapshots_garbled.txt").read_text())
    with pytest.raises(MeasureError, match="not a number"):
        powerdown.block_history(tmp_path, "buffer", [tmp_path / "cells.spice"])


def test_snapshots_out_of_order_fail(tmp_path):
    write_snapshots(tmp_path, [1e-6, 3e-6, 2e-6], [1.0, 1.0, 1.0])
    with pytest.raises(MeasureError, match="do not increase"):
        powerdown.block_history(tmp_path, "buffer", [tmp_path / "cells.spice"])


def test_missing_listing_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    with pytest.raises(MeasureError, match="no such file"):
        powerdown.block_history(tmp_path, "buffer", [tmp_path / "cells.spice"])
