# =============================================================================
# test_schblocks.py     typed comparator fragments match the schematic
# =============================================================================

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_schblocks():
    spec = importlib.util.spec_from_file_location("schblocks", ROOT / "xschem" / "schblocks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_typed_instance_stands_in_the_comparator():
    schblocks = load_schblocks()
    schematic = (ROOT / "xschem" / "comparator.sch").read_text()
    for name in schblocks.FRAGMENTS:
        for instance in schblocks.fragment(name):
            assert instance in schematic, f"{name}: {instance.splitlines()[0]}"


def test_nmos_and_pmos_pins_are_labelled_top_down():
    schblocks = load_schblocks()
    nmos = schblocks.mos("n", "M1", 0, 0, "d", "g", "s", "b", "1u", "0.13u", 1, first_label=1)
    pmos = schblocks.mos("p", "M2", 0, 0, "d", "g", "s", "b", "1u", "0.13u", 1, first_label=5)
    assert "{name=l1 sig_type=std_logic lab=d}" in nmos.splitlines()[7]
    assert "{name=l5 sig_type=std_logic lab=s}" in pmos.splitlines()[7]
    assert "20 30 0 0 {name=l7 sig_type=std_logic lab=d}" in pmos
