# =============================================================================
# tripgain.py           gain at which the test flag trips
# =============================================================================
# The tone is lowered in place of the gain: with the amplifier linear, a part
# whose gain is X dB lower puts the same amplitude on the detector as a tone
# X dB under the test level.  So the trip gain is the part's gain at rfout less
# the distance from the test level down to the tone at which the flag trips.

import argparse
import math
import re
import sys
from collections import defaultdict

from gadtest.table import MeasureError, value_records

TEST_DBM     = -25.0
THRESHOLD_MV = 10.0        # the tester forces ref this far above its reading

WHERE = re.compile(r"^(?P<corner>\S+)(?: tone_dbm=(?P<tone>\S+))?(?: sample (?P<sample>\d+))?$")


# -----------------------------------------------------------------------------
# Reading signoff's values.csv
# -----------------------------------------------------------------------------

def read_values(path, rows):
    """{(row, corner, tone, sample): value} for the named rows of a values.csv."""
    values = {}
    for number, row, where, value in value_records(path):
        if row not in rows:
            continue
        match = WHERE.match(where)
        if not match:
            raise MeasureError(f"{path}:{number}: cannot read where '{where}'")
        if value is None:
            raise MeasureError(f"{path}:{number}: not a number ''")
        tone = float(match["tone"]) if match["tone"] is not None else None
        sample = int(match["sample"]) if match["sample"] is not None else 0
        values[(row, match["corner"], tone, sample)] = value
    if not values:
        raise MeasureError(f"{path}: none of the rows {', '.join(sorted(rows))}")
    return values


# -----------------------------------------------------------------------------
# Trip tone of one part
# -----------------------------------------------------------------------------

class OutsideSweep(MeasureError):
    pass


def trip_tone(levels, threshold_mv=THRESHOLD_MV, refine=True):
    """Tone in dBm at which the flag sets, from (tone, flag, rise) at each level.

    The flags bracket the trip between the highest clear tone and the lowest
    passing one.  With refine, the log of the rise is interpolated to the
    threshold inside that bracket; that leaves out the comparator's offset, so
    mismatch samples take the bracket's midpoint.
    """
    levels = sorted(levels)
    if len(levels) < 2:
        raise MeasureError("fewer than two tone levels")
    flags = [flag for _, flag, _ in levels]
    if all(flags):
        raise OutsideSweep(f"the flag sets at every tone down to {levels[0][0]} dBm")
    if not any(flags):
        raise OutsideSweep(f"the flag never sets up to {levels[-1][0]} dBm")
    first_pass = flags.index(1)
    if not all(flags[first_pass:]) or any(flags[:first_pass]):
        raise MeasureError("the flag is not monotonic in the tone level")

    low_tone, _, low_rise = levels[first_pass - 1]
    high_tone, _, high_rise = levels[first_pass]
    if not refine or low_rise is None or high_rise is None or low_rise <= 0 \
            or high_rise <= low_rise:
        return 0.5 * (low_tone + high_tone), high_tone - low_tone

    share = math.log(threshold_mv / low_rise) / math.log(high_rise / low_rise)
    share = min(max(share, 0.0), 1.0)
    return low_tone + share * (high_tone - low_tone), high_tone - low_tone


def trip_gains(gains, sweep, rise_row, flag_row, threshold_mv=THRESHOLD_MV, test_dbm=TEST_DBM,
               refine=True, outside=None):
    """{(corner, sample): (trip gain in dB, bracket in dB)} from a tone sweep.

    Parts whose trip lies outside the sweep go into the outside list when one
    is given, and fail otherwise.
    """
    parts = defaultdict(list)
    for (row, corner, tone, sample), flag in sweep.items():
        if row != flag_row:
            continue
        if tone is None:
            raise MeasureError(f"{corner}: a flag with no tone level")
        if flag not in (0.0, 1.0):
            raise MeasureError(f"{corner} {tone} dBm: flag {flag} is neither 0 nor 1")
        rise = sweep.get((rise_row, corner, tone, sample))
        parts[(corner, sample)].append((tone, int(flag), rise))
    if not parts:
        raise MeasureError(f"no {flag_row} figures in the sweep")

    tones = {tone for levels in parts.values() for tone, _, _ in levels}
    results = {}
    for (corner, sample), levels in sorted(parts.items()):
        missing = tones - {tone for tone, _, _ in levels}
        if missing:
            raise MeasureError(f"{corner} sample {sample}: no flag at "
                               f"{', '.join(f'{tone:g}' for tone in sorted(missing))} dBm")
        if corner not in gains:
            raise MeasureError(f"{corner}: no gain for this corner")
        try:
            tone, bracket = trip_tone(levels, threshold_mv, refine)
        except OutsideSweep as error:
            if outside is None:
                raise MeasureError(f"{corner} sample {sample}: {error}") from None
            outside.append(f"{corner} sample {sample}: {error}")
            continue
        except MeasureError as error:
            raise MeasureError(f"{corner} sample {sample}: {error}") from None
        results[(corner, sample)] = (gains[corner] - (test_dbm - tone), bracket)
    return results


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gadtest.tripgain")
    parser.add_argument("gain_csv", help="values.csv of the ac bench at the same corners")
    parser.add_argument("sweep_csv", help="values.csv of testmode swept over tone_dbm")
    parser.add_argument("--samples", action="store_true", help="judge the mismatch samples")
    parser.add_argument("--threshold-mv", type=float, default=THRESHOLD_MV)
    args = parser.parse_args(argv)

    try:
        gains = {corner: value for (_, corner, _, _), value
                 in read_values(args.gain_csv, {"gain"}).items()}
        if args.samples:
            rise_row, flag_row = "detector_rise_mismatch", "pass_with_tone_mismatch"
        else:
            rise_row, flag_row = "detector_rise", "pass_with_tone"
        sweep = read_values(args.sweep_csv, {rise_row, flag_row})
        outside = [] if args.samples else None
        results = trip_gains(gains, sweep, rise_row, flag_row, args.threshold_mv,
                             refine=not args.samples, outside=outside)
        if not results:
            raise MeasureError("no part trips inside the sweep")
    except MeasureError as error:
        print(f"tripgain: {error}", file=sys.stderr)
        return 1

    for (corner, sample), (gain, bracket) in results.items():
        label = f"{corner} sample {sample}" if sample else corner
        print(f"{label}: gain {gains[corner]:.2f} dB, trip_gain_db = {gain:.2f} "
              f"(tone steps {bracket:.1f} dB)")
    for line in outside or []:
        print(f"{line} (outside the sweep)")
    trips = [gain for gain, _ in results.values()]
    if outside:
        print(f"outside_sweep = {len(outside)}")
    print(f"trip_gain_min_db = {min(trips):.2f}")
    print(f"trip_gain_max_db = {max(trips):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
