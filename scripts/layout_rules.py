#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_rules.py  --  latch-up LU.b and wide-metal spacing on GDS
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

# ---- front-end layers (GDS layer, datatype) ------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

# ---- LU.b ------------------------------------------------------------------------
LU_B_LIMIT_UM = 20.0
DISK_VERTICES = 128

# N+ Activ with no substrate tie anywhere in the layouts is reported at this
# distance, far beyond any die, so that the row fails on a figure rather than on
# a missing one.
NO_TIE_UM = 1.0e6


class WideRule:
    def __init__(self, name, layer, classes, skip_ind=False):
        self.name = name
        self.layer = layer
        self.classes = classes
        self.skip_ind = skip_ind

    @property
    def figure(self):
        return "wide_space_" + self.name.lower()


# ---- wide-metal spacing: (line wider than, run above, space) in um ---------------
THIN_METAL = [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]
MID_METAL  = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]
TOP_METAL  = [(5.0, 50.0, 5.0)]

WIDE_RULES = [
    WideRule("Metal1",    (8, 0),   THIN_METAL),
    WideRule("Metal2",    (10, 0),  MID_METAL),
    WideRule("Metal3",    (30, 0),  MID_METAL),
    WideRule("Metal4",    (50, 0),  MID_METAL),
    WideRule("Metal5",    (67, 0),  MID_METAL),
    WideRule("TopMetal2", (134, 0), TOP_METAL, skip_ind=True),
]


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_layout(path):
    """The layout in path and its one top cell."""
    path = Path(path)
    if not path.exists():
        raise LayoutError(f"{path}: no such file")
    if not path.is_file():
        raise LayoutError(f"{path}: not a file")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"{path}: cannot be read ({error.strerror})")
    if not head:
        raise LayoutError(f"{path}: empty file")
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({str(error).strip()})")

    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), expected exactly one")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: top cell {top.name} holds no shapes")
    return layout, top


def flat_region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def place(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um"


# ------------------------------------------------------------------------------
# LU.b: N+ Activ outside a well against pSD substrate ties
# ------------------------------------------------------------------------------

def disk(radius):
    points = []
    for step in range(DISK_VERTICES):
        angle = 2.0 * math.pi * step / DISK_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    """The part of nplus farther than radius (dbu) from every tie."""
    # Only ties within radius of nplus can cover it, so clip them first to keep
    # the Minkowski sum small on a full block.
    window = db.Region(nplus.bbox().enlarged(radius + 1, radius + 1))
    near = ties & window
    if near.is_empty():
        return nplus.dup()
    return nplus - near.minkowski_sum(disk(radius))


def farthest_distance(nplus, ties, low, high):
    """Smallest distance (dbu) in (low, high] that covers all of nplus, and the part left at one less."""
    left = uncovered(nplus, ties, low) if low > 0 else nplus.dup()
    while not uncovered(nplus, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        rest = uncovered(nplus, ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, left = middle, rest
    return high, left


def upper_bound(nplus, ties):
    """A distance (dbu) within which some tie covers all of nplus."""
    box = nplus.bbox()
    anchor = next(ties.each()).point_hull(0)
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    reach = max(anchor.distance(corner) for corner in corners) / math.cos(math.pi / DISK_VERTICES)
    return int(math.ceil(reach)) + 2


def latchup(layout, top, path, report):
    """(worst distance in um, violating N+ areas) of one layout."""
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    not_substrate = flat_region(layout, top, NWELL) + flat_region(layout, top, PWELL_BLOCK)

    # N+ is Activ not covered by pSD. Magic writes no nSD for its NMOS, so that
    # marker is not required.
    nplus = activ - psd - flat_region(layout, top, NSD_BLOCK) - not_substrate
    ties = (activ & psd) - not_substrate
    nplus.merge()
    ties.merge()
    if nplus.is_empty():
        return 0.0, 0

    areas = [db.Region(polygon) for polygon in nplus.each()]
    if ties.is_empty():
        for area in areas:
            report(f"{path}: LU.b N+ Activ at {place(layout, area.bbox())} "
                   f"and no substrate tie in the layout")
        return NO_TIE_UM, len(areas)

    limit = to_dbu(layout, LU_B_LIMIT_UM)
    outside = uncovered(nplus, ties, limit)
    if outside.is_empty():
        worst, _ = farthest_distance(nplus, ties, 0, limit)
        return worst * layout.dbu, 0

    worst = 0
    violating = [area for area in areas if not (area & outside).is_empty()]
    for area in violating:
        distance, left = farthest_distance(area, ties, limit, upper_bound(area, ties))
        worst = max(worst, distance)
        report(f"{path}: LU.b N+ Activ at {place(layout, area.bbox())} is "
               f"{distance * layout.dbu:.3f} um from the nearest substrate tie near "
               f"{place(layout, left.bbox())}, limit {LU_B_LIMIT_UM:g} um")
    return worst * layout.dbu, len(violating)


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def parallel_run(pair):
    """Length over which the two edges of a pair project onto each other."""
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    unit_x = (first.p2.x - first.p1.x) / length
    unit_y = (first.p2.y - first.p1.y) / length
    along = sorted((point.x - first.p1.x) * unit_x + (point.y - first.p1.y) * unit_y
                   for point in (second.p1, second.p2))
    return max(0.0, min(along[1], length) - max(along[0], 0.0))


def wide_spacing(layout, top, rule, path, report):
    """Count of places on one layer where a wide line's neighbour is too close."""
    metal = flat_region(layout, top, rule.layer)
    if metal.is_empty():
        return 0
    source = metal - flat_region(layout, top, IND) if rule.skip_ind else metal

    markers = db.Region()
    findings = []
    for width, run, space in rule.classes:
        half = to_dbu(layout, width / 2.0)
        wide = source.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # Shielding is off because the wide part lies on its own line's edges and
        # would hide a wide neighbour or a notch from the check.
        pairs = metal.separation_check(wide, to_dbu(layout, space), False, db.Metrics.Projection,
                                       None, to_dbu(layout, run) + 1, None, False)
        for pair in pairs.each():
            marker = pair.polygon(1)
            markers.insert(marker)
            findings.append((marker.bbox(), pair.distance(), parallel_run(pair), width, run, space))

    markers.merge()
    for piece in markers.each():
        box = piece.bbox()
        hits = [finding for finding in findings if finding[0].overlaps(box)]
        gap = min(hit[1] for hit in hits) * layout.dbu
        _, _, length, width, run, space = max(hits, key=lambda hit: (hit[5], hit[2]))
        report(f"{path}: {rule.name} space {gap:.3f} um beside a line wider than {width:g} um "
               f"over {length * layout.dbu:.3f} um at {place(layout, box)}, "
               f"needs {space:g} um above {run:g} um of run")
    return markers.count()


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def measure(paths, report):
    worst_um = 0.0
    lub_count = 0
    per_layer = {rule.figure: 0 for rule in WIDE_RULES}
    layouts = [(path, *read_layout(path)) for path in paths]
    for path, layout, top in layouts:
        distance, count = latchup(layout, top, path, report)
        worst_um = max(worst_um, distance)
        lub_count += count
        for rule in WIDE_RULES:
            per_layer[rule.figure] += wide_spacing(layout, top, rule, path, report)

    figures = {
        "lub_worst_um": f"{worst_um:.3f}",
        "lub_violations": str(lub_count),
        "wide_space_violations": str(sum(per_layer.values())),
    }
    figures.update({name: str(count) for name, count in per_layer.items()})
    return figures


def netlist_cells(path):
    """Names of the subcircuits that the netlist in path defines."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LayoutError(f"{path}: cannot be read ({error.strerror or error})")
    names = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1])
    if not names:
        raise LayoutError(f"{path}: defines no subcircuit")
    return names


def check_against_netlist(paths, netlist):
    """Each layout's top cell must be a subcircuit of the netlist whose rows
    these figures join, so that the rules are measured on the cells simulated."""
    names = netlist_cells(netlist)
    for path in paths:
        _, top = read_layout(path)
        if top.name not in names:
            raise LayoutError(f"{path}: top cell {top.name} is not in {netlist}")


def main(argv):
    args = list(argv[1:])
    netlist = None
    if args[:1] == ["--netlist"]:
        if len(args) < 2:
            args = []
        else:
            netlist = args[1]
            args = args[2:]
    if not args:
        print("usage: layout_rules.py [--netlist CELLS.spice] LAYOUT.gds [LAYOUT.gds ...]",
              file=sys.stderr)
        return 2

    def report(line):
        print(line, file=sys.stderr)

    try:
        if netlist is not None:
            check_against_netlist(args, netlist)
        figures = measure(args, report)
    except LayoutError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2

    width = max(len(name) for name in figures)
    for name, value in figures.items():
        print(f"{name:<{width}} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
