# =============================================================================
# measure.py            figures of the front end benches
# =============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from gadtest.supplysplit import supply_split
from gadtest.table import MeasureError, read_table

SOURCE_OHM   = 50.0
BASE_PERIOD  = 25e-9      # 40 MHz grid of every tone in the benches
SAMPLE_STEP  = 2e-12
TONE_HZ      = 2.44e9
SECOND_HZ    = 2.48e9
SETTLE_SHARE = 0.05
BEFORE_EDGE  = 0.5e-9
AFTER_EDGE   = 0.3e-9
LOOP_FLOOR   = 20e-3      # a running bias loop holds 58 to 330 mV on its resistor


# -----------------------------------------------------------------------------
# Tones
# -----------------------------------------------------------------------------

def source_amplitude(power_dbm, resistance=SOURCE_OHM):
    """Peak open-circuit voltage of a source that has this available power."""
    return math.sqrt(8.0 * resistance * 1e-3 * 10.0 ** (power_dbm / 10.0))


def tone_window(time, base_period=BASE_PERIOD):
    """Last stretch of the record that holds a whole number of base periods."""
    periods = math.floor((time[-1] - time[0]) / base_period + 1e-9)
    if periods < 1:
        raise MeasureError(f"record of {(time[-1] - time[0]) * 1e9:.3g} ns is shorter than one "
                           f"{base_period * 1e9:.3g} ns period")
    return time[-1] - periods * base_period, time[-1]


def tone_phasors(time, signal, frequencies, base_period=BASE_PERIOD):
    """Complex peak amplitude of each tone, by a single-bin DFT over whole base periods."""
    start, stop = tone_window(time, base_period)
    count = int(round((stop - start) / SAMPLE_STEP))
    grid = start + np.arange(count) * (stop - start) / count
    samples = np.interp(grid, time, signal)
    phasors = {}
    for frequency in frequencies:
        cycles = frequency * base_period
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasureError(f"{frequency:g} Hz is not on the {1 / base_period:g} Hz grid")
        phasor = np.exp(-2j * np.pi * frequency * grid)
        phasors[frequency] = 2.0 * np.mean(samples * phasor)
    return phasors


def tone_amplitudes(time, signal, frequencies, base_period=BASE_PERIOD):
    """Peak amplitude of each tone."""
    phasors = tone_phasors(time, signal, frequencies, base_period)
    return {frequency: abs(value) for frequency, value in phasors.items()}


def iip3_dbm(time, out, tone_dbm, first=TONE_HZ, second=SECOND_HZ):
    """Input intercept from the weaker side of the two IM3 products."""
    lower = 2 * first - second
    upper = 2 * second - first
    amplitude = tone_amplitudes(time, out, [first, second, lower, upper])
    for frequency in (first, second):
        if amplitude[frequency] <= 0:
            raise MeasureError(f"no output at {frequency:g} Hz")

    intercepts = []
    for fundamental, product in ((first, lower), (second, upper)):
        ratio = amplitude[fundamental] / max(amplitude[product], 1e-30)
        intercepts.append(tone_dbm + 10.0 * math.log10(ratio))
    return min(intercepts), intercepts


def chain_figures(time, out, supply_volts, supply_amps, tone_dbm, frequency=TONE_HZ):
    """Gain over the available source voltage, and mean supply power."""
    amplitude = tone_amplitudes(time, out, [frequency])[frequency]
    if amplitude <= 0:
        raise MeasureError(f"no output at {frequency:g} Hz")
    gain_db = 20.0 * math.log10(amplitude / (source_amplitude(tone_dbm) / 2.0))

    start, stop = tone_window(time)
    grid = np.linspace(start, stop, 20001)
    power = np.interp(grid, time, supply_volts) * np.interp(grid, time, supply_amps)
    return gain_db, float(np.mean(power)) * 1e3


# -----------------------------------------------------------------------------
# Stability
# -----------------------------------------------------------------------------

def mu_factor(s11, s21, s12, s22):
    """Edwards-Sinsky mu of the input port, with port 2 the load side."""
    delta = s11 * s22 - s12 * s21
    return (1.0 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def mu_min(frequency, s11, s21, s12, s22, low=0.1e9, high=20e9):
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(inside):
        raise MeasureError(f"no point between {low:g} and {high:g} Hz")
    if frequency[inside][0] > low * 1.01 or frequency[inside][-1] < high * 0.99:
        raise MeasureError(f"sweep covers {frequency[inside][0]:g} to {frequency[inside][-1]:g} Hz only")
    mu = mu_factor(s11[inside], s21[inside], s12[inside], s22[inside])
    worst = int(np.argmin(mu))
    return float(mu[worst]), float(frequency[inside][worst])


# -----------------------------------------------------------------------------
# Supply impedance
# -----------------------------------------------------------------------------

def supply_figures(frequency, impedance, low=1e9, high=4e9, resonance_above=1.5e9):
    """Largest |Z| in the band, and the highest Q of any peak above a frequency."""
    band = (frequency >= low) & (frequency <= high)
    if frequency[0] > low or frequency[-1] < high or not np.any(band):
        raise MeasureError(f"sweep does not cover {low:g} to {high:g} Hz")

    worst_q = 0.0
    for index in range(1, frequency.size - 1):
        if frequency[index] < resonance_above:
            continue
        if not impedance[index - 1] < impedance[index] >= impedance[index + 1]:
            continue
        half = impedance[index] / math.sqrt(2.0)
        lower = np.nonzero(impedance[:index] <= half)[0]
        upper = np.nonzero(impedance[index:] <= half)[0]
        if lower.size == 0 or upper.size == 0:
            raise MeasureError(f"the peak at {frequency[index]:g} Hz has no -3 dB points in the sweep")
        below = np.interp(half, impedance[lower[-1]:lower[-1] + 2], frequency[lower[-1]:lower[-1] + 2])
        stop = index + upper[0]
        above = np.interp(half, impedance[stop - 1:stop + 1][::-1], frequency[stop - 1:stop + 1][::-1])
        worst_q = max(worst_q, frequency[index] / (above - below))
    return float(np.max(impedance[band])), worst_q


# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------

def start_us(time, vdd, current):
    """From the supply at 90% to the current staying at or above 90% of its final value."""
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    final_current = float(np.mean(current[tail]))
    if final_current <= 0:
        raise MeasureError("the final current is not positive")
    if np.ptp(current[tail]) > 0.02 * final_current:
        raise MeasureError("the current has not settled at the end of the record")

    supply_at = first_rise(time, vdd, 0.9 * vdd[-1])
    below = np.nonzero(current < 0.9 * final_current)[0]
    if below.size == 0:
        current_at = time[0]
    else:
        last = below[-1]
        if last + 1 >= time.size:
            raise MeasureError("the current ends below 90% of its final value")
        current_at = interpolate_crossing(time, current, last, 0.9 * final_current)
    return max(0.0, current_at - supply_at) * 1e6


def first_rise(time, signal, level):
    """Time at which the signal first rises through a level."""
    above = signal >= level
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if rising.size == 0:
        raise MeasureError(f"the signal never rises through {level:g}")
    return interpolate_crossing(time, signal, rising[0], level)


def interpolate_crossing(time, signal, index, level):
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# -----------------------------------------------------------------------------
# Test sequence
# -----------------------------------------------------------------------------

def strobe_edges(time, strobe, vdd, after=AFTER_EDGE):
    """Rising strobe edges, each with room in the record around it."""
    high = strobe > 0.5 * vdd
    rising = np.nonzero(~high[:-1] & high[1:])[0]
    edges = [interpolate_crossing(time, strobe - 0.5 * vdd, index, 0.0) for index in rising]
    if not edges:
        raise MeasureError("the comparator was never strobed")
    if edges[0] - BEFORE_EDGE < time[0] or edges[-1] + after > time[-1]:
        raise MeasureError("a strobe lies at the edge of the record")
    return edges


def level_before(time, difference, edge):
    return float(np.interp(edge - BEFORE_EDGE, time, difference))


def largest_kick(time, difference, edges):
    """Largest change of the input across a strobe, from before it to just after."""
    return max(abs(float(np.interp(edge + AFTER_EDGE, time, difference))
                   - level_before(time, difference, edge)) for edge in edges)


def trip_figures(time, strobe, det, rep, q, vdd, read_after=24e-9):
    """Comparator trip point from decisions against the input before each strobe."""
    difference = det - rep
    edges = strobe_edges(time, strobe, vdd, after=read_after)
    if len(edges) < 2:
        raise MeasureError("fewer than two strobes")

    inputs = np.array([level_before(time, difference, edge) for edge in edges])
    decisions = np.array([np.interp(edge + read_after, time, q)
                          > 0.5 * np.interp(edge + read_after, time, vdd) for edge in edges])
    if decisions.all() or not decisions.any():
        raise MeasureError("every decision is the same, so the trip point lies outside the steps")
    highest_low = inputs[~decisions].max()
    lowest_high = inputs[decisions].min()
    if highest_low >= lowest_high:
        raise MeasureError("the decisions are not monotonic in the input")

    return {"trip_mv": 0.5 * (highest_low + lowest_high) * 1e3,
            "step_mv": (lowest_high - highest_low) * 1e3,
            "kick_mv": largest_kick(time, difference, edges) * 1e3}


def sequence_figures(time, tone, strobe, det, rep, pass_level, vdd, zeroed=False):
    """Detector rise, settling and flags of one test sequence.

    In the auto-zeroed sequence the strobes before the tone trim the detector,
    so the rise is referred to the level just before the tone starts."""
    difference = det - rep
    edges = strobe_edges(time, strobe, vdd)

    on = np.nonzero(tone > 0.5)[0]
    tone_at = time[on[0]] if on.size else math.inf
    quiet = [edge for edge in edges if edge < tone_at]
    loud = [edge for edge in edges if edge > tone_at]

    def before(edge):
        return level_before(time, difference, edge)

    figures = {
        "pass_flag": 1 if pass_level[-1] > 0.5 * vdd[-1] else 0,
        "kick_mv": largest_kick(time, difference, edges) * 1e3,
        "strobes": len(edges),
    }
    if quiet:
        figures["quiet_mv"] = float(np.mean([before(edge) for edge in quiet])) * 1e3
        figures["first_mv"] = before(quiet[0]) * 1e3
    if zeroed and math.isfinite(tone_at):
        reference = before(tone_at)
        figures["before_tone_mv"] = reference * 1e3
    elif quiet:
        reference = before(quiet[-1])
    if loud:
        if not quiet:
            raise MeasureError("no strobe before the tone to refer the rise to")
        levels = [before(edge) for edge in loud]
        figures["tone_min_mv"] = min(levels) * 1e3
        base_mv = figures["before_tone_mv"] if zeroed else figures["quiet_mv"]
        figures["rise_mv"] = figures["tone_min_mv"] - base_mv
        figures["settle_ns"] = settle_time(time, difference, tone_at, loud, reference) * 1e9
    return figures


def settle_time(time, difference, tone_at, strobes, quiet_level):
    """Last exit from a band of 5% of the rise around the level before the last tone strobe.

    Every strobe kicks det for longer than the band allows, so from the first
    tone strobe on only the level just before each strobe is compared."""
    if not strobes or strobes[0] <= tone_at:
        raise MeasureError("no tone strobe after the tone")
    first_strobe = strobes[0]
    window = (time >= tone_at) & (time <= first_strobe - BEFORE_EDGE)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no record between the tone and its first strobe")

    span = 10.0 / TONE_HZ
    grid = np.arange(tone_at, first_strobe - BEFORE_EDGE, SAMPLE_STEP * 10)
    samples = np.interp(grid, time, difference)
    taps = max(1, int(round(span / (SAMPLE_STEP * 10))))
    smooth = np.convolve(samples, np.ones(taps) / taps, mode="valid")
    smooth_time = grid[(taps - 1) // 2:][:smooth.size]

    final_level = level_before(time, difference, strobes[-1])
    band = SETTLE_SHARE * abs(final_level - quiet_level)
    outside = np.nonzero(np.abs(smooth - final_level) > band)[0]
    settled_at = smooth_time[outside[-1]] if outside.size else tone_at
    for edge in strobes[1:]:
        if abs(level_before(time, difference, edge) - final_level) > band:
            settled_at = edge - BEFORE_EDGE
    return settled_at - tone_at


def entry_figures(time, entry, ref, vdd, band=0.5e-3):
    """Time for ref to settle within a band of its final level after test_en rises."""
    entry_at = first_rise(time, entry - 0.5 * vdd, 0.0)
    tail = time >= time[-1] - 0.05 * (time[-1] - time[0])
    if not np.any(tail & (time > entry_at)):
        raise MeasureError("no record after test_en rises")
    final = float(np.mean(ref[tail]))
    if np.ptp(ref[tail]) > band:
        raise MeasureError("ref has not settled by the end of the record")

    after = time > entry_at
    outside = np.nonzero(after & (np.abs(ref - final) > band))[0]
    settled_at = entry_at if outside.size == 0 else time[min(outside[-1] + 1, time.size - 1)]
    return {"ref_normal_v": float(np.interp(entry_at, time, ref)),
            "ref_final_v": final,
            "entry_settle_us": (settled_at - entry_at) * 1e6}


def release_figures(time, entry, release, strobe, tone_req, done, pass_level, vdd,
                    sequence=1e-6):
    """Strobes and flags once rst_n and test_en are both high, whichever rose last."""
    entry_at = first_rise(time, entry - 0.5 * vdd, 0.0)
    release_at = first_rise(time, release - 0.5 * vdd, 0.0)
    start = max(entry_at, release_at)
    if time[-1] - start < sequence:
        raise MeasureError(f"the record ends {(time[-1] - start) * 1e9:.3g} ns after the start, "
                           f"short of {sequence * 1e9:.3g} ns")

    high = strobe > 0.5 * vdd
    strobes = int(np.count_nonzero(~high[:-1] & high[1:]))
    figures = {
        "release_after_entry_us": (release_at - entry_at) * 1e6,
        "strobes": strobes,
        "tone_req_flag": 1 if tone_req[-1] > 0.5 * vdd[-1] else 0,
        "done_flag": 1 if done[-1] > 0.5 * vdd[-1] else 0,
        "pass_flag": 1 if pass_level[-1] > 0.5 * vdd[-1] else 0,
    }
    if figures["done_flag"]:
        figures["done_ns"] = (first_rise(time, done - 0.5 * vdd, 0.0) - start) * 1e9
    return figures


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(bench, folder, file_name, tone_dbm):
    path = Path(folder) / (file_name or f"{bench}.txt")

    if bench == "iip3":
        time, table = read_table(path, ["out"])
        worst, sides = iip3_dbm(time, table["out"], tone_dbm)
        return {"iip3_dbm": worst, "iip3_low_dbm": sides[0], "iip3_high_dbm": sides[1]}

    if bench == "chain":
        time, table = read_table(path, ["out", "vsup", "isup"])
        gain, power = chain_figures(time, table["out"], table["vsup"], table["isup"], tone_dbm)
        folder = Path(folder)
        split = supply_split(folder / "currents.txt", [folder / "run.sp", folder / "cells.spice"])
        return {"gain_db": gain, "power_mw": power, **split}

    if bench == "stability":
        names = ["s11r", "s11i", "s21r", "s21i", "s12r", "s12i", "s22r", "s22i"]
        frequency, table = read_table(path, names)
        s = {key: table[key + "r"] + 1j * table[key + "i"] for key in ("s11", "s21", "s12", "s22")}
        worst, where = mu_min(frequency, s["s11"], s["s21"], s["s12"], s["s22"])
        return {"mu_min": worst, "mu_min_ghz": where * 1e-9}

    if bench == "supply":
        frequency, table = read_table(path, ["zmag"])
        largest, quality = supply_figures(frequency, table["zmag"])
        return {"zmax_ohm": largest, "resonance_q": quality}

    if bench == "trip":
        time, table = read_table(path, ["strobe", "det", "rep", "q", "vdd"])
        return trip_figures(time, table["strobe"], table["det"], table["rep"], table["q"], table["vdd"])

    if bench == "startup":
        time, table = read_table(path, ["vdd", "isup", "gm_loop", "vgs_loop"])
        tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
        for name in ("gm", "vgs"):
            level = float(np.mean(table[name + "_loop"][tail]))
            if level < LOOP_FLOOR:
                raise MeasureError(f"the {name} loop's resistor ends at {level * 1e3:.3g} mV, "
                                   f"under {LOOP_FLOOR * 1e3:g} mV: the loop never started")
        loops = {name: start_us(time, table["vdd"], table[name + "_loop"])
                 for name in ("gm", "vgs")}
        return {"start_gm_us": loops["gm"],
                "start_vgs_us": loops["vgs"],
                "supply_start_us": start_us(time, table["vdd"], table["isup"]),
                "start_us": max(loops.values())}

    if bench == "testentry":
        time, table = read_table(path, ["entry", "ref", "vdd"])
        return entry_figures(time, table["entry"], table["ref"], table["vdd"])

    if bench == "testrelease":
        names = ["entry", "release", "strobe", "tone_req", "done", "pass", "vdd"]
        time, table = read_table(path, names)
        return release_figures(time, *(table[name] for name in names))

    if bench in ("testmode", "testquiet", "autotone", "autoquiet"):
        names = ["tone", "strobe", "det", "rep", "pass", "vdd"]
        time, table = read_table(path, names)
        figures = sequence_figures(time, table["tone"], table["strobe"], table["det"],
                                   table["rep"], table["pass"], table["vdd"],
                                   zeroed=bench.startswith("auto"))
        if bench in ("testmode", "autotone") and "rise_mv" not in figures:
            raise MeasureError("no strobe after the tone started")
        return figures

    raise MeasureError(f"unknown bench '{bench}'")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gadtest.measure")
    parser.add_argument("bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--file", help="table name in the folder (default BENCH.txt)")
    parser.add_argument("--tone-dbm", type=float, help="available power of each tone")
    args = parser.parse_args(argv)

    try:
        if not args.dir:
            raise MeasureError("no folder: give --dir or set SIGNOFF_DIR")
        # a sweep of the deck's tone level reaches the script through signoff
        if os.environ.get("SIGNOFF_TONE_DBM"):
            args.tone_dbm = float(os.environ["SIGNOFF_TONE_DBM"])
        if args.bench in ("iip3", "chain") and args.tone_dbm is None:
            raise MeasureError(f"{args.bench} needs --tone-dbm")
        report(run(args.bench, args.dir, args.file, args.tone_dbm))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
