# =============================================================================
# test_model.py         block figures and composition of the model
# =============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gadtest import model
from gadtest.measure import source_amplitude, tone_phasors
from gadtest.table import MeasureError

ROOT = Path(__file__).resolve().parents[1]


# -----------------------------------------------------------------------------
# Third-order coefficient
# -----------------------------------------------------------------------------

def two_tone_phasors(a1, a3, amplitude, delay=0.0):
    time = np.arange(0, 25.001e-9, 1e-12)
    shifted = time - delay
    x = amplitude * (np.sin(2 * np.pi * model.TONE_HZ * shifted)
                     + np.sin(2 * np.pi * model.SECOND_HZ * shifted))
    y = a1 * x + a3 * x ** 3
    return tone_phasors(time, y, [model.TONE_HZ, model.SECOND_HZ, model.LOWER_IM3_HZ])


@pytest.mark.parametrize("a3", [-40.0, 25.0])
@pytest.mark.parametrize("delay", [0.0, 0.13e-9])
def test_third_order_known_cubic(a3, delay):
    amplitude = 0.01
    phasors = two_tone_phasors(9.0, a3, amplitude, delay)
    found = model.third_order(phasors[model.TONE_HZ], phasors[model.SECOND_HZ],
                              phasors[model.LOWER_IM3_HZ], amplitude, 9.0)
    assert found == pytest.approx(a3, rel=0.01)


def test_third_order_scales_with_a1():
    phasors = two_tone_phasors(9.0, -40.0, 0.01)
    found = model.third_order(phasors[model.TONE_HZ], phasors[model.SECOND_HZ],
                              phasors[model.LOWER_IM3_HZ], 0.01, 4.5)
    assert found == pytest.approx(-20.0, rel=0.01)


def test_third_order_needs_fundamentals():
    with pytest.raises(MeasureError):
        model.third_order(0j, 1 + 0j, 1e-4 + 0j, 0.01, 9.0)
    with pytest.raises(MeasureError):
        model.third_order(1 + 0j, 1 + 0j, 1e-4 + 0j, 0.0, 9.0)


# -----------------------------------------------------------------------------
# Detector law, time constant and drive
# -----------------------------------------------------------------------------

def test_detector_law_known_points():
    scale, power = model.detector_law(0.08, 0.8 * 0.08 ** 1.7, 0.16, 0.8 * 0.16 ** 1.7)
    assert power == pytest.approx(1.7, rel=1e-9)
    assert scale == pytest.approx(0.8, rel=1e-9)


def test_detector_law_rejects_swapped_or_flat_points():
    with pytest.raises(MeasureError):
        model.detector_law(0.16, 0.035, 0.08, 0.010)
    with pytest.raises(MeasureError):
        model.detector_law(0.08, 0.035, 0.16, 0.010)
    with pytest.raises(MeasureError):
        model.detector_law(0.08, 0.0, 0.16, 0.035)


def test_time_constant_of_exponential():
    time = np.arange(0, 300e-9, 0.1e-9)
    start = 20e-9
    difference = -0.01 + np.where(time > start, 0.02 * (1 - np.exp(-(time - start) / 15e-9)), 0.0)
    assert model.time_constant(time, difference, start, -0.01, 0.01) == pytest.approx(15e-9, rel=0.01)
    with pytest.raises(MeasureError):
        model.time_constant(time, difference, start, 0.01, -0.01)


@pytest.mark.parametrize("reactive", [5e-9, -0.4e-12])
def test_parallel_equivalent_round_trip(reactive):
    omega = 2 * np.pi * model.TONE_HZ
    admittance = 1 / 150.0 + (1 / (1j * omega * reactive) if reactive > 0 else 1j * omega * -reactive)
    resistance, found = model.parallel_equivalent(1 / admittance, model.TONE_HZ)
    assert resistance == pytest.approx(150.0, rel=1e-9)
    assert found == pytest.approx(reactive, rel=1e-9)


def test_parallel_equivalent_rejects_active_port():
    with pytest.raises(MeasureError):
        model.parallel_equivalent(complex(-50, 10), model.TONE_HZ)


# -----------------------------------------------------------------------------
# Figures from run output
# -----------------------------------------------------------------------------

def test_figures_of_reads_named_numbers():
    text = "Doing analysis\ncore_a1 = 9.25\nv(out) = 1.17\nzout_re = 1.07e+02\n"
    assert model.figures_of(text) == {"core_a1": 9.25, "zout_re": 107.0}


def test_need_fails_on_missing_or_garbled():
    with pytest.raises(MeasureError):
        model.need(model.figures_of("core_a1 = 9.25\n"), ["core_a1", "core_nf_db"], "core run")
    with pytest.raises(MeasureError):
        model.need(model.figures_of("core_nf_db = nan\n"), ["core_nf_db"], "core run")


def test_main_fails_without_netlist(tmp_path):
    assert model.main(["--dir", str(tmp_path), "--header", str(tmp_path / "header.spice"),
                       "--netlist", str(tmp_path / "cells.spice")]) == 1


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_error_fails(tmp_path):
    garbled = "* garbled\nr1 a 0 1k\nv1 a 0 dc 1\nx1 a b nosuch_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        model.ngspice(tmp_path, "garbled", garbled)


# -----------------------------------------------------------------------------
# Composition in the real-number model
# -----------------------------------------------------------------------------

KNOWN = {"core_a1": 8.0, "core_a3": -50.0, "core_nf_db": 2.5,
         "buffer_a1": 0.6, "buffer_a3": -0.4,
         "detector_scale": 0.8, "detector_power": 1.7, "detector_tau_ns": 15.0}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    return model.build_model(tmp_path_factory.mktemp("model"), ROOT)


def cascade(amplitude):
    node = KNOWN["core_a1"] * amplitude + 0.75 * KNOWN["core_a3"] * amplitude ** 3
    return KNOWN["buffer_a1"] * node + 0.75 * KNOWN["buffer_a3"] * node ** 3


def test_model_gain_is_the_cascade(image, tmp_path):
    for level in (-30.0, -15.0):
        amplitude = source_amplitude(level) / 2
        figures = model.model_run(tmp_path, image, KNOWN, "gain", level)
        expected = 20 * math.log10(cascade(amplitude) / amplitude)
        assert figures["gain_db"] == pytest.approx(expected, abs=0.005)
    assert expected < 20 * math.log10(KNOWN["core_a1"] * KNOWN["buffer_a1"]) - 0.3


def test_model_intercept_of_the_cascade(image, tmp_path):
    first = KNOWN["core_a1"] * KNOWN["buffer_a1"]
    third = (KNOWN["buffer_a1"] * KNOWN["core_a3"]
             + KNOWN["buffer_a3"] * KNOWN["core_a1"] ** 3)
    expected = 10 * math.log10(4 / 3 * abs(first / third) / (2 * 50) / 1e-3)
    figures = model.model_run(tmp_path, image, KNOWN, "twotone", -30.0)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.05)


def test_model_noise_figure(image, tmp_path):
    figures = model.model_run(tmp_path, image, KNOWN, "noise", -30.0, ["+noise_samples=100000"])
    assert figures["nf_db"] == pytest.approx(KNOWN["core_nf_db"], abs=0.08)


def test_model_trip_follows_the_detector_law(image, tmp_path):
    node = KNOWN["core_a1"] * source_amplitude(-25.0) / 2
    rise = KNOWN["detector_scale"] * node ** KNOWN["detector_power"]
    assert rise > 0.010
    figures = model.model_run(tmp_path, image, KNOWN, "trip", -25.0)
    assert figures["rise_mv"] == pytest.approx(rise * 1e3, rel=0.02)
    assert figures["decision"] == 1

    weak = dict(KNOWN, core_a1=KNOWN["core_a1"] / 3)
    figures = model.model_run(tmp_path, image, weak, "trip", -25.0)
    assert figures["decision"] == 0


def test_model_fails_without_a_coefficient(image, tmp_path):
    partial = {name: value for name, value in KNOWN.items() if name != "buffer_a3"}
    with pytest.raises(MeasureError):
        model.model_run(tmp_path, image, partial, "gain", -30.0)


def test_model_runs_from_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = Path("corner")
    folder.mkdir()
    image = model.build_model(folder, ROOT)
    assert "gain_db" in model.model_run(folder, image, KNOWN, "gain", -30.0)


# -----------------------------------------------------------------------------
# Decks of the block runs
# -----------------------------------------------------------------------------

def test_block_decks_are_written_with_the_corner_supply():
    includes = ".include header.spice\n"
    decks = [model.core_deck(includes, 0.01),
             model.buffer_deck(includes, 0.6, 50 + 10j, 0.1),
             model.detector_deck(includes, 1.1, 50 + 10j, 0.05, 0.1),
             model.frontend_deck(includes, 0.01)]
    for text in decks:
        assert "{vdd}" in text
        assert "{{" not in text
    assert "vpower  en      0       {vdd}" in decks[-1]
