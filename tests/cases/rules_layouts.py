import importlib.util
import json
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
specification = importlib.util.spec_from_file_location("rules", os.path.join(root, "layout", "rules.py"))
rules = importlib.util.module_from_spec(specification)
specification.loader.exec_module(rules)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top_cell = self.layout.create_cell("top")

    def box(self, name, left, bottom, right, top, cell=None):
        layer = self.layout.layer(*rules.LAYERS[name])
        (cell or self.top_cell).shapes(layer).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top, cell=None):
        self.box("Activ", left, bottom, right, top, cell)
        self.box("pSD", left - 0.5, bottom - 0.5, right + 0.5, top + 0.5, cell)


# LATCH-UP

# tie at x 0 to 1, N+ from x 5 out to 1 + distance, same height
def latchup_pair(case, distance, y=0.0):
    case.tie(0, y, 1, y + 10)
    case.box("Activ", 5, y, 1 + distance, y + 10)


def latchup(distance):
    case = Case()
    latchup_pair(case, distance)
    return case


def latchup_order(first, second):
    case = Case()
    latchup_pair(case, first)
    latchup_pair(case, second, 100)
    return case


# far corner (10, 13) against tie corner (1, 1) is 9 by 12, so 15
def latchup_diagonal():
    case = Case()
    case.tie(0, 0, 1, 1)
    case.box("Activ", 5, 5, 10, 13)
    return case


# N+ inside NWell is a well tie and P+ inside it no substrate tie
def latchup_wells():
    case = Case()
    case.tie(0, 0, 1, 10)
    case.box("Activ", 2, 0, 31, 10)
    case.box("NWell", 35, -5, 80, 15)
    case.tie(37, 2, 43, 8)
    case.box("Activ", 50, 2, 75, 8)
    return case


# Activ under nSD.block or PWell.block is no N+ area
def latchup_blocked():
    case = Case()
    case.tie(0, 0, 1, 10)
    case.box("Activ", 2, 0, 10, 10)
    case.box("Activ", 30, 0, 40, 10)
    case.box("nSD.block", 29, -1, 41, 11)
    case.box("Activ", 52, 2, 58, 8)
    case.box("PWell.block", 50, 0, 60, 10)
    return case


def latchup_hierarchy():
    case = Case()
    child = case.layout.create_cell("nmos")
    case.box("Activ", 0, 0, 15.9, 10, child)
    case.tie(0, 0, 1, 10)
    case.top_cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(5, 0))))
    return case


def latchup_no_tie():
    case = Case()
    case.box("Activ", 5, 0, 10, 10)
    case.box("Metal1", 0, 0, 10, 1)
    return case


def latchup_no_nplus():
    case = Case()
    case.tie(0, 0, 1, 10)
    case.box("Metal1", 0, 0, 10, 0.2)
    return case


def two_tops():
    case = latchup(19.9)
    other = case.layout.create_cell("other")
    case.tie(0, 0, 1, 10, other)
    case.box("Activ", 5, 0, 21.1, 10, other)
    return case


def no_shapes():
    case = Case()
    case.top_cell.shapes(case.layout.layer(5, 0)).insert(db.DBox(0, 0, 1, 1))
    return case


# WIDE LINES

# a wide line along x from 0 to length and a neighbour above it over the run
def wide_pair(case, layer, width, space, run, neighbour, length=10.0, y=0.0):
    case.box(layer, 0, y, length, y + width)
    start = (length - run) / 2
    case.box(layer, start, y + width + space, start + run, y + width + space + neighbour)


def wide(layer, width, space, run, neighbour=0.2, length=10.0):
    case = Case()
    wide_pair(case, layer, width, space, run, neighbour, length)
    return case


def wide_order(layers, width, spaces, run, neighbour, length):
    case = Case()
    for index, (layer, space) in enumerate(zip(layers, spaces)):
        wide_pair(case, layer, width, space, run, neighbour, length, 100 * index)
    return case


# a narrow return of the wide line's own polygon, 0.21 above it over 5.8 um
def notch():
    case = Case()
    case.box("Metal1", 0, 0, 10, 1)
    case.box("Metal1", 9.8, 1, 10, 1.41)
    case.box("Metal1", 4, 1.21, 10, 1.41)
    return case


def inductor(space):
    case = wide("TopMetal2", 6, space, 60, 2, 80)
    case.box("IND", -5, -5, 85, 20)
    return case


CASES = {
    "lub_19p9": lambda: latchup(19.9),
    "lub_20p1": lambda: latchup(20.1),
    "lub_worse_first": lambda: latchup_order(20.1, 19.9),
    "lub_worse_last": lambda: latchup_order(19.9, 20.1),
    "lub_diagonal": latchup_diagonal,
    "lub_wells": latchup_wells,
    "lub_blocked": latchup_blocked,
    "lub_hierarchy": latchup_hierarchy,
    "lub_no_tie": latchup_no_tie,
    "lub_no_nplus": latchup_no_nplus,
    "two_tops": two_tops,
    "no_shapes": no_shapes,
    "m1_0p21": lambda: wide("Metal1", 1.0, 0.21, 2.0),
    "m1_0p23": lambda: wide("Metal1", 1.0, 0.23, 2.0),
    "m1_run0p9_0p21": lambda: wide("Metal1", 1.0, 0.21, 0.9),
    "m1_run0p9_0p23": lambda: wide("Metal1", 1.0, 0.23, 0.9),
    "m1_run1p0": lambda: wide("Metal1", 1.0, 0.21, 1.0),
    "m1_run1p01": lambda: wide("Metal1", 1.0, 0.21, 1.01),
    "m1_width0p3": lambda: wide("Metal1", 0.3, 0.21, 2.0),
    "m1_width0p31": lambda: wide("Metal1", 0.31, 0.21, 2.0),
    "m1_both_wide": lambda: wide("Metal1", 0.5, 0.21, 2.0, 0.5),
    "m1_notch": notch,
    "m1_worse_first": lambda: wide_order(["Metal1", "Metal1"], 1.0, [0.21, 0.23], 2.0, 0.2, 10),
    "m1_worse_last": lambda: wide_order(["Metal1", "Metal1"], 1.0, [0.23, 0.21], 2.0, 0.2, 10),
    "m2_0p23": lambda: wide("Metal2", 0.5, 0.23, 2.0),
    "m2_0p25": lambda: wide("Metal2", 0.5, 0.25, 2.0),
    "m2_width0p35": lambda: wide("Metal2", 0.35, 0.22, 2.0),
    "mn_worse_first": lambda: wide_order(["Metal3", "Metal4"], 0.5, [0.23, 0.25], 2.0, 0.2, 10),
    "mn_worse_last": lambda: wide_order(["Metal3", "Metal4"], 0.5, [0.25, 0.23], 2.0, 0.2, 10),
    "wide10_0p59": lambda: wide("Metal1", 12, 0.59, 12, 1, 20),
    "wide10_0p61": lambda: wide("Metal1", 12, 0.61, 12, 1, 20),
    "wide10_run9": lambda: wide("Metal1", 12, 0.59, 9, 1, 20),
    "wide10_worse_first": lambda: wide_order(["Metal2", "Metal5"], 12, [0.59, 0.61], 12, 1, 20),
    "wide10_worse_last": lambda: wide_order(["Metal2", "Metal5"], 12, [0.61, 0.59], 12, 1, 20),
    "tm2_4p9": lambda: wide("TopMetal2", 6, 4.9, 60, 2, 80),
    "tm2_5p1": lambda: wide("TopMetal2", 6, 5.1, 60, 2, 80),
    "tm2_worse_first": lambda: wide_order(["TopMetal2", "TopMetal2"], 6, [4.9, 5.1], 60, 2, 80),
    "tm2_worse_last": lambda: wide_order(["TopMetal2", "TopMetal2"], 6, [5.1, 4.9], 60, 2, 80),
    "tm2_inductor": lambda: inductor(4.9),
}


def write(folder):
    os.makedirs(folder, exist_ok=True)
    for name, build in CASES.items():
        build().layout.write(os.path.join(folder, name + ".gds"))


# KIT CROSS-CHECK

def kit_mismatches(pdk_root):
    technology = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech")
    mismatches = []

    sources = {}
    for properties in ElementTree.parse(os.path.join(technology, "sg13g2.lyp")).iter("properties"):
        sources.setdefault(properties.findtext("name"), properties.findtext("source"))
    for name, (layer, datatype) in rules.LAYERS.items():
        kit_name = name if "." in name else name + ".drawing"
        if sources.get(kit_name) != f"{layer}/{datatype}":
            mismatches.append(f"{kit_name}: kit {sources.get(kit_name)}, script {layer}/{datatype}")

    with open(os.path.join(technology, "drc", "rule_decks", "sg13g2_tech_default.json")) as file:
        values = json.load(file)["drc_rules"]
    expected = {"LU_b": rules.LATCHUP_LIMIT}
    for rule in rules.WIDE_RULES:
        for kit_name in rule.kit_names:
            expected[kit_name] = rule.space
            expected[kit_name + "_w"] = rule.width
            expected[kit_name + "_cr"] = rule.run
    for name, value in expected.items():
        if values.get(name) != value:
            mismatches.append(f"{name}: kit {values.get(name)}, script {value}")
    return mismatches


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "write":
        write(sys.argv[2])
    elif len(sys.argv) == 3 and sys.argv[1] == "kit":
        mismatches = kit_mismatches(sys.argv[2])
        print("\n".join(mismatches))
        sys.exit(1 if mismatches else 0)
    else:
        print("usage: rules_layouts.py write FOLDER | kit PDK_ROOT", file=sys.stderr)
        sys.exit(2)
