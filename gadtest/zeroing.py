# =============================================================================
# zeroing.py            residual offset of the auto-zeroed trim
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from gadtest.measure import BEFORE_EDGE, interpolate_crossing, level_before, report
from gadtest.table import MeasureError, read_table

CODE_BITS     = 7
ZERO_STROBES  = 7
SETTLE_WINDOW = 20e-9

# A pinned code leaves the trip point outside every tested level, so there is
# no bracket to measure. This figure stands in and fails any sane limit.
PINNED_MV     = 1000.0


def crossings(time, signal, level, rising=True):
    high = signal > level
    index = np.nonzero(~high[:-1] & high[1:])[0] if rising else np.nonzero(high[:-1] & ~high[1:])[0]
    return [interpolate_crossing(time, signal - level, i, 0.0) for i in index]


def trip_bracket(inputs, decisions):
    """Largest input that decided 0 and smallest that decided 1, or None where
    every decision is the same."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.all() or not decisions.any():
        return None
    low = float(inputs[~decisions].max())
    high = float(inputs[decisions].min())
    if low >= high:
        raise MeasureError(f"inverted bracket: {low * 1e3:.3f} mV decided 0 and "
                           f"{high * 1e3:.3f} mV decided 1")
    return low, high


def zeroing_figures(time, strobe, det, rep, decision, tone_req, vdd, codes):
    """Residual of det minus rep at the comparator's trip point after the SAR."""
    if len(codes) != CODE_BITS:
        raise MeasureError(f"{len(codes)} code pins, expected {CODE_BITS}")
    difference = det - rep
    half = 0.5 * float(np.median(vdd))

    tone_rise = crossings(time, tone_req, half)
    if not tone_rise:
        raise MeasureError("tone_req never rises, so the zeroing did not end")
    tone_at = tone_rise[0]
    if time[-1] - tone_at < SETTLE_WINDOW:
        raise MeasureError("the record ends before the final code has settled")

    rises = [edge for edge in crossings(time, strobe, half) if edge < tone_at]
    falls = crossings(time, strobe, half, rising=False)
    if len(rises) != ZERO_STROBES:
        raise MeasureError(f"{len(rises)} zeroing strobes before tone_req, expected {ZERO_STROBES}")
    if rises[0] - BEFORE_EDGE < time[0]:
        raise MeasureError("a strobe lies at the start of the record")

    inputs, decisions = [], []
    for rise in rises:
        ends = [fall for fall in falls if fall > rise]
        if not ends:
            raise MeasureError("a zeroing strobe never ends")
        read_at = ends[0] - BEFORE_EDGE
        inputs.append(level_before(time, difference, rise))
        decisions.append(float(np.interp(read_at, time, decision)) > half)

    final = float(difference[-1])
    code = sum(int(pin[-1] > half) << bit for bit, pin in enumerate(codes))
    bracket = trip_bracket(inputs, decisions)
    figures = {"code": code, "final_mv": final * 1e3}
    if bracket is None:
        figures["residual_mv"] = PINNED_MV
        figures["pinned"] = 1
        return figures

    low, high = bracket
    figures["residual_mv"] = max(abs(final - low), abs(final - high)) * 1e3
    figures["bracket_mv"] = (high - low) * 1e3
    figures["pinned"] = 0
    return figures


def run(path):
    columns = ["strobe", "det", "rep", "decision", "tone_req", "vdd"] + \
              [f"code{bit}" for bit in range(CODE_BITS)]
    time, table = read_table(path, columns)
    codes = [table[f"code{bit}"] for bit in range(CODE_BITS)]
    return zeroing_figures(time, table["strobe"], table["det"], table["rep"], table["decision"],
                           table["tone_req"], table["vdd"], codes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gadtest.zeroing")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--file", default="zeroing.txt")
    args = parser.parse_args(argv)

    try:
        if not args.dir:
            raise MeasureError("no folder: give --dir or set SIGNOFF_DIR")
        report(run(Path(args.dir) / args.file))
    except MeasureError as error:
        print(f"zeroing: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
