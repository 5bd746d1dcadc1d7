# =============================================================================
# test_coil.py          coil L and Q extraction against the closed form
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gadtest import coil

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQUENCIES = np.linspace(0.5e9, 6e9, 23)


# -----------------------------------------------------------------------------
# Closed form
# -----------------------------------------------------------------------------

def test_extracted_q_matches_equation_1_at_each_port():
    y11, y12, y22 = coil.y_parameters(FREQUENCIES)
    assert np.allclose(coil.quality(y11), coil.closed_form_q(FREQUENCIES, port=1), rtol=1e-9)
    assert np.allclose(coil.quality(y22), coil.closed_form_q(FREQUENCIES, port=2), rtol=1e-9)


def test_ports_differ():
    # Cox2 and Rb2 differ from port 1, so a swapped port shows
    q1 = coil.closed_form_q(2.44e9, port=1)
    q2 = coil.closed_form_q(2.44e9, port=2)
    assert abs(q1 - q2) > 0.01


def test_load_coil_q_at_2g44():
    assert coil.closed_form_q(2.44e9) == pytest.approx(8.809, abs=0.002)


def test_scaling_keeps_q_and_scales_l():
    for k in (0.08, 1.0, 1.16, 3.0):
        y11, y12, _ = coil.y_parameters(FREQUENCIES, k)
        assert np.allclose(coil.quality(y11), coil.closed_form_q(FREQUENCIES), rtol=1e-9)
        low = coil.inductance(np.array([1e6]), coil.y_parameters(np.array([1e6]), k)[1])[0]
        assert low == pytest.approx(6.05e-9 * k, rel=1e-3)


def test_inductance_sign_and_scale():
    y12 = -1.0 / (2j * np.pi * 1e9 * 5e-9)
    assert coil.inductance(1e9, y12) == pytest.approx(5e-9, rel=1e-12)
    assert coil.quality(np.array([1.0 - 10.0j]))[0] == pytest.approx(10.0)


# -----------------------------------------------------------------------------
# ngspice model against the closed form
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ngspice_tables(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    work = tmp_path_factory.mktemp("coil")
    (work / "spice").symlink_to(ROOT / "spice")
    result = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / "coil_y.sp")],
                            cwd=work, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return work / "build" / "coil"


def top_level_henry(name):
    """A coil value as the top level sets it, such as lg_henry = 5.4n."""
    text = (ROOT / "spice" / "gadtest_lna.spice").read_text()
    match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.]+)n\s*$", text, re.M)
    assert match, f"{name} is not set in the top level"
    return float(match.group(1)) * 1e-9


@pytest.mark.parametrize("name, parameter", [("load", None), ("gate", "lg_henry"),
                                             ("source", "ls_henry")])
def test_spice_model_q_and_l(ngspice_tables, name, parameter, capsys):
    henry = 6.05e-9 if parameter is None else top_level_henry(parameter)
    assert coil.main([str(ngspice_tables / f"{name}.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["q"]) == pytest.approx(coil.closed_form_q(2.44e9), rel=1e-4)

    frequency, table = coil.read_table(ngspice_tables / f"{name}.txt", ["y12r", "y12i"])
    y12 = table["y12r"] + 1j * table["y12i"]
    expected = coil.inductance(frequency, coil.y_parameters(frequency, henry / 6.05e-9)[1])
    assert np.allclose(coil.inductance(frequency, y12), expected, rtol=1e-5)
    assert expected[0] == pytest.approx(henry, rel=2e-3)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["missing_column.txt", "garbled.txt", "no_such_file.txt"])
def test_bad_table_fails(case):
    assert coil.main([str(CASES / case)]) == 2
