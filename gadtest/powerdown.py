# =============================================================================
# powerdown.py          power-down current and wake-up time
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from gadtest.measure import LOOP_FLOOR, first_rise, interpolate_crossing, report
from gadtest.supplysplit import block_currents, read_currents, read_subcircuits
from gadtest.table import MeasureError, read_table

WINDOW_SHARE = 0.25       # last quarter of each half of the power-down record
RISE_SHARE   = 0.02
RISE_FLOOR   = 1e-9
SETTLE_BAND  = 0.02
START_SHARE  = 0.9
TAIL_SHARE   = 0.1
TOP_CELL     = "gadtest_lna"
TOP_INSTANCE = "xfe"


# -----------------------------------------------------------------------------
# Power-down current
# -----------------------------------------------------------------------------

def mean_over(time, signal, start, stop):
    """Time average of a sampled signal between two times."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"fewer than 10 points from {start * 1e6:.3g} to {stop * 1e6:.3g} us")
    span = time[inside][-1] - time[inside][0]
    return float(np.trapezoid(signal[inside], time[inside]) / span)


def settled_current(time, current, start, stop, share=WINDOW_SHARE):
    """Mean over the last share of [start, stop].

    Charge that leakage still moves onto floating nodes decays, so a falling
    current is read as it stands and overstates the settled one. A rising
    current would understate it and is refused."""
    if stop <= start:
        raise MeasureError("empty stretch of record")
    begin = stop - share * (stop - start)
    middle = 0.5 * (begin + stop)
    early = mean_over(time, current, begin, middle)
    late = mean_over(time, current, middle, stop)
    if late > early + max(RISE_SHARE * abs(early), RISE_FLOOR):
        raise MeasureError(f"the supply current still rises before {stop * 1e6:.3g} us "
                           f"({early * 1e6:.4g} to {late * 1e6:.4g} uA)")
    return mean_over(time, current, begin, stop)


def powerdown_figures(time, current, test):
    """Supply current in uA with test_en low, with it high, and the larger."""
    top = float(np.max(test))
    if top <= 0:
        raise MeasureError("test_en never rises")
    raised = first_rise(time, test, 0.5 * top)
    idle = settled_current(time, current, time[0], raised)
    testing = settled_current(time, current, raised, time[-1])
    return {"supply_ua": max(idle, testing) * 1e6,
            "supply_idle_ua": idle * 1e6,
            "supply_test_ua": testing * 1e6}


def leakage_split(currents_path, netlists):
    """Each block's supply current in uA at the end of the run, from device currents."""
    blocks = block_currents(read_currents(currents_path), read_netlists(netlists),
                            TOP_CELL, TOP_INSTANCE)
    return {f"{cell}_ua": amps * 1e6 for cell, amps in sorted(blocks.items())}


def read_netlists(paths):
    text = ""
    for path in paths:
        if not Path(path).is_file():
            raise MeasureError(f"{path}: no such file")
        text += Path(path).read_text() + "\n"
    return read_subcircuits(text)


# -----------------------------------------------------------------------------
# Wake-up
# -----------------------------------------------------------------------------

def final_value(time, signal, share=TAIL_SHARE):
    """Mean of the tail of the record, which must be flat within the band."""
    tail = time >= time[-1] - share * (time[-1] - time[0])
    if np.count_nonzero(tail) < 2:
        raise MeasureError("fewer than two points in the tail of the record")
    final = float(np.mean(signal[tail]))
    if final <= 0:
        raise MeasureError("the final value is not positive")
    if np.ptp(signal[tail]) > SETTLE_BAND * final:
        raise MeasureError("the signal has not settled at the end of the record")
    return final


def settle_time(time, signal, start, band=SETTLE_BAND):
    """Time after start from which the signal stays within band of its final value."""
    final = final_value(time, signal)
    after = time >= start
    outside = np.nonzero(after & (np.abs(signal - final) > band * final))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise MeasureError("the signal ends outside its band")
    level = final * (1 + band if signal[last] > final else 1 - band)
    return interpolate_crossing(time, signal, last, level) - start


def start_time(time, signal, start, name):
    """Time after start from which a loop's resistor voltage stays at or above 90% of
    final. A loop that has not started by the end of the record is given the whole
    record after start, which is a lower bound on its start."""
    final = float(np.mean(signal[time >= time[-1] - TAIL_SHARE * (time[-1] - time[0])]))
    if final < LOOP_FLOOR:
        print(f"powerdown: the {name} loop's resistor ends at {final * 1e3:.3g} mV, "
              f"under {LOOP_FLOOR * 1e3:g} mV: the loop never started", file=sys.stderr)
        return time[-1] - start
    level = START_SHARE * final
    below = np.nonzero((time >= start) & (signal < level))[0]
    if below.size == 0:
        return 0.0
    last = below[-1]
    if last + 1 >= time.size:
        raise MeasureError(f"the {name} loop ends below 90% of its final value")
    return interpolate_crossing(time, signal, last, level) - start


def read_snapshots(folder):
    """(times, [file]) of the device-current snapshots listed in snapshots.txt."""
    listing = Path(folder) / "snapshots.txt"
    if not listing.is_file():
        raise MeasureError(f"{listing}: no such file")
    times, files = [], []
    for number, line in enumerate(listing.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{listing}:{number}: expected an index and a time")
        try:
            index, when = int(float(words[0])), float(words[1])
        except ValueError:
            raise MeasureError(f"{listing}:{number}: not a number in '{line.strip()}'") from None
        times.append(when)
        files.append(Path(folder) / f"ids{index}")
    if len(times) < 3:
        raise MeasureError(f"{listing}: fewer than three snapshots")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{listing}: snapshot times do not increase")
    return np.array(times), files


def block_history(folder, cell, netlists):
    """(times, supply current in A) of one block at each snapshot."""
    subcircuits = read_netlists(netlists)
    times, files = read_snapshots(folder)
    currents = []
    for path in files:
        blocks = block_currents(read_currents(path), subcircuits, TOP_CELL, TOP_INSTANCE)
        if cell not in blocks:
            raise MeasureError(f"{path}: no block {cell}")
        currents.append(blocks[cell])
    return times, np.array(currents)


def wakeup_figures(time, en, amplifier, gm_loop, vgs_loop, buffer_time, buffer):
    """Wake-up times in us from en rising, and the final currents in mA."""
    top = float(np.max(en))
    if top <= 0:
        raise MeasureError("en never rises")
    rise = first_rise(time, en, 0.5 * top)

    # The wake-up also waits for each loop, because a loop that stays off
    # leaves a block dead while the amplifier and buffer look settled
    amplifier_us = settle_time(time, amplifier, rise) * 1e6
    buffer_us = settle_time(buffer_time, buffer, rise) * 1e6
    gm_us = start_time(time, gm_loop, rise, "gm") * 1e6
    vgs_us = start_time(time, vgs_loop, rise, "vgs") * 1e6
    return {"wake_us": max(amplifier_us, buffer_us, gm_us, vgs_us),
            "amplifier_wake_us": amplifier_us,
            "buffer_wake_us": buffer_us,
            "start_gm_us": gm_us,
            "start_vgs_us": vgs_us,
            "amplifier_ma": final_value(time, amplifier) * 1e3,
            "buffer_ma": final_value(buffer_time, buffer) * 1e3}


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def run(bench, folder):
    folder = Path(folder)
    if bench == "powerdown":
        time, table = read_table(folder / "powerdown.txt", ["isup", "test"])
        figures = powerdown_figures(time, table["isup"], table["test"])
        figures.update(leakage_split(folder / "currents.txt",
                                     [folder / "run.sp", folder / "cells.spice"]))
        return figures

    if bench == "wakeup":
        names = ["en", "iamp", "gm_loop", "vgs_loop"]
        time, table = read_table(folder / "wakeup.txt", names)
        buffer_time, buffer = block_history(folder, "buffer",
                                            [folder / "run.sp", folder / "cells.spice"])
        return wakeup_figures(time, table["en"], table["iamp"], table["gm_loop"],
                              table["vgs_loop"], buffer_time, buffer)

    raise MeasureError(f"unknown bench '{bench}'")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gadtest.powerdown")
    parser.add_argument("bench", choices=["powerdown", "wakeup"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    try:
        if not args.dir:
            raise MeasureError("no folder: give --dir or set SIGNOFF_DIR")
        report(run(args.bench, args.dir))
    except MeasureError as error:
        print(f"powerdown: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
