#!/usr/bin/env python3
# ============================================================================
# guard_ring.py  Guard ring check of the pass device array
# ============================================================================

import argparse
import math
import os
import sys

import klayout.db as db

DESCRIPTION = """\
Checks that a closed p+ guard ring of tap, licon1 and li1 encloses every pass
device of a SKY130 cell and is tied to one labelled net.

  pass device  pfet gate, poly AND diff AND nwell AND psdm, one per polygon
  ring         p+ tap outside the nwell (tap AND psdm NOT nwell), closed when
               a merged ring polygon has holes that hold every pass device
  li1 ring     li1 over the tap ring, closed in the same way
  contacts     licon1 on both the ring tap and its li1; the contact gap is the
               contact-free length between neighbouring cuts, measured along
               the centre line of the ring around each hole holding a pass
               device, and must not exceed --max-contact-gap
  net          the ring net through licon1, li1, mcon, met1, via, met2, via2
               and met3 must carry the --net label and no other label

A break of any width in the tap or li1 ring opens it. Exit status is 0 for
PASS, 1 for FAIL and 2 for ERROR (missing or unreadable GDS, missing cell, no
pass device)."""

# ----------------------------------------------------------------------------
# SKY130 layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon1": (66, 44),
    "li1":    (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "psdm":   (94, 20),
}

# Magic writes labels on the label purpose and ports on the pin purpose, and
# other tools leave texts on the drawing purpose, so all three are read.
TEXT_LAYERS = {
    "li1":  [(67, 5), (67, 16), (67, 20)],
    "met1": [(68, 5), (68, 16), (68, 20)],
    "met2": [(69, 5), (69, 16), (69, 20)],
    "met3": [(70, 5), (70, 16), (70, 20)],
}

STACK = ["ring", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]

GDS_HEADER  = b"\x00\x06\x00\x02"
GZIP_HEADER = b"\x1f\x8b"


class InputError(Exception):
    pass


class RingFault(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout input
# ----------------------------------------------------------------------------

def load_cell(path, cell_name):
    if not os.path.isfile(path):
        raise InputError(f"GDS file {path} does not exist")
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise InputError(f"cannot read GDS file {path}: {error.strerror}")
    if not (header.startswith(GDS_HEADER) or header.startswith(GZIP_HEADER)):
        raise InputError(f"{path} is not a GDS stream (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise InputError(f"cannot read GDS file {path}: {reason}")
    if layout.cells() == 0:
        raise InputError(f"GDS file {path} holds no cells")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"cell {cell_name} is not in {path}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            names = ", ".join(layout.cell(index).name for index in tops)
            raise InputError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
        cell = layout.cell(tops[0])

    # The cell is flattened in memory, so every net and text lives in one
    # circuit and a probe on the ring finds the whole net.
    cell.flatten(True)
    return layout, cell


# Shapes that touch only at a corner stay apart, because a ring closed through
# a single point is not closed in silicon.
def solid(region):
    region.min_coherence = True
    region.merge()
    return region


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return solid(db.Region(cell.begin_shapes_rec(index)))


# ----------------------------------------------------------------------------
# Ring geometry
# ----------------------------------------------------------------------------

def holes_of(polygon):
    region = db.Region()
    for index in range(polygon.holes()):
        region.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return solid(region)


def closed_loops(region, gates):
    """Polygons of region whose holes hold every gate."""
    return [polygon for polygon in region.each()
            if polygon.holes() > 0 and gates.not_inside(holes_of(polygon)).is_empty()]


def inner_point(polygon):
    piece = next(db.Region(polygon).decompose_trapezoids_to_region().each())
    points = list(piece.each_point_hull())
    return db.Point(sum(point.x for point in points) // len(points),
                    sum(point.y for point in points) // len(points))


def ring_width(ring, hole):
    """Narrowest ring width around one hole, in database units."""
    hole_region = db.Region(hole)
    filled = hole_region + ring
    low, high = 0, max(ring.bbox().width(), ring.bbox().height())
    while high - low > 1:
        middle = (low + high) // 2
        if (hole_region.sized(middle) - filled).is_empty():
            low = middle
        else:
            high = middle
    return max(low, 1)


def centre_line(ring, hole):
    grown = db.Region(hole).sized(ring_width(ring, hole) // 2)
    polygon = max(grown.each(), key=lambda item: item.area())
    return list(polygon.each_point_hull())


def largest_gap(loop, ring, cuts):
    """Largest contact-free stretch along a closed loop of points.

    Each cut covers its projection onto the nearest stretch of the loop, if
    the straight way there stays on the ring. Returns the length and the loop
    point at the middle of the largest stretch.
    """
    segments = []
    start = 0.0
    for index, head in enumerate(loop):
        tail = loop[(index + 1) % len(loop)]
        length = math.hypot(tail.x - head.x, tail.y - head.y)
        if length > 0:
            segments.append((head, tail, length, start))
            start += length
    perimeter = start

    covered = []
    for cut in cuts:
        corners = list(cut.each_point_hull())
        centre = cut.bbox().center()
        reaches = []
        for head, tail, length, offset in segments:
            ux, uy = (tail.x - head.x) / length, (tail.y - head.y) / length
            along = min(max((centre.x - head.x) * ux + (centre.y - head.y) * uy, 0.0), length)
            foot = db.DPoint(head.x + along * ux, head.y + along * uy)
            reaches.append((foot.distance(db.DPoint(centre.x, centre.y)), foot, along, ux, uy))
        nearest = min(reach[0] for reach in reaches)

        for (distance, foot, along, ux, uy), (head, tail, length, offset) in zip(reaches, segments):
            if distance > nearest + 1.0:
                continue
            path = db.Edges(db.Edge(centre, db.Point(round(foot.x), round(foot.y))))
            if not path.outside_part(ring).is_empty():
                continue
            projections = [(point.x - head.x) * ux + (point.y - head.y) * uy for point in corners]
            low, high = max(min(projections), 0.0), min(max(projections), length)
            if low > high:
                low = high = along
            covered.append((offset + low, offset + high))

    if not covered:
        return perimeter, point_at(segments, perimeter, perimeter / 2)

    covered.sort()
    merged = [list(covered[0])]
    for low, high in covered[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])

    gap, gap_start = perimeter - merged[-1][1] + merged[0][0], merged[-1][1]
    for before, after in zip(merged, merged[1:]):
        if after[0] - before[1] > gap:
            gap, gap_start = after[0] - before[1], before[1]
    return gap, point_at(segments, perimeter, gap_start + gap / 2)


def point_at(segments, perimeter, position):
    position %= perimeter
    for head, tail, length, offset in segments:
        if position <= offset + length:
            fraction = (position - offset) / length
            return db.DPoint(head.x + fraction * (tail.x - head.x),
                             head.y + fraction * (tail.y - head.y))
    head = segments[0][0]
    return db.DPoint(head.x, head.y)


# ----------------------------------------------------------------------------
# Ring net
# ----------------------------------------------------------------------------

def extract_nets(layout, cell):
    for spec in list(LAYERS.values()) + [spec for specs in TEXT_LAYERS.values() for spec in specs]:
        layout.layer(*spec)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.find_layer(*spec), name) for name, spec in LAYERS.items()}
    ring = (layers["tap"] & layers["psdm"]) - layers["nwell"]
    l2n.register(ring, "ring")
    layers["ring"] = ring

    for name in STACK:
        l2n.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])

    texts = []
    for conductor, specs in TEXT_LAYERS.items():
        for layer, datatype in specs:
            text_layer = l2n.make_text_layer(layout.find_layer(layer, datatype), f"{conductor}_text_{layer}_{datatype}")
            l2n.connect(layers[conductor], text_layer)
            texts.append(text_layer)

    l2n.extract_netlist()
    return l2n, ring, texts


def labels_on(l2n, ring_layer, texts, polygon):
    net = l2n.probe_net(ring_layer, inner_point(polygon))
    if net is None:
        raise InputError("guard ring net could not be probed")
    names = set()
    for text_layer in texts:
        found = db.Shapes()
        l2n.shapes_of_net(net, text_layer, True, found)
        names.update(shape.text_string for shape in found.each() if shape.is_text())
    return names


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def um(value, dbu):
    return f"{value * dbu:.3f}"


def check_ring(polygon, gates, layers, net_labels, options, dbu):
    """Raises RingFault for one closed tap ring, or returns its largest gap."""
    ring = db.Region(polygon)

    if not closed_loops(solid(layers["li1"] & ring), gates):
        raise RingFault("li1 over the guard ring is open")

    cuts = solid(layers["licon1"] & ring & layers["li1"])
    if cuts.is_empty():
        raise RingFault("guard ring has no licon1 contacts between tap and li1")

    worst, worst_point = 0.0, None
    for hole in holes_of(polygon).each():
        if gates.inside(db.Region(hole)).is_empty():
            continue
        gap, point = largest_gap(centre_line(ring, hole), ring, list(cuts.each()))
        if gap > worst:
            worst, worst_point = gap, point

    if worst > options.max_contact_gap / dbu + 1e-6:
        raise RingFault(f"guard ring contact gap {um(worst, dbu)} um exceeds "
                        f"{options.max_contact_gap:.3f} um near "
                        f"({um(worst_point.x, dbu)}, {um(worst_point.y, dbu)})")

    others = sorted(net_labels - {options.net})
    if not net_labels:
        raise RingFault(f"guard ring carries no net label (expected {options.net})")
    if options.net not in net_labels:
        raise RingFault(f"guard ring is on net {', '.join(others)}, not {options.net}")
    if others:
        raise RingFault(f"guard ring net {options.net} is shorted to {', '.join(others)}")
    return worst


def run(options):
    layout, cell = load_cell(options.gds, options.cell)
    dbu = layout.dbu
    layers = {name: shapes(layout, cell, name) for name in LAYERS}

    # Pass devices
    gates = solid(layers["poly"] & layers["diff"] & layers["nwell"] & layers["psdm"])
    count = gates.count()
    if count == 0:
        raise InputError(f"cell {cell.name} has no pass device (pfet gate of poly over diff in nwell with psdm)")

    # Tap rings
    taps = solid((layers["tap"] & layers["psdm"]) - layers["nwell"])
    if taps.is_empty():
        raise RingFault("no closed guard ring: there is no p+ tap outside the nwell")
    looped = [polygon for polygon in taps.each() if polygon.holes() > 0]
    around = [polygon for polygon in looped
              if not gates.inside(holes_of(polygon)).is_empty()]
    if not around:
        raise RingFault("no closed guard ring: the p+ tap forms no closed loop around the pass devices")
    rings = closed_loops(taps, gates)
    if not rings:
        best = max(around, key=lambda polygon: gates.inside(holes_of(polygon)).count())
        missed = gates.not_inside(holes_of(best))
        where = missed.bbox().center()
        raise RingFault(f"guard ring does not enclose {missed.count()} of {count} pass devices "
                        f"(first near {um(where.x, dbu)}, {um(where.y, dbu)})")

    # Innermost ring first, and the first that passes is reported
    rings.sort(key=lambda polygon: polygon.bbox().area())
    l2n, ring_layer, texts = extract_nets(layout, cell)
    faults = []
    for polygon in rings:
        net_labels = labels_on(l2n, ring_layer, texts, polygon)
        try:
            gap = check_ring(polygon, gates, layers, net_labels, options, dbu)
        except RingFault as fault:
            faults.append(fault)
            continue
        box = polygon.bbox()
        return (f"ring {um(box.width(), dbu)} x {um(box.height(), dbu)} um encloses "
                f"{count} pass devices, net {options.net}, largest contact gap "
                f"{um(gap, dbu)} um (limit {options.max_contact_gap:.3f} um)")
    raise faults[0]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"guard_ring: ERROR {message}")
        sys.exit(2)


def positive(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive length")
    return value


def net_name(text):
    if not text.strip():
        raise argparse.ArgumentTypeError("the net name is empty")
    return text


def main(argv=None):
    parser = Parser(prog="guard_ring.py", description=DESCRIPTION,
                    formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", metavar="GDS", help="layout to check")
    parser.add_argument("--cell", metavar="NAME", help="cell to check (default: the only top cell)")
    parser.add_argument("--net", type=net_name, default="VSS", help="net label the ring must carry (default: VSS)")
    parser.add_argument("--max-contact-gap", type=positive, default=1.0, metavar="UM",
                        help="longest stretch of ring without a contact in um (default: 1.0)")
    options = parser.parse_args(argv)

    try:
        summary = run(options)
    except InputError as error:
        print(f"guard_ring: ERROR {error}")
        return 2
    except RingFault as fault:
        print(f"guard_ring: FAIL {fault}")
        return 1
    except Exception as error:
        print(f"guard_ring: ERROR check stopped on {type(error).__name__}: {error}")
        return 2
    print(f"guard_ring: PASS {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
