# ==============================================================================
# ring.py
# Every guard ring in a GDS is a closed loop
# ==============================================================================
from decimal import Decimal

import klayout.db as kdb

from .. import tech
from . import gds
from .gds import CheckError, count_text, read

T = tech

# Longest stretch of a ring side without a licon, or without an mcon. About three licon pitches
# (0.34 um each), so that no part of a side hangs on one distant contact.
SIDE_GAP_MAX_UM = Decimal("1.0")

SIDES   = ("bottom", "top", "left", "right")
CUTS    = ("licon", "mcon")
LANDING = {"licon": "tap and li1", "mcon": "li1 and met1"}

KIND_PTAP      = "p-tap"
KIND_NWELL     = "n-well"
KIND_DEEP      = "deep n-well"
KIND_PTAP_DEEP = "p-tap (in deep n-well)"


# ------------------------------------------------------------------------------
# Rings and cells
# ------------------------------------------------------------------------------

class Ring:
    """One merged tap polygon that is a rectangular frame, with what the check found on it."""

    def __init__(self, polygon):
        self.region = kdb.Region(polygon)
        self.outer = polygon.bbox()
        self.hole = kdb.Polygon(list(polygon.each_point_hole(0))).bbox()
        self.kind = None
        self.counts = {cut: {side: 0 for side in SIDES} for cut in CUTS}
        self.problems = []

    @property
    def width(self):
        return min(self.hole.bottom - self.outer.bottom, self.outer.top - self.hole.top,
                   self.hole.left - self.outer.left, self.outer.right - self.hole.right)

    @property
    def hole_area(self):
        return self.hole.width() * self.hole.height()

    def sides(self):
        """Bottom and top across the full outer width, left and right between them."""
        o, h = self.outer, self.hole
        return {"bottom": kdb.Box(o.left, o.bottom, o.right, h.bottom),
                "top":    kdb.Box(o.left, h.top, o.right, o.top),
                "left":   kdb.Box(o.left, h.bottom, h.left, h.top),
                "right":  kdb.Box(h.right, h.bottom, o.right, h.top)}


class CellReport:
    def __init__(self, name, dbu):
        self.name = name
        self.dbu = Decimal(str(dbu))
        self.rings = []
        self.taps = []
        self.problems = []

    def um(self, n):
        return Decimal(n) * self.dbu

    def length(self, n):
        return decimal_text(self.um(n), 3)


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def is_frame(polygon):
    hull = kdb.Polygon(list(polygon.each_point_hull()))
    hole = kdb.Polygon(list(polygon.each_point_hole(0)))
    return hull.is_box() and hole.is_box()


def is_loop(region):
    polygons = list(region.each())
    return len(polygons) == 1 and polygons[0].holes() == 1


def loop_text(region):
    polygons = list(region.each())
    holes = sum(polygon.holes() for polygon in polygons)
    return f"{count_text(len(polygons), 'piece')}, {count_text(holes, 'hole')}"


def band(polygon):
    """One database unit either side of every edge of the polygon."""
    region = kdb.Region(polygon)
    return region.sized(1) - region.sized(-1)


def longest_gap(intervals, lo, hi):
    """Longest stretch of [lo, hi] that no interval covers, and where it lies."""
    worst = (0, lo, lo)
    reach = lo
    for start, end in sorted(intervals):
        if start - reach > worst[0]:
            worst = (start - reach, reach, start)
        reach = max(reach, end)
    if hi - reach > worst[0]:
        worst = (hi - reach, reach, hi)
    return worst


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def read_cell(path):
    layout, top = read(path)
    cell = CellReport(top.name, layout.dbu)

    def flat(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*T.LAYERS[name]))).merged()

    layers = {name: flat(name) for name in ("tap", "diff", "poly", "polyres", "capm", "li1", "licon",
                                            "mcon", "met1", "nwell", "dnwell", "nsdm", "psdm")}
    if layers["tap"].is_empty():
        raise CheckError(f"{cell.name}: no ring (no tap)")

    # closed rectangular frames
    for polygon in sorted(layers["tap"].each(), key=order):
        if polygon.holes() == 0:
            cell.taps.append(f"tap {extent(cell, polygon.bbox())} is open (no hole)")
        elif polygon.holes() > 1:
            cell.taps.append(f"tap {extent(cell, polygon.bbox())} has {polygon.holes()} holes, "
                             f"not one")
        elif not is_frame(polygon):
            cell.taps.append(f"tap {extent(cell, polygon.bbox())} is not a rectangular frame, "
                             f"which the check cannot judge")
        else:
            cell.rings.append(Ring(polygon))

    holders = []
    for ring in cell.rings:
        holder = kind(cell, ring, layers)
        if holder is not None:
            holders.append(holder)
        metal(ring, layers)
        contacts(cell, ring, layers)

    # deep n-wells under no ring
    for deep in sorted(layers["dnwell"].each(), key=order):
        if all(holder.overlapping(kdb.Region(deep)).is_empty() for holder in holders):
            cell.problems.append(f"deep n-well {extent(cell, deep.bbox())} has no n-well ring over "
                                 f"its edge")

    # device diffusion, resistor bodies and capm inside every ring
    diff = layers["diff"]
    bodies = layers["poly"] & layers["polyres"]
    capm = layers["capm"]
    if diff.is_empty() and bodies.is_empty() and capm.is_empty():
        cell.problems.append("no device (no diff, no resistor body of poly under polyres, and no "
                             "capm)")
    for what, region in (("diff", diff), ("resistor body", bodies), ("capm", capm)):
        for piece in sorted(region.each(), key=order):
            for ring in rings_around(cell.rings, piece):
                for part in sorted((kdb.Region(piece) - kdb.Region(ring.hole)).each(), key=order):
                    ring.problems.append(f"{what} {extent(cell, part.bbox())} lies outside the "
                                         f"ring's hole")
    return cell


def nests(rings):
    """Rings grouped by the outermost ring whose hole holds them; rings side by side form
    separate groups. `rings` come outermost first."""
    groups = []
    for ring in rings:
        home = next((group for group in groups
                     if kdb.Region(group[0].hole).covering(kdb.Region(ring.outer)).count()), None)
        if home is None:
            groups.append([ring])
        else:
            home.append(ring)
    return groups


def rings_around(rings, piece):
    """The rings that a device piece must lie inside: every ring of each group whose outer
    edge the piece overlaps, and every ring when it overlaps none."""
    groups = nests(rings)
    touched = [group for group in groups
               if not (kdb.Region(piece) & kdb.Region(group[0].outer)).is_empty()]
    return [ring for group in (touched or groups) for ring in group]


def order(polygon):
    """Outermost first: larger outer box, then lower and further left."""
    box = polygon.bbox()
    return (-box.width() * box.height(), box.bottom, box.left, box.top, box.right)


def kind(cell, ring, layers):
    """Sets the ring's kind from its implant and wells. Returns the n-well that holds an n-tap
    ring, for the deep n-well check."""
    area = ring.region
    under = {sdm: (area - layers[sdm]).is_empty() for sdm in ("psdm", "nsdm")}
    touched = {sdm: not (area & layers[sdm]).is_empty() for sdm in ("psdm", "nsdm")}
    if touched["psdm"] and touched["nsdm"]:
        ring.problems.append("tap under both psdm and nsdm")
        return None
    if not touched["psdm"] and not touched["nsdm"]:
        ring.problems.append("tap under neither psdm nor nsdm")
        return None
    sdm = "psdm" if touched["psdm"] else "nsdm"
    if not under[sdm]:
        ring.problems.append(f"tap partly outside {sdm}")
        return None

    dnwell = layers["dnwell"]
    if sdm == "psdm":
        if not (area & dnwell).is_empty():
            if not (area - dnwell).is_empty():
                ring.problems.append("p-tap ring partly over deep n-well")
                return None
            ring.kind = KIND_PTAP_DEEP
        else:
            ring.kind = KIND_PTAP
        return None

    if not (area - layers["nwell"]).is_empty():
        ring.problems.append("n-tap ring not wholly inside nwell (the n-well must enclose the tap)")
        return None
    holder = layers["nwell"].interacting(area)
    ring.kind = KIND_NWELL
    for deep in sorted(dnwell.overlapping(holder).each(), key=order):
        ring.kind = KIND_DEEP
        open_edge = band(deep) - holder
        if not open_edge.is_empty():
            ring.problems.append(f"its n-well leaves the edge of deep n-well "
                                 f"{extent(cell, deep.bbox())} uncovered at "
                                 f"{extent(cell, open_edge.bbox())}")
    return holder


def metal(ring, layers):
    for name in ("li1", "met1"):
        over = (layers[name] & ring.region).merged()
        if over.is_empty():
            ring.problems.append(f"no {name} over the ring")
        elif not is_loop(over):
            ring.problems.append(f"{name} over the ring is not a closed loop ({loop_text(over)})")


def contacts(cell, ring, layers):
    """Licons inside the ring's tap and li1, and mcons inside li1 and met1, counted and spaced
    along each side."""
    li1 = layers["li1"] & ring.region
    met1 = layers["met1"] & ring.region
    landing = {"licon": li1, "mcon": li1 & met1}
    limit = SIDE_GAP_MAX_UM / cell.dbu

    # a missing li1 or met1 is already named by metal()
    skip = {"licon": li1.is_empty(), "mcon": li1.is_empty() or met1.is_empty()}

    for side, box in ring.sides().items():
        along_x = side in ("bottom", "top")
        lo, hi = (box.left, box.right) if along_x else (box.bottom, box.top)
        for cut in CUTS:
            if skip[cut]:
                continue
            found = layers[cut].inside(landing[cut]).overlapping(kdb.Region(box))
            intervals = []
            for polygon in found.each():
                b = polygon.bbox()
                start, end = (b.left, b.right) if along_x else (b.bottom, b.top)
                intervals.append((max(start, lo), min(end, hi)))
            ring.counts[cut][side] = len(intervals)
            if not intervals:
                ring.problems.append(f"{side} side: no {cut} inside {LANDING[cut]}")
                continue
            gap, start, end = longest_gap(intervals, lo, hi)
            if gap > limit:
                axis = "x" if along_x else "y"
                ring.problems.append(f"{side} side: {cell.length(gap)} um without {cut} ({axis} = "
                                     f"{cell.length(start)} to {cell.length(end)} um) "
                                     f"> {SIDE_GAP_MAX_UM} um")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def decimal_text(value, places):
    """At least `places` decimals, more only when the value needs them."""
    cut = value.quantize(Decimal(1).scaleb(-places))
    return str(cut if cut == value else value.normalize())


def extent(cell, box):
    return (f"({cell.length(box.left)}, {cell.length(box.bottom)}) to "
            f"({cell.length(box.right)}, {cell.length(box.top)}) um")


def table(cell):
    lines = []
    for n, ring in enumerate(cell.rings, 1):
        counts = ["/".join(str(ring.counts[cut][side]) for side in SIDES) for cut in CUTS]
        verdict = "FAIL" if ring.problems else "pass"
        lines.append(f"{cell.name} ring {n} {ring.kind or 'unknown':<23}"
                     f"outer {cell.length(ring.outer.width())} x {cell.length(ring.outer.height())} um  "
                     f"width {cell.length(ring.width)} um  "
                     f"enclosed area {decimal_text(cell.um(ring.hole_area) * cell.dbu, 2)} um2  "
                     f"licon {counts[0]}  mcon {counts[1]} -> {verdict}")
    return lines


def verdicts(cell):
    """Miss lines and whether the cell passed."""
    lines = [f"ring: FAIL {cell.name}: {problem}" for problem in cell.taps]
    for n, ring in enumerate(cell.rings, 1):
        lines += [f"ring: FAIL {cell.name} ring {n} {extent(cell, ring.outer)}: {problem}"
                  for problem in ring.problems]
    lines += [f"ring: FAIL {cell.name}: {problem}" for problem in cell.problems]
    return lines, not lines


def run(paths, out=print):
    """Check every file; returns the exit status (1 on any miss)."""
    return gds.run("ring", paths, read_cell, table, verdicts, out)
