#!/usr/bin/env python3
# LU.b and the wide-metal spacing rules of IHP SG13G2, measured on a GDS

import os
import sys

# layer numbers from the kit's layers_def.drc
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_LIMIT = 20.0

# rule, layer, width exceeded, run exceeded, space required (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for _number in range(2, 6):
    WIDE_RULES += [
        (f"M{_number}.e", f"Metal{_number}", 0.39, 1.0, 0.24),
        (f"M{_number}.f", f"Metal{_number}", 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# neighbours are searched up to this many times the required space
SEARCH_FACTOR = 5.0

# rules.tcl turns this into exit status 1, so that a traceback's 1 is not read as a verdict
BROKEN = 3

# violations listed a rule, the rest are counted
LISTED = 20


class CannotRun(Exception):
    pass


# diagnostics carry no '=', because the sign-off reads "name = value" as a figure
def plain(text):
    return " ".join(str(text).replace("=", " ").split())


def fail(message):
    print(f"rules: {plain(message)}", file=sys.stderr)
    sys.exit(2)


def figure(name, value):
    print(f"{name} = {value:.3f}")


def point_text(x, y):
    return f"({x:.3f}, {y:.3f})"


def report(lines):
    for line in lines[:LISTED]:
        print(line, file=sys.stderr)
    if len(lines) > LISTED:
        print(f"{lines[0].split(' ')[0]} broken: {len(lines) - LISTED} more not listed", file=sys.stderr)


# loading

def load(path, top_name):
    if not os.path.isfile(path):
        raise CannotRun(f"{path}: no such file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise CannotRun(f"{path}: cannot be read ({error.strerror})")
    # a GDS stream opens with a 6-byte HEADER record
    if head != b"\x00\x06\x00\x02":
        raise CannotRun(f"{path}: not a GDS file (no GDS header record)")

    # warnings off, the reader prints them with '=' in them
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    layout = db.Layout()
    try:
        layout.read(path, options)
    except RuntimeError as error:
        reason = str(error).splitlines()[0].replace(" in Layout.read", "")
        raise CannotRun(f"{path}: unreadable GDS ({reason})")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CannotRun(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise CannotRun(f"{path}: holds no cell")
        if len(tops) > 1:
            names = " ".join(cell.name for cell in tops)
            raise CannotRun(f"{path}: {len(tops)} top cells ({names}), name one")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


# LU.b

def edge_array(edges):
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in edges.each()]
    return np.array(rows, dtype=float).reshape(-1, 4)


def edge_distances(points, edges):
    """Distance of every point (n, 2) to every edge (m, 4), as (n, m)."""
    start_x, start_y = edges[:, 0], edges[:, 1]
    step_x = edges[:, 2] - start_x
    step_y = edges[:, 3] - start_y
    x = points[:, 0:1] - start_x
    y = points[:, 1:2] - start_y
    t = np.clip((x * step_x + y * step_y) / (step_x * step_x + step_y * step_y), 0.0, 1.0)
    return np.hypot(x - t * step_x, y - t * step_y)


def triangles(polygon):
    result = []
    for piece in polygon.decompose_trapezoids():
        corners = [(point.x, point.y) for point in piece.each_point()]
        for index in range(1, len(corners) - 1):
            result.append((corners[0], corners[index], corners[index + 1]))
    return np.array(result, dtype=float).reshape(-1, 3, 2)


def triangle_bounds(live, edges):
    """Nearest-edge distance at each corner, and a bound on it over the triangle.

    The distance to one edge is convex, so over a triangle it peaks at a
    corner. The distance to the nearest edge is below each of them, which
    makes the smallest of the corner peaks a bound. It is exact where one
    edge is nearest to the whole triangle."""
    reach = np.empty((len(live), 3))
    bound = np.empty(len(live))
    chunk = max(1, 1000000 // len(edges))
    for first in range(0, len(live), chunk):
        part = live[first:first + chunk]
        distances = edge_distances(part.reshape(-1, 2), edges).reshape(len(part), 3, -1)
        reach[first:first + chunk] = distances.min(axis=2)
        bound[first:first + chunk] = distances.max(axis=1).min(axis=1)
    return reach, bound


def farthest_point(polygon, edges, floor, tolerance):
    """Point of the polygon farthest from the nearest edge, and its distance.

    Triangles are split in four until none can beat both the best corner found
    and the floor by the tolerance."""
    live = triangles(polygon)
    best_distance, best_point = -1.0, None
    while len(live):
        reach, bound = triangle_bounds(live, edges)
        index = np.unravel_index(np.argmax(reach), reach.shape)
        if reach[index] > best_distance:
            best_distance, best_point = reach[index], live[index]
        live = live[bound > max(best_distance, floor) + tolerance]

        a, b, c = live[:, 0], live[:, 1], live[:, 2]
        ab, bc, ca = (a + b) / 2, (b + c) / 2, (c + a) / 2
        live = np.concatenate([
            np.stack([a, ab, ca], axis=1),
            np.stack([ab, b, bc], axis=1),
            np.stack([ca, bc, c], axis=1),
            np.stack([ab, bc, ca], axis=1),
        ])
    return best_distance, best_point


def check_lu_b(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    pwell_block = region(layout, top, PWELL_BLOCK)
    psd = region(layout, top, PSD)
    nsd_block = region(layout, top, NSD_BLOCK)
    cont = region(layout, top, CONT)

    # derivations as in the kit's latch-up deck, ties need a contact
    outside_wells = activ - nwell - pwell_block
    n_active = outside_wells - psd - nsd_block
    ties = (outside_wells & psd).overlapping(cont)

    if n_active.is_empty():
        print("LU.b: no N+ Activ outside NWell, nothing to judge")
        return True
    if ties.is_empty():
        box = n_active.bbox()
        print(f"LU.b broken: no substrate tie with contact for the N+ Activ outside NWell "
              f"within {point_text(box.left * dbu, box.bottom * dbu)} to "
              f"{point_text(box.right * dbu, box.top * dbu)} um", file=sys.stderr)
        return False

    edges = edge_array(ties.edges())
    limit = LU_B_LIMIT / dbu
    tolerance = 0.5  # dbu
    areas = []
    for polygon in n_active.each():
        hull = np.array([(point.x, point.y) for point in polygon.each_point_hull()], dtype=float)
        bound = edge_distances(hull, edges).max(axis=0).min()
        areas.append((bound, polygon))
    areas.sort(key=lambda item: -item[0])

    # the bound holds over the hull as over a triangle, and only tie edges
    # within it of the area's box can be nearest to one of its points
    worst_distance = -1.0
    broken = []
    for bound, polygon in areas:
        if bound <= min(worst_distance, limit):
            continue
        box = polygon.bbox()
        near = edges[
            (np.minimum(edges[:, 0], edges[:, 2]) <= box.right + bound)
            & (np.maximum(edges[:, 0], edges[:, 2]) >= box.left - bound)
            & (np.minimum(edges[:, 1], edges[:, 3]) <= box.top + bound)
            & (np.maximum(edges[:, 1], edges[:, 3]) >= box.bottom - bound)
        ]
        distance, point = farthest_point(polygon, near, min(worst_distance, limit), tolerance)
        worst_distance = max(worst_distance, distance)
        if distance > limit:
            broken.append((distance, point, box))

    figure("lu_b_max_um", worst_distance * dbu)
    figure("lu_b_margin_um", LU_B_LIMIT - worst_distance * dbu)
    report([
        f"LU.b broken: N+ Activ at {point_text(point[0] * dbu, point[1] * dbu)} um is "
        f"{distance * dbu:.3f} um from the nearest substrate tie, area "
        f"{point_text(box.left * dbu, box.bottom * dbu)} to "
        f"{point_text(box.right * dbu, box.top * dbu)} um"
        for distance, point, box in sorted(broken, key=lambda item: -item[0])
    ])
    return not broken


# wide-metal spacing

def check_wide(layout, top, rule, layer_name, width, run, space):
    dbu = layout.dbu
    name = rule.lower().replace(".", "_")
    metal = region(layout, top, METAL[layer_name])
    judged = metal - region(layout, top, IND) if layer_name == "TopMetal2" else metal

    # opening by half the width keeps the parts strictly wider than it
    half = int(round(width / 2 / dbu))
    wide = judged.sized(-half).sized(half) & judged
    if wide.is_empty():
        print(f"{rule}: no {layer_name} line wider than {width:g} um, nothing to judge")
        return True

    metal_edges = metal.edges()
    wide_edges = metal_edges & wide.edges()
    window = int(round(SEARCH_FACTOR * space / dbu))
    pairs = wide_edges.separation_check(metal_edges, window, False, db.Metrics.Projection)

    # a space between two wide lines is found from both sides, keep it once
    run_dbu = run / dbu
    found = {}
    for pair in pairs.each():
        overlap = min(pair.first.length(), pair.second.length())
        if overlap > run_dbu:
            box = pair.bbox()
            found[box.to_s()] = (pair.distance() * dbu - space, overlap * dbu, box)
    found = list(found.values())
    if not found:
        print(f"{rule}: no {layer_name} within {SEARCH_FACTOR * space:g} um of a line wider than "
              f"{width:g} um over a run above {run:g} um")
        return True

    margin = min(item[0] for item in found)
    figure(f"{name}_margin_um", margin)
    broken = sorted((item for item in found if item[0] < 0), key=lambda item: item[0])
    report([
        f"{rule} broken: {layer_name} space {margin + space:.3f} um over a run of "
        f"{overlap:.3f} um beside a line wider than {width:g} um, between "
        f"{point_text(box.left * dbu, box.bottom * dbu)} and "
        f"{point_text(box.right * dbu, box.top * dbu)} um"
        for margin, overlap, box in broken
    ])
    return not broken


def main(arguments):
    if len(arguments) not in (1, 2):
        fail("usage: rules.py FILE.gds [TOPCELL]")
    path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else None
    try:
        layout, top = load(path, top_name)
        broken = []
        if not check_lu_b(layout, top):
            broken.append("LU.b")
        for rule in WIDE_RULES:
            if not check_wide(layout, top, *rule):
                broken.append(rule[0])
    except CannotRun as error:
        fail(error)
    except Exception as error:
        fail(f"{path}: check stopped with {type(error).__name__} ({error})")

    sys.stdout.flush()
    if broken:
        print(f"rules: broken in {path} {' '.join(broken)}", file=sys.stderr)
        return BROKEN
    return 0


if __name__ == "__main__":
    try:
        import klayout.db as db
    except ImportError:
        fail(f"the klayout module is missing from the Python interpreter {sys.executable}")
    try:
        import numpy as np
    except ImportError:
        fail(f"the numpy module is missing from the Python interpreter {sys.executable}")
    sys.exit(main(sys.argv[1:]))
