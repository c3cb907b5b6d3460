import argparse
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.ndimage import maximum_filter1d

from draw import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL3_LABEL, METAL3_PIN, METAL4,
                  METAL5, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK, TOPMETAL2, VIA1, VIA2, VIA3, VIA4)

LU_B_LIMIT = 20.0

# accuracy: the LU.b figure is reached by a point of N+ active and lies at
# most LU_B_TOLERANCE under the farthest one, so within 0.02 um as printed.
# Spaces are exact to the database unit, and a run is judged to within one
# sample step.
LU_B_TOLERANCE = 0.01
SAMPLE_STEP = 0.01

# kit deck M1.e, Mn.e and Mn.f (rule_decks/beol), TM2.bR (recommended rule)
WIDE_CASES = [
    # name, layer, label, width above, run above, limit
    ("metal1_wide_space_um", METAL1, "Metal1", 0.3, 1.0, 0.22),
    ("metal2_wide_space_um", METAL2, "Metal2", 0.39, 1.0, 0.24),
    ("metal3_wide_space_um", METAL3, "Metal3", 0.39, 1.0, 0.24),
    ("metal4_wide_space_um", METAL4, "Metal4", 0.39, 1.0, 0.24),
    ("metal5_wide_space_um", METAL5, "Metal5", 0.39, 1.0, 0.24),
    ("metal2_wide10_space_um", METAL2, "Metal2", 10.0, 10.0, 0.6),
    ("metal3_wide10_space_um", METAL3, "Metal3", 10.0, 10.0, 0.6),
    ("metal4_wide10_space_um", METAL4, "Metal4", 10.0, 10.0, 0.6),
    ("metal5_wide10_space_um", METAL5, "Metal5", 10.0, 10.0, 0.6),
    ("topmetal2_wide_space_um", TOPMETAL2, "TopMetal2", 5.0, 50.0, 5.0),
]

# spaces up to this multiple of the limit are searched
REACH = 5.0

# current densities for 11 years at 105 C (process specification, section
# "Maximum Current Densities"), in mA per um of width or per cut
DENSITY_METAL1 = 1.0
DENSITY_METAL = 2.0
DENSITY_CONT = 0.3
DENSITY_VIA = 0.4

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]
METAL3_TEXTS = [METAL3, METAL3_PIN, METAL3_LABEL]
SUPPLIES = {"vdd": "pmos", "vss": "nmos"}


class RulesError(Exception):
    pass


def load(path, cell_name=None):
    if not Path(path).is_file():
        raise RulesError(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"cannot read {path}: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"no cell {cell_name} in {path}")
        return layout, cell

    tops = list(layout.top_cells())
    if not tops:
        raise RulesError(f"{path} holds no cell")
    if len(tops) > 1:
        names = " ".join(sorted(cell.name for cell in tops))
        raise RulesError(f"{path} has several top cells ({names}), name one")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def segments(region):
    rows = [(edge.x1, edge.y1, edge.x2, edge.y2) for edge in region.edges()]
    return np.array(rows, dtype=float).reshape(-1, 4)


# lu.b

def nplus_and_ties(layout, cell):
    # nact_fet and ptap as ihp-sg13g2.drc derives them for LU.b
    # (rule_decks/feol/7_2_latchup.drc). nmosHV draws no implant layer, so
    # its Activ is N+ wherever pSD is absent, and ptap1 draws pSD over its
    # Activ. nSD drawing (7/0) takes no part in the deck's N+, only nSD.block.
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    pwell = db.Region(cell.bbox().enlarged(1, 1))
    pwell -= flat(layout, cell, PWELL_BLOCK) + flat(layout, cell, NWELL)

    nplus = (activ - (psd + flat(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return nplus, ties


def nearest(points, lines):
    """Distance from each point to the nearest of the segments."""
    start = lines[:, :2]
    along = lines[:, 2:] - start
    length2 = np.maximum((along**2).sum(axis=1), 1e-12)
    result = np.empty(len(points))
    chunk = max(1, 2_000_000 // max(1, len(lines)))
    for first in range(0, len(points), chunk):
        offset = points[first:first + chunk, None, :] - start[None, :, :]
        t = np.clip((offset * along).sum(axis=2) / length2, 0.0, 1.0)
        gap = offset - t[:, :, None] * along[None, :, :]
        result[first:first + chunk] = np.sqrt((gap**2).sum(axis=2)).min(axis=1)
    return result


def extent(box):
    return box.left, box.bottom, box.right, box.top


def split(boxes):
    children = []
    for left, bottom, right, top in boxes:
        width, height = right - left, top - bottom
        longest = max(width, height)
        xs = [left, (left + right) // 2, right] if width > 1 and 2 * width >= longest else [left, right]
        ys = [bottom, (bottom + top) // 2, top] if height > 1 and 2 * height >= longest else [bottom, top]
        for x0, x1 in zip(xs, xs[1:]):
            for y0, y1 in zip(ys, ys[1:]):
                children.append((x0, y0, x1, y1))
    return children


def farthest_from_ties(nplus, ties, tolerance):
    """Largest distance from a point of nplus to ties, in database units.

    The deck marks only N+ that touches no tie grown by the limit, so a
    long strip with one end near a tie passes it. The farthest point is
    found here by branch and bound over boxes: no point of a box lies
    farther than its centre's distance plus its half diagonal, and the
    corners of nplus cut by each box give the reached figure.
    """
    lines = segments(ties)
    boxes = [extent(polygon.bbox()) for polygon in nplus.each()]
    best, best_point = -1.0, None

    while boxes:
        # each box carries its number, so its cut of nplus stays apart
        grid = db.Region()
        for number, box in enumerate(boxes):
            grid.insert(db.BoxWithProperties(db.Box(*box), {0: number}))
        pieces = grid.and_(nplus, db.Region.NoPropertyConstraint)

        kept, vertices = set(), []
        for piece in pieces.each():
            kept.add(piece.properties()[0])
            vertices.extend((point.x, point.y) for point in piece.each_point_hull())
        if not kept:
            break
        vertices = np.array(vertices, dtype=float)
        reached = nearest(vertices, lines)
        index = int(np.argmax(reached))
        if reached[index] > best:
            best, best_point = float(reached[index]), vertices[index]

        kept = [boxes[number] for number in sorted(kept)]
        array = np.array(kept, dtype=float)
        centres = (array[:, :2] + array[:, 2:]) / 2
        radius = np.hypot(array[:, 2] - array[:, 0], array[:, 3] - array[:, 1]) / 2
        bound = nearest(centres, lines) + radius
        boxes = split([box for box, high in zip(kept, bound > best + tolerance) if high])

    return best, best_point


def measure_lu_b(layout, cell):
    nplus, ties = nplus_and_ties(layout, cell)
    if nplus.is_empty():
        raise RulesError("no N+ active outside NWell (Activ 1/0 without pSD 14/0)")
    if ties.is_empty():
        raise RulesError("N+ active but no substrate tie (Activ 1/0 under pSD 14/0 outside NWell)")
    distance, point = farthest_from_ties(nplus, ties, LU_B_TOLERANCE / layout.dbu)
    return distance * layout.dbu, point * layout.dbu


# wide-line spacing

def cast(starts, direction, lines, outward, reach):
    """Distance along direction from each start to the first metal edge
    entered; inf when none lies within reach or when the start lies inside
    metal (the first edge crossed is one left)."""
    along = lines[:, 2:] - lines[:, :2]
    denominator = direction[0] * along[:, 1] - direction[1] * along[:, 0]
    usable = np.abs(denominator) > 1e-9
    along, denominator, entering = along[usable], denominator[usable], outward[usable] @ direction < 0
    origin = lines[usable, :2]

    result = np.full(len(starts), np.inf)
    if not len(along):
        return result
    chunk = max(1, 2_000_000 // len(along))
    for first in range(0, len(starts), chunk):
        offset = origin[None, :, :] - starts[first:first + chunk, None, :]
        distance = (offset[:, :, 0] * along[None, :, 1] - offset[:, :, 1] * along[None, :, 0]) / denominator
        position = (offset[:, :, 0] * direction[1] - offset[:, :, 1] * direction[0]) / denominator
        hit = (distance > 0.5) & (distance <= reach) & (position >= 0.0) & (position <= 1.0)
        enter = np.where(hit & entering, distance, np.inf).min(axis=1)
        leave = np.where(hit & ~entering, distance, np.inf).min(axis=1)
        result[first:first + chunk] = np.where(enter <= leave, enter, np.inf)
    return result


def wide_space(metal, width, run, reach, step):
    """Smallest space held beside a line wider than width over a run above
    run, as (space, point) in database units; None with no wide line and
    (inf, None) with no such space within reach.

    The wide part is found as the kit deck does (shrink and grow by half the
    width), but the deck's sep check is shielded by that part's own edge
    and misses the space between two wide lines. Rays are cast outward from
    every edge of the wide part at each step instead, and the space over a
    run is the largest one seen inside a window longer than the run, so a
    neighbour that jogs is held to its farthest part."""
    half = int(round(width / 2))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None

    lines = segments(metal)
    along = lines[:, 2:] - lines[:, :2]
    outward = np.column_stack((-along[:, 1], along[:, 0]))
    low = np.minimum(lines[:, :2], lines[:, 2:])
    high = np.maximum(lines[:, :2], lines[:, 2:])

    best, best_point = np.inf, None
    for start_x, start_y, end_x, end_y in segments(wide):
        start, end = np.array([start_x, start_y]), np.array([end_x, end_y])
        length = math.dist(start, end)
        if length <= run:
            continue
        direction = (end - start) / length
        normal = np.array([-direction[1], direction[0]])

        sweep = np.array([start, end, start + reach * normal, end + reach * normal])
        near = np.all((high >= sweep.min(axis=0)) & (low <= sweep.max(axis=0)), axis=1)
        count = max(1, int(round(length / step)))
        pitch = length / count
        starts = start + np.outer((np.arange(count) + 0.5) * pitch, direction)
        space = cast(starts, normal, lines[near], outward[near], reach)

        window = int(run // pitch) + 1
        if window > count:
            continue
        held = maximum_filter1d(space, window, mode="constant", cval=np.inf)
        index = int(np.argmin(held))
        if held[index] < best:
            best, best_point = float(held[index]), starts[index]
    return best, best_point


def measure_wide(layout, cell, layer, width, run, limit):
    dbu = layout.dbu
    found = wide_space(flat(layout, cell, layer), width / dbu, run / dbu,
                       REACH * limit / dbu, SAMPLE_STEP / dbu)
    if found is None:
        return None
    space, point = found
    return space * dbu, None if point is None else point * dbu


# output path current
#
# Each net is traced from its Metal3 label through Via1 to Via4 over Metal1 to
# Metal5 (contacts are not followed, so devices keep their nets apart). An
# output unit is an Activ island under a gate with contacts on out's Metal1
# and on vdd's (pmos) or vss's (nmos). For each unit and net its strip is the
# net's Metal1 over the unit's contacts, its straps the net's Metal2 over the
# strip's Via1, and its Via2 those on the straps. Each cut count and width is
# taken at the worst unit and multiplied by the number of units. The lanes are
# the Metal3 under the label and under the units' Via2, joined by the Metal4
# trunks that reach them through Via3, and each lane-trunk crossing counts its
# own Via3. The figure is the smallest of all these times their densities.

def label_points(layout, cell, net):
    points = []
    for layer in METAL3_TEXTS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == net:
                points.append(shapes.trans() * shape.text_pos)
            shapes.next()
    return points


def trace(metals, vias, net, points):
    seeds = db.Region([db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
                       for point in points])
    found = [db.Region() for _ in metals]
    found[2] = metals[2].interacting(seeds)
    if found[2].is_empty():
        raise RulesError(f"label {net} lies on no Metal3 (30/0)")
    count = -1
    while count != sum(region.count() for region in found):
        count = sum(region.count() for region in found)
        for index, via in enumerate(vias):
            cuts = via.interacting(found[index]) + via.interacting(found[index + 1])
            found[index] = metals[index].interacting(found[index] + cuts)
            found[index + 1] = metals[index + 1].interacting(found[index + 1] + cuts)
    return found, seeds


def narrowest(region):
    """Narrowest width in database units, the closest pair of facing edges
    that KLayout's width check reports."""
    pairs = region.width_check(10**9)
    if pairs.is_empty():
        raise RulesError("a path polygon has no width")
    return min(pair.distance() for pair in pairs.each())


def output_units(layout, cell, nets):
    activ = flat(layout, cell, ACTIV)
    gates = activ & flat(layout, cell, GATPOLY)
    contacts = flat(layout, cell, CONT)
    contacts.merged_semantics = False
    units = {"pmos": [], "nmos": []}
    for island in activ.interacting(gates).each():
        island = db.Region(island)
        cuts = contacts.interacting(island)
        if nets["out"][0].interacting(cuts).is_empty():
            continue
        for supply, kind in SUPPLIES.items():
            if not nets[supply][0].interacting(cuts).is_empty():
                units[kind].append(cuts)
    return units


def terminal(cuts, metals, vias):
    """Cut counts and narrowest widths (database units) from a unit's contacts
    to the Metal3 lane on one net."""
    strip = metals[0].interacting(cuts)
    via1 = vias[0].interacting(strip).interacting(metals[1])
    straps = metals[1].interacting(via1)
    via2 = vias[1].interacting(straps).interacting(metals[2])
    if strip.is_empty() or via1.is_empty() or via2.is_empty():
        raise RulesError("an output unit's strip does not reach its Metal3 lane")
    return {"contacts": cuts.interacting(strip).count(), "metal1": narrowest(strip),
            "via1": via1.count(), "metal2": narrowest(straps), "via2": via2.count(),
            "lanes": metals[2].interacting(via2)}


def path_current(dbu, net, nets, units, vias):
    """Current in mA that net's output path carries, and the words behind it."""
    metals, seeds = nets[net]
    kinds = ["pmos", "nmos"] if net == "out" else [SUPPLIES[net]]
    links = []
    lanes = metals[2].interacting(seeds)
    for kind in kinds:
        if not units[kind]:
            supply = "vdd" if kind == "pmos" else "vss"
            raise RulesError(f"no {kind} output unit between out and {supply}")
        parts = [terminal(cuts, metals, vias) for cuts in units[kind]]
        count = len(parts)
        for name, density, label in (("contacts", DENSITY_CONT, "contacts"),
                                     ("via1", DENSITY_VIA, "Via1"), ("via2", DENSITY_VIA, "Via2")):
            least = min(part[name] for part in parts)
            links.append((least * count * density, f"{count} {kind} units x {least} {label}"))
        for name, density, label in (("metal1", DENSITY_METAL1, "Metal1"),
                                     ("metal2", DENSITY_METAL, "Metal2")):
            least = min(part[name] for part in parts) * dbu
            links.append((least * count * density, f"{count} {kind} units x {least:.2f} um {label}"))
        for part in parts:
            lanes += part["lanes"]
    lanes = metals[2].interacting(lanes)
    width = narrowest(lanes) * dbu
    links.append((width * DENSITY_METAL, f"Metal3 lane {width:.2f} um"))

    if lanes.count() > 1:
        via3 = vias[2].interacting(lanes)
        trunks = metals[3].interacting(via3)
        if trunks.is_empty():
            raise RulesError(f"the lanes of {net} are not joined on Metal4")
        width = narrowest(trunks) * dbu
        links.append((width * DENSITY_METAL, f"Metal4 trunk {width:.2f} um"))
        crossings = [via3.interacting(db.Region(lane)).interacting(trunks).count()
                     for lane in lanes.each()]
        if min(crossings) == 0:
            raise RulesError(f"a lane of {net} does not reach a Metal4 trunk")
        links.append((min(crossings) * DENSITY_VIA, f"{min(crossings)} Via3 at a lane"))

    current, words = min(links, key=lambda link: link[0])
    return current, words


def measure_output_path(layout, cell):
    metals = [flat(layout, cell, layer) for layer in METALS]
    vias = [flat(layout, cell, layer) for layer in VIAS]
    for via in vias:
        via.merged_semantics = False
    nets = {}
    for net in ("out", *SUPPLIES):
        points = label_points(layout, cell, net)
        if not points:
            raise RulesError(f"no Metal3 label {net}")
        nets[net] = trace(metals, vias, net, points)
    units = output_units(layout, cell, {net: found for net, (found, _) in nets.items()})
    return {net: path_current(layout.dbu, net, nets, units, vias) for net in nets}, units


# report

def verdict(met):
    return "met" if met else "not met"


def report(layout, cell, path=True):
    lines = []
    if path:
        currents, units = measure_output_path(layout, cell)
        for net, (current, words) in currents.items():
            lines.append(f"{net}_path_ma = {current:.2f}  # limited by {words}")
        net, (current, words) = min(currents.items(), key=lambda item: item[1][0])
        lines.append(f"output_path_ma = {current:.2f}  # on {net}, {len(units['pmos'])} pmos "
                     f"and {len(units['nmos'])} nmos output units")

    distance, point = measure_lu_b(layout, cell)
    lines.append(f"lu_b_max_um = {distance:.2f}  # limit {LU_B_LIMIT:.2f} um at most, "
                 f"{verdict(distance <= LU_B_LIMIT)}, farthest N+ at ({point[0]:.3f}, {point[1]:.3f})")

    for name, layer, label, width, run, limit in WIDE_CASES:
        found = measure_wide(layout, cell, layer, width, run, limit)
        case = f"{label} line wider than {width:g} um over a run above {run:g} um"
        if found is None:
            lines.append(f"{name}: no {label} line wider than {width:g} um")
        elif found[1] is None:
            lines.append(f"{name}: no space under {REACH * limit:g} um beside a {case}")
        else:
            space, point = found
            lines.append(f"{name} = {space:.3f}  # limit {limit:.2f} um at least, "
                         f"{verdict(space >= limit - 1e-9)}, at ({point[0]:.3f}, {point[1]:.3f})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 layout/rules.py",
        description="Measure LU.b, the wide-line spaces and the output path current of a GDS layout.",
    )
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?", help="top cell; default the single top cell")
    parser.add_argument("--no-path", dest="path", action="store_false",
                        help="leave out the output path current, for a layout without the output stage")
    options = parser.parse_args(argv)

    try:
        layout, cell = load(options.gds, options.cell)
        if cell.bbox().empty():
            raise RulesError(f"cell {cell.name} in {options.gds} is empty")
        lines = report(layout, cell, options.path)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    print(f"# {options.gds}, cell {cell.name}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
