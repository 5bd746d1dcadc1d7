# =============================================================================
# views.py              extracted netlists without wiring, or with merged fingers
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

from gadtest.table import MeasureError

DRAWN = ("lna", "bias", "buffer")

# the core's two transistors, found by the net on their gate
CORE_DEVICES = {"g1": "XM1 d1 g1 src vss sg13_lv_nmos w=360u l=0.13u ng=90 pre_layout=0",
                "g2": "XM2 out g2 d1 vss sg13_lv_nmos w=288u l=0.13u ng=72 pre_layout=0"}
CORE_FINGERS = {"g1": 90, "g2": 72}

WIRING = re.compile(r"^Cw\d+\s")


def without_wiring(text):
    """The netlist with every wiring capacitor that Magic extracted taken out."""
    lines = text.splitlines()
    kept = [line for line in lines if not WIRING.match(line)]
    if len(kept) == len(lines):
        raise MeasureError("no wiring capacitor in the netlist")
    return "\n".join(kept) + "\n"


def merged_fingers(text):
    """The core's netlist with each transistor's one-finger devices as one device."""
    counts = dict.fromkeys(CORE_DEVICES, 0)
    lines = []
    for line in text.splitlines():
        fields = line.split()
        gate = fields[2] if len(fields) > 5 and fields[0].startswith("X") else None
        if gate in CORE_DEVICES and "sg13_lv_nmos" in fields:
            if counts[gate] == 0:
                lines.append(CORE_DEVICES[gate])
            counts[gate] += 1
            continue
        lines.append(line)
    if counts != CORE_FINGERS:
        raise MeasureError(f"fingers found {counts}, expected {CORE_FINGERS}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gadtest.views")
    parser.add_argument("extracted", help="folder of signoff's extracted netlists")
    parser.add_argument("out", help="folder for the nocap and merged views")
    args = parser.parse_args(argv)

    source, out = Path(args.extracted), Path(args.out)
    try:
        for name in DRAWN:
            path = source / f"{name}.spice"
            if not path.is_file():
                raise MeasureError(f"{path} is missing")
            text = path.read_text()
            for view, netlist in (("nocap", without_wiring(text)),
                                  ("merged", merged_fingers(text) if name == "lna" else text)):
                (out / view).mkdir(parents=True, exist_ok=True)
                (out / view / f"{name}.spice").write_text(netlist)
    except MeasureError as error:
        print(f"views: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
