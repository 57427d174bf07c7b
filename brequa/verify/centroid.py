# ==============================================================================
# centroid.py
# Matched devices in a GDS share one centroid
# ==============================================================================
from decimal import ROUND_DOWN, Decimal
from fractions import Fraction

import klayout.db as kdb

from .. import tech
from . import gds
from .gds import CheckError, count_text, read

T = tech

# layers that carry a net, and the pairs that a cut or contact joins
CONDUCTORS = ("poly", "tap", "nwell", "licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3",
              "capm", "met4", "via4", "met5")
JOINS = (("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li1"),
         ("li1", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"),
         ("met2", "via2"), ("via2", "met3"), ("nwell", "tap"),
         ("met3", "via3_plate"), ("via3_plate", "met4"), ("capm", "via3_cap"), ("via3_cap", "met4"),
         ("met4", "via4"), ("via4", "met5"))

# table heading and count column of each kind of group
HEADINGS = {"transistor": ("device", "fingers"), "resistor": ("output", "units"),
            "capacitor": ("capacitor", "units")}


# ------------------------------------------------------------------------------
# Devices and groups
# ------------------------------------------------------------------------------

class Device:
    """Fingers that share a gate net and one set of s/d nets, the units of one resistor
    output, named by its output and its two labelled ends, or the units of one capacitor.
    Areas and moments are kept as integers in database units: twice the area, six times the
    first moments."""

    def __init__(self, gate, sd):
        self.gate = gate
        self.sd = sd
        self.fingers = 0
        self.area2 = 0
        self.moment_x6 = 0
        self.moment_y6 = 0

    def add(self, area2, moment_x6, moment_y6):
        self.fingers += 1
        self.area2 += area2
        self.moment_x6 += moment_x6
        self.moment_y6 += moment_y6

    @property
    def centroid(self):
        return (Fraction(self.moment_x6, 3 * self.area2), Fraction(self.moment_y6, 3 * self.area2))

    @property
    def label(self):
        return f"{self.gate} ({', '.join(sorted(self.sd))})"


class Capacitor(Device):
    """The units of a MIM array on one bottom-plate net, and the top net that they share."""

    def __init__(self, bottom, top):
        super().__init__(bottom, frozenset((bottom, top)))
        self.bottom = bottom
        self.top = top

    @property
    def label(self):
        return f"{self.gate} ({self.bottom}, {self.top})"


class Group:
    def __init__(self, devices, kind="transistor"):
        self.devices = sorted(devices, key=lambda d: (d.gate, sorted(d.sd)))
        self.kind = kind

    @property
    def name(self):
        return "{" + ",".join(sorted({d.gate for d in self.devices})) + "}"

    @property
    def centroid(self):
        area2 = sum(d.area2 for d in self.devices)
        return (Fraction(sum(d.moment_x6 for d in self.devices), 3 * area2),
                Fraction(sum(d.moment_y6 for d in self.devices), 3 * area2))

    @property
    def spread(self):
        xs = [d.centroid[0] for d in self.devices]
        ys = [d.centroid[1] for d in self.devices]
        return max(xs) - min(xs), max(ys) - min(ys)


class CellReport:
    def __init__(self, name, nm_per_dbu):
        self.name = name
        self.nm_per_dbu = nm_per_dbu
        self.gates = 0
        self.dummies = 0
        self.units = 0
        self.unit_dummies = 0
        self.capms = 0
        self.capm_dummies = 0
        self.groups = []
        self.problems = []


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def moments(polygon):
    """Twice the area and six times the first moments of a polygon, holes taken out."""
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
    total = [0, 0, 0]
    for k, points in enumerate(contours):
        area2 = moment_x6 = moment_y6 = 0
        for p, q in zip(points, points[1:] + points[:1]):
            cross = p.x * q.y - q.x * p.y
            area2 += cross
            moment_x6 += (p.x + q.x) * cross
            moment_y6 += (p.y + q.y) * cross
        sign = 1 if (area2 > 0) == (k == 0) else -1
        total[0] += sign * area2
        total[1] += sign * moment_x6
        total[2] += sign * moment_y6
    return tuple(total)


def inside(polygon, dbu):
    """A point strictly inside the polygon, in um, for probing a net."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(Fraction(p.x) for p in points) / len(points)
    y = sum(Fraction(p.y) for p in points) / len(points)
    return kdb.DPoint(float(x) * dbu, float(y) * dbu)


def place(polygon, dbu):
    box = polygon.bbox()
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"


def sharing_edge(polygon, pieces):
    """The polygons of a region that share an edge with `polygon`."""
    edges = kdb.Region(polygon).edges()
    return [p for p in pieces.interacting(kdb.Region(polygon)).each()
            if not (kdb.Region(p).edges() & edges).is_empty()]


def joined(items, sharings):
    """The items as lists, each item with every other that shares one of the `sharings` with it."""
    parent = {item: item for item in items}

    def root(item):
        while parent[item] != item:
            item = parent[item]
        return item

    for sharing in sharings:
        for item in sharing[1:]:
            parent[root(item)] = root(sharing[0])
    members = {}
    for item in parent:
        members.setdefault(root(item), []).append(item)
    return list(members.values())


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def extract(layout, top):
    """Connect the drawn layers and return the extractor and its layers by name."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ("diff", "polyres", "via3") + CONDUCTORS:
        layers[name] = l2n.make_layer(layout.layer(*T.LAYERS[name]), name)
    layers["sd"] = layers["diff"] - layers["poly"]
    l2n.register(layers["sd"], "sd")

    # A via3 over capm joins the top plate to met4, and one beside it joins met3 to met4. The
    # capm never touches met3 itself, so a unit's two plates stay two nets.
    layers["via3_cap"] = layers["via3"] & layers["capm"]
    layers["via3_plate"] = layers["via3"] - layers["capm"]
    l2n.register(layers["via3_cap"], "via3_cap")
    l2n.register(layers["via3_plate"], "via3_plate")

    # a resistor body does not conduct, so the two heads of a unit are two nets
    layers["poly"] = layers["poly"] - layers["polyres"]
    l2n.register(layers["poly"], "poly_wire")

    for name in CONDUCTORS + ("sd", "via3_cap", "via3_plate"):
        l2n.connect(layers[name])
    for a, b in JOINS:
        l2n.connect(layers[a], layers[b])

    # pin shapes and labels on the routing metals
    for metal in T.METALS:
        pin = l2n.make_layer(layout.layer(*T.PIN[metal]), f"{metal}_pin")
        text = l2n.make_text_layer(layout.layer(*T.LABEL[metal]), f"{metal}_label")
        l2n.connect(pin)
        l2n.connect(layers[metal], pin)
        l2n.connect(layers[metal], text)
        l2n.connect(pin, text)

    l2n.extract_netlist()
    return l2n, layers


def flat(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*T.LAYERS[name]))).merged()


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def read_cell(path):
    layout, top = read(path)
    dbu = layout.dbu
    cell = CellReport(top.name, Fraction(str(dbu)) * 1000)
    l2n, layers = extract(layout, top)

    def net_of(layer, polygon):
        """The net's label (None when it has none) and its key. Pieces that carry one label
        are taken as one net, as the level above joins a cell's labelled pins."""
        net = l2n.probe_net(layers[layer], inside(polygon, dbu))
        if net is None:
            raise CheckError(f"{cell.name}: no {layer} net found at {place(polygon, dbu)}")
        return net.name or None, net.expanded_name()

    diff = flat(layout, top, "diff")
    poly = flat(layout, top, "poly")
    polyres = flat(layout, top, "polyres")
    capm = flat(layout, top, "capm")
    gates = poly & diff
    bodies = poly & polyres
    if gates.is_empty() and bodies.is_empty() and capm.is_empty():
        if not polyres.is_empty():
            raise CheckError(f"{cell.name}: polyres drawn, but no resistor found "
                             f"(poly over polyres)")
        raise CheckError(f"{cell.name}: no gate found (poly over diff)")

    devices = outputs = capacitors = []
    if not gates.is_empty():
        devices = transistors(cell, layout, top, gates, diff - poly, net_of)
    if not bodies.is_empty():
        outputs = resistors(cell, dbu, bodies, poly - polyres, net_of)
    if not capm.is_empty():
        capacitors = mim_units(cell, dbu, capm, flat(layout, top, "met3"), net_of)
    if cell.problems:
        cell.groups = []
        return cell
    if not devices and not outputs and not capacitors:
        if not gates.is_empty():
            raise CheckError(f"{cell.name}: all {cell.gates} gates are dummies, no device found")
        if not bodies.is_empty():
            raise CheckError(f"{cell.name}: all {cell.units} resistor units are dummies, "
                             f"no output found")
        raise CheckError(f"{cell.name}: all {cell.capms} capm units are dummies, "
                         f"no capacitor found")

    # every resistor output of the cell is one array, and so is every capacitor
    if outputs:
        cell.groups.append(Group(outputs, "resistor"))
    if capacitors:
        cell.groups.append(Group(capacitors, "capacitor"))
    for group in cell.groups:
        if len(group.devices) == 1:
            cell.problems.append(f"device {group.devices[0].label} has no partner")
    return cell


def transistors(cell, layout, top, gates, sd, net_of):
    """Fingers into devices and devices into groups; the groups go to the cell's report.
    Returns the devices."""
    dbu = layout.dbu

    # body nets, through tap and nwell
    body = {net_of("tap", polygon)[1] for polygon in flat(layout, top, "tap").each()}

    devices = {}
    touching = {}
    for gate in gates.each():
        cell.gates += 1
        name, key = net_of("poly", gate)
        if key in body:
            cell.dummies += 1
            continue
        if name is None:
            cell.problems.append(f"gate at {place(gate, dbu)}: its poly net {key} carries no label")
            continue

        sides = sharing_edge(gate, sd)
        if len(sides) != 2:
            cell.problems.append(f"gate {name} at {place(gate, dbu)}: s/d neighbours {len(sides)}, not 2")
            continue
        sd_nets = frozenset(net_of("sd", p)[1] for p in sides)

        device = devices.setdefault((key, sd_nets), Device(name, sd_nets))
        device.add(*moments(gate))
        for p in sides:
            touching.setdefault(p.bbox().to_s(), []).append(device)

    if cell.problems or not devices:
        return list(devices.values())

    # groups: devices that share a gate net, or whose fingers touch one diffusion region
    by_gate = {}
    for (gate, _), device in devices.items():
        by_gate.setdefault(gate, []).append(device)
    members = joined(devices.values(), [*by_gate.values(), *touching.values()])
    cell.groups = sorted((Group(group) for group in members), key=lambda g: g.name)
    return list(devices.values())


def resistors(cell, dbu, bodies, wire, net_of):
    """Resistor units into outputs. A unit is one piece of poly under polyres, and its ends
    are the two pieces of poly that meet it. Units joined at an unlabelled net are in series;
    an output is every unit whose chain reaches the same labelled nets. Returns the outputs."""
    units = []
    for body in sorted(bodies.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        cell.units += 1
        ends = sharing_edge(body, wire)
        if len(ends) != 2:
            cell.problems.append(f"resistor at {place(body, dbu)}: poly ends {len(ends)}, not 2")
            continue
        nets = [net_of("poly", p) for p in ends]
        if nets[0][1] == nets[1][1]:
            cell.unit_dummies += 1
            continue
        units.append((body, nets))
    if cell.problems:
        return []

    # unlabelled nets and the unit ends on them
    labels = {key: name for _, nets in units for name, key in nets if name is not None}
    on_net = {}
    for n, (_, nets) in enumerate(units):
        for _, key in nets:
            if key not in labels:
                on_net.setdefault(key, []).append(n)
    for key, members in sorted(on_net.items()):
        if len(members) == 1:
            cell.problems.append(f"resistor at {place(units[members[0]][0], dbu)}: its end net "
                                 f"{key} carries no label and reaches no other unit")
    if cell.problems:
        return []

    # chains: units joined at unlabelled nets
    chains = joined(range(len(units)), on_net.values())

    outputs = {}
    for members in chains:
        reached = frozenset(labels[key] for n in members for _, key in units[n][1] if key in labels)
        if len(reached) != 2:
            names = ", ".join(sorted(reached)) or "none"
            cell.problems.append(f"{count_text(len(members), 'resistor')} from "
                                 f"{place(units[members[0]][0], dbu)}, joined at unlabelled nets, "
                                 f"reach {len(reached)} labelled nets ({names}), not 2")
            continue
        output = outputs.setdefault(reached, Device(None, reached))
        for n in members:
            output.add(*moments(units[n][0]))
    for reached, output in outputs.items():
        output.gate = output_name(reached, outputs)
    return list(outputs.values())


def output_name(ends, outputs):
    """X for the ends X1 and X2; the ends joined by '-' when they do not share a stem, or when
    another output has the same stem."""
    stems = {end.rstrip("0123456789") for end in ends}
    stem = stems.pop() if len(stems) == 1 else ""
    if stem and all(other == ends or {end.rstrip("0123456789") for end in other} != {stem}
                    for other in outputs):
        return stem
    return "-".join(sorted(ends))


def mim_units(cell, dbu, capm, met3, net_of):
    """MIM units into capacitors. A unit is one capm polygon over its met3 bottom plate; its
    top net is the capm's own. Units whose two plates are one net are dummies, and the others
    on one bottom net are one capacitor. Returns the capacitors."""
    units = []
    for plate in sorted(capm.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        cell.capms += 1
        where = place(plate, dbu)
        if (met3 & kdb.Region(plate)).is_empty():
            cell.problems.append(f"capm at {where}: no met3 under it")
            continue
        if not (kdb.Region(plate) - met3).is_empty():
            cell.problems.append(f"capm at {where}: part of it lies off met3")
            continue
        bottom = net_of("met3", plate)
        top = net_of("capm", plate)
        if bottom[1] == top[1]:
            cell.capm_dummies += 1
            continue
        if bottom[0] is None:
            cell.problems.append(f"capm at {where}: its bottom net {bottom[1]} carries no label")
            continue
        units.append((plate, bottom[0], top[0] or top[1]))
    if cell.problems:
        return []

    capacitors = {}
    tops = {}
    for plate, bottom, top in units:
        tops.setdefault(bottom, set()).add(top)
        capacitor = capacitors.setdefault(bottom, Capacitor(bottom, top))
        capacitor.add(*moments(plate))
    for bottom, nets in sorted(tops.items()):
        if len(nets) > 1:
            cell.problems.append(f"capacitor on {bottom}: its units reach {len(nets)} top nets "
                                 f"({', '.join(sorted(nets))}), not 1")
    for capacitor in capacitors.values():
        capacitor.gate = capacitor_name(capacitor.bottom, capacitors)
    return list(capacitors.values())


def capacitor_name(bottom, capacitors):
    """X for the bottom net X_bot, unless another capacitor's bottom net is X or X_bot; the
    bottom net itself otherwise."""
    stem = bottom.removesuffix("_bot")
    if stem and all(other == bottom or other.removesuffix("_bot") != stem for other in capacitors):
        return stem
    return bottom


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def nm_text(value):
    """One decimal, cut toward zero: +x and -x print alike, and a spread under the limit never
    prints as the limit."""
    exact = Decimal(value.numerator) / Decimal(value.denominator)
    return str(exact.quantize(Decimal("0.1"), rounding=ROUND_DOWN) + 0)


def table(cell):
    um = cell.nm_per_dbu / 1000
    counts = []
    if cell.gates or not (cell.units or cell.capms):
        counts.append(f"gates {cell.gates}, dummies {cell.dummies}")
    if cell.units:
        counts.append(f"resistor units {cell.units}, dummies {cell.unit_dummies}")
    if cell.capms:
        counts.append(f"capm units {cell.capms}, dummies {cell.capm_dummies}")
    lines = [f"{cell.name}: {'; '.join(counts)}"]
    heading = None
    for group in cell.groups:
        if heading != group.kind:
            heading = group.kind
            name, count = HEADINGS[heading]
            lines.append(f"  {name:<24}{count:>8}"
                         f"{'x um':>12}{'y um':>12}{'dx nm':>9}{'dy nm':>9}")
        centre_x, centre_y = group.centroid
        for device in group.devices:
            x, y = device.centroid
            lines.append(f"  {device.label:<24}{device.fingers:>8}"
                         f"{float(x * um):>12.4f}{float(y * um):>12.4f}"
                         f"{nm_text((x - centre_x) * cell.nm_per_dbu):>9}"
                         f"{nm_text((y - centre_y) * cell.nm_per_dbu):>9}")
        spread_x, spread_y = group.spread
        lines.append(f"  {'group ' + group.name + ' spread':<56}"
                     f"{nm_text(spread_x * cell.nm_per_dbu):>9}{nm_text(spread_y * cell.nm_per_dbu):>9}")
    return lines


def verdicts(cell):
    """Verdict lines and whether the cell passed."""
    lines = [f"centroid: FAIL {cell.name}: {problem}" for problem in cell.problems]
    for group in cell.groups:
        if len(group.devices) < 2:
            continue
        spreads = [(axis, spread * cell.nm_per_dbu) for axis, spread in zip("xy", group.spread)]
        misses = [(axis, spread) for axis, spread in spreads if spread >= T.GRID_NM]
        for axis, spread in misses:
            lines.append(f"centroid: FAIL {cell.name} group {group.name}: "
                         f"spread {axis} {nm_text(spread)} nm >= {T.GRID_NM} nm")
        if not misses:
            lines.append(f"centroid: pass {cell.name} group {group.name}: spread x "
                         f"{nm_text(spreads[0][1])} nm, y {nm_text(spreads[1][1])} nm < {T.GRID_NM} nm")
    return lines, not any(line.startswith("centroid: FAIL") for line in lines)


def run(paths, out=print):
    """Check every file; returns the exit status (1 on any miss)."""
    return gds.run("centroid", paths, read_cell, table, verdicts, out)
