# =============================================================================
# supplysplit.py        supply current of each block from device currents
# =============================================================================
# ngspice's `show n : ids` gives every MOS's drain current at one time point.
# The netlists of that run say where each device sits, so a block's supply
# current is the sum over its devices whose drain or source lies on the nets
# that feed it.  The amplifier core draws its current through the load coil
# into `out`; every other block draws it at `vdd`.

import re
from pathlib import Path

from gadtest.table import MeasureError

SUPPLY_NETS  = {"lna": {"out"}}
DEFAULT_NETS = {"vdd"}
MOS_MODELS   = {"sg13_lv_nmos", "sg13_lv_pmos"}
MOS_KINDS    = {"psp103va"}

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


# -----------------------------------------------------------------------------
# ngspice's device table
# -----------------------------------------------------------------------------

def read_currents(path):
    """{instance path: drain current} from the output of `show n : ids`."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    currents = {}
    models = None
    kind = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        # each group of columns is headed by its device kind; only MOS count
        if words[0].endswith(":") and "device" in words:
            kind = words[0][:-1].lower()
            models = None
        elif kind not in MOS_KINDS:
            continue
        elif words[0] == "model":
            models = words[1:]
        elif words[0] == "ids":
            if models is None or len(models) != len(words) - 1:
                raise MeasureError(f"{path}:{number}: ids without a matching model line")
            for model, value in zip(models, words[1:]):
                if ":" not in model:
                    raise MeasureError(f"{path}:{number}: cannot read the instance in '{model}'")
                if not NUMBER.match(value):
                    raise MeasureError(f"{path}:{number}: not a number '{value}'")
                currents[model.split(":", 1)[0].lower()] = float(value)
            models = None
    if not currents:
        raise MeasureError(f"{path}: no device currents")
    return currents


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

def read_subcircuits(text):
    """{name: (ports, [(instance, nets, model)])} of a SPICE text."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip() if not raw.startswith("*") else ""
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)

    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = subcircuits.setdefault(words[1], (ports, []))
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            fields = [word for word in words[1:] if "=" not in word]
            if fields:
                current[1].append((words[0], fields[:-1], fields[-1]))
    return subcircuits


def block_currents(currents, subcircuits, top_cell, top_instance):
    """{cell: supply current in A} for every block instance in the top cell."""
    if top_cell not in subcircuits:
        raise MeasureError(f"no subcircuit {top_cell}")

    blocks = {}
    for instance, _, cell in subcircuits[top_cell][1]:
        if cell not in subcircuits:
            continue
        ports, devices = subcircuits[cell]
        mos = [(name, nets) for name, nets, model in devices if model in MOS_MODELS]
        if not mos:
            continue
        feeds = SUPPLY_NETS.get(cell, DEFAULT_NETS)
        total = 0.0
        for name, nets in mos:
            if len(nets) != 4:
                raise MeasureError(f"{cell}.{name}: a MOS with {len(nets)} nets")
            key = f"{top_instance}.{instance}.{name}"
            if key not in currents:
                raise MeasureError(f"no current for {key}")
            drain, _, source, _ = nets
            if drain in feeds or source in feeds:
                total += abs(currents[key])
        blocks[cell] = total
    if not blocks:
        raise MeasureError(f"{top_cell} holds no block with MOS devices")
    return blocks


def supply_split(currents_path, netlist_paths, top_cell="gadtest_lna", top_instance="xfe"):
    """Figures in mA: each block's supply current and their sum."""
    text = ""
    for path in netlist_paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        text += path.read_text() + "\n"
    blocks = block_currents(read_currents(currents_path), read_subcircuits(text),
                            top_cell, top_instance)
    figures = {f"{cell}_ma": amps * 1e3 for cell, amps in sorted(blocks.items())}
    figures["blocks_ma"] = sum(blocks.values()) * 1e3
    return figures
