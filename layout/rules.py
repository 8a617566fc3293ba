import math
import os
import sys

import klayout.db as db

# KIT LAYERS (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# SG13G2 Layout Rules, section 7.2.2
LATCHUP_LIMIT = 20.0  # LU.b, um


class WideRule:
    def __init__(self, name, layers, width, run, space, kit_names, exclude=None):
        self.name = name
        self.layers = layers
        self.width = width  # wider than, um
        self.run = run  # parallel run longer than, um
        self.space = space  # minimum space, um
        self.kit_names = kit_names
        self.exclude = exclude


# SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
WIDE_RULES = [
    WideRule("m1_wide", ["Metal1"], 0.3, 1.0, 0.22, ["M1_e"]),
    WideRule("mn_wide", METALS[1:], 0.39, 1.0, 0.24, ["Mn_e"]),
    WideRule("wide10", METALS, 10.0, 10.0, 0.6, ["M1_f", "Mn_f"]),
    WideRule("tm2_wide", ["TopMetal2"], 5.0, 50.0, 5.0, ["TM2_bR"], exclude="IND"),
]

# A neighbour further than this many limits from a wide line is not
# reported, so a lone wide line gives a count and no space.
SEARCH_FACTOR = 10

CIRCLE_POINTS = 512


class RuleError(Exception):
    pass


# LAYOUT

def load(path, top_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout: {str(error).strip()}")

    if top_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = " ".join(sorted(cell.name for cell in tops))
            raise RuleError(f"{path}: {len(tops)} top cells ({names}), name one")
        return layout, tops[0]
    cell = layout.cell(top_name)
    if cell is None:
        raise RuleError(f"{path}: no cell {top_name}")
    return layout, cell


def region(layout, cell, name):
    shapes = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == LAYERS[name]:
            shapes += db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# LATCH-UP

def circle(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])


# Largest distance in database units from any point of nplus to the nearest
# tie. The ties are grown by a circle and the radius is bisected until nplus
# is just covered, which keeps the distance Euclidean where sizing would not.
def farthest_distance(nplus, ties):
    def covered(radius):
        return (nplus - ties.minkowski_sum(circle(radius))).is_empty()

    # the circle is inscribed, so the diagonal is stretched to reach
    extent = nplus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(extent.width(), extent.height()) / math.cos(math.pi / CIRCLE_POINTS)) + 2
    if not covered(high):
        raise RuleError("N+ area not covered at the layout's diagonal")
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def latchup_figures(layout, cell):
    activ = region(layout, cell, "Activ")
    outside_well = activ - region(layout, cell, "NWell") - region(layout, cell, "PWell.block")
    psd = region(layout, cell, "pSD")

    # N+ is every Activ without pSD or nSD.block, as the kit's deck derives
    # it, so drawn nSD plays no part
    nplus = outside_well - psd - region(layout, cell, "nSD.block")
    ties = outside_well & psd

    if nplus.is_empty():
        return [("lub_nplus_areas", 0)]
    if ties.is_empty():
        raise RuleError(f"N+ area outside NWell ({nplus.count()} shapes) and no substrate tie")
    worst = farthest_distance(nplus, ties) * layout.dbu
    return [("lub_worst_um", worst), ("lub_margin_um", LATCHUP_LIMIT - worst)]


# WIDE-LINE SPACING

def wide_space(metal, keep_out, rule, dbu):
    half = round(rule.width / 2 / dbu)
    wide = (metal - keep_out).sized(-half).sized(half)
    if wide.is_empty():
        return 0, None

    # Wide against wide is a space check of its own, because a separation
    # check of metal against wide is shielded by the neighbour's own wide
    # edge and misses it. Zero distances are the cuts where a narrow branch
    # leaves a wide line.
    search = round(SEARCH_FACTOR * rule.space / dbu)
    run = round(rule.run / dbu) + 1
    options = (False, db.Region.Projection, None, run, None)
    pairs = wide.space_check(search, *options)
    pairs += (metal - wide).separation_check(
        wide, search, *options, True, db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
        db.Region.IgnoreProperties, db.Region.NeverIncludeZeroDistance)
    distances = [pair.distance() for pair in pairs.each()]
    return wide.count(), (min(distances) if distances else None)


def wide_figures(layout, cell, rule):
    keep_out = region(layout, cell, rule.exclude) if rule.exclude else db.Region()
    lines = 0
    worst = None
    for name in rule.layers:
        count, space = wide_space(region(layout, cell, name), keep_out, rule, layout.dbu)
        lines += count
        if space is not None and (worst is None or space < worst[0]):
            worst = (space, name)

    figures = [(f"{rule.name}_lines", lines)]
    if lines == 0:
        return figures
    if worst is None:
        return figures + [(f"{rule.name}_neighbours", 0)]
    space = worst[0] * layout.dbu
    figures += [(f"{rule.name}_space_um", space), (f"{rule.name}_margin_um", space - rule.space)]
    if len(rule.layers) > 1:
        figures.append((f"{rule.name}_metal", METALS.index(worst[1]) + 1))
    return figures


# MAIN

def measure(path, top_name=None):
    layout, cell = load(path, top_name)
    if all(region(layout, cell, name).is_empty() for name in LAYERS):
        raise RuleError(f"{path}: cell {cell.name} has no shapes on the measured layers")

    figures = latchup_figures(layout, cell)
    for rule in WIDE_RULES:
        figures += wide_figures(layout, cell, rule)
    return figures


def number(value):
    if isinstance(value, int):
        return str(value)
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rules.py CELL.gds [TOPCELL]", file=sys.stderr)
        return 2
    try:
        figures = measure(*arguments)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
