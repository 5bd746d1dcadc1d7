# =============================================================================
# tripsearch.py         trip gain of one part by bisection of the tone
# =============================================================================
# The tone is lowered in place of the gain, as in tripgain.py: a part that
# trips at a tone T dBm under the -25 dBm test level would trip at -25 dBm with
# a gain lower by -25 - T.  Each part's own gain comes from the ac deck run on
# the same netlist, mismatch draw and corner.

import argparse
import math
import os
import re
import statistics
import sys
from pathlib import Path

from gadtest.measure import run as measure_run
from gadtest.model import ngspice
from gadtest.table import MeasureError
from gadtest.tripgain import TEST_DBM

LOWEST_DBM  = -40.0
RESOLUTION  = 0.25          # dB of tone between the last clear and first passing level
TARGET_DB   = 11.0          # trip gain that the forced step is chosen for
STEP_SPAN   = 2e-3          # each side of the rise, where the forced step is searched
STEP_RESOLUTION = 0.1e-3

SEQUENCES = {"default": ("testmode", "benches/testmode.sp"),
             "auto":    ("autotone", "benches/autotone.sp")}
INCLUDE   = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
RESULT    = "trip.txt"


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def expand(path, root, seen=()):
    """Lines of a deck with the project's own includes read in place."""
    path = Path(path)
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).splitlines():
        match = INCLUDE.match(line)
        if match and match[1].startswith(str(root)):
            lines += expand(match[1], root, seen + (path,))
        else:
            lines.append(line.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT")))
    return lines


def render(deck, root, header, netlist, params):
    """The deck behind signoff's header and netlist, with some parameters set."""
    lines = expand(Path(root) / deck, Path(root))
    body = lines[1:]
    for name, value in params.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=")
        hits = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise MeasureError(f"{deck}: {len(hits)} definitions of {name}, expected one")
        body[hits[0]] = f".param {name} = {value:.9g}"
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def bisect(passes, low, high, resolution=RESOLUTION):
    """Highest clear and lowest passing tone, resolution apart at most.

    passes(tone) runs one sequence. The high end must pass; the low end is run
    only where the bracket still reaches it."""
    if not passes(high):
        raise MeasureError(f"the flag stays clear at {high:g} dBm")
    low_known = False
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low, low_known = middle, True
    if not low_known and passes(low):
        raise MeasureError(f"the flag sets down to {low:g} dBm")
    return low, high


def trip_gain(gain_db, bracket, test_dbm=TEST_DBM):
    """Gain at which the part would trip at the test level."""
    low, high = bracket
    if high < low:
        raise MeasureError(f"inverted bracket {low:g} to {high:g} dBm")
    return gain_db - (test_dbm - 0.5 * (low + high))


def spread(values):
    """Mean, sample standard deviation, lowest and highest of the trip gains."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasureError(f"{len(values)} trip gains, need two or more")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a trip gain is not finite")
    return statistics.mean(values), statistics.stdev(values), min(values), max(values)


# -----------------------------------------------------------------------------
# Runs of one part
# -----------------------------------------------------------------------------

class Part:
    def __init__(self, folder, root, header, netlist):
        self.folder, self.root, self.header, self.netlist = folder, root, header, netlist
        self.count = 0

    def simulate(self, deck, params):
        self.count += 1
        run = self.folder / f"run{self.count:02d}"
        run.mkdir(parents=True, exist_ok=True)
        text = render(deck, self.root, self.header, self.netlist, params)
        return run, ngspice(run, "run", text)

    def gain(self):
        _, figures = self.simulate("benches/ac.sp", {})
        if "gain_db" not in figures:
            raise MeasureError("the ac deck printed no gain_db")
        return figures["gain_db"]

    def sequence(self, name, params):
        bench, deck = SEQUENCES[name]
        run, _ = self.simulate(deck, params)
        return measure_run(bench, run, "sequence.txt", None)

    def passes(self, name, tone_dbm, **params):
        figures = self.sequence(name, {"tone_dbm": tone_dbm, **params})
        return figures["pass_flag"] == 1


def search(part, sequences, forced_step, resolution=RESOLUTION):
    figures = {"gain_db": part.gain()}
    for name in sequences:
        bracket = bisect(lambda tone: part.passes(name, tone), LOWEST_DBM, TEST_DBM, resolution)
        figures[f"{name}_trip_dbm"] = 0.5 * sum(bracket)
        figures[f"{name}_trip_gain_db"] = trip_gain(figures["gain_db"], bracket)

    # The step that puts the auto-zeroed trip at the target gain, found by
    # bisection around the rise that a part of that gain gives. The flag sets
    # below the step and clears above it, so the search runs on its negative.
    if forced_step:
        tone = TEST_DBM - (figures["gain_db"] - TARGET_DB)
        rise = part.sequence("auto", {"tone_dbm": tone})["rise_mv"] * 1e-3
        try:
            low, high = bisect(lambda negative: part.passes("auto", tone, step_after=-negative),
                               -(rise + STEP_SPAN), -(rise - STEP_SPAN), STEP_RESOLUTION)
        except MeasureError:
            raise MeasureError(f"at {tone:.2f} dBm the flip of the flag lies outside steps of "
                               f"{(rise - STEP_SPAN) * 1e3:.2f} to {(rise + STEP_SPAN) * 1e3:.2f} mV") from None
        figures["auto_step_mv"] = -0.5 * (low + high) * 1e3
        figures["auto_step_rise_mv"] = rise * 1e3
    figures["runs"] = part.count
    return figures


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def summary(folders):
    """Spread of each sequence's trip gain over the parts' result files."""
    gains = {}
    for folder in folders:
        path = Path(folder) / RESULT
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        for line in path.read_text().splitlines():
            match = re.match(r"^(\w+)_trip_gain_db = (\S+)$", line)
            if match:
                try:
                    gains.setdefault(match[1], []).append(float(match[2]))
                except ValueError:
                    raise MeasureError(f"{path}: not a number in '{line}'") from None
    if not gains:
        raise MeasureError("no trip gain in the result files")
    counts = {len(values) for values in gains.values()}
    if len(counts) != 1:
        raise MeasureError("the sequences have trip gains of different parts")
    return {name: spread(values) for name, values in gains.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gadtest.tripsearch")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--root", default=os.getcwd())
    parser.add_argument("--sequences", default="default,auto")
    parser.add_argument("--resolution", type=float, default=RESOLUTION, help="dB of tone")
    parser.add_argument("--forced-step", action="store_true",
                        help=f"also find the step that trips the auto-zeroed part at {TARGET_DB:g} dB")
    parser.add_argument("--summary", nargs="+", metavar="FOLDER",
                        help="spread of the trip gains over these parts' folders")
    args = parser.parse_args(argv)

    try:
        if args.summary:
            results = summary(args.summary)
            for folder in args.summary:
                print(f"{Path(folder).name}: " + ", ".join(
                    line.replace(" = ", " ") for line in (Path(folder) / RESULT).read_text().splitlines()))
            for name, (mean, sigma, lowest, highest) in results.items():
                print(f"{name}: {len(args.summary)} parts, mean {mean:.2f} dB, sigma {sigma:.2f} dB, "
                      f"{lowest:.2f} to {highest:.2f} dB")
            return 0
        for name in ("dir", "header", "netlist"):
            if not getattr(args, name):
                raise MeasureError(f"no {name}: give --{name} or run under signoff")
        sequences = args.sequences.split(",")
        unknown = [name for name in sequences if name not in SEQUENCES]
        if unknown:
            raise MeasureError(f"unknown sequence {', '.join(unknown)}")
        part = Part(Path(args.dir).resolve(), Path(args.root).resolve(),
                    Path(args.header).resolve(), Path(args.netlist).resolve())
        figures = search(part, sequences, args.forced_step, args.resolution)
    except MeasureError as error:
        print(f"tripsearch: {error}", file=sys.stderr)
        return 1

    text = "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
    (Path(args.dir) / RESULT).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
