# =============================================================================
# rules.py              latch-up and wide-metal space on drawn cells
# =============================================================================
# Layer numbers are those of the kit's layer table.  The derived layers and the
# limits follow the kit's KLayout deck, by the rule names given below.

import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV        = (1, 0)
PSD          = (14, 0)
NSD_BLOCK    = (7, 21)
NWELL        = (31, 0)
PWELL_BLOCK  = (46, 21)
DIGISUB      = (60, 0)
IND          = (27, 0)
METAL1       = (8, 0)
METAL2       = (10, 0)
METAL3       = (30, 0)
METAL4       = (50, 0)
METAL5       = (67, 0)
TOPMETAL2    = (134, 0)

GDS_HEADER   = bytes.fromhex("00060002")

LU_B_UM      = 20.0
CIRCLE_SIDES = 256         # inscribed, so 20 um reads at most 2 nm high

# Wide-line space, from rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR.  A line is wide
# where its width exceeds the first limit, and the space counts only where the
# two facing edges run side by side for more than the second.  TM2.bR leaves
# out TopMetal2 inside IND, and TopMetal1 has no such rule in the kit.
#   figure                     rule      layer      width   run    space
WIDE_RULES = [
    ("metal1_wide",            "M1.e",   METAL1,     0.30,   1.0,   0.22),
    ("metal1_very_wide",       "M1.f",   METAL1,    10.00,  10.0,   0.60),
    ("metal2_wide",            "M2.e",   METAL2,     0.39,   1.0,   0.24),
    ("metal2_very_wide",       "M2.f",   METAL2,    10.00,  10.0,   0.60),
    ("metal3_wide",            "M3.e",   METAL3,     0.39,   1.0,   0.24),
    ("metal3_very_wide",       "M3.f",   METAL3,    10.00,  10.0,   0.60),
    ("metal4_wide",            "M4.e",   METAL4,     0.39,   1.0,   0.24),
    ("metal4_very_wide",       "M4.f",   METAL4,    10.00,  10.0,   0.60),
    ("metal5_wide",            "M5.e",   METAL5,     0.39,   1.0,   0.24),
    ("metal5_very_wide",       "M5.f",   METAL5,    10.00,  10.0,   0.60),
    ("topmetal2_wide",         "TM2.bR", TOPMETAL2,  5.00,  50.0,   5.00),
]

SEARCH_FACTOR = 4          # spaces beyond this many limits are given as a bound


class RuleError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading a cell
# -----------------------------------------------------------------------------

def read_cell(path):
    """Flattened top cell as {layer: Region} and the database unit in um."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with path.open("rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    layers = {}
    for layer in (ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB, IND,
                  METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2):
        index = layout.find_layer(*layer)
        layers[layer] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        layers[layer].merge()
    layers["extent"] = db.Region(top.bbox())
    return layers, layout.dbu


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

def lu_b_areas(layers):
    """N+ areas in PWell and substrate ties, as the kit's common derivations
    (pwell, nactiv, pactiv, nact_fet, ptap) define them."""
    digisub = layers[DIGISUB]
    digisub_gap = digisub - digisub.sized(-1)
    pwell = layers["extent"] - layers[PWELL_BLOCK] - layers[NWELL] - digisub_gap

    activ = layers[ACTIV]
    nactiv = activ - (layers[PSD] + layers[NSD_BLOCK])
    pactiv = activ & layers[PSD]
    return nactiv & pwell, pactiv & pwell


def farthest_distance(areas, ties, dbu):
    """Largest distance (um) from any point of areas to the nearest tie.

    The kit flags only N+ shapes that no 20 um tie halo reaches at all.  Here
    every point counts, so the ties are grown by a circle and the radius that
    just covers all of the areas is found by bisection, to one database unit.
    """
    if ties.is_empty():
        return math.inf

    def covered(radius):
        circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_SIDES)
        return (areas - ties.minkowski_sum(circle)).is_empty()

    reach = (areas + ties).bbox()
    low, high = 0, math.ceil(math.hypot(reach.width(), reach.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return round(high * dbu, 6)


# -----------------------------------------------------------------------------
# Wide-line space
# -----------------------------------------------------------------------------

def wide_space(layers, layer, width, run, space, dbu):
    """Smallest space (um) beside the wide part of a layer, None without a wide
    part, or math.inf when nothing is within the search distance."""
    metal = layers[layer]
    candidates = metal - layers[IND] if layer == TOPMETAL2 else metal

    half = round(width / 2 / dbu)
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        return None

    # Shielding is turned off.  With it on, the edge that a wide part shares
    # with its own line hides a second wide line facing it, and two wide lines
    # side by side are never measured (the kit's sep behaves so too).
    search = round(SEARCH_FACTOR * space / dbu)
    pairs = metal.separation_check(wide, search, shielded=False,
                                   min_projection=round(run / dbu) + 1)
    if pairs.is_empty():
        return math.inf
    return round(min(pair.distance() for pair in pairs.each()) * dbu, 6)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def check_cell(path):
    """Figure lines and verdict lines of one cell, and whether all rules are met."""
    cell = Path(path).stem
    figures, verdicts, passed = [], [], True
    layers, dbu = read_cell(path)

    areas, ties = lu_b_areas(layers)
    name = f"{cell}.lu_b_distance_um"
    if areas.is_empty():
        figures.append(f"{name} = none, no N+ Activ in PWell")
        verdicts.append(f"{cell}: LU.b met, no N+ area to tie")
    elif ties.is_empty():
        figures.append(f"{name} = none, no substrate tie")
        verdicts.append(f"{cell}: LU.b MISSED, N+ area without any substrate tie")
        passed = False
    else:
        distance = farthest_distance(areas, ties, dbu)
        met = distance <= LU_B_UM
        figures.append(f"{name} = {distance:.3f}")
        verdicts.append(f"{cell}: LU.b {'met' if met else 'MISSED'}, "
                        f"{distance:.3f} um against at most {LU_B_UM:g} um")
        passed &= met

    for figure, rule, layer, width, run, space in WIDE_RULES:
        name = f"{cell}.{figure}_space_um"
        found = wide_space(layers, layer, width, run, space, dbu)
        if found is None:
            figures.append(f"{name} = none, no line wider than {width:g} um")
            verdicts.append(f"{cell}: {rule} met, no wide line")
        elif found == math.inf:
            bound = SEARCH_FACTOR * space
            figures.append(f"{name} = > {bound:g}")
            verdicts.append(f"{cell}: {rule} met, nothing within {bound:g} um of a wide line")
        else:
            met = found >= space
            figures.append(f"{name} = {found:.3f}")
            verdicts.append(f"{cell}: {rule} {'met' if met else 'MISSED'}, "
                            f"{found:.3f} um against at least {space:g} um")
            passed &= met

    return figures + verdicts, passed


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: rules.py CELL.gds ...")

    status = 0
    for path in sys.argv[1:]:
        try:
            lines, passed = check_cell(path)
        except (RuleError, RuntimeError) as error:
            lines, passed = [f"{Path(path).stem}: checks not run, {error}"], False
        print("\n".join(lines))
        status |= not passed
    sys.exit(status)
