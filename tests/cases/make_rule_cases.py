# Writes the GDS layouts of tests/rules.test into the folder given.
# Run it as: $PYTHON_EXE tests/cases/make_rule_cases.py build/tests/rules
# Coordinates are in um on the kit's 1 nm grid. The expected figures are in
# rules.test, next to each case.

import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self, name, top="rules_case"):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top, contact=True):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
        if contact:
            x = (left + right) / 2
            y = (bottom + top) / 2
            self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def beside(self, layer, width, length, space, neighbour):
        self.box(layer, 0, 0, width, length)
        self.box(layer, width + space, 0, width + space + neighbour, length)

    def n_active(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


def snap(value):
    return round(value * 1000) / 1000


def latch_up_cases():
    cases = []

    # far edge of the N+ area 19.8 um and 20.2 um from the tie strip
    for name, far in (("lu_pass", 20.8), ("lu_fail", 21.2)):
        case = Case(name)
        case.tie(0, 0, 1, 10)
        case.n_active(far - 3, 2, far, 8)
        cases.append(case)

    # farthest corner diagonal to a small tie, 19.9 um and 20.1 um away
    for name, reach in (("lu_diagonal_pass", 19.9), ("lu_diagonal_fail", 20.1)):
        case = Case(name)
        case.tie(0, 0, 1, 1)
        rise = snap(math.sqrt(reach ** 2 - 12 ** 2))
        case.n_active(5, 5, 13, 1 + rise)
        cases.append(case)

    # two areas, 12.0 um and 17.5 um, drawn in both orders
    near = (8, 1, 13, 4)
    far = (14, 6, 18.5, 9)
    for name, order in (("lu_order_near_first", (near, far)), ("lu_order_far_first", (far, near))):
        case = Case(name)
        case.tie(0, 0, 1, 10)
        for area in order:
            case.n_active(*area)
        cases.append(case)

    # an N+ area in NWell 30 um away is not judged
    case = Case("lu_nwell")
    case.tie(0, 0, 1, 10)
    case.n_active(6, 2, 11, 4)
    case.n_active(28, 2, 31, 8)
    case.box(NWELL, 27, 1, 32, 9)
    cases.append(case)

    # neither a pSD Activ without contact nor a tap in NWell is a substrate tie
    case = Case("lu_false_ties")
    case.tie(0, 0, 1, 10)
    case.tie(14, 2, 15, 4, contact=False)
    case.tie(20, 2, 21, 4)
    case.box(NWELL, 19.5, 1, 22, 5)
    case.n_active(16, 2, 19, 4)
    cases.append(case)

    # an area between two ties, then with the right-hand tie removed
    for name, ties in (("lu_two_ties", ((0, 0, 1, 10), (30, 0, 31, 10))),
                       ("lu_one_tie", ((0, 0, 1, 10),))):
        case = Case(name)
        for tie in ties:
            case.tie(*tie)
        case.n_active(10, 2, 20.5, 8)
        cases.append(case)

    case = Case("lu_no_tie")
    case.n_active(10, 2, 12, 8)
    cases.append(case)
    return cases


def wide_metal_cases():
    cases = []

    # a 0.5 um line, a 0.2 um neighbour 5 um along
    for name, layer, space in (("m1e_fail", METAL1, 0.20), ("m1e_pass", METAL1, 0.24),
                               ("m2e_fail", METAL2, 0.22), ("m2e_pass", METAL2, 0.26)):
        case = Case(name)
        case.beside(layer, 0.5, 5, space, 0.2)
        cases.append(case)

    # a 12 um plate beside a 12 um long line
    for name, space in (("m1f_fail", 0.55), ("m1f_pass", 0.65)):
        case = Case(name)
        case.beside(METAL1, 12, 12, space, 0.2)
        cases.append(case)

    # one wide pair a layer, each with its own space
    case = Case("mn_layers")
    for layer, space in ((METAL3, 0.30), (METAL4, 0.32), (METAL5, 0.34)):
        case.beside(layer, 0.5, 5, space, 0.2)
    cases.append(case)

    # a 6 um TopMetal2 line beside a 2 um one over 60 um
    for name, space in (("tm2_fail", 4.9), ("tm2_pass", 5.1)):
        case = Case(name)
        case.beside(TOPMETAL2, 6, 60, space, 2)
        cases.append(case)

    case = Case("tm2_inductor")
    case.beside(TOPMETAL2, 6, 60, 4.9, 2)
    case.box(IND, -1, -1, 14, 61)
    cases.append(case)

    # lines exactly 0.3 um wide at 0.2 um are not wide, the wide pair is 0.5 um apart
    case = Case("m1_narrow")
    case.box(METAL1, 0, 0, 0.3, 5)
    case.box(METAL1, 0.5, 0, 0.8, 5)
    case.box(METAL1, 10, 0, 10.5, 5)
    case.box(METAL1, 11, 0, 11.2, 5)
    cases.append(case)

    # runs of 0.8 um and exactly 1 um at 0.2 um, a full run at 0.5 um
    case = Case("m1_short_run")
    case.box(METAL1, 0, 0, 0.5, 5)
    case.box(METAL1, 0.7, 2, 0.9, 2.8)
    case.box(METAL1, 0.7, 3.5, 0.9, 4.5)
    case.box(METAL1, -0.7, 0, -0.5, 5)
    cases.append(case)

    # spaces of 0.23 um and 0.30 um, drawn in both orders
    first = ((0, 0, 0.5, 5), (0.73, 0, 0.93, 5))
    second = ((5, 0, 5.5, 5), (5.8, 0, 6, 5))
    for name, order in (("m1_order_near_first", first + second),
                        ("m1_order_far_first", second + first)):
        case = Case(name)
        for shape in order:
            case.box(METAL1, *shape)
        cases.append(case)

    case = Case("m1_alone")
    case.box(METAL1, 0, 0, 0.5, 5)
    cases.append(case)
    return cases


def two_tops():
    case = Case("two_tops", top="first")
    case.box(METAL1, 0, 0, 1, 1)
    second = case.layout.create_cell("second")
    second.shapes(case.layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    return case


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for case in latch_up_cases() + wide_metal_cases() + [two_tops()]:
        case.write(folder)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_rule_cases.py FOLDER")
    main(sys.argv[1])
