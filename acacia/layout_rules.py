# ----------------------------------------------------------------------------
# layout_rules.py    LU.b and wide-line space margins of a GDS
# ----------------------------------------------------------------------------

import math
import pathlib
import sys
from typing import NamedTuple

import klayout.db as db


class LayoutRuleError(RuntimeError):
    pass


# ============================================================================
# Layers and rules
# ============================================================================

# GDS layer and datatype, from the kit's sg13g2.lyp and drc/rule_decks/layers_def.drc
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

LU_B_DISTANCE_UM = 20.0

# Neighbours of a wide line farther than this are not looked for.
SEARCH_REACH_UM = 20.0

# The ties grow by an inscribed polygon, which overstates a distance by at
# most 1.5 nm at 20 um, so the margin errs on the safe side.
CIRCLE_POINTS = 256


class WideRule(NamedTuple):
    name: str
    width_um: float
    run_um: float
    space_um: float


# values from the kit's sg13g2_tech_default.json
METAL1_RULES = (WideRule("M1.e", 0.3, 1.0, 0.22), WideRule("M1.f", 10.0, 10.0, 0.6))
METALN_RULES = (WideRule("Mn.e", 0.39, 1.0, 0.24), WideRule("Mn.f", 10.0, 10.0, 0.6))
TOPMETAL2_RULES = (WideRule("TM2.bR", 5.0, 50.0, 5.0),)

# name, layer, rules, layer kept out of the wide lines
WIDE_LAYERS = (
    ("metal1",    METAL1,    METAL1_RULES,    None),
    ("metal2",    METAL2,    METALN_RULES,    None),
    ("metal3",    METAL3,    METALN_RULES,    None),
    ("metal4",    METAL4,    METALN_RULES,    None),
    ("metal5",    METAL5,    METALN_RULES,    None),
    ("topmetal2", TOPMETAL2, TOPMETAL2_RULES, IND),
)

LU_B_REASON = ("LU.b keeps every N+ area in PWell near a substrate tie to prevent latch-up, "
               "which a particle strike can also trigger.")
WIDE_SPACE_REASON = ("Wide lines need more room beside them, so that etching and "
                     "planarisation do not bridge them to a neighbour.")


# ============================================================================
# Reading
# ============================================================================

def read_cell(path, cell_name=None):
    """Layout and cell of a GDS file. With no name the file must hold one top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutRuleError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutRuleError(f"{path} cannot be read: {error}") from None

    if cell_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise LayoutRuleError(f"{path} holds {len(tops)} top cells, name one")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutRuleError(f"{path} has no cell {cell_name}")
    if cell.bbox().empty():
        raise LayoutRuleError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def layer_region(layout, cell, layer):
    """Flat, merged shapes of one layer under cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


def place_text(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um"


# ============================================================================
# LU.b
# ============================================================================

class Latchup(NamedTuple):
    distance_um: float
    place: str

    @property
    def margin_um(self):
        return LU_B_DISTANCE_UM - self.distance_um


def latchup_layers(layout, cell):
    """N+ active in PWell and the pSD-PWell ties, derived as in the kit's deck."""
    def region(layer):
        return layer_region(layout, cell, layer)

    activ = region(ACTIV)
    psd = region(PSD)
    digisub = region(DIGISUB)

    one_nm = max(1, to_dbu(layout, 0.001))
    digisub_gap = digisub - digisub.sized(-one_nm)
    pwell = db.Region(cell.bbox()) - region(PWELL_BLOCK) - region(NWELL) - digisub_gap

    n_active = activ - (psd + region(NSD_BLOCK))
    p_active = activ & psd
    return n_active & pwell, p_active & pwell


def circle(radius):
    points = [db.Point(int(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS))),
                       int(round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS))))
              for step in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def uncovered(n_plus, ties, radius):
    if radius == 0:
        return n_plus - ties
    return n_plus - ties.minkowski_sum(circle(radius))


def measure_latchup(layout, cell):
    """Largest distance from any point of N+ in PWell to the nearest tie."""
    n_plus, ties = latchup_layers(layout, cell)
    if n_plus.is_empty():
        raise LayoutRuleError(f"cell {cell.name} has no N+ active in PWell, "
                              "so LU.b cannot be measured")
    if ties.is_empty():
        return Latchup(math.inf, place_text(layout, n_plus.bbox()))

    # bisection on the radius that the ties must grow by to cover every N+ point
    extent = n_plus.bbox() + ties.bbox()
    low, high = 0, 2 * (extent.width() + extent.height())
    if uncovered(n_plus, ties, low).is_empty():
        return Latchup(0.0, place_text(layout, n_plus.bbox()))
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(n_plus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    farthest = next(uncovered(n_plus, ties, low).each()).bbox()
    return Latchup(high * layout.dbu, place_text(layout, farthest))


# ============================================================================
# Space beside wide lines
# ============================================================================

class WideSpace(NamedTuple):
    rule: WideRule
    space_um: float
    place: str

    @property
    def margin_um(self):
        return self.space_um - self.rule.space_um


def least_wide_space(layout, metal, rule, kept_out=None):
    """Least space beside the part of metal wider than the rule's width, over a
    parallel run above its run. None when there is no wide line; a space of
    infinity when no neighbour lies within the reach."""
    half = to_dbu(layout, rule.width_um / 2)
    source = metal if kept_out is None else metal - kept_out
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return None

    # Shielding is turned off because, with it on, a wide line hides the space
    # beside another wide line (the kit's deck misses those pairs this way).
    pairs = metal.separation_check(wide, to_dbu(layout, SEARCH_REACH_UM), False,
                                   db.Region.Projection, None,
                                   to_dbu(layout, rule.run_um + 0.001), None, False)
    if pairs.is_empty():
        return WideSpace(rule, math.inf, place_text(layout, wide.bbox()))
    closest = min(pairs.each(), key=lambda pair: pair.distance())
    return WideSpace(rule, closest.distance() * layout.dbu, place_text(layout, closest.bbox()))


def measure_wide_spaces(layout, cell):
    """Worst space result a layer name, or None for a layer with no wide line."""
    results = {}
    drawn = False
    for name, layer, rules, kept_out_layer in WIDE_LAYERS:
        metal = layer_region(layout, cell, layer)
        drawn = drawn or not metal.is_empty()
        kept_out = None if kept_out_layer is None else layer_region(layout, cell, kept_out_layer)
        found = [least_wide_space(layout, metal, rule, kept_out) for rule in rules]
        found = [result for result in found if result is not None]
        results[name] = min(found, key=lambda result: result.margin_um) if found else None
    if not drawn:
        raise LayoutRuleError(f"cell {cell.name} has no shapes on Metal1 to Metal5 "
                              "or TopMetal2")
    return results


# ============================================================================
# Report
# ============================================================================

def figure(value):
    if math.isinf(value):
        return "-inf" if value < 0 else "inf"
    return f"{round(value, 3) + 0.0:g}"


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) not in (1, 2):
        print("usage: python3 -m acacia.layout_rules GDS [CELL]", file=sys.stderr)
        return 2

    try:
        layout, cell = read_cell(*args)
    except LayoutRuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    violations = []
    errors = []

    # LU.b
    try:
        latchup = measure_latchup(layout, cell)
    except LayoutRuleError as error:
        errors.append(str(error))
    else:
        print(f"lu_b_margin_um = {figure(latchup.margin_um)}")
        if math.isinf(latchup.distance_um):
            violations.append(f"LU.b: N+ active in PWell at {latchup.place} has no "
                              f"substrate tie anywhere in cell {cell.name}")
        elif latchup.margin_um < 0:
            violations.append(f"LU.b: N+ active at {latchup.place} lies "
                              f"{figure(latchup.distance_um)} um from the nearest tie, "
                              f"margin {figure(latchup.margin_um)} um")
    print(LU_B_REASON)

    # wide-line space
    try:
        spaces = measure_wide_spaces(layout, cell)
    except LayoutRuleError as error:
        errors.append(str(error))
    else:
        for name, result in spaces.items():
            label = f"wide_space_margin_{name}_um"
            if result is None:
                print(f"{label} = none (no wide line)")
            elif math.isinf(result.space_um):
                print(f"{label} = none (no neighbour within {figure(SEARCH_REACH_UM)} um "
                      "of a wide line)")
            else:
                print(f"{label} = {figure(result.margin_um)}")
                if result.margin_um < 0:
                    violations.append(f"{result.rule.name}: {name} space "
                                      f"{figure(result.space_um)} um at {result.place}, "
                                      f"{figure(result.rule.space_um)} um needed, "
                                      f"margin {figure(result.margin_um)} um")
    print(WIDE_SPACE_REASON)

    for violation in violations:
        print(f"violation: {violation}")
    for error in errors:
        print(f"layout_rules: {error}", file=sys.stderr)
    if errors:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
