# =============================================================================
# coil.py               L and Q of the spiral pi model
# =============================================================================

import argparse
import math
import sys

import numpy as np

from gadtest.table import MeasureError, read_table

# "Effects of Dummy patterns and Substrate on Spiral Inductors for Sub-micron
# RF ICs", Table I, row "20 um distance dummy"
SPIRAL = {
    "ls":   6.05e-9,
    "rs":   6.6,
    "cs":   15e-15,
    "cox1": 101e-15,
    "cox2": 114e-15,
    "rb1":  1520.0,
    "rb2":  1310.0,
    "cb":   25e-15,
}


def scaled(k):
    """Every impedance of the spiral times k, which keeps Q(f)."""
    return {
        "ls": SPIRAL["ls"] * k, "rs": SPIRAL["rs"] * k, "cs": SPIRAL["cs"] / k,
        "cox1": SPIRAL["cox1"] / k, "cox2": SPIRAL["cox2"] / k,
        "rb1": SPIRAL["rb1"] * k, "rb2": SPIRAL["rb2"] * k, "cb": SPIRAL["cb"] / k,
    }


# -----------------------------------------------------------------------------
# Extraction from Y parameters
# -----------------------------------------------------------------------------

def inductance(frequency, y12):
    """L = Im(-1/Y12) / w."""
    return np.imag(-1.0 / y12) / (2 * np.pi * frequency)


def quality(y11):
    """Q = -Im(Y11) / Re(Y11)."""
    return -np.imag(y11) / np.real(y11)


# -----------------------------------------------------------------------------
# Closed forms of the pi model
# -----------------------------------------------------------------------------

def y_parameters(frequency, k=1.0):
    """Y11, Y12, Y22 of the pi model, substrate at ground."""
    part = scaled(k)
    s = 2j * np.pi * frequency
    series = 1.0 / (part["rs"] + s * part["ls"]) + s * part["cs"]

    def shunt(cox, rb):
        return 1.0 / (1.0 / (s * cox) + 1.0 / (1.0 / rb + s * part["cb"]))

    y11 = series + shunt(part["cox1"], part["rb1"])
    y22 = series + shunt(part["cox2"], part["rb2"])
    return y11, -series, y22


def closed_form_q(frequency, k=1.0, port=1):
    """Equations (1) to (3) of the cited paper, the other port grounded."""
    part = scaled(k)
    cox = part["cox1"] if port == 1 else part["cox2"]
    rb = part["rb1"] if port == 1 else part["rb2"]
    cb, ls, rs, cs = part["cb"], part["ls"], part["rs"], part["cs"]
    w = 2 * np.pi * frequency

    rp = 1.0 / (w ** 2 * cox ** 2 * rb) + rb * (cox + cb) ** 2 / cox ** 2
    cp = cox * (1 + w ** 2 * (cox + cb) * cb * rb ** 2) / (1 + w ** 2 * (cox + cb) ** 2 * rb ** 2)
    storage = w * ls / rs
    substrate = rp / (rp + (storage ** 2 + 1) * rs)
    self_resonance = 1 - rs ** 2 * (cs + cp) / ls - w ** 2 * ls * (cs + cp)
    return storage * substrate * self_resonance


# -----------------------------------------------------------------------------
# Command line: L and Q from an ngspice Y-parameter table
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gadtest.coil")
    parser.add_argument("table", help="wrdata file with y11r y11i y12r y12i")
    parser.add_argument("--at", type=float, default=2.44e9, help="frequency to report")
    args = parser.parse_args(argv)

    try:
        frequency, table = read_table(args.table, ["y11r", "y11i", "y12r", "y12i"])
        if not frequency[0] <= args.at <= frequency[-1]:
            raise MeasureError(f"{args.at:g} Hz lies outside the sweep")
        y11 = table["y11r"] + 1j * table["y11i"]
        y12 = table["y12r"] + 1j * table["y12i"]
        l_nh = np.interp(args.at, frequency, inductance(frequency, y12)) * 1e9
        q = np.interp(args.at, frequency, quality(y11))
    except MeasureError as error:
        print(f"coil: {error}", file=sys.stderr)
        return 2

    print(f"l_nh = {l_nh:.6g}")
    print(f"q = {q:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
