# =============================================================================
# schblocks.py          types out comparator MOS instances with pin labels
# =============================================================================
# Prints the MOS instances of the comparator's clear pulse, kickback twin
# driver, latch-node buffers and SR latch, each with a lab_pin on every pin,
# as they stand in comparator.sch.  Run: python3 xschem/schblocks.py

import sys

# kind, name, x, y, drain, gate, source, body, w, l, ng
FRAGMENTS = {
    "clear pulse": (500, [
        ("p", "M5", 400, 0, "delay_1", "clk_b", "vdd", "vdd", "0.5u", "0.5u", 1),
        ("n", "M6", 400, 100, "delay_1", "clk_b", "vss", "vss", "0.5u", "1u", 1),
        ("p", "M42", 600, 0, "delay_2", "delay_1", "vdd", "vdd", "0.5u", "0.5u", 1),
        ("n", "M43", 600, 100, "delay_2", "delay_1", "vss", "vss", "0.5u", "1u", 1),
        ("p", "M44", 800, 0, "delay_a", "delay_2", "vdd", "vdd", "0.5u", "0.5u", 1),
        ("n", "M45", 800, 100, "delay_a", "delay_2", "vss", "vss", "0.5u", "1u", 1),
        ("p", "M7", 1000, 0, "clear_mid", "clk_b", "vdd", "vdd", "2u", "0.13u", 1),
        ("p", "M8", 1000, 100, "clear", "delay_a", "clear_mid", "vdd", "2u", "0.13u", 1),
        ("n", "M9", 1200, 0, "clear", "clk_b", "vss", "vss", "1u", "0.13u", 1),
        ("n", "M10", 1200, 100, "clear", "delay_a", "vss", "vss", "1u", "0.13u", 1),
    ]),
    "twin driver": (400, [
        ("p", "M40", 1000, 800, "cancel", "clk_b", "vdd", "vdd", "0.5u", "0.3u", 1),
        ("n", "M41", 1000, 900, "cancel", "clk_b", "vss", "vss", "1u", "0.13u", 1),
    ]),
    "latch node buffers and SR latch": (300, [
        ("p", "M24", 0, 1100, "set", "latch_p", "vdd", "vdd", "1u", "0.13u", 1),
        ("n", "M25", 0, 1200, "set", "latch_p", "vss", "vss", "0.5u", "0.13u", 1),
        ("p", "M26", 200, 1100, "reset", "latch_n", "vdd", "vdd", "1u", "0.13u", 1),
        ("n", "M27", 200, 1200, "reset", "latch_n", "vss", "vss", "0.5u", "0.13u", 1),
        ("p", "M28", 500, 1100, "nor_q1", "reset", "vdd", "vdd", "2u", "0.13u", 1),
        ("p", "M29", 500, 1200, "nor_q2", "q_b", "nor_q1", "vdd", "2u", "0.13u", 1),
        ("p", "M30", 500, 1300, "q", "clear", "nor_q2", "vdd", "2u", "0.13u", 1),
        ("n", "M31", 700, 1100, "q", "reset", "vss", "vss", "1u", "0.13u", 1),
        ("n", "M32", 700, 1200, "q", "q_b", "vss", "vss", "1u", "0.13u", 1),
        ("n", "M33", 700, 1300, "q", "clear", "vss", "vss", "1u", "0.13u", 1),
        ("p", "M34", 900, 1100, "nor_qb", "set", "vdd", "vdd", "2u", "0.13u", 1),
        ("p", "M35", 900, 1200, "q_b", "q", "nor_qb", "vdd", "2u", "0.13u", 1),
        ("n", "M38", 1100, 1100, "q_b", "set", "vss", "vss", "1u", "0.13u", 1),
        ("n", "M39", 1100, 1200, "q_b", "q", "vss", "vss", "1u", "0.13u", 1),
    ]),
}


def label(number, x, y, net):
    """One lab_pin on a pin coordinate."""
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{number} sig_type=std_logic lab={net}}}\n"


def mos(kind, name, x, y, drain, gate, source, body, w, l, ng, first_label):
    """An sg13_lv MOS at rotation 0 with a label on each of its four pins."""
    symbol = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    text = (f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\n"
            f"m=1\nmodel={symbol}\nspiceprefix=X}}\n")
    top, bottom = (drain, source) if kind == "n" else (source, drain)
    pins = [(x + 20, y - 30, top), (x - 20, y, gate), (x + 20, y + 30, bottom), (x + 20, y, body)]
    return text + "".join(label(first_label + index, px, py, net)
                          for index, (px, py, net) in enumerate(pins))


def fragment(name):
    """Every instance of one fragment, labels numbered on from its base."""
    base, devices = FRAGMENTS[name]
    return [mos(*device, first_label=base + 1 + 4 * index) for index, device in enumerate(devices)]


if __name__ == "__main__":
    for name in FRAGMENTS:
        sys.stdout.write("".join(fragment(name)))
