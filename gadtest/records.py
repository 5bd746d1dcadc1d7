# =============================================================================
# records.py            long records of the model at each corner
# =============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from gadtest.model import build_model, figures_of, model_run, need
from gadtest.table import MeasureError

COEFFICIENTS = ["core_a1", "core_a3", "core_nf_db", "buffer_a1", "buffer_a3",
                "detector_scale", "detector_power", "detector_tau_ns"]
# A cubic describes the transistors up to about its 1 dB point, and its gain
# turns back up a few dB above that, so the sweeps stop at -15 dBm
COMPRESSION_DBM = np.arange(-40.0, -14.9, 2.5)
IM3_DBM         = np.arange(-40.0, -14.9, 2.5)
TRIP_DBM        = np.arange(-34.0, -17.9, 1.0)
TEST_DBM        = -25.0
GAIN_LIMIT_DB   = 11.0
SEARCH_DB       = (-30.0, 6.0)    # core gain offsets the trip search spans
SEARCH_STEPS    = 11              # 36 dB / 2^11, under 0.02 dB


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def read_coefficients(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    figures = figures_of(path.read_text())
    return dict(zip(COEFFICIENTS, need(figures, COEFFICIENTS, str(path))))


def crossing_down(levels, values, target):
    """First level, by linear interpolation, at which values fall to target."""
    for index in range(1, len(levels)):
        if values[index - 1] > target >= values[index]:
            share = (values[index - 1] - target) / (values[index - 1] - values[index])
            return levels[index - 1] + share * (levels[index] - levels[index - 1])
    raise MeasureError(f"the values never fall to {target:g}")


def trip_offset(passes, low, high, steps):
    """Offset, by bisection, between a failing low end and a passing high end."""
    if passes(low) or not passes(high):
        raise MeasureError(f"the flag does not change between {low:g} and {high:g} dB")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def corner_record(folder, image, coefficients):
    lines = []
    small = 20 * math.log10(coefficients["core_a1"] * coefficients["buffer_a1"])

    lines.append("Compression, one tone at 2.44 GHz")
    lines.append(f"{'level_dbm':>10} {'gain_db':>9} {'change_db':>10}")
    gains = []
    for level in COMPRESSION_DBM:
        gain = need(model_run(folder, image, coefficients, "gain", level), ["gain_db"], "gain")[0]
        gains.append(gain)
        lines.append(f"{level:10.1f} {gain:9.3f} {gain - small:10.3f}")
    changes = np.array(gains) - small
    try:
        compression = f"{crossing_down(COMPRESSION_DBM, changes, -1.0):.2f} dBm"
    except MeasureError:
        compression = f"above {COMPRESSION_DBM[-1]:.1f} dBm"
    lines.append(f"input 1 dB compression: {compression}")
    lines.append("")

    lines.append("Two tones at 2.44 and 2.48 GHz, IM3 at 2.40 GHz (rfout amplitudes)")
    lines.append(f"{'level_dbm':>10} {'fund_dbv':>9} {'im3_dbv':>9} {'iip3_dbm':>9}")
    for level in IM3_DBM:
        figures = model_run(folder, image, coefficients, "twotone", level)
        fundamental, product, intercept = need(figures, ["fundamental_dbv", "im3_dbv", "iip3_dbm"],
                                               "two tones")
        lines.append(f"{level:10.1f} {fundamental:9.2f} {product:9.2f} {intercept:9.2f}")
    lines.append("")

    lines.append("Trip gain of the test screen against tone level (gain at rfout, small signal)")
    lines.append(f"{'tone_dbm':>10} {'trip_gain_db':>13}")
    trips = []
    for level in TRIP_DBM:
        def passes(offset_db):
            scaled = dict(coefficients, core_a1=coefficients["core_a1"] * 10 ** (offset_db / 20))
            figures = model_run(folder, image, scaled, "trip", level)
            return need(figures, ["decision"], "trip")[0] > 0.5
        trip = small + trip_offset(passes, *SEARCH_DB, SEARCH_STEPS)
        trips.append(trip)
        lines.append(f"{level:10.1f} {trip:13.2f}")
    at_test = float(np.interp(TEST_DBM, TRIP_DBM, trips))
    lines.append(f"trip gain with the {TEST_DBM:.0f} dBm tone: {at_test:.2f} dB")
    try:
        limit = f"{crossing_down(TRIP_DBM, np.array(trips), GAIN_LIMIT_DB):.2f} dBm"
    except MeasureError:
        limit = "outside the swept levels"
    lines.append(f"tone level that puts the trip at {GAIN_LIMIT_DB:.0f} dB: {limit}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gadtest.records")
    parser.add_argument("runs", help="folder of the model bench, one subfolder a corner")
    parser.add_argument("output", help="folder for the record files")
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)

    root = Path(args.root).resolve()
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    status = 0
    for corner in args.corners.split(","):
        folder = Path(args.runs) / corner
        target = output / f"model-{corner}.txt"
        lines = [f"Real-number model at {corner}, from the coefficients that the model bench",
                 f"wrote in {folder / 'coefficients.txt'}; written by python3 -m gadtest.records", ""]
        try:
            coefficients = read_coefficients(folder / "coefficients.txt")
            lines += [f"{name} = {value:.6g}" for name, value in coefficients.items()] + [""]
            lines += corner_record(folder, build_model(folder, root), coefficients)
        except MeasureError as error:
            lines.append(f"FAILED: {error}")
            status = 1
        target.write_text("\n".join(lines) + "\n")
        print(f"{corner}: {target}")
    return status


if __name__ == "__main__":
    sys.exit(main())
