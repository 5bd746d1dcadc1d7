# =============================================================================
# model.py              block runs, real-number model and its agreement
# =============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gadtest.measure import first_rise, source_amplitude, tone_phasors, tone_window
from gadtest.table import MeasureError, read_table

TONE_HZ      = 2.44e9
SECOND_HZ    = 2.48e9
LOWER_IM3_HZ = 2 * TONE_HZ - SECOND_HZ
MODEL_DBM    = -30.0        # tone of the gain comparison, and of each two-tone run
TEST_DBM     = -25.0        # the tester's tone
LOW_SHARE    = 0.5          # the detector's second amplitude, near its 10 mV rise
SEGMENT      = 150e-9       # 366 whole periods of 2.44 GHz, some 10 time constants
QUIET_END    = 20e-9
READ_SPAN    = 30e-9
TONE_PERIODS = 25 / TONE_HZ   # record of the one-tone run
MODEL_FILES  = ["tone_source.sv", "lna_model.sv", "buffer_model.sv", "detector_model.sv",
                "comparator_model.sv", "frontend_model.sv", "model_bench.sv"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


# -----------------------------------------------------------------------------
# Figures of the block runs
# -----------------------------------------------------------------------------

def third_order(first, second, lower, amplitude, a1):
    """a3 of y = a1 x + a3 x^3 from the output phasors of two equal tones.

    The lower IM3 product of a cubic is 3/4 a3 A^3, in phase with twice the
    first tone less the second where a3 and a1 share a sign, and opposite to
    it where they differ. Each fundamental is a1 A + 9/4 a3 A^3. Only the
    ratio of the product to the fundamental is used, so a transient's small
    error in gain does not reach a3."""
    if amplitude <= 0 or a1 <= 0:
        raise MeasureError("tone amplitude and a1 must be positive")
    if abs(first) == 0 or abs(second) == 0:
        raise MeasureError("no output at the fundamentals")
    reference = 2 * np.angle(first) - np.angle(second)
    sign = 1.0 if math.cos(np.angle(lower) - reference) >= 0 else -1.0
    ratio = abs(lower) / abs(first)
    denominator = amplitude ** 2 * (0.75 - 2.25 * ratio * sign)
    if denominator <= 0:
        raise MeasureError(f"IM3 product {ratio:.3g} of the fundamental is too strong for a cubic")
    return sign * ratio * a1 / denominator


def detector_law(low_amplitude, low_rise, high_amplitude, high_rise):
    """scale and power of rise = scale * A^power through two points."""
    if not 0 < low_amplitude < high_amplitude:
        raise MeasureError("amplitudes must be positive and in rising order")
    if not 0 < low_rise < high_rise:
        raise MeasureError(f"rises of {low_rise * 1e3:.3g} and {high_rise * 1e3:.3g} mV "
                           "do not grow with the amplitude")
    power = math.log(high_rise / low_rise) / math.log(high_amplitude / low_amplitude)
    return high_rise / high_amplitude ** power, power


def time_constant(time, difference, start, quiet, final):
    """Time after start at which the difference first covers 1 - 1/e of its step."""
    if final <= quiet:
        raise MeasureError("the detector did not rise")
    after = time >= start
    level = quiet + (1.0 - math.exp(-1.0)) * (final - quiet)
    return first_rise(time[after], difference[after], level) - start


def parallel_equivalent(impedance, frequency):
    """Shunt resistance and reactive part (henry if positive, else farad as negative)."""
    admittance = 1.0 / impedance
    if admittance.real <= 0:
        raise MeasureError(f"output impedance {impedance:.4g} ohm has no positive real part")
    omega = 2 * math.pi * frequency
    if admittance.imag >= 0:
        return 1.0 / admittance.real, -admittance.imag / omega
    return 1.0 / admittance.real, -1.0 / (omega * admittance.imag)


def figures_of(text):
    """name = number lines of a run's output."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{where}: no {', '.join(missing)} in its output")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise MeasureError(f"{where}: {', '.join(bad)} not finite")
    return [figures[name] for name in names]


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

SUPPLY = """\
vsup    supply  0       {vdd}
llead   supply  lead    1n
rlead   lead    vdd     0.5
"""

COILS = """\
xlg     rfin    gate    0       coil    k={lg_henry/6.05n}
xls     src     0       0       coil    k={ls_henry/6.05n}
xld     vdd     out     0       coil    k=1
"""

LOAD = "xcload  rfout   0       cap_cmim w=11.5u l=11.5u\n"


def deck(title, includes, body, control):
    lines = [f"* gadtest-lna model: {title}"]
    lines += [f".include {path}" for path in includes]
    lines += ["", body, ".option method=gear reltol=1e-4", "", ".control",
              "set num_threads=1", control, ".endc", "", ".end", ""]
    return "\n".join(lines)


def record_lines(name, nodes, step, stop, start):
    """Transient that writes the named node voltages to NAME.txt."""
    probes = " ".join(f"v({node})" for node in nodes.values())
    lets = "\n".join(f"let {vector} = v({node})" for vector, node in nodes.items())
    return f"""save {probes}
tran {step} {stop} {start}
linearize {probes}
{lets}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {" ".join(nodes)}
"""


def core_deck(includes, tone_amp):
    """Core with its coils and bias, loaded by the buffer, the detector and the
    comparator as in normal operation: output impedance, noise and two tones."""
    body = SUPPLY + COILS + f"""
xlna    gate    src     out     vbias   vdd     0       lna
xbias   vbias   vbuf    vdet    vdd     vdd     0       bias
xbuf    out     rfout   vbuf    vdd     0       buffer
{LOAD}xdet    out     det     rep     ref     vdet    0
+       0       0       0       0       0       0       0       vdd     0       detector
xcmp    det     rep     0       q       vdd     0       comparator
rmeter  ref     meter   100
cmeter  meter   0       50p

vtone1  source  0       dc 0 ac 1 sin(0 {2 * tone_amp:.9g} {TONE_HZ:.9g})
vtone2  second  source  dc 0 sin(0 {2 * tone_amp:.9g} {SECOND_HZ:.9g})
rsrc    second  rfin    50 noisy=0
iprobe  0       out     dc 0 ac 0
"""
    control = f"""
* Noise runs first, so its spectrum is the plot noise1. The source resistor
* is noiseless, so its 290 K noise is added here.
noise v(rfout) vtone1 lin 1 {TONE_HZ:.9g} {TONE_HZ:.9g}
setplot noise1
let source_noise = 4 * 1.380649e-23 * 290 * 50
let nf = 10 * log10(1 + inoise_spectrum^2 / source_noise)
echo "core_nf_db = $&nf"

op
let out_dc = v(out)
echo "out_dc = $&out_dc"

* node gain over the available source voltage, Vs/2 = 0.5
ac lin 1 {TONE_HZ:.9g} {TONE_HZ:.9g}
let core_a1 = mag(v(out) / 0.5)
echo "core_a1 = $&core_a1"

* output impedance, from the probe alone
alter @vtone1[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 {TONE_HZ:.9g} {TONE_HZ:.9g}
let zout = v(out)
let zout_re = real(zout)
let zout_im = imag(zout)
echo "zout_re = $&zout_re"
echo "zout_im = $&zout_im"

* Only the product's ratio to the fundamental is read, which a 10 ps
* step holds within 0.1 dB, so the run takes a quarter of a 2 ps one.
""" + record_lines("core", {"node": "out", "out": "rfout"}, "10p", "35.1n", "10n")
    return deck("core, two tones", includes, body, control)


def drive_lines(node, dc, impedance, amplitudes, frequencies, delays=None):
    """Norton drive of a node from the core's output impedance, the first
    source carrying the AC excitation."""
    resistance, reactive = parallel_equivalent(impedance, TONE_HZ)
    lines = [f"vdrive  rest    0       {dc:.9g}",
             f"rdrive  {node:7} rest    {resistance:.9g}"]
    if reactive > 0:
        lines.append(f"ldrive  {node:7} rest    {reactive:.9g}")
    else:
        lines.append(f"cdrive  {node:7} rest    {-reactive:.9g}")
    delays = delays or [0.0] * len(frequencies)
    for index, (step, frequency, delay) in enumerate(zip(amplitudes, frequencies, delays)):
        current = step / abs(impedance)
        excitation = "ac 1 " if index == 0 else ""
        lines.append(f"idrive{index} rest    {node:7} dc 0 {excitation}"
                     f"sin(0 {current:.9g} {frequency:.9g} {delay:.9g})")
    return "\n".join(lines) + "\n"


def buffer_deck(includes, dc, impedance, node_amp):
    body = SUPPLY + f"""
xbias   vbias   vbuf    vdet    vdd     vdd     0       bias
xbuf    gate    rfout   vbuf    vdd     0       buffer
{LOAD}""" + drive_lines("gate", dc, impedance, [node_amp, node_amp],
                                                 [TONE_HZ, SECOND_HZ])
    control = f"""
* gain referred to the buffer's own gate
ac lin 1 {TONE_HZ:.9g} {TONE_HZ:.9g}
let buffer_a1 = mag(v(rfout) / v(gate))
echo "buffer_a1 = $&buffer_a1"

""" + record_lines("buffer", {"gate": "gate", "out": "rfout"}, "10p", "35.1n", "10n")
    return deck("buffer, two tones", includes, body, control)


def detector_deck(includes, dc, impedance, low_amp, high_amp):
    """Detector in test mode, loaded by the comparator and the tester's channel:
    quiet, then the low amplitude, then the high one, a segment each."""
    start = QUIET_END
    body = SUPPLY + """
xbias   vbias   vbuf    vdet    vdd     vdd     0       bias
* trim code at the balance that the default sequence holds (0110100)
xdet    node    det     rep     ref     vdet    vdd
+       0       0       vdd     0       vdd     vdd     0       vdd     0       detector
xcmp    det     rep     0       q       vdd     0       comparator
rchan   ref     channel 100
cchan   channel 0       50p
""" + drive_lines("node", dc, impedance, [low_amp, high_amp - low_amp], [TONE_HZ, TONE_HZ],
                  [start, start + SEGMENT])
    control = f"""
save v(det) v(rep)
tran 20p {start + 2 * SEGMENT:.9g}
let difference = v(det) - v(rep)
set wr_singlescale
set wr_vecnames
wrdata detector.txt difference
"""
    return deck("detector, two amplitudes", includes, body, control)


def frontend_deck(includes, tone_amp):
    body = SUPPLY + f"""
vclk    clk_src 0       0
rclk    clk_src clk     50
vrst    rst_n   0       0
vtest   test_en 0       0
vauto   autozero 0      0
vpower  en      0       {{vdd}}
rmeter  ref     meter   100
cmeter  meter   0       50p

vtone   source  0       dc 0 sin(0 {2 * tone_amp:.9g} {TONE_HZ:.9g})
rsrc    source  rfin    50

xfe     rfin rfout clk rst_n test_en autozero en ref tone_req pass done vdd 0 gadtest_lna
{LOAD}"""
    control = """
* Read from 8 ns on, the gain lies within 0.002 dB of that read from 15 to
* 45 ns. A 2 ps step holds it within 0.01 dB of the AC gain, where 10 ps
* loses 0.1 dB.
""" + record_lines("frontend", {"out": "rfout"}, "2p", "18.3n", "8n")
    return deck("whole front end, one tone", includes, body, control)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice {name}.sp exited {result.returncode} ({name}.log)")
    for line in log.splitlines():
        if re.match(r"^\s*(Error|error)\b", line) or "simulation(s) aborted" in line:
            raise MeasureError(f"ngspice {name}.sp: {line.strip()}")
    return figures_of(log)


def model_run(folder, image, coefficients, mode, level_dbm, extra=()):
    arguments = [f"+{name}={value:.9g}" for name, value in coefficients.items()]
    arguments += [f"+mode={mode}", f"+level_dbm={level_dbm:.9g}", *extra]
    result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise MeasureError(f"model run {mode} failed: {result.stdout.strip()} {result.stderr.strip()}")
    return figures_of(result.stdout)


def build_model(folder, root):
    image = (Path(folder) / "model.vvp").resolve()
    sources = [str(root / "model" / name) for name in MODEL_FILES]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(root / "model"),
                             "-s", "model_bench", "-o", str(image), *sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise MeasureError(f"the model did not build: {result.stderr.strip()}")
    return image


def sequencer_copy(folder, root):
    """The top level's d_cosim instance, with the project's root filled in."""
    text = (root / "spice" / "sequencer.spice").read_text().replace("$ROOT", str(root))
    path = folder / "sequencer.spice"
    path.write_text(text)
    return path


def block_coefficients(folder, root, header, netlist):
    """Every parameter of the model from the block runs at this corner."""
    includes = [header, netlist, root / "spice" / "coil.spice", root / "spice" / "gadtest_lna.spice"]
    tone_amp = source_amplitude(MODEL_DBM) / 2.0

    core = ngspice(folder, "core", core_deck(includes, tone_amp))
    out_dc, zout_re, zout_im, core_nf, core_a1 = need(
        core, ["out_dc", "zout_re", "zout_im", "core_nf_db", "core_a1"], "core run")
    impedance = complex(zout_re, zout_im)
    time, table = read_table(folder / "core.txt", ["node", "out"])
    node = tone_phasors(time, table["node"], [TONE_HZ, SECOND_HZ, LOWER_IM3_HZ])
    core_a3 = third_order(node[TONE_HZ], node[SECOND_HZ], node[LOWER_IM3_HZ], tone_amp, core_a1)

    node_amp = core_a1 * tone_amp
    buffer = ngspice(folder, "buffer", buffer_deck(includes, out_dc, impedance, node_amp))
    buffer_a1, = need(buffer, ["buffer_a1"], "buffer run")
    time, table = read_table(folder / "buffer.txt", ["gate", "out"])
    gate = abs(tone_phasors(time, table["gate"], [TONE_HZ])[TONE_HZ])
    out = tone_phasors(time, table["out"], [TONE_HZ, SECOND_HZ, LOWER_IM3_HZ])
    buffer_a3 = third_order(out[TONE_HZ], out[SECOND_HZ], out[LOWER_IM3_HZ], gate, buffer_a1)

    high_amp = core_a1 * source_amplitude(TEST_DBM) / 2.0
    low_amp = LOW_SHARE * high_amp
    ngspice(folder, "detector", detector_deck(includes, out_dc, impedance, low_amp, high_amp))
    time, table = read_table(folder / "detector.txt", ["difference"])
    difference = table["difference"]

    def level(end):
        window = (time >= end - READ_SPAN) & (time <= end)
        if np.count_nonzero(window) < 2:
            raise MeasureError("detector record too short")
        return float(np.mean(difference[window]))

    quiet = level(QUIET_END)
    low_rise = level(QUIET_END + SEGMENT) - quiet
    high_rise = level(QUIET_END + 2 * SEGMENT) - quiet
    scale, power = detector_law(low_amp, low_rise, high_amp, high_rise)
    tau = time_constant(time, difference, QUIET_END, quiet, quiet + low_rise)

    return {
        "core_a1": core_a1, "core_a3": core_a3, "core_nf_db": core_nf,
        "buffer_a1": buffer_a1, "buffer_a3": buffer_a3,
        "detector_scale": scale, "detector_power": power, "detector_tau_ns": tau * 1e9,
    }, {
        "out_dc_v": out_dc, "zout_re_ohm": impedance.real, "zout_im_ohm": impedance.imag,
        "detector_low_mv": low_amp * 1e3, "detector_low_rise_mv": low_rise * 1e3,
        "detector_high_mv": high_amp * 1e3, "detector_high_rise_mv": high_rise * 1e3,
    }


def frontend_gain(folder, root, header, netlist):
    includes = [header, netlist, root / "spice" / "coil.spice", root / "spice" / "gadtest_lna.spice",
                sequencer_copy(folder, root)]
    tone_amp = source_amplitude(MODEL_DBM) / 2.0
    ngspice(folder, "frontend", frontend_deck(includes, tone_amp))
    time, table = read_table(folder / "frontend.txt", ["out"])
    out = tone_phasors(time, table["out"], [TONE_HZ], base_period=TONE_PERIODS)[TONE_HZ]
    start, stop = tone_window(time, TONE_PERIODS)
    level = float(np.mean(table["out"][(time >= start) & (time <= stop)]))
    return 20 * math.log10(abs(out) / tone_amp), level


def model_figures(folder, root, coefficients):
    image = build_model(folder, root)
    gain = need(model_run(folder, image, coefficients, "gain", MODEL_DBM), ["gain_db"], "model gain")[0]
    iip3 = need(model_run(folder, image, coefficients, "twotone", MODEL_DBM), ["iip3_dbm"],
                "model two tones")[0]
    noise = need(model_run(folder, image, coefficients, "noise", MODEL_DBM), ["nf_db"],
                 "model noise")[0]
    return {"model_gain_db": gain, "model_iip3_dbm": iip3, "model_nf_db": noise}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gadtest.model")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--root", default=os.getcwd())
    args = parser.parse_args(argv)

    try:
        for name in ("dir", "header", "netlist"):
            if not getattr(args, name):
                raise MeasureError(f"no {name}: give --{name} or run under signoff")
        folder = Path(args.dir).resolve()
        root = Path(args.root).resolve()
        header = Path(args.header).resolve()
        netlist = Path(args.netlist).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")

        coefficients, details = block_coefficients(folder, root, header, netlist)
        figures = model_figures(folder, root, coefficients)
        figures["transistor_gain_db"], details["rfout_dc_v"] = frontend_gain(folder, root, header,
                                                                             netlist)
        figures["gain_error_db"] = abs(figures["model_gain_db"] - figures["transistor_gain_db"])
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    (folder / "coefficients.txt").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in coefficients.items()))
    for name, value in {**figures, **coefficients, **details}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
