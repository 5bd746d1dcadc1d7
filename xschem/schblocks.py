# =============================================================================
# schblocks.py          types out xschem MOS instances with pin labels
# =============================================================================
# Used to type out the MOS instances of the comparator's clear pulse, SR latch,
# latch-node buffers and kickback twin driver, each with a lab_pin on every
# pin, from the sizes and nets given to it.

counter = {"l": 200}


def label(x, y, net):
    """One lab_pin on a pin coordinate."""
    counter["l"] += 1
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{counter['l']} sig_type=std_logic lab={net}}}\n"


def mos(kind, name, x, y, d, g, s, b, w, l, ng=1):
    """An sg13_lv MOS at rotation 0 with a label on each of its four pins."""
    sym = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    out = f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\nmodel={sym}\nspiceprefix=X}}\n"
    if kind == "n":
        out += label(x + 20, y - 30, d) + label(x - 20, y, g) + label(x + 20, y + 30, s)
    else:
        out += label(x + 20, y - 30, s) + label(x - 20, y, g) + label(x + 20, y + 30, d)
    return out + label(x + 20, y, b)
