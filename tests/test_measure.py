# =============================================================================
# test_measure.py       bench figures on signals with known answers
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from gadtest import measure
from gadtest.table import MeasureError, read_table
from records import uneven_time, write_table

CASES = Path(__file__).resolve().parent / "cases"
F1, F2 = 2.44e9, 2.48e9


# -----------------------------------------------------------------------------
# Tones
# -----------------------------------------------------------------------------

def test_source_amplitude():
    assert measure.source_amplitude(-30) == pytest.approx(0.02, rel=1e-12)
    assert measure.source_amplitude(-25) == pytest.approx(0.02 * 10 ** 0.25, rel=1e-12)


def test_tone_amplitude_on_uneven_steps():
    time = uneven_time(60e-9)
    signal = 0.3 + 0.05 * np.sin(2 * np.pi * F1 * time + 0.4) + 0.01 * np.cos(2 * np.pi * F2 * time)
    amplitude = measure.tone_amplitudes(time, signal, [F1, F2, 2.40e9])
    assert amplitude[F1] == pytest.approx(0.05, rel=2e-3)
    assert amplitude[F2] == pytest.approx(0.01, rel=5e-3)
    assert amplitude[2.40e9] < 1e-5


def test_tone_window_needs_a_whole_period():
    with pytest.raises(MeasureError):
        measure.tone_amplitudes(uneven_time(20e-9), np.zeros(10), [F1])


def two_tone(gain, cubic, amplitude, extra_low=0.0, extra_high=0.0):
    time = uneven_time(50e-9)
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    y = gain * (x + cubic * x ** 3)
    y += extra_low * np.cos(2 * np.pi * (2 * F1 - F2) * time)
    y += extra_high * np.cos(2 * np.pi * (2 * F2 - F1) * time)
    return time, y


def test_iip3_of_a_cubic():
    # x is the source voltage over 2: each tone at -30 dBm, so x = 10 mV
    amplitude = measure.source_amplitude(-30) / 2
    cubic = -40.0
    time, out = two_tone(6.0, cubic, amplitude)
    fundamental = amplitude + 9 / 4 * cubic * amplitude ** 3
    product = 3 / 4 * abs(cubic) * amplitude ** 3
    expected = -30 + 10 * math.log10(abs(fundamental) / product)
    worst, sides = measure.iip3_dbm(time, out, -30)
    assert worst == pytest.approx(expected, abs=0.02)
    assert sides[0] == pytest.approx(sides[1], abs=0.02)


@pytest.mark.parametrize("low, high", [(-1e-4, 0.0), (0.0, -1e-4)])
def test_iip3_takes_the_weaker_side_in_both_orders(low, high):
    amplitude = measure.source_amplitude(-30) / 2
    time, out = two_tone(6.0, -40.0, amplitude, extra_low=low, extra_high=high)
    worst, sides = measure.iip3_dbm(time, out, -30)
    assert worst == min(sides)
    assert abs(sides[0] - sides[1]) > 0.5
    assert (sides[0] < sides[1]) == (low < high)


def test_chain_gain_and_power():
    time = uneven_time(60e-9)
    out = 0.6 + 0.05 * np.sin(2 * np.pi * F1 * time)
    volts = np.full_like(time, 1.2)
    amps = 5e-3 + 1e-3 * np.sin(2 * np.pi * F1 * time)
    gain, power = measure.chain_figures(time, out, volts, amps, -30)
    assert gain == pytest.approx(20 * math.log10(5.0), abs=0.02)
    assert power == pytest.approx(6.0, rel=1e-3)


# -----------------------------------------------------------------------------
# Stability
# -----------------------------------------------------------------------------

def test_mu_of_a_unilateral_stage():
    mu = measure.mu_factor(np.array([0.5]), np.array([3.0]), np.array([0.0]), np.array([0.3]))
    assert mu[0] == pytest.approx(0.75 / 0.225, rel=1e-12)


@pytest.mark.parametrize("ohm", [20.0, 50.0, 300.0])
def test_mu_of_a_series_resistor_is_one(ohm):
    # a series resistor between 50 ohm ports sits on the edge of stability
    reflect, through = ohm / (ohm + 100), 100 / (ohm + 100)
    mu = measure.mu_factor(reflect + 0j, through + 0j, through + 0j, reflect + 0j)
    assert mu == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_mu_min_finds_the_worst_point_in_both_orders(reverse):
    frequency = np.linspace(0.1e9, 20e9, 5)
    s22 = np.array([0.1, 0.2, 0.3, 0.4, 0.9])
    if reverse:
        s22 = s22[::-1]
    zeros = np.zeros(5)
    worst, where = measure.mu_min(frequency, zeros, np.full(5, 2.0), zeros, s22)
    assert worst == pytest.approx(1 / 0.9)
    assert where == (frequency[0] if reverse else frequency[-1])


def test_mu_min_needs_the_whole_band():
    frequency = np.linspace(0.1e9, 10e9, 5)
    with pytest.raises(MeasureError):
        measure.mu_min(frequency, *(np.full(5, 0.1 + 0j) for _ in range(4)))


# -----------------------------------------------------------------------------
# Supply impedance
# -----------------------------------------------------------------------------

def parallel_rlc(frequency, center, quality, ohm):
    w, w0 = 2 * np.pi * frequency, 2 * np.pi * center
    inductance = ohm / (w0 * quality)
    capacitance = 1 / (w0 ** 2 * inductance)
    return 1 / (1 / ohm + 1j * w * capacitance + 1 / (1j * w * inductance))


def test_supply_resonance_q_of_a_parallel_rlc():
    frequency = np.logspace(8, np.log10(2e10), 4000)
    impedance = np.abs(parallel_rlc(frequency, 3e9, 5.0, 4.0))
    largest, quality = measure.supply_figures(frequency, impedance)
    assert quality == pytest.approx(5.0, rel=0.01)
    assert largest == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("first, second", [(2.0, 6.0), (6.0, 2.0)])
def test_supply_takes_the_sharper_peak_in_both_orders(first, second):
    frequency = np.logspace(8, np.log10(2e10), 8000)
    impedance = np.abs(parallel_rlc(frequency, 2e9, first, 1.0) + parallel_rlc(frequency, 9e9, second, 1.0))
    assert measure.supply_figures(frequency, impedance)[1] == pytest.approx(6.0, rel=0.03)


def test_supply_ignores_the_lead_resonance_below_1g5():
    frequency = np.logspace(8, np.log10(2e10), 4000)
    impedance = np.abs(parallel_rlc(frequency, 0.6e9, 10.0, 12.0))
    largest, quality = measure.supply_figures(frequency, impedance)
    assert quality == 0.0
    assert largest < 12.0


# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------

def startup_record(tau=1e-6, final=100e-6):
    time = np.linspace(0, 40e-6, 40001)
    vdd = np.clip(time / 10e-6, 0, 1) * 1.2
    current = np.where(time > 10e-6, final * (1 - np.exp(-(time - 10e-6) / tau)), 0.0)
    return time, vdd, current


def test_start_time_of_a_first_order_rise():
    time, vdd, current = startup_record()
    # supply at 90% at 9 us, current at 90% at 10 us + 2.303 us
    assert measure.start_us(time, vdd, current) == pytest.approx(3.303, abs=0.01)
    assert measure.start_us(*startup_record(tau=2e-6)) == pytest.approx(5.605, abs=0.01)


def test_start_time_refuses_a_negative_or_unsettled_current():
    time, vdd, current = startup_record()
    with pytest.raises(MeasureError):
        measure.start_us(time, vdd, -current)
    with pytest.raises(MeasureError):
        measure.start_us(*startup_record(tau=20e-6))


def write_startup(folder, gm_tau, vgs_tau, vgs_final=50e-3):
    time, vdd, supply = startup_record(tau=1e-6)
    _, _, gm_loop = startup_record(tau=gm_tau, final=0.2)
    _, _, vgs_loop = startup_record(tau=vgs_tau, final=vgs_final)
    write_table(folder / "startup.txt", {"time": time, "vdd": vdd, "isup": supply,
                                         "gm_loop": gm_loop, "vgs_loop": vgs_loop})


def test_start_time_is_the_later_loop_in_either_order(tmp_path):
    write_startup(tmp_path, gm_tau=1e-6, vgs_tau=2e-6)
    figures = measure.run("startup", tmp_path, None, None)
    assert figures["start_gm_us"] == pytest.approx(3.303, abs=0.01)
    assert figures["start_vgs_us"] == pytest.approx(5.605, abs=0.01)
    assert figures["start_us"] == pytest.approx(5.605, abs=0.01)

    write_startup(tmp_path, gm_tau=2e-6, vgs_tau=1e-6)
    figures = measure.run("startup", tmp_path, None, None)
    assert figures["start_us"] == pytest.approx(5.605, abs=0.01)
    assert figures["supply_start_us"] == pytest.approx(3.303, abs=0.01)


def test_loop_that_never_starts_fails(tmp_path):
    write_startup(tmp_path, gm_tau=1e-6, vgs_tau=1e-6, vgs_final=0.0)
    with pytest.raises(MeasureError, match="vgs loop.*never started"):
        measure.run("startup", tmp_path, None, None)


def test_loop_that_leaks_to_a_settled_trickle_fails(tmp_path):
    # a cut loop still drifts to a tiny settled level, which has a start time
    write_startup(tmp_path, gm_tau=1e-6, vgs_tau=1e-6, vgs_final=60e-6)
    with pytest.raises(MeasureError, match="0.06 mV.*never started"):
        measure.run("startup", tmp_path, None, None)


def test_startup_record_without_a_loop_column_fails(tmp_path):
    time, vdd, supply = startup_record()
    write_table(tmp_path / "startup.txt", {"time": time, "vdd": vdd, "isup": supply})
    with pytest.raises(MeasureError, match="missing column"):
        measure.run("startup", tmp_path, None, None)


# -----------------------------------------------------------------------------
# Test-mode entry
# -----------------------------------------------------------------------------

def entry_record(tau=2e-6, high=0.3, final=0.9, stop=40e-6):
    time = uneven_time(stop, step=20e-9)
    entry = np.where(time > 1e-6, 1.2, 0.0)
    ref = np.where(time > 1e-6, final + high * np.exp(-(time - 1e-6) / tau), final + high)
    return time, entry, ref, np.full_like(time, 1.2)


def test_entry_settling_of_a_first_order_fall():
    # 0.3 V to 0.5 mV takes ln(600) time constants
    figures = measure.entry_figures(*entry_record(tau=2e-6))
    assert figures["entry_settle_us"] == pytest.approx(2e-6 * math.log(600) * 1e6, abs=0.03)
    assert figures["ref_normal_v"] == pytest.approx(1.2, abs=2e-3)
    assert figures["ref_final_v"] == pytest.approx(0.9, abs=1e-4)
    assert measure.entry_figures(*entry_record(tau=4e-6, stop=80e-6))["entry_settle_us"] == pytest.approx(
        4e-6 * math.log(600) * 1e6, abs=0.05)


def test_entry_settling_of_a_rise_from_below():
    figures = measure.entry_figures(*entry_record(tau=2e-6, high=-0.2))
    assert figures["entry_settle_us"] == pytest.approx(2e-6 * math.log(400) * 1e6, abs=0.03)


def test_entry_that_has_not_settled_fails():
    with pytest.raises(MeasureError, match="not settled"):
        measure.entry_figures(*entry_record(tau=20e-6))


def test_entry_without_test_en_rising_fails():
    time, entry, ref, vdd = entry_record()
    with pytest.raises(MeasureError, match="never rises"):
        measure.entry_figures(time, np.zeros_like(entry), ref, vdd)


# -----------------------------------------------------------------------------
# Sequencer start after the entry
# -----------------------------------------------------------------------------

def release_record(entry_at=1e-6, release_at=5e-6, strobe_edges=(5.2e-6, 5.25e-6, 5.3e-6),
                   done_at=5.7e-6, stop=7e-6):
    time = uneven_time(stop, step=2e-9)
    strobe = np.zeros_like(time)
    for edge in strobe_edges:
        strobe[(time >= edge) & (time < edge + 24e-9)] = 1.2
    done = np.where(time > done_at, 1.2, 0.0)
    return {
        "time": time,
        "entry": np.where(time > entry_at, 1.2, 0.0),
        "release": np.where(time > release_at, 1.2, 0.0),
        "strobe": strobe,
        "tone_req": np.where(time > done_at - 350e-9, 1.2, 0.0),
        "done": done,
        "pass": np.zeros_like(time),
        "vdd": np.full_like(time, 1.2),
    }


RELEASE_COLUMNS = ("entry", "release", "strobe", "tone_req", "done", "pass", "vdd")


def release_of(record):
    return measure.release_figures(record["time"], *(record[name] for name in RELEASE_COLUMNS))


def test_release_after_entry_runs_to_done():
    figures = release_of(release_record())
    assert figures["strobes"] == 3
    assert figures["done_flag"] == 1 and figures["tone_req_flag"] == 1 and figures["pass_flag"] == 0
    assert figures["done_ns"] == pytest.approx(700, abs=3)
    assert figures["release_after_entry_us"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("entry_at, release_at", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_release_counts_from_the_later_rise_in_either_order(entry_at, release_at):
    record = release_record(entry_at=entry_at, release_at=release_at, strobe_edges=(2.5e-6,),
                            done_at=2.9e-6, stop=4e-6)
    figures = release_of(record)
    assert figures["done_ns"] == pytest.approx(900, abs=3)
    assert figures["release_after_entry_us"] == pytest.approx((release_at - entry_at) * 1e6, abs=0.01)


def test_idle_sequencer_gives_no_strobe_and_no_done():
    record = release_record(entry_at=1e-6, release_at=0.5e-6, strobe_edges=(), done_at=1.0)
    figures = release_of(record)
    assert figures["strobes"] == 0
    assert figures["done_flag"] == 0 and figures["tone_req_flag"] == 0
    assert "done_ns" not in figures


def test_release_record_shorter_than_a_sequence_fails():
    with pytest.raises(MeasureError, match="short of"):
        release_of(release_record(stop=5.5e-6))


def test_release_without_rst_n_rising_fails():
    record = release_record()
    record["release"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="never rises"):
        release_of(record)


def test_release_table_without_the_done_column_fails(tmp_path):
    record = release_record()
    del record["done"]
    write_table(tmp_path / "testrelease.txt", record)
    with pytest.raises(MeasureError, match="missing column"):
        measure.run("testrelease", tmp_path, None, None)


# -----------------------------------------------------------------------------
# Test sequence
# -----------------------------------------------------------------------------

STROBE_EDGES = (100e-9, 150e-9, 200e-9, 250e-9, 600e-9, 650e-9, 700e-9, 750e-9)
TONE_STARTS  = (300e-9, 625e-9, 675e-9, 725e-9)


def sequence_record(tone_at=300e-9, tau=20e-9, rise=30e-3, passed=True, tone=True,
                    tone_steps=(0, 0, 0, 0), kicks=(4e-3,) * 8):
    # four quiet strobes, a clock pause with the tone, four tone strobes; each
    # tone strobe sees the rise plus its own step, which starts between strobes
    time = uneven_time(800e-9, step=20e-12)
    strobe = np.zeros_like(time)
    difference = np.full_like(time, -10e-3)
    for edge, kick in zip(STROBE_EDGES, kicks):
        high = (time >= edge) & (time < edge + 10e-9)
        strobe[high] = 1.2
        difference[high] += kick
    if tone:
        after = time > tone_at
        difference[after] += rise * (1 - np.exp(-(time[after] - tone_at) / tau))
        for start, step in zip(TONE_STARTS, tone_steps):
            difference[time > start] += step - (0 if start == TONE_STARTS[0] else previous)
            previous = step
    rep = np.full_like(time, 0.8)
    return {
        "time": time,
        "tone": ((time > tone_at) & tone).astype(float),
        "strobe": strobe,
        "det": rep + difference,
        "rep": rep,
        "pass": np.full_like(time, 1.2 if passed else 0.0),
        "vdd": np.full_like(time, 1.2),
    }


def figures_of(record):
    return measure.sequence_figures(record["time"], record["tone"], record["strobe"],
                                    record["det"], record["rep"], record["pass"], record["vdd"])


def test_sequence_rise_settling_and_flag():
    figures = figures_of(sequence_record())
    assert figures["quiet_mv"] == pytest.approx(-10.0, abs=0.01)
    assert figures["rise_mv"] == pytest.approx(30.0, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(20 * math.log(20), abs=1.0)
    assert figures["kick_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["pass_flag"] == 1
    assert figures_of(sequence_record(tau=40e-9))["settle_ns"] == pytest.approx(119.8, abs=1.5)


# A slow detector, 36 ns, whose tone starts 150 ns before the first strobe
# settles to 5% in 107.7 ns; a band around the level at the first strobe
# would read 98.4 ns and pass.
def test_settling_of_a_slow_rise_is_referred_to_the_last_strobe():
    settle = figures_of(sequence_record(tone_at=450e-9, tau=36e-9))["settle_ns"]
    assert settle == pytest.approx(107.7, abs=1.0)
    assert settle > 100


@pytest.mark.parametrize("rise", [30e-3, -30e-3])
def test_settling_of_either_sign(rise):
    assert figures_of(sequence_record(rise=rise))["settle_ns"] == pytest.approx(20 * math.log(20), abs=1.0)


# a level out of the band before a later tone strobe holds the settling
# until that strobe, whichever strobe it is; the strobes' own kicks do not
@pytest.mark.parametrize("steps, settle_ns", [((0, 3e-3, 0, 0), 349.5), ((0, 0, 3e-3, 0), 399.5),
                                              ((0, 3e-3, -3e-3, 0), 399.5),
                                              ((0, 0, 0, 3e-3), 399.5), ((0, 0, 0, 0), 59.9)])
def test_settling_waits_for_the_latest_strobe_out_of_band(steps, settle_ns):
    record = sequence_record(tone_steps=steps, kicks=(6e-3,) * 8)
    assert figures_of(record)["settle_ns"] == pytest.approx(settle_ns, abs=1.0)


@pytest.mark.parametrize("tone_at", [599.8e-9, 760e-9])
def test_settling_without_record_between_tone_and_strobe_fails(tone_at):
    record = sequence_record(tone_at=tone_at)
    difference = record["det"] - record["rep"]
    edges = measure.strobe_edges(record["time"], record["strobe"], record["vdd"])
    with pytest.raises(MeasureError):
        measure.settle_time(record["time"], difference, tone_at, [edge for edge in edges if edge > 500e-9],
                            -10e-3)


def test_garbled_sequence_file_fails(tmp_path):
    garbled = (CASES / "sequence_garbled.txt").read_text()
    assert measure.main(["testmode", "--dir", str(CASES), "--file", "sequence_garbled.txt"]) == 2
    (tmp_path / "testmode.txt").write_text(garbled.replace("e-0l", "e-01"))
    assert measure.main(["testmode", "--dir", str(tmp_path)]) == 0


# the tone level droops or rises over the four tone strobes; the rise is
# taken at the lowest of them, whichever strobe it falls on
@pytest.mark.parametrize("steps", [(3e-3, 1e-3, -1e-3, -3e-3), (-3e-3, -1e-3, 1e-3, 3e-3),
                                   (1e-3, -3e-3, 3e-3, -1e-3)])
def test_sequence_rise_is_the_lowest_tone_strobe(steps):
    figures = figures_of(sequence_record(tone_steps=steps))
    assert figures["rise_mv"] == pytest.approx(27.0, abs=0.05)
    assert figures["tone_min_mv"] == pytest.approx(17.0, abs=0.05)


@pytest.mark.parametrize("kicks", [(1e-3, 2e-3, 3e-3, 1e-3, 2e-3, 6e-3, 3e-3, 1e-3),
                                   (1e-3, 3e-3, 6e-3, 2e-3, 1e-3, 2e-3, 3e-3, 1e-3)])
def test_sequence_kick_is_the_largest_strobe(kicks):
    assert figures_of(sequence_record(kicks=kicks))["kick_mv"] == pytest.approx(6.0, abs=0.01)


def zeroing_record():
    # the strobes before the tone trim the detector, so det - rep swings
    # around the trip point and settles 10 mV under it before the tone
    record = sequence_record()
    time, difference = record["time"], record["det"] - record["rep"]
    for (start, stop), level in zip(((75e-9, 125e-9), (125e-9, 175e-9), (175e-9, 225e-9),
                                     (225e-9, 275e-9)), (6e-3, -4e-3, 2e-3, -1e-3)):
        window = (time >= start) & (time < stop)
        difference[window] += level + 10e-3
    record["det"] = record["rep"] + difference
    return record


def test_zeroed_sequence_refers_the_rise_to_the_level_before_the_tone():
    record = zeroing_record()
    args = [record[key] for key in ("time", "tone", "strobe", "det", "rep", "pass", "vdd")]
    zeroed = measure.sequence_figures(*args, zeroed=True)
    assert zeroed["before_tone_mv"] == pytest.approx(-10.0, abs=0.01)
    assert zeroed["rise_mv"] == pytest.approx(30.0, abs=0.05)
    assert zeroed["settle_ns"] == pytest.approx(20 * math.log(20), abs=1.0)
    # the default sequence refers it to the mean of the strobes before the tone
    assert measure.sequence_figures(*args)["rise_mv"] == pytest.approx(19.25, abs=0.05)


def test_sequence_flag_clear_and_no_tone():
    figures = figures_of(sequence_record(passed=False, tone=False))
    assert figures["pass_flag"] == 0
    assert "rise_mv" not in figures
    assert figures["strobes"] == 8


def test_sequence_without_strobes_fails():
    record = sequence_record()
    record["strobe"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError):
        figures_of(record)


def test_testmode_file_round_trip(tmp_path, capsys):
    record = sequence_record()
    write_table(tmp_path / "testmode.txt", record)
    assert measure.main(["testmode", "--dir", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["rise_mv"]) == pytest.approx(30.0, abs=0.05)
    assert out["pass_flag"] == "1"


def test_testmode_without_a_tone_fails(tmp_path):
    write_table(tmp_path / "testmode.txt", sequence_record(tone=False))
    assert measure.main(["testmode", "--dir", str(tmp_path)]) == 2


# -----------------------------------------------------------------------------
# Comparator trip point
# -----------------------------------------------------------------------------

def trip_record(levels, trip=0.4e-3, flip=None):
    """One strobe for each input level, q set where the input is above the trip."""
    time = uneven_time(50e-9 * (len(levels) + 1), step=20e-12)
    strobe, q = np.zeros_like(time), np.zeros_like(time)
    difference = np.zeros_like(time)
    for index, level in enumerate(levels):
        edge = 50e-9 * (index + 0.5)
        span = (time >= edge - 25e-9) & (time < edge + 25e-9)
        difference[span] = level
        strobe[(time >= edge) & (time < edge + 12e-9)] = 1.2
        decided = level > trip if index != flip else level <= trip
        q[(time >= edge + 2e-9) & (time < edge + 50e-9)] = 1.2 if decided else 0.0
        # the strobe kicks the input 0.2 mV once it has been read
        difference[(time >= edge + 0.1e-9) & (time < edge + 5e-9)] += 0.2e-3
    rep = np.full_like(time, 0.9)
    return time, strobe, rep + difference, rep, q, np.full_like(time, 1.2)


@pytest.mark.parametrize("levels", [np.arange(6, -7, -1) * 1e-3, np.arange(-6, 7, 1) * 1e-3])
def test_trip_point_in_both_step_orders(levels):
    figures = measure.trip_figures(*trip_record(levels), read_after=20e-9)
    assert figures["trip_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["step_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["kick_mv"] == pytest.approx(0.2, abs=1e-6)


def test_trip_point_sign():
    levels = np.arange(6, -7, -1) * 1e-3
    assert measure.trip_figures(*trip_record(levels, trip=-2.4e-3), read_after=20e-9)["trip_mv"] == \
        pytest.approx(-2.5, abs=1e-6)


def test_trip_point_refuses_a_stray_decision():
    levels = np.arange(6, -7, -1) * 1e-3
    with pytest.raises(MeasureError):
        measure.trip_figures(*trip_record(levels, flip=2), read_after=20e-9)


def test_trip_point_needs_both_decisions():
    levels = np.arange(6, 0, -1) * 1e-3
    with pytest.raises(MeasureError):
        measure.trip_figures(*trip_record(levels), read_after=20e-9)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["garbled.txt", "short_row.txt", "no_such_file.txt"])
def test_bad_tables_fail(case):
    with pytest.raises(MeasureError):
        read_table(CASES / case, ["out"])


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "missing_column.txt", ["y12i"])


def test_command_line_failures(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["chain", "--dir", str(tmp_path), "--tone-dbm", "-30"]) == 2
    assert measure.main(["chain", "--dir", str(tmp_path)]) == 2
    assert measure.main(["testquiet"]) == 2
    assert measure.main(["nobench", "--dir", str(tmp_path)]) == 2
