import math

import klayout.db as db

from kusp.check import CheckError, Finding, layer_region
from kusp.kit import KitError

WIDE_METAL_RULES = {
    "Metal1": ("M1_e", "M1_f"),
    "Metal2": ("Mn_e", "Mn_f"),
    "Metal3": ("Mn_e", "Mn_f"),
    "Metal4": ("Mn_e", "Mn_f"),
    "Metal5": ("Mn_e", "Mn_f"),
    "TopMetal2": ("TM2_bR",),
}


def rule(kit, name):
    try:
        return kit.rule(name)
    except KitError as error:
        raise CheckError(str(error)) from None


def region(layout, cell, kit, name):
    try:
        return layer_region(layout, cell, kit, name)
    except KitError as error:
        raise CheckError(str(error)) from None


# LATCH-UP LU.b


def circle(radius):
    """A polygon inscribed in a circle of the radius in database units, with a vertex on each axis."""
    steps = math.pi / math.acos(1 - 1 / radius)
    count = 4 * math.ceil(steps / 4)
    points = []
    for i in range(count):
        angle = 2 * math.pi * i / count
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def nearest(point, edges):
    spot = db.DPoint(point.x, point.y)
    return min(edge.euclidian_distance(spot) for edge in edges)


def reach(ties, radius):
    return ties.minkowski_sum(circle(radius))


def farthest(piece, ties, tie_edges):
    """The greatest distance in database units from a point of the piece to its nearest tie, and that point."""

    # Farthest vertex
    points = piece.each_point_hull()
    distance, where = max(((nearest(point, tie_edges), point) for point in points), key=lambda item: item[0])

    # Halving the interval
    # From one convex tie the farthest point is a vertex of the piece, but between two ties it can lie
    # inside. The margin of 3 units covers the circle polygon, which is within two units of the circle.
    low = distance
    high = distance + piece.bbox().width() + piece.bbox().height() + 3
    nearby = ties.interacting(db.Region(piece.bbox().enlarged(high, high)))
    rest = db.Region(piece) - reach(nearby, distance + 3)
    if rest.is_empty():
        return distance, where
    while high - low > 1:
        middle = (low + high) / 2
        left = db.Region(piece) - reach(nearby, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return high, rest.bbox().center()


def lu_b(layout, cell, kit):
    limit = rule(kit, "LU_b")
    activ = region(layout, cell, kit, "Activ")
    implant = region(layout, cell, kit, "pSD")
    well = region(layout, cell, kit, "NWell")
    contacts = region(layout, cell, kit, "Cont")
    dbu = layout.dbu

    # N+ areas and ties
    nplus = activ - implant - well
    ties = ((activ & implant) - well).overlapping(contacts)
    if nplus.is_empty():
        return []

    # Areas without a tie
    if ties.is_empty():
        findings = []
        for area in nplus.each_merged():
            centre = area.bbox().center()
            text = f"N+ area with no substrate tie in the cell, limit {limit:g} um"
            findings.append(Finding("lu_b", cell.name, centre.x * dbu, centre.y * dbu, text))
        return sorted(findings, key=lambda finding: (finding.x, finding.y))

    # Parts beyond reach
    covered = reach(ties, limit / dbu)
    beyond = nplus - covered
    if beyond.is_empty():
        return []

    # Tie edges as floats
    # An integer Edge rounds its distances to whole units.
    tie_edges = [edge.to_dtype(1) for edge in ties.edges().each()]

    # Farthest point of each area
    # The inscribed circle polygon leaves slivers up to a unit deep just inside the limit; a piece
    # whose farthest point is within a unit of the limit is one of them, not a finding.
    measured = []
    for area in nplus.overlapping(beyond).each_merged():
        pieces = (db.Region(area) - covered).each()
        distance, where = max((farthest(piece, ties, tie_edges) for piece in pieces), key=lambda item: item[0])
        if distance > limit / dbu + 1:
            measured.append((distance * dbu, where.x * dbu, where.y * dbu))

    # Findings, worst first
    findings = []
    for distance, x, y in sorted(measured, key=lambda item: (-item[0], item[1], item[2])):
        text = f"N+ area {distance:.3f} um from the nearest substrate tie, limit {limit:g} um"
        findings.append(Finding("lu_b", cell.name, x, y, text))
    return findings


# WIDE METAL SPACING


def inward(edge, depth):
    """The strip of the given depth on the inner side of a polygon edge (the inside is on its right)."""
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    shift = db.Vector(round(dy * depth / length), round(-dx * depth / length))
    return db.Polygon([edge.p1, edge.p2, edge.p2 + shift, edge.p1 + shift])


def line_width(stretch, metal, depth):
    """Width of the metal behind an edge stretch: the least distance from it to a point that is not metal."""
    missing = db.Region(inward(stretch, depth)) - metal

    # On a slanted edge the rounded strip can leave slivers one unit off the edge itself
    distances = [stretch.distance_abs(point) for polygon in missing.each() for point in polygon.each_point_hull()]
    return min((distance for distance in distances if distance > 1), default=depth)


def longest_stretch(edge, wide_edges):
    pieces = list((db.Edges([edge]) & wide_edges).merged().each())
    return max(pieces, key=lambda piece: piece.length(), default=None)


def pair_key(pair):
    ends = []
    for edge in (pair.first, pair.second):
        ends.append(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])))
    return tuple(sorted(ends))


def layer_findings(metal, name, limits, cell, dbu):
    depth = max(metal.bbox().width(), metal.bbox().height()) + 1
    reported = set()
    findings = []

    # Strictest limit first
    for space, width, run in sorted(limits, reverse=True):
        space_units, width_units, run_units = round(space / dbu), round(width / dbu), round(run / dbu)

        # Edges beside a wide line
        # Widths are whole database units, so "wider than" starts one unit above the rule.
        narrow = metal.width_check(width_units + 1, metrics=db.Metrics.Projection).edges()
        wide_edges = metal.edges() - narrow
        if wide_edges.is_empty():
            continue

        # Close spaces along a long run
        pairs = metal.space_check(space_units, metrics=db.Metrics.Projection, min_projection=run_units + 1)
        for pair in pairs.each():
            key = pair_key(pair)
            if key in reported:
                continue

            # Widest side of the pair
            worst = None
            for edge in (pair.first, pair.second):
                stretch = longest_stretch(edge, wide_edges)
                if stretch is None or stretch.length() <= run_units:
                    continue
                measure = (line_width(stretch, metal, depth), stretch.length())
                if worst is None or measure > worst:
                    worst = measure
            if worst is None:
                continue
            reported.add(key)
            centre = pair.bbox().center()
            text = (
                f"{name} space {pair.distance() * dbu:.3f} um beside a {worst[0] * dbu:.3f} um wide line"
                f" over a {worst[1] * dbu:.3f} um run, limit {space:g} um"
            )
            findings.append(Finding("wide_metal", cell.name, centre.x * dbu, centre.y * dbu, text))
    return findings


def wide_metal(layout, cell, kit):
    # Rule values
    limits = {}
    for name, rules in WIDE_METAL_RULES.items():
        limits[name] = [(rule(kit, base), rule(kit, base + "_w"), rule(kit, base + "_cr")) for base in rules]

    # Each metal
    findings = []
    for name, layer_limits in limits.items():
        metal = region(layout, cell, kit, name)
        if metal.is_empty():
            continue
        layer = layer_findings(metal, name, layer_limits, cell, layout.dbu)
        findings += sorted(layer, key=lambda finding: (finding.x, finding.y))
    return findings
