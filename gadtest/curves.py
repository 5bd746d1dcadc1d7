# =============================================================================
# curves.py             datasheet curves from the review runs
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from gadtest.table import MeasureError, read_table  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
STYLE   = {"tt": "k-", "ss_hot": "r--", "ss_cold": "b-.", "ff_cold": "g:"}
SIZE    = (5.0, 3.2)
DPI     = 110
TRIP    = re.compile(r"^\s*(-?\d+\.\d)\s+(-?\d+\.\d+)\s*$")
POINT   = re.compile(r"^(\w+): gain [-\d.]+ dB, trip_gain_db = (-?[\d.]+)")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(path)


# -----------------------------------------------------------------------------
# Curves
# -----------------------------------------------------------------------------

def gain_and_match(runs, output):
    figure, gain_axis = plt.subplots(figsize=SIZE)
    match_axis = gain_axis.twinx()
    for corner in CORNERS:
        frequency, table = read_table(runs / "sweep" / corner / "sweep.txt", ["gain", "s11"])
        gain_axis.plot(frequency / 1e9, table["gain"], STYLE[corner], label=corner)
        match_axis.plot(frequency / 1e9, table["s11"], STYLE[corner], linewidth=0.8)
    gain_axis.axhline(11, color="grey", linewidth=0.6)
    match_axis.axhline(-8, color="grey", linewidth=0.6)
    gain_axis.axvspan(2.40, 2.48, color="0.9")
    gain_axis.set_xlabel("frequency (GHz)")
    gain_axis.set_ylabel("gain into 200 fF (dB), upper curves")
    match_axis.set_ylabel("S11 (dB), lower curves")
    gain_axis.set_ylim(-10, 25)
    match_axis.set_ylim(-40, 25)
    gain_axis.legend(loc="lower center", fontsize=7, ncol=4)
    save(figure, output / "gain_s11.png")


def noise_figure(runs, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, table = read_table(runs / "noisesweep" / corner / "noisesweep.txt", ["nf"])
        axis.plot(frequency / 1e9, table["nf"], STYLE[corner], label=corner)
    axis.axhline(4.5, color="grey", linewidth=0.6)
    axis.axvspan(2.40, 2.48, color="0.9")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_ylim(0, 8)
    axis.legend(fontsize=7, ncol=4)
    save(figure, output / "noise_figure.png")


def test_waveform(runs, output, corner="tt"):
    names = ["tone", "strobe", "det", "rep", "pass", "vdd"]
    time, table = read_table(runs / "testmode" / corner / "sequence.txt", names)
    figure, axis = plt.subplots(figsize=SIZE)
    micro = time * 1e6
    axis.plot(micro, table["det"] * 1e3, "k-", linewidth=0.8, label="det")
    axis.plot(micro, table["rep"] * 1e3, "b-", linewidth=0.8, label="rep")
    level = table["det"].min() * 1e3
    span = (table["det"].max() - table["det"].min()) * 1e3
    axis.plot(micro, level + 0.15 * span * table["strobe"] / table["vdd"], "r-", linewidth=0.5,
              label="strobe")
    axis.plot(micro, level + 0.3 * span * table["pass"] / table["vdd"], "g-", linewidth=0.8,
              label="pass")
    axis.set_xlim(1.4, micro[-1])
    axis.set_xlabel("time (us)")
    axis.set_ylabel("level (mV)")
    axis.legend(fontsize=7, loc="upper left")
    save(figure, output / "test_waveform.png")


def trip_curve(records, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        levels, gains = [], []
        text = (records / f"model-{corner}.txt").read_text().splitlines()
        start = next((index for index, line in enumerate(text) if line.startswith("Trip gain")), None)
        if start is None:
            raise MeasureError(f"model-{corner}.txt holds no trip record")
        for line in text[start + 2:]:
            match = TRIP.match(line)
            if not match:
                break
            levels.append(float(match.group(1)))
            gains.append(float(match.group(2)))
        if len(levels) < 2:
            raise MeasureError(f"model-{corner}.txt: trip record too short")
        axis.plot(levels, gains, STYLE[corner], label=f"{corner} model")

    points = records / "tripgain-schematic.txt"
    label = "transistors, schematic"
    for line in points.read_text().splitlines():
        match = POINT.match(line)
        if match and match.group(1) in STYLE:
            axis.plot([-25], [float(match.group(2))], STYLE[match.group(1)][0] + "o", markersize=4,
                      label=label)
            label = None
    if label is not None:
        raise MeasureError(f"{points} holds no trip gain of a corner")
    axis.axhline(11, color="grey", linewidth=0.6)
    axis.axvline(-25, color="grey", linewidth=0.6)
    axis.set_xlabel("tone level (dBm)")
    axis.set_ylabel("trip gain at rfout (dB)")
    axis.legend(fontsize=7)
    save(figure, output / "trip_gain.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gadtest.curves")
    parser.add_argument("runs", help="spec folder of the signoff sim run of sweep, noisesweep and testmode")
    parser.add_argument("records", help="folder of the model records and trip records")
    parser.add_argument("output", help="folder for the pictures")
    args = parser.parse_args(argv)

    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    try:
        gain_and_match(Path(args.runs), output)
        noise_figure(Path(args.runs), output)
        test_waveform(Path(args.runs), output)
        trip_curve(Path(args.records), output)
    except (MeasureError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
